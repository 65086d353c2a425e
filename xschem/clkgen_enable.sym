v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* clkgen_enable.sym   clock buffer, enable register and CMFB run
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
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 -40 -80 -40 -60 {}
L 4 -40 60 -40 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=clk dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=en dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=rdy dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=clk_b dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=clk_buf dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=en_master dir=out}
B 5 77.5 17.5 82.5 22.5 {name=en_reg dir=out}
B 5 77.5 37.5 82.5 42.5 {name=run dir=out}
B 5 -42.5 -82.5 -37.5 -77.5 {name=vdd dir=inout}
B 5 -42.5 77.5 -37.5 82.5 {name=vss dir=inout}
T {clk} -55 -46 0 0 0.2 0.2 {}
T {en} -55 -26 0 0 0.2 0.2 {}
T {rdy} -55 -6 0 0 0.2 0.2 {}
T {clk_b} 55 -46 0 1 0.2 0.2 {}
T {clk_buf} 55 -26 0 1 0.2 0.2 {}
T {en_master} 55 -6 0 1 0.2 0.2 {}
T {en_reg} 55 14 0 1 0.2 0.2 {}
T {run} 55 34 0 1 0.2 0.2 {}
T {vdd} -35 -56 0 0 0.2 0.2 {}
T {vss} -35 44 0 0 0.2 0.2 {}
T {@symname} -55 -100 0 0 0.25 0.25 {}
T {@name} 10 65 0 0 0.2 0.2 {}
