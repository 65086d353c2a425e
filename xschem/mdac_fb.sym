v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* mdac_fb.sym   feedback capacitor and summing-node switches, one half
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
L 4 0 100 0 120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 40 100 40 {}
L 4 80 80 100 80 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=sum dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=sh dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=out dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=vsum dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=op dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=bgs dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=bgf dir=in}
B 5 97.5 37.5 102.5 42.5 {name=sum_bst dir=in}
B 5 97.5 77.5 102.5 82.5 {name=amp_bst dir=in}
T {vss} 4 86 0 0 0.15 0.15 {}
T {sum} 75 -87 0 1 0.15 0.15 {}
T {op} 75 -47 0 1 0.15 0.15 {}
T {vsum} 75 -7 0 1 0.15 0.15 {}
T {sh} -75 -87 0 0 0.15 0.15 {}
T {out} -75 -47 0 0 0.15 0.15 {}
T {bgs} -75 -7 0 0 0.15 0.15 {}
T {bgf} -75 13 0 0 0.15 0.15 {}
T {sum_bst} 75 33 0 1 0.15 0.15 {}
T {amp_bst} 75 73 0 1 0.15 0.15 {}
T {@symname} -25 -20 0 0 0.15 0.15 {}
T {@name} 85 -116 0 0 0.2 0.2 {}
