* ----------------------------------------------------------------------------
* adc_core.sp   analog part of rigpipe6, every block in transistors
* ----------------------------------------------------------------------------
.subckt adc_core vdd vss vinp vinn vrefp vrefn vcm clk en
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 s1 s2 s3 s4 s5 s6 s7 clk_dig ch rdy

* vcm sets the input common mode at the driver. Both OTAs clamp their
* outputs to it while their CMFB is held, so it carries their start-up current.
cvcm vcm vss 20f

* reference ladder and bias
xladder vdd vss en vrefp vrefn vrp vrn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 ladder
xbias vdd vss en ib_sha ib_mdac vsum rdy bias

* clock generator
xclk vdd vss clk en rdy vsum pa pb ps_bst pa_bp_bst pb_bp_bst ha hb ha_bst hb_bst
+ m1_sum_bst m2_sum_bst m1_amp_bst m2_amp_bst cmp l1 l2 clk_dig ch run cma cmb fl_bst clkgen

* signal path
xsha vdd vss vinp vinn vsum shp shn ib_sha t16 vcm pa pb ps_bst pa_bp_bst pb_bp_bst
+ ha hb ha_bst hb_bst cma cmb run sha
xflash1 vdd vss shp shn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17
+ t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 cmp fl_bst
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 flash1
xmdac vdd vss shp shn vsum resp resn vrp vrn c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12
+ c13 c14 ib_mdac t16 vcm pa pb m1_sum_bst m2_sum_bst m1_amp_bst m2_amp_bst l1 l2 cma cmb run mdac
xflash2 vdd vss resp resn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17
+ t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 cmp fl_bst
+ s1 s2 s3 s4 s5 s6 s7 flash2
.ends adc_core
