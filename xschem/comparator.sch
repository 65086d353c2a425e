v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* comparator.sch   clocked flash comparator with a NOR output latch
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {comparator} 200 -760 0 0 0.5 0.5 {}
T {Decides the sign of (inp - inn) - (refp - refn) on the rising edge of clk and holds it in the NOR latch while clk is low.
Each input reaches its gate through a track switch that opens when trk falls, before clk rises, so the charge that the
decision draws comes from the gate capacitors and never kicks the S&H output, the MDAC output or the ladder.} 200 -700 0 0 0.2 0.2 {}
T {wire load estimates} 200 520 0 0 0.25 0.25 {}
N 320 -420 1080 -420 {}
N 320 -420 320 -360 {}
N 560 -420 560 -360 {}
N 840 -420 840 -360 {}
N 1080 -420 1080 -360 {}
N 560 -330 560 -280 {}
N 560 -280 560 -270 {}
N 840 -330 840 -280 {}
N 840 -280 840 -270 {}
N 600 -360 600 -320 {}
N 600 -320 600 -240 {}
N 800 -400 800 -360 {}
N 800 -360 800 -320 {}
N 800 -320 800 -240 {}
N 560 -280 800 -320 {}
N 840 -280 600 -320 {}
N 320 -330 320 -280 {}
N 320 -280 560 -280 {}
N 1080 -330 1080 -280 {}
N 840 -280 1080 -280 {}
N 1080 -280 1380 -280 {}
N 800 -400 1340 -400 {}
N 1340 -400 1340 70 {}
N 1340 70 1380 70 {}
N 560 -210 560 -120 {}
N 400 -120 560 -120 {}
N 560 -120 600 -120 {}
N 400 -120 400 -90 {}
N 600 -120 600 -90 {}
N 260 -120 400 -120 {}
N 840 -210 840 -120 {}
N 800 -120 840 -120 {}
N 840 -120 1000 -120 {}
N 800 -120 800 -90 {}
N 1000 -120 1000 -90 {}
N 1000 -120 1140 -120 {}
N 260 -180 260 -150 {}
N 1140 -180 1140 -150 {}
N 400 -30 400 0 {}
N 600 -30 600 0 {}
N 800 -30 800 0 {}
N 1000 -30 1000 0 {}
N 400 0 600 0 {}
N 600 0 700 0 {}
N 700 0 800 0 {}
N 800 0 1000 0 {}
N 700 0 700 370 {}
N 700 400 700 460 {}
N 60 -60 100 -60 {}
N 220 -60 360 -60 {}
N 60 -140 160 -140 {}
N 160 -140 160 -100 {}
N 640 -60 640 260 {}
N 640 260 640 360 {}
N 620 360 640 360 {}
N 460 360 500 360 {}
N 760 -60 760 260 {}
N 760 260 760 360 {}
N 760 360 820 360 {}
N 940 360 980 360 {}
N 1040 -60 1170 -60 {}
N 1290 -60 1310 -60 {}
N 1420 -520 1420 -450 {}
N 1420 -230 1420 -160 {}
N 1380 -450 1380 -280 {}
N 1380 -280 1380 -230 {}
N 1420 -420 1420 -350 {}
N 1420 -350 1420 -260 {}
N 1420 -350 1560 -350 {}
N 1560 -350 1580 -350 {}
N 1560 -350 1560 -180 {}
N 1560 -180 1680 -180 {}
N 1680 -180 1680 -230 {}
N 1420 -100 1420 -30 {}
N 1420 190 1420 260 {}
N 1380 -30 1380 70 {}
N 1380 70 1380 190 {}
N 1420 0 1420 70 {}
N 1420 70 1420 160 {}
N 1420 70 1560 70 {}
N 1560 70 1580 70 {}
N 1560 70 1560 240 {}
N 1560 240 1680 240 {}
N 1680 240 1680 190 {}
N 1620 -520 1620 -450 {}
N 1620 -420 1620 -380 {}
N 1620 -320 1620 -290 {}
N 1620 -290 1620 -260 {}
N 1620 -290 1720 -290 {}
N 1720 -290 1720 -260 {}
N 1620 -230 1620 -160 {}
N 1720 -230 1720 -160 {}
N 1620 -160 1720 -160 {}
N 1540 -450 1580 -450 {}
N 1540 -450 1540 -230 {}
N 1540 -230 1580 -230 {}
N 1620 -100 1620 -30 {}
N 1620 0 1620 40 {}
N 1620 100 1620 130 {}
N 1620 130 1620 160 {}
N 1620 130 1720 130 {}
N 1720 130 1720 160 {}
N 1620 190 1620 260 {}
N 1720 190 1720 260 {}
N 1620 260 1720 260 {}
N 1540 -30 1580 -30 {}
N 1540 -30 1540 190 {}
N 1540 190 1580 190 {}
N 1720 -290 1820 -290 {}
N 1820 -290 1920 -290 {}
N 1820 -290 1820 -130 {}
N 1820 -130 1540 -130 {}
N 1540 -130 1540 -30 {}
N 1720 130 1860 130 {}
N 1860 130 1920 130 {}
N 1860 130 1860 -560 {}
N 1860 -560 1540 -560 {}
N 1540 -560 1540 -450 {}
C {iopin.sym} 320 -420 0 1 {name=p1 lab=vdd}
C {iopin.sym} 700 460 0 0 {name=p2 lab=vss}
C {ipin.sym} 60 -60 0 0 {name=p3 lab=inp}
C {ipin.sym} 1310 -60 0 1 {name=p4 lab=inn}
C {ipin.sym} 980 360 0 1 {name=p5 lab=refp}
C {ipin.sym} 460 360 0 0 {name=p6 lab=refn}
C {ipin.sym} 660 400 0 0 {name=p7 lab=clk}
C {opin.sym} 1920 -290 0 0 {name=p8 lab=out}
C {opin.sym} 1920 130 0 0 {name=p9 lab=outb}
C {sky130_fd_pr/nfet_01v8.sym} 680 400 0 0 {name=MT L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail, pulls down within the clock edge,
off leakage 1 nA at ff_hot} 760 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 -60 0 0 {name=M1 L=1 W=6 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -60 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -60 0 1 {name=M2 L=1 W=6 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -60 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 -60 0 0 {name=M3 L=1 W=6 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -60 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 -60 0 1 {name=M4 L=1 W=6 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -60 0 0 {name=l10 lab=vss}
T {signal pair (outer) sized for the 12 mV 3-sigma offset,
reference pair (inner) the same so every threshold is exact} 300 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 -240 0 1 {name=M5 L=0.3 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 -240 0 0 {name=l1 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 -240 0 0 {name=M6 L=0.3 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -240 0 1 {name=l2 lab=vss}
T {latch nfets,
L for matching} 640 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 -360 0 1 {name=M7 L=0.3 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 820 -360 0 0 {name=M8 L=0.3 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {latch pfets,
L for matching} 640 -480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -360 0 0 {name=M9 L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -360 0 0 {name=l3 lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -360 0 1 {name=M10 L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -360 0 1 {name=l4 lab=clk}
T {output reset,
L=0.25 for leakage} 220 -480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -150 0 0 {name=M11 L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -180 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 220 -150 0 0 {name=l6 lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -150 0 1 {name=M12 L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -180 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 1180 -150 0 1 {name=l8 lab=clk}
T {reset of the pair drains,
L=0.25 for leakage} 60 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -30 0 0 {name=B1 L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -100 0 1 {name=l27 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 190 0 0 {name=B2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 260 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -450 0 0 {name=B3 L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -520 0 1 {name=l25 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -230 0 0 {name=B4 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -160 0 1 {name=l26 lab=vss}
T {set and reset buffers,
pfet L=0.25 for leakage} 1360 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -450 0 0 {name=N1 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -520 0 1 {name=l29 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -350 0 0 {name=N2 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -350 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -230 0 0 {name=N3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -230 0 0 {name=N4 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -160 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -30 0 0 {name=N5 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -100 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 70 0 0 {name=N6 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l33 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 190 0 0 {name=N7 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 190 0 0 {name=N8 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 260 0 1 {name=l34 lab=vss}
T {NOR latch,
pfet L=0.25 for leakage} 1600 300 0 0 0.15 0.15 {}
C {capa.sym} 300 590 0 0 {name=Cw_inp m=1 value=5f device="wire load estimate"}
C {lab_pin.sym} 300 560 0 0 {name=l35 lab=inp}
C {lab_pin.sym} 300 620 0 0 {name=l36 lab=vss}
C {capa.sym} 400 590 0 0 {name=Cw_inn m=1 value=5f device="wire load estimate"}
C {lab_pin.sym} 400 560 0 0 {name=l37 lab=inn}
C {lab_pin.sym} 400 620 0 0 {name=l38 lab=vss}
C {capa.sym} 500 590 0 0 {name=Cw_refp m=1 value=8f device="wire load estimate"}
C {lab_pin.sym} 500 560 0 0 {name=l39 lab=refp}
C {lab_pin.sym} 500 620 0 0 {name=l40 lab=vss}
C {capa.sym} 600 590 0 0 {name=Cw_refn m=1 value=8f device="wire load estimate"}
C {lab_pin.sym} 600 560 0 0 {name=l41 lab=refn}
C {lab_pin.sym} 600 620 0 0 {name=l42 lab=vss}
C {capa.sym} 700 590 0 0 {name=Cw_clk m=1 value=4f device="wire load estimate"}
C {lab_pin.sym} 700 560 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 700 620 0 0 {name=l44 lab=vss}
C {capa.sym} 800 590 0 0 {name=Cw_out m=1 value=6f device="wire load estimate"}
C {lab_pin.sym} 800 560 0 0 {name=l45 lab=out}
C {lab_pin.sym} 800 620 0 0 {name=l46 lab=vss}
C {capa.sym} 900 590 0 0 {name=Cw_outb m=1 value=6f device="wire load estimate"}
C {lab_pin.sym} 900 560 0 0 {name=l47 lab=outb}
C {lab_pin.sym} 900 620 0 0 {name=l48 lab=vss}
C {comparator_track.sym} 160 -60 0 0 {name=xtrack_inp}
C {lab_pin.sym} 160 -20 0 0 {name=l49 lab=vss}
C {comparator_track.sym} 1230 -60 0 1 {name=xtrack_inn}
C {lab_pin.sym} 1230 -100 0 0 {name=l50 lab=trk}
C {lab_pin.sym} 1230 -20 0 0 {name=l51 lab=vss}
C {comparator_track.sym} 560 360 0 0 {name=xtrack_refn}
C {lab_pin.sym} 560 320 0 0 {name=l52 lab=trk}
C {lab_pin.sym} 560 400 0 0 {name=l53 lab=vss}
C {comparator_track.sym} 880 360 0 1 {name=xtrack_refp}
C {lab_pin.sym} 880 320 0 0 {name=l54 lab=trk}
C {lab_pin.sym} 880 400 0 0 {name=l55 lab=vss}
T {track switches and gate capacitors, one for each input,
all alike so that both pairs take the same kick} 60 -200 0 0 0.15 0.15 {}
C {capa.sym} 1000 590 0 0 {name=Cw_trk m=1 value=4f device="wire load estimate"}
C {lab_pin.sym} 1000 560 0 0 {name=l56 lab=trk}
C {lab_pin.sym} 1000 620 0 0 {name=l57 lab=vss}
C {ipin.sym} 60 -140 0 0 {name=p10 lab=trk}
C {lab_wire.sym} 300 -60 0 0 {name=l58 lab=gate_inp}
C {lab_wire.sym} 1110 -60 0 0 {name=l59 lab=gate_inn}
C {lab_wire.sym} 630 360 0 0 {name=l60 lab=gate_refn}
C {lab_wire.sym} 800 360 0 0 {name=l61 lab=gate_refp}
