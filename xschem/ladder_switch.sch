v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* ladder_switch.sch   reference switches and enable inverter of the ladder
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {ladder_switch} 40 -260 0 0 0.4 0.4 {}
T {While en is high the string is tied between vrefp and vrefn} 40 -210 0 0 0.2 0.2 {}
N 80 -140 160 -140 {}
N 80 140 160 140 {}
N 40 0 60 0 {}
N 60 0 80 0 {}
N 120 -140 120 -70 {}
N 120 70 120 140 {}
N 120 -40 120 0 {}
N 120 0 120 40 {}
N 80 -70 80 0 {}
N 80 0 80 70 {}
N 120 0 200 0 {}
N 200 0 200 -60 {}
N 200 -60 280 -60 {}
N 320 -120 320 -60 {}
N 320 -30 400 -30 {}
N 60 0 60 200 {}
N 60 200 280 200 {}
N 320 170 400 170 {}
N 320 230 320 260 {}
C {ipin.sym} 40 0 0 0 {name=p1 lab=en}
C {iopin.sym} 80 -140 0 1 {name=p2 lab=vdd}
C {iopin.sym} 80 140 0 1 {name=p3 lab=vss}
C {iopin.sym} 320 -120 0 0 {name=p4 lab=vrefp}
C {iopin.sym} 320 260 0 0 {name=p5 lab=vrefn}
C {opin.sym} 400 -30 0 0 {name=p6 lab=vrp}
C {opin.sym} 400 170 0 0 {name=p7 lab=vrn}
C {sky130_fd_pr/pfet_01v8.sym} 100 -70 0 0 {name=MIP L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 70 0 0 {name=MIN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives the top switch gate,
pfet L=0.25 for leakage} 140 -180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=SP L=0.15 W=240 nf=24 mult=1 ad=34.8 as=37.7 pd=247 ps=267.5 nrd=0.001208 nrs=0.001208 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {top switch, body on vrefp for a lower threshold,
61 Ohm at ss_cold, gate 0.5 V above source when off} 440 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=SN L=0.15 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 200 0 1 {name=l1 lab=vss}
T {bottom switch, 67 Ohm at ss_cold,
gate 0.65 V below source when off} 440 190 0 0 0.15 0.15 {}
