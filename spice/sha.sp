* ----------------------------------------------------------------------------
* sha.sp   double-sampled S&H, core and OTA
* ----------------------------------------------------------------------------
.subckt sha vdd vss vinp vinn vsum shp shn ib tap16 vcm pa pb ps_bst pa_bp_bst pb_bp_bst
+ ha hb ha_bst hb_bst cma cmb run
xcore vdd vss vinp vinn vsum sum_p sum_n shp shn pa pb ps_bst pa_bp_bst pb_bp_bst
+ ha hb ha_bst hb_bst sha_core

* The CMFB phases end before the comparator clock rises, so the refresh
* capacitors never leave with charge from the flash kickback. While the CMFB
* is held, the outputs are clamped to vcm, which takes the start-up current
* that would otherwise lift tap 16, and the inputs are precharged to vsum, so
* the input pair has its common mode when the hold ends.
xota vdd vss sum_p sum_n shp shn ib tap16 vcm cma cmb run vsum sha_ota
.ends sha
