v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator} 0 -160 0 0 0.4 0.4 {}
T {Placed by tools/spice_to_sch.py from a device list, edited as the source since} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_MT_0 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l_MT_1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l_MT_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l_MT_3 sig_type=std_logic lab=vss}
T {pulls the tail down within the clock edge, off leakage 1 nA at ff_hot} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M1 L=1 W=6 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l_M1_0 sig_type=std_logic lab=xp}
C {lab_pin.sym} 340 0 0 0 {name=l_M1_1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 380 30 0 1 {name=l_M1_2 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 0 0 1 {name=l_M1_3 sig_type=std_logic lab=vss}
T {signal pair, area for the 12 mV 3-sigma offset} 400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M2 L=1 W=6 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l_M2_0 sig_type=std_logic lab=xn}
C {lab_pin.sym} 700 0 0 0 {name=l_M2_1 sig_type=std_logic lab=inn}
C {lab_pin.sym} 740 30 0 1 {name=l_M2_2 sig_type=std_logic lab=tail}
C {lab_pin.sym} 740 0 0 1 {name=l_M2_3 sig_type=std_logic lab=vss}
T {signal pair, area for the 12 mV 3-sigma offset} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M3 L=1 W=6 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l_M3_0 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1060 0 0 0 {name=l_M3_1 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1100 30 0 1 {name=l_M3_2 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1100 0 0 1 {name=l_M3_3 sig_type=std_logic lab=vss}
T {reference pair, same as the signal pair so every threshold is exact} 1120 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=M4 L=1 W=6 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l_M4_0 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1420 0 0 0 {name=l_M4_1 sig_type=std_logic lab=refn}
C {lab_pin.sym} 1460 30 0 1 {name=l_M4_2 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1460 0 0 1 {name=l_M4_3 sig_type=std_logic lab=vss}
T {reference pair, same as the signal pair so every threshold is exact} 1480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=D1 L=1 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l_D1_0 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1780 0 0 0 {name=l_D1_1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1820 30 0 1 {name=l_D1_2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1820 0 0 1 {name=l_D1_3 sig_type=std_logic lab=vss}
T {kickback neutraliser, half the input device area so the gate charge cancels at the clock edge} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 0 0 0 {name=D2 L=1 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 1 {name=l_D2_0 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2140 0 0 0 {name=l_D2_1 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2180 30 0 1 {name=l_D2_2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2180 0 0 1 {name=l_D2_3 sig_type=std_logic lab=vss}
T {kickback neutraliser, half the input device area so the gate charge cancels at the clock edge} 2200 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 0 0 0 {name=D3 L=1 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 1 {name=l_D3_0 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2500 0 0 0 {name=l_D3_1 sig_type=std_logic lab=refp}
C {lab_pin.sym} 2540 30 0 1 {name=l_D3_2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2540 0 0 1 {name=l_D3_3 sig_type=std_logic lab=vss}
T {kickback neutraliser, half the input device area so the gate charge cancels at the clock edge} 2560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=D4 L=1 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l_D4_0 sig_type=std_logic lab=clk}
C {lab_pin.sym} -20 220 0 0 {name=l_D4_1 sig_type=std_logic lab=refn}
C {lab_pin.sym} 20 250 0 1 {name=l_D4_2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 220 0 1 {name=l_D4_3 sig_type=std_logic lab=vss}
T {kickback neutraliser, half the input device area so the gate charge cancels at the clock edge} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 220 0 0 {name=M5 L=0.3 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 190 0 1 {name=l_M5_0 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 340 220 0 0 {name=l_M5_1 sig_type=std_logic lab=dn0}
C {lab_pin.sym} 380 250 0 1 {name=l_M5_2 sig_type=std_logic lab=xp}
C {lab_pin.sym} 380 220 0 1 {name=l_M5_3 sig_type=std_logic lab=vss}
T {latch nfet, L for matching} 400 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 220 0 0 {name=M6 L=0.3 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=l_M6_0 sig_type=std_logic lab=dn0}
C {lab_pin.sym} 700 220 0 0 {name=l_M6_1 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 740 250 0 1 {name=l_M6_2 sig_type=std_logic lab=xn}
C {lab_pin.sym} 740 220 0 1 {name=l_M6_3 sig_type=std_logic lab=vss}
T {latch nfet, L for matching} 760 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 220 0 0 {name=M7 L=0.3 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 250 0 1 {name=l_M7_0 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 1060 220 0 0 {name=l_M7_1 sig_type=std_logic lab=dn0}
C {lab_pin.sym} 1100 190 0 1 {name=l_M7_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 220 0 1 {name=l_M7_3 sig_type=std_logic lab=vdd}
T {latch pfet, L for matching} 1120 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 220 0 0 {name=M8 L=0.3 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 250 0 1 {name=l_M8_0 sig_type=std_logic lab=dn0}
C {lab_pin.sym} 1420 220 0 0 {name=l_M8_1 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 1460 190 0 1 {name=l_M8_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 220 0 1 {name=l_M8_3 sig_type=std_logic lab=vdd}
T {latch pfet, L for matching} 1480 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 220 0 0 {name=M9 L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 250 0 1 {name=l_M9_0 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 1780 220 0 0 {name=l_M9_1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1820 190 0 1 {name=l_M9_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 220 0 1 {name=l_M9_3 sig_type=std_logic lab=vdd}
T {reset, L=0.25 for leakage} 1840 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 220 0 0 {name=M10 L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 250 0 1 {name=l_M10_0 sig_type=std_logic lab=dn0}
C {lab_pin.sym} 2140 220 0 0 {name=l_M10_1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2180 190 0 1 {name=l_M10_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 220 0 1 {name=l_M10_3 sig_type=std_logic lab=vdd}
T {reset, L=0.25 for leakage} 2200 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 220 0 0 {name=M11 L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 250 0 1 {name=l_M11_0 sig_type=std_logic lab=xp}
C {lab_pin.sym} 2500 220 0 0 {name=l_M11_1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2540 190 0 1 {name=l_M11_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 220 0 1 {name=l_M11_3 sig_type=std_logic lab=vdd}
T {reset of the pair drain, L=0.25 for leakage} 2560 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M12 L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l_M12_0 sig_type=std_logic lab=xn}
C {lab_pin.sym} -20 440 0 0 {name=l_M12_1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 410 0 1 {name=l_M12_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l_M12_3 sig_type=std_logic lab=vdd}
T {reset of the pair drain, L=0.25 for leakage} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 440 0 0 {name=B1 L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 470 0 1 {name=l_B1_0 sig_type=std_logic lab=s1}
C {lab_pin.sym} 340 440 0 0 {name=l_B1_1 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 380 410 0 1 {name=l_B1_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 440 0 1 {name=l_B1_3 sig_type=std_logic lab=vdd}
T {set buffer, L=0.25 for leakage} 400 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 440 0 0 {name=B2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 410 0 1 {name=l_B2_0 sig_type=std_logic lab=s1}
C {lab_pin.sym} 700 440 0 0 {name=l_B2_1 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 740 470 0 1 {name=l_B2_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 440 0 1 {name=l_B2_3 sig_type=std_logic lab=vss}
T {set buffer} 760 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 440 0 0 {name=B3 L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 470 0 1 {name=l_B3_0 sig_type=std_logic lab=s0}
C {lab_pin.sym} 1060 440 0 0 {name=l_B3_1 sig_type=std_logic lab=dn0}
C {lab_pin.sym} 1100 410 0 1 {name=l_B3_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 440 0 1 {name=l_B3_3 sig_type=std_logic lab=vdd}
T {reset buffer, L=0.25 for leakage} 1120 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 440 0 0 {name=B4 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 410 0 1 {name=l_B4_0 sig_type=std_logic lab=s0}
C {lab_pin.sym} 1420 440 0 0 {name=l_B4_1 sig_type=std_logic lab=dn0}
C {lab_pin.sym} 1460 470 0 1 {name=l_B4_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 440 0 1 {name=l_B4_3 sig_type=std_logic lab=vss}
T {reset buffer} 1480 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 440 0 0 {name=N1 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l_N1_0 sig_type=std_logic lab=sr1}
C {lab_pin.sym} 1780 440 0 0 {name=l_N1_1 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1820 410 0 1 {name=l_N1_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 440 0 1 {name=l_N1_3 sig_type=std_logic lab=vdd}
T {NOR pull-up, L=0.25 for leakage} 1840 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 440 0 0 {name=N2 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 470 0 1 {name=l_N2_0 sig_type=std_logic lab=out}
C {lab_pin.sym} 2140 440 0 0 {name=l_N2_1 sig_type=std_logic lab=s0}
C {lab_pin.sym} 2180 410 0 1 {name=l_N2_2 sig_type=std_logic lab=sr1}
C {lab_pin.sym} 2180 440 0 1 {name=l_N2_3 sig_type=std_logic lab=vdd}
T {NOR pull-up, L=0.25 for leakage} 2200 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 440 0 0 {name=N3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 410 0 1 {name=l_N3_0 sig_type=std_logic lab=out}
C {lab_pin.sym} 2500 440 0 0 {name=l_N3_1 sig_type=std_logic lab=outb}
C {lab_pin.sym} 2540 470 0 1 {name=l_N3_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 440 0 1 {name=l_N3_3 sig_type=std_logic lab=vss}
T {NOR pull-down} 2560 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=N4 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l_N4_0 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 660 0 0 {name=l_N4_1 sig_type=std_logic lab=s0}
C {lab_pin.sym} 20 690 0 1 {name=l_N4_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l_N4_3 sig_type=std_logic lab=vss}
T {NOR pull-down} 40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 660 0 0 {name=N5 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 690 0 1 {name=l_N5_0 sig_type=std_logic lab=sr0}
C {lab_pin.sym} 340 660 0 0 {name=l_N5_1 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 630 0 1 {name=l_N5_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 660 0 1 {name=l_N5_3 sig_type=std_logic lab=vdd}
T {NOR pull-up, L=0.25 for leakage} 400 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 660 0 0 {name=N6 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 690 0 1 {name=l_N6_0 sig_type=std_logic lab=outb}
C {lab_pin.sym} 700 660 0 0 {name=l_N6_1 sig_type=std_logic lab=s1}
C {lab_pin.sym} 740 630 0 1 {name=l_N6_2 sig_type=std_logic lab=sr0}
C {lab_pin.sym} 740 660 0 1 {name=l_N6_3 sig_type=std_logic lab=vdd}
T {NOR pull-up, L=0.25 for leakage} 760 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 660 0 0 {name=N7 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 630 0 1 {name=l_N7_0 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1060 660 0 0 {name=l_N7_1 sig_type=std_logic lab=out}
C {lab_pin.sym} 1100 690 0 1 {name=l_N7_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 660 0 1 {name=l_N7_3 sig_type=std_logic lab=vss}
T {NOR pull-down} 1120 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 660 0 0 {name=N8 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 630 0 1 {name=l_N8_0 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1420 660 0 0 {name=l_N8_1 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1460 690 0 1 {name=l_N8_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 660 0 1 {name=l_N8_3 sig_type=std_logic lab=vss}
T {NOR pull-down} 1480 700 0 0 0.2 0.2 {}
C {iopin.sym} -400 1080 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 1120 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 1160 0 0 {name=p2 lab=inp}
C {ipin.sym} -400 1200 0 0 {name=p3 lab=inn}
C {ipin.sym} -400 1240 0 0 {name=p4 lab=refp}
C {ipin.sym} -400 1280 0 0 {name=p5 lab=refn}
C {ipin.sym} -400 1320 0 0 {name=p6 lab=clk}
C {opin.sym} -400 1360 0 0 {name=p7 lab=out}
C {opin.sym} -400 1400 0 0 {name=p8 lab=outb}
C {capa.sym} 0 1080 0 0 {name=Cw_inp m=1 value=5f device="wire load estimate"}
C {lab_pin.sym} 0 1050 0 0 {name=lw_inp_p lab=inp}
C {lab_pin.sym} 0 1110 0 0 {name=lw_inp_m lab=vss}
C {capa.sym} 360 1080 0 0 {name=Cw_inn m=1 value=5f device="wire load estimate"}
C {lab_pin.sym} 360 1050 0 0 {name=lw_inn_p lab=inn}
C {lab_pin.sym} 360 1110 0 0 {name=lw_inn_m lab=vss}
C {capa.sym} 720 1080 0 0 {name=Cw_refp m=1 value=8f device="wire load estimate"}
C {lab_pin.sym} 720 1050 0 0 {name=lw_refp_p lab=refp}
C {lab_pin.sym} 720 1110 0 0 {name=lw_refp_m lab=vss}
C {capa.sym} 1080 1080 0 0 {name=Cw_refn m=1 value=8f device="wire load estimate"}
C {lab_pin.sym} 1080 1050 0 0 {name=lw_refn_p lab=refn}
C {lab_pin.sym} 1080 1110 0 0 {name=lw_refn_m lab=vss}
C {capa.sym} 1440 1080 0 0 {name=Cw_clk m=1 value=4f device="wire load estimate"}
C {lab_pin.sym} 1440 1050 0 0 {name=lw_clk_p lab=clk}
C {lab_pin.sym} 1440 1110 0 0 {name=lw_clk_m lab=vss}
C {capa.sym} 1800 1080 0 0 {name=Cw_out m=1 value=6f device="wire load estimate"}
C {lab_pin.sym} 1800 1050 0 0 {name=lw_out_p lab=out}
C {lab_pin.sym} 1800 1110 0 0 {name=lw_out_m lab=vss}
C {capa.sym} 2160 1080 0 0 {name=Cw_outb m=1 value=6f device="wire load estimate"}
C {lab_pin.sym} 2160 1050 0 0 {name=lw_outb_p lab=outb}
C {lab_pin.sym} 2160 1110 0 0 {name=lw_outb_m lab=vss}
