* ----------------------------------------------------------------------------
* flash2.sp   stage-2 flash, 7 comparators
* ----------------------------------------------------------------------------
.subckt flash2 vdd vss inp inn
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ clk trk s1 s2 s3 s4 s5 s6 s7

* comparator i: threshold m x 31.25 mV, refp = t(16+m), refn = t(16-m)
x1 vdd vss inp inn t4 t28 clk s1 sb1 trk comparator
x2 vdd vss inp inn t8 t24 clk s2 sb2 trk comparator
x3 vdd vss inp inn t12 t20 clk s3 sb3 trk comparator
x4 vdd vss inp inn t16 t16 clk s4 sb4 trk comparator
x5 vdd vss inp inn t20 t12 clk s5 sb5 trk comparator
x6 vdd vss inp inn t24 t8 clk s6 sb6 trk comparator
x7 vdd vss inp inn t28 t4 clk s7 sb7 trk comparator
.ends flash2
