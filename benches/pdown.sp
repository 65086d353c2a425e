* pdown: power-down current with the clock running
* ----------------------------------------------------------------------------
* pdown.sp   power-down current, logic as kit cells in transistors
* ----------------------------------------------------------------------------
* en stays low. clk keeps toggling through its source, because the
* registered enable keeps the clock input path alive in power-down.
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
.param from   = {clk_td + 0.25n + 6 * half}
.param span   = {16 * half}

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
ven en_src 0 0
ren en_src en 50

vinp inp_src 0 sin({vcm} 0.25 500k)
vinn inn_src 0 sin({vcm} -0.25 500k)
rinp inp_src vinp 50
rinn inn_src vinn 50

xdut vdd 0 vinp vinn vrefp vrefn vcm clk en code5 code4 code3 code2 code1 code0 code_ch
+ valid adc_top

* current drawn from each source over eight clock periods
.meas tran supply_a avg par('-i(vsupply)') from={from} to={from + span}
.meas tran refp_a avg par('-i(vrefp_src)') from={from} to={from + span}
.meas tran refn_a avg par('-i(vrefn_src)') from={from} to={from + span}
.meas tran cm_a avg par('-i(vcm_src)') from={from} to={from + span}

* KLU runs this size of circuit about 1.6 times faster than the default solver
.options klu
.tran 2n {from + span}
* figures
.meas tran current_ua   param='1e6 * (abs(supply_a) + abs(refp_a) + abs(refn_a) + abs(cm_a))'
.meas tran supply_ua    param='1e6 * supply_a'
.meas tran reference_ua param='1e6 * (abs(refp_a) + abs(refn_a) + abs(cm_a))'
.end
