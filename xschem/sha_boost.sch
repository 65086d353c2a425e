v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* sha_boost.sch   gate booster of one S&H switch
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {sha_boost} 40 -180 0 0 0.4 0.4 {}
T {Cb charges to vdd while ph is low. While ph is high it is stacked on the signal at in,
so the switch gate sits about vdd above the signal. ph_n discharges the gate at once,
and ph_nd grounds the bottom plate only after the gate is low.} 40 -130 0 0 0.2 0.2 {}
T {precharge to vdd,
well on the boosted node} 380 0 0 0 0.15 0.15 {}
T {100 fF, five times
the switch gate load} 140 110 0 0 0.15 0.15 {}
T {keeps the pass pfet
off while precharging} 430 30 0 0 0.15 0.15 {}
T {pass pfet, L=0.25 against
off leakage in power-down} 630 30 0 0 0.15 0.15 {}
T {lifts the boost capacitor
onto the signal} 20 340 0 0 0.15 0.15 {}
T {pass pfet gate to the signal,
Vsg stays at vdd} 430 300 0 0 0.15 0.15 {}
T {cascode keeps the discharge
device under vdd} 800 240 0 0 0.15 0.15 {}
T {gate discharge} 800 320 0 0 0.15 0.15 {}
T {capacitor bottom to ground,
waits for the gate discharge} 120 420 0 0 0.15 0.15 {}
N 300 40 300 90 {}
N 300 90 500 90 {}
N 500 90 700 90 {}
N 300 90 300 110 {}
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
N 240 400 700 400 {}
C {iopin.sym} 300 10 0 0 {name=p1 lab=vdd}
C {iopin.sym} 240 400 0 1 {name=p2 lab=vss}
C {ipin.sym} 100 300 0 0 {name=p3 lab=in}
C {ipin.sym} 460 250 0 0 {name=p4 lab=ph}
C {ipin.sym} 660 330 0 0 {name=p5 lab=ph_n}
C {ipin.sym} 260 330 0 0 {name=p6 lab=ph_nd}
C {opin.sym} 800 200 0 0 {name=p7 lab=gate}
C {sky130_fd_pr/pfet_01v8.sym} 280 40 0 0 {name=Mb3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 40 0 0 {name=l1 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 140 0 0 {name=Cb W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 150 0 0 {name=Mb5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 150 0 0 {name=l2 lab=gate}
C {sky130_fd_pr/pfet_01v8.sym} 680 150 0 0 {name=Mb9 L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 250 0 0 {name=Mb1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 250 0 0 {name=l3 lab=gate}
C {lab_pin.sym} 180 250 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 250 0 0 {name=Mb8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 250 0 1 {name=l5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 330 0 0 {name=Mb12 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 250 0 0 {name=Mb10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 250 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 700 250 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 330 0 0 {name=Mb7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
