v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* sha_cap.sch   one sampling capacitor of the S&H with its switches
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {sha_cap} 80 -420 0 0 0.4 0.4 {}
T {While the channel samples, vin charges the plate against sum, which sits at vsum through
the bottom-plate switch and the shared switch at bus. While it holds, the plate goes to out
and sum to the OTA input at ota. plate and sum are ports so that the level keeps their names.} 80 -370 0 0 0.2 0.2 {}
T {input switch, 4 um gives ~300 Ohm,
0.15 ns with 0.5 pF} 120 140 0 0 0.15 0.15 {}
T {hold switch to the output, inside
the loop, pole near 1 GHz} 360 140 0 0 0.15 0.15 {}
T {125 fF unit, four make Cs = 0.5 pF
for kT/C and matching} 600 -240 0 0 0.15 0.15 {}
T {channel bottom-plate switch,
boosted gate at vsum} 1100 40 0 0 0.15 0.15 {}
T {hold switch to the OTA input,
boosted gate} 1360 40 0 0 0.15 0.15 {}
N 80 0 180 0 {}
N 80 60 220 60 {}
N 220 30 220 60 {}
N 440 30 440 100 {}
N 440 100 80 100 {}
N 220 -30 220 -60 {}
N 440 -30 440 -60 {}
N 220 -60 440 -60 {}
N 440 -60 560 -60 {}
N 560 -60 700 -60 {}
N 700 -60 840 -60 {}
N 840 -60 980 -60 {}
N 980 -60 1040 -60 {}
N 560 -80 560 -60 {}
N 700 -80 700 -60 {}
N 840 -80 840 -60 {}
N 980 -80 980 -60 {}
N 560 -140 560 -160 {}
N 700 -140 700 -160 {}
N 840 -140 840 -160 {}
N 980 -140 980 -160 {}
N 480 -160 560 -160 {}
N 560 -160 700 -160 {}
N 700 -160 840 -160 {}
N 840 -160 980 -160 {}
N 980 -160 1200 -160 {}
N 1200 -160 1460 -160 {}
N 1200 -130 1200 -160 {}
N 1460 -130 1460 -160 {}
N 1100 -100 1160 -100 {}
N 1360 -100 1420 -100 {}
N 1200 -70 1200 0 {}
N 1200 0 1540 0 {}
N 1460 -70 1460 -40 {}
N 1460 -40 1540 -40 {}
C {iopin.sym} 80 -260 0 1 {name=p1 lab=vss}
C {ipin.sym} 80 60 0 0 {name=p2 lab=vin}
C {ipin.sym} 80 100 0 0 {name=p3 lab=out}
C {ipin.sym} 80 0 0 0 {name=p4 lab=bg_in}
C {ipin.sym} 80 -220 0 0 {name=p5 lab=bg_ho}
C {iopin.sym} 1040 -60 0 0 {name=p6 lab=plate}
C {iopin.sym} 480 -160 0 1 {name=p7 lab=sum}
C {iopin.sym} 1540 0 0 0 {name=p8 lab=bus}
C {ipin.sym} 1100 -100 0 0 {name=p9 lab=bp_bst}
C {ipin.sym} 1360 -100 0 0 {name=p10 lab=hs_bst}
C {iopin.sym} 1540 -40 0 0 {name=p11 lab=ota}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Ms0_in L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 0 0 1 {name=l1 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=Ms0_ho L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 0 0 0 {name=l2 lab=bg_ho}
C {lab_pin.sym} 440 0 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -110 0 0 {name=Cs0 W=7.75 L=7.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -110 0 0 {name=Cs1 W=7.75 L=7.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -110 0 0 {name=Cs2 W=7.75 L=7.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 -110 0 0 {name=Cs3 W=7.75 L=7.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -100 0 0 {name=Mbp L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 -100 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -100 0 0 {name=Mhs L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -100 0 1 {name=l5 lab=vss}
