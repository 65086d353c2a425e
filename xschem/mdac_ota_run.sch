v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* mdac_ota_run.sch   MDAC OTA phases, start-up kick and power-down
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {mdac_ota_run} 0 -460 0 0 0.4 0.4 {}
T {idle is high until ib flows and then turns the bias lines loose. det rises once vbp gives 95% of
its current, and the kick pulls vbp down until then. hold ends when run is high and det, delayed by
about 25 ns, is high. Every pfet of the logic has L=0.25 against off leakage in power-down.} 0 -410 0 0 0.2 0.2 {}
C {iopin.sym} -200 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -270 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=ib}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=run}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=cma}
C {ipin.sym} -200 -150 0 0 {name=p6 lab=cmb}
C {iopin.sym} -200 -120 0 1 {name=p7 lab=vbp}
C {iopin.sym} -200 -90 0 1 {name=p8 lab=vbpc}
C {iopin.sym} -200 -60 0 1 {name=p9 lab=vbnc}

T {CMFB phase A} 60 -200 0 0 0.25 0.25 {}
N 120 -30 120 0 {}
N 280 -30 280 0 {}
N 120 0 280 0 {}
N 120 0 120 30 {}
N 120 90 120 120 {}
N 80 -60 80 0 {}
N 80 0 80 60 {}
N 40 0 80 0 {}
N 280 0 300 0 {}
N 300 0 340 0 {}
N 300 0 300 120 {}
N 300 120 480 120 {}
C {lab_pin.sym} 40 0 0 0 {name=l1 sig_type=std_logic lab=cma}
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 0 {name=LN1pa L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -90 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -60 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 -60 0 0 {name=LN1pb L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -60 0 0 {name=l4 sig_type=std_logic lab=run}
C {lab_pin.sym} 280 -90 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -60 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=LN1na L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 60 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=LN1nb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 150 0 0 {name=l8 sig_type=std_logic lab=run}
C {lab_pin.sym} 120 150 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 180 0 1 {name=l10 sig_type=std_logic lab=vss}
T {stacked nfets twice
the inverter width} 20 210 0 0 0.2 0.2 {}
N 400 -30 400 0 {}
N 400 0 400 30 {}
N 360 -60 360 0 {}
N 360 0 360 60 {}
N 340 0 360 0 {}
N 400 0 480 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 -60 0 0 {name=LI2p L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -90 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -60 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 380 60 0 0 {name=LI2n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 60 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 90 0 1 {name=l14 sig_type=std_logic lab=vss}
C {opin.sym} 480 0 0 0 {name=p10 lab=pha}
C {opin.sym} 480 120 0 0 {name=p11 lab=phab}

T {CMFB phase B} 680 -200 0 0 0.25 0.25 {}
N 720 -30 720 0 {}
N 880 -30 880 0 {}
N 720 0 880 0 {}
N 720 0 720 30 {}
N 720 90 720 120 {}
N 680 -60 680 0 {}
N 680 0 680 60 {}
N 640 0 680 0 {}
N 880 0 900 0 {}
N 900 0 940 0 {}
N 900 0 900 120 {}
N 900 120 1080 120 {}
C {lab_pin.sym} 640 0 0 0 {name=l15 sig_type=std_logic lab=cmb}
C {sky130_fd_pr/pfet_01v8.sym} 700 -60 0 0 {name=LN2pa L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -90 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -60 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 -60 0 0 {name=LN2pb L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -60 0 0 {name=l18 sig_type=std_logic lab=run}
C {lab_pin.sym} 880 -90 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -60 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 60 0 0 {name=LN2na L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 60 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=LN2nb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 150 0 0 {name=l22 sig_type=std_logic lab=run}
C {lab_pin.sym} 720 150 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 180 0 1 {name=l24 sig_type=std_logic lab=vss}
N 1000 -30 1000 0 {}
N 1000 0 1000 30 {}
N 960 -60 960 0 {}
N 960 0 960 60 {}
N 940 0 960 0 {}
N 1000 0 1080 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -60 0 0 {name=LI3p L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -90 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 -60 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 60 0 0 {name=LI3n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 60 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 90 0 1 {name=l28 sig_type=std_logic lab=vss}
C {opin.sym} 1080 0 0 0 {name=p12 lab=phb}
C {opin.sym} 1080 120 0 0 {name=p13 lab=phbb}

T {power-down and start-up kick} 60 280 0 0 0.25 0.25 {}
N 120 470 120 500 {}
N 120 500 120 530 {}
N -40 500 120 500 {}
N 120 500 200 500 {}
N 200 500 240 500 {}
N 200 320 200 500 {}
N 200 500 200 680 {}
N 200 680 260 680 {}
N 200 320 780 320 {}
N 780 320 960 320 {}
N 960 320 1060 320 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 440 0 0 {name=MD2 L=10 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 440 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 410 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 440 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 560 0 0 {name=MD1 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 560 0 0 {name=l32 sig_type=std_logic lab=ib}
C {lab_pin.sym} 120 560 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 590 0 1 {name=l34 sig_type=std_logic lab=vss}
T {weak pull-up, about
1 uA when biased} -40 360 0 0 0.2 0.2 {}
T {pulls idle low
once ib flows} -40 610 0 0 0.2 0.2 {}
T {idle} 140 480 0 0 0.2 0.2 {}

N 280 470 280 500 {}
N 280 500 280 530 {}
N 240 440 240 500 {}
N 240 500 240 560 {}
N 280 500 340 500 {}
N 340 500 460 500 {}
N 340 440 340 500 {}
N 340 440 360 440 {}
N 460 440 460 500 {}
N 460 440 480 440 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 440 0 0 {name=MD3p L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 440 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 560 0 0 {name=MD3n L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 560 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 590 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 380 440 0 0 {name=MD4 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 410 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 440 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 470 0 1 {name=l41 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 500 440 0 0 {name=MD5 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 410 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 440 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 470 0 1 {name=l44 sig_type=std_logic lab=vbpc}
C {sky130_fd_pr/nfet_01v8.sym} 280 680 0 0 {name=MD6 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 650 0 1 {name=l45 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 300 680 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 710 0 1 {name=l47 sig_type=std_logic lab=vss}
T {inverter, long
for leakage} 220 600 0 0 0.2 0.2 {}
T {bias lines off
in power-down} 380 520 0 0 0.2 0.2 {}
T {active} 290 480 0 0 0.2 0.2 {}

N 720 470 720 500 {}
N 720 500 720 530 {}
N 720 500 840 500 {}
N 840 500 940 500 {}
N 840 500 840 590 {}
N 780 320 780 620 {}
N 780 620 800 620 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 440 0 0 {name=MK1 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 440 0 0 {name=l48 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 410 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 440 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 560 0 0 {name=MK2 L=2 W=0.95 nf=1 mult=1 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 nrd=0.3053 nrs=0.3053 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 560 0 0 {name=l51 sig_type=std_logic lab=ib}
C {lab_pin.sym} 720 560 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 590 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 620 0 0 {name=MDP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 620 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 650 0 1 {name=l55 sig_type=std_logic lab=vss}
T {scaled unit of the
folding source} 560 360 0 0 0.2 0.2 {}
T {trips at 95% of
the final current} 560 610 0 0 0.2 0.2 {}
T {det low in power-down,
where MK1 and MK2 are off} 700 680 0 0 0.2 0.2 {}
T {det} 760 480 0 0 0.2 0.2 {}

N 1020 410 1020 440 {}
N 1020 500 1020 530 {}
N 1020 500 1120 500 {}
N 1120 500 1120 530 {}
N 1120 500 1200 500 {}
N 1200 500 1200 560 {}
N 1200 560 1220 560 {}
N 940 470 940 500 {}
N 940 470 980 470 {}
N 940 500 940 560 {}
N 940 560 980 560 {}
N 960 320 960 380 {}
N 960 380 980 380 {}
N 1060 320 1060 560 {}
N 1060 560 1080 560 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 380 0 0 {name=MK3b L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 350 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 380 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 470 0 0 {name=MK3a L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 560 0 0 {name=MK3d L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 560 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 590 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 560 0 0 {name=MK3e L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 560 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 590 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 560 0 0 {name=MK4 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 530 0 1 {name=l63 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1260 560 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 590 0 1 {name=l65 sig_type=std_logic lab=vss}
T {kick NOR} 1080 290 0 0 0.2 0.2 {}
T {slews the folding-source
gates, about 100 uA} 1220 620 0 0 0.2 0.2 {}
T {kick} 1140 480 0 0 0.2 0.2 {}

T {detector delay and CMFB hold} 60 860 0 0 0.25 0.25 {}
N 940 560 940 760 {}
N 40 760 940 760 {}
N 40 760 40 1000 {}
N 40 1000 80 1000 {}
N 80 940 80 1000 {}
N 80 1000 80 1060 {}
N 120 970 120 1000 {}
N 120 1000 120 1030 {}
N 120 1000 200 1000 {}
N 200 1060 200 1100 {}
N 200 1100 320 1100 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 940 0 0 {name=MDL1p L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 910 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 940 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 1060 0 0 {name=MDL1n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1060 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1090 0 1 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1030 0 0 {name=RD W=0.35 L=33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 180 1030 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1130 0 0 {name=CD W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 1160 0 0 {name=l71 sig_type=std_logic lab=vss}
T {buffer keeps
the RC off det} -40 1120 0 0 0.2 0.2 {}
T {about 30 kOhm and 0.8 pF,
25 ns for cmref to settle} 160 1200 0 0 0.2 0.2 {}

N 360 1070 360 1100 {}
N 360 1100 360 1130 {}
N 320 1040 320 1100 {}
N 320 1100 320 1160 {}
N 360 1100 440 1100 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1040 0 0 {name=MDL2p L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1010 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 1040 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 1160 0 0 {name=MDL2n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1160 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1190 0 1 {name=l75 sig_type=std_logic lab=vss}
T {detd} 380 1080 0 0 0.2 0.2 {}

N 440 1100 460 1100 {}
N 460 1100 460 1250 {}
N 460 1250 500 1250 {}
N 460 980 460 1100 {}
N 460 980 600 980 {}
N 600 980 600 1040 {}
N 600 1040 620 1040 {}
N 540 1070 540 1100 {}
N 660 1070 660 1100 {}
N 540 1100 660 1100 {}
N 540 1100 540 1130 {}
N 540 1190 540 1220 {}
N 660 1100 720 1100 {}
N 720 1100 760 1100 {}
N 720 1100 720 1320 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1040 0 0 {name=LI4p L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1040 0 0 {name=l76 sig_type=std_logic lab=run}
C {lab_pin.sym} 540 1010 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1040 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 1040 0 0 {name=LI4q L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1010 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1040 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1160 0 0 {name=LI4n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1160 0 0 {name=l81 sig_type=std_logic lab=run}
C {lab_pin.sym} 540 1160 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 1250 0 0 {name=LI4m L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1250 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1280 0 1 {name=l84 sig_type=std_logic lab=vss}
C {opin.sym} 720 1320 0 0 {name=p14 lab=hold}

N 800 1070 800 1100 {}
N 800 1100 800 1130 {}
N 760 1040 760 1100 {}
N 760 1100 760 1160 {}
N 800 1100 860 1100 {}
N 860 1100 900 1100 {}
N 860 1100 860 1320 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1040 0 0 {name=LI5p L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1010 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 1040 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 1160 0 0 {name=LI5n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1160 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1190 0 1 {name=l88 sig_type=std_logic lab=vss}
C {opin.sym} 860 1320 0 0 {name=p15 lab=holdb}

N 900 950 900 1100 {}
N 900 950 940 950 {}
N 900 1100 900 1240 {}
N 900 1240 1020 1240 {}
N 1020 1160 1020 1240 {}
N 1020 1160 1040 1160 {}
N 980 980 980 1010 {}
N 980 1070 980 1100 {}
N 980 1100 980 1130 {}
N 980 1100 1080 1100 {}
N 1080 1100 1080 1130 {}
N 940 1040 940 1100 {}
N 940 1100 940 1160 {}
N 940 1160 940 1400 {}
N -40 1400 940 1400 {}
N -40 500 -40 1400 {}
N 1080 1100 1160 1100 {}
N 1160 1100 1200 1100 {}
N 1160 1100 1160 1320 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 950 0 0 {name=LN3pb L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 920 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 950 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 1040 0 0 {name=LN3pa L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1040 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 1160 0 0 {name=LN3na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1160 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1190 0 1 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1160 0 0 {name=LN3nb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1160 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 1190 0 1 {name=l95 sig_type=std_logic lab=vss}
C {opin.sym} 1160 1320 0 0 {name=p16 lab=hact}
T {hold booster runs while
idle is low and hold is high} 900 1420 0 0 0.2 0.2 {}

N 1240 1070 1240 1100 {}
N 1240 1100 1240 1130 {}
N 1200 1040 1200 1100 {}
N 1200 1100 1200 1160 {}
N 1240 1100 1320 1100 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1040 0 0 {name=LI6p L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1010 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 1040 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1160 0 0 {name=LI6n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1160 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 1190 0 1 {name=l99 sig_type=std_logic lab=vss}
C {opin.sym} 1320 1100 0 0 {name=p17 lab=hactb}
