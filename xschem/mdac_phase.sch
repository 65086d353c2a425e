v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* mdac_phase.sch   phase inverter with a slow delayed copy
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {mdac_phase} 40 -300 0 0 0.4 0.4 {}
T {ph_nd follows ph_n two slow stages later, so a booster grounds its capacitor only after its gate has discharged} 40 -250 0 0 0.2 0.2 {}
N 80 -140 440 -140 {}
N 80 140 440 140 {}
N 40 0 80 0 {}
N 120 -140 120 -70 {}
N 120 70 120 140 {}
N 120 -40 120 0 {}
N 120 0 120 40 {}
N 80 -70 80 0 {}
N 80 0 80 70 {}
N 120 0 180 0 {}
N 180 0 240 0 {}
N 180 0 180 -180 {}
N 180 -180 520 -180 {}
N 280 -140 280 -70 {}
N 280 70 280 140 {}
N 280 -40 280 0 {}
N 280 0 280 40 {}
N 240 -70 240 0 {}
N 240 0 240 70 {}
N 280 0 380 0 {}
N 420 -140 420 -70 {}
N 420 70 420 140 {}
N 420 -40 420 0 {}
N 420 0 420 40 {}
N 380 -70 380 0 {}
N 380 0 380 70 {}
N 420 0 520 0 {}
C {ipin.sym} 40 0 0 0 {name=p1 lab=ph}
C {opin.sym} 520 -180 0 0 {name=p2 lab=ph_n}
C {opin.sym} 520 0 0 0 {name=p3 lab=ph_nd}
C {iopin.sym} 80 -140 0 1 {name=p4 lab=vdd}
C {iopin.sym} 80 140 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -70 0 0 {name=Mip L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 70 0 0 {name=Min L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {phase inverter, L=0.25
against off leakage} 40 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -70 0 0 {name=Mdp1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 70 0 0 {name=Mdn1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -70 0 0 {name=Mdp2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 70 0 0 {name=Mdn2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {slow stages, L=0.5, hold the
pull-down until the gate is low} 240 170 0 0 0.15 0.15 {}
