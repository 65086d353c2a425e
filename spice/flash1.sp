* ----------------------------------------------------------------------------
* flash1.sp   stage-1 flash, 14 comparators, RSD thresholds
* ----------------------------------------------------------------------------
.subckt flash1 vdd vss inp inn
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ clk trk c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14

* comparator i: threshold m x 31.25 mV, refp = t(16+m), refn = t(16-m)
x1 vdd vss inp inn t3 t29 clk c1 cb1 trk comparator
x2 vdd vss inp inn t5 t27 clk c2 cb2 trk comparator
x3 vdd vss inp inn t7 t25 clk c3 cb3 trk comparator
x4 vdd vss inp inn t9 t23 clk c4 cb4 trk comparator
x5 vdd vss inp inn t11 t21 clk c5 cb5 trk comparator
x6 vdd vss inp inn t13 t19 clk c6 cb6 trk comparator
x7 vdd vss inp inn t15 t17 clk c7 cb7 trk comparator
x8 vdd vss inp inn t17 t15 clk c8 cb8 trk comparator
x9 vdd vss inp inn t19 t13 clk c9 cb9 trk comparator
x10 vdd vss inp inn t21 t11 clk c10 cb10 trk comparator
x11 vdd vss inp inn t23 t9 clk c11 cb11 trk comparator
x12 vdd vss inp inn t25 t7 clk c12 cb12 trk comparator
x13 vdd vss inp inn t27 t5 clk c13 cb13 trk comparator
x14 vdd vss inp inn t29 t3 clk c14 cb14 trk comparator
.ends flash1
