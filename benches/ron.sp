ron: switch on-resistance at the gate drives of the running converter
* ----------------------------------------------------------------------------
* ron.sp   switch on-resistance over the channel levels
* ----------------------------------------------------------------------------
* The converter runs at a DC input until bias, clkgen and boosters have
* settled. The gate drive of every switch of sha_core and mdac_bank is read in
* the last period, and a replica of each switch class, at that drive, is swept
* over the channel levels with a 10 mV drop across it.
.include spice/sha.sp
.include spice/mdac.sp
.include spice/flash1.sp
.include spice/flash2.sp
.include spice/adc_core.sp

.include benches/sources.sp

.param en_at      = 5n
.param clk_pulses = 0
.param rise       = {edge0 + 12 * half}
.param fall       = {rise + half}
.param stop       = {fall + half + 12n}

vinp inp_src 0 {vcm}
vinn inn_src 0 {vcm}

xdut vdd 0 vinp vinn vrefp vrefn vcm clk en
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 s1 s2 s3 s4 s5 s6 s7 clk_dig ch rdy
+ adc_core

* Carry the edge times into the control block.
vrise_time rise_time 0 {rise}
vfall_time fall_time 0 {fall}

* ---------------------------------------------------------------- replicas
* Every replica has the size and junctions of its switch in the schematic.
* Its source sits on the channel level lvl, its drain 10 mV away through its
* own probe vd_NAME. A bootstrapped gate rides on lvl, a boosted or plain
* gate is fixed against ground. The control block sets each gate source
* vg_NAME to the drive read from the converter run.
vlevel lvl 0 0.9

* S&H switches
vd_sha_input     d_sha_input     lvl 0.01
vg_sha_input     g_sha_input     lvl 0
xr_sha_input     d_sha_input     g_sha_input     lvl 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vd_sha_hold_out  d_sha_hold_out  lvl 0.01
vg_sha_hold_out  g_sha_hold_out  lvl 0
xr_sha_hold_out  d_sha_hold_out  g_sha_hold_out  lvl 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vd_sha_bottom    d_sha_bottom    lvl 0.01
vg_sha_bottom    g_sha_bottom    0   0
xr_sha_bottom    d_sha_bottom    g_sha_bottom    lvl 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vd_sha_hold_sum  d_sha_hold_sum  lvl 0.01
vg_sha_hold_sum  g_sha_hold_sum  0   0
xr_sha_hold_sum  d_sha_hold_sum  g_sha_hold_sum  lvl 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vd_sha_shared    d_sha_shared    lvl 0.01
vg_sha_shared    g_sha_shared    0   0
xr_sha_shared    d_sha_shared    g_sha_shared    lvl 0 sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
vd_sha_reset_n   d_sha_reset_n   lvl 0.01
vg_sha_reset_n   g_sha_reset_n   0   0
xr_sha_reset_n   d_sha_reset_n   g_sha_reset_n   lvl 0 sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
vd_sha_reset_p   d_sha_reset_p   lvl 0.01
vg_sha_reset_p   g_sha_reset_p   0   0
xr_sha_reset_p   d_sha_reset_p   g_sha_reset_p   lvl vdd_src sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* MDAC switches
vd_mdac_sample   d_mdac_sample   lvl 0.01
vg_mdac_sample   g_mdac_sample   lvl 0
xr_mdac_sample   d_mdac_sample   g_mdac_sample   lvl 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vd_mdac_feedback d_mdac_feedback lvl 0.01
vg_mdac_feedback g_mdac_feedback lvl 0
xr_mdac_feedback d_mdac_feedback g_mdac_feedback lvl 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vd_mdac_sum      d_mdac_sum      lvl 0.01
vg_mdac_sum      g_mdac_sum      0   0
xr_mdac_sum      d_mdac_sum      g_mdac_sum      lvl 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vd_mdac_amp      d_mdac_amp      lvl 0.01
vg_mdac_amp      g_mdac_amp      0   0
xr_mdac_amp      d_mdac_amp      g_mdac_amp      lvl 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DAC switches, each at its own reference
vl_dac_up        l_dac_up        0   1.15
vd_dac_up        d_dac_up        l_dac_up -0.01
vg_dac_up        g_dac_up        0   0
xr_dac_up        d_dac_up        g_dac_up        l_dac_up vdd_src sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vl_dac_down      l_dac_down      0   0.65
vd_dac_down      d_dac_down      l_dac_down 0.01
vg_dac_down      g_dac_down      0   0
xr_dac_down      d_dac_down      g_dac_down      l_dac_down 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* KLU runs this size of circuit about 1.6 times faster than the default solver
.options klu
.tran 0.1n {stop}

.control
set noaskquit

* ---------------------------------------------------------------- converter run
save rise_time fall_time vinp vinn xdut.shp xdut.shn xdut.resp xdut.resn xdut.vsum xdut.vrp xdut.vrn
save xdut.xsha.sum_p xdut.xsha.sum_n
save xdut.xsha.xcore.bg_in_ap xdut.xsha.xcore.bg_in_an xdut.xsha.xcore.bg_in_bp xdut.xsha.xcore.bg_in_bn
save xdut.xsha.xcore.bg_ho_ap xdut.xsha.xcore.bg_ho_an xdut.xsha.xcore.bg_ho_bp xdut.xsha.xcore.bg_ho_bn
save xdut.xsha.xcore.gap xdut.xsha.xcore.gap_b
save xdut.pa_bp_bst xdut.pb_bp_bst xdut.ha_bst xdut.hb_bst xdut.ps_bst
save xdut.m1_sum_bst xdut.m2_sum_bst xdut.m1_amp_bst xdut.m2_amp_bst
save xdut.xmdac.xbank1.bg_s_p xdut.xmdac.xbank1.bg_s_n xdut.xmdac.xbank2.bg_s_p xdut.xmdac.xbank2.bg_s_n
save xdut.xmdac.xbank1.bg_f_p xdut.xmdac.xbank1.bg_f_n xdut.xmdac.xbank2.bg_f_p xdut.xmdac.xbank2.bg_f_n
foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  save xdut.xmdac.xbank1.xu{$unit}.x xdut.xmdac.xbank1.xu{$unit}.y xdut.xmdac.xbank1.xu{$unit}.x_n xdut.xmdac.xbank1.xu{$unit}.y_n
end
foreach switch sha_input sha_hold_out sha_bottom sha_hold_sum sha_shared sha_reset_n sha_reset_p mdac_sample mdac_feedback mdac_sum mdac_amp dac_up dac_down
  save vd_{$switch}#branch
end
run

* ---------------------------------------------------------------- on-phase windows
* Channel A and MDAC bank 1 sample while clk is high (window a), channel B
* and bank 2 while it is low (window b). Each window leaves out 15 ns after
* its edge and 6 ns before the next, because at ss_cold a hold switch gets
* its full drive only 11 ns after the edge. The gap windows hold the two OTA
* input resets of the period.
let rise = rise_time[0]
let fall = fall_time[0]
let half = fall - rise
let win_a = (time ge rise + 15e-9) * (time le fall - 6e-9)
let win_b = (time ge fall + 15e-9) * (time le fall + half - 6e-9)
let win_gap_f = (time ge fall) * (time le fall + 10e-9)
let win_gap_r = (time ge fall + half) * (time le fall + half + 10e-9)

* ---------------------------------------------------------------- gate drives
* Least drive of each switch within its on-phase window, gate to source
* for a bootstrapped switch and gate to ground for a boosted one.
let big = 10
let drive_in_ap  = vecmin((v(xdut.xsha.xcore.bg_in_ap) - v(vinp)) * win_a + big * (1 - win_a))
let drive_in_an  = vecmin((v(xdut.xsha.xcore.bg_in_an) - v(vinn)) * win_a + big * (1 - win_a))
let drive_in_bp  = vecmin((v(xdut.xsha.xcore.bg_in_bp) - v(vinp)) * win_b + big * (1 - win_b))
let drive_in_bn  = vecmin((v(xdut.xsha.xcore.bg_in_bn) - v(vinn)) * win_b + big * (1 - win_b))
let drive_ho_ap  = vecmin((v(xdut.xsha.xcore.bg_ho_ap) - v(xdut.shp)) * win_b + big * (1 - win_b))
let drive_ho_an  = vecmin((v(xdut.xsha.xcore.bg_ho_an) - v(xdut.shn)) * win_b + big * (1 - win_b))
let drive_ho_bp  = vecmin((v(xdut.xsha.xcore.bg_ho_bp) - v(xdut.shp)) * win_a + big * (1 - win_a))
let drive_ho_bn  = vecmin((v(xdut.xsha.xcore.bg_ho_bn) - v(xdut.shn)) * win_a + big * (1 - win_a))
let drive_pa_bp  = vecmin(v(xdut.pa_bp_bst) * win_a + big * (1 - win_a))
let drive_pb_bp  = vecmin(v(xdut.pb_bp_bst) * win_b + big * (1 - win_b))
let drive_ha     = vecmin(v(xdut.ha_bst) * win_b + big * (1 - win_b))
let drive_hb     = vecmin(v(xdut.hb_bst) * win_a + big * (1 - win_a))
let drive_ps_a   = vecmin(v(xdut.ps_bst) * win_a + big * (1 - win_a))
let drive_ps_b   = vecmin(v(xdut.ps_bst) * win_b + big * (1 - win_b))
let gap_f        = vecmax(v(xdut.xsha.xcore.gap) * win_gap_f)
let gap_r        = vecmax(v(xdut.xsha.xcore.gap) * win_gap_r)
let gap_b_f      = vecmin(v(xdut.xsha.xcore.gap_b) * win_gap_f + big * (1 - win_gap_f))
let gap_b_r      = vecmin(v(xdut.xsha.xcore.gap_b) * win_gap_r + big * (1 - win_gap_r))
let drive_s1p    = vecmin((v(xdut.xmdac.xbank1.bg_s_p) - v(xdut.shp)) * win_a + big * (1 - win_a))
let drive_s1n    = vecmin((v(xdut.xmdac.xbank1.bg_s_n) - v(xdut.shn)) * win_a + big * (1 - win_a))
let drive_s2p    = vecmin((v(xdut.xmdac.xbank2.bg_s_p) - v(xdut.shp)) * win_b + big * (1 - win_b))
let drive_s2n    = vecmin((v(xdut.xmdac.xbank2.bg_s_n) - v(xdut.shn)) * win_b + big * (1 - win_b))
let drive_f1p    = vecmin((v(xdut.xmdac.xbank1.bg_f_p) - v(xdut.resp)) * win_b + big * (1 - win_b))
let drive_f1n    = vecmin((v(xdut.xmdac.xbank1.bg_f_n) - v(xdut.resn)) * win_b + big * (1 - win_b))
let drive_f2p    = vecmin((v(xdut.xmdac.xbank2.bg_f_p) - v(xdut.resp)) * win_a + big * (1 - win_a))
let drive_f2n    = vecmin((v(xdut.xmdac.xbank2.bg_f_n) - v(xdut.resn)) * win_a + big * (1 - win_a))
let drive_m1_sum = vecmin(v(xdut.m1_sum_bst) * win_a + big * (1 - win_a))
let drive_m2_sum = vecmin(v(xdut.m2_sum_bst) * win_b + big * (1 - win_b))
let drive_m1_amp = vecmin(v(xdut.m1_amp_bst) * win_b + big * (1 - win_b))
let drive_m2_amp = vecmin(v(xdut.m2_amp_bst) * win_a + big * (1 - win_a))

* DAC gates of bank 1 while it amplifies: in every unit one pfet gate and
* one nfet gate of each side is on. The worst on level is the highest of
* the lower pfet gates and the lowest of the higher nfet gates.
let dac_up_gate = 0
let dac_down_gate = big
foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let x = v(xdut.xmdac.xbank1.xu{$unit}.x)
  let y = v(xdut.xmdac.xbank1.xu{$unit}.y)
  let lower = (x + y - abs(x - y)) / 2
  let level = vecmax(lower * win_b)
  if level > dac_up_gate
    let dac_up_gate = level
  end
  let x = v(xdut.xmdac.xbank1.xu{$unit}.x_n)
  let y = v(xdut.xmdac.xbank1.xu{$unit}.y_n)
  let higher = (x + y + abs(x - y)) / 2
  let level = vecmin(higher * win_b + big * (1 - win_b))
  if level < dac_down_gate
    let dac_down_gate = level
  end
end

* levels the switches pass
let vsum_level   = mean(v(xdut.vsum) * win_b) / mean(win_b)
let sha_in_cm    = mean((v(xdut.xsha.sum_p) + v(xdut.xsha.sum_n)) / 2 * win_b) / mean(win_b)
let vrp_level    = mean(v(xdut.vrp) * win_b) / mean(win_b)
let vrn_level    = mean(v(xdut.vrn) * win_b) / mean(win_b)

echo "drive_sha_input_ap_v = $&drive_in_ap"
echo "drive_sha_input_an_v = $&drive_in_an"
echo "drive_sha_input_bp_v = $&drive_in_bp"
echo "drive_sha_input_bn_v = $&drive_in_bn"
echo "drive_sha_hold_out_ap_v = $&drive_ho_ap"
echo "drive_sha_hold_out_an_v = $&drive_ho_an"
echo "drive_sha_hold_out_bp_v = $&drive_ho_bp"
echo "drive_sha_hold_out_bn_v = $&drive_ho_bn"
echo "gate_pa_bp_bst_v = $&drive_pa_bp"
echo "gate_pb_bp_bst_v = $&drive_pb_bp"
echo "gate_ha_bst_v = $&drive_ha"
echo "gate_hb_bst_v = $&drive_hb"
echo "gate_ps_bst_a_v = $&drive_ps_a"
echo "gate_ps_bst_b_v = $&drive_ps_b"
echo "gate_gap_fall_v = $&gap_f"
echo "gate_gap_rise_v = $&gap_r"
echo "gate_gap_b_fall_v = $&gap_b_f"
echo "gate_gap_b_rise_v = $&gap_b_r"
echo "drive_mdac_sample_1p_v = $&drive_s1p"
echo "drive_mdac_sample_1n_v = $&drive_s1n"
echo "drive_mdac_sample_2p_v = $&drive_s2p"
echo "drive_mdac_sample_2n_v = $&drive_s2n"
echo "drive_mdac_feedback_1p_v = $&drive_f1p"
echo "drive_mdac_feedback_1n_v = $&drive_f1n"
echo "drive_mdac_feedback_2p_v = $&drive_f2p"
echo "drive_mdac_feedback_2n_v = $&drive_f2n"
echo "gate_m1_sum_bst_v = $&drive_m1_sum"
echo "gate_m2_sum_bst_v = $&drive_m2_sum"
echo "gate_m1_amp_bst_v = $&drive_m1_amp"
echo "gate_m2_amp_bst_v = $&drive_m2_amp"
echo "gate_dac_up_v = $&dac_up_gate"
echo "gate_dac_down_v = $&dac_down_gate"
echo "vsum_v = $&vsum_level"
echo "sha_input_cm_v = $&sha_in_cm"
echo "vrp_v = $&vrp_level"
echo "vrn_v = $&vrn_level"

* ---------------------------------------------------------------- replica gates
* Each class takes the least drive of its instances, the reset nfet the
* lower gap peak and the reset pfet the higher gap_b trough.
let worst = big
foreach name drive_in_ap drive_in_an drive_in_bp drive_in_bn
  if $name < worst
    let worst = $name
  end
end
alter vg_sha_input dc = $&worst

let worst = big
foreach name drive_ho_ap drive_ho_an drive_ho_bp drive_ho_bn
  if $name < worst
    let worst = $name
  end
end
alter vg_sha_hold_out dc = $&worst

let worst = big
foreach name drive_pa_bp drive_pb_bp
  if $name < worst
    let worst = $name
  end
end
alter vg_sha_bottom dc = $&worst

let worst = big
foreach name drive_ha drive_hb
  if $name < worst
    let worst = $name
  end
end
alter vg_sha_hold_sum dc = $&worst

let worst = big
foreach name drive_ps_a drive_ps_b
  if $name < worst
    let worst = $name
  end
end
alter vg_sha_shared dc = $&worst

let worst = big
foreach name gap_f gap_r
  if $name < worst
    let worst = $name
  end
end
alter vg_sha_reset_n dc = $&worst

let worst = 0
foreach name gap_b_f gap_b_r
  if $name > worst
    let worst = $name
  end
end
alter vg_sha_reset_p dc = $&worst

let worst = big
foreach name drive_s1p drive_s1n drive_s2p drive_s2n
  if $name < worst
    let worst = $name
  end
end
alter vg_mdac_sample dc = $&worst

let worst = big
foreach name drive_f1p drive_f1n drive_f2p drive_f2n
  if $name < worst
    let worst = $name
  end
end
alter vg_mdac_feedback dc = $&worst

let worst = big
foreach name drive_m1_sum drive_m2_sum
  if $name < worst
    let worst = $name
  end
end
alter vg_mdac_sum dc = $&worst

let worst = big
foreach name drive_m1_amp drive_m2_amp
  if $name < worst
    let worst = $name
  end
end
alter vg_mdac_amp dc = $&worst

alter vg_dac_up dc = $&dac_up_gate
alter vg_dac_down dc = $&dac_down_gate
alter vl_dac_up dc = $&vrp_level
alter vl_dac_down dc = $&vrn_level

* ---------------------------------------------------------------- sweep
dc vlevel 0.6 1.2 0.1
if length(i(vd_sha_input)) = 7
  let k = 0
  foreach level 600 700 800 900 1000 1100 1200
    foreach switch sha_input sha_hold_out sha_bottom sha_hold_sum sha_shared sha_reset_n sha_reset_p mdac_sample mdac_feedback mdac_sum mdac_amp
      let r = 0.01 / abs(i(vd_{$switch})[k])
      echo "ron_{$switch}_$level = $&r"
    end
    let r = 0.01 / (abs(i(vd_sha_reset_n)[k]) + abs(i(vd_sha_reset_p)[k]))
    echo "ron_sha_reset_$level = $&r"
    let k = k + 1
  end
  let r = 0.01 / abs(i(vd_dac_up)[0])
  echo "ron_dac_up_1150 = $&r"
  let r = 0.01 / abs(i(vd_dac_down)[0])
  echo "ron_dac_down_650 = $&r"
else
  echo "ron: the level sweep did not give seven points"
end
.endc
.end
