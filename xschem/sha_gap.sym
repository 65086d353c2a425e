v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* sha_gap.sym   gap between the S&H holds, NOR and inverter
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
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ha dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=hb dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=gap dir=out}
B 5 77.5 17.5 82.5 22.5 {name=gap_b dir=out}
T {vdd} 4 -36 0 0 0.15 0.15 {}
T {vss} 4 26 0 0 0.15 0.15 {}
T {ha} -55 -27 0 0 0.15 0.15 {}
T {hb} -55 13 0 0 0.15 0.15 {}
T {gap} 55 -27 0 1 0.15 0.15 {}
T {gap_b} 55 13 0 1 0.15 0.15 {}
T {@symname} -30 -8 0 0 0.15 0.15 {}
T {@name} 65 -56 0 0 0.2 0.2 {}
