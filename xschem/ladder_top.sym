v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* ladder_top.sym   top segment of the ladder, no cap on hi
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
L 4 -40 -320 40 -320 {}
L 4 -40 320 40 320 {}
L 4 -40 -320 -40 320 {}
L 4 40 -320 40 320 {}
L 4 0 -340 0 -320 {}
L 4 0 320 0 340 {}
L 4 -60 0 -40 0 {}
L 4 40 240 60 240 {}
L 4 40 160 60 160 {}
L 4 40 80 60 80 {}
L 4 40 0 60 0 {}
L 4 40 -80 60 -80 {}
L 4 40 -160 60 -160 {}
L 4 40 -240 60 -240 {}
L 3 0 -300 0 300 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=vss dir=inout}
B 5 -2.5 337.5 2.5 342.5 {name=lo dir=inout}
B 5 57.5 237.5 62.5 242.5 {name=a1 dir=out}
B 5 57.5 157.5 62.5 162.5 {name=a2 dir=out}
B 5 57.5 77.5 62.5 82.5 {name=a3 dir=out}
B 5 57.5 -2.5 62.5 2.5 {name=a4 dir=out}
B 5 57.5 -82.5 62.5 -77.5 {name=a5 dir=out}
B 5 57.5 -162.5 62.5 -157.5 {name=a6 dir=out}
B 5 57.5 -242.5 62.5 -237.5 {name=a7 dir=out}
B 5 -2.5 -342.5 2.5 -337.5 {name=hi dir=inout}
T {lo} 5 305 0 0 0.15 0.15 {}
T {hi} 5 -315 0 0 0.15 0.15 {}
T {vss} -35 -7 0 0 0.15 0.15 {}
T {a1} 35 233 0 1 0.15 0.15 {}
T {a2} 35 153 0 1 0.15 0.15 {}
T {a3} 35 73 0 1 0.15 0.15 {}
T {a4} 35 -7 0 1 0.15 0.15 {}
T {a5} 35 -87 0 1 0.15 0.15 {}
T {a6} 35 -167 0 1 0.15 0.15 {}
T {a7} 35 -247 0 1 0.15 0.15 {}
T {@symname} -35 -290 0 0 0.12 0.12 {}
T {8 x 500 Ohm} -35 -270 0 0 0.12 0.12 {}
T {@name} -40 -360 0 1 0.2 0.2 {}
