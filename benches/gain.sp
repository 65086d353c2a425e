* gain: sampling-path gain of each S&H channel, one mismatch sample
* ----------------------------------------------------------------------------
* gain.sp   channel gain mismatch from two DC levels per channel
* ----------------------------------------------------------------------------
* Edges are numbered from the first clock rise. A sample taken at an even
* (rising) edge is channel B's, at an odd (falling) edge channel A's. Each
* channel samples -0.25 V at edges 8 and 9, then +0.25 V at edges 10 and 11.
.include spice/sha.sp
.include spice/mdac.sp
.include spice/flash1.sp
.include spice/flash2.sp
.include spice/adc_core.sp

.param half   = 90.9n
.param clk_td = 20n
.param e8     = {clk_td + 0.25n + 8 * half}
.param level  = 0.25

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

* input steps 20 ns after edge 9
vinp inp_src 0 pwl(0 {vcm - 0.5 * level} {e8 + half + 20n} {vcm - 0.5 * level}
+ {e8 + half + 21n} {vcm + 0.5 * level})
vinn inn_src 0 pwl(0 {vcm + 0.5 * level} {e8 + half + 20n} {vcm + 0.5 * level}
+ {e8 + half + 21n} {vcm - 0.5 * level})
rinp inp_src vinp 50
rinn inn_src vinn 50

xdut vdd 0 vinp vinn vrefp vrefn vcm clk en
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 s1 s2 s3 s4 s5 s6 s7 clk_dig ch rdy
+ adc_core

* inputs at the sampling instants, outputs at the end of each hold
* A sample taken at edge n is held until edge n+1.
.meas tran in_b1 find par('v(vinp) - v(vinn)') at={e8 + 0.3n}
.meas tran in_a1 find par('v(vinp) - v(vinn)') at={e8 + half + 0.3n}
.meas tran in_b2 find par('v(vinp) - v(vinn)') at={e8 + 2 * half + 0.3n}
.meas tran in_a2 find par('v(vinp) - v(vinn)') at={e8 + 3 * half + 0.3n}
.meas tran out_b1 find par('v(xdut.shp) - v(xdut.shn)') at={e8 + half - 1n}
.meas tran out_a1 find par('v(xdut.shp) - v(xdut.shn)') at={e8 + 2 * half - 1n}
.meas tran out_b2 find par('v(xdut.shp) - v(xdut.shn)') at={e8 + 3 * half - 1n}
.meas tran out_a2 find par('v(xdut.shp) - v(xdut.shn)') at={e8 + 4 * half - 1n}

* KLU runs this size of circuit about 1.6 times faster than the default solver
.options klu
.tran 2n {e8 + 4 * half + 2n}
* figures
.meas tran gain_a       param='(out_a2 - out_a1) / (in_a2 - in_a1)'
.meas tran gain_b       param='(out_b2 - out_b1) / (in_b2 - in_b1)'
.meas tran mismatch_pct param='100 * (gain_a / gain_b - 1)'
.end
