v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* sha_ota_core.sym   S&H folded-cascode core, bias and replica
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
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inn dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=ib dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=cmg dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=outp dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=outn dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=vbp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=vbpc dir=out}
B 5 97.5 37.5 102.5 42.5 {name=vbnc dir=out}
B 5 97.5 57.5 102.5 62.5 {name=cmref dir=out}
T {inp} -75 -66 0 0 0.2 0.2 {}
T {inn} -75 -46 0 0 0.2 0.2 {}
T {ib} -75 -6 0 0 0.2 0.2 {}
T {cmg} -75 34 0 0 0.2 0.2 {}
T {outp} 75 -66 0 1 0.2 0.2 {}
T {outn} 75 -46 0 1 0.2 0.2 {}
T {vbp} 75 -6 0 1 0.2 0.2 {}
T {vbpc} 75 14 0 1 0.2 0.2 {}
T {vbnc} 75 34 0 1 0.2 0.2 {}
T {cmref} 75 54 0 1 0.2 0.2 {}
T {vdd} 5 -96 0 0 0.2 0.2 {}
T {vss} 5 84 0 0 0.2 0.2 {}
T {@symname} 10 -125 0 0 0.25 0.25 {}
T {@name} 10 105 0 0 0.2 0.2 {}
