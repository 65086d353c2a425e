OTA input offset with mismatch, both OTAs
* ----------------------------------------------------------------------------
* ota_offset.sp   input-referred offset of sha_ota and mdac_ota
* ----------------------------------------------------------------------------

* ---------------- supplies and levels
vvdd   vdd     0  {vdd}
vtap   tapsrc  0  {vcm}
rtap   tapsrc  tap16  50
vvsum  vsumsrc 0  1.1
rvsum  vsumsrc vsum   50
vrun   run     0  {vdd}
vcma   cma     0  0
vcmb   cmb     0  {vdd}

* ---------------- bias
* The bias cell is stood in for by resistor-fed pfet mirrors, with the resistor
* set per corner for about 10 uA.
.param rbias = {(vdd - 0.75) / 10u}
rbias  vdd  bref  {rbias}
xbn    bref bref 0   0   sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbm    bpd  bref 0   0   sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbp    bpd  bpd  vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbs    ibs  bpd  vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbd    ibd  bpd  vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------- amplifiers
xsha  vdd 0 sinp sinn soutp soutn ibs tap16 tap16 cma cmb run vsum sha_ota
xmdac vdd 0 minp minn moutp moutn ibd tap16 tap16 cma cmb run vsum mdac_ota

* ---------------- nulling probes
* Each OTA is closed at DC by a probe that drives its inputs around vsum until
* the differential output is zero, so the input difference is the offset. The
* CMFB sense node is set to the level its capacitors hold in steady state.
esp  sinp  vsum  vol='-50 * (v(soutp) - v(soutn))'
esn  sinn  vsum  vol='50 * (v(soutp) - v(soutn))'
ecs  xsha.cms 0  vol='v(xsha.cmref) + (v(soutp) + v(soutn))/2 - v(tap16)'
emp  minp  vsum  vol='-50 * (v(moutp) - v(moutn))'
emn  minn  vsum  vol='50 * (v(moutp) - v(moutn))'
ecm  xmdac.cms 0 vol='v(xmdac.cmref) + (v(moutp) + v(moutn))/2 - v(tap16)'
.nodeset v(xsha.cms)=0.75 v(xsha.cmref)=0.75 v(soutp)=0.9 v(soutn)=0.9
.nodeset v(xmdac.cms)=0.75 v(xmdac.cmref)=0.75 v(moutp)=0.9 v(moutn)=0.9

* ---------------- analysis
.control
op
let sha_offset_mv = 1000 * (v(sinp) - v(sinn))
let mdac_offset_mv = 1000 * (v(minp) - v(minn))
let sha_out_mv = 1000 * (v(soutp) - v(soutn))
let mdac_out_mv = 1000 * (v(moutp) - v(moutn))
if abs(sha_out_mv) < 1 and abs(mdac_out_mv) < 1
  echo sha_offset_mv = $&sha_offset_mv
  echo mdac_offset_mv = $&mdac_offset_mv
else
  echo nulling failed, no figures printed
end
.endc
.end
