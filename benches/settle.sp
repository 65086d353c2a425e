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

.include benches/sources.sp

* The clock stops low after its last pulse.
.param en_at      = 5n
.param clk_pulses = 7
.param f_last     = {edge0 + (2 * clk_pulses - 1) * half}
.param t_zero = {f_last - 0.5 * half}
.param fin    = 500k

* full-scale sine through zero between the last two samples
vinp inp_src 0 sin({vcm} 0.25 {fin} {t_zero - 1 / fin})
vinn inn_src 0 sin({vcm} -0.25 {fin} {t_zero - 1 / fin})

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
