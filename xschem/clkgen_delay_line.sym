v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* clkgen_delay_line.sym   tapped MOS delay line of one channel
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
L 4 -60 -100 60 -100 {}
L 4 -60 100 60 100 {}
L 4 -60 -100 -60 100 {}
L 4 60 -100 60 100 {}
L 4 -80 -80 -60 -80 {}
L 4 60 -80 80 -80 {}
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 60 60 80 60 {}
L 4 -40 -120 -40 -100 {}
L 4 -40 100 -40 120 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=tap0 dir=in}
B 5 77.5 -82.5 82.5 -77.5 {name=tap1 dir=out}
B 5 77.5 -62.5 82.5 -57.5 {name=tap2 dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=tap3 dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=tap4 dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=tap5 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=tap7 dir=out}
B 5 77.5 37.5 82.5 42.5 {name=tap8 dir=out}
B 5 77.5 57.5 82.5 62.5 {name=tap9 dir=out}
B 5 -42.5 -122.5 -37.5 -117.5 {name=vdd dir=inout}
B 5 -42.5 117.5 -37.5 122.5 {name=vss dir=inout}
T {tap0} -55 -86 0 0 0.2 0.2 {}
T {tap1} 55 -86 0 1 0.2 0.2 {}
T {tap2} 55 -66 0 1 0.2 0.2 {}
T {tap3} 55 -46 0 1 0.2 0.2 {}
T {tap4} 55 -26 0 1 0.2 0.2 {}
T {tap5} 55 -6 0 1 0.2 0.2 {}
T {tap7} 55 14 0 1 0.2 0.2 {}
T {tap8} 55 34 0 1 0.2 0.2 {}
T {tap9} 55 54 0 1 0.2 0.2 {}
T {vdd} -35 -96 0 0 0.2 0.2 {}
T {vss} -35 84 0 0 0.2 0.2 {}
T {@symname} -55 -140 0 0 0.25 0.25 {}
T {@name} 10 105 0 0 0.2 0.2 {}
