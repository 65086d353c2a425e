v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* comparator_track.sch   track switch and gate capacitor of one input
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {comparator_track} 80 -300 0 0 0.4 0.4 {}
T {vin reaches the comparator gate while trk is high. trk falls before the comparator clock rises,
so the charge that the input device draws at the decision comes from the gate capacitor alone.} 80 -250 0 0 0.2 0.2 {}
T {track switch, 1 um: settles the gate
within a few ns at ss_cold; its charge
moves all four gates alike, 6 to 11 mV} 280 -80 0 0 0.15 0.15 {}
T {about 54 fF, near twice the gate
of the input device, so the gate
keeps most of its drive at the decision} 400 90 0 0 0.15 0.15 {}
N 100 -60 220 -60 {}
N 220 -60 220 -30 {}
N 100 0 180 0 {}
N 220 30 220 40 {}
N 220 40 340 40 {}
N 340 40 340 50 {}
N 340 40 460 40 {}
N 340 110 340 130 {}
C {iopin.sym} 100 -120 0 1 {name=p1 lab=vss}
C {ipin.sym} 100 -60 0 0 {name=p2 lab=vin}
C {ipin.sym} 100 0 0 0 {name=p3 lab=trk}
C {iopin.sym} 460 40 0 0 {name=p4 lab=gate}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Mt L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 0 0 1 {name=l1 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 80 0 0 {name=Cg W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 340 130 0 0 {name=l2 lab=vss}
