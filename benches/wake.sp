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

.param half   = 90.9n
.param clk_td = 20n
.param t_en   = 400.3n
.param vdc    = 0.3672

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
ven en_src 0 pwl(0 0 {t_en} 0 {t_en + 1n} {vdd})
ren en_src en 50

vinp inp_src 0 {vcm + 0.5 * vdc}
vinn inn_src 0 {vcm - 0.5 * vdc}
rinp inp_src vinp 50
rinn inn_src vinn 50

xdut vdd 0 vinp vinn vrefp vrefn vcm clk en code5 code4 code3 code2 code1 code0 code_ch
+ valid adc_top

* KLU runs this size of circuit about 1.6 times faster than the default solver
.options klu
.tran 2n 2.4u
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save clk en vinp vinn code5 code4 code3 code2 code1 code0 code_ch valid
run
linearize clk en vinp vinn code5 code4 code3 code2 code1 code0 code_ch valid
let vid = v(vinp) - v(vinn)
wrdata wake.dat clk en vid code5 code4 code3 code2 code1 code0 code_ch valid
.endc
.end
