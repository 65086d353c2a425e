v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* clkgen_booster_ps.sch   booster of the shared bottom-plate switch
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {clkgen_booster_ps} 40 -420 0 0 0.4 0.4 {}
T {The shared switch closes whenever either channel's off0 is low, so it opens on every clock edge.
The boost core is that of clkgen_booster, with a wider precharge device.} 40 -380 0 0 0.2 0.2 {}
T {either sum phase, W=1,
pfet L=0.25 for leakage} -440 -200 0 0 0.2 0.2 {}
T {pull-down drive, W=2 for
both line pull-downs} 40 -200 0 0 0.2 0.2 {}
T {slow fall (nfet L=2), holds
the bottom plate while the
line first charges} 220 -160 0 0 0.2 0.2 {}
T {precharge to vdd while off, W=8 because
the cap recharges in the 4 ns after each edge} 380 -300 0 0 0.2 0.2 {}
T {bottom plate to ground, held until
the line has taken its first charge} 460 300 0 0 0.2 0.2 {}
T {boost cap, about 15x the
line load so the level
loses < 10 %} 590 -20 0 0 0.2 0.2 {}
T {kick that starts the
pass device at turn-on} 620 240 0 0 0.2 0.2 {}
T {floating inverter, pull-up turns the
pass device off, pull-down holds Vgs = vdd} 780 -300 0 0 0.2 0.2 {}
T {replica pass device,
flips the floating
latch first} 960 -290 0 0 0.2 0.2 {}
T {replica cascode and pull-down,
the pull-down beats the replica} 960 140 0 0 0.2 0.2 {}
T {pass device to the line, W
for a sub-ns rise into 80 fF} 1140 -290 0 0 0.2 0.2 {}
T {cascode keeps the pull-down
within vdd, then line pull-down} 1200 -10 0 0 0.2 0.2 {}
T {stacks the cap on vsum,
gate at the boosted line} 1350 110 0 0 0.2 0.2 {}
N -380 -130 -260 -130 {}
N -380 -70 -380 -50 {}
N -380 -50 -260 -50 {}
N -260 -70 -260 -30 {}
N -260 30 -260 50 {}
N -460 0 -420 0 {}
N -420 -100 -420 0 {}
N -420 0 -300 0 {}
N -300 -100 -330 -100 {}
N -330 -100 -330 80 {}
N -460 80 -330 80 {}
N -330 80 -300 80 {}
N -260 -50 -160 -50 {}
N -160 -50 -160 -120 {}
N -160 -120 240 -120 {}
N 240 -120 240 -50 {}
N -160 -50 -160 0 {}
N -160 0 80 0 {}
N -160 0 -160 340 {}
N -160 340 640 340 {}
N 640 340 640 160 {}
N 640 160 680 160 {}
N 150 0 150 380 {}
N 150 380 1120 380 {}
N 1120 380 1120 60 {}
N 1120 60 1140 60 {}
N 960 380 960 80 {}
N 960 80 980 80 {}
N 80 -50 80 50 {}
N 120 -20 120 20 {}
N 120 0 150 0 {}
N 240 -50 240 50 {}
N 280 -20 280 20 {}
N 280 0 340 0 {}
N 340 0 340 280 {}
N 340 280 400 280 {}
N 440 250 440 220 {}
N 440 220 1320 220 {}
N 400 -160 400 -40 {}
N 400 -40 820 -40 {}
N 440 -130 440 -100 {}
N 440 -100 560 -100 {}
N 440 -160 470 -160 {}
N 470 -160 470 -100 {}
N 560 -220 560 -30 {}
N 560 30 560 220 {}
N 560 -220 1210 -220 {}
N 720 190 720 220 {}
N 720 130 720 100 {}
N 720 100 860 100 {}
N 820 -160 820 160 {}
N 860 -190 860 -220 {}
N 860 -160 890 -160 {}
N 890 -160 890 -220 {}
N 860 -130 860 130 {}
N 860 190 860 220 {}
N 860 -100 1120 -100 {}
N 960 -100 960 -160 {}
N 960 -160 980 -160 {}
N 1020 -190 1020 -220 {}
N 1020 -160 1050 -160 {}
N 1050 -160 1050 -220 {}
N 1020 -130 1020 -30 {}
N 820 -40 1020 -40 {}
N 1020 30 1020 50 {}
N 1120 -100 1120 -160 {}
N 1120 -160 1140 -160 {}
N 1180 -190 1180 -220 {}
N 1180 -160 1210 -160 {}
N 1210 -160 1210 -220 {}
N 1180 -130 1180 -50 {}
N 1180 10 1180 30 {}
N 1180 -80 1260 -80 {}
N 1320 190 1320 220 {}
C {ipin.sym} -460 0 0 0 {name=p1 lab=off_a}
C {ipin.sym} -460 80 0 0 {name=p2 lab=off_b}
C {opin.sym} 1260 -80 0 0 {name=p3 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} -400 -100 0 0 {name=M19 L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -130 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 -100 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -280 -100 0 0 {name=M20 L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -260 -100 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -280 0 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -260 0 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -280 80 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -260 80 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} -260 110 0 0 {name=l32 sig_type=std_logic lab=vss}
C {iopin.sym} 40 -480 0 1 {name=p4 lab=vdd}
C {iopin.sym} 40 -450 0 1 {name=p5 lab=vss}
C {iopin.sym} 1320 130 0 0 {name=p6 lab=vsum}
C {sky130_fd_pr/pfet_01v8.sym} 100 -50 0 0 {name=M2 L=0.25 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -80 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -50 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 50 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 80 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 50 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 -50 0 0 {name=M4 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -80 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -50 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 50 0 0 {name=M3 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 80 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 50 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 280 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 310 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 280 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 -160 0 0 {name=M6 L=0.25 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -190 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 0 0 0 {name=C1 W=24 L=24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 160 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 -160 0 0 {name=M8 L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 160 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 160 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -160 0 0 {name=M10 L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 80 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 80 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 110 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -160 0 0 {name=M13 L=0.25 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -20 0 0 {name=M14 L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -20 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -20 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1160 60 0 0 {name=M15 L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 60 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 90 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 160 0 0 {name=M16 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 160 0 0 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 1320 160 0 1 {name=l26 sig_type=std_logic lab=vss}
