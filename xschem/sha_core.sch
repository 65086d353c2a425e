v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* sha_core.sch   double-sampled S&H core, switches and capacitors
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {sha_core} -200 -380 0 0 0.5 0.5 {}
T {Channel A samples vinp and vinn on its capacitors while pa is high and holds them onto the OTA while ha is high.
Channel B does the same on pb and hb. Every sampling capacitor reaches vsum through its channel bottom-plate switch
and the shared switch pair, so both channels sample on the edge of ps_bst. The OTA inputs are shorted between holds
through an nfet pair whose gate gap_bst is boosted above vsum while gap is high.} -200 -320 0 0 0.2 0.2 {}
T {The gate nodes bg_*, gap, gap_b and gap_bst are probed by the benches, and plate_* and sum_* by the cap_match row,
so these nets keep their names on this level.} -200 -220 0 0 0.2 0.2 {}
T {ports} -200 -40 0 0 0.25 0.25 {}
T {phase buffers} 60 -100 0 0 0.25 0.25 {}
T {gate boosters} 520 -140 0 0 0.25 0.25 {}
T {sampling capacitors} 820 -40 0 0 0.25 0.25 {}
T {shared switches and OTA input reset} 1300 220 0 0 0.25 0.25 {}
T {channel A, positive side} 1040 20 0 0 0.2 0.2 {}
T {channel A, negative side} 1040 460 0 0 0.2 0.2 {}
T {channel B, positive side} 1040 900 0 0 0.2 0.2 {}
T {channel B, negative side} 1040 1340 0 0 0.2 0.2 {}
N 700 0 760 0 {}
N 760 0 760 30 {}
N 760 30 800 30 {}
N 700 220 760 220 {}
N 760 220 760 190 {}
N 760 190 800 190 {}
N 700 440 760 440 {}
N 760 440 760 470 {}
N 760 470 800 470 {}
N 700 660 760 660 {}
N 760 660 760 630 {}
N 760 630 800 630 {}
N 700 880 760 880 {}
N 760 880 760 910 {}
N 760 910 800 910 {}
N 700 1100 760 1100 {}
N 760 1100 760 1070 {}
N 760 1070 800 1070 {}
N 700 1320 760 1320 {}
N 760 1320 760 1350 {}
N 760 1350 800 1350 {}
N 700 1540 760 1540 {}
N 760 1540 760 1510 {}
N 760 1510 800 1510 {}
N 1380 540 1440 540 {}
N 1440 440 1500 440 {}
N 1380 580 1460 580 {}
N 1460 580 1460 460 {}
N 1460 460 1500 460 {}
C {iopin.sym} -160 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -160 30 0 1 {name=p2 lab=vss}
C {ipin.sym} -160 60 0 0 {name=p3 lab=vinp}
C {ipin.sym} -160 90 0 0 {name=p4 lab=vinn}
C {iopin.sym} -160 120 0 1 {name=p5 lab=vsum}
C {opin.sym} -160 150 0 1 {name=p6 lab=inp}
C {opin.sym} -160 180 0 1 {name=p7 lab=inn}
C {ipin.sym} -160 210 0 0 {name=p8 lab=outp}
C {ipin.sym} -160 240 0 0 {name=p9 lab=outn}
C {ipin.sym} -160 270 0 0 {name=p10 lab=pa}
C {ipin.sym} -160 300 0 0 {name=p11 lab=pb}
C {ipin.sym} -160 330 0 0 {name=p12 lab=ps_bst}
C {ipin.sym} -160 360 0 0 {name=p13 lab=pa_bp_bst}
C {ipin.sym} -160 390 0 0 {name=p14 lab=pb_bp_bst}
C {ipin.sym} -160 420 0 0 {name=p15 lab=ha}
C {ipin.sym} -160 450 0 0 {name=p16 lab=hb}
C {ipin.sym} -160 480 0 0 {name=p17 lab=ha_bst}
C {ipin.sym} -160 510 0 0 {name=p18 lab=hb_bst}
C {sha_phase.sym} 150 0 0 0 {name=xpa}
C {lab_pin.sym} 150 -60 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 150 60 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 70 0 0 0 {name=l3 lab=pa}
C {lab_pin.sym} 230 -20 0 1 {name=l4 lab=pa_n}
C {lab_pin.sym} 230 20 0 1 {name=l5 lab=pa_nd}
C {sha_phase.sym} 150 200 0 0 {name=xpb}
C {lab_pin.sym} 150 140 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 150 260 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 70 200 0 0 {name=l8 lab=pb}
C {lab_pin.sym} 230 180 0 1 {name=l9 lab=pb_n}
C {lab_pin.sym} 230 220 0 1 {name=l10 lab=pb_nd}
C {sha_phase.sym} 150 400 0 0 {name=xha}
C {lab_pin.sym} 150 340 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 150 460 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 70 400 0 0 {name=l13 lab=ha}
C {lab_pin.sym} 230 380 0 1 {name=l14 lab=ha_n}
C {lab_pin.sym} 230 420 0 1 {name=l15 lab=ha_nd}
C {sha_phase.sym} 150 600 0 0 {name=xhb}
C {lab_pin.sym} 150 540 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 150 660 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 70 600 0 0 {name=l18 lab=hb}
C {lab_pin.sym} 230 580 0 1 {name=l19 lab=hb_n}
C {lab_pin.sym} 230 620 0 1 {name=l20 lab=hb_nd}
C {sha_boost.sym} 600 0 0 0 {name=xin_ap}
C {lab_pin.sym} 600 -80 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 600 80 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 500 -40 0 0 {name=l23 lab=vinp}
C {lab_pin.sym} 500 0 0 0 {name=l24 lab=pa}
C {lab_pin.sym} 500 20 0 0 {name=l25 lab=pa_n}
C {lab_pin.sym} 500 40 0 0 {name=l26 lab=pa_nd}
C {lab_wire.sym} 760 0 0 0 {name=l27 lab=bg_in_ap}
C {sha_boost.sym} 600 220 0 0 {name=xho_ap}
C {lab_pin.sym} 600 140 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 600 300 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 500 180 0 0 {name=l30 lab=outp}
C {lab_pin.sym} 500 220 0 0 {name=l31 lab=ha}
C {lab_pin.sym} 500 240 0 0 {name=l32 lab=ha_n}
C {lab_pin.sym} 500 260 0 0 {name=l33 lab=ha_nd}
C {lab_wire.sym} 760 220 0 0 {name=l34 lab=bg_ho_ap}
C {sha_cap.sym} 900 110 0 0 {name=xap}
C {lab_pin.sym} 800 70 0 0 {name=l35 lab=vinp}
C {lab_pin.sym} 800 90 0 0 {name=l36 lab=outp}
C {lab_pin.sym} 800 130 0 0 {name=l37 lab=pa_bp_bst}
C {lab_pin.sym} 800 150 0 0 {name=l38 lab=ha_bst}
C {lab_pin.sym} 1000 70 0 1 {name=l39 lab=plate_ap}
C {lab_pin.sym} 1000 90 0 1 {name=l40 lab=sum_ap}
C {lab_pin.sym} 1000 130 0 1 {name=l41 lab=bus_p}
C {lab_pin.sym} 1000 150 0 1 {name=l42 lab=inn}
C {lab_pin.sym} 900 230 0 0 {name=l43 lab=vss}
C {sha_boost.sym} 600 440 0 0 {name=xin_an}
C {lab_pin.sym} 600 360 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 600 520 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 500 400 0 0 {name=l46 lab=vinn}
C {lab_pin.sym} 500 440 0 0 {name=l47 lab=pa}
C {lab_pin.sym} 500 460 0 0 {name=l48 lab=pa_n}
C {lab_pin.sym} 500 480 0 0 {name=l49 lab=pa_nd}
C {lab_wire.sym} 760 440 0 0 {name=l50 lab=bg_in_an}
C {sha_boost.sym} 600 660 0 0 {name=xho_an}
C {lab_pin.sym} 600 580 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 600 740 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 500 620 0 0 {name=l53 lab=outn}
C {lab_pin.sym} 500 660 0 0 {name=l54 lab=ha}
C {lab_pin.sym} 500 680 0 0 {name=l55 lab=ha_n}
C {lab_pin.sym} 500 700 0 0 {name=l56 lab=ha_nd}
C {lab_wire.sym} 760 660 0 0 {name=l57 lab=bg_ho_an}
C {sha_cap.sym} 900 550 0 0 {name=xan}
C {lab_pin.sym} 800 510 0 0 {name=l58 lab=vinn}
C {lab_pin.sym} 800 530 0 0 {name=l59 lab=outn}
C {lab_pin.sym} 800 570 0 0 {name=l60 lab=pa_bp_bst}
C {lab_pin.sym} 800 590 0 0 {name=l61 lab=ha_bst}
C {lab_pin.sym} 1000 510 0 1 {name=l62 lab=plate_an}
C {lab_pin.sym} 1000 530 0 1 {name=l63 lab=sum_an}
C {lab_pin.sym} 1000 570 0 1 {name=l64 lab=bus_n}
C {lab_pin.sym} 1000 590 0 1 {name=l65 lab=inp}
C {lab_pin.sym} 900 670 0 0 {name=l66 lab=vss}
C {sha_boost.sym} 600 880 0 0 {name=xin_bp}
C {lab_pin.sym} 600 800 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 600 960 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 500 840 0 0 {name=l69 lab=vinp}
C {lab_pin.sym} 500 880 0 0 {name=l70 lab=pb}
C {lab_pin.sym} 500 900 0 0 {name=l71 lab=pb_n}
C {lab_pin.sym} 500 920 0 0 {name=l72 lab=pb_nd}
C {lab_wire.sym} 760 880 0 0 {name=l73 lab=bg_in_bp}
C {sha_boost.sym} 600 1100 0 0 {name=xho_bp}
C {lab_pin.sym} 600 1020 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 600 1180 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 500 1060 0 0 {name=l76 lab=outp}
C {lab_pin.sym} 500 1100 0 0 {name=l77 lab=hb}
C {lab_pin.sym} 500 1120 0 0 {name=l78 lab=hb_n}
C {lab_pin.sym} 500 1140 0 0 {name=l79 lab=hb_nd}
C {lab_wire.sym} 760 1100 0 0 {name=l80 lab=bg_ho_bp}
C {sha_cap.sym} 900 990 0 0 {name=xbp}
C {lab_pin.sym} 800 950 0 0 {name=l81 lab=vinp}
C {lab_pin.sym} 800 970 0 0 {name=l82 lab=outp}
C {lab_pin.sym} 800 1010 0 0 {name=l83 lab=pb_bp_bst}
C {lab_pin.sym} 800 1030 0 0 {name=l84 lab=hb_bst}
C {lab_pin.sym} 1000 950 0 1 {name=l85 lab=plate_bp}
C {lab_pin.sym} 1000 970 0 1 {name=l86 lab=sum_bp}
C {lab_pin.sym} 1000 1010 0 1 {name=l87 lab=bus_p}
C {lab_pin.sym} 1000 1030 0 1 {name=l88 lab=inn}
C {lab_pin.sym} 900 1110 0 0 {name=l89 lab=vss}
C {sha_boost.sym} 600 1320 0 0 {name=xin_bn}
C {lab_pin.sym} 600 1240 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 600 1400 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 500 1280 0 0 {name=l92 lab=vinn}
C {lab_pin.sym} 500 1320 0 0 {name=l93 lab=pb}
C {lab_pin.sym} 500 1340 0 0 {name=l94 lab=pb_n}
C {lab_pin.sym} 500 1360 0 0 {name=l95 lab=pb_nd}
C {lab_wire.sym} 760 1320 0 0 {name=l96 lab=bg_in_bn}
C {sha_boost.sym} 600 1540 0 0 {name=xho_bn}
C {lab_pin.sym} 600 1460 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 600 1620 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 500 1500 0 0 {name=l99 lab=outn}
C {lab_pin.sym} 500 1540 0 0 {name=l100 lab=hb}
C {lab_pin.sym} 500 1560 0 0 {name=l101 lab=hb_n}
C {lab_pin.sym} 500 1580 0 0 {name=l102 lab=hb_nd}
C {lab_wire.sym} 760 1540 0 0 {name=l103 lab=bg_ho_bn}
C {sha_cap.sym} 900 1430 0 0 {name=xbn}
C {lab_pin.sym} 800 1390 0 0 {name=l104 lab=vinn}
C {lab_pin.sym} 800 1410 0 0 {name=l105 lab=outn}
C {lab_pin.sym} 800 1450 0 0 {name=l106 lab=pb_bp_bst}
C {lab_pin.sym} 800 1470 0 0 {name=l107 lab=hb_bst}
C {lab_pin.sym} 1000 1390 0 1 {name=l108 lab=plate_bn}
C {lab_pin.sym} 1000 1410 0 1 {name=l109 lab=sum_bn}
C {lab_pin.sym} 1000 1450 0 1 {name=l110 lab=bus_n}
C {lab_pin.sym} 1000 1470 0 1 {name=l111 lab=inp}
C {lab_pin.sym} 900 1550 0 0 {name=l112 lab=vss}
C {sha_centre.sym} 1600 400 0 0 {name=xcentre}
C {lab_pin.sym} 1600 300 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1600 500 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1500 340 0 0 {name=l115 lab=bus_p}
C {lab_pin.sym} 1500 360 0 0 {name=l116 lab=bus_n}
C {lab_pin.sym} 1500 380 0 0 {name=l117 lab=ps_bst}
C {lab_pin.sym} 1500 400 0 0 {name=l118 lab=vsum}
C {lab_pin.sym} 1700 380 0 1 {name=l119 lab=inp}
C {lab_pin.sym} 1700 420 0 1 {name=l120 lab=inn}
C {sha_gap.sym} 1300 560 0 0 {name=xgap}
C {lab_pin.sym} 1300 500 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1300 620 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 1220 540 0 0 {name=l123 lab=ha}
C {lab_pin.sym} 1220 580 0 0 {name=l124 lab=hb}
C {lab_wire.sym} 1440 540 0 0 {name=l125 lab=gap}
C {lab_wire.sym} 1440 440 0 0 {name=l127 lab=gap_bst}
C {lab_wire.sym} 1460 580 0 0 {name=l126 lab=gap_b}
C {clkgen_booster.sym} 1300 760 0 0 {name=xgap_bst}
C {lab_pin.sym} 1260 700 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 1260 820 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 1220 740 0 0 {name=l130 lab=gap_b}
C {lab_pin.sym} 1220 780 0 0 {name=l131 lab=vsum}
C {lab_pin.sym} 1380 740 0 1 {name=l132 lab=gap_bst}
C {noconn.sym} 1380 780 0 1 {name=l133}
T {boosts the reset gate while gap_b is low,
the pulse is only about 2 ns at ss_cold} 1200 860 0 0 0.15 0.15 {}
