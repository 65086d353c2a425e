v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* mdac_boost.sch   gate booster for the MDAC switches
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {mdac_boost} 60 -140 0 0 0.4 0.4 {}
T {Cb is charged to vdd while ph is low, then stacked on the input while ph is high} 60 -90 0 0 0.2 0.2 {}
N 300 40 300 90 {}
N 300 90 300 110 {}
N 300 90 500 90 {}
N 500 90 700 90 {}
N 500 90 500 150 {}
N 700 90 700 150 {}
N 500 180 500 200 {}
N 500 200 500 220 {}
N 500 200 600 200 {}
N 600 200 600 150 {}
N 600 150 660 150 {}
N 300 170 300 200 {}
N 300 200 300 280 {}
N 300 280 500 280 {}
N 300 280 300 300 {}
N 300 330 300 400 {}
N 180 220 180 200 {}
N 180 200 300 200 {}
N 180 280 180 300 {}
N 180 300 100 300 {}
N 700 180 700 200 {}
N 700 200 700 220 {}
N 700 200 800 200 {}
N 700 280 700 300 {}
N 700 330 700 400 {}
N 240 400 720 400 {}
C {ipin.sym} 100 300 0 0 {name=p1 lab=in}
C {ipin.sym} 460 250 0 0 {name=p2 lab=ph}
C {ipin.sym} 660 330 0 0 {name=p3 lab=ph_n}
C {ipin.sym} 260 330 0 0 {name=p4 lab=ph_nd}
C {opin.sym} 800 200 0 0 {name=p5 lab=gate}
C {iopin.sym} 240 400 0 1 {name=p6 lab=vss}
C {iopin.sym} 300 10 0 0 {name=p7 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 280 40 0 0 {name=Mpre L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 40 0 0 {name=l1 lab=gate}
T {precharge to vdd,
well on the boosted node} 120 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 140 0 0 {name=Cb W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {100 fF, five times
the switch gate load} 170 105 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 150 0 0 {name=Mhold L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 150 0 0 {name=l2 lab=gate}
T {keeps the pass pfet
off while precharging} 440 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 150 0 0 {name=Mpass L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pass pfet, L=0.25 against
off leakage in power-down} 720 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 250 0 0 {name=Mon L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 250 0 1 {name=l3 lab=vss}
T {pass pfet gate to the signal,
Vsg stays at vdd} 400 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 250 0 0 {name=Mlift L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 250 0 0 {name=l4 lab=gate}
C {lab_pin.sym} 180 250 0 1 {name=l5 lab=vss}
T {lifts the boost capacitor
onto the signal} 20 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 330 0 0 {name=Mbot L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {capacitor bottom to ground,
waits for the gate discharge} 60 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 250 0 0 {name=Mcas L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 250 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 700 250 0 1 {name=l7 lab=vss}
T {cascode keeps the discharge
device under vdd} 760 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 330 0 0 {name=Mdis L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {gate discharge} 760 320 0 0 0.15 0.15 {}
