clkgen testbench
* ----------------------------------------------------------------------------
* clkgen.sp   clock generator event timing and boost levels
* ----------------------------------------------------------------------------

.param duty   = 0.5
.param period = 181.8n

* ---------------------------------------------------------------- supply and inputs
vvdd   vdd      0  {vdd}
vclk   clk_src  0  pulse(0 {vdd} 9.75n 0.5n 0.5n {duty*period-0.5n} {period})
rclk   clk_src  clk  50
ven    en_src   0  pwl(0 0 400n 0 400.5n {vdd})
ren    en_src   en   50
vrdy   rdy_src  0  pwl(0 0 600n 0 600.5n {vdd})
rrdy   rdy_src  rdy  50

* Stands for the bias cell's vsum output and its own decoupling.
vvsum  vsum_src 0  1.1
rvsum  vsum_src vsum  50
xcvsum vsum vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
vvss   vss 0 0

* ---------------------------------------------------------------- device under test
xdut vdd vss clk en rdy vsum pa pb ps_bst pa_bp_bst pb_bp_bst ha hb ha_bst hb_bst
+    m1_sum_bst m2_sum_bst m1_amp_bst m2_amp_bst cmp l1 l2 clk_dig ch run cma cmb fl_bst clkgen

* ---------------------------------------------------------------- plain loads
xcpa      pa      vss sky130_fd_pr__cap_mim_m3_1 w=10   l=10
xcpb      pb      vss sky130_fd_pr__cap_mim_m3_1 w=10   l=10
xccmp     cmp     vss sky130_fd_pr__cap_mim_m3_1 w=9.17 l=9.17
xcl1      l1      vss sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
xcl2      l2      vss sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
xcclkdig  clk_dig vss sky130_fd_pr__cap_mim_m3_1 w=5    l=5
xcha      ha      vss sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47
xchb      hb      vss sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47
xcch      ch      vss sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xcrun     run     vss sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16

* ---------------------------------------------------------------- boosted loads
* Four switch gates at vsum and the wiring on every boosted line.
.subckt boosted_load line vsum vss
xs1 vsum line vsum vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2 vsum line vsum vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3 vsum line vsum vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4 vsum line vsum vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcw line vss sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87
.ends boosted_load

xlps    ps_bst     vsum vss boosted_load
xlpabp  pa_bp_bst  vsum vss boosted_load
xlpbbp  pb_bp_bst  vsum vss boosted_load
xlha    ha_bst     vsum vss boosted_load
xlhb    hb_bst     vsum vss boosted_load
xlm1s   m1_sum_bst vsum vss boosted_load
xlm2s   m2_sum_bst vsum vss boosted_load
xlm1a   m1_amp_bst vsum vss boosted_load
xlm2a   m2_amp_bst vsum vss boosted_load

* 84 flash track switches of W = 1 um
xlfl1   fl_bst     vsum vss boosted_load
xlfl2   fl_bst     vsum vss boosted_load
xlfl3   fl_bst     vsum vss boosted_load
xlfl4   fl_bst     vsum vss boosted_load
xlfl5   fl_bst     vsum vss boosted_load

* ---------------------------------------------------------------- analysis
.control
save clk vdd vsum pa pb ps_bst pa_bp_bst pb_bp_bst ha hb ha_bst hb_bst m1_sum_bst m2_sum_bst
+ m1_amp_bst m2_amp_bst cmp l1 l2 clk_dig ch run fl_bst vvdd#branch vvsum#branch
tran 20p 1106n

* Measured edges and their neighbours
let half = v(vdd)[0] / 2
let edge_ok = 1
let t_fprev = -1
let t_r = -1
let t_f = -1
let t_rnext = -1
meas tran t_r when v(clk)=half rise=6
meas tran t_fprev when v(clk)=half fall=5
meas tran t_f when v(clk)=half fall=6
meas tran t_rnext when v(clk)=half rise=7
if t_fprev < 0 | t_r < 0 | t_f < 0 | t_rnext < 0
  let edge_ok = 0
  echo "clk edges not found"
end

* Events after each edge in phase-table order, with their order group; the flash
* track opening and closing follow at the end
set r_names  = ( ps_bst m2_sum_bst cmp pb_bp_bst pb m1_amp_bst ha ha_bst pa hb pa_bp_bst ps_bst hb_bst m1_sum_bst m2_amp_bst l2 clk_dig cmp fl_bst fl_bst )
set f_names  = ( ps_bst m1_sum_bst cmp pa_bp_bst pa m2_amp_bst hb hb_bst pb ha pb_bp_bst ps_bst ha_bst m2_sum_bst m1_amp_bst l1 clk_dig cmp fl_bst fl_bst )
set dirs     = ( fall fall rise fall fall fall fall fall rise rise rise rise rise rise rise fall rise fall fall rise )
set groups   = ( 1 1 2 3 4 4 5 5 6 6 6 6 6 6 6 7 7 8 1 6 )
set boosted  = ( 1 1 0 1 0 1 0 1 0 0 1 1 1 1 1 0 0 0 1 1 )
set rising   = ( 0 0 1 0 0 0 0 0 1 1 1 1 1 1 1 0 1 0 0 1 )

let all_ok = edge_ok
let order_ok = 1
let margin_ns = 1e3
let boost_v = 1e3
let edge = 0
while edge < 2 & edge_ok > 0
  if edge = 0
    set names = ( $r_names )
    set prefix = r
    let t_edge = t_r
    let t_prev = t_fprev
    let t_next = t_f
  else
    set names = ( $f_names )
    set prefix = f
    let t_edge = t_f
    let t_prev = t_r
    let t_next = t_rnext
  end
  let group_min = vector(9) * 0 + 1
  let group_max = vector(9) * 0
  let i = 1
  while i <= $#dirs
    set line = $names[$&i]
    set dir = $dirs[$&i]
    set group = $groups[$&i]
    set label = {$prefix}_{$line}_{$dir}
    let threshold = half
    let from = t_edge

    if $boosted[$&i] = 1
      if $rising[$&i] = 1
        let win_start = t_edge + 20n
        let win_stop = t_next
      else
        let win_start = t_prev + 20n
        let win_stop = t_edge
      end
      let level = 1e9
      let level_min = 1e9
      let vsum_avg = 1e9
      meas tran level avg v($line) from=$&win_start to=$&win_stop
      meas tran level_min min v($line) from=$&win_start to=$&win_stop
      meas tran vsum_avg avg v(vsum) from=$&win_start to=$&win_stop
      if level > 1e8 | level_min > 1e8 | vsum_avg > 1e8
        let all_ok = 0
      else
        let threshold = level / 2
        let held = level_min - vsum_avg
        echo "boost_{$prefix}_{$line}_v = $&held"
        if held < boost_v
          let boost_v = held
        end
      end
    end

    let t_event = -1
    meas tran t_event when v($line)=$&threshold $dir=1 from=$&from
    if t_event < 0
      let all_ok = 0
      echo "no $label event"
    else
      let delay_ns = (t_event - t_edge) * 1e9
      let margin = (t_next - t_event) * 1e9
      echo "margin_{$label}_ns = $&margin"
      if $group < 7
        echo "t_{$label}_ns = $&delay_ns"
      else
        if margin < margin_ns
          let margin_ns = margin
        end
      end
      if margin < 0
        let order_ok = 0
      end
      if t_event < group_min[$group]
        let group_min[$group] = t_event
      end
      if t_event > group_max[$group]
        let group_max[$group] = t_event
      end
    end
    let i = i + 1
  end

  let k = 1
  while k < 8
    if group_max[k] >= group_min[k + 1]
      let order_ok = 0
      echo "order broken after group $&k at the $prefix edge"
    end
    let k = k + 1
  end
  let edge = edge + 1
end

* Gap between holds
* Taken on ha and hb at vdd/2, the threshold of the reset NOR in sha_core, for
* the swap after each edge; the smaller one is the figure.
let gap_ns = 1e3
if edge_ok > 0
  let t_ha_end = -1
  let t_hb_start = -1
  let t_hb_end = -1
  let t_ha_start = -1
  meas tran t_ha_end when v(ha)=$&half fall=1 from=$&t_r
  meas tran t_hb_start when v(hb)=$&half rise=1 from=$&t_r
  meas tran t_hb_end when v(hb)=$&half fall=1 from=$&t_f
  meas tran t_ha_start when v(ha)=$&half rise=1 from=$&t_f
  if t_ha_end < 0 | t_hb_start < 0 | t_hb_end < 0 | t_ha_start < 0
    let all_ok = 0
    echo "hold edges not found"
  else
    let gap_r_ns = (t_hb_start - t_ha_end) * 1e9
    let gap_f_ns = (t_ha_start - t_hb_end) * 1e9
    echo "gap_r_ns = $&gap_r_ns"
    echo "gap_f_ns = $&gap_f_ns"
    let gap_ns = gap_r_ns
    if gap_f_ns < gap_ns
      let gap_ns = gap_f_ns
    end
  end
end

* Currents and power-down levels
* The power-down window starts one clk period in, because the enable register
* keeps its operating-point state until clk has toggled.
let idd_pdown_ua = 1e9
let idd_run_ua = 1e9
let ivsum_run_ua = 1e9
meas tran idd_pdown_ua avg i(vvdd) from=191.8n to=373.6n
meas tran idd_run_ua avg i(vvdd) from=737.2n to=1100.8n
meas tran ivsum_run_ua avg i(vvsum) from=737.2n to=1100.8n
let rest_v = 0
foreach line pa pb ps_bst pa_bp_bst pb_bp_bst ha hb ha_bst hb_bst m1_sum_bst m2_sum_bst m1_amp_bst m2_amp_bst cmp l1 l2 clk_dig ch run
  let peak = 1e9
  meas tran peak max v($line) from=191.8n to=373.6n
  if peak > 1e8
    let all_ok = 0
  end
  if peak > rest_v
    let rest_v = peak
  end
end

if all_ok > 0
  echo "margin_ns = $&margin_ns"
  echo "order_ok = $&order_ok"
  echo "gap_ns = $&gap_ns"
  echo "boost_v = $&boost_v"
  echo "pdown_rest_v = $&rest_v"
else
  echo "some measure failed, no summary"
end
if idd_pdown_ua < 1e8
  let idd_pdown_ua = -idd_pdown_ua * 1e6
  echo "idd_pdown_ua = $&idd_pdown_ua"
end
if idd_run_ua < 1e8
  let idd_run_ua = -idd_run_ua * 1e6
  echo "idd_run_ua = $&idd_run_ua"
end
if ivsum_run_ua < 1e8
  let ivsum_run_ua = -ivsum_run_ua * 1e6
  echo "ivsum_run_ua = $&ivsum_run_ua"
end
.endc

.end
