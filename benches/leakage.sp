* leakage: power-down current of each block at its own supply
* ----------------------------------------------------------------------------
* leakage.sp   power-down current of each block, one supply each
* ----------------------------------------------------------------------------
* The blocks are wired as in adc_core, but each draws from its own 0 V
* probe, so the current of every block is read apart. en stays low and clk
* keeps toggling through its source.
.include spice/flash1.sp
.include spice/flash2.sp
.include build/gates/rsd_logic.spice
.include build/gates/kit_cells.spice

.include benches/sources.sp

* en never rises within the run
.param en_at      = 1
.param clk_pulses = 0
.param from       = {edge0 + 6 * half}
.param span       = {16 * half}

vinp inp_src 0 {vcm + 0.25}
vinn inn_src 0 {vcm - 0.25}

* one probe per block
vp_ladder vdd vdd_ladder 0
vp_bias   vdd vdd_bias 0
vp_clkgen vdd vdd_clkgen 0
vp_shcore vdd vdd_shcore 0
vp_shota  vdd vdd_shota 0
vp_banks  vdd vdd_banks 0
vp_mdota  vdd vdd_mdota 0
vp_flash  vdd vdd_flash 0
vp_logic  vdd vdd_logic 0

xladder vdd_ladder 0 en vrefp vrefn vrp vrn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 ladder
xbias vdd_bias 0 en ib_sha ib_mdac vsum rdy bias
xclk vdd_clkgen 0 clk en rdy vsum pa pb ps_bst pa_bp_bst pb_bp_bst ha hb ha_bst hb_bst
+ m1_sum_bst m2_sum_bst m1_amp_bst m2_amp_bst cmp l1 l2 clk_dig ch run cma cmb fl_bst clkgen
xshcore vdd_shcore 0 vinp vinn vsum sum_p sum_n shp shn pa pb ps_bst pa_bp_bst pb_bp_bst
+ ha hb ha_bst hb_bst sha_core
xshota vdd_shota 0 sum_p sum_n shp shn ib_sha t16 vcm cma cmb run vsum sha_ota
xbank1 vdd_banks 0 shp shn vsum msum_p msum_n resp resn vrp vrn c1 c2 c3 c4 c5 c6 c7 c8 c9
+ c10 c11 c12 c13 c14 pa m1_sum_bst pb m1_amp_bst l1 mdac_bank
xbank2 vdd_banks 0 shp shn vsum msum_p msum_n resp resn vrp vrn c1 c2 c3 c4 c5 c6 c7 c8 c9
+ c10 c11 c12 c13 c14 pb m2_sum_bst pa m2_amp_bst l2 mdac_bank
xmdota vdd_mdota 0 msum_p msum_n resp resn ib_mdac t16 vcm cma cmb run vsum mdac_ota
xflash1 vdd_flash 0 shp shn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17
+ t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 cmp fl_bst
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 flash1
xflash2 vdd_flash 0 resp resn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17
+ t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 cmp fl_bst
+ s1 s2 s3 s4 s5 s6 s7 flash2
xlogic vdd_logic 0 clk_dig en rdy ch c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14
+ s1 s2 s3 s4 s5 s6 s7 code0 code1 code2 code3 code4 code5 code_ch valid rsd_logic

.meas tran ladder_a avg i(vp_ladder) from={from} to={from + span}
.meas tran bias_a   avg i(vp_bias)   from={from} to={from + span}
.meas tran clkgen_a avg i(vp_clkgen) from={from} to={from + span}
.meas tran shcore_a avg i(vp_shcore) from={from} to={from + span}
.meas tran shota_a  avg i(vp_shota)  from={from} to={from + span}
.meas tran banks_a  avg i(vp_banks)  from={from} to={from + span}
.meas tran mdota_a  avg i(vp_mdota)  from={from} to={from + span}
.meas tran flash_a  avg i(vp_flash)  from={from} to={from + span}
.meas tran logic_a  avg i(vp_logic)  from={from} to={from + span}
.meas tran refp_a   avg par('-i(vrefp_src)') from={from} to={from + span}
.meas tran refn_a   avg par('-i(vrefn_src)') from={from} to={from + span}
.meas tran cm_a     avg par('-i(vcm_src)')   from={from} to={from + span}

.options klu
.tran 2n {from + span}
* figures
.meas tran ladder_na      param='1e9 * ladder_a'
.meas tran bias_na        param='1e9 * bias_a'
.meas tran clkgen_na      param='1e9 * clkgen_a'
.meas tran sha_core_na    param='1e9 * shcore_a'
.meas tran sha_ota_na     param='1e9 * shota_a'
.meas tran mdac_banks_na  param='1e9 * banks_a'
.meas tran mdac_ota_na    param='1e9 * mdota_a'
.meas tran comparators_na param='1e9 * flash_a'
.meas tran logic_na       param='1e9 * logic_a'
.meas tran references_na  param='1e9 * (abs(refp_a) + abs(refn_a) + abs(cm_a))'
.end
