* flash: outer thresholds of both flashes in the converter
* ----------------------------------------------------------------------------
* flash.sp   in-situ outer thresholds of both flashes
* ----------------------------------------------------------------------------
* Sample j (edge first + j) steps across one outer threshold. Even samples
* go to stage-1 comparator 1 or 14 (vid near -+406.25 mV), odd samples to
* stage-2 comparator 1 or 7, whose residue threshold of -+375 mV is reached
* only at the ends of the range (vid near -+484.375 mV). The first 16
* samples take the low side, the last 16 the high side.
.include spice/sha.sp
.include spice/mdac.sp
.include spice/flash1.sp
.include spice/flash2.sp
.include spice/adc_core.sp

.include benches/sources.sp

.param en_at      = 5n
.param clk_pulses = 0
* The staircase starts once both common modes have settled from the wake-up
* (failure note 30), so that it measures the thresholds of steady operation.
.param first      = 10
.param samples    = 32
.param step1      = 3m
.param step2      = 1.25m
* The residue at the ends of the range comes out about 30 mV larger than
* 8 vid - 3.5 V at tt, so the stage-2 staircase is centred 4 mV further in.
.param centre2    = 0.480375

* ---------------------------------------------------------------- input
* Each step lands 20 ns after the previous sampling instant.
.param t0 = {edge0 + (first - 1) * half + 20n}
bindex index 0 v = {min(max(floor((time - t0) / half) + 1, 0), samples - 1)}
bstep stair_ctl 0 v = {(time > t0 - half ? 1 : 0)
+  * ((floor(v(index) / 16) > 0.5 ? 1 : -1)
+  * ((v(index) - 2 * floor(v(index) / 2)) > 0.5 ? centre2 : 0.40625)
+  + ((v(index) - 2 * floor(v(index) / 2)) > 0.5 ? step2 : step1)
+  * (floor((v(index) - 16 * floor(v(index) / 16)) / 2) - 3.5))}
rstair stair_ctl stair 1k
cstair stair 0 1p
einp inp_src 0 value = {vcm + 0.5 * v(stair)}
einn inn_src 0 value = {vcm - 0.5 * v(stair)}

* ---------------------------------------------------------------- converter
xdut vdd 0 vinp vinn vrefp vrefn vcm clk en
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 s1 s2 s3 s4 s5 s6 s7 clk_dig ch rdy
+ adc_core

* logic inputs, one flop D pin each
cl1  c1  0 2f
cl2  c2  0 2f
cl3  c3  0 2f
cl4  c4  0 2f
cl5  c5  0 2f
cl6  c6  0 2f
cl7  c7  0 2f
cl8  c8  0 2f
cl9  c9  0 2f
cl10 c10 0 2f
cl11 c11 0 2f
cl12 c12 0 2f
cl13 c13 0 2f
cl14 c14 0 2f
cm1  s1  0 2f
cm2  s2  0 2f
cm3  s3  0 2f
cm4  s4  0 2f
cm5  s5  0 2f
cm6  s6  0 2f
cm7  s7  0 2f

* KLU runs this size of circuit about 1.6 times faster than the default solver
.options klu
.tran 2n {edge0 + (first + samples + 1) * half + 15n}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save clk xdut.cmp xdut.fl_bst xdut.shp xdut.shn xdut.resp xdut.resn xdut.t3 xdut.t29 xdut.t4 xdut.t28 xdut.t16
+ c1 c14 s1 s7
+ xdut.xflash1.x1.gate_inp xdut.xflash1.x1.gate_inn xdut.xflash1.x1.gate_refp xdut.xflash1.x1.gate_refn
+ xdut.xflash1.x14.gate_inp xdut.xflash1.x14.gate_inn xdut.xflash1.x14.gate_refp xdut.xflash1.x14.gate_refn
+ xdut.xflash2.x1.gate_inp xdut.xflash2.x1.gate_inn xdut.xflash2.x1.gate_refp xdut.xflash2.x1.gate_refn
+ xdut.xflash2.x7.gate_inp xdut.xflash2.x7.gate_inn xdut.xflash2.x7.gate_refp xdut.xflash2.x7.gate_refn
run
let cmp = v(xdut.cmp)
let fl_bst = v(xdut.fl_bst)
let sh = v(xdut.shp) - v(xdut.shn)
let res = v(xdut.resp) - v(xdut.resn)
let ref_c1 = v(xdut.t3) - v(xdut.t29)
let ref_c14 = v(xdut.t29) - v(xdut.t3)
let ref_s1 = v(xdut.t4) - v(xdut.t28)
let ref_s7 = v(xdut.t28) - v(xdut.t4)
let cm_c1 = (v(xdut.xflash1.x1.gate_inp) + v(xdut.xflash1.x1.gate_inn) - v(xdut.xflash1.x1.gate_refp) - v(xdut.xflash1.x1.gate_refn)) / 2
let cm_c14 = (v(xdut.xflash1.x14.gate_inp) + v(xdut.xflash1.x14.gate_inn) - v(xdut.xflash1.x14.gate_refp) - v(xdut.xflash1.x14.gate_refn)) / 2
let cm_s1 = (v(xdut.xflash2.x1.gate_inp) + v(xdut.xflash2.x1.gate_inn) - v(xdut.xflash2.x1.gate_refp) - v(xdut.xflash2.x1.gate_refn)) / 2
let cm_s7 = (v(xdut.xflash2.x7.gate_inp) + v(xdut.xflash2.x7.gate_inn) - v(xdut.xflash2.x7.gate_refp) - v(xdut.xflash2.x7.gate_refn)) / 2
let out_c1 = v(c1)
let out_c14 = v(c14)
let out_s1 = v(s1)
let out_s7 = v(s7)
wrdata flash.dat cmp fl_bst sh res ref_c1 ref_c14 ref_s1 ref_s7 cm_c1 cm_c14 cm_s1 cm_s7 out_c1 out_c14 out_s1 out_s7
.endc
.end
