* power: whole converter at 11 MS/s with a full-scale 500 kHz sine
* ----------------------------------------------------------------------------
* power.sp   converter power, logic as kit cells in transistors
* ----------------------------------------------------------------------------
.include spice/sha.sp
.include spice/mdac.sp
.include spice/flash1.sp
.include spice/flash2.sp
.include spice/adc_core.sp
.include spice/adc_top_gates.sp
.include build/gates/rsd_logic.spice
.include build/gates/kit_cells.spice

.include benches/sources.sp

.param en_at      = 5n
.param clk_pulses = 0
.param from       = {edge0 + 12 * half}
.param span       = {22 * half}

vinp inp_src 0 sin({vcm} 0.25 500k)
vinn inn_src 0 sin({vcm} -0.25 500k)

xdut vdd 0 vinp vinn vrefp vrefn vcm clk en code5 code4 code3 code2 code1 code0 code_ch
+ valid adc_top

* power delivered by the supply, reference and common-mode sources
.meas tran power_w avg par('-(v(vdd_src) * i(vsupply) + v(refp_src) * i(vrefp_src)
+ + v(refn_src) * i(vrefn_src) + v(cm_src) * i(vcm_src))') from={from} to={from + span}
.meas tran supply_a avg par('-i(vsupply)') from={from} to={from + span}

* KLU runs this size of circuit about 1.6 times faster than the default solver
.options klu
.tran 2n {from + span}
* figures
.meas tran power_mw  param='1000 * power_w'
.meas tran supply_ua param='1e6 * supply_a'
.end
