v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* clkgen_strobes.sch   comparator clock, logic clock and channel level
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {clkgen_strobes} -200 -420 0 0 0.4 0.4 {}
T {Both decodes are on from a tap of the chain that has just started until a later tap of the other
chain falls, so they fire once on every clock edge. Every pfet is L=0.25 for power-down leakage.} -200 -380 0 0 0.2 0.2 {}
T {comparator clock decode, from tap 1 of
the new chain until tap 8 of the old one} 60 -300 0 0 0.2 0.2 {}
T {buffer,
170 fF} 360 -180 0 0 0.2 0.2 {}
T {buffer} 480 -160 0 0 0.2 0.2 {}
T {driver, 21 tails and 84
neutralisers, 1 ns edge
into about 3 pF} 600 -220 0 0 0.2 0.2 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=a_tap0}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=a_tap1}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=a_tap7}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=a_tap8}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=a_tap9}
C {ipin.sym} -200 -150 0 0 {name=p6 lab=b_tap1}
C {ipin.sym} -200 -120 0 0 {name=p7 lab=b_tap7}
C {ipin.sym} -200 -90 0 0 {name=p8 lab=b_tap8}
C {ipin.sym} -200 -60 0 0 {name=p9 lab=b_tap9}
C {iopin.sym} -200 -480 0 1 {name=p10 lab=vdd}
C {iopin.sym} -200 -450 0 1 {name=p11 lab=vss}
N 120 -210 240 -210 {}
N 120 -150 120 -130 {}
N 120 -130 240 -130 {}
N 240 -150 240 -130 {}
N 120 -130 120 -110 {}
N 240 -130 240 -110 {}
N 120 -50 120 -30 {}
N 120 -30 240 -30 {}
N 240 -50 240 -30 {}
N 120 -30 120 -10 {}
N 240 -30 240 -10 {}
N 120 50 120 70 {}
N 240 50 240 70 {}
N 120 130 240 130 {}
N 240 -30 340 -30 {}
N 340 -80 340 20 {}
N 380 -50 380 -10 {}
N 380 -30 460 -30 {}
N 460 -80 460 20 {}
N 500 -50 500 -10 {}
N 500 -30 580 -30 {}
N 580 -80 580 20 {}
N 620 -50 620 -10 {}
N 620 -30 700 -30 {}
C {lab_pin.sym} 120 -210 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 130 0 1 {name=l2 sig_type=std_logic lab=vss}
C {opin.sym} 700 -30 0 0 {name=p12 lab=cmp}
C {sky130_fd_pr/pfet_01v8.sym} 100 -180 0 0 {name=M5 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -180 0 0 {name=l3 sig_type=std_logic lab=a_tap1}
C {lab_pin.sym} 120 -180 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 -180 0 0 {name=M6 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -180 0 0 {name=l5 sig_type=std_logic lab=b_tap8}
C {lab_pin.sym} 240 -180 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 -80 0 0 {name=M7 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -80 0 0 {name=l7 sig_type=std_logic lab=b_tap1}
C {lab_pin.sym} 120 -80 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 -80 0 0 {name=M8 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -80 0 0 {name=l9 sig_type=std_logic lab=a_tap8}
C {lab_pin.sym} 240 -80 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 20 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 20 0 0 {name=l11 sig_type=std_logic lab=a_tap1}
C {lab_pin.sym} 120 20 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 100 0 0 {name=l13 sig_type=std_logic lab=b_tap8}
C {lab_pin.sym} 120 100 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 20 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 20 0 0 {name=l15 sig_type=std_logic lab=b_tap1}
C {lab_pin.sym} 240 20 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 100 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 100 0 0 {name=l17 sig_type=std_logic lab=a_tap8}
C {lab_pin.sym} 240 100 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 -80 0 0 {name=M10 L=0.25 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -110 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -80 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 20 0 0 {name=M9 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 50 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 20 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 -80 0 0 {name=M12 L=0.25 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -110 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -80 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 20 0 0 {name=M11 L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 50 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 20 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -80 0 0 {name=M14 L=0.25 W=40 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -110 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -80 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 20 0 0 {name=M13 L=0.15 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 50 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 20 0 1 {name=l30 sig_type=std_logic lab=vss}
T {logic clock decode, rises with tap 7 of
the new chain, falls with tap 9 of the old} 60 200 0 0 0.2 0.2 {}
T {logic clock input, 50 fF} 400 390 0 0 0.2 0.2 {}
N 120 290 240 290 {}
N 120 350 120 370 {}
N 120 370 240 370 {}
N 240 350 240 370 {}
N 120 370 120 390 {}
N 240 370 240 390 {}
N 120 450 120 470 {}
N 120 470 240 470 {}
N 240 450 240 470 {}
N 120 470 120 490 {}
N 240 470 240 490 {}
N 120 550 120 570 {}
N 240 550 240 570 {}
N 120 630 240 630 {}
N 240 470 340 470 {}
N 340 420 340 520 {}
N 380 450 380 490 {}
N 380 470 460 470 {}
C {lab_pin.sym} 120 290 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 630 0 1 {name=l32 sig_type=std_logic lab=vss}
C {opin.sym} 460 470 0 0 {name=p13 lab=clk_dig}
C {sky130_fd_pr/pfet_01v8.sym} 100 320 0 0 {name=M19 L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 320 0 0 {name=l33 sig_type=std_logic lab=a_tap7}
C {lab_pin.sym} 120 320 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 320 0 0 {name=M20 L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 320 0 0 {name=l35 sig_type=std_logic lab=b_tap9}
C {lab_pin.sym} 240 320 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 420 0 0 {name=M21 L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 420 0 0 {name=l37 sig_type=std_logic lab=b_tap7}
C {lab_pin.sym} 120 420 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 420 0 0 {name=M22 L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 420 0 0 {name=l39 sig_type=std_logic lab=a_tap9}
C {lab_pin.sym} 240 420 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 520 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 520 0 0 {name=l41 sig_type=std_logic lab=a_tap7}
C {lab_pin.sym} 120 520 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 600 0 0 {name=l43 sig_type=std_logic lab=b_tap9}
C {lab_pin.sym} 120 600 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 520 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 520 0 0 {name=l45 sig_type=std_logic lab=b_tap7}
C {lab_pin.sym} 240 520 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 600 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 600 0 0 {name=l47 sig_type=std_logic lab=a_tap9}
C {lab_pin.sym} 240 600 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 420 0 0 {name=M24 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 390 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 420 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 520 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 550 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 520 0 1 {name=l52 sig_type=std_logic lab=vss}
T {channel level, a_tap0 buffered, 20 fF} 60 760 0 0 0.2 0.2 {}
N 140 900 180 900 {}
N 180 850 180 950 {}
N 220 880 220 920 {}
N 220 900 300 900 {}
N 300 850 300 950 {}
N 340 880 340 920 {}
N 340 900 420 900 {}
C {lab_pin.sym} 140 900 0 0 {name=l53 sig_type=std_logic lab=a_tap0}
C {opin.sym} 420 900 0 0 {name=p14 lab=ch}
C {sky130_fd_pr/pfet_01v8.sym} 200 850 0 0 {name=M26 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 820 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 850 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 950 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 980 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 950 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 850 0 0 {name=M28 L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 820 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 850 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 950 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 980 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 950 0 1 {name=l61 sig_type=std_logic lab=vss}
