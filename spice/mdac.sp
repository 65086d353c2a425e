* ----------------------------------------------------------------------------
* mdac.sp   double-sampled gain-of-8 MDAC, two banks, one OTA
* ----------------------------------------------------------------------------
.subckt mdac vdd vss shp shn vsum resp resn vrp vrn c1 c2 c3 c4 c5 c6 c7 c8 c9 c10
+ c11 c12 c13 c14 ib tap16 vcm pa pb m1_sum_bst m2_sum_bst m1_amp_bst m2_amp_bst l1 l2 cma cmb
+ run

* bank 1 samples while clk is high, amplifies while it is low
xbank1 vdd vss shp shn vsum sum_p sum_n resp resn vrp vrn c1 c2 c3 c4 c5 c6 c7 c8 c9
+ c10 c11 c12 c13 c14 pa m1_sum_bst pb m1_amp_bst l1 mdac_bank
xbank2 vdd vss shp shn vsum sum_p sum_n resp resn vrp vrn c1 c2 c3 c4 c5 c6 c7 c8 c9
+ c10 c11 c12 c13 c14 pb m2_sum_bst pa m2_amp_bst l2 mdac_bank

* CMFB phases share the edges of the summing-node phases, which end before
* the flash fires. They are taken ahead of the boosters, so no logic gate
* sees a boosted line. While the CMFB is held, the OTA clamps its outputs to
* vcm and precharges its inputs, the bank summing nodes, to vsum.
xota vdd vss sum_p sum_n resp resn ib tap16 vcm cma cmb run vsum mdac_ota
.ends mdac
