cmp_offset: comparator offset and m = 13 threshold against the ladder
* ----------------------------------------------------------------------------
* cmp_offset.sp   comparator offset and threshold by bisection
* ----------------------------------------------------------------------------

.param vd = 0

* ---------------------------------------------------------------- supplies
vdd     vdd     0       {vdd}
vlevel  level   0       {vdd}
vcmsrc  cmref   0       {vcm}

* ---------------------------------------------------------------- references
vrefp   refps   0       {vrefp}
vrefn   refns   0       {vrefn}
rrefp   refps   vrefp   50
rrefn   refns   vrefn   50
ven     ens     0       {vdd}
ren     ens     en      50

xladder vdd 0 en vrefp vrefn vrp vrn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+       t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 ladder

* ---------------------------------------------------------------- signal
* Each side carries the hold capacitor that an OTA output drives.
vinp    inps    0       {vcm}
vinn    inns    0       {vcm}
rinp    inps    inp     50
rinn    inns    inn     50
chp     inp     0       0.5p
chn     inn     0       0.5p

* ---------------------------------------------------------------- clock
vclk    clks    0       pulse(0 {vdd} 2n 0.2n 0.2n 5n 20n)
rclk    clks    clk     50
* track switches open 0.5 ns ahead of the clock, gate at about vsum + vdd
vtrk    trks    0       pulse({vdd + 1.1} 0 1.5n 0.2n 0.2n 6n 20n)
rtrk    trks    trk     50

* ---------------------------------------------------------------- comparators
xzero   vdd 0 inp inn t16 t16 clk out0 outb0 trk comparator
xtop    vdd 0 inp inn t29 t3 clk out13 outb13 trk comparator
cl0     out0    0       10f
clb0    outb0   0       10f
cl13    out13   0       10f
clb13   outb13  0       10f

.control
set noaskquit
op
let tmp = v(cmref)
set vcm_text = "$&tmp"
let tmp = v(level)
set vdd_text = "$&tmp"
let tmp = v(t29) - v(t3)
set ref_text = "$&tmp"
let tmp = v(t29)
set t29_text = "$&tmp"
let tmp = v(t3)
set t3_text = "$&tmp"

* Persistent values live in the const plot, because every tran opens a new plot.
setplot const
let vcm_v = $vcm_text
let vdd_v = $vdd_text
let ref13 = $ref_text
let valid = 1
let kick = 0
let result = vector(2)
let centre = vector(2)
let centre[1] = ref13
let span = 0.1
let which = 0

* ---------------------------------------------------------------- bisection
while which < 2
  let lo = centre[which] - span/2
  let hi = centre[which] + span/2
  let step = 0
  while step < 14
    let mid = (lo + hi)/2
    let vp = vcm_v + mid/2
    let vn = vcm_v - mid/2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    tran 2p 7n 0 2p
    let last = length(time) - 1
    let pick = v(out0)[last]
    if const.which = 1
      let pick = v(out13)[last]
    end
    let kick_now = vecmax(abs(v(t29) - $t29_text))
    let kick_low = vecmax(abs(v(t3) - $t3_text))
    if kick_low > kick_now
      let kick_now = kick_low
    end
    set pick_text = "$&pick"
    set kick_text = "$&kick_now"
    setplot const
    destroy all
    let decision = $pick_text
    if which = 1
      if $kick_text > kick
        let kick = $kick_text
      end
    end
    * A metastable decision puts the input within microvolts of the threshold, so the search stops there.
    if abs(decision - vdd_v/2) < vdd_v/4
      let lo = mid
      let hi = mid
    end
    if decision > vdd_v/2
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  let result[which] = (lo + hi)/2
  if abs(result[which] - centre[which]) > 0.45*span
    let valid = 0
  end
  let which = which + 1
end

* ---------------------------------------------------------------- figures
if valid = 1
  let offset_mv = result[0]*1000
  let error13_mv = (result[1] - ref13)*1000
  let kick_mv = kick*1000
  echo "offset_mv = $&offset_mv"
  echo "threshold13_error_mv = $&error13_mv"
  echo "tap_kick_mv = $&kick_mv"
else
  echo "cmp_offset: a threshold left the search range"
end
.endc

.end
