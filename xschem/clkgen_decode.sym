v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* clkgen_decode.sym   phase decode of one channel's taps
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
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 -40 -100 -40 -80 {}
L 4 -40 80 -40 100 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=tap0 dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=tap2 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=tap3 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=tap4 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=tap5 dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=off0 dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=off2 dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=off3 dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=off4 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=sample dir=out}
B 5 77.5 37.5 82.5 42.5 {name=hold dir=out}
B 5 -42.5 -102.5 -37.5 -97.5 {name=vdd dir=inout}
B 5 -42.5 97.5 -37.5 102.5 {name=vss dir=inout}
T {tap0} -55 -66 0 0 0.2 0.2 {}
T {tap2} -55 -46 0 0 0.2 0.2 {}
T {tap3} -55 -26 0 0 0.2 0.2 {}
T {tap4} -55 -6 0 0 0.2 0.2 {}
T {tap5} -55 14 0 0 0.2 0.2 {}
T {off0} 55 -66 0 1 0.2 0.2 {}
T {off2} 55 -46 0 1 0.2 0.2 {}
T {off3} 55 -26 0 1 0.2 0.2 {}
T {off4} 55 -6 0 1 0.2 0.2 {}
T {sample} 55 14 0 1 0.2 0.2 {}
T {hold} 55 34 0 1 0.2 0.2 {}
T {vdd} -35 -76 0 0 0.2 0.2 {}
T {vss} -35 64 0 0 0.2 0.2 {}
T {@symname} -55 -120 0 0 0.25 0.25 {}
T {@name} 10 85 0 0 0.2 0.2 {}
