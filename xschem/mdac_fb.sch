v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* mdac_fb.sch   feedback capacitor and summing-node switches, one half
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {mdac_fb} 100 -140 0 0 0.4 0.4 {}
T {Cf samples sh with the DAC units, then flips onto out while amp is high} 100 -90 0 0 0.2 0.2 {}
N 200 0 760 0 {}
N 760 0 940 0 {}
N 300 0 300 30 {}
N 520 0 520 30 {}
N 300 90 300 120 {}
N 520 90 520 120 {}
N 200 120 300 120 {}
N 300 120 480 120 {}
N 480 120 520 120 {}
N 200 120 200 150 {}
N 480 120 480 150 {}
N 200 210 200 240 {}
N 200 240 100 240 {}
N 480 210 480 260 {}
N 760 0 760 30 {}
N 940 0 940 30 {}
N 760 90 760 110 {}
N 940 90 940 110 {}
C {iopin.sym} 200 0 0 1 {name=p1 lab=sum}
C {ipin.sym} 100 240 0 0 {name=p2 lab=sh}
C {ipin.sym} 480 260 0 0 {name=p3 lab=out}
C {iopin.sym} 760 110 0 0 {name=p4 lab=vsum}
C {opin.sym} 940 110 0 0 {name=p5 lab=op}
C {ipin.sym} 160 180 0 0 {name=p6 lab=bgs}
C {ipin.sym} 440 180 0 0 {name=p7 lab=bgf}
C {ipin.sym} 720 60 0 0 {name=p8 lab=sum_bst}
C {ipin.sym} 900 60 0 0 {name=p9 lab=amp_bst}
C {iopin.sym} 480 180 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 60 0 0 {name=Cf0 W=3.4 L=3.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 60 0 0 {name=Cf1 W=3.4 L=3.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {Cf, two 25 fF units so every
ratio is made of one unit} 300 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 180 0 0 {name=Msamp L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 180 0 1 {name=l1 lab=vss}
T {sampling switch, 1 um
as for every unit} 220 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 180 0 0 {name=Mflip L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Cf to the output,
inside the loop} 500 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 60 0 0 {name=Mvsum L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 60 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 60 0 0 {name=Mamp L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 60 0 1 {name=l3 lab=vss}
T {summing node to vsum, opens first for
bottom-plate sampling, then to the OTA
input while amplifying, W=2 as each
carries the charge of all 16 units} 720 150 0 0 0.15 0.15 {}
