v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* bias.sch   constant-gm bias with start-up and ready flag
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {bias} -100 -760 0 0 0.5 0.5 {}
T {Constant-gm core mirrored to the OTA bias outputs and the vsum stack. rdy rises once the timing capacitor has charged after en.} -100 -700 0 0 0.2 0.2 {}
T {start-up} 360 -560 0 0 0.25 0.25 {}
T {constant-gm core} 1100 -560 0 0 0.25 0.25 {}
T {outputs} 1740 -560 0 0 0.25 0.25 {}
T {ready delay} 3240 -560 0 0 0.25 0.25 {}
T {wire load estimates} -100 420 0 0 0.25 0.25 {}
N -100 -440 120 -440 {}
N 120 -440 1160 -440 {}
N 1160 -440 1400 -440 {}
N 1400 -440 1600 -440 {}
N -100 300 120 300 {}
N 120 300 400 300 {}
N 400 300 760 300 {}
N 760 300 980 300 {}
N 980 300 1160 300 {}
N 1160 300 1400 300 {}
N 1400 300 2340 300 {}
N 2340 300 2580 300 {}
N 2580 300 2820 300 {}
N 2820 300 3000 300 {}
N 3000 300 3280 300 {}
N 3280 300 3480 300 {}
N 3480 300 3700 300 {}
N 3700 300 3920 300 {}
N -100 -20 40 -20 {}
N 40 -100 40 -20 {}
N 40 -20 40 60 {}
N 40 -100 80 -100 {}
N 40 60 80 60 {}
N 120 -440 120 -130 {}
N 120 -130 120 -100 {}
N 120 -70 120 -20 {}
N 120 -20 120 30 {}
N 120 -20 220 -20 {}
N 120 60 120 90 {}
N 120 90 120 300 {}
N 400 -260 1280 -260 {}
N 400 -260 400 -30 {}
N 400 30 400 130 {}
N 400 160 400 190 {}
N 400 190 400 300 {}
N 440 0 500 0 {}
N 500 0 500 -80 {}
N 500 -80 580 -80 {}
N 580 -80 760 -80 {}
N 580 -130 580 -80 {}
N 760 -130 760 -80 {}
N 760 -80 760 30 {}
N 580 -220 580 -190 {}
N 580 -190 580 -160 {}
N 760 -220 760 -190 {}
N 760 -190 760 -160 {}
N 760 60 760 90 {}
N 760 90 760 300 {}
N 800 60 840 60 {}
N 840 60 840 -120 {}
N 840 -120 980 -120 {}
N 980 -120 1160 -120 {}
N 980 30 980 -120 {}
N 980 60 980 90 {}
N 980 90 980 300 {}
N 1160 -440 1160 -370 {}
N 1160 -370 1160 -340 {}
N 1400 -440 1400 -370 {}
N 1400 -370 1400 -340 {}
N 1200 -340 1280 -340 {}
N 1280 -340 1360 -340 {}
N 1280 -340 1280 -260 {}
N 1280 -260 1400 -260 {}
N 1400 -310 1400 -260 {}
N 1400 -260 1400 -200 {}
N 1400 -200 1400 -30 {}
N 1160 -310 1160 -120 {}
N 1160 -120 1160 -80 {}
N 1160 -80 1160 -30 {}
N 1160 -80 1280 -80 {}
N 1280 -80 1280 0 {}
N 1200 0 1280 0 {}
N 1280 0 1360 0 {}
N 1160 0 1160 30 {}
N 1160 30 1160 300 {}
N 1400 30 1400 130 {}
N 1400 190 1400 300 {}
N 1600 -440 1600 -370 {}
N 1600 -370 1600 -340 {}
N 1600 -310 1600 -200 {}
N 1400 -200 1600 -200 {}
N 1600 -200 1680 -200 {}
N 1680 -200 1680 -480 {}
N 1680 -480 1740 -480 {}
N 1740 -480 1960 -480 {}
N 1960 -480 2180 -480 {}
N 2180 -480 2400 -480 {}
N 2400 -480 3240 -480 {}
N 1740 -480 1740 -340 {}
N 1780 -400 1780 -370 {}
N 1780 -370 1780 -340 {}
N 1780 -310 1780 -120 {}
N 1780 -120 1860 -120 {}
N 1960 -480 1960 -340 {}
N 2000 -400 2000 -370 {}
N 2000 -370 2000 -340 {}
N 2000 -310 2000 -120 {}
N 2000 -120 2080 -120 {}
N 2180 -480 2180 -340 {}
N 2220 -400 2220 -370 {}
N 2220 -370 2220 -340 {}
N 2400 -480 2400 -340 {}
N 2440 -400 2440 -370 {}
N 2440 -370 2440 -340 {}
N 2220 -310 2220 -240 {}
N 2440 -310 2440 -240 {}
N 2220 -240 2340 -240 {}
N 2340 -240 2440 -240 {}
N 2440 -240 2580 -240 {}
N 2580 -240 2820 -240 {}
N 2820 -240 3000 -240 {}
N 3000 -240 3100 -240 {}
N 2340 -240 2340 -190 {}
N 2340 -130 2340 -60 {}
N 2340 -60 2340 -30 {}
N 2340 -60 2280 -60 {}
N 2280 -60 2280 0 {}
N 2280 0 2300 0 {}
N 2340 0 2340 30 {}
N 2340 30 2340 300 {}
N 2580 -240 2580 -30 {}
N 2580 0 2580 30 {}
N 2580 30 2580 300 {}
N 2820 -240 2820 -30 {}
N 2820 30 2820 300 {}
N 3000 -240 3000 -30 {}
N 3000 30 3000 300 {}
N 3240 -480 3240 -340 {}
N 3280 -400 3280 -370 {}
N 3280 -370 3280 -340 {}
N 3280 -310 3280 -160 {}
N 3280 -160 3280 -30 {}
N 3280 0 3280 30 {}
N 3280 30 3280 300 {}
N 3280 -160 3480 -160 {}
N 3480 -160 3480 -30 {}
N 3480 30 3480 300 {}
N 3480 -160 3600 -160 {}
N 3600 -340 3660 -340 {}
N 3600 -340 3600 -160 {}
N 3600 -160 3600 0 {}
N 3600 0 3660 0 {}
N 3700 -400 3700 -370 {}
N 3700 -370 3700 -340 {}
N 3700 -310 3700 -160 {}
N 3700 -160 3700 -30 {}
N 3700 0 3700 30 {}
N 3700 30 3700 300 {}
N 3700 -160 3820 -160 {}
N 3820 -340 3880 -340 {}
N 3820 -340 3820 -160 {}
N 3820 -160 3820 0 {}
N 3820 0 3880 0 {}
N 3920 -400 3920 -370 {}
N 3920 -370 3920 -340 {}
N 3920 -310 3920 -160 {}
N 3920 -160 3920 -30 {}
N 3920 0 3920 30 {}
N 3920 30 3920 300 {}
N 3920 -160 4020 -160 {}
C {iopin.sym} -100 -440 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 300 0 1 {name=p2 lab=vss}
C {ipin.sym} -100 -20 0 0 {name=p3 lab=en}
C {opin.sym} 1860 -120 0 0 {name=p4 lab=ib_sha}
C {opin.sym} 2080 -120 0 0 {name=p5 lab=ib_mdac}
C {opin.sym} 3100 -240 0 0 {name=p6 lab=vsum}
C {opin.sym} 4020 -160 0 0 {name=p7 lab=rdy}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=IP L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=IN L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -20 0 1 {name=l1 lab=enb}
T {enable inverter,
pfet L=0.25 for leakage} -100 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -340 0 1 {name=P1 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -340 0 0 {name=P2 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mirror units, L=2 for output
resistance, P2 the diode on
the resistor branch} 980 -425 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 0 0 1 {name=N1 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 0 0 0 {name=N2 L=2 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 0 0 1 {name=l2 lab=vss}
T {N1 the unit diode, N2 four
units, sets the current with RG} 1180 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1400 160 0 0 {name=RG W=1 L=24 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1380 160 0 0 {name=l3 lab=vss}
T {constant-gm resistor} 1440 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -340 0 0 {name=DP L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 -340 0 0 {name=l4 lab=en}
T {pulls the pfet gates
to vdd while en is low} 1480 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 60 0 0 {name=DN L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 60 0 0 {name=l5 lab=enb}
T {pulls the nfet gates
to vss while en is low} 900 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 1 {name=SU1 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=vss}
T {draws current out of vp
while the core is dead} 440 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 160 0 0 {name=SU2 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 160 0 0 {name=l7 lab=en}
T {cuts the start-up
path while en is low} 440 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -160 0 0 {name=SU3 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -160 0 0 {name=l8 lab=en}
C {lab_pin.sym} 580 -220 0 1 {name=l9 lab=vdd}
T {SU3 presets st high while en is low,
so start-up is immediate. SU4 (L=8) is
a weak pull-up that starts the core on
a supply ramp with en high} 480 -370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 -160 0 0 {name=SU4 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -160 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 760 -220 0 1 {name=l11 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 60 0 1 {name=SU5 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {unit mirror, sinks st
once the core runs,
turns SU1 off} 600 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -340 0 0 {name=O1 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -400 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -340 0 0 {name=O2 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 -400 0 1 {name=l13 lab=vdd}
T {one unit each, 10 uA at tt to the
S&H and MDAC OTAs, L=2 for
output resistance} 1780 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -340 0 0 {name=V1 L=2 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -400 0 1 {name=l14 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2420 -340 0 0 {name=V2 L=2 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 -400 0 1 {name=l15 lab=vdd}
T {8 units together into the vsum
stack, well above the 12 uA
the boosters draw} 2250 -305 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2340 -160 0 0 {name=V3 W=0.35 L=4.5 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2320 -160 0 0 {name=l16 lab=vss}
T {scales with the current, about 0.45 V
of tail headroom for the OTA
input pairs at tt} 2080 -195 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2320 0 0 0 {name=V4 L=1 W=56 nf=8 mult=1 ad=8.12 as=10.15 pd=58.32 ps=72.9 nrd=0.005179 nrs=0.005179 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input-pair diode, tracks the
OTA input Vgs over corners} 2360 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 0 0 0 {name=V5 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 0 0 0 {name=l17 lab=enb}
T {discharges vsum
while en is low} 2600 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 0 0 0 {name=C1 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 0 0 0 {name=C2 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {vsum decoupling against
switched-capacitor charge} 2840 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3260 -340 0 0 {name=R1P L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 -400 0 1 {name=l18 lab=vdd}
T {about 1 uA into the
timing capacitor} 3300 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3260 0 0 0 {name=R1N L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3240 0 0 0 {name=l19 lab=enb}
T {clears the timing capacitor
while en is low} 3180 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3480 0 0 0 {name=RC W=9 L=9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {timing capacitor, sets the
ready delay with R1P} 3440 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3680 -340 0 0 {name=R2P L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3700 -400 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3680 0 0 0 {name=R2N L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {first inverter, nfet L=0.5 for a
trip point above mid-supply,
pfet L=0.25 for leakage} 3620 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -340 0 0 {name=R3P L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -400 0 1 {name=l21 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3900 0 0 0 {name=R3N L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output inverter,
pfet L=0.25 for leakage} 3880 80 0 0 0.15 0.15 {}
C {capa.sym} -60 510 0 0 {name=Cw_en m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} -60 480 0 0 {name=l22 lab=en}
C {lab_pin.sym} -60 540 0 0 {name=l23 lab=vss}
C {capa.sym} 40 510 0 0 {name=Cw_ib_sha m=1 value=20f device="wire load estimate"}
C {lab_pin.sym} 40 480 0 0 {name=l24 lab=ib_sha}
C {lab_pin.sym} 40 540 0 0 {name=l25 lab=vss}
C {capa.sym} 140 510 0 0 {name=Cw_ib_mdac m=1 value=20f device="wire load estimate"}
C {lab_pin.sym} 140 480 0 0 {name=l26 lab=ib_mdac}
C {lab_pin.sym} 140 540 0 0 {name=l27 lab=vss}
C {capa.sym} 240 510 0 0 {name=Cw_vsum m=1 value=20f device="wire load estimate"}
C {lab_pin.sym} 240 480 0 0 {name=l28 lab=vsum}
C {lab_pin.sym} 240 540 0 0 {name=l29 lab=vss}
C {capa.sym} 340 510 0 0 {name=Cw_rdy m=1 value=5f device="wire load estimate"}
C {lab_pin.sym} 340 480 0 0 {name=l30 lab=rdy}
C {lab_pin.sym} 340 540 0 0 {name=l31 lab=vss}
C {lab_wire.sym} 1340 -260 0 0 {name=l32 lab=vp}
C {lab_wire.sym} 1060 -120 0 0 {name=l33 lab=vn}
C {lab_wire.sym} 680 -80 0 0 {name=l34 lab=st}
C {lab_wire.sym} 400 100 0 0 {name=l35 lab=sx}
C {lab_wire.sym} 1400 100 0 0 {name=l36 lab=rs}
C {lab_wire.sym} 2340 -90 0 0 {name=l37 lab=vref2}
C {lab_wire.sym} 3380 -160 0 0 {name=l38 lab=rc}
C {lab_wire.sym} 3760 -160 0 0 {name=l39 lab=rdyb}
