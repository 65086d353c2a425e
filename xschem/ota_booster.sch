v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* ota_booster.sch   boosted gate driver of the CMFB switches
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {ota_booster} 0 -520 0 0 0.4 0.4 {}
T {While ph is low the boost capacitor CB is charged to vdd and gt is held at ground. When ph rises
KS starts the floating pair KX and KT, KT puts the capacitor top on gt and KI lifts the bottom plate
to tap16, so gt settles near tap16 + vdd. The pfets of the floating well have their bulk on bt.} 0 -480 0 0 0.2 0.2 {}
C {iopin.sym} -200 -360 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -330 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -300 0 0 {name=p3 lab=ph}
C {ipin.sym} -200 -270 0 0 {name=p4 lab=phb}
C {ipin.sym} -200 -240 0 0 {name=p5 lab=tap16}

T {boost capacitor} 40 -380 0 0 0.25 0.25 {}
N 120 -240 160 -240 {}
N 160 -240 160 -160 {}
N 120 -210 120 -160 {}
N 120 -160 160 -160 {}
N 120 -160 120 -30 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -240 0 0 {name=KP L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -240 0 0 {name=l1 sig_type=std_logic lab=gt}
C {lab_pin.sym} 120 -270 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 0 0 0 {name=CB W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {precharges CB to vdd,
off while boosted} 180 -330 0 0 0.2 0.2 {}
T {about 5x the
switch gates} 140 50 0 0 0.2 0.2 {}
T {bt} 200 -180 0 0 0.2 0.2 {}

T {floating gate switch} 460 -380 0 0 0.25 0.25 {}
N 160 -160 500 -160 {}
N 500 -160 530 -160 {}
N 530 -160 710 -160 {}
N 710 -160 740 -160 {}
N 500 -160 500 -130 {}
N 740 -160 740 -130 {}
N 500 -100 530 -100 {}
N 530 -100 530 -160 {}
N 740 -100 710 -100 {}
N 710 -100 710 -160 {}
N 500 -70 500 -40 {}
N 500 -40 660 -40 {}
N 660 -40 820 -40 {}
N 820 -40 820 -100 {}
N 820 -100 780 -100 {}
N 500 -40 500 10 {}
N 660 -40 660 10 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -100 0 0 {name=KX L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -100 0 0 {name=l3 sig_type=std_logic lab=gt}
C {sky130_fd_pr/pfet_01v8.sym} 760 -100 0 1 {name=KT L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -70 0 0 {name=l4 sig_type=std_logic lab=gt}
C {sky130_fd_pr/nfet_01v8.sym} 480 40 0 0 {name=KS L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 40 0 0 {name=l5 sig_type=std_logic lab=ph}
C {lab_pin.sym} 500 40 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 40 0 0 {name=KF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 40 0 0 {name=l7 sig_type=std_logic lab=gt}
C {lab_pin.sym} 660 40 0 1 {name=l8 sig_type=std_logic lab=vss}
T {holds KT off
while off} 420 -260 0 0 0.2 0.2 {}
T {boosted level to gt,
L=0.25 for leakage} 700 -260 0 0 0.2 0.2 {}
T {gx} 540 -60 0 0 0.2 0.2 {}
T {starts KT} 400 100 0 0 0.2 0.2 {}
T {keeps KT at vdd gate
drive once boosted} 680 90 0 0 0.2 0.2 {}

T {bottom plate} -100 140 0 0 0.25 0.25 {}
N 120 30 120 160 {}
N 120 160 200 160 {}
N 200 160 400 160 {}
N 400 160 500 160 {}
N 500 160 660 160 {}
N 500 70 500 160 {}
N 660 70 660 160 {}
N 200 160 200 210 {}
N 400 160 400 210 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 240 0 0 {name=KG L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 240 0 0 {name=l9 sig_type=std_logic lab=phb}
C {lab_pin.sym} 200 270 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 240 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 240 0 0 {name=KI L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 240 0 0 {name=l12 sig_type=std_logic lab=gt}
C {lab_pin.sym} 400 270 0 1 {name=l13 sig_type=std_logic lab=tap16}
C {lab_pin.sym} 400 240 0 1 {name=l14 sig_type=std_logic lab=vss}
T {bb} 240 140 0 0 0.2 0.2 {}
T {to ground
while off} 140 310 0 0 0.2 0.2 {}
T {to tap16
while on} 340 310 0 0 0.2 0.2 {}

T {discharge} 900 -160 0 0 0.25 0.25 {}
N 960 10 960 -20 {}
N 960 -20 1040 -20 {}
N 960 70 960 110 {}
C {opin.sym} 1040 -20 0 0 {name=p6 lab=gt}
C {sky130_fd_pr/nfet_01v8.sym} 940 40 0 0 {name=KR L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 40 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 40 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 140 0 0 {name=KD L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 140 0 0 {name=l17 sig_type=std_logic lab=phb}
C {lab_pin.sym} 960 170 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 140 0 1 {name=l19 sig_type=std_logic lab=vss}
T {cascode, keeps the
boosted level off KD} 1000 -110 0 0 0.2 0.2 {}
T {gt to ground
while off} 900 210 0 0 0.2 0.2 {}
