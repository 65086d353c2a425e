v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* clkgen_delay_line.sch   tapped MOS delay line of one channel
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {clkgen_delay_line} 100 -320 0 0 0.4 0.4 {}
T {Each early tap is weak, restore, weak, driver. The weak stages set the delay with a long
channel and a pfet 3x wide, and the second weak stage cancels the rise and fall skew of the first.
Late taps are one weak stage and a driver. Every pfet is L=0.25 or longer for power-down leakage.} 100 -280 0 0 0.2 0.2 {}
T {tap 1, weak L=0.8} 200 -140 0 0 0.2 0.2 {}
T {restore} 320 -120 0 0 0.2 0.2 {}
T {weak L=0.8} 440 -140 0 0 0.2 0.2 {}
T {tap driver} 560 -120 0 0 0.2 0.2 {}
T {tap 2, weak L=1.25} 680 -140 0 0 0.2 0.2 {}
T {restore} 800 -120 0 0 0.2 0.2 {}
T {weak L=1.25} 920 -140 0 0 0.2 0.2 {}
T {tap driver} 1040 -120 0 0 0.2 0.2 {}
T {tap 3, weak L=1.05} 1160 -140 0 0 0.2 0.2 {}
T {restore} 1280 -120 0 0 0.2 0.2 {}
T {weak L=1.05} 1400 -140 0 0 0.2 0.2 {}
T {tap driver} 1520 -120 0 0 0.2 0.2 {}
N 100 0 180 0 {}
N 220 -80 1540 -80 {}
N 220 80 1540 80 {}
N 180 -50 180 50 {}
N 220 -20 220 20 {}
N 220 0 300 0 {}
N 300 -50 300 50 {}
N 340 -20 340 20 {}
N 340 0 420 0 {}
N 420 -50 420 50 {}
N 460 -20 460 20 {}
N 460 0 540 0 {}
N 540 -50 540 50 {}
N 580 -20 580 20 {}
N 580 0 660 0 {}
N 620 0 620 140 {}
N 660 -50 660 50 {}
N 700 -20 700 20 {}
N 700 0 780 0 {}
N 780 -50 780 50 {}
N 820 -20 820 20 {}
N 820 0 900 0 {}
N 900 -50 900 50 {}
N 940 -20 940 20 {}
N 940 0 1020 0 {}
N 1020 -50 1020 50 {}
N 1060 -20 1060 20 {}
N 1060 0 1140 0 {}
N 1100 0 1100 140 {}
N 1140 -50 1140 50 {}
N 1180 -20 1180 20 {}
N 1180 0 1260 0 {}
N 1260 -50 1260 50 {}
N 1300 -20 1300 20 {}
N 1300 0 1380 0 {}
N 1380 -50 1380 50 {}
N 1420 -20 1420 20 {}
N 1420 0 1500 0 {}
N 1500 -50 1500 50 {}
N 1540 -20 1540 20 {}
N 1540 0 1620 0 {}
C {ipin.sym} 100 0 0 0 {name=p1 lab=tap0}
C {opin.sym} 620 140 0 0 {name=p2 lab=tap1}
C {opin.sym} 1100 140 0 0 {name=p3 lab=tap2}
C {opin.sym} 1620 0 0 0 {name=p4 lab=tap3}
C {lab_pin.sym} 220 -80 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 80 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -50 0 0 {name=M2 L=0.8 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 50 0 0 {name=M1 L=0.8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -50 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 50 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 -50 0 0 {name=M4 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 50 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -50 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 50 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 -50 0 0 {name=M6 L=0.8 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 50 0 0 {name=M5 L=0.8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -50 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 50 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 -50 0 0 {name=M8 L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 50 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -50 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 50 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 -50 0 0 {name=M10 L=1.25 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 50 0 0 {name=M9 L=1.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -50 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 50 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -50 0 0 {name=M12 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 50 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -50 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 50 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 -50 0 0 {name=M14 L=1.25 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 50 0 0 {name=M13 L=1.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -50 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 50 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -50 0 0 {name=M16 L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 50 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -50 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 50 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -50 0 0 {name=M18 L=1.05 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 50 0 0 {name=M17 L=1.05 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -50 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 50 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -50 0 0 {name=M20 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 50 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -50 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 50 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -50 0 0 {name=M22 L=1.05 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 50 0 0 {name=M21 L=1.05 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -50 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 50 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -50 0 0 {name=M24 L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 50 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -50 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 50 0 1 {name=l26 sig_type=std_logic lab=vss}
T {tap 4, weak L=1} 200 260 0 0 0.2 0.2 {}
T {restore} 320 280 0 0 0.2 0.2 {}
T {weak L=1} 440 260 0 0 0.2 0.2 {}
T {tap driver} 560 280 0 0 0.2 0.2 {}
T {tap 5, weak L=0.8} 680 260 0 0 0.2 0.2 {}
T {restore} 800 280 0 0 0.2 0.2 {}
T {weak L=0.8} 920 260 0 0 0.2 0.2 {}
T {tap driver} 1040 280 0 0 0.2 0.2 {}
N 220 320 1060 320 {}
N 220 480 1060 480 {}
N 100 400 180 400 {}
N 180 350 180 450 {}
N 220 380 220 420 {}
N 220 400 300 400 {}
N 300 350 300 450 {}
N 340 380 340 420 {}
N 340 400 420 400 {}
N 420 350 420 450 {}
N 460 380 460 420 {}
N 460 400 540 400 {}
N 540 350 540 450 {}
N 580 380 580 420 {}
N 580 400 660 400 {}
N 620 400 620 540 {}
N 660 350 660 450 {}
N 700 380 700 420 {}
N 700 400 780 400 {}
N 780 350 780 450 {}
N 820 380 820 420 {}
N 820 400 900 400 {}
N 900 350 900 450 {}
N 940 380 940 420 {}
N 940 400 1020 400 {}
N 1020 350 1020 450 {}
N 1060 380 1060 420 {}
N 1060 400 1140 400 {}
C {lab_pin.sym} 100 400 0 0 {name=l27 sig_type=std_logic lab=tap3}
C {opin.sym} 620 540 0 0 {name=p5 lab=tap4}
C {opin.sym} 1140 400 0 0 {name=p6 lab=tap5}
C {lab_pin.sym} 220 320 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 480 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 350 0 0 {name=M26 L=1 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 450 0 0 {name=M25 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 350 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 450 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 350 0 0 {name=M28 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 450 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 350 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 450 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 350 0 0 {name=M30 L=1 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 450 0 0 {name=M29 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 350 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 450 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 350 0 0 {name=M32 L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 450 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 350 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 450 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 350 0 0 {name=M34 L=0.8 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 450 0 0 {name=M33 L=0.8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 350 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 450 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 350 0 0 {name=M36 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 350 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 450 0 1 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 350 0 0 {name=M38 L=0.8 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 450 0 0 {name=M37 L=0.8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 350 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 450 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 350 0 0 {name=M40 L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 450 0 0 {name=M39 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 350 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 450 0 1 {name=l45 sig_type=std_logic lab=vss}
T {tap 6, weak L=4.6} 200 660 0 0 0.2 0.2 {}
T {tap driver} 320 680 0 0 0.2 0.2 {}
T {tap 7, weak L=4.6} 440 660 0 0 0.2 0.2 {}
T {tap driver} 560 680 0 0 0.2 0.2 {}
T {tap 8, weak L=3.5} 680 660 0 0 0.2 0.2 {}
T {tap driver} 800 680 0 0 0.2 0.2 {}
T {tap 9, weak L=4} 920 660 0 0 0.2 0.2 {}
T {tap driver} 1040 680 0 0 0.2 0.2 {}
N 220 720 1060 720 {}
N 220 880 1060 880 {}
N 100 800 180 800 {}
N 180 750 180 850 {}
N 220 780 220 820 {}
N 220 800 300 800 {}
N 300 750 300 850 {}
N 340 780 340 820 {}
N 340 800 420 800 {}
N 420 750 420 850 {}
N 460 780 460 820 {}
N 460 800 540 800 {}
N 540 750 540 850 {}
N 580 780 580 820 {}
N 580 800 660 800 {}
N 620 800 620 940 {}
N 660 750 660 850 {}
N 700 780 700 820 {}
N 700 800 780 800 {}
N 780 750 780 850 {}
N 820 780 820 820 {}
N 820 800 900 800 {}
N 860 800 860 940 {}
N 900 750 900 850 {}
N 940 780 940 820 {}
N 940 800 1020 800 {}
N 1020 750 1020 850 {}
N 1060 780 1060 820 {}
N 1060 800 1140 800 {}
C {lab_pin.sym} 100 800 0 0 {name=l46 sig_type=std_logic lab=tap5}
C {opin.sym} 620 940 0 0 {name=p7 lab=tap7}
C {opin.sym} 860 940 0 0 {name=p8 lab=tap8}
C {opin.sym} 1140 800 0 0 {name=p9 lab=tap9}
C {lab_pin.sym} 220 720 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 880 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 750 0 0 {name=M42 L=4.6 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 850 0 0 {name=M41 L=4.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 750 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 850 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 750 0 0 {name=M44 L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 850 0 0 {name=M43 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 750 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 850 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 750 0 0 {name=M46 L=4.6 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 850 0 0 {name=M45 L=4.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 750 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 850 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 750 0 0 {name=M48 L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 850 0 0 {name=M47 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 750 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 850 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 750 0 0 {name=M50 L=3.5 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 850 0 0 {name=M49 L=3.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 750 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 850 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 750 0 0 {name=M52 L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 850 0 0 {name=M51 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 850 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 750 0 0 {name=M54 L=4 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 850 0 0 {name=M53 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 750 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 850 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 750 0 0 {name=M56 L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 850 0 0 {name=M55 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 750 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 850 0 1 {name=l64 sig_type=std_logic lab=vss}
C {iopin.sym} 100 -380 0 1 {name=p10 lab=vdd}
C {iopin.sym} 100 -350 0 1 {name=p11 lab=vss}
