v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* sha_ota_core.sch   S&H folded-cascode core, bias and replica
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {sha_ota_core} 0 -560 0 0 0.4 0.4 {}
T {ib (10 uA) sets the tail and, through MB1 and MB3, the two pfet bias diodes, and MB5 feeds the
nfet cascode diode. The replica is a half circuit at one third of the current, and its output cmref
is the level the CMFB refers to. The sinks MSn and MSp take the folded current under control of cmg.} 0 -520 0 0 0.2 0.2 {}
T {bias mirrors} 60 -260 0 0 0.25 0.25 {}
T {replica half circuit} 880 -440 0 0 0.25 0.25 {}
T {folded cascode} 1480 -440 0 0 0.25 0.25 {}

C {iopin.sym} 0 -420 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 -390 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} 0 -330 0 0 {name=p4 lab=inn}
C {ipin.sym} 0 -300 0 0 {name=p5 lab=cmg}

N 0 20 80 20 {}
N 80 20 80 50 {}
N 80 20 140 20 {}
N 140 20 140 80 {}
N 140 80 120 80 {}
N 140 80 240 80 {}
C {ipin.sym} 0 20 0 0 {name=p6 lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} 100 80 0 1 {name=MB0 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 80 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 110 0 0 {name=l2 sig_type=std_logic lab=vss}
T {input diode,
unit of every nfet
mirror} 20 130 0 0 0.2 0.2 {}

N 280 -50 280 -20 {}
N 280 -20 280 50 {}
N 240 -80 220 -80 {}
N 220 -80 220 -20 {}
N 220 -20 280 -20 {}
N 280 -20 340 -20 {}
C {opin.sym} 340 -20 0 0 {name=p7 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 260 -80 0 0 {name=MB2 L=4 W=21.333 nf=1 mult=1 ad=6.187 as=6.187 pd=43.25 ps=43.25 nrd=0.01359 nrs=0.01359 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -110 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -80 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 80 0 0 {name=MB1 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 110 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 80 0 1 {name=l6 sig_type=std_logic lab=vss}
T {top diode, one unit
of the folding sources} 300 -170 0 0 0.2 0.2 {}
T {10 uA} 300 130 0 0 0.2 0.2 {}

N 520 -50 520 -20 {}
N 520 -20 520 50 {}
N 480 -80 460 -80 {}
N 460 -80 460 -20 {}
N 460 -20 520 -20 {}
N 520 -20 580 -20 {}
C {opin.sym} 580 -20 0 0 {name=p8 lab=vbpc}
C {sky130_fd_pr/pfet_01v8.sym} 500 -80 0 0 {name=MB4 L=1 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -110 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -80 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 80 0 0 {name=MB3 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 80 0 0 {name=l9 sig_type=std_logic lab=ib}
C {lab_pin.sym} 520 110 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 80 0 1 {name=l11 sig_type=std_logic lab=vss}
T {long diode, about 0.25 V
across the folding sources} 540 -170 0 0 0.2 0.2 {}
T {10 uA} 540 130 0 0 0.2 0.2 {}

N 760 -50 760 20 {}
N 760 20 760 50 {}
N 720 80 700 80 {}
N 700 80 700 20 {}
N 700 20 760 20 {}
N 760 20 820 20 {}
C {opin.sym} 820 20 0 0 {name=p9 lab=vbnc}
C {sky130_fd_pr/pfet_01v8.sym} 740 -80 0 0 {name=MB5 L=4 W=21.333 nf=1 mult=1 ad=6.187 as=6.187 pd=43.25 ps=43.25 nrd=0.01359 nrs=0.01359 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -80 0 0 {name=l12 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 760 -110 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 -80 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 740 80 0 0 {name=MB6 L=1.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 110 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 80 0 1 {name=l16 sig_type=std_logic lab=vss}
T {10 uA} 780 -170 0 0 0.2 0.2 {}
T {long diode, about
0.3 V across the sinks} 780 130 0 0 0.2 0.2 {}

N 980 -290 980 -250 {lab=repfold}
N 980 -250 980 -210 {}
N 980 -250 1140 -250 {}
N 1140 -250 1140 50 {}
N 980 -150 980 -110 {}
N 980 -110 980 -70 {}
N 980 -10 980 50 {lab=repsink}
N 940 80 900 80 {}
N 900 80 900 -110 {}
N 900 -110 980 -110 {}
N 900 -110 860 -110 {}
N 1140 110 1140 170 {lab=reptail}
C {opin.sym} 860 -110 0 1 {name=p10 lab=cmref}
C {sky130_fd_pr/pfet_01v8.sym} 960 -320 0 0 {name=MR1 L=4 W=42.667 nf=2 mult=1 ad=6.187 as=12.37 pd=43.25 ps=86.49 nrd=0.006797 nrs=0.006797 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -320 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 980 -350 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -320 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 -180 0 0 {name=MR3 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -180 0 0 {name=l20 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 980 -180 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 -40 0 0 {name=MR4 L=0.5 W=2.667 nf=1 mult=1 ad=0.7734 as=0.7734 pd=5.914 ps=5.914 nrd=0.1087 nrs=0.1087 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -40 0 0 {name=l22 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 980 -40 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 80 0 0 {name=MR5 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 110 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 80 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 80 0 0 {name=MR6 L=1.2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 80 0 0 {name=l26 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1140 80 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 200 0 0 {name=MR2 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 200 0 0 {name=l28 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1140 230 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 200 0 1 {name=l30 sig_type=std_logic lab=vss}
T {two units of the folding source} 1000 -390 0 0 0.2 0.2 {}
T {scaled folding cascode} 1000 -210 0 0 0.2 0.2 {}
T {scaled nfet cascode} 1000 -70 0 0 0.2 0.2 {}
T {scaled sink,
diode at cmref} 900 140 0 0 0.2 0.2 {}
T {stands in for one input
device, gate at vbnc
near vsum} 1160 20 0 0 0.2 0.2 {}
T {one tail unit} 1160 220 0 0 0.2 0.2 {}

N 1420 -380 1820 -380 {}
N 1420 -380 1420 -350 {}
N 1820 -380 1820 -350 {}
N 1420 -290 1420 -250 {lab=foldn}
N 1420 -250 1420 -210 {}
N 1820 -290 1820 -250 {lab=foldp}
N 1820 -250 1820 -210 {}
N 1420 -150 1420 -110 {}
N 1420 -110 1420 -70 {}
N 1820 -150 1820 -110 {}
N 1820 -110 1820 -70 {}
N 1420 -10 1420 50 {lab=sinkn}
N 1820 -10 1820 50 {lab=sinkp}
N 1420 -110 1340 -110 {}
N 1820 -110 1900 -110 {}
N 1420 -250 1560 -250 {}
N 1560 -250 1560 50 {}
N 1820 -250 1680 -250 {}
N 1680 -250 1680 50 {}
N 1560 110 1560 140 {}
N 1560 140 1620 140 {}
N 1620 140 1680 140 {}
N 1680 140 1680 110 {}
N 1620 140 1620 170 {lab=tail}
C {lab_pin.sym} 1620 -380 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {opin.sym} 1340 -110 0 1 {name=p11 lab=outn}
C {opin.sym} 1900 -110 0 0 {name=p12 lab=outp}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -320 0 0 {name=MPn L=4 W=128 nf=6 mult=1 ad=18.56 as=24.75 pd=129.7 ps=173 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -320 0 0 {name=l32 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1420 -320 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -320 0 1 {name=MPp L=4 W=128 nf=6 mult=1 ad=18.56 as=24.75 pd=129.7 ps=173 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 -320 0 1 {name=l34 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1820 -320 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -180 0 0 {name=MCn L=0.5 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -180 0 0 {name=l36 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1420 -180 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -180 0 1 {name=MCp L=0.5 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 -180 0 1 {name=l38 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1820 -180 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -40 0 0 {name=MNn L=0.5 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -40 0 0 {name=l40 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1420 -40 0 1 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -40 0 1 {name=MNp L=0.5 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 -40 0 1 {name=l42 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1820 -40 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 80 0 0 {name=MSn L=2 W=12 nf=3 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0.02417 nrs=0.02417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 80 0 0 {name=l44 sig_type=std_logic lab=cmg}
C {lab_pin.sym} 1420 110 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 80 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1840 80 0 1 {name=MSp L=2 W=12 nf=3 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0.02417 nrs=0.02417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 80 0 1 {name=l47 sig_type=std_logic lab=cmg}
C {lab_pin.sym} 1820 110 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 80 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1540 80 0 0 {name=M1 L=1.2 W=60 nf=10 mult=1 ad=8.7 as=10.44 pd=62.9 ps=75.48 nrd=0.004833 nrs=0.004833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 80 0 0 {name=l50 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1560 80 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 80 0 1 {name=M2 L=1.2 W=60 nf=10 mult=1 ad=8.7 as=10.44 pd=62.9 ps=75.48 nrd=0.004833 nrs=0.004833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 80 0 1 {name=l52 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1680 80 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MT L=2 W=24 nf=6 mult=1 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l54 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1620 230 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l56 sig_type=std_logic lab=vss}
T {60 uA sources, L=4
and area for offset} 1200 -420 0 0 0.2 0.2 {}
T {low overdrive for
the 1.2 V swing} 1200 -230 0 0 0.2 0.2 {}
T {nfet cascodes} 1240 -20 0 0 0.2 0.2 {}
T {30 uA sinks under
CMFB control, 0.2 V
overdrive} 1200 130 0 0 0.2 0.2 {}
T {input pair, area for 1 mV
offset sigma, weak inversion
for gm} 1380 150 0 0 0.2 0.2 {}
T {60 uA tail,
0.2 V overdrive} 1660 200 0 0 0.2 0.2 {}
