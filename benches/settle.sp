* settle: S&H settling on the largest step of a full-scale 500 kHz sine
* ----------------------------------------------------------------------------
* settle.sp   S&H settling, largest sine step, real loads
* ----------------------------------------------------------------------------
* The converter runs whole, so the S&H sees the stage-1 flash firing and the
* MDAC bank that still holds a sample from two periods earlier. The clock
* stops low after its last pulse, so channel A holds its last sample for 2 us
* and that hold gives the final value.
.include spice/sha.sp
.include spice/mdac.sp
.include spice/flash1.sp
.include spice/flash2.sp
.include spice/adc_core.sp

* timing
.param half   = 90.9n
.param clk_td = 20n
.param pulses = 7
.param f_last = {clk_td + 0.25n + (2 * pulses - 1) * half}
.param t_zero = {f_last - 0.5 * half}
.param fin    = 500k

* supply and references, 50 ohm each
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vrefp_src refp_src 0 {vrefp}
rrefp refp_src vrefp 50
vrefn_src refn_src 0 {vrefn}
rrefn refn_src vrefn 50
vcm_src cm_src 0 {vcm}
rcm cm_src vcm 50

* clock stops low after its last pulse
vclk clk_src 0 pulse(0 {vdd} {clk_td} 0.5n 0.5n {half-0.5n} {2*half} {pulses})
rclk clk_src clk 50
ven en_src 0 pwl(0 0 5n 0 6n {vdd})
ren en_src en 50

* full-scale sine through zero between the last two samples
vinp inp_src 0 sin({vcm} 0.25 {fin} {t_zero - 1 / fin})
vinn inn_src 0 sin({vcm} -0.25 {fin} {t_zero - 1 / fin})
rinp inp_src vinp 50
rinn inn_src vinn 50

xdut vdd 0 vinp vinn vrefp vrefn vcm clk en
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 s1 s2 s3 s4 s5 s6 s7 clk_dig ch rdy
+ adc_core

.meas tran out_read  find par('v(xdut.shp) - v(xdut.shn)') at={f_last + half}
.meas tran out_final find par('v(xdut.shp) - v(xdut.shn)') at={f_last + 2u}
.meas tran out_prev  find par('v(xdut.shp) - v(xdut.shn)') at={f_last + 0.2n}
.meas tran cm_read   find par('(v(xdut.shp) + v(xdut.shn)) / 2 - v(xdut.t16)') at={f_last + half}

* KLU runs this size of circuit about 1.6 times faster than the default solver
.options klu
.tran 1n {f_last + 2.05u}
* figures
.meas tran error_mv    param='1000 * abs(out_read - out_final)'
.meas tran step_mv     param='1000 * abs(out_final - out_prev)'
.meas tran cm_error_mv param='1000 * cm_read'
.end
