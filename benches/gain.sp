* gain: sampling-path gain of each S&H channel, one mismatch sample
* ----------------------------------------------------------------------------
* gain.sp   channel gain mismatch from two DC levels per channel
* ----------------------------------------------------------------------------
* Edges are numbered from the first clock rise. A sample taken at an even
* (rising) edge is channel B's, at an odd (falling) edge channel A's. Each
* channel samples -0.25 V at edges 8 and 9, then +0.25 V at edges 10 and 11.
* Channel B samples -0.25 V again at edge 12, after channel A held +0.25 V
* instead of -0.25 V, so the change of its output is the memory of the
* previous sample.
.include spice/sha.sp
.include spice/mdac.sp
.include spice/flash1.sp
.include spice/flash2.sp
.include spice/adc_core.sp

.include benches/sources.sp

.param en_at      = 5n
.param clk_pulses = 0
.param e8         = {edge0 + 8 * half}
.param level      = 0.25

* input steps 20 ns after edges 9 and 11
vinp inp_src 0 pwl(0 {vcm - 0.5 * level} {e8 + half + 20n} {vcm - 0.5 * level}
+ {e8 + half + 21n} {vcm + 0.5 * level} {e8 + 3 * half + 20n} {vcm + 0.5 * level}
+ {e8 + 3 * half + 21n} {vcm - 0.5 * level})
vinn inn_src 0 pwl(0 {vcm + 0.5 * level} {e8 + half + 20n} {vcm + 0.5 * level}
+ {e8 + half + 21n} {vcm - 0.5 * level} {e8 + 3 * half + 20n} {vcm - 0.5 * level}
+ {e8 + 3 * half + 21n} {vcm + 0.5 * level})

xdut vdd 0 vinp vinn vrefp vrefn vcm clk en
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 s1 s2 s3 s4 s5 s6 s7 clk_dig ch rdy
+ adc_core

* inputs at the sampling instants, outputs at the end of each hold
* A sample taken at edge n is held until edge n+1.
.meas tran in_b1 find par('v(vinp) - v(vinn)') at={e8 + 0.3n}
.meas tran in_a1 find par('v(vinp) - v(vinn)') at={e8 + half + 0.3n}
.meas tran in_b2 find par('v(vinp) - v(vinn)') at={e8 + 2 * half + 0.3n}
.meas tran in_a2 find par('v(vinp) - v(vinn)') at={e8 + 3 * half + 0.3n}
.meas tran out_a0 find par('v(xdut.shp) - v(xdut.shn)') at={e8 - 1n}
.meas tran out_b1 find par('v(xdut.shp) - v(xdut.shn)') at={e8 + half - 1n}
.meas tran out_a1 find par('v(xdut.shp) - v(xdut.shn)') at={e8 + 2 * half - 1n}
.meas tran out_b2 find par('v(xdut.shp) - v(xdut.shn)') at={e8 + 3 * half - 1n}
.meas tran out_a2 find par('v(xdut.shp) - v(xdut.shn)') at={e8 + 4 * half - 1n}
.meas tran out_b3 find par('v(xdut.shp) - v(xdut.shn)') at={e8 + 5 * half - 1n}

* KLU runs this size of circuit about 1.6 times faster than the default solver
.options klu
.tran 2n {e8 + 5 * half + 2n}
* figures
.meas tran gain_a       param='(out_a2 - out_a1) / (in_a2 - in_a1)'
.meas tran gain_b       param='(out_b2 - out_b1) / (in_b2 - in_b1)'
.meas tran mismatch_pct param='100 * (gain_a / gain_b - 1)'
.meas tran memory_pct   param='100 * (out_b3 - out_b1) / (out_a2 - out_a0)'
.end
