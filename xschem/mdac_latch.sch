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
T {mdac_latch} 40 -380 0 0 0.4 0.4 {}
T {Transparent while lat is high, holds the flash decision while it is low} 40 -330 0 0 0.2 0.2 {}
N -20 30 40 30 {}
N 40 30 280 30 {}
N 40 -30 280 -30 {}
N 280 -30 400 -30 {}
N 400 -30 400 0 {}
N 400 0 400 270 {}
N 400 0 460 0 {}
N 440 -200 700 -200 {}
N 440 200 700 200 {}
N 500 -200 500 -130 {}
N 500 130 500 200 {}
N 500 -100 500 0 {}
N 500 0 500 100 {}
N 460 -130 460 0 {}
N 460 0 460 130 {}
N 660 -200 660 -130 {}
N 660 130 660 200 {}
N 660 -100 660 0 {}
N 660 0 660 100 {}
N 620 -130 620 0 {}
N 620 0 620 130 {}
N 500 0 560 0 {}
N 560 0 620 0 {}
N 560 0 560 -60 {}
N 560 -60 860 -60 {}
N 660 0 800 0 {}
N 800 0 860 0 {}
N 800 0 800 330 {}
N 400 270 500 270 {}
N 500 270 680 270 {}
N 500 330 680 330 {}
N 680 330 800 330 {}
C {ipin.sym} -20 30 0 0 {name=p1 lab=c}
C {ipin.sym} 0 0 0 0 {name=p2 lab=lat}
C {ipin.sym} 460 300 0 0 {name=p3 lab=lat_n}
C {iopin.sym} 440 -200 0 1 {name=p4 lab=vdd}
C {iopin.sym} 440 200 0 1 {name=p5 lab=vss}
C {opin.sym} 860 0 0 0 {name=p6 lab=q}
C {opin.sym} 860 -60 0 0 {name=p7 lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 20 0 0 0 {name=Mtn L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 0 0 1 {name=l1 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 2 0 {name=Mtp L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l3 lab=lat_n}
T {input gate, minimum width,
L=0.25 against off leakage} 0 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -130 0 0 {name=Mipa L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 130 0 0 {name=Mina L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 -130 0 0 {name=Mipb L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 130 0 0 {name=Minb L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {latch inverters, pfet twice the nfet,
L=0.25 against off leakage} 440 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 300 0 0 {name=Mfn L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 300 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 2 0 {name=Mfp L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 300 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 720 300 0 1 {name=l6 lab=lat}
T {feedback gate, closes the loop while lat is low,
minimum width} 480 370 0 0 0.15 0.15 {}
