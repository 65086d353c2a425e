v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* clkgen_gate.sch   clock gated by the registered enable
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {clkgen_gate} 20 -260 0 0 0.4 0.4 {}
T {NAND of clock and enable, then the chain input inverter} 20 -220 0 0 0.2 0.2 {}
N 120 -150 360 -150 {}
N 120 -90 120 -70 {}
N 120 -70 240 -70 {}
N 240 -90 240 -50 {}
N 240 10 240 30 {}
N 20 -20 80 -20 {}
N 80 -120 80 -20 {}
N 80 -20 200 -20 {}
N 200 -120 170 -120 {}
N 170 -120 170 60 {}
N 20 60 170 60 {}
N 170 60 200 60 {}
N 240 -70 320 -70 {}
N 320 -120 320 -20 {}
N 360 -90 360 -50 {}
N 360 -70 440 -70 {}
N 240 90 360 90 {}
N 360 10 360 90 {}
C {ipin.sym} 20 -20 0 0 {name=p1 lab=clk}
C {ipin.sym} 20 60 0 0 {name=p2 lab=en}
C {opin.sym} 440 -70 0 0 {name=p3 lab=out}
C {iopin.sym} 20 -300 0 1 {name=p4 lab=vdd}
C {iopin.sym} 20 -330 0 1 {name=p5 lab=vss}
C {lab_pin.sym} 120 -150 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 90 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -120 0 0 {name=M1 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -120 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 -120 0 0 {name=M2 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -120 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {NAND pull-ups, L=0.25 for power-down leakage} 100 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 -20 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -20 0 1 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 60 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 60 0 1 {name=l6 sig_type=std_logic lab=vss}
T {stacked pull-down, enable at the ground end
because the enable never moves while this clock is high} 20 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 -120 0 0 {name=M5 L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -120 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 -20 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -20 0 1 {name=l8 sig_type=std_logic lab=vss}
T {chain input, drives tap 0 and its loads} 380 -40 0 0 0.2 0.2 {}
