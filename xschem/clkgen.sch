v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* clkgen.sch   clock phase generator of both channels
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {clkgen} -400 -460 0 0 0.5 0.5 {}
T {Channel A (top row) starts on the rising edge of clk and channel B (bottom row) on the falling
edge. Each gated clock runs down its own delay line, and each phase starts when tap 5 of its chain
arrives and ends when its own tap falls after the next edge. The holds start about 1.5 ns later (ss_cold)
to leave a gap between them. The late strobes combine taps of both chains.} -400 -410 0 0 0.25 0.25 {}
C {iopin.sym} -400 -300 0 1 {name=p0 lab=vdd}
C {iopin.sym} -400 -270 0 1 {name=p1 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p2 lab=clk}
C {ipin.sym} -400 -210 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=rdy}
C {iopin.sym} -400 -150 0 1 {name=p5 lab=vsum}
C {opin.sym} -400 -120 0 0 {name=p6 lab=pa}
C {opin.sym} -400 -90 0 0 {name=p7 lab=pb}
C {opin.sym} -400 -60 0 0 {name=p8 lab=ps_bst}
C {opin.sym} -400 -30 0 0 {name=p9 lab=pa_bp_bst}
C {opin.sym} -400 0 0 0 {name=p10 lab=pb_bp_bst}
C {opin.sym} -400 30 0 0 {name=p11 lab=ha}
C {opin.sym} -400 60 0 0 {name=p12 lab=hb}
C {opin.sym} -400 90 0 0 {name=p13 lab=ha_bst}
C {opin.sym} -400 120 0 0 {name=p14 lab=hb_bst}
C {opin.sym} -400 150 0 0 {name=p15 lab=m1_sum_bst}
C {opin.sym} -400 180 0 0 {name=p16 lab=m2_sum_bst}
C {opin.sym} -400 210 0 0 {name=p17 lab=m1_amp_bst}
C {opin.sym} -400 240 0 0 {name=p18 lab=m2_amp_bst}
C {opin.sym} -400 270 0 0 {name=p19 lab=cmp}
C {opin.sym} -400 300 0 0 {name=p20 lab=l1}
C {opin.sym} -400 330 0 0 {name=p21 lab=l2}
C {opin.sym} -400 360 0 0 {name=p22 lab=clk_dig}
C {opin.sym} -400 390 0 0 {name=p23 lab=ch}
C {opin.sym} -400 420 0 0 {name=p24 lab=run}
C {opin.sym} -400 450 0 0 {name=p25 lab=cma}
C {opin.sym} -400 480 0 0 {name=p26 lab=cmb}
C {opin.sym} -400 510 0 0 {name=p27 lab=fl_bst}
T {enable register and clock buffer} 120 160 0 0 0.25 0.25 {}
C {clkgen_enable.sym} 200 300 0 0 {name=xenable}
C {lab_pin.sym} 120 260 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 120 280 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 120 300 0 0 {name=l3 sig_type=std_logic lab=rdy}
C {lab_pin.sym} 160 220 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 380 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 260 0 1 {name=l6 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 280 280 0 1 {name=l7 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 280 340 0 1 {name=l8 sig_type=std_logic lab=run}
N 280 320 340 320 {}
N 340 320 340 0 {}
N 340 0 420 0 {}
N 280 300 360 300 {}
N 360 300 360 600 {}
N 360 600 420 600 {}
T {channel A, from the rising edge} 420 -140 0 0 0.25 0.25 {}
C {clkgen_gate.sym} 500 0 0 0 {name=xgate_a}
C {lab_pin.sym} 420 -20 0 0 {name=l9 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 460 -60 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 60 0 0 {name=l11 sig_type=std_logic lab=vss}
N 580 -20 720 -20 {}
C {lab_pin.sym} 650 -20 0 0 {name=l12 sig_type=std_logic lab=a_tap0}
C {clkgen_delay_line.sym} 800 60 0 0 {name=xline_a}
C {lab_pin.sym} 760 -60 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 180 0 0 {name=l14 sig_type=std_logic lab=vss}
N 880 -20 920 -20 {}
C {lab_pin.sym} 920 -20 0 1 {name=l15 sig_type=std_logic lab=a_tap1}
N 880 0 1120 0 {}
N 880 20 1120 20 {}
N 880 40 1120 40 {}
N 880 60 1120 60 {}
N 880 80 920 80 {}
N 880 100 920 100 {}
N 880 120 920 120 {}
C {lab_pin.sym} 920 80 0 1 {name=l16 sig_type=std_logic lab=a_tap7}
C {lab_pin.sym} 920 100 0 1 {name=l17 sig_type=std_logic lab=a_tap8}
C {lab_pin.sym} 920 120 0 1 {name=l18 sig_type=std_logic lab=a_tap9}
C {clkgen_decode.sym} 1200 40 0 0 {name=xdecode_a}
N 1080 -20 1120 -20 {}
C {lab_pin.sym} 1080 -20 0 0 {name=l19 sig_type=std_logic lab=a_tap0}
C {lab_pin.sym} 1160 -60 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 140 0 0 {name=l21 sig_type=std_logic lab=vss}
N 1280 -20 1320 -20 {}
N 1280 0 1320 0 {}
N 1280 20 1320 20 {}
N 1280 40 1320 40 {}
N 1280 60 1320 60 {}
N 1280 80 1320 80 {}
C {lab_pin.sym} 1320 -20 0 1 {name=l22 sig_type=std_logic lab=a_off0}
C {lab_pin.sym} 1320 0 0 1 {name=l23 sig_type=std_logic lab=a_off2}
C {lab_pin.sym} 1320 20 0 1 {name=l24 sig_type=std_logic lab=a_off3}
C {lab_pin.sym} 1320 40 0 1 {name=l25 sig_type=std_logic lab=a_off4}
C {lab_pin.sym} 1320 60 0 1 {name=l26 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1320 80 0 1 {name=l27 sig_type=std_logic lab=hb}
T {pa: R+4 to F+2.5 ns
hb: 2 ns after ha ends to F+3.2 ns} 1220 160 0 0 0.2 0.2 {}
T {channel B, from the falling edge} 420 460 0 0 0.25 0.25 {}
C {clkgen_gate.sym} 500 600 0 0 {name=xgate_b}
C {lab_pin.sym} 420 580 0 0 {name=l28 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 460 540 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 660 0 0 {name=l30 sig_type=std_logic lab=vss}
N 580 580 720 580 {}
C {lab_pin.sym} 650 580 0 0 {name=l31 sig_type=std_logic lab=b_tap0}
C {clkgen_delay_line.sym} 800 660 0 0 {name=xline_b}
C {lab_pin.sym} 760 540 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 780 0 0 {name=l33 sig_type=std_logic lab=vss}
N 880 580 920 580 {}
C {lab_pin.sym} 920 580 0 1 {name=l34 sig_type=std_logic lab=b_tap1}
N 880 600 1120 600 {}
N 880 620 1120 620 {}
N 880 640 1120 640 {}
N 880 660 1120 660 {}
N 880 680 920 680 {}
N 880 700 920 700 {}
N 880 720 920 720 {}
C {lab_pin.sym} 920 680 0 1 {name=l35 sig_type=std_logic lab=b_tap7}
C {lab_pin.sym} 920 700 0 1 {name=l36 sig_type=std_logic lab=b_tap8}
C {lab_pin.sym} 920 720 0 1 {name=l37 sig_type=std_logic lab=b_tap9}
C {clkgen_decode.sym} 1200 640 0 0 {name=xdecode_b}
N 1080 580 1120 580 {}
C {lab_pin.sym} 1080 580 0 0 {name=l38 sig_type=std_logic lab=b_tap0}
C {lab_pin.sym} 1160 540 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 740 0 0 {name=l40 sig_type=std_logic lab=vss}
N 1280 580 1320 580 {}
N 1280 600 1320 600 {}
N 1280 620 1320 620 {}
N 1280 640 1320 640 {}
N 1280 660 1320 660 {}
N 1280 680 1320 680 {}
C {lab_pin.sym} 1320 580 0 1 {name=l41 sig_type=std_logic lab=b_off0}
C {lab_pin.sym} 1320 600 0 1 {name=l42 sig_type=std_logic lab=b_off2}
C {lab_pin.sym} 1320 620 0 1 {name=l43 sig_type=std_logic lab=b_off3}
C {lab_pin.sym} 1320 640 0 1 {name=l44 sig_type=std_logic lab=b_off4}
C {lab_pin.sym} 1320 660 0 1 {name=l45 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1320 680 0 1 {name=l46 sig_type=std_logic lab=ha}
T {pb: F+4 to R+2.5 ns
ha: 2 ns after hb ends to R+3.2 ns} 1220 760 0 0 0.2 0.2 {}
T {boosted phases, 0 to about vsum + vdd} 1620 -300 0 0 0.25 0.25 {}
C {clkgen_booster_ps.sym} 1700 -160 0 0 {name=xboost_ps}
C {lab_pin.sym} 1620 -180 0 0 {name=l47 sig_type=std_logic lab=a_off0}
C {lab_pin.sym} 1620 -160 0 0 {name=l48 sig_type=std_logic lab=b_off0}
C {lab_pin.sym} 1620 -140 0 0 {name=l49 sig_type=std_logic lab=vsum}
C {lab_pin.sym} 1780 -180 0 1 {name=l50 sig_type=std_logic lab=ps_bst}
C {lab_pin.sym} 1660 -220 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 -100 0 0 {name=l52 sig_type=std_logic lab=vss}
T {e+4 to e'+0.3 ns, every edge} 1860 -190 0 0 0.2 0.2 {}
C {clkgen_booster.sym} 1700 0 0 0 {name=xboost_m1_sum}
C {lab_pin.sym} 1620 -20 0 0 {name=l53 sig_type=std_logic lab=a_off0}
C {lab_pin.sym} 1620 20 0 0 {name=l54 sig_type=std_logic lab=vsum}
C {lab_pin.sym} 1780 -20 0 1 {name=l55 sig_type=std_logic lab=m1_sum_bst}
C {lab_pin.sym} 1780 20 0 1 {name=l56 sig_type=std_logic lab=cma}
C {lab_pin.sym} 1660 -60 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 60 0 0 {name=l58 sig_type=std_logic lab=vss}
T {R+4 to F+0.3 ns, cma one gate earlier} 1900 -30 0 0 0.2 0.2 {}
C {clkgen_booster.sym} 1700 160 0 0 {name=xboost_m2_sum}
C {lab_pin.sym} 1620 140 0 0 {name=l59 sig_type=std_logic lab=b_off0}
C {lab_pin.sym} 1620 180 0 0 {name=l60 sig_type=std_logic lab=vsum}
C {lab_pin.sym} 1780 140 0 1 {name=l61 sig_type=std_logic lab=m2_sum_bst}
C {lab_pin.sym} 1780 180 0 1 {name=l62 sig_type=std_logic lab=cmb}
C {lab_pin.sym} 1660 100 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 220 0 0 {name=l64 sig_type=std_logic lab=vss}
T {F+4 to R+0.3 ns, cmb one gate earlier} 1900 130 0 0 0.2 0.2 {}
C {clkgen_booster.sym} 1700 320 0 0 {name=xboost_pa_bp}
C {lab_pin.sym} 1620 300 0 0 {name=l65 sig_type=std_logic lab=a_off2}
C {lab_pin.sym} 1620 340 0 0 {name=l66 sig_type=std_logic lab=vsum}
C {lab_pin.sym} 1780 300 0 1 {name=l67 sig_type=std_logic lab=pa_bp_bst}
C {noconn.sym} 1780 340 0 1 {name=l68}
C {lab_pin.sym} 1660 260 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 380 0 0 {name=l70 sig_type=std_logic lab=vss}
T {R+4 to F+1.5 ns} 1900 290 0 0 0.2 0.2 {}
C {clkgen_booster.sym} 1700 480 0 0 {name=xboost_pb_bp}
C {lab_pin.sym} 1620 460 0 0 {name=l71 sig_type=std_logic lab=b_off2}
C {lab_pin.sym} 1620 500 0 0 {name=l72 sig_type=std_logic lab=vsum}
C {lab_pin.sym} 1780 460 0 1 {name=l73 sig_type=std_logic lab=pb_bp_bst}
C {noconn.sym} 1780 500 0 1 {name=l74}
C {lab_pin.sym} 1660 420 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 540 0 0 {name=l76 sig_type=std_logic lab=vss}
T {F+4 to R+1.5 ns} 1900 450 0 0 0.2 0.2 {}
C {clkgen_booster.sym} 1700 640 0 0 {name=xboost_m2_amp}
C {lab_pin.sym} 1620 620 0 0 {name=l77 sig_type=std_logic lab=a_off3}
C {lab_pin.sym} 1620 660 0 0 {name=l78 sig_type=std_logic lab=vsum}
C {lab_pin.sym} 1780 620 0 1 {name=l79 sig_type=std_logic lab=m2_amp_bst}
C {noconn.sym} 1780 660 0 1 {name=l80}
C {lab_pin.sym} 1660 580 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 700 0 0 {name=l82 sig_type=std_logic lab=vss}
T {R+4 to F+2.5 ns} 1900 610 0 0 0.2 0.2 {}
C {clkgen_booster.sym} 1700 800 0 0 {name=xboost_m1_amp}
C {lab_pin.sym} 1620 780 0 0 {name=l83 sig_type=std_logic lab=b_off3}
C {lab_pin.sym} 1620 820 0 0 {name=l84 sig_type=std_logic lab=vsum}
C {lab_pin.sym} 1780 780 0 1 {name=l85 sig_type=std_logic lab=m1_amp_bst}
C {noconn.sym} 1780 820 0 1 {name=l86}
C {lab_pin.sym} 1660 740 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 860 0 0 {name=l88 sig_type=std_logic lab=vss}
T {F+4 to R+2.5 ns} 1900 770 0 0 0.2 0.2 {}
C {clkgen_booster.sym} 1700 960 0 0 {name=xboost_hb}
C {lab_pin.sym} 1620 940 0 0 {name=l89 sig_type=std_logic lab=a_off4}
C {lab_pin.sym} 1620 980 0 0 {name=l90 sig_type=std_logic lab=vsum}
C {lab_pin.sym} 1780 940 0 1 {name=l91 sig_type=std_logic lab=hb_bst}
C {noconn.sym} 1780 980 0 1 {name=l92}
C {lab_pin.sym} 1660 900 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 1020 0 0 {name=l94 sig_type=std_logic lab=vss}
T {starts 0.7 to 1.1 ns after hb, ends with it} 1900 930 0 0 0.2 0.2 {}
C {clkgen_booster.sym} 1700 1120 0 0 {name=xboost_ha}
C {lab_pin.sym} 1620 1100 0 0 {name=l95 sig_type=std_logic lab=b_off4}
C {lab_pin.sym} 1620 1140 0 0 {name=l96 sig_type=std_logic lab=vsum}
C {lab_pin.sym} 1780 1100 0 1 {name=l97 sig_type=std_logic lab=ha_bst}
C {noconn.sym} 1780 1140 0 1 {name=l98}
C {lab_pin.sym} 1660 1060 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 1180 0 0 {name=l100 sig_type=std_logic lab=vss}
T {starts 0.7 to 1.1 ns after ha, ends with it} 1900 1090 0 0 0.2 0.2 {}
T {latch windows and strobes} 1100 820 0 0 0.25 0.25 {}
C {clkgen_window.sym} 1200 900 0 0 {name=xwindow_1}
C {lab_pin.sym} 1120 880 0 0 {name=l101 sig_type=std_logic lab=b_tap0}
C {lab_pin.sym} 1120 900 0 0 {name=l102 sig_type=std_logic lab=a_tap7}
C {lab_pin.sym} 1280 880 0 1 {name=l103 sig_type=std_logic lab=l1}
C {lab_pin.sym} 1160 840 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 960 0 0 {name=l105 sig_type=std_logic lab=vss}
T {F to F+10 ns} 1320 870 0 0 0.2 0.2 {}
C {clkgen_window.sym} 1200 1060 0 0 {name=xwindow_2}
C {lab_pin.sym} 1120 1040 0 0 {name=l106 sig_type=std_logic lab=a_tap0}
C {lab_pin.sym} 1120 1060 0 0 {name=l107 sig_type=std_logic lab=b_tap7}
C {lab_pin.sym} 1280 1040 0 1 {name=l108 sig_type=std_logic lab=l2}
C {lab_pin.sym} 1160 1000 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 1120 0 0 {name=l110 sig_type=std_logic lab=vss}
T {R to R+10 ns} 1320 1030 0 0 0.2 0.2 {}
C {clkgen_strobes.sym} 1200 1340 0 0 {name=xstrobes}
C {lab_pin.sym} 1120 1240 0 0 {name=l111 sig_type=std_logic lab=a_tap0}
C {lab_pin.sym} 1120 1260 0 0 {name=l112 sig_type=std_logic lab=a_tap1}
C {lab_pin.sym} 1120 1280 0 0 {name=l113 sig_type=std_logic lab=a_tap7}
C {lab_pin.sym} 1120 1300 0 0 {name=l114 sig_type=std_logic lab=a_tap8}
C {lab_pin.sym} 1120 1320 0 0 {name=l115 sig_type=std_logic lab=a_tap9}
C {lab_pin.sym} 1120 1340 0 0 {name=l116 sig_type=std_logic lab=b_tap1}
C {lab_pin.sym} 1120 1360 0 0 {name=l117 sig_type=std_logic lab=b_tap7}
C {lab_pin.sym} 1120 1380 0 0 {name=l118 sig_type=std_logic lab=b_tap8}
C {lab_pin.sym} 1120 1400 0 0 {name=l119 sig_type=std_logic lab=b_tap9}
C {lab_pin.sym} 1280 1240 0 1 {name=l120 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 1280 1260 0 1 {name=l121 sig_type=std_logic lab=clk_dig}
C {lab_pin.sym} 1280 1280 0 1 {name=l122 sig_type=std_logic lab=ch}
C {lab_pin.sym} 1160 1200 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 1460 0 0 {name=l124 sig_type=std_logic lab=vss}
T {cmp: e+0.8 to e+12 ns
clk_dig: rises at e+10 ns
ch: clk level} 1340 1230 0 0 0.2 0.2 {}
T {estimated wire loads, kept until the layout is extracted} 0 1580 0 0 0.25 0.25 {}
C {capa.sym} 0 1700 0 0 {name=Cw_clk m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 0 1670 0 0 {name=lw1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 0 1730 0 0 {name=lw2 sig_type=std_logic lab=vss}
C {capa.sym} 120 1700 0 0 {name=Cw_en m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 120 1670 0 0 {name=lw3 sig_type=std_logic lab=en}
C {lab_pin.sym} 120 1730 0 0 {name=lw4 sig_type=std_logic lab=vss}
C {capa.sym} 240 1700 0 0 {name=Cw_rdy m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 240 1670 0 0 {name=lw5 sig_type=std_logic lab=rdy}
C {lab_pin.sym} 240 1730 0 0 {name=lw6 sig_type=std_logic lab=vss}
C {capa.sym} 360 1700 0 0 {name=Cw_vsum m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 360 1670 0 0 {name=lw7 sig_type=std_logic lab=vsum}
C {lab_pin.sym} 360 1730 0 0 {name=lw8 sig_type=std_logic lab=vss}
C {capa.sym} 480 1700 0 0 {name=Cw_pa m=1 value=20f device="wire load estimate"}
C {lab_pin.sym} 480 1670 0 0 {name=lw9 sig_type=std_logic lab=pa}
C {lab_pin.sym} 480 1730 0 0 {name=lw10 sig_type=std_logic lab=vss}
C {capa.sym} 600 1700 0 0 {name=Cw_pb m=1 value=20f device="wire load estimate"}
C {lab_pin.sym} 600 1670 0 0 {name=lw11 sig_type=std_logic lab=pb}
C {lab_pin.sym} 600 1730 0 0 {name=lw12 sig_type=std_logic lab=vss}
C {capa.sym} 720 1700 0 0 {name=Cw_ps_bst m=1 value=5f device="wire load estimate"}
C {lab_pin.sym} 720 1670 0 0 {name=lw13 sig_type=std_logic lab=ps_bst}
C {lab_pin.sym} 720 1730 0 0 {name=lw14 sig_type=std_logic lab=vss}
C {capa.sym} 840 1700 0 0 {name=Cw_pa_bp_bst m=1 value=5f device="wire load estimate"}
C {lab_pin.sym} 840 1670 0 0 {name=lw15 sig_type=std_logic lab=pa_bp_bst}
C {lab_pin.sym} 840 1730 0 0 {name=lw16 sig_type=std_logic lab=vss}
C {capa.sym} 960 1700 0 0 {name=Cw_pb_bp_bst m=1 value=5f device="wire load estimate"}
C {lab_pin.sym} 960 1670 0 0 {name=lw17 sig_type=std_logic lab=pb_bp_bst}
C {lab_pin.sym} 960 1730 0 0 {name=lw18 sig_type=std_logic lab=vss}
C {capa.sym} 1080 1700 0 0 {name=Cw_ha m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 1080 1670 0 0 {name=lw19 sig_type=std_logic lab=ha}
C {lab_pin.sym} 1080 1730 0 0 {name=lw20 sig_type=std_logic lab=vss}
C {capa.sym} 1200 1700 0 0 {name=Cw_hb m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 1200 1670 0 0 {name=lw21 sig_type=std_logic lab=hb}
C {lab_pin.sym} 1200 1730 0 0 {name=lw22 sig_type=std_logic lab=vss}
C {capa.sym} 1320 1700 0 0 {name=Cw_ha_bst m=1 value=5f device="wire load estimate"}
C {lab_pin.sym} 1320 1670 0 0 {name=lw23 sig_type=std_logic lab=ha_bst}
C {lab_pin.sym} 1320 1730 0 0 {name=lw24 sig_type=std_logic lab=vss}
C {capa.sym} 1440 1700 0 0 {name=Cw_hb_bst m=1 value=5f device="wire load estimate"}
C {lab_pin.sym} 1440 1670 0 0 {name=lw25 sig_type=std_logic lab=hb_bst}
C {lab_pin.sym} 1440 1730 0 0 {name=lw26 sig_type=std_logic lab=vss}
C {capa.sym} 1560 1700 0 0 {name=Cw_m1_sum_bst m=1 value=5f device="wire load estimate"}
C {lab_pin.sym} 1560 1670 0 0 {name=lw27 sig_type=std_logic lab=m1_sum_bst}
C {lab_pin.sym} 1560 1730 0 0 {name=lw28 sig_type=std_logic lab=vss}
C {capa.sym} 1680 1700 0 0 {name=Cw_m2_sum_bst m=1 value=5f device="wire load estimate"}
C {lab_pin.sym} 1680 1670 0 0 {name=lw29 sig_type=std_logic lab=m2_sum_bst}
C {lab_pin.sym} 1680 1730 0 0 {name=lw30 sig_type=std_logic lab=vss}
C {capa.sym} 1800 1700 0 0 {name=Cw_m1_amp_bst m=1 value=5f device="wire load estimate"}
C {lab_pin.sym} 1800 1670 0 0 {name=lw31 sig_type=std_logic lab=m1_amp_bst}
C {lab_pin.sym} 1800 1730 0 0 {name=lw32 sig_type=std_logic lab=vss}
C {capa.sym} 1920 1700 0 0 {name=Cw_m2_amp_bst m=1 value=5f device="wire load estimate"}
C {lab_pin.sym} 1920 1670 0 0 {name=lw33 sig_type=std_logic lab=m2_amp_bst}
C {lab_pin.sym} 1920 1730 0 0 {name=lw34 sig_type=std_logic lab=vss}
C {capa.sym} 2040 1700 0 0 {name=Cw_cmp m=1 value=30f device="wire load estimate"}
C {lab_pin.sym} 2040 1670 0 0 {name=lw35 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2040 1730 0 0 {name=lw36 sig_type=std_logic lab=vss}
C {capa.sym} 2160 1700 0 0 {name=Cw_l1 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 2160 1670 0 0 {name=lw37 sig_type=std_logic lab=l1}
C {lab_pin.sym} 2160 1730 0 0 {name=lw38 sig_type=std_logic lab=vss}
C {capa.sym} 2280 1700 0 0 {name=Cw_l2 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 2280 1670 0 0 {name=lw39 sig_type=std_logic lab=l2}
C {lab_pin.sym} 2280 1730 0 0 {name=lw40 sig_type=std_logic lab=vss}
C {capa.sym} 2400 1700 0 0 {name=Cw_clk_dig m=1 value=5f device="wire load estimate"}
C {lab_pin.sym} 2400 1670 0 0 {name=lw41 sig_type=std_logic lab=clk_dig}
C {lab_pin.sym} 2400 1730 0 0 {name=lw42 sig_type=std_logic lab=vss}
C {capa.sym} 2520 1700 0 0 {name=Cw_ch m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 2520 1670 0 0 {name=lw43 sig_type=std_logic lab=ch}
C {lab_pin.sym} 2520 1730 0 0 {name=lw44 sig_type=std_logic lab=vss}
C {capa.sym} 2640 1700 0 0 {name=Cw_run m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 2640 1670 0 0 {name=lw45 sig_type=std_logic lab=run}
C {lab_pin.sym} 2640 1730 0 0 {name=lw46 sig_type=std_logic lab=vss}
C {capa.sym} 2760 1700 0 0 {name=Cw_cma m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 2760 1670 0 0 {name=lw47 sig_type=std_logic lab=cma}
C {lab_pin.sym} 2760 1730 0 0 {name=lw48 sig_type=std_logic lab=vss}
C {capa.sym} 2880 1700 0 0 {name=Cw_cmb m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 2880 1670 0 0 {name=lw49 sig_type=std_logic lab=cmb}
C {lab_pin.sym} 2880 1730 0 0 {name=lw50 sig_type=std_logic lab=vss}
C {clkgen_booster_ps.sym} 2100 -160 0 0 {name=xboost_fl}
C {lab_pin.sym} 2020 -180 0 0 {name=l200 sig_type=std_logic lab=a_off0}
C {lab_pin.sym} 2020 -160 0 0 {name=l201 sig_type=std_logic lab=b_off0}
C {lab_pin.sym} 2020 -140 0 0 {name=l202 sig_type=std_logic lab=vsum}
C {lab_pin.sym} 2180 -180 0 1 {name=l203 sig_type=std_logic lab=fl_bst}
C {lab_pin.sym} 2060 -220 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2060 -100 0 0 {name=l205 sig_type=std_logic lab=vss}
T {flash track switches, same timing as ps_bst
on a booster of its own, so the 84 switch gates
never slow the sampling instant} 2000 -300 0 0 0.2 0.2 {}
