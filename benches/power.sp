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

.param half   = 90.9n
.param clk_td = 20n
.param from   = {clk_td + 0.25n + 12 * half}
.param span   = {22 * half}

* supply and references, 50 ohm each
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vrefp_src refp_src 0 {vrefp}
rrefp refp_src vrefp 50
vrefn_src refn_src 0 {vrefn}
rrefn refn_src vrefn 50
vcm_src cm_src 0 {vcm}
rcm cm_src vcm 50

vclk clk_src 0 pulse(0 {vdd} {clk_td} 0.5n 0.5n {half-0.5n} {2*half})
rclk clk_src clk 50
ven en_src 0 pwl(0 0 5n 0 6n {vdd})
ren en_src en 50

vinp inp_src 0 sin({vcm} 0.25 500k)
vinn inn_src 0 sin({vcm} -0.25 500k)
rinp inp_src vinp 50
rinn inn_src vinn 50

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
