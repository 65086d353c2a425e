v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* ladder.sch   reference ladder of the flash comparators
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {ladder} 0 -800 0 0 0.5 0.5 {}
T {32 equal steps from vrn to vrp, tapped at t1 to t31 for the comparators.
The switches tie the ends to vrefp and vrefn while en is high.} 0 -740 0 0 0.2 0.2 {}
T {wire load estimates} 0 -660 0 0 0.25 0.25 {}
N 300 -420 300 -380 {}
N 300 -180 300 -140 {}
N 160 -280 220 -280 {}
N 160 -340 220 -340 {}
N 160 -220 220 -220 {}
N 380 -340 500 -340 {}
N 500 -340 600 -340 {}
N 600 -340 600 -300 {}
N 380 -220 440 -220 {}
N 440 -220 440 2580 {}
N 440 2580 520 2580 {}
N 520 2580 600 2580 {}
N 600 2580 600 2540 {}
N 600 1860 600 1840 {}
N 600 1840 600 1820 {}
N 600 1840 720 1840 {}
N 720 1840 800 1840 {}
N 600 1140 600 1120 {}
N 600 1120 600 1100 {}
N 600 1120 720 1120 {}
N 720 1120 800 1120 {}
N 600 420 600 400 {}
N 600 400 600 380 {}
N 600 400 720 400 {}
N 720 400 800 400 {}
N 660 2440 720 2440 {}
N 720 2440 800 2440 {}
N 660 2360 720 2360 {}
N 720 2360 800 2360 {}
N 660 2280 720 2280 {}
N 720 2280 800 2280 {}
N 660 2200 720 2200 {}
N 720 2200 800 2200 {}
N 660 2120 720 2120 {}
N 720 2120 800 2120 {}
N 660 2040 720 2040 {}
N 720 2040 800 2040 {}
N 660 1960 720 1960 {}
N 720 1960 800 1960 {}
N 660 1720 720 1720 {}
N 720 1720 800 1720 {}
N 660 1640 720 1640 {}
N 720 1640 800 1640 {}
N 660 1560 720 1560 {}
N 720 1560 800 1560 {}
N 660 1480 720 1480 {}
N 720 1480 800 1480 {}
N 660 1400 720 1400 {}
N 720 1400 800 1400 {}
N 660 1320 720 1320 {}
N 720 1320 800 1320 {}
N 660 1240 720 1240 {}
N 720 1240 800 1240 {}
N 660 1000 720 1000 {}
N 720 1000 800 1000 {}
N 660 920 720 920 {}
N 720 920 800 920 {}
N 660 840 720 840 {}
N 720 840 800 840 {}
N 660 760 720 760 {}
N 720 760 800 760 {}
N 660 680 720 680 {}
N 720 680 800 680 {}
N 660 600 720 600 {}
N 720 600 800 600 {}
N 660 520 720 520 {}
N 720 520 800 520 {}
N 660 280 720 280 {}
N 720 280 800 280 {}
N 660 200 720 200 {}
N 720 200 800 200 {}
N 660 120 720 120 {}
N 720 120 800 120 {}
N 660 40 720 40 {}
N 720 40 800 40 {}
N 660 -40 720 -40 {}
N 720 -40 800 -40 {}
N 660 -120 720 -120 {}
N 720 -120 800 -120 {}
N 660 -200 720 -200 {}
N 720 -200 800 -200 {}
C {iopin.sym} 300 -420 0 1 {name=p1 lab=vdd}
C {iopin.sym} 300 -140 0 0 {name=p2 lab=vss}
C {ipin.sym} 160 -280 0 0 {name=p3 lab=en}
C {iopin.sym} 160 -340 0 1 {name=p4 lab=vrefp}
C {iopin.sym} 160 -220 0 1 {name=p5 lab=vrefn}
C {opin.sym} 600 -340 0 0 {name=p6 lab=vrp}
C {opin.sym} 600 2580 0 0 {name=p7 lab=vrn}
C {opin.sym} 800 2440 0 0 {name=p8 lab=t1}
C {opin.sym} 800 2360 0 0 {name=p9 lab=t2}
C {opin.sym} 800 2280 0 0 {name=p10 lab=t3}
C {opin.sym} 800 2200 0 0 {name=p11 lab=t4}
C {opin.sym} 800 2120 0 0 {name=p12 lab=t5}
C {opin.sym} 800 2040 0 0 {name=p13 lab=t6}
C {opin.sym} 800 1960 0 0 {name=p14 lab=t7}
C {opin.sym} 800 1840 0 0 {name=p15 lab=t8}
C {opin.sym} 800 1720 0 0 {name=p16 lab=t9}
C {opin.sym} 800 1640 0 0 {name=p17 lab=t10}
C {opin.sym} 800 1560 0 0 {name=p18 lab=t11}
C {opin.sym} 800 1480 0 0 {name=p19 lab=t12}
C {opin.sym} 800 1400 0 0 {name=p20 lab=t13}
C {opin.sym} 800 1320 0 0 {name=p21 lab=t14}
C {opin.sym} 800 1240 0 0 {name=p22 lab=t15}
C {opin.sym} 800 1120 0 0 {name=p23 lab=t16}
C {opin.sym} 800 1000 0 0 {name=p24 lab=t17}
C {opin.sym} 800 920 0 0 {name=p25 lab=t18}
C {opin.sym} 800 840 0 0 {name=p26 lab=t19}
C {opin.sym} 800 760 0 0 {name=p27 lab=t20}
C {opin.sym} 800 680 0 0 {name=p28 lab=t21}
C {opin.sym} 800 600 0 0 {name=p29 lab=t22}
C {opin.sym} 800 520 0 0 {name=p30 lab=t23}
C {opin.sym} 800 400 0 0 {name=p31 lab=t24}
C {opin.sym} 800 280 0 0 {name=p32 lab=t25}
C {opin.sym} 800 200 0 0 {name=p33 lab=t26}
C {opin.sym} 800 120 0 0 {name=p34 lab=t27}
C {opin.sym} 800 40 0 0 {name=p35 lab=t28}
C {opin.sym} 800 -40 0 0 {name=p36 lab=t29}
C {opin.sym} 800 -120 0 0 {name=p37 lab=t30}
C {opin.sym} 800 -200 0 0 {name=p38 lab=t31}
C {ladder_switch.sym} 300 -280 0 0 {name=xsw}
C {ladder_top.sym} 600 40 0 0 {name=xtop}
C {lab_pin.sym} 540 40 0 0 {name=l1 lab=vss}
C {ladder_segment.sym} 600 760 0 0 {name=xs3}
C {lab_pin.sym} 540 760 0 0 {name=l2 lab=vss}
C {ladder_segment.sym} 600 1480 0 0 {name=xs2}
C {lab_pin.sym} 540 1480 0 0 {name=l3 lab=vss}
C {ladder_segment.sym} 600 2200 0 0 {name=xs1}
C {lab_pin.sym} 540 2200 0 0 {name=l4 lab=vss}
C {capa.sym} 0 -570 0 0 {name=Cw_en m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 0 -600 0 0 {name=l5 lab=en}
C {lab_pin.sym} 0 -540 0 0 {name=l6 lab=vss}
C {capa.sym} 100 -570 0 0 {name=Cw_vrefp m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 100 -600 0 0 {name=l7 lab=vrefp}
C {lab_pin.sym} 100 -540 0 0 {name=l8 lab=vss}
C {capa.sym} 200 -570 0 0 {name=Cw_vrefn m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 200 -600 0 0 {name=l9 lab=vrefn}
C {lab_pin.sym} 200 -540 0 0 {name=l10 lab=vss}
C {capa.sym} 500 -310 0 0 {name=Cw_vrp m=1 value=20f device="wire load estimate"}
C {lab_pin.sym} 500 -280 0 1 {name=l11 lab=vss}
C {capa.sym} 520 2610 0 0 {name=Cw_vrn m=1 value=20f device="wire load estimate"}
C {lab_pin.sym} 520 2640 0 1 {name=l12 lab=vss}
C {capa.sym} 720 2470 0 0 {name=Cw_t1 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 2500 0 1 {name=l13 lab=vss}
C {capa.sym} 720 2390 0 0 {name=Cw_t2 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 2420 0 1 {name=l14 lab=vss}
C {capa.sym} 720 2310 0 0 {name=Cw_t3 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 2340 0 1 {name=l15 lab=vss}
C {capa.sym} 720 2230 0 0 {name=Cw_t4 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 2260 0 1 {name=l16 lab=vss}
C {capa.sym} 720 2150 0 0 {name=Cw_t5 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 2180 0 1 {name=l17 lab=vss}
C {capa.sym} 720 2070 0 0 {name=Cw_t6 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 2100 0 1 {name=l18 lab=vss}
C {capa.sym} 720 1990 0 0 {name=Cw_t7 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 2020 0 1 {name=l19 lab=vss}
C {capa.sym} 720 1870 0 0 {name=Cw_t8 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 1900 0 1 {name=l20 lab=vss}
C {capa.sym} 720 1750 0 0 {name=Cw_t9 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 1780 0 1 {name=l21 lab=vss}
C {capa.sym} 720 1670 0 0 {name=Cw_t10 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 1700 0 1 {name=l22 lab=vss}
C {capa.sym} 720 1590 0 0 {name=Cw_t11 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 1620 0 1 {name=l23 lab=vss}
C {capa.sym} 720 1510 0 0 {name=Cw_t12 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 1540 0 1 {name=l24 lab=vss}
C {capa.sym} 720 1430 0 0 {name=Cw_t13 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 1460 0 1 {name=l25 lab=vss}
C {capa.sym} 720 1350 0 0 {name=Cw_t14 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 1380 0 1 {name=l26 lab=vss}
C {capa.sym} 720 1270 0 0 {name=Cw_t15 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 1300 0 1 {name=l27 lab=vss}
C {capa.sym} 720 1150 0 0 {name=Cw_t16 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 1180 0 1 {name=l28 lab=vss}
C {capa.sym} 720 1030 0 0 {name=Cw_t17 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 1060 0 1 {name=l29 lab=vss}
C {capa.sym} 720 950 0 0 {name=Cw_t18 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 980 0 1 {name=l30 lab=vss}
C {capa.sym} 720 870 0 0 {name=Cw_t19 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 900 0 1 {name=l31 lab=vss}
C {capa.sym} 720 790 0 0 {name=Cw_t20 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 820 0 1 {name=l32 lab=vss}
C {capa.sym} 720 710 0 0 {name=Cw_t21 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 740 0 1 {name=l33 lab=vss}
C {capa.sym} 720 630 0 0 {name=Cw_t22 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 660 0 1 {name=l34 lab=vss}
C {capa.sym} 720 550 0 0 {name=Cw_t23 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 580 0 1 {name=l35 lab=vss}
C {capa.sym} 720 430 0 0 {name=Cw_t24 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 460 0 1 {name=l36 lab=vss}
C {capa.sym} 720 310 0 0 {name=Cw_t25 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 340 0 1 {name=l37 lab=vss}
C {capa.sym} 720 230 0 0 {name=Cw_t26 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 260 0 1 {name=l38 lab=vss}
C {capa.sym} 720 150 0 0 {name=Cw_t27 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 180 0 1 {name=l39 lab=vss}
C {capa.sym} 720 70 0 0 {name=Cw_t28 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 100 0 1 {name=l40 lab=vss}
C {capa.sym} 720 -10 0 0 {name=Cw_t29 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 20 0 1 {name=l41 lab=vss}
C {capa.sym} 720 -90 0 0 {name=Cw_t30 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 -60 0 1 {name=l42 lab=vss}
C {capa.sym} 720 -170 0 0 {name=Cw_t31 m=1 value=10f device="wire load estimate"}
C {lab_pin.sym} 720 -140 0 1 {name=l43 lab=vss}
