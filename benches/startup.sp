startup: bias start-up from en and from a slow supply ramp
* ----------------------------------------------------------------------------
* startup.sp   bias start-up from en and from a supply ramp
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- enable run
* The supply is on from the start and en rises at 200 ns.
vdda    vdda    0       {vdd}
vena    enas    0       pwl(0 0 200n 0 201n {vdd})
rena    enas    ena     50
xbiasa  vdda 0 ena shaa mdaca vsuma rdya bias
vsha    shaa    loadsa  0
vmda    mdaca   loadma  0

* ---------------------------------------------------------------- ramp run
* en follows the supply, which ramps from 0 to vdd in 10 us.
vddb    vddb    0       pwl(0 0 10u {vdd})
venb    enbs    0       pwl(0 0 10u {vdd})
renb    enbs    enb     50
xbiasb  vddb 0 enb shab mdacb vsumb rdyb bias
vshb    shab    loadsb  0
vmdb    mdacb   loadmb  0

* ---------------------------------------------------------------- loads
* Each output drives the ib input of its own OTA. The OTAs rest in hold (run low), with their
* outputs on ladder tap 16 and their inputs on the bias's own vsum.
vrefp   refps   0       {vrefp}
vrefn   refns   0       {vrefn}
rrefpa  refps   vrefpa  50
rrefna  refns   vrefna  50
rrefpb  refps   vrefpb  50
rrefnb  refns   vrefnb  50
xladda  vdda 0 ena vrefpa vrefna vrpa vrna a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15
+       tapa a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 ladder
xladdb  vddb 0 enb vrefpb vrefnb vrpb vrnb b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15
+       tapb b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 ladder
xshaa   vdda 0 vsuma vsuma shpa shna loadsa tapa tapa 0 0 0 vsuma sha_ota
xmdaa   vdda 0 vsuma vsuma mdpa mdna loadma tapa tapa 0 0 0 vsuma mdac_ota
xshab   vddb 0 vsumb vsumb shpb shnb loadsb tapb tapb 0 0 0 vsumb sha_ota
xmdab   vddb 0 vsumb vsumb mdpb mdnb loadmb tapb tapb 0 0 0 vsumb mdac_ota

* Every node starts at 0 V, so start-up is shown from a dead state. Gear integration
* is used because trapezoidal ringing shows as a 10% error in the probe currents.
.options method=gear
.tran 0.5n 11u 0 1n uic

.control
set noaskquit
run

let design = 10e-6
let ten = 201n - 0.5n
let valid = 1

* ---------------------------------------------------------------- enable
let window = time gt 1.5u
let window = window * (time lt 2u)
let final_sha = 0
let final_mdac = 0
let final_sha = mean(i(vsha)*window)/mean(window)
let final_mdac = mean(i(vmda)*window)/mean(window)
if final_sha < design/2
  let valid = 0
end
if final_mdac < design/2
  let valid = 0
end

* last time outside the 2% band, within the enable run window
let early = time lt 2u
let off_sha = (abs(i(vsha)/final_sha - 1) gt 0.02) * early
let off_mdac = (abs(i(vmda)/final_mdac - 1) gt 0.02) * early
let last_sha = 0
let last_mdac = 0
let last_sha = vecmax(time*off_sha)
let last_mdac = vecmax(time*off_mdac)
let last = last_sha
if last_mdac > last
  let last = last_mdac
end
if last < ten
  let valid = 0
end
let enable_ns = (last - ten)*1e9

* ready and vsum
let rdy_high = (v(rdya) gt v(vdda)/2) * early
let rdy_low = (1 - rdy_high) * early
let rdy_last_low = vecmax(time*rdy_low)
let rdy_ok = vecmax(rdy_high)
let rdy_ns = (rdy_last_low - ten)*1e9
let vsum_v = mean(v(vsuma)*window)/mean(window)

* ---------------------------------------------------------------- ramp
let tail = time gt 10.8u
let ramp_sha = 0
let ramp_mdac = 0
let ramp_sha = mean(i(vshb)*tail)/mean(tail)
let ramp_mdac = mean(i(vmdb)*tail)/mean(tail)
let ratio_sha = ramp_sha/final_sha
let ratio_mdac = ramp_mdac/final_mdac
let ramp_ratio = ratio_sha
if abs(ratio_mdac - 1) > abs(ratio_sha - 1)
  let ramp_ratio = ratio_mdac
end
if ramp_sha < design/2
  let valid = 0
end
if ramp_mdac < design/2
  let valid = 0
end

* ---------------------------------------------------------------- figures
if valid = 1
  echo "enable_ns = $&enable_ns"
  echo "ramp_ratio = $&ramp_ratio"
  if rdy_ok = 1
    echo "rdy_ns = $&rdy_ns"
  else
    echo "startup: rdy never rose"
  end
  echo "vsum_v = $&vsum_v"
  let ib_ua = final_sha*1e6
  echo "ib_sha_ua = $&ib_ua"
else
  echo "startup: a bias current stayed below half its design value or never settled"
end
.endc

.end
