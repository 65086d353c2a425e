v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* mdac_latch.sym   decision latch drawn as an array slice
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
L 4 -60 0 60 0 {}
L 4 -60 100 60 100 {}
L 4 -60 0 -60 100 {}
L 4 60 0 60 100 {}
L 3 -60 20 60 20 {dash=4}
L 3 -60 40 60 40 {dash=4}
L 3 -60 60 60 60 {dash=4}
L 3 -60 80 60 80 {dash=4}
L 4 -20 -20 -20 0 {}
L 4 20 -20 20 0 {}
L 4 0 100 0 120 {}
B 5 -62.5 57.5 -57.5 62.5 {name=vdd dir=inout}
B 5 -62.5 77.5 -57.5 82.5 {name=vss dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=c dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=lat dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=lat_n dir=in}
B 5 -22.5 -22.5 -17.5 -17.5 {name=q dir=out}
B 5 17.5 -22.5 22.5 -17.5 {name=qb dir=out}
T {q} -30 2 0 0 0.12 0.12 {}
T {qb} 12 2 0 0 0.12 0.12 {}
T {lat} -54 8 0 0 0.12 0.12 {}
T {lat_n} -54 28 0 0 0.12 0.12 {}
T {vdd} -54 48 0 0 0.12 0.12 {}
T {vss} -54 68 0 0 0.12 0.12 {}
T {@symname} -54 84 0 0 0.12 0.12 {}
T {c} 4 104 0 0 0.12 0.12 {}
