* ----------------------------------------------------------------------------
* adc_top_gates.sp   rigpipe6 top, logic as kit cells in transistors
* ----------------------------------------------------------------------------
* The power benches use this top, because logic leakage is a third of the
* power-down budget. The bench includes build/gates/rsd_logic.spice.

* The kit's cell netlists give no junction areas, so each cell transistor
* holds about 1 fC, under ngspice's default charge tolerance of 10 fC. The
* time step can then span a whole clk_dig edge, and a flop captures its
* neighbour's new output. The tolerance is set below the cells' charge, for
* the whole deck, to avoid that (failure note 27).
.options chgtol=1e-16

.subckt adc_top vdd vss vinp vinn vrefp vrefn vcm clk en
+ code5 code4 code3 code2 code1 code0 code_ch valid
xcore vdd vss vinp vinn vrefp vrefn vcm clk en
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 s1 s2 s3 s4 s5 s6 s7 clk_dig ch rdy
+ adc_core
xlogic vdd vss clk_dig en rdy ch c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14
+ s1 s2 s3 s4 s5 s6 s7 code0 code1 code2 code3 code4 code5 code_ch valid rsd_logic
.ends adc_top
