v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* mdac_bank.sch   one sampling bank of the gain-of-8 MDAC
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {mdac_bank} 0 -1080 0 0 0.5 0.5 {}
T {Each half of the array is Cf (two units) and 14 DAC units on the summing rails sump and sumn.
While samp is high the capacitors track shp and shn against vsum. While amp is high Cf flips onto
the output, the summing nodes go to the OTA inputs and each unit drives its latched decision.} 0 -1020 0 0 0.2 0.2 {}
T {ports} 0 -940 0 0 0.25 0.25 {}
T {phase buffers} 270 -840 0 0 0.25 0.25 {}
T {gate boosters} 620 -840 0 0 0.25 0.25 {}
T {feedback halves} 920 -840 0 0 0.25 0.25 {}
T {DAC units, one for each stage-1 comparator} 1340 -320 0 0 0.25 0.25 {}
T {wire load estimates} 40 340 0 0 0.25 0.25 {}
N 800 -700 850 -700 {}
N 850 -700 900 -700 {}
N 800 -500 860 -500 {}
N 860 -500 860 -680 {}
N 860 -680 900 -680 {}
N 800 -300 850 -300 {}
N 850 -300 900 -300 {}
N 800 -100 860 -100 {}
N 860 -100 860 -280 {}
N 860 -280 900 -280 {}
N 1100 -780 1240 -780 {}
N 1240 -780 1240 -220 {}
N 1100 -380 1220 -380 {}
N 1220 -380 1220 -200 {}
N 1200 -240 3420 -240 {}
N 1240 -220 3420 -220 {}
N 1220 -200 3420 -200 {}
N 1200 -180 3420 -180 {}
N 1200 -160 3420 -160 {}
N 1200 -140 3420 -140 {}
N 1200 -120 3420 -120 {}
N 1200 -100 3420 -100 {}
N 1200 -80 3420 -80 {}
N 1200 -60 3420 -60 {}
N 1200 -40 3420 -40 {}
N 1200 80 3420 80 {}
N 1200 100 3420 100 {}
N 1200 120 3420 120 {}
N 1200 140 3420 140 {}
N 1380 20 1380 40 {}
N 1420 20 1420 40 {}
N 1540 20 1540 40 {}
N 1580 20 1580 40 {}
N 1700 20 1700 40 {}
N 1740 20 1740 40 {}
N 1860 20 1860 40 {}
N 1900 20 1900 40 {}
N 2020 20 2020 40 {}
N 2060 20 2060 40 {}
N 2180 20 2180 40 {}
N 2220 20 2220 40 {}
N 2340 20 2340 40 {}
N 2380 20 2380 40 {}
N 2500 20 2500 40 {}
N 2540 20 2540 40 {}
N 2660 20 2660 40 {}
N 2700 20 2700 40 {}
N 2820 20 2820 40 {}
N 2860 20 2860 40 {}
N 2980 20 2980 40 {}
N 3020 20 3020 40 {}
N 3140 20 3140 40 {}
N 3180 20 3180 40 {}
N 3300 20 3300 40 {}
N 3340 20 3340 40 {}
N 3460 20 3460 40 {}
N 3500 20 3500 40 {}
N 1400 180 1400 220 {}
N 1400 220 1440 220 {}
N 1560 180 1560 220 {}
N 1560 220 1600 220 {}
N 1720 180 1720 220 {}
N 1720 220 1760 220 {}
N 1880 180 1880 220 {}
N 1880 220 1920 220 {}
N 2040 180 2040 220 {}
N 2040 220 2080 220 {}
N 2200 180 2200 220 {}
N 2200 220 2240 220 {}
N 2360 180 2360 220 {}
N 2360 220 2400 220 {}
N 2520 180 2520 220 {}
N 2520 220 2560 220 {}
N 2680 180 2680 220 {}
N 2680 220 2720 220 {}
N 2840 180 2840 220 {}
N 2840 220 2880 220 {}
N 3000 180 3000 220 {}
N 3000 220 3040 220 {}
N 3160 180 3160 220 {}
N 3160 220 3200 220 {}
N 3320 180 3320 220 {}
N 3320 220 3360 220 {}
N 3480 180 3480 220 {}
N 3480 220 3520 220 {}
C {iopin.sym} 0 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -870 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -840 0 0 {name=p3 lab=shp}
C {ipin.sym} 0 -810 0 0 {name=p4 lab=shn}
C {iopin.sym} 0 -780 0 0 {name=p5 lab=vsum}
C {opin.sym} 0 -750 0 0 {name=p6 lab=inp}
C {opin.sym} 0 -720 0 0 {name=p7 lab=inn}
C {ipin.sym} 0 -690 0 0 {name=p8 lab=outp}
C {ipin.sym} 0 -660 0 0 {name=p9 lab=outn}
C {iopin.sym} 0 -630 0 0 {name=p10 lab=vrp}
C {iopin.sym} 0 -600 0 0 {name=p11 lab=vrn}
C {ipin.sym} 1400 220 0 0 {name=p12 lab=c1}
C {ipin.sym} 1560 220 0 0 {name=p13 lab=c2}
C {ipin.sym} 1720 220 0 0 {name=p14 lab=c3}
C {ipin.sym} 1880 220 0 0 {name=p15 lab=c4}
C {ipin.sym} 2040 220 0 0 {name=p16 lab=c5}
C {ipin.sym} 2200 220 0 0 {name=p17 lab=c6}
C {ipin.sym} 2360 220 0 0 {name=p18 lab=c7}
C {ipin.sym} 2520 220 0 0 {name=p19 lab=c8}
C {ipin.sym} 2680 220 0 0 {name=p20 lab=c9}
C {ipin.sym} 2840 220 0 0 {name=p21 lab=c10}
C {ipin.sym} 3000 220 0 0 {name=p22 lab=c11}
C {ipin.sym} 3160 220 0 0 {name=p23 lab=c12}
C {ipin.sym} 3320 220 0 0 {name=p24 lab=c13}
C {ipin.sym} 3480 220 0 0 {name=p25 lab=c14}
C {ipin.sym} 0 -570 0 0 {name=p26 lab=samp}
C {ipin.sym} 0 -540 0 0 {name=p27 lab=sum_bst}
C {ipin.sym} 0 -510 0 0 {name=p28 lab=amp}
C {ipin.sym} 0 -480 0 0 {name=p29 lab=amp_bst}
C {ipin.sym} 0 -450 0 0 {name=p30 lab=lat}
C {mdac_phase.sym} 350 -700 0 0 {name=xphs}
C {lab_pin.sym} 350 -760 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 350 -640 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 270 -700 0 0 {name=l3 lab=samp}
C {lab_pin.sym} 430 -720 0 1 {name=l4 lab=samp_n}
C {lab_pin.sym} 430 -680 0 1 {name=l5 lab=samp_nd}
C {mdac_phase.sym} 350 -450 0 0 {name=xpha}
C {lab_pin.sym} 350 -510 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 350 -390 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 270 -450 0 0 {name=l8 lab=amp}
C {lab_pin.sym} 430 -470 0 1 {name=l9 lab=amp_n}
C {lab_pin.sym} 430 -430 0 1 {name=l10 lab=amp_nd}
C {mdac_inv.sym} 350 -200 0 0 {name=xinvl}
C {lab_pin.sym} 350 -250 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 350 -150 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 290 -200 0 0 {name=l13 lab=lat}
C {lab_pin.sym} 410 -200 0 1 {name=l14 lab=lat_n}
C {mdac_boost.sym} 700 -700 0 0 {name=xbsp}
C {lab_pin.sym} 700 -780 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 700 -620 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 600 -740 0 0 {name=l17 lab=shp}
C {lab_pin.sym} 600 -700 0 0 {name=l18 lab=samp}
C {lab_pin.sym} 600 -680 0 0 {name=l19 lab=samp_n}
C {lab_pin.sym} 600 -660 0 0 {name=l20 lab=samp_nd}
C {lab_wire.sym} 850 -700 0 0 {name=l21 lab=bg_s_p}
C {mdac_boost.sym} 700 -500 0 0 {name=xbfp}
C {lab_pin.sym} 700 -580 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 700 -420 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 600 -540 0 0 {name=l24 lab=outp}
C {lab_pin.sym} 600 -500 0 0 {name=l25 lab=amp}
C {lab_pin.sym} 600 -480 0 0 {name=l26 lab=amp_n}
C {lab_pin.sym} 600 -460 0 0 {name=l27 lab=amp_nd}
C {mdac_boost.sym} 700 -300 0 0 {name=xbsn}
C {lab_pin.sym} 700 -380 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 700 -220 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 600 -340 0 0 {name=l30 lab=shn}
C {lab_pin.sym} 600 -300 0 0 {name=l31 lab=samp}
C {lab_pin.sym} 600 -280 0 0 {name=l32 lab=samp_n}
C {lab_pin.sym} 600 -260 0 0 {name=l33 lab=samp_nd}
C {lab_wire.sym} 850 -300 0 0 {name=l34 lab=bg_s_n}
C {mdac_boost.sym} 700 -100 0 0 {name=xbfn}
C {lab_wire.sym} 830 -500 0 0 {name=l21f lab=bg_f_p}
C {lab_wire.sym} 830 -100 0 0 {name=l34f lab=bg_f_n}
C {lab_pin.sym} 700 -180 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 700 -20 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 600 -140 0 0 {name=l37 lab=outn}
C {lab_pin.sym} 600 -100 0 0 {name=l38 lab=amp}
C {lab_pin.sym} 600 -80 0 0 {name=l39 lab=amp_n}
C {lab_pin.sym} 600 -60 0 0 {name=l40 lab=amp_nd}
C {mdac_fb.sym} 1000 -700 0 0 {name=xfbp}
C {lab_pin.sym} 1000 -580 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 900 -780 0 0 {name=l42 lab=shp}
C {lab_pin.sym} 900 -740 0 0 {name=l43 lab=outp}
C {lab_pin.sym} 1100 -740 0 1 {name=l44 lab=inn}
C {lab_pin.sym} 1100 -700 0 1 {name=l45 lab=vsum}
C {lab_pin.sym} 1100 -660 0 1 {name=l46 lab=sum_bst}
C {lab_pin.sym} 1100 -620 0 1 {name=l47 lab=amp_bst}
C {mdac_fb.sym} 1000 -300 0 0 {name=xfbn}
C {lab_pin.sym} 1000 -180 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 900 -380 0 0 {name=l49 lab=shn}
C {lab_pin.sym} 900 -340 0 0 {name=l50 lab=outn}
C {lab_pin.sym} 1100 -340 0 1 {name=l51 lab=inp}
C {lab_pin.sym} 1100 -300 0 1 {name=l52 lab=vsum}
C {lab_pin.sym} 1100 -260 0 1 {name=l53 lab=sum_bst}
C {lab_pin.sym} 1100 -220 0 1 {name=l54 lab=amp_bst}
C {lab_pin.sym} 1200 -240 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1200 -180 0 0 {name=l56 lab=shp}
C {lab_pin.sym} 1200 -160 0 0 {name=l57 lab=shn}
C {lab_pin.sym} 1200 -140 0 0 {name=l58 lab=bg_s_p}
C {lab_pin.sym} 1200 -120 0 0 {name=l59 lab=bg_s_n}
C {lab_pin.sym} 1200 -100 0 0 {name=l60 lab=vrp}
C {lab_pin.sym} 1200 -80 0 0 {name=l61 lab=vrn}
C {lab_pin.sym} 1200 -60 0 0 {name=l62 lab=amp}
C {lab_pin.sym} 1200 -40 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1200 80 0 0 {name=l64 lab=lat}
C {lab_pin.sym} 1200 100 0 0 {name=l65 lab=lat_n}
C {lab_pin.sym} 1200 120 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1200 140 0 0 {name=l67 lab=vss}
C {mdac_unit.sym} 1400 0 0 0 {name=xu1}
C {mdac_unit.sym} 1560 0 0 0 {name=xu2}
C {mdac_unit.sym} 1720 0 0 0 {name=xu3}
C {mdac_unit.sym} 1880 0 0 0 {name=xu4}
C {mdac_unit.sym} 2040 0 0 0 {name=xu5}
C {mdac_unit.sym} 2200 0 0 0 {name=xu6}
C {mdac_unit.sym} 2360 0 0 0 {name=xu7}
C {mdac_unit.sym} 2520 0 0 0 {name=xu8}
C {mdac_unit.sym} 2680 0 0 0 {name=xu9}
C {mdac_unit.sym} 2840 0 0 0 {name=xu10}
C {mdac_unit.sym} 3000 0 0 0 {name=xu11}
C {mdac_unit.sym} 3160 0 0 0 {name=xu12}
C {mdac_unit.sym} 3320 0 0 0 {name=xu13}
C {mdac_unit.sym} 3480 0 0 0 {name=xu14}
C {mdac_latch.sym} 1400 60 0 0 {name=xl1}
C {mdac_latch.sym} 1560 60 0 0 {name=xl2}
C {mdac_latch.sym} 1720 60 0 0 {name=xl3}
C {mdac_latch.sym} 1880 60 0 0 {name=xl4}
C {mdac_latch.sym} 2040 60 0 0 {name=xl5}
C {mdac_latch.sym} 2200 60 0 0 {name=xl6}
C {mdac_latch.sym} 2360 60 0 0 {name=xl7}
C {mdac_latch.sym} 2520 60 0 0 {name=xl8}
C {mdac_latch.sym} 2680 60 0 0 {name=xl9}
C {mdac_latch.sym} 2840 60 0 0 {name=xl10}
C {mdac_latch.sym} 3000 60 0 0 {name=xl11}
C {mdac_latch.sym} 3160 60 0 0 {name=xl12}
C {mdac_latch.sym} 3320 60 0 0 {name=xl13}
C {mdac_latch.sym} 3480 60 0 0 {name=xl14}
C {capa.sym} 1440 250 0 0 {name=Cw_c1 m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 1440 280 0 0 {name=l68 lab=vss}
C {capa.sym} 1600 250 0 0 {name=Cw_c2 m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 1600 280 0 0 {name=l69 lab=vss}
C {capa.sym} 1760 250 0 0 {name=Cw_c3 m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 1760 280 0 0 {name=l70 lab=vss}
C {capa.sym} 1920 250 0 0 {name=Cw_c4 m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 1920 280 0 0 {name=l71 lab=vss}
C {capa.sym} 2080 250 0 0 {name=Cw_c5 m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 2080 280 0 0 {name=l72 lab=vss}
C {capa.sym} 2240 250 0 0 {name=Cw_c6 m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 2240 280 0 0 {name=l73 lab=vss}
C {capa.sym} 2400 250 0 0 {name=Cw_c7 m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 2400 280 0 0 {name=l74 lab=vss}
C {capa.sym} 2560 250 0 0 {name=Cw_c8 m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 2560 280 0 0 {name=l75 lab=vss}
C {capa.sym} 2720 250 0 0 {name=Cw_c9 m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 2720 280 0 0 {name=l76 lab=vss}
C {capa.sym} 2880 250 0 0 {name=Cw_c10 m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 2880 280 0 0 {name=l77 lab=vss}
C {capa.sym} 3040 250 0 0 {name=Cw_c11 m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 3040 280 0 0 {name=l78 lab=vss}
C {capa.sym} 3200 250 0 0 {name=Cw_c12 m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 3200 280 0 0 {name=l79 lab=vss}
C {capa.sym} 3360 250 0 0 {name=Cw_c13 m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 3360 280 0 0 {name=l80 lab=vss}
C {capa.sym} 3520 250 0 0 {name=Cw_c14 m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 3520 280 0 0 {name=l81 lab=vss}
C {capa.sym} 100 430 0 0 {name=Cw_shp m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 100 400 0 0 {name=l82 lab=shp}
C {lab_pin.sym} 100 460 0 0 {name=l83 lab=vss}
C {capa.sym} 200 430 0 0 {name=Cw_shn m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 200 400 0 0 {name=l84 lab=shn}
C {lab_pin.sym} 200 460 0 0 {name=l85 lab=vss}
C {capa.sym} 300 430 0 0 {name=Cw_vsum m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 300 400 0 0 {name=l86 lab=vsum}
C {lab_pin.sym} 300 460 0 0 {name=l87 lab=vss}
C {capa.sym} 400 430 0 0 {name=Cw_inp m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 400 400 0 0 {name=l88 lab=inp}
C {lab_pin.sym} 400 460 0 0 {name=l89 lab=vss}
C {capa.sym} 500 430 0 0 {name=Cw_inn m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 500 400 0 0 {name=l90 lab=inn}
C {lab_pin.sym} 500 460 0 0 {name=l91 lab=vss}
C {capa.sym} 600 430 0 0 {name=Cw_outp m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 600 400 0 0 {name=l92 lab=outp}
C {lab_pin.sym} 600 460 0 0 {name=l93 lab=vss}
C {capa.sym} 700 430 0 0 {name=Cw_outn m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 700 400 0 0 {name=l94 lab=outn}
C {lab_pin.sym} 700 460 0 0 {name=l95 lab=vss}
C {capa.sym} 800 430 0 0 {name=Cw_vrp m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 800 400 0 0 {name=l96 lab=vrp}
C {lab_pin.sym} 800 460 0 0 {name=l97 lab=vss}
C {capa.sym} 900 430 0 0 {name=Cw_vrn m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 900 400 0 0 {name=l98 lab=vrn}
C {lab_pin.sym} 900 460 0 0 {name=l99 lab=vss}
C {capa.sym} 1000 430 0 0 {name=Cw_samp m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 1000 400 0 0 {name=l100 lab=samp}
C {lab_pin.sym} 1000 460 0 0 {name=l101 lab=vss}
C {capa.sym} 1100 430 0 0 {name=Cw_sum_bst m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 1100 400 0 0 {name=l102 lab=sum_bst}
C {lab_pin.sym} 1100 460 0 0 {name=l103 lab=vss}
C {capa.sym} 1200 430 0 0 {name=Cw_amp m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 1200 400 0 0 {name=l104 lab=amp}
C {lab_pin.sym} 1200 460 0 0 {name=l105 lab=vss}
C {capa.sym} 1300 430 0 0 {name=Cw_amp_bst m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 1300 400 0 0 {name=l106 lab=amp_bst}
C {lab_pin.sym} 1300 460 0 0 {name=l107 lab=vss}
C {capa.sym} 1400 430 0 0 {name=Cw_lat m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 1400 400 0 0 {name=l108 lab=lat}
C {lab_pin.sym} 1400 460 0 0 {name=l109 lab=vss}
