* wake: whole converter from power-down to the first good code
* ----------------------------------------------------------------------------
* wake.sp   wake-up from power-down at a DC input
* ----------------------------------------------------------------------------
* The run starts in power-down (en low, operating point of the off state)
* and en rises at 400.3 ns, off the clock edges. The CMFB capacitors start as
* power-down leaves them.
.include spice/sha.sp
.include spice/mdac.sp
.include spice/flash1.sp
.include spice/flash2.sp
.include spice/adc_core.sp
.include spice/adc_top.sp
.model rsd_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/rsd_cosim.vvp"]

.include benches/sources.sp

.param en_at      = 400.3n
.param clk_pulses = 0
.param vdc        = 0.3672

vinp inp_src 0 {vcm + 0.5 * vdc}
vinn inn_src 0 {vcm - 0.5 * vdc}

xdut vdd 0 vinp vinn vrefp vrefn vcm clk en code5 code4 code3 code2 code1 code0 code_ch
+ valid adc_top

* KLU runs this size of circuit about 1.6 times faster than the default solver
.options klu
.tran 2n 2.4u
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save clk en vinp vinn xdut.xcore.ps_bst code5 code4 code3 code2 code1 code0 code_ch valid
run
* every time point is kept, so the switch opening is found exactly
let vid = v(vinp) - v(vinn)
let ps_bst = v(xdut.xcore.ps_bst)
wrdata wake.dat clk en vid ps_bst code5 code4 code3 code2 code1 code0 code_ch valid
.endc
.end
