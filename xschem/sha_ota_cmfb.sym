v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* sha_ota_cmfb.sym   S&H switched-capacitor common-mode feedback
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
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=outp dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=outn dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=tap16 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=cmref dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=gta dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=gtb dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=cms dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=cmg dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=refp dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=refbp dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=refn dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=refbn dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {outp} -75 -66 0 0 0.2 0.2 {}
T {outn} -75 -46 0 0 0.2 0.2 {}
T {tap16} -75 -6 0 0 0.2 0.2 {}
T {cmref} -75 14 0 0 0.2 0.2 {}
T {gta} -75 34 0 0 0.2 0.2 {}
T {gtb} -75 54 0 0 0.2 0.2 {}
T {cms} 75 -66 0 1 0.2 0.2 {}
T {cmg} 75 -46 0 1 0.2 0.2 {}
T {refp} 75 -6 0 1 0.2 0.2 {}
T {refbp} 75 14 0 1 0.2 0.2 {}
T {refn} 75 34 0 1 0.2 0.2 {}
T {refbn} 75 54 0 1 0.2 0.2 {}
T {vss} 5 64 0 0 0.2 0.2 {}
T {@symname} -75 -100 0 0 0.25 0.25 {}
T {@name} 10 85 0 0 0.2 0.2 {}
