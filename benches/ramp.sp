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

* timing
.param half     = 90.9n
.param clk_td   = 20n
.param first    = 8
.param step_lsb = 15.625m

* supply and references, 50 ohm each
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vrefp_src refp_src 0 {vrefp}
rrefp refp_src vrefp 50
vrefn_src refn_src 0 {vrefn}
rrefn refn_src vrefn 50
vcm_src cm_src 0 {vcm}
rcm cm_src vcm 50

* clock and enable
vclk clk_src 0 pulse(0 {vdd} {clk_td} 0.5n 0.5n {half-0.5n} {2*half})
rclk clk_src clk 50
ven en_src 0 pwl(0 0 5n 0 6n {vdd})
ren en_src en 50

* code-centre staircase, sample k held at edge first+k
* Each step lands 20 ns after the previous sampling instant.
.param t0 = {clk_td + 0.25n + (first - 1) * half + 20n}
.param v0 = {-0.5 + 0.5 * step_lsb}
bstair stair_ctl 0 v = {v0 + step_lsb * min(max(floor((time - t0) / half) + 1, 0), 63)}
rstair stair_ctl stair 1k
cstair stair 0 1p
einp inp_src 0 value = {vcm + 0.5 * v(stair)}
einn inn_src 0 value = {vcm - 0.5 * v(stair)}
rinp inp_src vinp 50
rinn inn_src vinn 50

xdut vdd 0 vinp vinn vrefp vrefn vcm clk en code5 code4 code3 code2 code1 code0 code_ch
+ valid adc_top

* KLU runs this size of circuit about 1.6 times faster than the default solver
.options klu
.tran 2n 6.75u
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save clk vinp vinn code5 code4 code3 code2 code1 code0 code_ch valid
run
linearize clk vinp vinn code5 code4 code3 code2 code1 code0 code_ch valid
let vid = v(vinp) - v(vinn)
wrdata ramp.dat clk vid code5 code4 code3 code2 code1 code0 code_ch valid
.endc
.end
