v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* ladder_switch.sym   reference switches and enable inverter of the ladder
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
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -80 0 -60 0 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 60 -60 60 {}
L 4 60 -60 80 -60 {}
L 4 60 60 80 60 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vrefp dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=vrefn dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=vrp dir=out}
B 5 77.5 57.5 82.5 62.5 {name=vrn dir=out}
T {vdd} 4 -76 0 0 0.15 0.15 {}
T {vss} 4 66 0 0 0.15 0.15 {}
T {en} -55 -7 0 0 0.15 0.15 {}
T {vrefp} -55 -67 0 0 0.15 0.15 {}
T {vrefn} -55 53 0 0 0.15 0.15 {}
T {vrp} 55 -67 0 1 0.15 0.15 {}
T {vrn} 55 53 0 1 0.15 0.15 {}
T {@symname} -40 -20 0 0 0.15 0.15 {}
T {@name} 65 -96 0 0 0.2 0.2 {}
