v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* clkgen_strobes.sym   comparator clock, logic clock and channel level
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
L 4 -60 -120 60 -120 {}
L 4 -60 100 60 100 {}
L 4 -60 -120 -60 100 {}
L 4 60 -120 60 100 {}
L 4 -80 -100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 60 -100 80 -100 {}
L 4 60 -80 80 -80 {}
L 4 60 -60 80 -60 {}
L 4 -40 -140 -40 -120 {}
L 4 -40 100 -40 120 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=a_tap0 dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=a_tap1 dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=a_tap7 dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=a_tap8 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=a_tap9 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=b_tap1 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=b_tap7 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=b_tap8 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=b_tap9 dir=in}
B 5 77.5 -102.5 82.5 -97.5 {name=cmp dir=out}
B 5 77.5 -82.5 82.5 -77.5 {name=clk_dig dir=out}
B 5 77.5 -62.5 82.5 -57.5 {name=ch dir=out}
B 5 -42.5 -142.5 -37.5 -137.5 {name=vdd dir=inout}
B 5 -42.5 117.5 -37.5 122.5 {name=vss dir=inout}
T {a_tap0} -55 -106 0 0 0.2 0.2 {}
T {a_tap1} -55 -86 0 0 0.2 0.2 {}
T {a_tap7} -55 -66 0 0 0.2 0.2 {}
T {a_tap8} -55 -46 0 0 0.2 0.2 {}
T {a_tap9} -55 -26 0 0 0.2 0.2 {}
T {b_tap1} -55 -6 0 0 0.2 0.2 {}
T {b_tap7} -55 14 0 0 0.2 0.2 {}
T {b_tap8} -55 34 0 0 0.2 0.2 {}
T {b_tap9} -55 54 0 0 0.2 0.2 {}
T {cmp} 55 -106 0 1 0.2 0.2 {}
T {clk_dig} 55 -86 0 1 0.2 0.2 {}
T {ch} 55 -66 0 1 0.2 0.2 {}
T {vdd} -35 -116 0 0 0.2 0.2 {}
T {vss} -35 84 0 0 0.2 0.2 {}
T {@symname} -55 -160 0 0 0.25 0.25 {}
T {@name} 10 105 0 0 0.2 0.2 {}
