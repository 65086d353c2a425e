v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* ladder_top.sch   top segment of the ladder, no cap on hi
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {ladder_top} 40 -100 0 0 0.4 0.4 {}
T {Eight 500 Ohm steps from lo to hi, internal taps decoupled to vss, hi is vrp} 40 -50 0 0 0.2 0.2 {}
N 200 760 200 710 {}
N 200 650 200 640 {}
N 200 640 200 630 {}
N 200 570 200 560 {}
N 200 560 200 550 {}
N 200 490 200 480 {}
N 200 480 200 470 {}
N 200 410 200 400 {}
N 200 400 200 390 {}
N 200 330 200 320 {}
N 200 320 200 310 {}
N 200 250 200 240 {}
N 200 240 200 230 {}
N 200 170 200 160 {}
N 200 160 200 150 {}
N 200 90 200 80 {}
N 200 80 200 40 {}
N 200 640 280 640 {}
N 280 640 360 640 {}
N 200 560 280 560 {}
N 280 560 360 560 {}
N 200 480 280 480 {}
N 280 480 360 480 {}
N 200 400 280 400 {}
N 280 400 360 400 {}
N 200 320 280 320 {}
N 280 320 360 320 {}
N 200 240 280 240 {}
N 280 240 360 240 {}
N 200 160 280 160 {}
N 280 160 360 160 {}
C {iopin.sym} 200 760 0 0 {name=p1 lab=lo}
C {opin.sym} 360 640 0 0 {name=p2 lab=a1}
C {opin.sym} 360 560 0 0 {name=p3 lab=a2}
C {opin.sym} 360 480 0 0 {name=p4 lab=a3}
C {opin.sym} 360 400 0 0 {name=p5 lab=a4}
C {opin.sym} 360 320 0 0 {name=p6 lab=a5}
C {opin.sym} 360 240 0 0 {name=p7 lab=a6}
C {opin.sym} 360 160 0 0 {name=p8 lab=a7}
C {iopin.sym} 200 40 0 0 {name=p9 lab=hi}
C {iopin.sym} 180 680 0 1 {name=p10 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 680 0 0 {name=R1 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=R2 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l1 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 520 0 0 {name=R3 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 180 520 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 440 0 0 {name=R4 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 180 440 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 360 0 0 {name=R5 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 180 360 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 280 0 0 {name=R6 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 180 280 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=R7 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 120 0 0 {name=R8 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 180 120 0 0 {name=l7 lab=vss}
T {500 Ohm steps,
W=2 for matching} 0 730 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 670 0 0 {name=C1 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 280 700 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 590 0 0 {name=C2 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 280 620 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 510 0 0 {name=C3 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 280 540 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 430 0 0 {name=C4 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 280 460 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 350 0 0 {name=C5 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 280 380 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 270 0 0 {name=C6 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 280 300 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 190 0 0 {name=C7 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 280 220 0 1 {name=l14 lab=vss}
T {0.8 pF on every internal tap
against comparator kickback} 400 100 0 0 0.15 0.15 {}
