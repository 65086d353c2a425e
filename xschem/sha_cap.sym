v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* sha_cap.sym   one sampling capacitor of the S&H with its switches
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
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vin dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=out dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=bg_in dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=bg_ho dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=plate dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=sum dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=bus dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=bp_bst dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=hs_bst dir=in}
B 5 97.5 37.5 102.5 42.5 {name=ota dir=inout}
T {vss} 4 86 0 0 0.15 0.15 {}
T {bg_in} -75 -87 0 0 0.15 0.15 {}
T {vin} -75 -47 0 0 0.15 0.15 {}
T {out} -75 -27 0 0 0.15 0.15 {}
T {bp_bst} -75 13 0 0 0.15 0.15 {}
T {hs_bst} -75 33 0 0 0.15 0.15 {}
T {bg_ho} -75 73 0 0 0.15 0.15 {}
T {plate} 75 -47 0 1 0.15 0.15 {}
T {sum} 75 -27 0 1 0.15 0.15 {}
T {bus} 75 13 0 1 0.15 0.15 {}
T {ota} 75 33 0 1 0.15 0.15 {}
T {@symname} -30 -8 0 0 0.15 0.15 {}
T {@name} 85 -116 0 0 0.2 0.2 {}
