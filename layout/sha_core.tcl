# ----------------------------------------------------------------------------
# sha_core.tcl   S&H core layout, sky130A, Magic
# ----------------------------------------------------------------------------
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sha_core.tcl

set out_dir build/layout
file mkdir $out_dir
cellname rename (UNNAMED) sha_core
load sha_core
snap internal

# ---------------------------------------------------------------- drawing helpers
# Coordinates are in um. With mirror = -1 every x is negated and the channel
# A net names are mapped to channel B, so one piece of code draws both halves.
set mirror 1
set netmap {sum_ap sum_bp sum_an sum_bn plate_ap plate_bp plate_an plate_bn
            pa pb pa_n pb_n pa_nd pb_nd ha hb ha_n hb_n ha_nd hb_nd
            pa_bp_bst pb_bp_bst ha_bst hb_bst dm_pa dm_pb dm_ha dm_hb}

proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc net {name} {
    global mirror netmap
    if {$mirror < 0 && [dict exists $netmap $name]} { return [dict get $netmap $name] }
    return $name
}

proc gx {x} { global mirror; return [grid [expr {$mirror * $x}]] }

proc rect {layer x1 y1 x2 y2} {
    set a [gx $x1]; set b [gx $x2]
    if {$a > $b} { lassign [list $b $a] a b }
    set c [grid $y1]; set d [grid $y2]
    if {$c > $d} { lassign [list $d $c] c d }
    box ${a}um ${c}um ${b}um ${d}um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    rect via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x-0.2}]  [expr {$y-0.16}] [expr {$x+0.2}]  [expr {$y+0.16}]
    rect metal3 [expr {$x-0.2}]  [expr {$y-0.2}]  [expr {$x+0.2}]  [expr {$y+0.2}]
    rect via2   [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x-0.2}]  [expr {$y-0.2}]  [expr {$x+0.2}]  [expr {$y+0.2}]
    rect metal4 [expr {$x-0.2}]  [expr {$y-0.2}]  [expr {$x+0.2}]  [expr {$y+0.2}]
    rect via3   [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

proc label_at {name layer x y} {
    set a [gx $x]
    box ${a}um ${y}um ${a}um ${y}um
    label $name c $layer
}

# ---------------------------------------------------------------- device rows
# Metal runs m1 vertical inside a row, m2 along the row tracks, m3 vertical
# in the spines, m4 horizontal over the array. A row has its diffusions from
# y0 upwards. Source and drain risers go up to
# the m2 tracks above the row, gate risers down to the tracks below it.
set pitch 0.66

proc row {name y0 wmax up dn} {
    global rows
    dict set rows $name y0 $y0
    dict set rows $name wmax $wmax
    set k 0
    foreach level $up { foreach n $level { dict set rows $name up,$n $k }; incr k }
    dict set rows $name nup $k
    set k 0
    foreach level $dn { foreach n $level { dict set rows $name dn,$n $k }; incr k }
    dict set rows $name ndn $k
}

proc track_y {name side n} {
    global rows pitch
    set y0 [dict get $rows $name y0]
    set k [dict get $rows $name $side,$n]
    if {$side eq "up"} {
        return [grid [expr {$y0 + [dict get $rows $name wmax] + 0.6 + $k * $pitch}]]
    }
    return [grid [expr {$y0 - 0.9 - $k * $pitch}]]
}

proc row_top {name} {
    global rows pitch
    return [expr {[dict get $rows $name y0] + [dict get $rows $name wmax] + 0.6 + ([dict get $rows $name nup] - 1) * $pitch + 0.16}]
}

proc row_bottom {name} {
    global rows pitch
    return [expr {[dict get $rows $name y0] - 0.9 - ([dict get $rows $name ndn] - 1) * $pitch - 0.16}]
}

# Track extents are kept in drawn (mirrored) x and painted at the end
proc reach {name side n x} {
    global tracks
    set key [list $name $side $n]
    set x [gx $x]
    if {[dict exists $tracks $key]} {
        lassign [dict get $tracks $key] lo hi
        if {$x < $lo} { set lo $x }
        if {$x > $hi} { set hi $x }
    } else {
        set lo $x; set hi $x
    }
    dict set tracks $key [list $lo $hi]
}

proc hook {name side n x ystart} {
    set y [track_y $name $side $n]
    rect metal1 [expr {$x-0.115}] $ystart [expr {$x+0.115}] $y
    via1 $x $y
    reach $name $side $n $x
}

proc draw_tracks {} {
    global tracks mirror
    set keep $mirror
    set mirror 1
    dict for {key ext} $tracks {
        lassign $key name side n
        lassign $ext lo hi
        set y [track_y $name $side $n]
        rect metal2 [expr {$lo-0.2}] [expr {$y-0.16}] [expr {$hi+0.2}] [expr {$y+0.16}]
    }
    set mirror $keep
}

# MOS with nf fingers of width w each, diffusion from x; contacts alternate
# source, drain, source from the left
proc mos {name type x w l nf d g s} {
    global rows
    set y0 [dict get $rows $name y0]
    set step [expr {$l + 0.29}]
    set xr [expr {$x + $nf * $step + 0.29}]
    rect [expr {$type eq "n" ? "ndiffusion" : "pdiffusion"}] $x $y0 $xr [expr {$y0+$w}]
    set cont [expr {$type eq "n" ? "ndc" : "pdc"}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xc [expr {$x + 0.145 + $i * $step}]
        rect $cont   [expr {$xc-0.085}] [expr {$y0+0.06}] [expr {$xc+0.085}] [expr {$y0+$w-0.06}]
        rect locali  [expr {$xc-0.085}] [expr {$y0-0.02}] [expr {$xc+0.085}] [expr {$y0+$w+0.02}]
        rect viali   [expr {$xc-0.085}] [expr {$y0+0.06}] [expr {$xc+0.085}] [expr {$y0+$w-0.06}]
        rect metal1  [expr {$xc-0.115}] $y0 [expr {$xc+0.115}] [expr {$y0+$w}]
        hook $name up [expr {$i % 2 ? $d : $s}] $xc [expr {$y0+$w}]
    }
    for {set j 0} {$j < $nf} {incr j} {
        set xg [expr {$x + 0.29 + $j * $step}]
        rect poly $xg [expr {$y0-0.11}] [expr {$xg+$l}] [expr {$y0+$w+0.13}]
    }
    set g0 [expr {$x + 0.29 + $l / 2.0}]
    set g1 [expr {$x + 0.29 + ($nf - 1) * $step + $l / 2.0}]
    set half [expr {$l > 0.33 ? $l / 2.0 : 0.165}]
    rect poly    [expr {$g0-$half}] [expr {$y0-0.5}]  [expr {$g1+$half}] [expr {$y0-0.11}]
    rect pc      [expr {$g0-0.085}] [expr {$y0-0.42}] [expr {$g0+0.085}] [expr {$y0-0.25}]
    rect locali  [expr {$g0-0.165}] [expr {$y0-0.42}] [expr {$g0+0.165}] [expr {$y0-0.25}]
    rect viali   [expr {$g0-0.085}] [expr {$y0-0.42}] [expr {$g0+0.085}] [expr {$y0-0.25}]
    rect metal1  [expr {$g0-0.145}] [expr {$y0-0.45}] [expr {$g0+0.145}] [expr {$y0-0.22}]
    hook $name dn $g $g0 [expr {$y0-0.45}]
    return $xr
}

# Substrate (p) or well (n) tap, 0.41 um wide
proc tap {name type x n} {
    global rows
    set y0 [dict get $rows $name y0]
    set h 0.6
    rect [expr {$type eq "p" ? "psd" : "nsd"}] $x $y0 [expr {$x+0.41}] [expr {$y0+$h}]
    set xc [expr {$x + 0.205}]
    rect [expr {$type eq "p" ? "psc" : "nsc"}] [expr {$xc-0.085}] [expr {$y0+0.12}] [expr {$xc+0.085}] [expr {$y0+$h-0.12}]
    rect locali [expr {$xc-0.085}] [expr {$y0+0.04}] [expr {$xc+0.085}] [expr {$y0+$h-0.04}]
    rect viali  [expr {$xc-0.085}] [expr {$y0+0.12}] [expr {$xc+0.085}] [expr {$y0+$h-0.12}]
    rect metal1 [expr {$xc-0.115}] [expr {$y0+0.06}] [expr {$xc+0.115}] [expr {$y0+$h}]
    hook $name up $n $xc [expr {$y0+$h}]
}

# m3 link between two tracks of a row, or of two rows, at one x
proc link {n x ends} {
    set ys {}
    foreach {name side} $ends {
        set y [track_y $name $side $n]
        via2 $x $y
        reach $name $side $n $x
        lappend ys $y
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x-0.2}] [lindex $ys 0] [expr {$x+0.2}] [lindex $ys end]
}

# MIM capacitor, lower left corner of the top plate (capm) at x, y
proc mim {x y w l} {
    rect metal3        [expr {$x-0.2}]   [expr {$y-0.2}]   [expr {$x+$w+0.2}]   [expr {$y+$l+0.2}]
    rect mimcap        $x $y [expr {$x+$w}] [expr {$y+$l}]
    rect mimcapcontact [expr {$x+0.2}]   [expr {$y+0.2}]   [expr {$x+$w-0.2}]   [expr {$y+$l-0.2}]
    rect metal4        [expr {$x+0.195}] [expr {$y+0.195}] [expr {$x+$w-0.195}] [expr {$y+$l-0.195}]
}

# ---------------------------------------------------------------- cells
# Bootstrapped switch: nine devices and the 7 x 7 um boot capacitor, drawn
# from x. The boot node (bt) is on the capacitor's top plate, so the bottom
# plate's substrate capacitance loads the driven node (bb) and not the
# boosted one. The three pfets share one n-well tied to bt.
proc boot {name x t w0 sig plate clk clk_n clk_nd} {
    global rows
    set y0 [dict get $rows $name y0]
    foreach local {bt bg bx bb bn} { set $local ${t}_$local }
    tap $name n $x $bt
    mos $name p [expr {$x+1.0}]  1.0  0.15 1 $bt $bg vdd
    mos $name p [expr {$x+2.3}]  0.42 0.15 1 $bx $bg $bt
    mos $name p [expr {$x+3.6}]  1.0  0.25 1 $bg $bx $bt
    rect nwell [expr {$x-0.4}] [expr {$y0-0.6}] [expr {$x+4.83}] [expr {$y0+1.4}]
    mos $name n [expr {$x+6.0}]  0.42 0.15 1 $bx $clk $bb
    mos $name n [expr {$x+7.3}]  0.42 0.15 1 $bg vdd $bn
    mos $name n [expr {$x+8.6}]  0.42 0.15 1 $bn $clk_n vss
    mos $name n [expr {$x+9.9}]  1.0  0.15 1 $bb $clk_nd vss
    mos $name n [expr {$x+11.2}] 1.0  0.15 1 $bb $bg $sig
    mos $name n [expr {$x+12.5}] $w0  0.15 1 $plate $bg $sig
    tap $name p [expr {$x+13.9}] vss
    link $bg [expr {$x+4.9}] [list $name up $name dn]
    link $bx [expr {$x+5.7}] [list $name up $name dn]

    # boot capacitor
    set xc [expr {$x+16.0}]
    mim $xc [expr {$y0+0.2}] 7.0 7.0
    set ybb [track_y $name up $bb]
    set ybt [track_y $name up $bt]
    rect metal3 [expr {$xc+0.3}] [expr {$y0+7.4}] [expr {$xc+0.7}] $ybb
    via2 [expr {$xc+0.5}] $ybb
    reach $name up $bb [expr {$xc+0.5}]
    rect metal4 [expr {$xc+3.8}] [expr {$y0+6.9}] [expr {$xc+4.2}] [expr {$ybt+0.2}]
    via3 [expr {$xc+4.0}] $ybt
    via2 [expr {$xc+4.0}] $ybt
    rect metal3 [expr {$xc+3.7}] [expr {$ybt-0.2}] [expr {$xc+4.3}] [expr {$ybt+0.25}]
    reach $name up $bt [expr {$xc+4.0}]
}

# Phase buffer: inverter and a two-inverter delay
proc buffer {name x in out dm outd} {
    global rows
    set y0 [dict get $rows $name y0]
    tap $name n $x vdd
    mos $name p [expr {$x+1.0}] 0.84 0.25 1 $out  $in  vdd
    mos $name p [expr {$x+2.4}] 0.42 0.5  1 $dm   $out vdd
    mos $name p [expr {$x+4.0}] 0.42 0.5  1 $outd $dm  vdd
    rect nwell [expr {$x-0.4}] [expr {$y0-0.6}] [expr {$x+5.48}] [expr {$y0+1.24}]
    mos $name n [expr {$x+6.6}] 0.42 0.25 1 $out  $in  vss
    mos $name n [expr {$x+8.0}] 0.42 0.5  1 $dm   $out vss
    mos $name n [expr {$x+9.6}] 0.42 0.5  1 $outd $dm  vss
    tap $name p [expr {$x+11.2}] vss
    link $dm [expr {$x+5.85}] [list $name up $name dn]
}

# ---------------------------------------------------------------- sampling array
# Sixteen 7.75 x 7.75 um units, four for each of A+, A-, B+ and B-, in a
# 4 x 4 common centroid inside a ring of twenty dummies. Every row and every
# column holds one unit of each capacitor, so all four centroids fall on the
# array centre, and the pattern is its own mirror image with A and B
# exchanged.
#
# The summing node is on the top plate (capm, m4 side) of every unit, and
# the sampled plate on the bottom plate (m3). The bottom plate has the
# larger parasitic to the substrate, which the input switch or the OTA
# output drives, while the same parasitic on the summing node would load the
# OTA input and lower the feedback factor in hold.
#
# Summing nodes leave each unit down into the row channel below it, on m3
# under the m4 row tracks. Bottom plates leave sideways into a column
# channel, on m4 over the m3 column tracks. Unrelated m3 stays 1.34 um from
# every capm (capm.11).
set col_pitch 13.25
set row_pitch 14.1
set unit      7.75
set array_y   [expr {4 * $row_pitch}]

set pattern {
    {A+ B- A- B+}
    {A- B+ A+ B-}
    {B- A+ B+ A-}
    {B+ A- B- A+}
}
set top_net    {A+ sum_ap A- sum_an B+ sum_bp B- sum_bn}
set bottom_net {A+ plate_ap A- plate_an B+ plate_bp B- plate_bn}

set sum_levels(0)  {sum_ap sum_bp sum_an sum_bn}
set sum_levels(1)  {sum_bp sum_ap sum_bn sum_an}
set sum_levels(2)  $sum_levels(0)
set sum_levels(3)  $sum_levels(1)
set plate_levels(0) {plate_ap plate_bp plate_an plate_bn}
set plate_levels(1) {plate_bp plate_ap plate_bn plate_an}
set plate_levels(2) $plate_levels(0)
set plate_levels(3) $plate_levels(1)
set bus_levels      {plate_ap plate_bp plate_an plate_bn}

proc unit_x {c} { global col_pitch unit; return [expr {($c - 1.5) * $col_pitch - $unit / 2.0}] }
proc unit_y {r} { global row_pitch array_y; return [expr {$array_y - $r * $row_pitch}] }
proc sum_y  {r k} { return [expr {[unit_y $r] - 2.38 - 0.8 * $k}] }
proc bus_y  {j} { return [expr {-1.2 - 0.8 * $j}] }

proc live_unit {c r top bottom} {
    global unit sum_levels plate_levels bus_levels sum_reach
    set x0 [unit_x $c]; set y0 [unit_y $r]
    set xc [expr {$x0 + $unit / 2.0}]; set yc [expr {$y0 + $unit / 2.0}]
    mim $x0 $y0 $unit $unit

    # top plate down to its row track
    set k [lsearch $sum_levels($r) $top]
    set yt [sum_y $r $k]
    rect metal4 [expr {$xc-0.25}] [expr {$y0+0.3}] [expr {$xc+0.25}] [expr {$y0-1.78}]
    via3 $xc [expr {$y0-1.54}]
    rect metal3 [expr {$xc-0.25}] [expr {$y0-1.34}] [expr {$xc+0.25}] [expr {$yt-0.2}]
    via3 $xc $yt
    lappend sum_reach($r,$top) $xc

    # bottom plate sideways to its column track, and down to its bus
    set side [expr {$c <= 1 ? -1 : 1}]
    set edge [expr {$side < 0 ? $x0 : $x0 + $unit}]
    set xe [expr {$edge + $side * 0.2}]
    set k [lsearch $plate_levels($c) $bottom]
    set xt [expr {$edge + $side * (1.54 + 0.8 * $k)}]
    rect metal3 $xe [expr {$yc-0.25}] [expr {$xe+$side*0.56}] [expr {$yc+0.25}]
    via3 [expr {$xe+$side*0.36}] $yc
    rect metal4 [expr {$xe+$side*0.16}] [expr {$yc-0.2}] $xt [expr {$yc+0.2}]
    via3 $xt $yc
    set yb [bus_y [lsearch $bus_levels $bottom]]
    rect metal3 [expr {$xt-0.2}] [expr {$yc+0.2}] [expr {$xt+0.2}] [expr {$yb-0.2}]
    via3 $xt $yb
}

# Dummy: both plates shorted and tied to vss through the m2 ring, so LVS
# drops it. The tie faces the array centre, away from the column tracks.
proc dummy_unit {c r} {
    global unit
    set x0 [unit_x $c]; set y0 [unit_y $r]
    set yc [expr {$y0 + $unit / 2.0}]
    mim $x0 $y0 $unit $unit
    set side [expr {$c <= 1 ? 1 : -1}]
    set xe [expr {$side > 0 ? $x0 + $unit + 0.2 : $x0 - 0.2}]
    set xi [expr {$side > 0 ? $x0 + $unit - 0.25 : $x0 + 0.25}]
    rect metal3 $xe [expr {$yc-0.85}] [expr {$xe+$side*0.6}] [expr {$yc+0.35}]
    rect metal4 $xi [expr {$yc-0.1}] [expr {$xe+$side*0.5}] [expr {$yc+0.3}]
    via3 [expr {$xe+$side*0.3}] [expr {$yc+0.1}]
    via2 [expr {$xe+$side*0.3}] [expr {$yc-0.55}]
}

set mirror 1
for {set r -1} {$r <= 4} {incr r} {
    for {set c -1} {$c <= 4} {incr c} {
        if {$r < 0 || $r > 3 || $c < 0 || $c > 3} {
            dummy_unit $c $r
        } else {
            set kind [lindex $pattern $r $c]
            live_unit $c $r [dict get $top_net $kind] [dict get $bottom_net $kind]
        }
    }
}

# dummy tie ring on m2
set ring_left   [expr {[unit_x -1] + $unit + 0.5}]
set ring_right  [expr {[unit_x 4] - 0.5}]
set ring_top    [expr {[unit_y -1] + $unit / 2.0 - 0.55}]
set ring_bottom [expr {[unit_y 4] + $unit / 2.0 - 0.55}]
set vss_spine   67.4
rect metal2 [expr {$ring_left-0.16}]  $ring_bottom [expr {$ring_left+0.16}]  $ring_top
rect metal2 [expr {$ring_right-0.16}] $ring_bottom [expr {$ring_right+0.16}] $ring_top
rect metal2 $ring_left [expr {$ring_top-0.16}] $ring_right [expr {$ring_top+0.16}]
rect metal2 [expr {-$vss_spine-0.2}] [expr {$ring_bottom-0.16}] [expr {$vss_spine+0.2}] [expr {$ring_bottom+0.16}]
via2 [expr {-$vss_spine}] $ring_bottom
via2 $vss_spine $ring_bottom

# row tracks of the summing nodes out to their spines, A left and B right
set sum_spine {sum_ap -57.0 sum_an -57.8 sum_bp 57.0 sum_bn 57.8}
for {set r 0} {$r <= 3} {incr r} {
    foreach n $sum_levels($r) {
        set y [sum_y $r [lsearch $sum_levels($r) $n]]
        set xs [dict get $sum_spine $n]
        set xs_all [concat $sum_reach($r,$n) $xs]
        set lo [tcl::mathfunc::min {*}$xs_all]; set hi [tcl::mathfunc::max {*}$xs_all]
        rect metal4 [expr {$lo-0.2}] [expr {$y-0.2}] [expr {$hi+0.2}] [expr {$y+0.2}]
        via3 $xs $y
    }
}

# bottom-plate buses under the array, out to their spines
set plate_spine {plate_ap -58.6 plate_an -59.4 plate_bp 58.6 plate_bn 59.4}
set column_span [expr {2.5 * $col_pitch}]
foreach n $bus_levels {
    set y [bus_y [lsearch $bus_levels $n]]
    set xs [dict get $plate_spine $n]
    set lo [expr {min($xs, -$column_span)}]; set hi [expr {max($xs, $column_span)}]
    rect metal4 [expr {$lo-0.2}] [expr {$y-0.2}] [expr {$hi+0.2}] [expr {$y+0.2}]
    via3 $xs $y
}

# ---------------------------------------------------------------- device rows
# Rows are stacked downwards from the array. Each level lists the nets that
# share one track, in separate x ranges.
set rows   {}
set tracks {}
set cursor -9.0

proc stack {name wmax up dn} {
    global cursor pitch
    set y0 [grid [expr {$cursor - ($wmax + 0.6 + ([llength $up] - 1) * $pitch + 0.16)}]]
    row $name $y0 $wmax $up $dn
    set cursor [expr {[row_bottom $name] - 1.0}]
}

proc cells {tag} { return [list ${tag}_ap ${tag}_an ${tag}_bp ${tag}_bn] }
proc boot_up {sig_a sig_b} {
    return [list vss vdd $sig_a $sig_b {plate_ap plate_bp} {plate_an plate_bn} \
                [cells ap_bb] [cells ap_bt] [cells ap_bx] [cells ap_bg] [cells ap_bn]]
}

stack switch 2.0 \
    {vss bus_p bus_n vsum inn inp {sum_ap sum_bp} {sum_an sum_bn}} \
    {{ha_bst hb_bst} {pa_bp_bst pb_bp_bst} ps_bst}
stack reset 6.0 \
    {vss vdd inp inn bus_n vsum gap gap_b gap_x} \
    {gap gap_b ha hb ps_bst gap_bst}
stack input 4.0 \
    [list vss vdd vinp vinn {plate_ap plate_bp} {plate_an plate_bn} \
         {ap_bb an_bb bp_bb bn_bb} {ap_bt an_bt bp_bt bn_bt} {ap_bx an_bx bp_bx bn_bx} \
         {ap_bg an_bg bp_bg bn_bg} {ap_bn an_bn bp_bn bn_bn}] \
    {{pa pb} {pa_n pb_n} {pa_nd pb_nd} vdd {ap_bg an_bg bp_bg bn_bg} {ap_bx an_bx bp_bx bn_bx}}
stack hold 4.0 \
    [list vss vdd outp outn {plate_ap plate_bp} {plate_an plate_bn} \
         {ap_bb an_bb bp_bb bn_bb} {ap_bt an_bt bp_bt bn_bt} {ap_bx an_bx bp_bx bn_bx} \
         {ap_bg an_bg bp_bg bn_bg} {ap_bn an_bn bp_bn bn_bn}] \
    {{ha hb} {ha_n hb_n} {ha_nd hb_nd} vdd {ap_bg an_bg bp_bg bn_bg} {ap_bx an_bx bp_bx bn_bx}}
stack phase 0.84 \
    {vss vdd {pa_n pb_n} {pa_nd pb_nd} {ha_n hb_n} {ha_nd hb_nd} {dm_pa dm_ha dm_pb dm_hb}} \
    {{pa pb} {ha hb} {pa_n pb_n} {ha_n hb_n} {dm_pa dm_ha dm_pb dm_hb}}
stack gapboost 4.0 \
    {vss vdd vsum gap_bst gb_on gb_n1 gb_bot gb_pg gb_dn gb_n6 gb_n7 gb_top} \
    {gap_b gb_on gb_n1 gb_dn gb_pg vdd gap_bst}

# ---------------------------------------------------------------- channel halves
# Drawn once for channel A (left) and once mirrored for channel B (right)
proc half {} {
    # hold and bottom-plate switches on the summing nodes
    tap switch p -9.0 vss
    mos switch n -7.8 2.0 0.15 1 [net sum_ap] [net ha_bst]    inn
    mos switch n -6.4 2.0 0.15 1 [net sum_an] [net ha_bst]    inp
    mos switch n -5.0 2.0 0.15 1 [net sum_ap] [net pa_bp_bst] bus_p
    mos switch n -3.6 2.0 0.15 1 [net sum_an] [net pa_bp_bst] bus_n
    tap switch p -2.3 vss

    # bootstrapped input and hold switches
    set ap [string range [net plate_ap] 6 end]
    set an [string range [net plate_an] 6 end]
    boot input -54.0 $ap 4.0 vinp [net plate_ap] [net pa] [net pa_n] [net pa_nd]
    boot input -29.0 $an 4.0 vinn [net plate_an] [net pa] [net pa_n] [net pa_nd]
    boot hold  -54.0 $ap 2.0 outp [net plate_ap] [net ha] [net ha_n] [net ha_nd]
    boot hold  -29.0 $an 2.0 outn [net plate_an] [net ha] [net ha_n] [net ha_nd]

    # phase buffers
    buffer phase -54.0 [net pa] [net pa_n] [net dm_pa] [net pa_nd]
    buffer phase -40.0 [net ha] [net ha_n] [net dm_ha] [net ha_nd]

    # spines
    spine [net sum_ap]   -57.0 [sum_y 0 [lsearch $::sum_levels(0) [net sum_ap]]] {switch up}
    spine [net sum_an]   -57.8 [sum_y 0 [lsearch $::sum_levels(0) [net sum_an]]] {switch up}
    spine [net plate_ap] -58.6 [bus_y [lsearch $::bus_levels [net plate_ap]]] {input up hold up}
    spine [net plate_an] -59.4 [bus_y [lsearch $::bus_levels [net plate_an]]] {input up hold up}
    spine inn            -60.2 {} {switch up reset up}
    spine inp            -61.0 {} {switch up reset up}
    spine [net ha_nd]    -61.8 {} {hold dn phase up}
    spine [net ha_n]     -62.6 {} {hold dn phase up phase dn}
    spine [net ha]       -63.4 {} {reset dn hold dn phase dn}
    spine [net pa_nd]    -64.2 {} {input dn phase up}
    spine [net pa_n]     -65.0 {} {input dn phase up phase dn}
    spine [net pa]       -65.8 {} {input dn phase dn}
    spine vdd            -66.6 {} {reset up input up input dn hold up hold dn phase up gapboost up gapboost dn}
    spine vss            -67.4 $::ring_bottom {switch up reset up input up hold up phase up gapboost up}
}

# m3 spine from ytop (the array end, already joined there) down through rows
proc spine {n x ytop ends} {
    set ys {}
    foreach {name side} $ends {
        set y [track_y $name $side $n]
        via2 $x $y
        reach $name $side $n $x
        lappend ys $y
    }
    if {$ytop ne ""} { lappend ys $ytop }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x-0.2}] [lindex $ys 0] [expr {$x+0.2}] [lindex $ys end]
}

set mirror 1
half
set mirror -1
half
set mirror 1

# ---------------------------------------------------------------- centre
# Shared full-rate switches on the centre line, their bottom-plate buses
# reaching them with equal length from both channels
mos switch n -0.585 1.5 0.15 2 bus_p ps_bst vsum
link bus_n  0.0 {switch up reset up}
link vsum  -1.6 {switch up reset up gapboost up}
link ps_bst 1.6 {switch dn reset dn}

# OTA input reset, NOR(ha, hb) and its inverter
mos reset n -14.0  6.0 0.15 4 inp gap_bst inn
tap reset p -11.3 vss
mos reset n -10.3  2.0 0.15 1 gap   ha  vss
mos reset n  -9.0  2.0 0.15 1 gap   hb  vss
mos reset n  -7.7  2.0 0.15 1 gap_b gap vss
tap reset p  -6.5 vss
mos reset n -0.585 1.5 0.15 2 bus_n ps_bst vsum
tap reset n   3.4 vdd
mos reset p   4.5  4.0 0.25 2 gap_x ha    vdd
mos reset p   6.4  4.0 0.25 2 gap   hb    gap_x
mos reset p   8.3  4.0 0.25 1 gap_b gap   vdd
mos reset p   9.7  6.0 0.15 4 inp   gap_b inn
set y0 [dict get $rows reset y0]
rect nwell 3.0 [expr {$y0-0.6}] 12.15 [expr {$y0+6.4}]
link gap   -5.0 {reset up reset dn}
link gap_b -4.2 {reset up reset dn gapboost dn}

# Reset gate booster, the clkgen_booster circuit. Its pfets M6, M8, M10 and
# M13 sit in a well of their own on the boost capacitor's top plate, and the
# capacitor lies below the row.
tap gapboost n -20.0 vdd
mos gapboost p -19.0 1.68 0.25 1 gb_on   gap_b   vdd
mos gapboost p -17.7 0.84 0.25 1 gb_n1   gb_on   vdd
set y0 [dict get $rows gapboost y0]
rect nwell -20.4 [expr {$y0-0.6}] -16.47 [expr {$y0+2.08}]
tap gapboost p -15.7 vss
mos gapboost n -14.3 0.84 0.15 1 gb_on   gap_b   vss
mos gapboost n -13.0 0.42 2.0  1 gb_n1   gb_on   vss
mos gapboost n  -9.9 2.0  0.15 1 gb_bot  gb_n1   vss
mos gapboost n  -8.6 1.0  0.15 1 gb_pg   gb_on   gb_bot
mos gapboost n  -7.3 0.42 0.15 1 gb_pg   gb_dn   gb_bot
mos gapboost n  -6.0 0.84 0.15 1 gb_dn   vdd     gb_n6
mos gapboost n  -4.7 0.84 0.15 1 gb_n6   gap_b   vss
mos gapboost n  -3.4 2.0  0.15 2 gap_bst vdd     gb_n7
mos gapboost n  -1.7 2.0  0.15 2 gb_n7   gap_b   vss
mos gapboost n   0.0 4.0  0.15 1 vsum    gap_bst gb_bot
tap gapboost p   1.3 vss
tap gapboost n   3.0 gb_top
mos gapboost p   4.2 2.0  0.25 1 gb_top  gb_dn   vdd
mos gapboost p   5.5 0.42 0.25 1 gb_pg   gb_dn   gb_top
mos gapboost p   6.8 0.42 0.25 1 gb_dn   gb_pg   gb_top
mos gapboost p   8.1 2.0  0.25 2 gap_bst gb_pg   gb_top
rect nwell 2.6 [expr {$y0-0.6}] 9.87 [expr {$y0+2.4}]
link gb_on  -16.3 {gapboost up gapboost dn}
link gb_n1  -11.7 {gapboost up gapboost dn}
link gb_dn    2.2 {gapboost up gapboost dn}
link gb_pg   10.4 {gapboost up gapboost dn}
link gap_bst -3.4 {reset dn gapboost up gapboost dn}

# boost capacitor, bottom plate on m3 and top plate on m4 up to their tracks
set cap_top [expr {[row_bottom gapboost] - 1.8}]
mim -12.0 [expr {$cap_top - 24.0}] 24.0 24.0
set ybot [track_y gapboost up gb_bot]
rect metal3 -8.2 [expr {$cap_top+0.2}] -7.8 $ybot
via2 -8.0 $ybot
reach gapboost up gb_bot -8.0
set ytop [track_y gapboost up gb_top]
rect metal4 5.8 [expr {$cap_top-0.5}] 6.2 [expr {$ytop+0.2}]
via3 6.0 $ytop
via2 6.0 $ytop
rect metal3 5.7 [expr {$ytop-0.2}] 6.3 [expr {$ytop+0.25}]
reach gapboost up gb_top 6.0

draw_tracks

# ---------------------------------------------------------------- ports
proc port_on {n name side x layer} {
    set y [track_y $name $side $n]
    if {$layer eq "metal3"} { set y [expr {$y + 0.33}] }
    label_at $n $layer $x $y
}
port_on vinp      input  up   0.3 metal2
port_on vinn      input  up   0.3 metal2
port_on outp      hold   up   0.3 metal2
port_on outn      hold   up   0.3 metal2
port_on inp       switch up  -3.0 metal2
port_on inn       switch up  -3.0 metal2
port_on vsum      switch up  -1.0 metal2
port_on ps_bst    switch dn   0.3 metal2
port_on pa_bp_bst switch dn  -4.0 metal2
port_on pb_bp_bst switch dn   4.0 metal2
port_on ha_bst    switch dn  -6.8 metal2
port_on hb_bst    switch dn   6.8 metal2
port_on pa        phase  dn -65.8 metal3
port_on pb        phase  dn  65.8 metal3
port_on ha        phase  dn -63.4 metal3
port_on hb        phase  dn  63.4 metal3
port_on vdd       phase  up -66.6 metal3
port_on vss       phase  up -67.4 metal3

# ---------------------------------------------------------------- checks and output
select top cell
drc style drc(full)
drc check
drc catchup
puts "sha_core: [drc list count total] DRC errors in Magic"
if {[info exists env(LAYOUT_DRC_LIST)]} {
    foreach {why boxes} [drc listall why] {
        puts "DRC $why ([llength $boxes]): [lrange $boxes 0 2]"
    }
}
gds write $out_dir/sha_core.gds
save $out_dir/sha_core.mag
quit -noprompt
