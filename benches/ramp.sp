* ramp: whole converter, 64-sample full-scale ramp at code centres
* ----------------------------------------------------------------------------
* ramp.sp   whole converter on a 64-sample code-centre ramp
* ----------------------------------------------------------------------------
.include spice/sha.sp
.include spice/mdac.sp
.include spice/flash1.sp
.include spice/flash2.sp
.include spice/adc_core.sp
.include spice/adc_top.sp
.model rsd_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/rsd_cosim.vvp"]

.include benches/sources.sp

.param en_at      = 5n
.param clk_pulses = 0
.param first      = 8
.param step_lsb   = 15.625m

* code-centre staircase, sample k held at edge first+k
* Each step lands 20 ns after the previous sampling instant.
.param t0 = {edge0 + (first - 1) * half + 20n}
.param v0 = {-0.5 + 0.5 * step_lsb}
bstair stair_ctl 0 v = {v0 + step_lsb * min(max(floor((time - t0) / half) + 1, 0), 63)}
rstair stair_ctl stair 1k
cstair stair 0 1p
einp inp_src 0 value = {vcm + 0.5 * v(stair)}
einn inn_src 0 value = {vcm - 0.5 * v(stair)}

xdut vdd 0 vinp vinn vrefp vrefn vcm clk en code5 code4 code3 code2 code1 code0 code_ch
+ valid adc_top

* KLU runs this size of circuit about 1.6 times faster than the default solver
.options klu
.tran 2n 6.75u
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save clk vinp vinn xdut.xcore.ps_bst code5 code4 code3 code2 code1 code0 code_ch valid
run
* every time point is kept, so the switch opening is found exactly
let vid = v(vinp) - v(vinn)
let ps_bst = v(xdut.xcore.ps_bst)
wrdata ramp.dat clk vid ps_bst code5 code4 code3 code2 code1 code0 code_ch valid
.endc
.end
