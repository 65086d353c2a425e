v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* sha_ota_hold.sym   S&H OTA output clamps, input precharge and CMFB resets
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
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 0 -80 0 {}
L 4 -100 80 -80 80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=hold dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=holdb dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=gth dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vcm dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=tap16 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=cmref dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=outp dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=outn dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=refbn dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=refn dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=refbp dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=refp dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=cms dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=inp dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=inn dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=vsum dir=in}
T {hold} -75 -66 0 0 0.2 0.2 {}
T {holdb} -75 -46 0 0 0.2 0.2 {}
T {gth} -75 -26 0 0 0.2 0.2 {}
T {vcm} -75 14 0 0 0.2 0.2 {}
T {tap16} -75 34 0 0 0.2 0.2 {}
T {cmref} -75 54 0 0 0.2 0.2 {}
T {inp} -75 -86 0 0 0.2 0.2 {}
T {vsum} -75 -6 0 0 0.2 0.2 {}
T {inn} -75 74 0 0 0.2 0.2 {}
T {outp} 75 -66 0 1 0.2 0.2 {}
T {outn} 75 -46 0 1 0.2 0.2 {}
T {refbn} 75 -26 0 1 0.2 0.2 {}
T {refn} 75 -6 0 1 0.2 0.2 {}
T {refbp} 75 14 0 1 0.2 0.2 {}
T {refp} 75 34 0 1 0.2 0.2 {}
T {cms} 75 54 0 1 0.2 0.2 {}
T {vdd} 5 -96 0 0 0.2 0.2 {}
T {vss} 5 84 0 0 0.2 0.2 {}
T {@symname} 10 -125 0 0 0.25 0.25 {}
T {@name} 10 105 0 0 0.2 0.2 {}
