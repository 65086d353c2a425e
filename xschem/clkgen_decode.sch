v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* clkgen_decode.sch   phase decode of one channel's taps
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {clkgen_decode} 40 -640 0 0 0.4 0.4 {}
T {Each output is low, and its phase on, from the arrival of tap 5 until its own tap falls after
the next clock edge. hold sees tap 5 through the hold start delay, so the hold of one channel starts
well after the other's has ended, and off4 starts the boosted hold two gates later still.
Tap 5 sits at the output end of every stack. All pfets are L=0.25 for power-down leakage.} 40 -600 0 0 0.2 0.2 {}
T {off0, sum and shared switch} 80 -200 0 0 0.2 0.2 {}
T {off2, bottom plate} 380 -200 0 0 0.2 0.2 {}
T {off3, input switch and amplify} 680 -200 0 0 0.2 0.2 {}
T {hold_off, plain hold} 1000 -200 0 0 0.2 0.2 {}
T {W=2, each output drives
the line pull-downs of a booster} 1220 -40 0 0 0.2 0.2 {}
N 120 -130 1140 -130 {}
N 220 110 1140 110 {}
N 120 -70 120 -50 {}
N 120 -50 240 -50 {}
N 240 -70 240 -30 {}
N 240 30 240 50 {}
N 80 -100 80 0 {}
N 80 0 200 0 {}
N 200 -100 170 -100 {}
N 170 -100 170 80 {}
N 40 80 170 80 {}
N 170 80 200 80 {}
N 240 -50 300 -50 {}
N 420 -70 420 -50 {}
N 420 -50 540 -50 {}
N 540 -70 540 -30 {}
N 540 30 540 50 {}
N 380 -100 380 0 {}
N 380 0 500 0 {}
N 500 -100 470 -100 {}
N 470 -100 470 80 {}
N 340 80 470 80 {}
N 470 80 500 80 {}
N 540 -50 600 -50 {}
N 720 -70 720 -50 {}
N 720 -50 840 -50 {}
N 840 -70 840 -30 {}
N 840 30 840 50 {}
N 680 -100 680 0 {}
N 680 0 800 0 {}
N 800 -100 770 -100 {}
N 770 -100 770 80 {}
N 640 80 770 80 {}
N 770 80 800 80 {}
N 840 -50 900 -50 {}
N 1020 -70 1020 -50 {}
N 1020 -50 1140 -50 {}
N 1140 -70 1140 -30 {}
N 1140 30 1140 50 {}
N 980 -100 980 0 {}
N 980 0 1100 0 {}
N 1100 -100 1070 -100 {}
N 1070 -100 1070 80 {}
N 940 80 1070 80 {}
N 1070 80 1100 80 {}
N 1140 -50 1200 -50 {}
C {lab_pin.sym} 120 -130 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 110 0 0 {name=l2 sig_type=std_logic lab=vss}
C {ipin.sym} 80 0 0 0 {name=p1 lab=tap5}
C {ipin.sym} 40 80 0 0 {name=p2 lab=tap0}
C {opin.sym} 300 -50 0 0 {name=p3 lab=off0}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=M3 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -100 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 -100 0 0 {name=M4 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -100 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 220 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 0 0 1 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 80 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 80 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=tap5}
C {ipin.sym} 340 80 0 0 {name=p4 lab=tap2}
C {opin.sym} 600 -50 0 0 {name=p5 lab=off2}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M7 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -100 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 -100 0 0 {name=M8 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -100 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 0 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 80 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 80 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 0 0 0 {name=l12 sig_type=std_logic lab=tap5}
C {ipin.sym} 640 80 0 0 {name=p6 lab=tap3}
C {opin.sym} 900 -50 0 0 {name=p7 lab=off3}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=M11 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -100 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 820 -100 0 0 {name=M12 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -100 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 820 0 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 80 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 80 0 1 {name=l16 sig_type=std_logic lab=vss}
C {ipin.sym} 940 80 0 0 {name=p8 lab=tap4}
C {lab_pin.sym} 1200 -50 0 1 {name=l39 sig_type=std_logic lab=hold_off}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=M15 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -100 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -100 0 0 {name=M16 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -100 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 80 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 80 0 1 {name=l21 sig_type=std_logic lab=vss}
T {sample phase, 200 fF line, sub-ns edges} 80 270 0 0 0.2 0.2 {}
T {other channel's hold, 40 fF line} 480 270 0 0 0.2 0.2 {}
N 220 320 520 320 {}
N 220 480 520 480 {}
N 140 400 180 400 {}
N 180 350 180 450 {}
N 220 370 220 430 {}
N 220 400 300 400 {}
N 440 400 480 400 {}
N 480 350 480 450 {}
N 520 370 520 430 {}
N 520 400 600 400 {}
C {lab_pin.sym} 220 320 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 480 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 400 0 0 {name=l24 sig_type=std_logic lab=off3}
C {sky130_fd_pr/pfet_01v8.sym} 200 350 0 0 {name=M18 L=0.25 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 350 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 450 0 0 {name=M17 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 450 0 1 {name=l26 sig_type=std_logic lab=vss}
C {opin.sym} 300 400 0 0 {name=p10 lab=sample}
C {lab_pin.sym} 440 400 0 0 {name=l27 sig_type=std_logic lab=hold_off}
C {sky130_fd_pr/pfet_01v8.sym} 500 350 0 0 {name=M20 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 350 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 450 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 450 0 1 {name=l29 sig_type=std_logic lab=vss}
C {opin.sym} 600 400 0 0 {name=p11 lab=hold}
C {iopin.sym} 40 -700 0 1 {name=p12 lab=vdd}
C {iopin.sym} 40 -670 0 1 {name=p13 lab=vss}
T {hold start delay, 1.1 ns at tt and 1.5 ns at ss_cold, so the reset of the
S&H OTA inputs in sha_core conducts between holds. The L=4 nfet slows
the rising edge only, and the hold still ends with tap 4.} 720 -480 0 0 0.2 0.2 {}
N 740 -320 780 -320 {}
N 780 -370 780 -270 {}
N 820 -340 820 -300 {}
N 820 -320 900 -320 {}
N 900 -370 900 -270 {}
N 940 -340 940 -300 {}
N 940 -320 980 -320 {}
N 980 -320 980 -100 {}
C {lab_wire.sym} 980 -320 0 0 {name=l40 sig_type=std_logic lab=hold_start}
C {lab_pin.sym} 740 -320 0 0 {name=l30 sig_type=std_logic lab=tap5}
C {sky130_fd_pr/pfet_01v8.sym} 800 -370 0 0 {name=M22 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -400 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -370 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -270 0 0 {name=M21 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -240 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -270 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 -370 0 0 {name=M24 L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -400 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 -370 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 920 -270 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -240 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 -270 0 1 {name=l38 sig_type=std_logic lab=vss}
T {boosted hold start delay, so the sum-side hold switches close only after the
OTA input reset in sha_core has turned off. The L=2.5 nfet slows the rising edge only.} 1300 -480 0 0 0.2 0.2 {}
T {off4, boosted hold} 1580 -200 0 0 0.2 0.2 {}
N 1300 -320 1340 -320 {}
N 1340 -370 1340 -270 {}
N 1380 -340 1380 -300 {}
N 1380 -320 1460 -320 {}
N 1460 -370 1460 -270 {}
N 1500 -340 1500 -300 {}
N 1500 -320 1560 -320 {}
C {lab_pin.sym} 1300 -320 0 0 {name=l41 sig_type=std_logic lab=hold_start}
C {lab_pin.sym} 1560 -320 0 1 {name=l42 sig_type=std_logic lab=boost_start}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -370 0 0 {name=M25 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -400 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -370 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -270 0 0 {name=M26 L=2.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -240 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -270 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -370 0 0 {name=M27 L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 -400 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 -370 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -270 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 -240 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 -270 0 1 {name=l50 sig_type=std_logic lab=vss}
N 1620 -130 1740 -130 {}
N 1620 -70 1620 -50 {}
N 1620 -50 1740 -50 {}
N 1740 -70 1740 -30 {}
N 1740 30 1740 50 {}
N 1580 -100 1580 0 {}
N 1580 0 1700 0 {}
N 1700 -100 1670 -100 {}
N 1670 -100 1670 80 {}
N 1640 80 1670 80 {}
N 1670 80 1700 80 {}
N 1740 -50 1800 -50 {}
C {lab_pin.sym} 1620 -130 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -100 0 0 {name=l52 sig_type=std_logic lab=boost_start}
C {lab_pin.sym} 1640 80 0 0 {name=l53 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 1740 110 0 1 {name=l54 sig_type=std_logic lab=vss}
C {opin.sym} 1800 -50 0 0 {name=p9 lab=off4}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=M29 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -100 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -100 0 0 {name=M30 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -100 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1720 0 0 0 {name=M31 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 0 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1720 80 0 0 {name=M32 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 80 0 1 {name=l58 sig_type=std_logic lab=vss}
