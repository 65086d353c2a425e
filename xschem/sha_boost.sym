v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* sha_boost.sym   gate booster of one S&H switch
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
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=in dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=ph dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=ph_n dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=ph_nd dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=gate dir=out}
T {vdd} 4 -56 0 0 0.15 0.15 {}
T {vss} 4 46 0 0 0.15 0.15 {}
T {in} -75 -47 0 0 0.15 0.15 {}
T {ph} -75 -7 0 0 0.15 0.15 {}
T {ph_n} -75 13 0 0 0.15 0.15 {}
T {ph_nd} -75 33 0 0 0.15 0.15 {}
T {gate} 75 -7 0 1 0.15 0.15 {}
T {@symname} -35 -30 0 0 0.15 0.15 {}
T {@name} 85 -76 0 0 0.2 0.2 {}
