* burst: a burst of codes, power-down, and a second wake-up
* ----------------------------------------------------------------------------
* burst.sp   burst, power-down and second wake-up at a DC input
* ----------------------------------------------------------------------------
* The first burst starts from the off state's operating point and gives 16
* codes. The second wake-up starts from what the burst and 1.2 us of
* power-down leave on the CMFB, booster and bias nodes. The current from the
* supply, references and common mode goes to the data, and the figure script
* takes the burst's charge and the current after it from there.
.include spice/sha.sp
.include spice/mdac.sp
.include spice/flash1.sp
.include spice/flash2.sp
.include spice/adc_core.sp
.include spice/adc_top.sp
.model rsd_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/rsd_cosim.vvp"]

.include benches/sources.sp

.param en_at      = 100.3n
.param clk_pulses = 0
.param en_off     = 2.2003u
.param en_again   = 3.4003u
.param vdc        = 0.3672

vinp inp_src 0 {vcm + 0.5 * vdc}
vinn inn_src 0 {vcm - 0.5 * vdc}

xdut vdd 0 vinp vinn vrefp vrefn vcm clk en code5 code4 code3 code2 code1 code0 code_ch
+ valid adc_top

* KLU runs this size of circuit about 1.6 times faster than the default solver
.options klu
.tran 2n 4.9u
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save clk en vinp vinn xdut.xcore.ps_bst code5 code4 code3 code2 code1 code0 code_ch valid vsupply#branch vrefp_src#branch vrefn_src#branch vcm_src#branch
run
let vid = v(vinp) - v(vinn)
let ps_bst = v(xdut.xcore.ps_bst)
let supply = -(vsupply#branch + vrefp_src#branch + vrefn_src#branch + vcm_src#branch)
wrdata burst.dat clk en vid ps_bst supply code5 code4 code3 code2 code1 code0 code_ch valid
.endc
.end
