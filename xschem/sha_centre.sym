v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* sha_centre.sym   shared sampling switches and OTA input reset
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=bus_p dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=bus_n dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ps_bst dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=vsum dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=gap_bst dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=gap_b dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=inp dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=inn dir=inout}
T {vdd} 4 -76 0 0 0.15 0.15 {}
T {vss} 4 66 0 0 0.15 0.15 {}
T {bus_p} -75 -67 0 0 0.15 0.15 {}
T {bus_n} -75 -47 0 0 0.15 0.15 {}
T {ps_bst} -75 -27 0 0 0.15 0.15 {}
T {vsum} -75 -7 0 0 0.15 0.15 {}
T {gap_bst} -75 33 0 0 0.15 0.15 {}
T {gap_b} -75 53 0 0 0.15 0.15 {}
T {inp} 75 -27 0 1 0.15 0.15 {}
T {inn} 75 13 0 1 0.15 0.15 {}
T {@symname} -35 10 0 0 0.15 0.15 {}
T {@name} 85 -96 0 0 0.2 0.2 {}
