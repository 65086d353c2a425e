v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* mdac_latch.sch   decision latch of one MDAC DAC unit
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {mdac_latch} 40 -320 0 0 0.4 0.4 {}
T {Transparent while lat is high, holds the flash decision while it is low} 40 -270 0 0 0.2 0.2 {}
N 60 30 120 30 {}
N 120 30 220 30 {}
N 120 -30 220 -30 {}
N 220 -30 320 -30 {}
N 320 -30 320 0 {}
N 320 0 320 270 {}
N 320 0 380 0 {}
N 360 -200 560 -200 {}
N 360 200 560 200 {}
N 420 -200 420 -130 {}
N 420 130 420 200 {}
N 420 -100 420 0 {}
N 420 0 420 100 {}
N 380 -130 380 0 {}
N 380 0 380 130 {}
N 540 -200 540 -130 {}
N 540 130 540 200 {}
N 540 -100 540 0 {}
N 540 0 540 100 {}
N 500 -130 500 0 {}
N 500 0 500 130 {}
N 420 0 460 0 {}
N 460 0 500 0 {}
N 460 0 460 -60 {}
N 460 -60 700 -60 {}
N 540 0 640 0 {}
N 640 0 700 0 {}
N 640 0 640 330 {}
N 320 270 420 270 {}
N 420 270 540 270 {}
N 420 330 540 330 {}
N 540 330 640 330 {}
C {ipin.sym} 60 30 0 0 {name=p1 lab=c}
C {ipin.sym} 80 0 0 0 {name=p2 lab=lat}
C {ipin.sym} 380 300 0 0 {name=p3 lab=lat_n}
C {iopin.sym} 360 -200 0 1 {name=p4 lab=vdd}
C {iopin.sym} 360 200 0 1 {name=p5 lab=vss}
C {opin.sym} 700 0 0 0 {name=p6 lab=q}
C {opin.sym} 700 -60 0 0 {name=p7 lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=Mtn L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 0 0 1 {name=l1 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 2 0 {name=Mtp L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 260 0 0 1 {name=l3 lab=lat_n}
T {input gate, minimum width,
L=0.25 against off leakage} 80 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -130 0 0 {name=Mipa L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 130 0 0 {name=Mina L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 -130 0 0 {name=Mipb L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 130 0 0 {name=Minb L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {latch inverters, pfet twice the nfet,
L=0.25 against off leakage} 580 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=Mfn L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 300 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 300 2 0 {name=Mfp L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 300 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 580 300 0 1 {name=l6 lab=lat}
T {feedback gate, closes the loop while lat is low,
minimum width} 400 360 0 0 0.15 0.15 {}
