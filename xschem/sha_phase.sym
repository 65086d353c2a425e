v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* sha_phase.sym   S&H phase inverter and its delayed copy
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
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=ph dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=ph_n dir=out}
B 5 77.5 17.5 82.5 22.5 {name=ph_nd dir=out}
T {vdd} 4 -36 0 0 0.15 0.15 {}
T {vss} 4 26 0 0 0.15 0.15 {}
T {ph} -55 -7 0 0 0.15 0.15 {}
T {ph_n} 55 -27 0 1 0.15 0.15 {}
T {ph_nd} 55 13 0 1 0.15 0.15 {}
T {@symname} -30 -8 0 0 0.15 0.15 {}
T {@name} 65 -56 0 0 0.2 0.2 {}
