v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* comparator_track.sym   track switch and gate capacitor of one input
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
L 4 -40 -20 40 -20 {}
L 4 -40 20 40 20 {}
L 4 -40 -20 -40 20 {}
L 4 40 -20 40 20 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=vin dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=gate dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=trk dir=in}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {vin} -36 -6 0 0 0.12 0.12 {}
T {gate} 36 -6 0 1 0.12 0.12 {}
T {trk} 4 -36 0 0 0.12 0.12 {}
T {@name} 42 -36 0 0 0.15 0.15 {}
