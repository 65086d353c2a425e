v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* sha_gap.sch   gap between the S&H holds, NOR and inverter
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {sha_gap} 0 -400 0 0 0.4 0.4 {}
T {gap is high while neither hold phase is, and the OTA inputs are then shorted.
gap_b drives the pfet half of the reset gate.} 0 -350 0 0 0.2 0.2 {}
T {series pair 8 um wide, so
the reset starts within 0.3 ns} 200 -190 0 0 0.15 0.15 {}
T {NOR pull-down} 200 180 0 0 0.15 0.15 {}
T {inverter for the
reset pfet} 580 130 0 0 0.15 0.15 {}
N 40 -200 160 -200 {}
N 160 -200 540 -200 {}
N 40 160 160 160 {}
N 160 160 360 160 {}
N 360 160 540 160 {}
N 0 -140 60 -140 {}
N 60 -140 120 -140 {}
N 60 -140 60 60 {}
N 60 60 120 60 {}
N 0 -50 120 -50 {}
N 160 -200 160 -140 {}
N 160 -110 160 -80 {}
N 160 -20 160 0 {}
N 160 0 160 30 {}
N 160 60 160 160 {}
N 160 0 360 0 {}
N 360 0 360 30 {}
N 360 60 360 160 {}
N 360 0 400 0 {}
N 400 0 440 0 {}
N 400 0 400 -240 {}
N 400 -240 660 -240 {}
N 440 -60 440 0 {}
N 440 0 440 60 {}
N 440 -60 500 -60 {}
N 440 60 500 60 {}
N 540 -200 540 -60 {}
N 540 -30 540 0 {}
N 540 0 540 30 {}
N 540 60 540 160 {}
N 540 0 660 0 {}
C {iopin.sym} 40 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 160 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 -140 0 0 {name=p3 lab=ha}
C {ipin.sym} 0 -50 0 0 {name=p4 lab=hb}
C {opin.sym} 660 -240 0 0 {name=p5 lab=gap}
C {opin.sym} 660 0 0 0 {name=p6 lab=gap_b}
C {sky130_fd_pr/pfet_01v8.sym} 140 -140 0 0 {name=Mg1 L=0.25 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 140 -50 0 0 {name=Mg2 L=0.25 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 -50 0 1 {name=l1 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 140 60 0 0 {name=Mg3 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 60 0 0 {name=Mg4 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 60 0 0 {name=l2 lab=hb}
C {sky130_fd_pr/pfet_01v8.sym} 520 -60 0 0 {name=Mg5 L=0.25 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 60 0 0 {name=Mg6 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
