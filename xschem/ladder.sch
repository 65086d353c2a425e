v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder} 0 -160 0 0 0.4 0.4 {}
T {Placed by tools/spice_to_sch.py from a device list, edited as the source since} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIP L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l_MIP_0 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l_MIP_1 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -30 0 1 {name=l_MIP_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l_MIP_3 sig_type=std_logic lab=vdd}
T {drives the top switch gate, L=0.25 for leakage} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MIN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l_MIN_0 sig_type=std_logic lab=enb}
C {lab_pin.sym} 340 0 0 0 {name=l_MIN_1 sig_type=std_logic lab=en}
C {lab_pin.sym} 380 30 0 1 {name=l_MIN_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=l_MIN_3 sig_type=std_logic lab=vss}
T {drives the top switch gate} 400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=SP L=0.15 W=240 nf=24 mult=1 ad=34.8 as=37.7 pd=247 ps=267.5 nrd=0.001208 nrs=0.001208 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l_SP_0 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 700 0 0 0 {name=l_SP_1 sig_type=std_logic lab=enb}
C {lab_pin.sym} 740 -30 0 1 {name=l_SP_2 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 740 0 0 1 {name=l_SP_3 sig_type=std_logic lab=vrefp}
T {top switch, body on vrefp for a lower threshold, 61 Ohm at ss_cold, gate 0.5 V above source when off} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=SN L=0.15 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l_SN_0 sig_type=std_logic lab=vrn}
C {lab_pin.sym} 1060 0 0 0 {name=l_SN_1 sig_type=std_logic lab=en}
C {lab_pin.sym} 1100 30 0 1 {name=l_SN_2 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1100 0 0 1 {name=l_SN_3 sig_type=std_logic lab=vss}
T {bottom switch, 67 Ohm at ss_cold, gate 0.65 V below source when off} 1120 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 0 0 0 {name=R1 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 1 {name=l_R1_0 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1440 30 0 1 {name=l_R1_1 sig_type=std_logic lab=vrn}
C {lab_pin.sym} 1420 0 0 0 {name=l_R1_2 sig_type=std_logic lab=vss}
T {500 Ohm segment, W=2 for matching} 1480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R2 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l_R2_0 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1800 30 0 1 {name=l_R2_1 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1780 0 0 0 {name=l_R2_2 sig_type=std_logic lab=vss}
T {500 Ohm segment, W=2 for matching} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 0 0 0 {name=R3 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2160 -30 0 1 {name=l_R3_0 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2160 30 0 1 {name=l_R3_1 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2140 0 0 0 {name=l_R3_2 sig_type=std_logic lab=vss}
T {500 Ohm segment, W=2 for matching} 2200 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 0 0 0 {name=R4 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l_R4_0 sig_type=std_logic lab=t4}
C {lab_pin.sym} 2520 30 0 1 {name=l_R4_1 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2500 0 0 0 {name=l_R4_2 sig_type=std_logic lab=vss}
T {500 Ohm segment, W=2 for matching} 2560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 220 0 0 {name=R5 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 190 0 1 {name=l_R5_0 sig_type=std_logic lab=t5}
C {lab_pin.sym} 0 250 0 1 {name=l_R5_1 sig_type=std_logic lab=t4}
C {lab_pin.sym} -20 220 0 0 {name=l_R5_2 sig_type=std_logic lab=vss}
T {500 Ohm segment, W=2 for matching} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 220 0 0 {name=R6 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 360 190 0 1 {name=l_R6_0 sig_type=std_logic lab=t6}
C {lab_pin.sym} 360 250 0 1 {name=l_R6_1 sig_type=std_logic lab=t5}
C {lab_pin.sym} 340 220 0 0 {name=l_R6_2 sig_type=std_logic lab=vss}
T {500 Ohm segment, W=2 for matching} 400 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 220 0 0 {name=R7 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 720 190 0 1 {name=l_R7_0 sig_type=std_logic lab=t7}
C {lab_pin.sym} 720 250 0 1 {name=l_R7_1 sig_type=std_logic lab=t6}
C {lab_pin.sym} 700 220 0 0 {name=l_R7_2 sig_type=std_logic lab=vss}
T {500 Ohm segment, W=2 for matching} 760 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 220 0 0 {name=R8 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1080 190 0 1 {name=l_R8_0 sig_type=std_logic lab=t8}
C {lab_pin.sym} 1080 250 0 1 {name=l_R8_1 sig_type=std_logic lab=t7}
C {lab_pin.sym} 1060 220 0 0 {name=l_R8_2 sig_type=std_logic lab=vss}
T {500 Ohm segment, W=2 for matching} 1120 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 220 0 0 {name=R9 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1440 190 0 1 {name=l_R9_0 sig_type=std_logic lab=t9}
C {lab_pin.sym} 1440 250 0 1 {name=l_R9_1 sig_type=std_logic lab=t8}
C {lab_pin.sym} 1420 220 0 0 {name=l_R9_2 sig_type=std_logic lab=vss}
T {500 Ohm segment, W=2 for matching} 1480 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 220 0 0 {name=R10 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1800 190 0 1 {name=l_R10_0 sig_type=std_logic lab=t10}
C {lab_pin.sym} 1800 250 0 1 {name=l_R10_1 sig_type=std_logic lab=t9}
C {lab_pin.sym} 1780 220 0 0 {name=l_R10_2 sig_type=std_logic lab=vss}
T {500 Ohm segment, W=2 for matching} 1840 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 220 0 0 {name=R11 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2160 190 0 1 {name=l_R11_0 sig_type=std_logic lab=t11}
C {lab_pin.sym} 2160 250 0 1 {name=l_R11_1 sig_type=std_logic lab=t10}
C {lab_pin.sym} 2140 220 0 0 {name=l_R11_2 sig_type=std_logic lab=vss}
T {500 Ohm segment, W=2 for matching} 2200 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 220 0 0 {name=R12 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2520 190 0 1 {name=l_R12_0 sig_type=std_logic lab=t12}
C {lab_pin.sym} 2520 250 0 1 {name=l_R12_1 sig_type=std_logic lab=t11}
C {lab_pin.sym} 2500 220 0 0 {name=l_R12_2 sig_type=std_logic lab=vss}
T {500 Ohm segment, W=2 for matching} 2560 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 440 0 0 {name=R13 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 410 0 1 {name=l_R13_0 sig_type=std_logic lab=t13}
C {lab_pin.sym} 0 470 0 1 {name=l_R13_1 sig_type=std_logic lab=t12}
C {lab_pin.sym} -20 440 0 0 {name=l_R13_2 sig_type=std_logic lab=vss}
T {500 Ohm segment, W=2 for matching} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 440 0 0 {name=R14 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 360 410 0 1 {name=l_R14_0 sig_type=std_logic lab=t14}
C {lab_pin.sym} 360 470 0 1 {name=l_R14_1 sig_type=std_logic lab=t13}
C {lab_pin.sym} 340 440 0 0 {name=l_R14_2 sig_type=std_logic lab=vss}
T {500 Ohm segment, W=2 for matching} 400 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 440 0 0 {name=R15 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 720 410 0 1 {name=l_R15_0 sig_type=std_logic lab=t15}
C {lab_pin.sym} 720 470 0 1 {name=l_R15_1 sig_type=std_logic lab=t14}
C {lab_pin.sym} 700 440 0 0 {name=l_R15_2 sig_type=std_logic lab=vss}
T {500 Ohm segment, W=2 for matching} 760 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 440 0 0 {name=R16 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1080 410 0 1 {name=l_R16_0 sig_type=std_logic lab=t16}
C {lab_pin.sym} 1080 470 0 1 {name=l_R16_1 sig_type=std_logic lab=t15}
C {lab_pin.sym} 1060 440 0 0 {name=l_R16_2 sig_type=std_logic lab=vss}
T {500 Ohm segment, W=2 for matching} 1120 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 440 0 0 {name=R17 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1440 410 0 1 {name=l_R17_0 sig_type=std_logic lab=t17}
C {lab_pin.sym} 1440 470 0 1 {name=l_R17_1 sig_type=std_logic lab=t16}
C {lab_pin.sym} 1420 440 0 0 {name=l_R17_2 sig_type=std_logic lab=vss}
T {500 Ohm segment, W=2 for matching} 1480 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 440 0 0 {name=R18 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1800 410 0 1 {name=l_R18_0 sig_type=std_logic lab=t18}
C {lab_pin.sym} 1800 470 0 1 {name=l_R18_1 sig_type=std_logic lab=t17}
C {lab_pin.sym} 1780 440 0 0 {name=l_R18_2 sig_type=std_logic lab=vss}
T {500 Ohm segment, W=2 for matching} 1840 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 440 0 0 {name=R19 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2160 410 0 1 {name=l_R19_0 sig_type=std_logic lab=t19}
C {lab_pin.sym} 2160 470 0 1 {name=l_R19_1 sig_type=std_logic lab=t18}
C {lab_pin.sym} 2140 440 0 0 {name=l_R19_2 sig_type=std_logic lab=vss}
T {500 Ohm segment, W=2 for matching} 2200 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 440 0 0 {name=R20 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2520 410 0 1 {name=l_R20_0 sig_type=std_logic lab=t20}
C {lab_pin.sym} 2520 470 0 1 {name=l_R20_1 sig_type=std_logic lab=t19}
C {lab_pin.sym} 2500 440 0 0 {name=l_R20_2 sig_type=std_logic lab=vss}
T {500 Ohm segment, W=2 for matching} 2560 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 660 0 0 {name=R21 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 630 0 1 {name=l_R21_0 sig_type=std_logic lab=t21}
C {lab_pin.sym} 0 690 0 1 {name=l_R21_1 sig_type=std_logic lab=t20}
C {lab_pin.sym} -20 660 0 0 {name=l_R21_2 sig_type=std_logic lab=vss}
T {500 Ohm segment, W=2 for matching} 40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 660 0 0 {name=R22 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 360 630 0 1 {name=l_R22_0 sig_type=std_logic lab=t22}
C {lab_pin.sym} 360 690 0 1 {name=l_R22_1 sig_type=std_logic lab=t21}
C {lab_pin.sym} 340 660 0 0 {name=l_R22_2 sig_type=std_logic lab=vss}
T {500 Ohm segment, W=2 for matching} 400 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 660 0 0 {name=R23 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 720 630 0 1 {name=l_R23_0 sig_type=std_logic lab=t23}
C {lab_pin.sym} 720 690 0 1 {name=l_R23_1 sig_type=std_logic lab=t22}
C {lab_pin.sym} 700 660 0 0 {name=l_R23_2 sig_type=std_logic lab=vss}
T {500 Ohm segment, W=2 for matching} 760 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 660 0 0 {name=R24 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1080 630 0 1 {name=l_R24_0 sig_type=std_logic lab=t24}
C {lab_pin.sym} 1080 690 0 1 {name=l_R24_1 sig_type=std_logic lab=t23}
C {lab_pin.sym} 1060 660 0 0 {name=l_R24_2 sig_type=std_logic lab=vss}
T {500 Ohm segment, W=2 for matching} 1120 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 660 0 0 {name=R25 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1440 630 0 1 {name=l_R25_0 sig_type=std_logic lab=t25}
C {lab_pin.sym} 1440 690 0 1 {name=l_R25_1 sig_type=std_logic lab=t24}
C {lab_pin.sym} 1420 660 0 0 {name=l_R25_2 sig_type=std_logic lab=vss}
T {500 Ohm segment, W=2 for matching} 1480 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 660 0 0 {name=R26 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1800 630 0 1 {name=l_R26_0 sig_type=std_logic lab=t26}
C {lab_pin.sym} 1800 690 0 1 {name=l_R26_1 sig_type=std_logic lab=t25}
C {lab_pin.sym} 1780 660 0 0 {name=l_R26_2 sig_type=std_logic lab=vss}
T {500 Ohm segment, W=2 for matching} 1840 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 660 0 0 {name=R27 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2160 630 0 1 {name=l_R27_0 sig_type=std_logic lab=t27}
C {lab_pin.sym} 2160 690 0 1 {name=l_R27_1 sig_type=std_logic lab=t26}
C {lab_pin.sym} 2140 660 0 0 {name=l_R27_2 sig_type=std_logic lab=vss}
T {500 Ohm segment, W=2 for matching} 2200 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 660 0 0 {name=R28 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2520 630 0 1 {name=l_R28_0 sig_type=std_logic lab=t28}
C {lab_pin.sym} 2520 690 0 1 {name=l_R28_1 sig_type=std_logic lab=t27}
C {lab_pin.sym} 2500 660 0 0 {name=l_R28_2 sig_type=std_logic lab=vss}
T {500 Ohm segment, W=2 for matching} 2560 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 880 0 0 {name=R29 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 850 0 1 {name=l_R29_0 sig_type=std_logic lab=t29}
C {lab_pin.sym} 0 910 0 1 {name=l_R29_1 sig_type=std_logic lab=t28}
C {lab_pin.sym} -20 880 0 0 {name=l_R29_2 sig_type=std_logic lab=vss}
T {500 Ohm segment, W=2 for matching} 40 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 880 0 0 {name=R30 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 360 850 0 1 {name=l_R30_0 sig_type=std_logic lab=t30}
C {lab_pin.sym} 360 910 0 1 {name=l_R30_1 sig_type=std_logic lab=t29}
C {lab_pin.sym} 340 880 0 0 {name=l_R30_2 sig_type=std_logic lab=vss}
T {500 Ohm segment, W=2 for matching} 400 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 880 0 0 {name=R31 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 720 850 0 1 {name=l_R31_0 sig_type=std_logic lab=t31}
C {lab_pin.sym} 720 910 0 1 {name=l_R31_1 sig_type=std_logic lab=t30}
C {lab_pin.sym} 700 880 0 0 {name=l_R31_2 sig_type=std_logic lab=vss}
T {500 Ohm segment, W=2 for matching} 760 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 880 0 0 {name=R32 W=2 L=1.85 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1080 850 0 1 {name=l_R32_0 sig_type=std_logic lab=vrp}
C {lab_pin.sym} 1080 910 0 1 {name=l_R32_1 sig_type=std_logic lab=t31}
C {lab_pin.sym} 1060 880 0 0 {name=l_R32_2 sig_type=std_logic lab=vss}
T {500 Ohm segment, W=2 for matching} 1120 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 880 0 0 {name=C1 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1440 850 0 1 {name=l_C1_0 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1440 910 0 1 {name=l_C1_1 sig_type=std_logic lab=vss}
T {0.8 pF against comparator kickback} 1480 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 880 0 0 {name=C2 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 850 0 1 {name=l_C2_0 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1800 910 0 1 {name=l_C2_1 sig_type=std_logic lab=vss}
T {0.8 pF against comparator kickback} 1840 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 880 0 0 {name=C3 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2160 850 0 1 {name=l_C3_0 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2160 910 0 1 {name=l_C3_1 sig_type=std_logic lab=vss}
T {0.8 pF against comparator kickback} 2200 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 880 0 0 {name=C4 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2520 850 0 1 {name=l_C4_0 sig_type=std_logic lab=t4}
C {lab_pin.sym} 2520 910 0 1 {name=l_C4_1 sig_type=std_logic lab=vss}
T {0.8 pF against comparator kickback} 2560 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1100 0 0 {name=C5 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 1 {name=l_C5_0 sig_type=std_logic lab=t5}
C {lab_pin.sym} 0 1130 0 1 {name=l_C5_1 sig_type=std_logic lab=vss}
T {0.8 pF against comparator kickback} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1100 0 0 {name=C6 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 360 1070 0 1 {name=l_C6_0 sig_type=std_logic lab=t6}
C {lab_pin.sym} 360 1130 0 1 {name=l_C6_1 sig_type=std_logic lab=vss}
T {0.8 pF against comparator kickback} 400 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1100 0 0 {name=C7 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 720 1070 0 1 {name=l_C7_0 sig_type=std_logic lab=t7}
C {lab_pin.sym} 720 1130 0 1 {name=l_C7_1 sig_type=std_logic lab=vss}
T {0.8 pF against comparator kickback} 760 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 1100 0 0 {name=C8 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1080 1070 0 1 {name=l_C8_0 sig_type=std_logic lab=t8}
C {lab_pin.sym} 1080 1130 0 1 {name=l_C8_1 sig_type=std_logic lab=vss}
T {0.8 pF against comparator kickback} 1120 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1100 0 0 {name=C9 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1440 1070 0 1 {name=l_C9_0 sig_type=std_logic lab=t9}
C {lab_pin.sym} 1440 1130 0 1 {name=l_C9_1 sig_type=std_logic lab=vss}
T {0.8 pF against comparator kickback} 1480 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1100 0 0 {name=C10 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 1070 0 1 {name=l_C10_0 sig_type=std_logic lab=t10}
C {lab_pin.sym} 1800 1130 0 1 {name=l_C10_1 sig_type=std_logic lab=vss}
T {0.8 pF against comparator kickback} 1840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 1100 0 0 {name=C11 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2160 1070 0 1 {name=l_C11_0 sig_type=std_logic lab=t11}
C {lab_pin.sym} 2160 1130 0 1 {name=l_C11_1 sig_type=std_logic lab=vss}
T {0.8 pF against comparator kickback} 2200 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 1100 0 0 {name=C12 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2520 1070 0 1 {name=l_C12_0 sig_type=std_logic lab=t12}
C {lab_pin.sym} 2520 1130 0 1 {name=l_C12_1 sig_type=std_logic lab=vss}
T {0.8 pF against comparator kickback} 2560 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1320 0 0 {name=C13 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1290 0 1 {name=l_C13_0 sig_type=std_logic lab=t13}
C {lab_pin.sym} 0 1350 0 1 {name=l_C13_1 sig_type=std_logic lab=vss}
T {0.8 pF against comparator kickback} 40 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1320 0 0 {name=C14 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 360 1290 0 1 {name=l_C14_0 sig_type=std_logic lab=t14}
C {lab_pin.sym} 360 1350 0 1 {name=l_C14_1 sig_type=std_logic lab=vss}
T {0.8 pF against comparator kickback} 400 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1320 0 0 {name=C15 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 720 1290 0 1 {name=l_C15_0 sig_type=std_logic lab=t15}
C {lab_pin.sym} 720 1350 0 1 {name=l_C15_1 sig_type=std_logic lab=vss}
T {0.8 pF against comparator kickback} 760 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 1320 0 0 {name=C16 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1080 1290 0 1 {name=l_C16_0 sig_type=std_logic lab=t16}
C {lab_pin.sym} 1080 1350 0 1 {name=l_C16_1 sig_type=std_logic lab=vss}
T {0.8 pF against comparator kickback} 1120 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1320 0 0 {name=C17 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1440 1290 0 1 {name=l_C17_0 sig_type=std_logic lab=t17}
C {lab_pin.sym} 1440 1350 0 1 {name=l_C17_1 sig_type=std_logic lab=vss}
T {0.8 pF against comparator kickback} 1480 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1320 0 0 {name=C18 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 1290 0 1 {name=l_C18_0 sig_type=std_logic lab=t18}
C {lab_pin.sym} 1800 1350 0 1 {name=l_C18_1 sig_type=std_logic lab=vss}
T {0.8 pF against comparator kickback} 1840 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 1320 0 0 {name=C19 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2160 1290 0 1 {name=l_C19_0 sig_type=std_logic lab=t19}
C {lab_pin.sym} 2160 1350 0 1 {name=l_C19_1 sig_type=std_logic lab=vss}
T {0.8 pF against comparator kickback} 2200 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 1320 0 0 {name=C20 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2520 1290 0 1 {name=l_C20_0 sig_type=std_logic lab=t20}
C {lab_pin.sym} 2520 1350 0 1 {name=l_C20_1 sig_type=std_logic lab=vss}
T {0.8 pF against comparator kickback} 2560 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1540 0 0 {name=C21 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1510 0 1 {name=l_C21_0 sig_type=std_logic lab=t21}
C {lab_pin.sym} 0 1570 0 1 {name=l_C21_1 sig_type=std_logic lab=vss}
T {0.8 pF against comparator kickback} 40 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1540 0 0 {name=C22 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 360 1510 0 1 {name=l_C22_0 sig_type=std_logic lab=t22}
C {lab_pin.sym} 360 1570 0 1 {name=l_C22_1 sig_type=std_logic lab=vss}
T {0.8 pF against comparator kickback} 400 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1540 0 0 {name=C23 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 720 1510 0 1 {name=l_C23_0 sig_type=std_logic lab=t23}
C {lab_pin.sym} 720 1570 0 1 {name=l_C23_1 sig_type=std_logic lab=vss}
T {0.8 pF against comparator kickback} 760 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 1540 0 0 {name=C24 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1080 1510 0 1 {name=l_C24_0 sig_type=std_logic lab=t24}
C {lab_pin.sym} 1080 1570 0 1 {name=l_C24_1 sig_type=std_logic lab=vss}
T {0.8 pF against comparator kickback} 1120 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1540 0 0 {name=C25 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1440 1510 0 1 {name=l_C25_0 sig_type=std_logic lab=t25}
C {lab_pin.sym} 1440 1570 0 1 {name=l_C25_1 sig_type=std_logic lab=vss}
T {0.8 pF against comparator kickback} 1480 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1540 0 0 {name=C26 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 1510 0 1 {name=l_C26_0 sig_type=std_logic lab=t26}
C {lab_pin.sym} 1800 1570 0 1 {name=l_C26_1 sig_type=std_logic lab=vss}
T {0.8 pF against comparator kickback} 1840 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 1540 0 0 {name=C27 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2160 1510 0 1 {name=l_C27_0 sig_type=std_logic lab=t27}
C {lab_pin.sym} 2160 1570 0 1 {name=l_C27_1 sig_type=std_logic lab=vss}
T {0.8 pF against comparator kickback} 2200 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 1540 0 0 {name=C28 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2520 1510 0 1 {name=l_C28_0 sig_type=std_logic lab=t28}
C {lab_pin.sym} 2520 1570 0 1 {name=l_C28_1 sig_type=std_logic lab=vss}
T {0.8 pF against comparator kickback} 2560 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1760 0 0 {name=C29 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1730 0 1 {name=l_C29_0 sig_type=std_logic lab=t29}
C {lab_pin.sym} 0 1790 0 1 {name=l_C29_1 sig_type=std_logic lab=vss}
T {0.8 pF against comparator kickback} 40 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1760 0 0 {name=C30 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 360 1730 0 1 {name=l_C30_0 sig_type=std_logic lab=t30}
C {lab_pin.sym} 360 1790 0 1 {name=l_C30_1 sig_type=std_logic lab=vss}
T {0.8 pF against comparator kickback} 400 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1760 0 0 {name=C31 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 720 1730 0 1 {name=l_C31_0 sig_type=std_logic lab=t31}
C {lab_pin.sym} 720 1790 0 1 {name=l_C31_1 sig_type=std_logic lab=vss}
T {0.8 pF against comparator kickback} 760 1800 0 0 0.2 0.2 {}
C {iopin.sym} -400 2180 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 2220 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 2260 0 0 {name=p2 lab=en}
C {iopin.sym} -400 2300 0 0 {name=p3 lab=vrefp}
C {iopin.sym} -400 2340 0 0 {name=p4 lab=vrefn}
C {opin.sym} -400 2380 0 0 {name=p5 lab=vrp}
C {opin.sym} -400 2420 0 0 {name=p6 lab=vrn}
C {opin.sym} -400 2460 0 0 {name=p7 lab=t1}
C {opin.sym} -400 2500 0 0 {name=p8 lab=t2}
C {opin.sym} -400 2540 0 0 {name=p9 lab=t3}
C {opin.sym} -400 2580 0 0 {name=p10 lab=t4}
C {opin.sym} -400 2620 0 0 {name=p11 lab=t5}
C {opin.sym} -400 2660 0 0 {name=p12 lab=t6}
C {opin.sym} -400 2700 0 0 {name=p13 lab=t7}
C {opin.sym} -400 2740 0 0 {name=p14 lab=t8}
C {opin.sym} -400 2780 0 0 {name=p15 lab=t9}
C {opin.sym} -400 2820 0 0 {name=p16 lab=t10}
C {opin.sym} -400 2860 0 0 {name=p17 lab=t11}
C {opin.sym} -400 2900 0 0 {name=p18 lab=t12}
C {opin.sym} -400 2940 0 0 {name=p19 lab=t13}
C {opin.sym} -400 2980 0 0 {name=p20 lab=t14}
C {opin.sym} -400 3020 0 0 {name=p21 lab=t15}
C {opin.sym} -400 3060 0 0 {name=p22 lab=t16}
C {opin.sym} -400 3100 0 0 {name=p23 lab=t17}
C {opin.sym} -400 3140 0 0 {name=p24 lab=t18}
C {opin.sym} -400 3180 0 0 {name=p25 lab=t19}
C {opin.sym} -400 3220 0 0 {name=p26 lab=t20}
C {opin.sym} -400 3260 0 0 {name=p27 lab=t21}
C {opin.sym} -400 3300 0 0 {name=p28 lab=t22}
C {opin.sym} -400 3340 0 0 {name=p29 lab=t23}
C {opin.sym} -400 3380 0 0 {name=p30 lab=t24}
C {opin.sym} -400 3420 0 0 {name=p31 lab=t25}
C {opin.sym} -400 3460 0 0 {name=p32 lab=t26}
C {opin.sym} -400 3500 0 0 {name=p33 lab=t27}
C {opin.sym} -400 3540 0 0 {name=p34 lab=t28}
C {opin.sym} -400 3580 0 0 {name=p35 lab=t29}
C {opin.sym} -400 3620 0 0 {name=p36 lab=t30}
C {opin.sym} -400 3660 0 0 {name=p37 lab=t31}
C {capa.sym} 0 2180 0 0 {name=Cw_en m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 0 2150 0 0 {name=lw_en_p lab=en}
C {lab_pin.sym} 0 2210 0 0 {name=lw_en_m lab=vss}
C {capa.sym} 360 2180 0 0 {name=Cw_vrefp m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 360 2150 0 0 {name=lw_vrefp_p lab=vrefp}
C {lab_pin.sym} 360 2210 0 0 {name=lw_vrefp_m lab=vss}
C {capa.sym} 720 2180 0 0 {name=Cw_vrefn m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 720 2150 0 0 {name=lw_vrefn_p lab=vrefn}
C {lab_pin.sym} 720 2210 0 0 {name=lw_vrefn_m lab=vss}
C {capa.sym} 1080 2180 0 0 {name=Cw_vrp m=1 value=20f device="wire load estimate"}
C {lab_pin.sym} 1080 2150 0 0 {name=lw_vrp_p lab=vrp}
C {lab_pin.sym} 1080 2210 0 0 {name=lw_vrp_m lab=vss}
C {capa.sym} 1440 2180 0 0 {name=Cw_vrn m=1 value=20f device="wire load estimate"}
C {lab_pin.sym} 1440 2150 0 0 {name=lw_vrn_p lab=vrn}
C {lab_pin.sym} 1440 2210 0 0 {name=lw_vrn_m lab=vss}
C {capa.sym} 1800 2180 0 0 {name=Cw_t1 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 1800 2150 0 0 {name=lw_t1_p lab=t1}
C {lab_pin.sym} 1800 2210 0 0 {name=lw_t1_m lab=vss}
C {capa.sym} 2160 2180 0 0 {name=Cw_t2 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 2160 2150 0 0 {name=lw_t2_p lab=t2}
C {lab_pin.sym} 2160 2210 0 0 {name=lw_t2_m lab=vss}
C {capa.sym} 2520 2180 0 0 {name=Cw_t3 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 2520 2150 0 0 {name=lw_t3_p lab=t3}
C {lab_pin.sym} 2520 2210 0 0 {name=lw_t3_m lab=vss}
C {capa.sym} 0 2300 0 0 {name=Cw_t4 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 0 2270 0 0 {name=lw_t4_p lab=t4}
C {lab_pin.sym} 0 2330 0 0 {name=lw_t4_m lab=vss}
C {capa.sym} 360 2300 0 0 {name=Cw_t5 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 360 2270 0 0 {name=lw_t5_p lab=t5}
C {lab_pin.sym} 360 2330 0 0 {name=lw_t5_m lab=vss}
C {capa.sym} 720 2300 0 0 {name=Cw_t6 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 2270 0 0 {name=lw_t6_p lab=t6}
C {lab_pin.sym} 720 2330 0 0 {name=lw_t6_m lab=vss}
C {capa.sym} 1080 2300 0 0 {name=Cw_t7 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 1080 2270 0 0 {name=lw_t7_p lab=t7}
C {lab_pin.sym} 1080 2330 0 0 {name=lw_t7_m lab=vss}
C {capa.sym} 1440 2300 0 0 {name=Cw_t8 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 1440 2270 0 0 {name=lw_t8_p lab=t8}
C {lab_pin.sym} 1440 2330 0 0 {name=lw_t8_m lab=vss}
C {capa.sym} 1800 2300 0 0 {name=Cw_t9 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 1800 2270 0 0 {name=lw_t9_p lab=t9}
C {lab_pin.sym} 1800 2330 0 0 {name=lw_t9_m lab=vss}
C {capa.sym} 2160 2300 0 0 {name=Cw_t10 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 2160 2270 0 0 {name=lw_t10_p lab=t10}
C {lab_pin.sym} 2160 2330 0 0 {name=lw_t10_m lab=vss}
C {capa.sym} 2520 2300 0 0 {name=Cw_t11 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 2520 2270 0 0 {name=lw_t11_p lab=t11}
C {lab_pin.sym} 2520 2330 0 0 {name=lw_t11_m lab=vss}
C {capa.sym} 0 2420 0 0 {name=Cw_t12 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 0 2390 0 0 {name=lw_t12_p lab=t12}
C {lab_pin.sym} 0 2450 0 0 {name=lw_t12_m lab=vss}
C {capa.sym} 360 2420 0 0 {name=Cw_t13 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 360 2390 0 0 {name=lw_t13_p lab=t13}
C {lab_pin.sym} 360 2450 0 0 {name=lw_t13_m lab=vss}
C {capa.sym} 720 2420 0 0 {name=Cw_t14 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 2390 0 0 {name=lw_t14_p lab=t14}
C {lab_pin.sym} 720 2450 0 0 {name=lw_t14_m lab=vss}
C {capa.sym} 1080 2420 0 0 {name=Cw_t15 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 1080 2390 0 0 {name=lw_t15_p lab=t15}
C {lab_pin.sym} 1080 2450 0 0 {name=lw_t15_m lab=vss}
C {capa.sym} 1440 2420 0 0 {name=Cw_t16 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 1440 2390 0 0 {name=lw_t16_p lab=t16}
C {lab_pin.sym} 1440 2450 0 0 {name=lw_t16_m lab=vss}
C {capa.sym} 1800 2420 0 0 {name=Cw_t17 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 1800 2390 0 0 {name=lw_t17_p lab=t17}
C {lab_pin.sym} 1800 2450 0 0 {name=lw_t17_m lab=vss}
C {capa.sym} 2160 2420 0 0 {name=Cw_t18 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 2160 2390 0 0 {name=lw_t18_p lab=t18}
C {lab_pin.sym} 2160 2450 0 0 {name=lw_t18_m lab=vss}
C {capa.sym} 2520 2420 0 0 {name=Cw_t19 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 2520 2390 0 0 {name=lw_t19_p lab=t19}
C {lab_pin.sym} 2520 2450 0 0 {name=lw_t19_m lab=vss}
C {capa.sym} 0 2540 0 0 {name=Cw_t20 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 0 2510 0 0 {name=lw_t20_p lab=t20}
C {lab_pin.sym} 0 2570 0 0 {name=lw_t20_m lab=vss}
C {capa.sym} 360 2540 0 0 {name=Cw_t21 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 360 2510 0 0 {name=lw_t21_p lab=t21}
C {lab_pin.sym} 360 2570 0 0 {name=lw_t21_m lab=vss}
C {capa.sym} 720 2540 0 0 {name=Cw_t22 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 2510 0 0 {name=lw_t22_p lab=t22}
C {lab_pin.sym} 720 2570 0 0 {name=lw_t22_m lab=vss}
C {capa.sym} 1080 2540 0 0 {name=Cw_t23 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 1080 2510 0 0 {name=lw_t23_p lab=t23}
C {lab_pin.sym} 1080 2570 0 0 {name=lw_t23_m lab=vss}
C {capa.sym} 1440 2540 0 0 {name=Cw_t24 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 1440 2510 0 0 {name=lw_t24_p lab=t24}
C {lab_pin.sym} 1440 2570 0 0 {name=lw_t24_m lab=vss}
C {capa.sym} 1800 2540 0 0 {name=Cw_t25 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 1800 2510 0 0 {name=lw_t25_p lab=t25}
C {lab_pin.sym} 1800 2570 0 0 {name=lw_t25_m lab=vss}
C {capa.sym} 2160 2540 0 0 {name=Cw_t26 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 2160 2510 0 0 {name=lw_t26_p lab=t26}
C {lab_pin.sym} 2160 2570 0 0 {name=lw_t26_m lab=vss}
C {capa.sym} 2520 2540 0 0 {name=Cw_t27 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 2520 2510 0 0 {name=lw_t27_p lab=t27}
C {lab_pin.sym} 2520 2570 0 0 {name=lw_t27_m lab=vss}
C {capa.sym} 0 2660 0 0 {name=Cw_t28 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 0 2630 0 0 {name=lw_t28_p lab=t28}
C {lab_pin.sym} 0 2690 0 0 {name=lw_t28_m lab=vss}
C {capa.sym} 360 2660 0 0 {name=Cw_t29 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 360 2630 0 0 {name=lw_t29_p lab=t29}
C {lab_pin.sym} 360 2690 0 0 {name=lw_t29_m lab=vss}
C {capa.sym} 720 2660 0 0 {name=Cw_t30 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 2630 0 0 {name=lw_t30_p lab=t30}
C {lab_pin.sym} 720 2690 0 0 {name=lw_t30_m lab=vss}
C {capa.sym} 1080 2660 0 0 {name=Cw_t31 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 1080 2630 0 0 {name=lw_t31_p lab=t31}
C {lab_pin.sym} 1080 2690 0 0 {name=lw_t31_m lab=vss}
