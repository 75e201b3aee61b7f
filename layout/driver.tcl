load driver -silent

# HELPERS

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]] [snap [expr {min($y0, $y1)}]] [snap [expr {max($x0, $x1)}]] [snap [expr {max($y0, $y1)}]]
    paint $layer
}

proc stack {layers x0 y0 x1 y1} {
    foreach layer $layers {
        rect $layer $x0 $y0 $x1 $y1
    }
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

# Single cut of via level n centred on a point, with both metals around it.
# Isolated pads are made 0.5 um tall to meet the minimum metal area.
proc cut {level x y {height 0.5}} {
    set h [expr {$height / 2.0}]
    rect m$level [expr {$x - 0.15}] [expr {$y - $h}] [expr {$x + 0.15}] [expr {$y + $h}]
    rect m[expr {$level + 1}] [expr {$x - 0.15}] [expr {$y - $h}] [expr {$x + 0.15}] [expr {$y + $h}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# New cells are made off to one side, since Magic refuses to place a cell
# exactly over an identical one. The cell is centred on a point.
proc place {name device cx cy args} {
    box values -400 -400 -400 -400
    magic::gencell sg13g2::$device $name {*}$args
    lassign [box values] x0 y0 x1 y1
    select cell $name
    move to [snap [expr {$cx - ($x1 - $x0) / 2.0}]] [snap [expr {$cy - ($y1 - $y0) / 2.0}]]
    select clear
}

# FLOORPLAN

# One lane from in and en on the left to the outputs on the right, over
# the rail capacitor: vss rail, nmos row (diffusion top at yn), a channel
# of metal3 tracks, pmos row (diffusion bottom at yp), vdd or vq rail.
set yn 8.6
set yp 18.1
set rail_low 2.0
set rail_high 23.8
set lane_top 25.8
set lane_end 143.5
set cap_pitch 32.0
set cell_left [expr {$lane_end - 5 * $cap_pitch}]
set port_left [expr {$cell_left - 20.0}]

proc track_y {t} {
    global yn
    return [expr {$yn + 1.25 + 0.7 * $t}]
}

# Track of every net that runs along the channel
array set track {
    en 0 late 0 nand_hi 0 pump_n 0
    in 1 in_filtered 1 pump 1
    range_hi 2 en_n 2 hi_1 2
    en_rail 3 en_filtered 3
    range_filtered 4 fresh 4 nand_pump 4
    late_r 5 nand_lo 5
    sel_hi_n 6 hi_2 6
    sel_hi 7
    in_n 8
}

proc reach {net x} {
    global span
    if {[info exists span($net)]} {
        lassign $span($net) x0 x1
        set span($net) [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
    } else {
        set span($net) [list $x $x]
    }
}

# TRANSISTORS

# Diffusion left edge at x, diffusion on the channel side at yp or yn.
# Gates face the channel, and their contacts are joined by a metal1 bar.
proc fet {name device x w nf {l 0.13}} {
    global yn yp dev
    set pmos [string match *pmos $device]
    set margin_x [dict get {sg13_lv_nmos 0 sg13_lv_pmos 0.31 sg13_hv_nmos 0 sg13_hv_pmos 0.62} $device]
    set margin_y [expr {$device eq "sg13_hv_pmos" ? 0.62 : 0.37}]
    set contacts [expr {$pmos ? {topc 0 botc 1} : {topc 1 botc 0}}]
    box values -400 -400 -400 -400
    magic::gencell sg13g2::$device $name w $w l $l nf $nf {*}$contacts viagate 0
    lassign [box values] bx0 by0 bx1 by1
    set y0 [expr {$pmos ? $yp - $margin_y : $yn + $margin_y - ($by1 - $by0)}]
    select cell $name
    move to [snap [expr {$x - $margin_x}]] [snap $y0]
    select clear
    set pitch [expr {$l + 0.38}]
    set dev($name) [list $pmos $x $pitch $nf $w]
    set s [expr {$pmos ? -1 : 1}]
    set ye [expr {$pmos ? $yp : $yn}]
    rect m1 $x [expr {$ye + $s * 0.14}] [expr {$x + $nf * $pitch + 0.3}] [expr {$ye + $s * 0.74}]
}

proc column {name k} {
    global dev
    lassign $dev($name) pmos x pitch
    return [expr {$x + 0.15 + $k * $pitch}]
}

# Source columns to the rail on metal1
proc rail {name args} {
    global dev yn yp rail_low rail_high
    lassign $dev($name) pmos x pitch nf w
    foreach k $args {
        set xc [column $name $k]
        if {$pmos} {
            rect m1 [expr {$xc - 0.15}] [expr {$yp + $w - 0.2}] [expr {$xc + 0.15}] [expr {$rail_high + 0.2}]
        } else {
            rect m1 [expr {$xc - 0.15}] [expr {$yn - $w + 0.2}] [expr {$xc + 0.15}] [expr {$rail_low - 0.2}]
        }
    }
}

# Column end on the channel side, up to metal3 or metal4
proc column_via {name k {levels {2 3}}} {
    global dev yn yp
    lassign $dev($name) pmos
    set xc [column $name $k]
    set y [expr {$pmos ? $yp + 0.3 : $yn - 0.3}]
    foreach level $levels {cut $level $xc $y}
    return [list $xc $y]
}

# Drain column down (or up) to its net's track on metal4
proc drop {name k net} {
    global track
    lassign [column_via $name $k] xc y
    set yt [track_y $track($net)]
    rect m4 [expr {$xc - 0.15}] $y [expr {$xc + 0.15}] $yt
    cut 3 $xc $yt 0.3
    reach $net $xc
}

# Gate bar to its net's track on metal2, over the first column
proc gate {name net} {
    global dev yn yp track
    lassign $dev($name) pmos
    set xc [column $name 0]
    set s [expr {$pmos ? -1 : 1}]
    set ye [expr {$pmos ? $yp : $yn}]
    set yb [expr {$ye + $s * 0.44}]
    set yt [track_y $track($net)]
    rect via1 [expr {$xc - 0.1}] [expr {$yb - 0.1}] [expr {$xc + 0.1}] [expr {$yb + 0.1}]
    rect m2 [expr {$xc - 0.15}] [expr {$yb - $s * 0.15}] [expr {$xc + 0.15}] $yt
    cut 2 $xc $yt 0.3
    reach $net $xc
}

# Series columns of neighbouring devices joined on metal3 inside the row
proc bridge {net args} {
    set xs {}
    foreach {name k} $args {
        lassign [column_via $name $k 2] xc y
        lappend xs $xc
    }
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    rect m3 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    tag $net metal3 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}

# Inverter with both gates on one line at the first column
proc inverter {name x wp nfp wn nfn in out} {
    fet ${name}p sg13_lv_pmos $x $wp $nfp
    fet ${name}n sg13_lv_nmos $x $wn $nfn
    gate ${name}p $in
    gate ${name}n $in
    for {set k 0} {$k <= $nfp} {incr k} {
        if {$k % 2} {drop ${name}p $k $out} else {rail ${name}p $k}
    }
    for {set k 0} {$k <= $nfn} {incr k} {
        if {$k % 2} {drop ${name}n $k $out} else {rail ${name}n $k}
    }
}

# Gate capacitor: drain and source on vss
proc gate_cap {name x w l net} {
    fet $name sg13_lv_nmos $x $w 1 $l
    rail $name 0 1
    gate $name $net
}

# Output stage: every drain column strapped up to a metal4 and metal5 plate
# over both rows, which is the output net.
proc plate {name net} {
    global dev yn yp plate_x
    lassign $dev(${name}p) pmos x0 pitch nf
    set x1 [expr {$x0 + $nf * $pitch + 0.3}]
    set plate_x($net) [list $x0 $x1]
    foreach half {p n} {
        lassign $dev($name$half) pmos x pitch nf w
        set ya [expr {$pmos ? $yp + 0.15 : $yn - $w + 0.15}]
        set yb [expr {$pmos ? $yp + $w - 0.15 : $yn - 0.15}]
        for {set k 1} {$k <= $nf} {incr k 2} {
            set xc [column $name$half $k]
            rect m3 [expr {$xc - 0.15}] [expr {$ya - 0.06}] [expr {$xc + 0.15}] [expr {$yb + 0.06}]
            stack {via2 via3} [expr {$xc - 0.1}] $ya [expr {$xc + 0.1}] $yb
        }
        if {$pmos} {set top [expr {$yp + $w}]} else {set bottom [expr {$yn - $w}]}
    }
    stack {m4 m5} $x0 $bottom $x1 $top
    rect via4 [expr {$x0 + 0.1}] [expr {$bottom + 0.1}] [expr {$x1 - 0.1}] [expr {$top - 0.1}]
}

# RESISTORS

# One generator cell per bar, since the EXTBlock drawn over each bar must
# keep 0.31 um from the next, and the generator's own arrays are closer.
# Bars stand on the vss rail with no guard ring, the lane's taps being
# close by, and are joined in series by metal2 at alternate ends. The first
# end is bar 0's top.
proc resistor {name device w l n x} {
    global res
    set pitch [expr {$w + 0.82}]
    set bottom 2.73
    set top [expr {$bottom + $l + 0.48}]
    set half [expr {$w / 2.0 - 0.07}]
    for {set i 0} {$i < $n} {incr i} {
        set xa [expr {$x + $i * $pitch}]
        place ${name}_$i $device $xa [expr {($bottom + $top) / 2.0}] w $w l $l bar 0 guard 0
        if {$i < $n - 1} {
            set y [expr {$i % 2 ? $top : $bottom}]
            rect m2 [expr {$xa - $half}] [expr {$y - 0.185}] [expr {$xa + $pitch + $half}] [expr {$y + 0.185}]
        }
    }
    set last [expr {$x + ($n - 1) * $pitch}]
    set res($name) [list $x $top $last [expr {$n % 2 ? $bottom : $top}]]
    return [expr {$last + $pitch + 0.5}]
}

proc res_end {name end} {
    global res
    lassign $res($name) xa ya xb yb
    return [expr {$end eq "first" ? [list $xa $ya] : [list $xb $yb]}]
}

proc res_drop {name end net} {
    global track
    lassign [res_end $name $end] x y
    cut 2 $x $y
    cut 3 $x $y
    set yt [track_y $track($net)]
    rect m4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $yt
    cut 3 $x $yt 0.3
    reach $net $x
}

proc res_rail {name end y} {
    lassign [res_end $name $end] x ya
    rect m2 [expr {$x - 0.18}] $ya [expr {$x + 0.18}] $y
}

# RAIL SWITCH

# hv inverter on en, then the 160 um switch from vdd with the rppd below it
fet xenrailp sg13_hv_pmos 2.0 2 1 0.45
fet xenrailn sg13_hv_nmos 2.0 1 1 0.45
gate xenrailp en
gate xenrailn en
rail xenrailp 0
rail xenrailn 0
drop xenrailp 1 en_rail
drop xenrailn 1 en_rail

set sw_x 5.0
fet xrailsw sg13_lv_pmos $sw_x 5 32
gate xrailsw en_rail
for {set k 0} {$k <= 32} {incr k 2} {rail xrailsw $k}
set sw_right [expr {$sw_x + 32 * 0.51 + 0.3}]
set sw_mid [expr {($sw_x + $sw_right) / 2.0}]

place xrrail rppd $sw_mid [expr {1.8 + 5.94 / 2.0}] w 10 l 3.6 bar 0
set rail_top [expr {1.8 + 5.94 - 0.93}]
set rail_bottom 2.73

# rail_in: drain straps and the rppd's top terminal on one metal4 plate
for {set k 1} {$k <= 32} {incr k 2} {
    set xc [column xrailsw $k]
    rect m3 [expr {$xc - 0.15}] [expr {$yp + 0.09}] [expr {$xc + 0.15}] [expr {$yp + 4.91}]
    stack {via2 via3} [expr {$xc - 0.1}] [expr {$yp + 0.15}] [expr {$xc + 0.1}] [expr {$yp + 4.85}]
}
rect m3 [expr {$sw_mid - 4.93}] [expr {$rail_top - 0.25}] [expr {$sw_mid + 4.93}] [expr {$rail_top + 0.25}]
stack {via2 via3} [expr {$sw_mid - 4.8}] [expr {$rail_top - 0.1}] [expr {$sw_mid + 4.8}] [expr {$rail_top + 0.1}]
rect m4 $sw_x [expr {$rail_top - 0.3}] $sw_right [expr {$yp + 4.95}]
tag rail_in metal4 [expr {$sw_mid - 1}] 12.0 [expr {$sw_mid + 1}] 13.0

# vq terminal straight up to TopMetal1
rect m3 [expr {$sw_mid - 4.93}] [expr {$rail_bottom - 0.25}] [expr {$sw_mid + 4.93}] [expr {$rail_bottom + 0.25}]
stack {via2 via3 via4} [expr {$sw_mid - 4.8}] [expr {$rail_bottom - 0.1}] [expr {$sw_mid + 4.8}] [expr {$rail_bottom + 0.1}]
rect m4 [expr {$sw_mid - 4.93}] [expr {$rail_bottom - 0.3}] [expr {$sw_mid + 4.93}] [expr {$rail_bottom + 0.3}]
rect m5 [expr {$sw_mid - 4.93}] [expr {$rail_bottom - 0.4}] [expr {$sw_mid + 4.93}] [expr {$rail_bottom + 0.4}]
rect via5 [expr {$sw_mid - 4.9}] [expr {$rail_bottom - 0.35}] [expr {$sw_mid + 4.9}] [expr {$rail_bottom + 0.35}]

# STANDBY, BLEED AND FILTER RESISTORS

set x [resistor xrstandby rhigh 0.5 15 4 24.5]
res_rail xrstandby first $rail_high
res_rail xrstandby last $rail_high

set x [resistor xrbleed rhigh 0.5 20 12 $x]
res_rail xrbleed first $rail_high
lassign [res_end xrbleed last] xb yb
cut 2 $xb $yb
cut 3 $xb $yb
rect m4 [expr {$xb - 0.15}] 1.0 [expr {$xb + 0.15}] $yb

set x [resistor xrin rppd 1 4 2 $x]
res_drop xrin first in
res_drop xrin last in_filtered

set x [resistor xren rhigh 0.5 15 2 $x]
res_drop xren first en
res_drop xren last en_filtered

set x [resistor xrrange rhigh 0.5 15 2 $x]
res_drop xrrange first range_hi
res_drop xrrange last range_filtered

set x [resistor xrlate rppd 0.5 20 2 $x]
res_drop xrlate first late_r
res_drop xrlate last late

# RESTART HOLD-OFF

# Left of the rail switch, on its own vq rail and well. ready runs along the
# top track to the select NAND, and en_n comes back along the one below it
# from the en inverter's output drop.
array set track {idle 4 ready_r 5 idle_m 6 gone_n 7 gone 8 en_n_hold 9 ready 10}

set x [resistor xridle rppd 0.5 12.5 4 [expr {$port_left + 1.5}]]
res_drop xridle first idle_m
res_drop xridle last idle

set x [resistor xrready rhigh 0.5 18.75 4 $x]
res_rail xrready first $rail_high
res_drop xrready last ready_r

set hold_x [expr {$x + 0.5}]
set hold_well_left [expr {$hold_x - 1.2}]
fet xcready sg13_lv_pmos $hold_x 5 1 3
rail xcready 0 1
gate xcready ready
fet xidlereset sg13_lv_nmos $hold_x 2 1
gate xidlereset in
rail xidlereset 1
drop xidlereset 0 idle

inverter xsense [expr {$hold_x + 5.3}] 1 1 1 1 idle gone_n
inverter xgone [expr {$hold_x + 7.1}] 1 1 1 1 gone_n gone

fet xcidle sg13_lv_pmos [expr {$hold_x + 9.6}] 1.9 1 2.4
rail xcidle 0 1
gate xcidle idle

set hold_x [expr {$hold_x + 15.0}]
fet xreadyp sg13_lv_pmos $hold_x 1 1
fet xreadyn sg13_lv_nmos $hold_x 3 2
gate xreadyp gone
gate xreadyn gone
drop xreadyp 0 ready_r
drop xreadyp 1 ready
rail xreadyn 0 2
drop xreadyn 1 ready

fet xreadypre sg13_lv_pmos [expr {$hold_x + 1.6}] 1 1
gate xreadypre en
rail xreadypre 0
drop xreadypre 1 ready

fet xidlesw sg13_lv_pmos [expr {$hold_x + 3.2}] 2 1
fet xidlepre sg13_lv_nmos [expr {$hold_x + 3.2}] 1 1
gate xidlesw en_n_hold
gate xidlepre en_n_hold
rail xidlesw 0
drop xidlesw 1 idle_m
rail xidlepre 0
drop xidlepre 1 idle

# vq rail and well, tied to the capacitor's TopMetal1 band by a strip
set hold_rail_left [expr {$port_left + 0.5}]
set hold_rail_right -1.2
stack {m1 m2 m3} $hold_rail_left $rail_high $hold_rail_right $lane_top
stack {via1 via2} [expr {$hold_rail_left + 0.2}] [expr {$rail_high + 0.2}] [expr {$hold_rail_right - 0.2}] [expr {$lane_top - 0.2}]
rect nwell $hold_well_left [expr {$yp - 0.31}] [expr {$hold_rail_right - 1.8}] $lane_top
rect nsd [expr {$hold_well_left + 0.4}] 24.5 [expr {$hold_rail_right - 2.2}] 25.1
rect nsc [expr {$hold_well_left + 0.5}] 24.6 [expr {$hold_rail_right - 2.3}] 25.0
set sx -10.0
rect m6 [expr {$sx - 4}] 0 [expr {$sx + 4}] [expr {$lane_top + 0.3}]
rect m4 [expr {$sx - 3.6}] $rail_high [expr {$sx + 3.6}] $lane_top
rect m5 [expr {$sx - 3.6}] [expr {$rail_high + 0.1}] [expr {$sx + 3.6}] [expr {$lane_top - 0.1}]
rect via3 [expr {$sx - 3.4}] [expr {$rail_high + 0.2}] [expr {$sx + 3.4}] [expr {$lane_top - 0.2}]
rect via4 [expr {$sx - 3.4}] [expr {$rail_high + 0.2}] [expr {$sx + 3.4}] [expr {$lane_top - 0.2}]
rect via5 [expr {$sx - 3.5}] [expr {$rail_high + 0.15}] [expr {$sx + 3.5}] [expr {$lane_top - 0.15}]

# SELECT LOGIC

gate_cap xcen 60.2 2 1 en_filtered
gate_cap xcrange 62.5 2 1 range_filtered

fet xselhip1 sg13_lv_pmos 65.0 1 1
fet xselhip2 sg13_lv_pmos 66.6 1 1
fet xselhip3 sg13_lv_pmos 68.2 1 1
fet xselhin1 sg13_lv_nmos 65.0 1 1
fet xselhin2 sg13_lv_nmos 66.6 1 1
fet xselhin3 sg13_lv_nmos 68.2 1 1
foreach name {xselhip1 xselhin1} {gate $name en_filtered}
foreach name {xselhip2 xselhin2} {gate $name range_filtered}
foreach name {xselhip3 xselhin3} {gate $name ready}
rail xselhip1 0
rail xselhip2 1
rail xselhip3 0
rail xselhin3 1
drop xselhip1 1 sel_hi_n
drop xselhip2 0 sel_hi_n
drop xselhip3 1 sel_hi_n
drop xselhin1 0 sel_hi_n
bridge sel_hi_stack xselhin1 1 xselhin2 0
bridge sel_hi_stack2 xselhin2 1 xselhin3 0

inverter xselhi 70.6 1 1 1 1 sel_hi_n sel_hi
gate_cap xcselhi 72.5 1 1 sel_hi
inverter xen 75.0 1 1 1 1 en_filtered en_n

# en_n's track, ended on the en inverter's pmos drop, which passes through it
lassign $span(en_n_hold) en_n_left
unset span(en_n_hold)
set en_n_x [column xenp 1]
set yt [track_y $track(en_n_hold)]
rect m3 [expr {$en_n_left - 0.25}] [expr {$yt - 0.15}] [expr {$en_n_x + 0.15}] [expr {$yt + 0.15}]
cut 3 $en_n_x $yt 0.3

# ON-TIME LIMIT

inverter xin 77.0 2 1 1 1 in_filtered in_n
fet xlatep sg13_lv_pmos 79.0 1 1
gate xlatep in_n
rail xlatep 0
drop xlatep 1 late_r
fet xlaten sg13_lv_nmos 80.4 1 1
gate xlaten in_n
rail xlaten 0
drop xlaten 1 late
gate_cap xclate 82.0 4 1 late
inverter xfresh 84.5 2 1 1 1 late fresh

# HIGH NAND

# Each pmos sits over the nmos on the same input, so a gate line serves both.
fet xnhip1 sg13_lv_pmos 88.0 2.2 1
fet xnhip3 sg13_lv_pmos 90.8 2 1
fet xnhip2 sg13_lv_pmos 93.6 2 1
fet xnhin1 sg13_lv_nmos 88.0 3 1
fet xkeephi sg13_lv_nmos 89.4 1 1
fet xnhin3 sg13_lv_nmos 90.8 3 1
fet xkeephi2 sg13_lv_nmos 92.2 1 1
fet xnhin2 sg13_lv_nmos 93.6 3 1
foreach {name net} {xnhip1 in_filtered xnhin1 in_filtered xnhip3 fresh xnhin3 fresh
        xnhip2 sel_hi xnhin2 sel_hi xkeephi en_n xkeephi2 en_n} {
    gate $name $net
}
foreach name {xnhip1 xnhip3 xnhip2} {
    rail $name 0
    drop $name 1 nand_hi
}
drop xnhin1 0 nand_hi
rail xkeephi 1
rail xkeephi2 1
rail xnhin2 1
bridge nand_hi_stack xnhin1 1 xkeephi 0 xnhin3 0
bridge nand_hi_stack2 xnhin3 1 xkeephi2 0 xnhin2 0
gate_cap xcnandhi 95.0 2 1 nand_hi

# LOW NAND

fet xnlop1 sg13_lv_pmos 97.0 4.4 1
fet xnlop2 sg13_lv_pmos 99.8 2 1
fet xnlon1 sg13_lv_nmos 97.0 4 1
fet xkeeplo sg13_lv_nmos 98.4 1 1
fet xnlon2 sg13_lv_nmos 99.8 4 1
foreach {name net} {xnlop1 in_filtered xnlon1 in_filtered xnlop2 en_filtered xnlon2 en_filtered
        xkeeplo en_n} {
    gate $name $net
}
foreach name {xnlop1 xnlop2} {
    rail $name 0
    drop $name 1 nand_lo
}
drop xnlon1 0 nand_lo
rail xkeeplo 1
rail xnlon2 1
bridge nand_lo_stack xnlon1 1 xkeeplo 0 xnlon2 0
gate_cap xcnandlo 101.5 3 1 nand_lo

# PUMP NAND

fet xnpp1 sg13_lv_pmos 104.0 2.2 1
fet xnpp2 sg13_lv_pmos 106.8 2 1
fet xnpn1 sg13_lv_nmos 104.0 2 1
fet xkeeppump sg13_lv_nmos 105.4 1 1
fet xnpn2 sg13_lv_nmos 106.8 2 1
foreach {name net} {xnpp1 in_filtered xnpn1 in_filtered xnpp2 en_filtered xnpn2 en_filtered
        xkeeppump en_n} {
    gate $name $net
}
foreach name {xnpp1 xnpp2} {
    rail $name 0
    drop $name 1 nand_pump
}
drop xnpn1 0 nand_pump
rail xkeeppump 1
rail xnpn2 1
bridge nand_pump_stack xnpn1 1 xkeeppump 0 xnpn2 0

# CHAINS

inverter xhi1 109.5 4.6 2 4 1 nand_hi hi_1
inverter xhi2 112.0 4.6 6 6 2 hi_1 hi_2
inverter xpump1 116.0 4.6 3 6 1 nand_pump pump_n

# Output stages: sources to the rails, drains to the plates
foreach {name x wp nfp wn nfn in out} {
    xpump2 119.5 4.6 8 4 4 pump_n pump
    xpump3 125.0 4.6 8 4 4 pump pumpb
    xlo 130.5 4.6 3 6 1 nand_lo g_lo
    xhi3 133.5 4.87 17 5.14 7 hi_2 g_hi
} {
    fet ${name}p sg13_lv_pmos $x $wp $nfp
    fet ${name}n sg13_lv_nmos $x $wn $nfn
    gate ${name}p $in
    gate ${name}n $in
    for {set k 0} {$k <= $nfp} {incr k 2} {rail ${name}p $k}
    for {set k 0} {$k <= $nfn} {incr k 2} {rail ${name}n $k}
    plate $name $out
}

# pump also drives the next stage's gate
set xc [expr {[lindex $plate_x(pump) 1] - 0.4}]
cut 3 $xc [track_y $track(pump)] 0.3
reach pump $xc

# TRACKS

foreach net [array names span] {
    lassign $span($net) x0 x1
    if {$net in {in en range_hi}} {set x0 [expr {$port_left + 0.25}]}
    set yt [track_y $track($net)]
    rect m3 [expr {$x0 - 0.25}] [expr {$yt - 0.15}] [expr {$x1 + 0.25}] [expr {$yt + 0.15}]
    if {$net ni {in en range_hi pump}} {
        tag $net metal3 [expr {$x0 + 0.1}] [expr {$yt - 0.1}] [expr {$x0 + 0.3}] [expr {$yt + 0.1}]
    }
}

# RAILS AND WELLS

# vss along the bottom, on metal1 to metal4, tapped all along
stack {m1 m2 m3 m4} $port_left 0 $lane_end $rail_low
rect psd [expr {$port_left + 0.3}] 0.7 [expr {$lane_end - 0.3}] 1.3
rect psc [expr {$port_left + 0.4}] 0.8 [expr {$lane_end - 0.4}] 1.2
stack {via1 via2 via3} [expr {$port_left + 0.2}] 0.2 [expr {$lane_end - 0.2}] [expr {$rail_low - 0.2}]

# vdd over the switch, vq over the rest, each on its own well
set vdd_end 25.3
set vq_start 26.5
set well_start 61.6
foreach {x0 x1} [list 0 $vdd_end $vq_start $lane_end] {
    stack {m1 m2 m3} $x0 $rail_high $x1 $lane_top
    stack {via1 via2} [expr {$x0 + 0.2}] [expr {$rail_high + 0.2}] [expr {$x1 - 0.2}] [expr {$lane_top - 0.2}]
}
rect nwell 0.6 [expr {$yp - 0.7}] 22.8 $lane_top
rect nsd 1.0 24.5 22.4 25.1
rect nsc 1.1 24.6 22.3 25.0
rect nwell $well_start [expr {$yp - 0.31}] $lane_end $lane_top
rect nsd [expr {$well_start + 0.4}] 24.5 [expr {$lane_end - 0.4}] 25.1
rect nsc [expr {$well_start + 0.5}] 24.6 [expr {$lane_end - 0.5}] 25.0

# RAIL CAPACITOR

# 5 x 5 units on a 32 um pitch under the lane. Bottom plates are one metal5
# sheet tied to the vss rail; top plates are joined on TopMetal1 by a band
# along the lane's foot and by one strip per column.
set cap_top -1.0
set n 0
for {set row 0} {$row < 5} {incr row} {
    for {set col 0} {$col < 5} {incr col} {
        set cx [expr {$cell_left + ($col + 0.5) * $cap_pitch}]
        set cy [expr {$cap_top - ($row + 0.5) * $cap_pitch}]
        place xcrail[incr n] cap_cmim $cx $cy w 30 l 30
    }
}
set cap_bottom [expr {$cap_top - 5 * $cap_pitch}]
rect m5 $cell_left $cap_bottom $lane_end 1.6
rect via4 0.3 0.3 [expr {$lane_end - 0.3}] 1.4

for {set col 0} {$col < 5} {incr col} {
    set cx [expr {$cell_left + ($col + 0.5) * $cap_pitch}]
    rect m6 [expr {$cx - 5}] [expr {$cap_bottom + 16}] [expr {$cx + 5}] 0
}
rect m6 [expr {$cell_left + 0.8}] -3.0 [expr {$lane_end - 0.8}] 4.0

# TopMetal1 strips from the band up to the vq rail
foreach sx {36.0 66.0 92.0 116.0 138.0} {
    rect m6 [expr {$sx - 4}] 0 [expr {$sx + 4}] [expr {$lane_top + 0.3}]
    rect m4 [expr {$sx - 3.6}] $rail_high [expr {$sx + 3.6}] $lane_top
    rect m5 [expr {$sx - 3.6}] [expr {$rail_high + 0.1}] [expr {$sx + 3.6}] [expr {$lane_top - 0.1}]
    rect via3 [expr {$sx - 3.4}] [expr {$rail_high + 0.2}] [expr {$sx + 3.4}] [expr {$lane_top - 0.2}]
    rect via4 [expr {$sx - 3.4}] [expr {$rail_high + 0.2}] [expr {$sx + 3.4}] [expr {$lane_top - 0.2}]
    rect via5 [expr {$sx - 3.5}] [expr {$rail_high + 0.15}] [expr {$sx + 3.5}] [expr {$lane_top - 0.15}]
}

# LABELS

foreach net {in en range_hi} {
    set yt [track_y $track($net)]
    tag $net metal3 $port_left [expr {$yt - 0.15}] [expr {$port_left + 0.5}] [expr {$yt + 0.15}] 1
}
foreach net {g_hi g_lo pump pumpb} {
    lassign $plate_x($net) x0 x1
    tag $net metal5 $x0 11.0 $x1 12.0 1
}
tag vq metal3 100.0 $rail_high 101.0 $lane_top 1
tag vdd metal3 10.0 $rail_high 11.0 $lane_top 1
tag vss metal3 100.0 0 101.0 $rail_low 1

select top cell
gds write driver.gds
quit -noprompt
