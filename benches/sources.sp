* ----------------------------------------------------------------------------
* sources.sp   supply, references, clock and enable of the converter benches
* ----------------------------------------------------------------------------
* The including deck sets en_at (the enable rise, beyond the run to hold en
* low), clk_pulses (0 runs the clock to the end) and its own inp_src and
* inn_src sources. A deck that runs a burst also sets en_off and en_again
* after this include, which overrides the defaults below.

* ---------------------------------------------------------------- timing
.param half   = 90.9n
.param clk_td = 20n
.param edge0  = {clk_td + 0.25n}

* ---------------------------------------------------------------- supply and references
* The supply comes through 0.5 Ohm, the references and common mode through 50 Ohm.
vsupply   vdd_src  0       {vdd}
rsupply   vdd_src  vdd     0.5
vrefp_src refp_src 0       {vrefp}
rrefp     refp_src vrefp   50
vrefn_src refn_src 0       {vrefn}
rrefn     refn_src vrefn   50
vcm_src   cm_src   0       {vcm}
rcm       cm_src   vcm     50

* ---------------------------------------------------------------- clock and enable
vclk      clk_src  0       pulse(0 {vdd} {clk_td} 0.5n 0.5n {half - 0.5n} {2 * half} {clk_pulses})
rclk      clk_src  clk     50
.param en_off   = 10
.param en_again = 20
ven       en_src   0       pwl(0 0 {en_at} 0 {en_at + 1n} {vdd} {en_off} {vdd} {en_off + 1n} 0
+                          {en_again} 0 {en_again + 1n} {vdd})
ren       en_src   en      50

* ---------------------------------------------------------------- input
rinp      inp_src  vinp    50
rinn      inn_src  vinn    50
