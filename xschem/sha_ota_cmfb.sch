v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* sha_ota_cmfb.sch   S&H switched-capacitor common-mode feedback
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {sha_ota_cmfb} 0 -460 0 0 0.4 0.4 {}
T {The sense capacitors CSp and CSn hold the output common mode on cms. While gta is high each
refresh capacitor is charged between tap16 and cmref, and while gtb is high it is placed across its
sense capacitor, so cms moves towards the level that makes the outputs sit at tap16.} 0 -420 0 0 0.2 0.2 {}

C {iopin.sym} 0 -320 0 1 {name=p1 lab=vss}
C {ipin.sym} 0 -290 0 0 {name=p2 lab=gta}
C {ipin.sym} 0 -260 0 0 {name=p3 lab=gtb}
C {ipin.sym} 0 -230 0 0 {name=p4 lab=tap16}
C {ipin.sym} 160 -320 0 0 {name=p5 lab=cmref}

N 40 -200 120 -200 {}
N 120 -200 280 -200 {lab=refp}
N 280 -200 400 -200 {}
N 120 -200 120 -170 {}
N 280 -200 280 -170 {}
N 400 -200 400 -150 {}
N 400 -90 400 -40 {}
N 400 -40 280 -40 {lab=refbp}
N 280 -40 120 -40 {}
N 120 -40 40 -40 {}
N 120 -40 120 -10 {}
N 280 -40 280 -10 {}
N 280 50 280 100 {}
C {iopin.sym} 40 -200 0 1 {name=p6 lab=refp}
C {iopin.sym} 40 -40 0 1 {name=p7 lab=refbp}
C {sky130_fd_pr/nfet_01v8.sym} 100 -140 0 0 {name=SAp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -140 0 0 {name=l1 sig_type=std_logic lab=gta}
C {lab_pin.sym} 120 -110 0 1 {name=l2 sig_type=std_logic lab=tap16}
C {lab_pin.sym} 120 -140 0 1 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 -140 0 0 {name=SBp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -140 0 0 {name=l4 sig_type=std_logic lab=gtb}
C {lab_pin.sym} 280 -110 0 1 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 280 -140 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -120 0 0 {name=CRp W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 20 0 0 {name=SCp L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 20 0 0 {name=l7 sig_type=std_logic lab=gta}
C {lab_pin.sym} 120 50 0 1 {name=l8 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 120 20 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 20 0 0 {name=SDp L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 20 0 0 {name=l10 sig_type=std_logic lab=gtb}
C {lab_pin.sym} 280 20 0 1 {name=l11 sig_type=std_logic lab=vss}
T {top plate to tap16
(gta), boosted gate} 40 -280 0 0 0.2 0.2 {}
T {top plate to outp
(gtb), boosted gate} 200 -280 0 0 0.2 0.2 {}
T {refresh cap, twice the
sense cap, an error
falls 3x per period} 420 -200 0 0 0.2 0.2 {}
T {bottom plate
to cmref (gta)} 20 120 0 0 0.2 0.2 {}
T {bottom plate
to cms (gtb)} 180 120 0 0 0.2 0.2 {}

N 500 -60 560 -60 {}
N 560 -60 560 -10 {}
N 820 -60 760 -60 {}
N 760 -60 760 -10 {}
N 560 50 560 100 {}
N 760 50 760 100 {}
N 280 100 560 100 {}
N 560 100 660 100 {}
N 660 100 760 100 {lab=cms}
N 760 100 880 100 {}
N 880 100 940 100 {}
N 940 100 1040 100 {}
N 1040 100 1120 100 {}
N 660 100 660 150 {}
N 660 210 660 240 {}
N 660 240 720 240 {}
N 880 100 880 150 {}
N 880 210 880 240 {}
N 880 240 940 240 {}
N 940 240 940 100 {}
C {ipin.sym} 500 -60 0 0 {name=p8 lab=outp}
C {ipin.sym} 820 -60 0 1 {name=p9 lab=outn}
C {iopin.sym} 1120 100 0 0 {name=p10 lab=cms}
C {opin.sym} 720 240 0 0 {name=p11 lab=cmg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 20 0 0 {name=CSp W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 20 0 0 {name=CSn W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 660 180 0 0 {name=RCM W=0.35 L=0.5 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 640 180 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 180 0 0 {name=DS L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 180 0 0 {name=l13 sig_type=std_logic lab=gta}
C {lab_pin.sym} 880 180 0 1 {name=l14 sig_type=std_logic lab=vss}
T {sense caps} 620 -20 0 0 0.2 0.2 {}
T {about 1.4 kOhm, CMFB loop
probe point, pole above 300 MHz} 520 260 0 0 0.2 0.2 {}
T {shorted dummy, matches the
sense-node channel charge of
both phases} 860 260 0 0 0.2 0.2 {}

N 1280 -200 1200 -200 {}
N 1200 -200 1040 -200 {lab=refn}
N 1040 -200 920 -200 {}
N 1200 -200 1200 -170 {}
N 1040 -200 1040 -170 {}
N 920 -200 920 -150 {}
N 920 -90 920 -40 {}
N 920 -40 1040 -40 {lab=refbn}
N 1040 -40 1200 -40 {}
N 1200 -40 1280 -40 {}
N 1200 -40 1200 -10 {}
N 1040 -40 1040 -10 {}
N 1040 50 1040 100 {}
C {iopin.sym} 1280 -200 0 0 {name=p12 lab=refn}
C {iopin.sym} 1280 -40 0 0 {name=p13 lab=refbn}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -140 0 1 {name=SAn L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 -140 0 1 {name=l15 sig_type=std_logic lab=gta}
C {lab_pin.sym} 1200 -110 0 0 {name=l16 sig_type=std_logic lab=tap16}
C {lab_pin.sym} 1200 -140 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -140 0 1 {name=SBn L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -140 0 1 {name=l18 sig_type=std_logic lab=gtb}
C {lab_pin.sym} 1040 -110 0 0 {name=l19 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1040 -140 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -120 0 0 {name=CRn W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 20 0 1 {name=SCn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 20 0 1 {name=l21 sig_type=std_logic lab=gta}
C {lab_pin.sym} 1200 50 0 0 {name=l22 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 1200 20 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1060 20 0 1 {name=SDn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 20 0 1 {name=l24 sig_type=std_logic lab=gtb}
C {lab_pin.sym} 1040 20 0 0 {name=l25 sig_type=std_logic lab=vss}
T {same network for outn} 1000 -280 0 0 0.2 0.2 {}
