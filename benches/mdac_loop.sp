mdac_ota loop gain, amplify configuration
* ----------------------------------------------------------------------------
* mdac_loop.sp  MDAC OTA loop gain in the amplify configuration
* ----------------------------------------------------------------------------
.include spice/flash2.sp

* ---------------- supplies and levels
vvdd   vdd     0  {vdd}
vvsum  vsumsrc 0  1.1
rvsum  vsumsrc vsum   50
vrun   run     0  {vdd}
vcma   cma     0  0
vcmb   cmb     0  {vdd}

* ---------------- bias
* The bias cell is stood in for by a resistor-fed pfet mirror, with the resistor
* set per corner for about 10 uA.
.param rbias = {(vdd - 0.75) / 10u}
rbias  vdd  bref  {rbias}
xbn    bref bref 0   0   sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbm    bpd  bref 0   0   sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp    bpd  bpd  vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbo    ib   bpd  vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------- reference ladder
vrefp_src refp_src 0 {vrefp}
rrefp     refp_src vrefp 50
vrefn_src refn_src 0 {vrefn}
rrefn     refn_src vrefn 50
ven       en_src   0 {vdd}
ren       en_src   en 50
vcm_src   cm_src   0 {vcm}
rcm       cm_src   vcm 50
xladder vdd 0 en vrefp vrefn vrp vrn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tap16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 ladder

* ---------------- amplifier
xdut vdd 0 inp inn otap otan ib tap16 vcm cma cmb run vsum mdac_ota

* ---------------- differential break at the outputs
* Series voltage and shunt current injection, one at a time from .control.
vbrkp  outp  otap  dc 0 ac 1
vbrkn  outn  otan  dc 0 ac 1 180
iinjp  0     outp  dc 0 ac 0
iinjn  0     outn  dc 0 ac 0 180

* ---------------- common-mode break in the CMFB
* The CMFB loop is broken at the resistor between the sense node and the sink
* gates. A floating current of 1/R across it acts as a 1 V series source, so R
* is measured first with 1 uA of DC through it.
icmf   xdut.cms  xdut.cmg  dc 0 ac 0
icmi   0         xdut.cms  dc 0 ac 0
icmr   0         xdut.cmg  dc 0

* ---------------- stored charge
* An AC analysis holds no capacitor charge, so inductors that open above 1 Hz
* set the floating nodes: the OTA inputs at vsum, and the CMFB sense node at
* the level its capacitors hold once the refresh has settled.
lholdp inp  vsum  1e12
lholdn inn  vsum  1e12
ecms   cmsdc 0 vol='v(xdut.cmref) + (v(outp) + v(outn))/2 - v(tap16)'
lcms   xdut.cms  cmsdc  1e12
.nodeset v(xdut.cms)=0.75 v(xdut.cmref)=0.75 v(outp)=0.9 v(outn)=0.9

* ---------------- amplify network
* Cf from output to summing node, 7 DAC units from the summing node to a
* reference level, bottom plates and switch junctions at the summing node.
xcfp outp inn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xcfn outn inp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xdacp1 inn tap16 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xdacp2 inn tap16 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xdacp3 inn tap16 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xdacp4 inn tap16 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xdacp5 inn tap16 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xdacp6 inn tap16 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xdacp7 inn tap16 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xdacn1 inp tap16 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xdacn2 inp tap16 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xdacn3 inp tap16 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xdacn4 inp tap16 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xdacn5 inp tap16 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xdacn6 inp tap16 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xdacn7 inp tap16 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xparp  inp  0   sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4
xparn  inn  0   sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4

* ---------------- loads
* The stage-2 flash in reset (comparator clock low), the state it is in for most of
* the settling
vcmp   cmp_src 0 0
rcmp   cmp_src cmp 50
* Track switches on, as the flash booster holds them while the OTA settles
vtrk   trk_src 0 {vdd + 1.1}
rtrk   trk_src trk 50
xflash vdd 0 outp outn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tap16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 cmp trk
+ s1 s2 s3 s4 s5 s6 s7 flash2

* ---------------- analysis
* Both CMFB phase states are run, and the worst of each figure is printed.
.control
set ok = 1
set pm_worst = 1000
set cmpm_worst = 1000
set ugf_worst = 1e15
set gbw_worst = 1e15
set gain_worst = 1000
set cmugf_worst = 1e15

* CMFB resistor
alter icmr dc=1u
op
let rcm = (v(xdut.cmg) - v(xdut.cms)) / 1u
let icmf_ac = 1 / rcm
let vsupply = v(vdd)
set rcm_ohm = "$&rcm"
set icmf_ac = "$&icmf_ac"
set vsupply = "$&vsupply"
alter icmr dc=0


* state 0: cma 0, cmb $vsupply
alter vcma dc=0
alter vcmb dc=$vsupply
alter vbrkp acmag=1
alter vbrkn acmag=1
alter icmf acmag=$icmf_ac
alter iinjp acmag=0
alter iinjn acmag=0
alter icmi acmag=0
ac dec 40 10 10g
alter vbrkp acmag=0
alter vbrkn acmag=0
alter icmf acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
alter icmi acmag=1
ac dec 40 10 10g
let tv = -(ac1.v(otap) - ac1.v(otan)) / (ac1.v(outp) - ac1.v(outn))
let iab = i(vbrkn) - i(vbrkp)
let ti = -iab / (iab + 2)
let t = (tv * ti - 1) / (tv + ti + 2)
let t_db = db(t)
let t_ph = 180 / pi * cph(t)
let a = -t * (ac1.v(outp) - ac1.v(outn)) / (ac1.v(inp) - ac1.v(inn))
let a_db = db(a)
let cmtv = -ac1.v(xdut.cms) / (ac1.v(xdut.cms) + 1)
let rcm = $rcm_ohm
let ib = (v(xdut.cms) - v(xdut.cmg)) / rcm
let cmti = -(ib - 1) / ib
let tcm = (cmtv * cmti - 1) / (cmtv + cmti + 2)
let tcm_db = db(tcm)
let tcm_ph = 180 / pi * cph(tcm)
let ugf = -1
let ph = 1000
let gbw = -1
let gain = -1000
let cmugf = -1
let cmph = 1000
meas ac ugf when t_db=0
meas ac ph find t_ph at=ugf
meas ac gbw when a_db=0
meas ac gain find a_db at=100
meas ac cmugf when tcm_db=0
meas ac cmph find tcm_ph at=cmugf
if ugf < 0 or ph > 999 or gbw < 0 or gain < -999 or cmugf < 0 or cmph > 999
  set ok = 0
end
* cph unwraps the phase from the lowest frequency, so the margin is
* folded into -180 to 180 degrees
let pm = 180 + ph
let pm = pm - 360 * floor((pm + 180) / 360)
let cmpm = 180 + cmph
let cmpm = cmpm - 360 * floor((cmpm + 180) / 360)
echo state0 pm $&pm cmpm $&cmpm ugf $&ugf gbw $&gbw gain $&gain cmugf $&cmugf
let w = $pm_worst
if pm < w
  set pm_worst = "$&pm"
end
let w = $cmpm_worst
if cmpm < w
  set cmpm_worst = "$&cmpm"
end
let w = $ugf_worst
if ugf < w
  set ugf_worst = "$&ugf"
end
let w = $gbw_worst
if gbw < w
  set gbw_worst = "$&gbw"
end
let w = $gain_worst
if gain < w
  set gain_worst = "$&gain"
end
let w = $cmugf_worst
if cmugf < w
  set cmugf_worst = "$&cmugf"
end


* state 1: cma $vsupply, cmb 0
alter vcma dc=$vsupply
alter vcmb dc=0
alter vbrkp acmag=1
alter vbrkn acmag=1
alter icmf acmag=$icmf_ac
alter iinjp acmag=0
alter iinjn acmag=0
alter icmi acmag=0
ac dec 40 10 10g
alter vbrkp acmag=0
alter vbrkn acmag=0
alter icmf acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
alter icmi acmag=1
ac dec 40 10 10g
let tv = -(ac3.v(otap) - ac3.v(otan)) / (ac3.v(outp) - ac3.v(outn))
let iab = i(vbrkn) - i(vbrkp)
let ti = -iab / (iab + 2)
let t = (tv * ti - 1) / (tv + ti + 2)
let t_db = db(t)
let t_ph = 180 / pi * cph(t)
let a = -t * (ac3.v(outp) - ac3.v(outn)) / (ac3.v(inp) - ac3.v(inn))
let a_db = db(a)
let cmtv = -ac3.v(xdut.cms) / (ac3.v(xdut.cms) + 1)
let rcm = $rcm_ohm
let ib = (v(xdut.cms) - v(xdut.cmg)) / rcm
let cmti = -(ib - 1) / ib
let tcm = (cmtv * cmti - 1) / (cmtv + cmti + 2)
let tcm_db = db(tcm)
let tcm_ph = 180 / pi * cph(tcm)
let ugf = -1
let ph = 1000
let gbw = -1
let gain = -1000
let cmugf = -1
let cmph = 1000
meas ac ugf when t_db=0
meas ac ph find t_ph at=ugf
meas ac gbw when a_db=0
meas ac gain find a_db at=100
meas ac cmugf when tcm_db=0
meas ac cmph find tcm_ph at=cmugf
if ugf < 0 or ph > 999 or gbw < 0 or gain < -999 or cmugf < 0 or cmph > 999
  set ok = 0
end
* cph unwraps the phase from the lowest frequency, so the margin is
* folded into -180 to 180 degrees
let pm = 180 + ph
let pm = pm - 360 * floor((pm + 180) / 360)
let cmpm = 180 + cmph
let cmpm = cmpm - 360 * floor((cmpm + 180) / 360)
echo state1 pm $&pm cmpm $&cmpm ugf $&ugf gbw $&gbw gain $&gain cmugf $&cmugf
let w = $pm_worst
if pm < w
  set pm_worst = "$&pm"
end
let w = $cmpm_worst
if cmpm < w
  set cmpm_worst = "$&cmpm"
end
let w = $ugf_worst
if ugf < w
  set ugf_worst = "$&ugf"
end
let w = $gbw_worst
if gbw < w
  set gbw_worst = "$&gbw"
end
let w = $gain_worst
if gain < w
  set gain_worst = "$&gain"
end
let w = $cmugf_worst
if cmugf < w
  set cmugf_worst = "$&cmugf"
end


if $ok = 1
  echo pm_deg = $pm_worst
  echo cm_pm_deg = $cmpm_worst
  let ugf_mhz = $ugf_worst / 1e6
  let gbw_mhz = $gbw_worst / 1e6
  let cm_ugf_mhz = $cmugf_worst / 1e6
  echo ugf_mhz = $&ugf_mhz
  echo gbw_mhz = $&gbw_mhz
  echo dc_gain_db = $gain_worst
  echo cm_ugf_mhz = $&cm_ugf_mhz
else
  echo a loop-gain measure failed, no figures printed
end
.endc
.end
