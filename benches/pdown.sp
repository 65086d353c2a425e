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

.include benches/sources.sp

* en never rises within the run
.param en_at      = 1
.param clk_pulses = 0
.param from       = {edge0 + 6 * half}
.param span       = {16 * half}

vinp inp_src 0 sin({vcm} 0.25 500k)
vinn inn_src 0 sin({vcm} -0.25 500k)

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
