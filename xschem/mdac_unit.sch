v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* mdac_unit.sch   one DAC unit, both halves, with its switches
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {mdac_unit} 100 -200 0 0 0.4 0.4 {}
T {While amp is high the latched decision drives d_p to one reference and d_n to the other} 100 -150 0 0 0.2 0.2 {}
T {p half} 100 -40 0 0 0.25 0.25 {}
T {n half} 100 420 0 0 0.25 0.25 {}
N 200 0 500 0 {}
N 200 340 500 340 {}
N 220 0 220 70 {}
N 320 0 320 70 {}
N 220 100 320 100 {}
N 220 100 220 140 {}
N 220 200 220 240 {}
N 220 270 220 340 {}
N 180 70 180 170 {}
N 100 270 140 270 {}
N 140 270 180 270 {}
N 140 270 140 230 {}
N 140 230 280 230 {}
N 280 230 280 70 {}
N 320 100 400 100 {}
N 400 100 440 100 {}
N 480 0 480 70 {}
N 480 270 480 340 {}
N 480 100 480 170 {}
N 480 170 480 240 {}
N 440 70 440 100 {}
N 440 100 440 270 {}
N 400 100 400 20 {}
N 400 20 600 20 {}
N 600 20 600 70 {}
N 600 70 640 70 {}
N 680 100 680 170 {}
N 680 170 680 240 {}
N 680 170 800 170 {}
N 800 170 880 170 {}
N 800 110 800 80 {}
N 880 230 880 260 {}
N 480 630 560 630 {}
N 560 630 560 270 {}
N 560 270 640 270 {}
N 480 170 520 170 {}
N 520 170 520 730 {}
N 520 730 640 730 {}
N 200 460 500 460 {}
N 200 800 500 800 {}
N 220 460 220 530 {}
N 320 460 320 530 {}
N 220 560 320 560 {}
N 220 560 220 600 {}
N 220 660 220 700 {}
N 220 730 220 800 {}
N 180 530 180 630 {}
N 100 730 140 730 {}
N 140 730 180 730 {}
N 140 730 140 690 {}
N 140 690 280 690 {}
N 280 690 280 530 {}
N 320 560 400 560 {}
N 400 560 440 560 {}
N 480 460 480 530 {}
N 480 730 480 800 {}
N 480 560 480 630 {}
N 480 630 480 700 {}
N 440 530 440 560 {}
N 440 560 440 730 {}
N 400 560 400 480 {}
N 400 480 600 480 {}
N 600 480 600 530 {}
N 600 530 640 530 {}
N 680 560 680 630 {}
N 680 630 680 700 {}
N 680 630 800 630 {}
N 800 630 880 630 {}
N 800 570 800 540 {}
N 880 690 880 720 {}
C {iopin.sym} 200 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 200 340 0 1 {name=p2 lab=vss}
C {ipin.sym} 180 70 0 0 {name=p3 lab=amp}
C {ipin.sym} 100 270 0 0 {name=p4 lab=q}
C {ipin.sym} 100 730 0 0 {name=p5 lab=qb}
C {iopin.sym} 680 40 0 0 {name=p6 lab=vrp}
C {iopin.sym} 680 300 0 0 {name=p7 lab=vrn}
C {iopin.sym} 800 80 0 0 {name=p8 lab=sump}
C {iopin.sym} 800 540 0 0 {name=p9 lab=sumn}
C {ipin.sym} 840 200 0 0 {name=p10 lab=bgp}
C {ipin.sym} 840 660 0 0 {name=p11 lab=bgn}
C {iopin.sym} 880 260 0 0 {name=p12 lab=shp}
C {iopin.sym} 880 720 0 0 {name=p13 lab=shn}
C {lab_pin.sym} 200 460 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 200 800 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 180 530 0 0 {name=l3 lab=amp}
C {sky130_fd_pr/pfet_01v8.sym} 200 70 0 0 {name=Mpax L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 70 0 0 {name=Mpbx L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 170 0 0 {name=Mnax L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 270 0 0 {name=Mnbx L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NAND, L=0.25 against off leakage,
series nfets twice the inverter width} 100 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 70 0 0 {name=Mipx L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 270 0 0 {name=Minx L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {inverter, pfet twice the nfet,
L=0.25 against off leakage} 380 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 70 0 0 {name=Mupp L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 70 0 1 {name=l5 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 270 0 0 {name=Mdnp L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 270 0 1 {name=l6 lab=vss}
T {to vrp, a pfet conducts at 1.15 V
to vrn, an nfet conducts at 0.65 V} 620 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 140 0 0 {name=Cdp W=3.4 L=3.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {25 fF half unit} 700 95 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 200 0 0 {name=Msp L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 200 0 1 {name=l7 lab=vss}
T {sampling switch, 1 um is ample
for a 25 fF unit} 820 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 530 0 0 {name=Mpay L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 530 0 0 {name=Mpby L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 630 0 0 {name=Mnay L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 730 0 0 {name=Mnby L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 460 530 0 0 {name=Mipy L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 730 0 0 {name=Miny L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 660 530 0 0 {name=Mupn L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 500 0 1 {name=l9 lab=vrp}
C {lab_pin.sym} 680 530 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 730 0 0 {name=Mdnn L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 730 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 680 760 0 1 {name=l12 lab=vrn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=Cdn W=3.4 L=3.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {25 fF half unit} 700 555 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 660 0 0 {name=Msn L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 660 0 1 {name=l13 lab=vss}
C {lab_wire.sym} 270 100 0 0 {name=l14 lab=x}
C {lab_wire.sym} 510 170 0 0 {name=l15 lab=x_n}
C {lab_wire.sym} 740 170 0 0 {name=l16 lab=d_p}
C {lab_wire.sym} 270 560 0 0 {name=l17 lab=y}
C {lab_wire.sym} 530 630 0 0 {name=l18 lab=y_n}
C {lab_wire.sym} 740 630 0 0 {name=l19 lab=d_n}
