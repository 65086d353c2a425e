v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* mdac_inv.sch   phase inverter for the latch enable
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {mdac_inv} 40 -220 0 0 0.4 0.4 {}
N 80 -140 160 -140 {}
N 80 140 160 140 {}
N 40 0 80 0 {}
N 120 -140 120 -70 {}
N 120 70 120 140 {}
N 120 -40 120 0 {}
N 120 0 120 40 {}
N 80 -70 80 0 {}
N 80 0 80 70 {}
N 120 0 200 0 {}
C {ipin.sym} 40 0 0 0 {name=p1 lab=ph}
C {opin.sym} 200 0 0 0 {name=p2 lab=ph_n}
C {iopin.sym} 80 -140 0 1 {name=p3 lab=vdd}
C {iopin.sym} 80 140 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -70 0 0 {name=Mip L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 70 0 0 {name=Min L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {phase inverter, L=0.25
against off leakage} 40 170 0 0 0.15 0.15 {}
