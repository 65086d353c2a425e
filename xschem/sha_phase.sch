v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* sha_phase.sch   S&H phase inverter and its delayed copy
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {sha_phase} 20 -320 0 0 0.4 0.4 {}
T {ph_n drives the gate discharge at once, ph_nd two slow stages later grounds the boost capacitor} 20 -270 0 0 0.2 0.2 {}
N 60 -140 520 -140 {}
N 60 140 520 140 {}
N 20 0 80 0 {}
N 80 -60 80 0 {}
N 80 0 80 60 {}
N 120 -140 120 -60 {}
N 120 60 120 140 {}
N 120 -30 120 0 {}
N 120 0 120 30 {}
N 120 0 200 0 {}
N 200 0 280 0 {}
N 200 0 200 -200 {}
N 200 -200 640 -200 {}
N 280 -60 280 0 {}
N 280 0 280 60 {}
N 320 -140 320 -60 {}
N 320 60 320 140 {}
N 320 -30 320 0 {}
N 320 0 320 30 {}
N 320 0 480 0 {}
N 480 -60 480 0 {}
N 480 0 480 60 {}
N 520 -140 520 -60 {}
N 520 60 520 140 {}
N 520 -30 520 0 {}
N 520 0 520 30 {}
N 520 0 640 0 {}
C {iopin.sym} 60 -140 0 1 {name=p1 lab=vdd}
C {iopin.sym} 60 140 0 1 {name=p2 lab=vss}
C {ipin.sym} 20 0 0 0 {name=p3 lab=ph}
C {opin.sym} 640 -200 0 0 {name=p4 lab=ph_n}
C {opin.sym} 640 0 0 0 {name=p5 lab=ph_nd}
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 0 {name=Mip L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=Min L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {phase inverter, L=0.25
against off leakage} 20 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=Mdp1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=Mdn1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -60 0 0 {name=Mdp2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=Mdn2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {slow stages, L=0.5, hold the
pull-down until the gate is low} 240 170 0 0 0.15 0.15 {}
