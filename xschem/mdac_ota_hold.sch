v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* mdac_ota_hold.sch   MDAC OTA output clamps, input precharge and CMFB resets
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {mdac_ota_hold} 0 -400 0 0 0.4 0.4 {}
T {While hold is high the outputs sit at vcm, the inputs at vsum and every CMFB capacitor plate is at its refresh level.
Once ib flows the boosted gth switches join them until hold ends, because at ss_cold the static
switches do not conduct at the CMFB bias level.} 0 -350 0 0 0.2 0.2 {}
C {iopin.sym} 0 -260 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 -230 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 -200 0 0 {name=p3 lab=hold}
C {ipin.sym} 0 -170 0 0 {name=p4 lab=holdb}
C {ipin.sym} 0 -140 0 0 {name=p5 lab=gth}

T {outputs to vcm} 100 -110 0 0 0.25 0.25 {}
N 0 -60 120 -60 {}
N 120 -60 240 -60 {}
N 240 -60 480 -60 {}
N 120 -60 120 -30 {}
N 240 -60 240 -30 {}
N 480 -60 480 -30 {}
N 0 60 120 60 {}
N 120 60 240 60 {}
N 240 60 480 60 {}
N 120 30 120 60 {}
N 240 30 240 60 {}
N 480 30 480 60 {}
C {iopin.sym} 0 -60 0 1 {name=p6 lab=outp}
C {ipin.sym} 0 60 0 0 {name=p7 lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=SHpn L=0.25 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l1 sig_type=std_logic lab=hold}
C {lab_pin.sym} 120 0 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 2 0 {name=SHpp L=0.25 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 1 {name=l3 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 240 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=SOp L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 0 0 0 {name=l5 sig_type=std_logic lab=gth}
C {lab_pin.sym} 480 0 0 1 {name=l6 sig_type=std_logic lab=vss}
T {transmission gate, vcm
takes the start-up current} 100 80 0 0 0.2 0.2 {}
T {holds against
the OTA} 440 80 0 0 0.2 0.2 {}

T {refresh caps to tap16} 740 -110 0 0 0.25 0.25 {}
N 640 -60 760 -60 {}
N 760 -60 880 -60 {}
N 880 -60 1120 -60 {}
N 760 -60 760 -30 {}
N 880 -60 880 -30 {}
N 1120 -60 1120 -30 {}
N 640 60 760 60 {}
N 760 60 880 60 {}
N 880 60 1120 60 {}
N 760 30 760 60 {}
N 880 30 880 60 {}
N 1120 30 1120 60 {}
C {iopin.sym} 640 -60 0 1 {name=p8 lab=refp}
C {ipin.sym} 640 60 0 0 {name=p9 lab=tap16}
C {sky130_fd_pr/nfet_01v8.sym} 740 0 0 0 {name=SRpn L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 0 0 0 {name=l7 sig_type=std_logic lab=hold}
C {lab_pin.sym} 760 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 2 0 {name=SRpp L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 0 0 1 {name=l9 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 880 0 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=SQp L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l11 sig_type=std_logic lab=gth}
C {lab_pin.sym} 1120 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {minimum size, slow
is fine before run} 740 80 0 0 0.2 0.2 {}
T {minimum size} 1080 80 0 0 0.2 0.2 {}

T {bottom plates and sense node to cmref} 1380 -110 0 0 0.25 0.25 {}
N 1280 -60 1400 -60 {}
N 1400 -60 1560 -60 {}
N 1400 -60 1400 -30 {}
N 1560 -60 1560 -30 {}
N 1280 60 1400 60 {}
N 1400 60 1560 60 {}
N 1560 60 1800 60 {}
N 1800 60 1960 60 {}
N 1400 30 1400 60 {}
N 1560 30 1560 60 {}
N 1800 30 1800 60 {}
N 1960 30 1960 60 {}
N 1800 -60 1960 -60 {}
N 1960 -60 2040 -60 {}
N 1800 -60 1800 -30 {}
N 1960 -60 1960 -30 {}
C {iopin.sym} 1280 -60 0 1 {name=p10 lab=refbp}
C {ipin.sym} 1280 60 0 0 {name=p11 lab=cmref}
C {iopin.sym} 2040 -60 0 0 {name=p12 lab=cms}
C {sky130_fd_pr/nfet_01v8.sym} 1380 0 0 0 {name=SEp L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 0 0 0 {name=l13 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1400 0 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1540 0 0 0 {name=SFp L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 0 0 0 {name=l15 sig_type=std_logic lab=gth}
C {lab_pin.sym} 1560 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1780 0 0 0 {name=SHs L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 0 0 0 {name=l17 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1800 0 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1940 0 0 0 {name=SG L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 0 0 0 {name=l19 sig_type=std_logic lab=gth}
C {lab_pin.sym} 1960 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {minimum size} 1360 80 0 0 0.2 0.2 {}
T {minimum size, for
its charge on release} 1780 80 0 0 0.2 0.2 {}

N 0 260 120 260 {}
N 120 260 240 260 {}
N 240 260 480 260 {}
N 120 260 120 290 {}
N 240 260 240 290 {}
N 480 260 480 290 {}
N 0 380 120 380 {}
N 120 380 240 380 {}
N 240 380 480 380 {}
N 120 350 120 380 {}
N 240 350 240 380 {}
N 480 350 480 380 {}
C {iopin.sym} 0 260 0 1 {name=p13 lab=outn}
C {lab_pin.sym} 0 380 0 0 {name=l21 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 100 320 0 0 {name=SHnn L=0.25 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 320 0 0 {name=l22 sig_type=std_logic lab=hold}
C {lab_pin.sym} 120 320 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 320 2 0 {name=SHnp L=0.25 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 320 0 1 {name=l24 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 240 320 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 460 320 0 0 {name=SOn L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 320 0 0 {name=l26 sig_type=std_logic lab=gth}
C {lab_pin.sym} 480 320 0 1 {name=l27 sig_type=std_logic lab=vss}

N 640 260 760 260 {}
N 760 260 880 260 {}
N 880 260 1120 260 {}
N 760 260 760 290 {}
N 880 260 880 290 {}
N 1120 260 1120 290 {}
N 640 380 760 380 {}
N 760 380 880 380 {}
N 880 380 1120 380 {}
N 760 350 760 380 {}
N 880 350 880 380 {}
N 1120 350 1120 380 {}
C {iopin.sym} 640 260 0 1 {name=p14 lab=refn}
C {lab_pin.sym} 640 380 0 0 {name=l28 sig_type=std_logic lab=tap16}
C {sky130_fd_pr/nfet_01v8.sym} 740 320 0 0 {name=SRnn L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 320 0 0 {name=l29 sig_type=std_logic lab=hold}
C {lab_pin.sym} 760 320 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 320 2 0 {name=SRnp L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 320 0 1 {name=l31 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 880 320 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 320 0 0 {name=SQn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 320 0 0 {name=l33 sig_type=std_logic lab=gth}
C {lab_pin.sym} 1120 320 0 1 {name=l34 sig_type=std_logic lab=vss}

N 1280 260 1400 260 {}
N 1400 260 1560 260 {}
N 1400 260 1400 290 {}
N 1560 260 1560 290 {}
N 1280 380 1400 380 {}
N 1400 380 1560 380 {}
N 1400 350 1400 380 {}
N 1560 350 1560 380 {}
C {iopin.sym} 1280 260 0 1 {name=p15 lab=refbn}
C {lab_pin.sym} 1280 380 0 0 {name=l35 sig_type=std_logic lab=cmref}
C {sky130_fd_pr/nfet_01v8.sym} 1380 320 0 0 {name=SEn L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 320 0 0 {name=l36 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1400 320 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1540 320 0 0 {name=SFn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 320 0 0 {name=l38 sig_type=std_logic lab=gth}
C {lab_pin.sym} 1560 320 0 1 {name=l39 sig_type=std_logic lab=vss}
T {same switches for the negative side} 100 420 0 0 0.2 0.2 {}

T {inputs to vsum, so that the input pair has its common mode when hold ends} 100 490 0 0 0.25 0.25 {}
N 0 520 120 520 {}
N 120 520 240 520 {}
N 120 520 120 550 {}
N 240 520 240 550 {}
N 0 640 120 640 {}
N 120 640 240 640 {}
N 120 610 120 640 {}
N 240 610 240 640 {}
C {iopin.sym} 0 520 0 1 {name=p16 lab=inp}
C {ipin.sym} 0 640 0 0 {name=p17 lab=vsum}
C {sky130_fd_pr/nfet_01v8.sym} 100 580 0 0 {name=SIpn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 580 0 0 {name=l40 sig_type=std_logic lab=hold}
C {lab_pin.sym} 120 580 0 1 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 580 2 0 {name=SIpp L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 580 0 1 {name=l42 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 240 580 0 0 {name=l43 sig_type=std_logic lab=vdd}
T {minimum size: the long hold leaves time
to charge the inputs, and the charge on
release stays small and alike on both sides} 100 660 0 0 0.2 0.2 {}
N 640 520 760 520 {}
N 760 520 880 520 {}
N 760 520 760 550 {}
N 880 520 880 550 {}
N 640 640 760 640 {}
N 760 640 880 640 {}
N 760 610 760 640 {}
N 880 610 880 640 {}
C {iopin.sym} 640 520 0 1 {name=p18 lab=inn}
C {lab_pin.sym} 640 640 0 0 {name=l44 sig_type=std_logic lab=vsum}
C {sky130_fd_pr/nfet_01v8.sym} 740 580 0 0 {name=SInn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 580 0 0 {name=l45 sig_type=std_logic lab=hold}
C {lab_pin.sym} 760 580 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 580 2 0 {name=SInp L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 580 0 1 {name=l47 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 880 580 0 0 {name=l48 sig_type=std_logic lab=vdd}
