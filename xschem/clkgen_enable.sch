v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* clkgen_enable.sch   clock buffer, enable register and CMFB run
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {clkgen_enable} 200 -420 0 0 0.4 0.4 {}
T {The master is transparent while clk is high and the slave while clk is low, so en_master moves
only while clk is high and en_reg only while clk is low. The latch devices are minimum size, as the
register changes only at the start and end of a burst. Every pfet is L=0.25 for power-down leakage.} 200 -380 0 0 0.2 0.2 {}
T {master input,
open while clk high} 220 -280 0 0 0.2 0.2 {}
T {master output} 440 -160 0 0 0.2 0.2 {}
T {master keeper} 620 -280 0 0 0.2 0.2 {}
T {slave input,
open while clk low} 820 -280 0 0 0.2 0.2 {}
T {slave output} 1040 -160 0 0 0.2 0.2 {}
T {slave keeper} 1220 -280 0 0 0.2 0.2 {}
N 200 0 250 0 {}
N 280 -130 250 -130 {}
N 250 -130 250 130 {}
N 250 130 280 130 {}
N 320 -100 320 -80 {}
N 320 -20 320 20 {}
N 320 80 320 100 {}
N 320 0 480 0 {}
N 480 -50 480 50 {}
N 520 -20 520 20 {}
N 520 0 560 0 {}
N 560 0 650 0 {}
N 560 0 560 -200 {}
N 560 -200 850 -200 {}
N 850 -200 850 -130 {}
N 700 -200 700 -260 {}
N 680 -130 650 -130 {}
N 650 -130 650 130 {}
N 650 130 680 130 {}
N 720 -100 720 -80 {}
N 720 -20 720 20 {}
N 720 80 720 100 {}
N 720 0 760 0 {}
N 760 0 760 220 {}
N 760 220 400 220 {}
N 400 220 400 0 {}
N 880 -130 850 -130 {}
N 850 -130 850 130 {}
N 850 130 880 130 {}
N 920 -100 920 -80 {}
N 920 -20 920 20 {}
N 920 80 920 100 {}
N 920 0 1080 0 {}
N 1080 -50 1080 50 {}
N 1120 -20 1120 20 {}
N 1120 0 1160 0 {}
N 1160 0 1250 0 {}
N 1160 0 1160 -200 {}
N 1160 -200 1400 -200 {}
N 1280 -130 1250 -130 {}
N 1250 -130 1250 130 {}
N 1250 130 1280 130 {}
N 1320 -100 1320 -80 {}
N 1320 -20 1320 20 {}
N 1320 80 1320 100 {}
N 1320 0 1360 0 {}
N 1360 0 1360 220 {}
N 1360 220 1000 220 {}
N 1000 220 1000 0 {}
C {ipin.sym} 200 0 0 0 {name=p1 lab=en}
C {opin.sym} 700 -260 0 0 {name=p2 lab=en_master}
C {opin.sym} 1400 -200 0 0 {name=p3 lab=en_reg}
C {iopin.sym} 200 -480 0 1 {name=p4 lab=vdd}
C {iopin.sym} 200 -450 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -130 0 0 {name=M8 L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -160 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -130 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -50 0 0 {name=M7 L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -50 0 0 {name=l3 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 320 -50 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 50 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 50 0 0 {name=l5 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 320 50 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 130 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 160 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -50 0 0 {name=M10 L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -80 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -50 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 50 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 80 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 50 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -130 0 0 {name=M14 L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -160 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -130 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -50 0 0 {name=M13 L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -50 0 0 {name=l15 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 720 -50 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 50 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 50 0 0 {name=l17 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 720 50 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 130 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 130 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 160 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -130 0 0 {name=M18 L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -160 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -130 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -50 0 0 {name=M17 L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -50 0 0 {name=l23 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 920 -50 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 50 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 50 0 0 {name=l25 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 920 50 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 130 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 160 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -50 0 0 {name=M20 L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -80 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -50 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 50 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 80 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 50 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -130 0 0 {name=M24 L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -160 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -130 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -50 0 0 {name=M23 L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -50 0 0 {name=l35 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1320 -50 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 50 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 50 0 0 {name=l37 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 1320 50 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 130 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 130 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 160 0 0 {name=l40 sig_type=std_logic lab=vss}
T {clock input buffer, minimum size,
switches in power-down} 220 340 0 0 0.2 0.2 {}
N 200 500 280 500 {}
N 280 450 280 550 {}
N 320 480 320 520 {}
N 320 500 480 500 {}
N 400 500 400 600 {}
N 480 450 480 550 {}
N 520 480 520 520 {}
N 520 500 600 500 {}
C {ipin.sym} 200 500 0 0 {name=p6 lab=clk}
C {opin.sym} 400 600 0 0 {name=p7 lab=clk_b}
C {opin.sym} 600 500 0 0 {name=p8 lab=clk_buf}
C {sky130_fd_pr/pfet_01v8.sym} 300 450 0 0 {name=M2 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 420 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 450 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 550 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 580 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 550 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 450 0 0 {name=M4 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 420 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 450 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 550 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 580 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 550 0 1 {name=l48 sig_type=std_logic lab=vss}
T {CMFB run, en_reg and rdy, 20 fF line} 780 300 0 0 0.2 0.2 {}
N 820 370 940 370 {}
N 820 430 820 450 {}
N 820 450 940 450 {}
N 940 430 940 470 {}
N 940 530 940 550 {}
N 740 500 780 500 {}
N 780 400 780 500 {}
N 780 500 900 500 {}
N 900 400 870 400 {}
N 870 400 870 580 {}
N 740 580 870 580 {}
N 870 580 900 580 {}
N 940 450 1080 450 {}
N 1080 400 1080 500 {}
N 1120 430 1120 470 {}
N 1120 450 1200 450 {}
C {lab_pin.sym} 740 500 0 0 {name=l49 sig_type=std_logic lab=en_reg}
C {ipin.sym} 740 580 0 0 {name=p9 lab=rdy}
C {opin.sym} 1200 450 0 0 {name=p10 lab=run}
C {lab_pin.sym} 820 370 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M27 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 400 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 920 400 0 0 {name=M28 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 400 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 920 500 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 500 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 580 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 580 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 610 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 400 0 0 {name=M30 L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 400 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 500 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 530 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 500 0 1 {name=l59 sig_type=std_logic lab=vss}
