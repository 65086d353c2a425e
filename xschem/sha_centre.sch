v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* sha_centre.sch   shared sampling switches and OTA input reset
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {sha_centre} 40 -320 0 0 0.4 0.4 {}
T {Both channels sample through the one switch pair on the centre line, so their sampling
instants share the edge of ps_bst. The reset gate shorts the OTA inputs in the gap between holds.
Its nfet half has a boosted gate, and the pfet half on gap_b helps at the fast corners.} 40 -270 0 0 0.2 0.2 {}
T {shared full-rate switch,
sets every sampling instant} 300 110 0 0 0.15 0.15 {}
T {OTA input reset between holds, gate
boosted to about vsum + vdd, so it
conducts at a 0.9 V common mode} 460 140 0 0 0.15 0.15 {}
T {pfet half of the gate} 780 50 0 0 0.15 0.15 {}
N 40 -100 220 -100 {}
N 220 -100 220 0 {}
N 200 0 220 0 {}
N 220 0 240 0 {}
N 160 -30 160 -60 {}
N 160 -60 40 -60 {}
N 280 -30 280 -60 {}
N 280 -60 400 -60 {}
N 160 30 160 60 {}
N 280 30 280 60 {}
N 160 60 220 60 {}
N 220 60 280 60 {}
N 220 60 220 100 {}
N 540 -30 540 -60 {}
N 740 -30 740 -60 {}
N 540 -60 640 -60 {}
N 640 -60 740 -60 {}
N 640 -60 640 -100 {}
N 540 30 540 60 {}
N 740 30 740 60 {}
N 540 60 640 60 {}
N 640 60 740 60 {}
N 640 60 640 100 {}
N 460 0 500 0 {}
N 780 0 820 0 {}
C {iopin.sym} 40 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 -170 0 1 {name=p2 lab=vss}
C {iopin.sym} 40 -60 0 1 {name=p3 lab=bus_p}
C {iopin.sym} 400 -60 0 0 {name=p4 lab=bus_n}
C {ipin.sym} 40 -100 0 0 {name=p5 lab=ps_bst}
C {iopin.sym} 220 100 0 1 {name=p6 lab=vsum}
C {ipin.sym} 460 0 0 0 {name=p7 lab=gap_bst}
C {ipin.sym} 820 0 0 1 {name=p8 lab=gap_b}
C {iopin.sym} 640 -100 0 0 {name=p9 lab=inp}
C {iopin.sym} 640 100 0 0 {name=p10 lab=inn}
C {sky130_fd_pr/nfet_01v8.sym} 180 0 0 1 {name=Msh_p L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 0 0 0 {name=l1 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=Msh_n L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=Mrn L=0.15 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 0 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 760 0 2 0 {name=Mrp L=0.15 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 0 0 0 {name=l4 lab=vdd}
