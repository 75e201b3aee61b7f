load feed_ramp -silent

# HELPERS

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]] [snap [expr {min($y0, $y1)}]] [snap [expr {max($x0, $x1)}]] [snap [expr {max($y0, $y1)}]]
    paint $layer
}

proc tag {name layer x0 y0 x1 y1 {port 0}} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    label $name c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

# New cells are made off to one side, since Magic refuses to place a cell
# exactly over an identical one.
proc unit {name device cx cy args} {
    box values -400 -400 -400 -400
    magic::gencell sg13g2::$device $name {*}$args
    lassign [box values] x0 y0 x1 y1
    select cell $name
    move to [snap [expr {$cx - ($x1 - $x0) / 2.0}]] [snap [expr {$cy - ($y1 - $y0) / 2.0}]]
    select clear
}

# One via level over an area, with both metals around it. TopVia1 needs
# 0.42 um of TopMetal1 around the cut, which Magic leaves to the drawing.
proc via {level x0 y0 x1 y1} {
    set grow [expr {$level == 5 ? 0.33 : 0.06}]
    rect m$level [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
    rect m[expr {$level + 1}] [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    rect via$level $x0 $y0 $x1 $y1
}

# Via stack from metal `from` to metal `to` centred on a point
proc riser {x y from to {half 0.25}} {
    for {set level $from} {$level < $to} {incr level} {
        set h $half
        if {$level == 5} {set h [expr {max($half, 0.8)}]}
        if {$level == 6} {set h [expr {max($half, 0.98)}]}
        via $level [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# Wires of width 0.5 along one axis
proc hwire {layer x0 x1 y} {
    rect $layer [expr {min($x0, $x1) - 0.25}] [expr {$y - 0.25}] [expr {max($x0, $x1) + 0.25}] [expr {$y + 0.25}]
}

proc vwire {layer x y0 y1} {
    rect $layer [expr {$x - 0.25}] [expr {min($y0, $y1) - 0.25}] [expr {$x + 0.25}] [expr {max($y0, $y1) + 0.25}]
}

# The generators centre a transistor on its bounding box, which reaches
# further on the gate contact side, so the diffusion sits off the centre.
proc mos {name device cx yd side args} {
    set offset [dict get {sg13_lv_nmos 0.095 sg13_lv_pmos 0.03 sg13_hv_nmos 0.095 sg13_hv_pmos 0} $device]
    if {$side eq "top"} {
        unit $name $device $cx [expr {$yd + $offset}] {*}$args topc 1 botc 0 viagate 0
    } else {
        unit $name $device $cx [expr {$yd - $offset}] {*}$args topc 0 botc 1 viagate 0
    }
}

proc tap {kind xa ya xb yb} {
    set x0 [expr {min($xa, $xb)}]
    set x1 [expr {max($xa, $xb)}]
    set y0 [expr {min($ya, $yb)}]
    set y1 [expr {max($ya, $yb)}]
    rect $kind $x0 $y0 $x1 $y1
    set contact [dict get {psd psc nsd nsc hvpsd hvpsc hvnsd hvnsc} $kind]
    rect $contact [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
    rect m1 $x0 $y0 $x1 $y1
}

# via2 on the source/drain columns of one unit, even columns on side s
# (1 up, -1 down) and odd columns on the other, or all on side s.
proc column_vias {cx yd w nf pitch s {all 0}} {
    set x0 [expr {$cx - $nf * $pitch / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        set sign [expr {($k % 2 && !$all) ? -$s : $s}]
        set a [expr {$yd + $sign * 0.4}]
        set b [expr {$yd + $sign * ($w / 2.0 - 0.15)}]
        rect via2 [expr {$x - 0.1}] [expr {min($a, $b)}] [expr {$x + 0.1}] [expr {max($a, $b)}]
    }
}

# HEADER

# Four rows of 17 units of 20 fingers of 10/0.13, a dummy at each end. The
# rows run A B B A from the bottom (A xtop, B xbottom), so both devices have
# their centroid on the same line. Each row's gate and well tap face outward
# for A and the shared middle for B, and its source, which is also its well,
# lies in the half on that side.
set unit_pitch 11.4
set unit_x0 6.0
set units 19
set finger 0.51
set row_left [expr {$unit_x0 - 5.35}]
set row_right [expr {$unit_x0 + ($units - 1) * $unit_pitch + 5.35}]
set first_active [expr {$unit_x0 + $unit_pitch - 5.2}]
set last_active [expr {$unit_x0 + ($units - 2) * $unit_pitch + 5.2}]

set y_a0 12.0
set y_b0 24.8
set y_b1 38.2
set y_a1 51.0
# row: name, centre, gate side, device, source net, drain net
set rows [list \
    [list a0 $y_a0 -1 xtop feed_in mid] \
    [list b0 $y_b0 1 xbottom mid feed] \
    [list b1 $y_b1 -1 xbottom mid feed] \
    [list a1 $y_a1 1 xtop feed_in mid]]

# strap extents by net, filled in per row for the stripes below
set straps {}

foreach row $rows {
    lassign $row name yd s device source drain
    set ye [expr {$yd + $s * 5.0}]
    set side [expr {$s > 0 ? "top" : "bottom"}]

    for {set i 0} {$i < $units} {incr i} {
        set cx [expr {$unit_x0 + $i * $unit_pitch}]
        set dummy [expr {$i == 0 || $i == $units - 1}]
        mos ${device}_${name}_$i sg13_lv_pmos $cx $yd $side w 10 l 0.13 nf 20
        column_vias $cx $yd 10 20 $finger $s $dummy
        if {$dummy} {
            # gate, source and drain on the well net through the tap strip
            rect m1 [expr {$cx - 5.0}] [expr {$ye + $s * 0.14}] [expr {$cx + 5.0}] [expr {$ye + $s * 1.9}]
        }
    }

    # source strap, down to the well tap beyond the gate bar
    rect m3 $row_left [expr {$yd + $s * 0.35}] $row_right [expr {$ye + $s * 1.9}]
    rect m4 $row_left [expr {$yd + $s * 0.35}] $row_right [expr {$yd + $s * 4.95}]
    rect via3 [expr {$row_left + 0.3}] [expr {$yd + $s * 0.55}] [expr {$row_right - 0.3}] [expr {$yd + $s * 4.65}]
    rect nwell [expr {$row_left - 0.5}] [expr {$yd - $s * 5.31}] [expr {$row_right + 0.5}] [expr {$ye + $s * 2.4}]
    tap nsd [expr {$row_left + 0.5}] [expr {$ye + $s * 1.3}] [expr {$row_right - 0.5}] [expr {$ye + $s * 1.9}]
    rect m2 [expr {$row_left + 0.5}] [expr {$ye + $s * 1.3}] [expr {$row_right - 0.5}] [expr {$ye + $s * 1.9}]
    rect via1 [expr {$row_left + 0.7}] [expr {$ye + $s * 1.4}] [expr {$row_right - 0.7}] [expr {$ye + $s * 1.8}]
    rect via2 [expr {$row_left + 0.7}] [expr {$ye + $s * 1.4}] [expr {$row_right - 0.7}] [expr {$ye + $s * 1.8}]

    # drain strap over the active units
    rect m3 $first_active [expr {$yd - $s * 0.35}] $last_active [expr {$yd - $s * 4.95}]
    rect m4 $first_active [expr {$yd - $s * 0.35}] $last_active [expr {$yd - $s * 4.95}]
    rect via3 [expr {$first_active + 0.3}] [expr {$yd - $s * 0.55}] [expr {$last_active - 0.3}] [expr {$yd - $s * 4.65}]

    dict lappend straps $source [list [expr {min($yd + $s * 0.35, $yd + $s * 4.95)}] [expr {max($yd + $s * 0.35, $yd + $s * 4.95)}]]
    dict lappend straps $drain [list [expr {min($yd - $s * 0.35, $yd - $s * 4.95)}] [expr {max($yd - $s * 0.35, $yd - $s * 4.95)}]]

    # gate bar on metal1 and metal2 over the active units, out to the left on metal2
    rect m1 [expr {$first_active + 0.2}] [expr {$ye + $s * 0.14}] [expr {$last_active - 0.2}] [expr {$ye + $s * 0.95}]
    rect via1 [expr {$first_active + 0.3}] [expr {$ye + $s * 0.35}] [expr {$last_active - 0.3}] [expr {$ye + $s * 0.75}]
    set exit [expr {$device eq "xtop" ? -5.0 : -2.0}]
    rect m2 [expr {$exit - 0.31}] [expr {$ye + $s * 0.3}] [expr {$last_active - 0.2}] [expr {$ye + $s * 0.8}]
    riser $exit [expr {$ye + $s * 0.55}] 2 4 0.31
}

# HEADER STRIPES

# Metal5 stripes cross the rows, feed_in, mid and feed in turn, each with
# via4 down to its own net's straps. The feed stripes go on up into the
# Miller capacitors' bottom plates.
set stripe_pitch 3.2
set stripe_half 1.0
set stripes 67
set cap_sheet_bottom 58.9
set spans [dict create \
    feed_in [list [expr {$y_a0 - 4.95}] [expr {$y_a1 + 4.95}]] \
    mid [list [expr {$y_a0 + 0.35}] [expr {$y_a1 - 0.35}]] \
    feed [list [expr {$y_b0 - 4.95}] [expr {$cap_sheet_bottom + 1.0}]]]
set stripe_x {}
for {set k 0} {$k < $stripes} {incr k} {
    set net [lindex {feed_in mid feed} [expr {$k % 3}]]
    set x [expr {$row_left + 1.35 + $k * $stripe_pitch}]
    dict lappend stripe_x $net $x
    lassign [dict get $spans $net] y0 y1
    rect m5 [expr {$x - $stripe_half}] $y0 [expr {$x + $stripe_half}] $y1
    foreach strap [dict get $straps $net] {
        lassign $strap s0 s1
        rect via4 [expr {$x - 0.75}] [expr {$s0 + 0.3}] [expr {$x + 0.75}] [expr {$s1 - 0.3}]
    }
}

# TOP METAL

# TopMetal1 bars over the feed_in straps of both A rows and over the feed
# straps of both B rows, and a TopMetal2 bar down the right edge that joins
# the two feed_in bars.
foreach strap [dict get $straps feed_in] {
    lassign $strap s0 s1
    rect m6 $row_left $s0 $row_right $s1
    foreach x [dict get $stripe_x feed_in] {
        rect via5 [expr {$x - 0.6}] [expr {$s0 + 0.6}] [expr {$x + 0.6}] [expr {$s1 - 0.6}]
    }
}
set feed_bottom [expr {$y_b0 - 4.95}]
set feed_top [expr {$y_b1 + 4.95}]
rect m6 $row_left $feed_bottom $row_right $feed_top
foreach x [dict get $stripe_x feed] {
    rect via5 [expr {$x - 0.6}] [expr {$feed_bottom + 0.6}] [expr {$x + 0.6}] [expr {$feed_top - 0.6}]
}

set tm2_left [expr {$row_right - 8.0}]
rect m7 $tm2_left [expr {$y_a0 - 4.95}] $row_right [expr {$y_a1 + 4.95}]
foreach strap [dict get $straps feed_in] {
    lassign $strap s0 s1
    rect via6 [expr {$tm2_left + 0.6}] [expr {$s0 + 0.6}] [expr {$row_right - 0.6}] [expr {$s1 - 0.6}]
}

# MILLER CAPACITOR

# 12 units of 29 um on a 30.4 um pitch over the header. The bottom plates
# are one metal5 sheet on feed, which the feed stripes reach from below, and
# the top plates are joined on TopMetal2 by pads and 12 um bridges, each
# piece under the 30 um slit width.
set cap_x {}
for {set j 0} {$j < 6} {incr j} {lappend cap_x [expr {25.0 + $j * 30.4}]}
set cap_y [list [expr {$cap_sheet_bottom + 15.1}] [expr {$cap_sheet_bottom + 45.5}]]
set n 0
foreach cy $cap_y {
    foreach cx $cap_x {
        unit xcm[incr n] cap_cmim $cx $cy w 29 l 29
        rect via6 [expr {$cx - 12}] [expr {$cy - 12}] [expr {$cx + 12}] [expr {$cy + 12}]
        rect m7 [expr {$cx - 13}] [expr {$cy - 13}] [expr {$cx + 13}] [expr {$cy + 13}]
    }
}
rect m5 [expr {[lindex $cap_x 0] - 15.1}] $cap_sheet_bottom [expr {[lindex $cap_x end] + 15.1}] [expr {$cap_sheet_bottom + 60.8}]
foreach cx $cap_x {
    rect m7 [expr {$cx - 6}] [lindex $cap_y 0] [expr {$cx + 6}] [lindex $cap_y 1]
}
foreach cy $cap_y {
    rect m7 [lindex $cap_x 0] [expr {$cy - 6}] [lindex $cap_x end] [expr {$cy + 6}]
}

# gate_top reaches the top plates from the left edge of the header
set gate_top_x -5.0
set landing_y [lindex $cap_y 0]
rect m7 [expr {$gate_top_x - 1.2}] [expr {$landing_y - 6}] [lindex $cap_x 0] [expr {$landing_y + 6}]
riser $gate_top_x $landing_y 4 7

# CONTROL ROWS

# Below the header, from the bottom: the lv nmos mirrors (row N, gate nbias
# on top, sources on vss), the lv pmos mirrors (row P, gate pbias at the
# bottom, sources and well on vdd) and the hv switches, follower and bleed
# (row H). Mirror devices are 2/6 fingers on a 6.38 um pitch.
set lv_pitch 6.38
set y_n -34.0
set y_p -22.0
set y_h -9.0
set y_vss_bus -39.25

proc lv_x {xl nf} { return [expr {$xl + ($nf * 6.38 + 0.3) / 2.0}] }
proc lv_col {xl k} { return [expr {$xl + 0.15 + $k * 6.38}] }

# row N: name, fingers, left edge of the diffusion
set row_n {xnpb 1 4.0 xnref 2 11.68 xndn 7 33.42 xnbsink 7 79.38}
foreach {name nf xl} $row_n {
    set cx [lv_x $xl $nf]
    mos $name sg13_lv_nmos $cx $y_n top w 2 l 6 nf $nf
    column_vias $cx $y_n 2 $nf $lv_pitch -1
    rect m3 [expr {[lv_col $xl 1] - 0.3}] [expr {$y_n + 0.35}] [expr {[lv_col $xl [expr {$nf % 2 ? $nf : $nf - 1}]] + 0.3}] [expr {$y_n + 0.95}]
}
set keep_xl 125.34
set keep_x [lv_x $keep_xl 1]
mos xnkeep sg13_lv_nmos $keep_x [expr {$y_n + 0.75}] top w 0.5 l 6 nf 1
set keep_source [lv_col $keep_xl 0]
set keep_drain [lv_col $keep_xl 1]
rect m2 [expr {$keep_source - 0.1}] [expr {$y_n - 0.9}] [expr {$keep_source + 0.1}] [expr {$y_n + 0.6}]
rect via2 [expr {$keep_source - 0.1}] [expr {$y_n - 0.85}] [expr {$keep_source + 0.1}] [expr {$y_n - 0.4}]
rect m2 [expr {$keep_drain - 0.1}] [expr {$y_n + 0.6}] [expr {$keep_drain + 0.1}] [expr {$y_n + 1.5}]
rect via2 [expr {$keep_drain - 0.1}] [expr {$y_n + 0.65}] [expr {$keep_drain + 0.1}] [expr {$y_n + 1.3}]
rect m3 [expr {$keep_drain - 0.3}] [expr {$y_n + 0.55}] [expr {$keep_drain + 0.3}] [expr {$y_n + 1.4}]
set row_n_right [expr {$keep_xl + 6.68}]

# vss strap, the substrate tap below it and the bus under the whole block
rect m3 4.0 [expr {$y_n - 0.35}] $row_n_right [expr {$y_vss_bus - 0.25}]
tap psd 4.0 [expr {$y_n - 2.0}] $row_n_right [expr {$y_n - 1.4}]
rect m2 4.0 [expr {$y_n - 2.0}] $row_n_right [expr {$y_n - 1.4}]
rect via1 4.2 [expr {$y_n - 1.9}] [expr {$row_n_right - 0.2}] [expr {$y_n - 1.5}]
rect via2 4.2 [expr {$y_n - 1.9}] [expr {$row_n_right - 0.2}] [expr {$y_n - 1.5}]
rect m4 -41.0 [expr {$y_vss_bus - 0.75}] $row_n_right [expr {$y_vss_bus + 0.75}]
rect via3 4.3 [expr {$y_vss_bus - 0.45}] [expr {$row_n_right - 0.3}] [expr {$y_vss_bus + 0.45}]

# nbias: the gate bar, the reference's drain and the resistor
rect m1 4.3 [expr {$y_n + 1.14}] [expr {$row_n_right - 0.3}] [expr {$y_n + 1.9}]
set nbias_y [expr {$y_n + 1.6}]
riser 15.02 $nbias_y 1 3
rect m3 14.72 [expr {$y_n + 0.35}] [expr {[lv_col 11.68 1] + 0.3}] [expr {$nbias_y + 0.31}]
riser 7.34 $nbias_y 1 5

# row P
set row_p {xpref 2 4.0 xpup 14 18.06}
foreach {name nf xl} $row_p {
    set cx [lv_x $xl $nf]
    mos $name sg13_lv_pmos $cx $y_p bottom w 2 l 6 nf $nf
    column_vias $cx $y_p 2 $nf $lv_pitch 1
    rect m3 [expr {[lv_col $xl 1] - 0.3}] [expr {$y_p - 0.35}] [expr {[lv_col $xl [expr {$nf % 2 ? $nf : $nf - 1}]] + 0.3}] [expr {$y_p - 0.95}]
}
set row_p_right [expr {18.06 + 14 * $lv_pitch + 0.3}]
rect m1 4.3 [expr {$y_p - 1.14}] [expr {$row_p_right - 0.3}] [expr {$y_p - 1.9}]
rect nwell 3.4 [expr {$y_p - 2.2}] [expr {$row_p_right + 0.6}] [expr {$y_p + 2.7}]
rect m3 4.0 [expr {$y_p + 0.35}] $row_p_right [expr {$y_p + 2.3}]
tap nsd 4.3 [expr {$y_p + 1.7}] [expr {$row_p_right - 0.3}] [expr {$y_p + 2.3}]
rect m2 4.3 [expr {$y_p + 1.7}] [expr {$row_p_right - 0.3}] [expr {$y_p + 2.3}]
rect via1 4.5 [expr {$y_p + 1.8}] [expr {$row_p_right - 0.5}] [expr {$y_p + 2.2}]
rect via2 4.5 [expr {$y_p + 1.8}] [expr {$row_p_right - 0.5}] [expr {$y_p + 2.2}]

# vdd on metal5 over row P, down to it at three points
set vdd_y [expr {$y_p + 1.3}]
rect m5 -39.7 [expr {$y_p + 0.35}] $row_p_right [expr {$y_p + 2.3}]
foreach x {20.0 75.0 95.0} {
    rect m4 [expr {$x - 0.6}] [expr {$y_p + 0.45}] [expr {$x + 0.6}] [expr {$y_p + 2.2}]
    rect via3 [expr {$x - 0.4}] [expr {$y_p + 0.6}] [expr {$x + 0.4}] [expr {$y_p + 2.05}]
    rect via4 [expr {$x - 0.4}] [expr {$y_p + 0.6}] [expr {$x + 0.4}] [expr {$y_p + 2.05}]
}

# pbias: row N's xnpb drain, row P's xpref drain and its gate bar
set pbias_x [lv_col 4.0 1]
riser $pbias_x [expr {$y_n + 0.65}] 3 4
riser $pbias_x [expr {$y_p - 0.65}] 3 4
vwire m4 $pbias_x [expr {$y_n + 0.65}] [expr {$y_p - 0.65}]
riser 7.34 [expr {$y_p - 1.6}] 1 4
vwire m4 $pbias_x [expr {$y_p - 0.65}] [expr {$y_p - 1.6}]
hwire m4 7.34 $pbias_x [expr {$y_p - 1.6}]

# row H: hv devices, gates on top at the same height
set hv_pitch 0.83
set hv_gate [expr {$y_h + 3.0}]
set gate_top_y [expr {$y_h + 4.5}]
set ramp_y [expr {$y_h + 6.5}]
set gate_bottom_y [expr {$y_h + 8.5}]

# name, model, centre, fingers, width, net above, net below, gate net
set row_h {
    xbleed sg13_hv_nmos -12.0 2 5 feed vss gate_top
    xnsw sg13_hv_nmos 46.0 2 5 gate_top down ramp
    xpsw sg13_hv_pmos 60.0 2 5 gate_top up ramp
    xfollow sg13_hv_nmos 70.0 1 4 gate_bottom vdd gate_top
    xnbsw sg13_hv_nmos 112.0 2 5 gate_bottom sink ramp
}
set net_y [dict create gate_top $gate_top_y ramp $ramp_y gate_bottom $gate_bottom_y]
foreach {name model cx nf w above below gate} $row_h {
    set yd [expr {$y_h + 2.5 - $w / 2.0}]
    mos $name $model $cx $yd top w $w l 0.45 nf $nf
    column_vias $cx $yd $w $nf $hv_pitch -1
    set half [expr {$nf * $hv_pitch / 2.0 + 0.1}]
    rect m3 [expr {$cx - max($half, 0.6)}] [expr {$yd - $w / 2.0 + 0.05}] [expr {$cx + max($half, 0.6)}] [expr {$yd - 0.35}]
    rect m3 [expr {$cx - max($half, 0.6)}] [expr {$yd + 0.35}] [expr {$cx + max($half, 0.6)}] [expr {$yd + $w / 2.0 - 0.05}]
    set upper [expr {$yd + 1.1}]
    set lower [expr {$yd - 1.1}]

    # gate bar out to the right, with a riser to metal4
    rect m1 [expr {$cx - $half + 0.2}] [expr {$y_h + 2.64}] [expr {$cx + 1.9}] [expr {$y_h + 3.4}]
    riser [expr {$cx + 1.5}] $hv_gate 1 4
    vwire m4 [expr {$cx + 1.5}] $hv_gate [dict get $net_y $gate]
    riser [expr {$cx + 1.5}] [dict get $net_y $gate] 4 5

    # terminals above: up to the metal5 lines, or to TopMetal1 for feed
    if {$above eq "feed"} {
        riser $cx $upper 3 6
    } else {
        riser $cx $upper 3 4
        vwire m4 $cx $upper [dict get $net_y $above]
        riser $cx [dict get $net_y $above] 4 5
    }
    riser $cx $lower 3 4
}

# metal5 lines above row H
hwire m5 -12.5 72.0 $gate_top_y
hwire m5 47.0 140.0 $ramp_y
hwire m5 -2.0 [expr {$keep_drain + 0.5}] $gate_bottom_y
riser $gate_top_x $gate_top_y 4 5
vwire m4 $gate_top_x $gate_top_y $landing_y
vwire m4 -2.0 $gate_bottom_y [expr {$y_b1 - 5.55}]
riser -2.0 $gate_bottom_y 4 5

# hv pmos well and its tap on vdd
rect nwell 58.2 [expr {$y_h - 3.2}] 64.2 [expr {$y_h + 4.0}]
tap hvnsd 62.9 [expr {$y_h - 2.0}] 63.5 [expr {$y_h + 2.0}]
riser 63.2 $y_h 1 4
vwire m4 63.2 $y_h $vdd_y
riser 63.2 $vdd_y 4 5

# lower terminals: vss, down, up, vdd, sink
vwire m4 -12.0 [expr {$y_h - 1.1}] $y_vss_bus
vwire m4 46.0 [expr {$y_h - 1.1}] [expr {$y_n + 0.65}]
riser 46.0 [expr {$y_n + 0.65}] 3 4
vwire m4 60.0 [expr {$y_h - 1.1}] [expr {$y_p - 0.65}]
riser 60.0 [expr {$y_p - 0.65}] 3 4
vwire m4 70.0 [expr {$y_h - 0.6}] $vdd_y
riser 70.0 $vdd_y 4 5
vwire m4 112.0 [expr {$y_h - 1.1}] [expr {$y_n + 0.65}]
riser 112.0 [expr {$y_n + 0.65}] 3 4

# gate_bottom from the keeper
riser $keep_drain [expr {$y_n + 1.0}] 3 4
vwire m4 $keep_drain [expr {$y_n + 1.0}] $gate_bottom_y
riser $keep_drain $gate_bottom_y 4 5

# substrate tap under row H, on vss through the bleed's source line
tap psd -13.0 [expr {$y_h - 5.5}] 116.0 [expr {$y_h - 4.9}]
riser -12.0 [expr {$y_h - 5.2}] 1 4

# feed from the header's TopMetal1 bar down to the bleed
rect m6 -13.5 $feed_bottom $row_left $feed_top
rect m6 -13.5 [expr {$y_h + 1.1}] -10.5 $feed_bottom

# REFERENCE RESISTOR

# 20 segments of 50/0.5 joined in series, both ends at the bottom, left of
# the rows. The guard ring is the body, on vss.
set res_cx -29.9
set res_cy -8.06
set res_l 50
set res_segments 20
set res_half [expr {($res_l + 1.98) / 2.0}]
unit xrref rppd $res_cx $res_cy w 0.5 l $res_l nx $res_segments bar 0
set res_x0 [expr {$res_cx - ($res_segments * 0.98 + 0.64) / 2.0 + 0.81}]
set res_bottom [expr {$res_cy - $res_half + 0.75}]
set res_top [expr {$res_cy - $res_half + $res_l + 1.23}]
for {set i 0} {$i < $res_segments - 1} {incr i} {
    set xa [expr {$res_x0 + $i * 0.98}]
    set y [expr {$i % 2 ? $res_bottom : $res_top}]
    rect m2 [expr {$xa - 0.18}] [expr {$y - 0.185}] [expr {$xa + 0.98 + 0.18}] [expr {$y + 0.185}]
}
set res_vdd $res_x0
set res_nbias [expr {$res_x0 + ($res_segments - 1) * 0.98}]
riser $res_vdd $res_bottom 2 5
riser $res_nbias $res_bottom 2 5
vwire m5 $res_vdd $res_bottom $vdd_y
hwire m5 $res_nbias 7.34 $nbias_y
vwire m5 $res_nbias $res_bottom $nbias_y
set ring_y [expr {$res_cy - $res_half - 0.46 + 0.38}]
rect m1 [expr {$res_cx - 2.0}] [expr {$ring_y - 0.3}] [expr {$res_cx + 2.0}] [expr {$ring_y + 0.3}]
riser $res_cx $ring_y 1 4
vwire m4 $res_cx $ring_y $y_vss_bus

# LABELS

tag feed_in metal7 [expr {$tm2_left + 1}] [expr {$y_b0}] [expr {$row_right - 1}] [expr {$y_b0 + 2}] 1
tag feed metal6 2 [expr {$y_b0 + 5}] 4 [expr {$y_b0 + 7}] 1
tag vdd metal5 [expr {$row_p_right - 3}] [expr {$y_p + 0.6}] [expr {$row_p_right - 1}] [expr {$y_p + 2.0}] 1
tag vss metal4 [expr {$row_n_right - 3}] [expr {$y_vss_bus - 0.5}] [expr {$row_n_right - 1}] [expr {$y_vss_bus + 0.5}] 1
tag ramp metal5 138.0 [expr {$ramp_y - 0.2}] 139.5 [expr {$ramp_y + 0.2}] 1
tag mid metal5 [expr {[lindex [dict get $stripe_x mid] 0] - 0.5}] [expr {$y_b0}] [expr {[lindex [dict get $stripe_x mid] 0] + 0.5}] [expr {$y_b0 + 1}]
tag gate_top metal5 0 [expr {$gate_top_y - 0.2}] 1 [expr {$gate_top_y + 0.2}]
tag gate_bottom metal5 5 [expr {$gate_bottom_y - 0.2}] 6 [expr {$gate_bottom_y + 0.2}]
tag nbias metal5 0 [expr {$nbias_y - 0.2}] 1 [expr {$nbias_y + 0.2}]
tag pbias metal4 [expr {$pbias_x - 0.2}] [expr {$y_n + 4}] [expr {$pbias_x + 0.2}] [expr {$y_n + 5}]
tag up metal4 59.8 [expr {$y_p + 4}] 60.2 [expr {$y_p + 5}]
tag down metal4 45.8 [expr {$y_n + 4}] 46.2 [expr {$y_n + 5}]
tag sink metal4 111.8 [expr {$y_n + 4}] 112.2 [expr {$y_n + 5}]

select top cell
gds write feed_ramp.gds
quit -noprompt
