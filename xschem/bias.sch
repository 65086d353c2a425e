v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} 0 -160 0 0 0.4 0.4 {}
T {Placed by tools/spice_to_sch.py from a device list, edited as the source since} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=IP L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l_IP_0 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l_IP_1 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -30 0 1 {name=l_IP_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l_IP_3 sig_type=std_logic lab=vdd}
T {L=0.25 for leakage} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=IN L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l_IN_0 sig_type=std_logic lab=enb}
C {lab_pin.sym} 340 0 0 0 {name=l_IN_1 sig_type=std_logic lab=en}
C {lab_pin.sym} 380 30 0 1 {name=l_IN_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=l_IN_3 sig_type=std_logic lab=vss}
T {enable inverter} 400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=P1 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l_P1_0 sig_type=std_logic lab=vn}
C {lab_pin.sym} 700 0 0 0 {name=l_P1_1 sig_type=std_logic lab=vp}
C {lab_pin.sym} 740 -30 0 1 {name=l_P1_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 0 0 1 {name=l_P1_3 sig_type=std_logic lab=vdd}
T {mirror unit, L=2 for output resistance} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=P2 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l_P2_0 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1060 0 0 0 {name=l_P2_1 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1100 -30 0 1 {name=l_P2_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 0 0 1 {name=l_P2_3 sig_type=std_logic lab=vdd}
T {mirror unit, diode on the resistor branch} 1120 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=N1 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l_N1_0 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1420 0 0 0 {name=l_N1_1 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1460 30 0 1 {name=l_N1_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l_N1_3 sig_type=std_logic lab=vss}
T {unit nfet, diode} 1480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=N2 L=2 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l_N2_0 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1780 0 0 0 {name=l_N2_1 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1820 30 0 1 {name=l_N2_2 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1820 0 0 1 {name=l_N2_3 sig_type=std_logic lab=vss}
T {four units, sets the current with XRG} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 0 0 0 {name=RG W=1 L=24 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2160 -30 0 1 {name=l_RG_0 sig_type=std_logic lab=rs}
C {lab_pin.sym} 2160 30 0 1 {name=l_RG_1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 0 0 0 {name=l_RG_2 sig_type=std_logic lab=vss}
T {constant-gm resistor} 2200 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 0 0 0 {name=DP L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 30 0 1 {name=l_DP_0 sig_type=std_logic lab=vp}
C {lab_pin.sym} 2500 0 0 0 {name=l_DP_1 sig_type=std_logic lab=en}
C {lab_pin.sym} 2540 -30 0 1 {name=l_DP_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 0 0 1 {name=l_DP_3 sig_type=std_logic lab=vdd}
T {pulls the pfet gates to vdd while en is low} 2560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=DN L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l_DN_0 sig_type=std_logic lab=vn}
C {lab_pin.sym} -20 220 0 0 {name=l_DN_1 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 250 0 1 {name=l_DN_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l_DN_3 sig_type=std_logic lab=vss}
T {pulls the nfet gates to vss while en is low} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 220 0 0 {name=SU1 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 190 0 1 {name=l_SU1_0 sig_type=std_logic lab=vp}
C {lab_pin.sym} 340 220 0 0 {name=l_SU1_1 sig_type=std_logic lab=st}
C {lab_pin.sym} 380 250 0 1 {name=l_SU1_2 sig_type=std_logic lab=sx}
C {lab_pin.sym} 380 220 0 1 {name=l_SU1_3 sig_type=std_logic lab=vss}
T {draws current out of vp while the core is dead} 400 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 220 0 0 {name=SU2 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=l_SU2_0 sig_type=std_logic lab=sx}
C {lab_pin.sym} 700 220 0 0 {name=l_SU2_1 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 250 0 1 {name=l_SU2_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 220 0 1 {name=l_SU2_3 sig_type=std_logic lab=vss}
T {cuts the start-up path while en is low} 760 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 220 0 0 {name=SU3 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 250 0 1 {name=l_SU3_0 sig_type=std_logic lab=st}
C {lab_pin.sym} 1060 220 0 0 {name=l_SU3_1 sig_type=std_logic lab=en}
C {lab_pin.sym} 1100 190 0 1 {name=l_SU3_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 220 0 1 {name=l_SU3_3 sig_type=std_logic lab=vdd}
T {presets st high while en is low, so start-up is immediate} 1120 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 220 0 0 {name=SU4 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 250 0 1 {name=l_SU4_0 sig_type=std_logic lab=st}
C {lab_pin.sym} 1420 220 0 0 {name=l_SU4_1 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1460 190 0 1 {name=l_SU4_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 220 0 1 {name=l_SU4_3 sig_type=std_logic lab=vdd}
T {weak pull-up, starts the core on a supply ramp with en high} 1480 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 220 0 0 {name=SU5 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l_SU5_0 sig_type=std_logic lab=st}
C {lab_pin.sym} 1780 220 0 0 {name=l_SU5_1 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1820 250 0 1 {name=l_SU5_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 220 0 1 {name=l_SU5_3 sig_type=std_logic lab=vss}
T {sinks a unit current once the core runs, turns XSU1 off} 1840 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 220 0 0 {name=O1 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 250 0 1 {name=l_O1_0 sig_type=std_logic lab=ib_sha}
C {lab_pin.sym} 2140 220 0 0 {name=l_O1_1 sig_type=std_logic lab=vp}
C {lab_pin.sym} 2180 190 0 1 {name=l_O1_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 220 0 1 {name=l_O1_3 sig_type=std_logic lab=vdd}
T {one unit, 10 uA at tt to the S&H OTA, L=2 for output resistance} 2200 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 220 0 0 {name=O2 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 250 0 1 {name=l_O2_0 sig_type=std_logic lab=ib_mdac}
C {lab_pin.sym} 2500 220 0 0 {name=l_O2_1 sig_type=std_logic lab=vp}
C {lab_pin.sym} 2540 190 0 1 {name=l_O2_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 220 0 1 {name=l_O2_3 sig_type=std_logic lab=vdd}
T {one unit, 10 uA at tt to the MDAC OTA, L=2 for output resistance} 2560 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=V1 L=2 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l_V1_0 sig_type=std_logic lab=vsum}
C {lab_pin.sym} -20 440 0 0 {name=l_V1_1 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 410 0 1 {name=l_V1_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l_V1_3 sig_type=std_logic lab=vdd}
T {with XV2, 8 units into the vsum stack, well above the 12 uA the boosters draw} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 440 0 0 {name=V2 L=2 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 470 0 1 {name=l_V2_0 sig_type=std_logic lab=vsum}
C {lab_pin.sym} 340 440 0 0 {name=l_V2_1 sig_type=std_logic lab=vp}
C {lab_pin.sym} 380 410 0 1 {name=l_V2_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 440 0 1 {name=l_V2_3 sig_type=std_logic lab=vdd}
T {with XV1, 8 units into the vsum stack, well above the 12 uA the boosters draw} 400 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 440 0 0 {name=V3 W=0.35 L=4.5 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 720 410 0 1 {name=l_V3_0 sig_type=std_logic lab=vsum}
C {lab_pin.sym} 720 470 0 1 {name=l_V3_1 sig_type=std_logic lab=vref2}
C {lab_pin.sym} 700 440 0 0 {name=l_V3_2 sig_type=std_logic lab=vss}
T {scaled with the current, about 0.45 V of tail headroom for the OTA input pairs at tt} 760 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 440 0 0 {name=V4 L=1 W=56 nf=8 mult=1 ad=8.12 as=10.15 pd=58.32 ps=72.9 nrd=0.005179 nrs=0.005179 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 410 0 1 {name=l_V4_0 sig_type=std_logic lab=vref2}
C {lab_pin.sym} 1060 440 0 0 {name=l_V4_1 sig_type=std_logic lab=vref2}
C {lab_pin.sym} 1100 470 0 1 {name=l_V4_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 440 0 1 {name=l_V4_3 sig_type=std_logic lab=vss}
T {scaled with the current, input-pair diode, tracks the OTA input Vgs over corners} 1120 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 440 0 0 {name=V5 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 410 0 1 {name=l_V5_0 sig_type=std_logic lab=vsum}
C {lab_pin.sym} 1420 440 0 0 {name=l_V5_1 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1460 470 0 1 {name=l_V5_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 440 0 1 {name=l_V5_3 sig_type=std_logic lab=vss}
T {discharges vsum while en is low} 1480 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 440 0 0 {name=C1 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 410 0 1 {name=l_C1_0 sig_type=std_logic lab=vsum}
C {lab_pin.sym} 1800 470 0 1 {name=l_C1_1 sig_type=std_logic lab=vss}
T {vsum decoupling against switched-capacitor charge} 1840 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 440 0 0 {name=C2 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2160 410 0 1 {name=l_C2_0 sig_type=std_logic lab=vsum}
C {lab_pin.sym} 2160 470 0 1 {name=l_C2_1 sig_type=std_logic lab=vss}
T {vsum decoupling against switched-capacitor charge} 2200 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 440 0 0 {name=R1P L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 470 0 1 {name=l_R1P_0 sig_type=std_logic lab=rc}
C {lab_pin.sym} 2500 440 0 0 {name=l_R1P_1 sig_type=std_logic lab=vp}
C {lab_pin.sym} 2540 410 0 1 {name=l_R1P_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 440 0 1 {name=l_R1P_3 sig_type=std_logic lab=vdd}
T {about 1 uA into the timing capacitor} 2560 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=R1N L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l_R1N_0 sig_type=std_logic lab=rc}
C {lab_pin.sym} -20 660 0 0 {name=l_R1N_1 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 690 0 1 {name=l_R1N_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l_R1N_3 sig_type=std_logic lab=vss}
T {clears the timing capacitor while en is low} 40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 660 0 0 {name=RC W=9 L=9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 360 630 0 1 {name=l_RC_0 sig_type=std_logic lab=rc}
C {lab_pin.sym} 360 690 0 1 {name=l_RC_1 sig_type=std_logic lab=vss}
T {timing capacitor} 400 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 660 0 0 {name=R2P L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 690 0 1 {name=l_R2P_0 sig_type=std_logic lab=rdyb}
C {lab_pin.sym} 700 660 0 0 {name=l_R2P_1 sig_type=std_logic lab=rc}
C {lab_pin.sym} 740 630 0 1 {name=l_R2P_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 660 0 1 {name=l_R2P_3 sig_type=std_logic lab=vdd}
T {L=0.25 for leakage} 760 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 660 0 0 {name=R2N L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 630 0 1 {name=l_R2N_0 sig_type=std_logic lab=rdyb}
C {lab_pin.sym} 1060 660 0 0 {name=l_R2N_1 sig_type=std_logic lab=rc}
C {lab_pin.sym} 1100 690 0 1 {name=l_R2N_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 660 0 1 {name=l_R2N_3 sig_type=std_logic lab=vss}
T {first inverter, L=0.5 for a trip point above mid-supply} 1120 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 660 0 0 {name=R3P L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 690 0 1 {name=l_R3P_0 sig_type=std_logic lab=rdy}
C {lab_pin.sym} 1420 660 0 0 {name=l_R3P_1 sig_type=std_logic lab=rdyb}
C {lab_pin.sym} 1460 630 0 1 {name=l_R3P_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 660 0 1 {name=l_R3P_3 sig_type=std_logic lab=vdd}
T {L=0.25 for leakage} 1480 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 660 0 0 {name=R3N L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l_R3N_0 sig_type=std_logic lab=rdy}
C {lab_pin.sym} 1780 660 0 0 {name=l_R3N_1 sig_type=std_logic lab=rdyb}
C {lab_pin.sym} 1820 690 0 1 {name=l_R3N_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 660 0 1 {name=l_R3N_3 sig_type=std_logic lab=vss}
T {output inverter} 1840 700 0 0 0.2 0.2 {}
C {iopin.sym} -400 1080 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 1120 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 1160 0 0 {name=p2 lab=en}
C {opin.sym} -400 1200 0 0 {name=p3 lab=ib_sha}
C {opin.sym} -400 1240 0 0 {name=p4 lab=ib_mdac}
C {opin.sym} -400 1280 0 0 {name=p5 lab=vsum}
C {opin.sym} -400 1320 0 0 {name=p6 lab=rdy}
C {capa.sym} 0 1080 0 0 {name=Cw_en m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 0 1050 0 0 {name=lw_en_p lab=en}
C {lab_pin.sym} 0 1110 0 0 {name=lw_en_m lab=vss}
C {capa.sym} 360 1080 0 0 {name=Cw_ib_sha m=1 value=20f device="wire load estimate"}
C {lab_pin.sym} 360 1050 0 0 {name=lw_ib_sha_p lab=ib_sha}
C {lab_pin.sym} 360 1110 0 0 {name=lw_ib_sha_m lab=vss}
C {capa.sym} 720 1080 0 0 {name=Cw_ib_mdac m=1 value=20f device="wire load estimate"}
C {lab_pin.sym} 720 1050 0 0 {name=lw_ib_mdac_p lab=ib_mdac}
C {lab_pin.sym} 720 1110 0 0 {name=lw_ib_mdac_m lab=vss}
C {capa.sym} 1080 1080 0 0 {name=Cw_vsum m=1 value=20f device="wire load estimate"}
C {lab_pin.sym} 1080 1050 0 0 {name=lw_vsum_p lab=vsum}
C {lab_pin.sym} 1080 1110 0 0 {name=lw_vsum_m lab=vss}
C {capa.sym} 1440 1080 0 0 {name=Cw_rdy m=1 value=5f device="wire load estimate"}
C {lab_pin.sym} 1440 1050 0 0 {name=lw_rdy_p lab=rdy}
C {lab_pin.sym} 1440 1110 0 0 {name=lw_rdy_m lab=vss}
