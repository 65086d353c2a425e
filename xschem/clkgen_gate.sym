v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* clkgen_gate.sym   clock gated by the registered enable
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
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 -40 -60 -40 -40 {}
L 4 -40 40 -40 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=clk dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=out}
B 5 -42.5 -62.5 -37.5 -57.5 {name=vdd dir=inout}
B 5 -42.5 57.5 -37.5 62.5 {name=vss dir=inout}
T {clk} -55 -26 0 0 0.2 0.2 {}
T {en} -55 -6 0 0 0.2 0.2 {}
T {out} 55 -26 0 1 0.2 0.2 {}
T {vdd} -35 -36 0 0 0.2 0.2 {}
T {vss} -35 24 0 0 0.2 0.2 {}
T {@symname} -55 -80 0 0 0.25 0.25 {}
T {@name} 10 45 0 0 0.2 0.2 {}
