load casc_bias -silent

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

# Source and drain straps on metal3: via2 on the drain columns in one half
# of the diffusion and on the source columns in the other. Returns the y
# centres of the drain and source straps.
proc straps {cx yd w nf pitch drain} {
    set s [expr {$drain eq "up" ? 1 : -1}]
    set x0 [expr {$cx - $nf * $pitch / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        set sign [expr {$k % 2 ? -$s : $s}]
        set a [expr {$yd + $sign * 0.4}]
        set b [expr {$yd + $sign * ($w / 2.0 - 0.15)}]
        rect via2 [expr {$x - 0.1}] [expr {min($a, $b)}] [expr {$x + 0.1}] [expr {max($a, $b)}]
    }
    set x1 [expr {$x0 + $nf * $pitch}]
    foreach sign {1 -1} {
        set a [expr {$yd + $sign * 0.25}]
        set b [expr {$yd + $sign * ($w / 2.0 - 0.05)}]
        rect m3 [expr {$x0 - 0.1}] [expr {min($a, $b)}] [expr {$x1 + 0.1}] [expr {max($a, $b)}]
    }
    set half [expr {($w / 2.0 + 0.25) / 2.0}]
    return [list [expr {$yd + $s * $half}] [expr {$yd - $s * $half}]]
}

# Gate contacts joined on metal1 from x0 to x1. Returns the y centre of
# the bar, where a riser can land.
proc gate_bar {yd w side x0 x1} {
    set s [expr {$side eq "top" ? 1 : -1}]
    set ye [expr {$yd + $s * $w / 2.0}]
    set a [expr {$ye + $s * 0.14}]
    set b [expr {$ye + $s * 0.95}]
    rect m1 $x0 [expr {min($a, $b)}] $x1 [expr {max($a, $b)}]
    return [expr {$ye + $s * 0.6}]
}

proc tap {kind x0 y0 x1 y1} {
    rect $kind $x0 $y0 $x1 $y1
    set contact [dict get {psd psc nsd nsc hvpsd hvpsc hvnsd hvnsc} $kind]
    rect $contact [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
    rect m1 $x0 $y0 $x1 $y1
}

# Rows of vias from a resistor's metal2 terminal strip up to metal `to`
proc terminal {cx y half to} {
    for {set level 2} {$level < $to} {incr level} {
        via $level [expr {$cx - $half}] [expr {$y - 0.1}] [expr {$cx + $half}] [expr {$y + 0.1}]
    }
}

# FLOORPLAN

set lv 0.51
set hv 0.83

# cap banks: 29 um units on a 30.4 um pitch, metal5 plates merged
set unit_pitch 30.4
set half_unit 15.1
set lo_x [list 15.1 45.5]
set gap_left 60.6
set gap_right 77.6
set hi_x {}
for {set j 0} {$j < 6} {incr j} {lappend hi_x [expr {$gap_right + $half_unit + $j * $unit_pitch}]}
set bank_right [expr {[lindex $hi_x end] + $half_unit}]
set rows [list 15.1 45.5]
set bank_top 60.6
set vss_top 63.6

# doubler, mirrored about x = axis
set axis 130.0
set fly_y 78.6
set fly_dx 22.6
set fet_dx 3.6
set nmos_y [expr {$fly_y - 3.0}]
set pmos_y [expr {$fly_y + 3.0}]

# supply buses across the top
set vdd_bus 105.75
set lift_bus 109.25
set top_edge 111.5

# CAP BANKS

set n 0
foreach cx $lo_x {
    foreach cy $rows {
        unit xcb_lo[incr n] cap_cmim $cx $cy w 29 l 29
        rect via6 [expr {$cx - 12}] [expr {$cy - 12}] [expr {$cx + 12}] [expr {$cy + 12}]
    }
}
set n 0
foreach cx $hi_x {
    foreach cy $rows {
        unit xcb_hi[incr n] cap_cmim $cx $cy w 29 l 29
        rect via6 [expr {$cx - 12}] [expr {$cy - 12}] [expr {$cx + 12}] [expr {$cy + 12}]
    }
}

# Bottom plates and the vss bus are one metal5 sheet
rect m5 0 0 $gap_left $bank_top
rect m5 $gap_right 0 $bank_right $bank_top
rect m5 0 $bank_top $bank_right $vss_top

# Gate bank top plates joined on TopMetal2. A pad on each unit and 12 um
# bridges between them keep every piece under the 30 um slit width.
foreach columns [list $lo_x $hi_x] {
    foreach cx $columns {
        foreach cy $rows {
            rect m7 [expr {$cx - 13}] [expr {$cy - 13}] [expr {$cx + 13}] [expr {$cy + 13}]
        }
        rect m7 [expr {$cx - 6}] [lindex $rows 0] [expr {$cx + 6}] [lindex $rows 1]
    }
    foreach cy $rows {
        rect m7 [lindex $columns 0] [expr {$cy - 6}] [lindex $columns end] [expr {$cy + 6}]
    }
}

# COUPLING CAPACITORS

# Both sit in the gap between the banks, over the drain strap. Each bottom
# plate reaches its bank through a metal5 tab and a TopMetal1 landing, which
# keeps 1.64 um from the bank's own top plates.
set coupling_x [expr {$gap_left + 8.2}]
set lo_y 4.6
set hi_y 13.0
unit xcc_lo cap_cmim $coupling_x $lo_y w 6 l 6
unit xcc_hi cap_cmim $coupling_x $hi_y w 6 l 6
foreach cy [list $lo_y $hi_y] {
    rect via6 [expr {$coupling_x - 1.0}] [expr {$cy - 1.0}] [expr {$coupling_x + 1.0}] [expr {$cy + 1.0}]
}
rect m7 [expr {$coupling_x - 1.6}] 0 [expr {$coupling_x + 1.6}] [expr {$hi_y + 1.6}]

foreach {cy s bank_edge} [list $lo_y -1 [expr {$gap_left - 2.1}] $hi_y 1 [expr {$gap_right + 2.1}]] {
    set landing [expr {$coupling_x + $s * 5.9}]
    rect m5 [expr {$coupling_x + $s * 3.6}] [expr {$cy - 0.9}] $landing [expr {$cy + 0.9}]
    via 5 [expr {$landing - 0.98}] [expr {$cy - 0.98}] [expr {$landing + 0.98}] [expr {$cy + 0.98}]
    via 6 [expr {$landing - 0.98}] [expr {$cy - 0.98}] [expr {$landing + 0.98}] [expr {$cy + 0.98}]
    rect m7 [expr {min($bank_edge, $landing - 1.3)}] [expr {$cy - 1.3}] [expr {max($bank_edge, $landing + 1.3)}] [expr {$cy + 1.3}]
}

# DOUBLER

set pump_l 7.4

# Every shape of the doubler is drawn once per side with x mirrored about
# the axis. Only the two gate crossings differ: p1 crosses above p2, on
# tracks of equal length.
foreach {side s own} {1 -1 p1 2 1 p2} {
    set cap_x [expr {$axis + $s * $fly_dx}]
    set fet_x [expr {$axis + $s * $fet_dx}]
    set spine [expr {$fet_x + $s * 0.7}]
    set gate_line [expr {$fet_x - $s * 0.7}]
    set cross_y [expr {$side == 1 ? $fly_y + 0.9 : $fly_y - 0.9}]

    unit xcf$side cap_cmim $cap_x $fly_y w 26 l 26
    unit xrp$side rppd $cap_x $fly_y w 10 l $pump_l bar 0
    mos xn$side sg13_lv_nmos $fet_x $nmos_y bottom w 4 l 0.13 nf 4
    mos xp$side sg13_lv_pmos $fet_x $pmos_y top w 4 l 0.13 nf 8

    # source straps face each other between the rows
    straps $fet_x $nmos_y 4 4 $lv down
    straps $fet_x $pmos_y 4 8 $lv up
    vwire m4 $spine [expr {$nmos_y + 1.1}] [expr {$pmos_y - 1.1}]
    riser $spine [expr {$nmos_y + 1.1}] 3 4
    riser $spine [expr {$pmos_y - 1.1}] 3 4

    # gates from the other side
    set low [gate_bar $nmos_y 4 bottom [expr {$fet_x - 1.0}] [expr {$fet_x + 1.0}]]
    set high [gate_bar $pmos_y 4 top [expr {$fet_x - 2.0}] [expr {$fet_x + 2.0}]]
    riser $gate_line $low 1 4
    riser $gate_line $high 1 4
    vwire m4 $gate_line $low $high

    # crossing to the gate line on the far side
    hwire m5 $spine [expr {2 * $axis - $gate_line}] $cross_y
    riser $spine $cross_y 4 5
    riser [expr {2 * $axis - $gate_line}] $cross_y 4 5

    # flying capacitor top plate, out on TopMetal1 through a metal5 stub
    set pad [expr {$axis + $s * 7.5}]
    riser $pad $fly_y 5 6
    hwire m5 $pad $spine $fly_y
    riser $spine $fly_y 4 5
    set plate_edge [expr {$cap_x - $s * 12.8}]
    rect m6 [expr {min($plate_edge + $s * 0.7, $pad)}] [expr {$fly_y - 1.13}] [expr {max($plate_edge + $s * 0.7, $pad)}] [expr {$fly_y + 1.13}]
    tag $own metal5 [expr {$pad - 0.2}] [expr {$fly_y - 0.2}] [expr {$pad + 0.2}] [expr {$fly_y + 0.2}]

    # The pump resistor lies under its flying capacitor. Its lower end
    # rises straight into the bottom plate, the upper end goes to the port.
    set bottom_end [expr {$fly_y - $pump_l / 2.0 - 0.58}]
    set top_end [expr {$fly_y + $pump_l / 2.0 + 0.58}]
    terminal $cap_x $bottom_end 4.8 5
    terminal $cap_x $top_end 4.8 4
    vwire m4 $cap_x $top_end [expr {$top_edge - 0.25}]
    set ring_x [expr {$cap_x + $s * 5.5}]
    riser $ring_x $fly_y 1 4
    vwire m4 $ring_x 62.1 $fly_y
    riser $ring_x 62.1 4 5

    # pmos drains to the lift, nwell tap on the same line
    set lift_x [expr {$axis + $s * 6.8}]
    rect m3 [expr {min($lift_x, $fet_x) - 0.3}] [expr {$pmos_y + 0.25}] [expr {max($lift_x, $fet_x) + 0.3}] [expr {$pmos_y + 1.95}]
    riser $lift_x [expr {$pmos_y + 1.1}] 3 4
    riser $lift_x [expr {$pmos_y + 3.7}] 1 4
    vwire m4 $lift_x [expr {$pmos_y + 1.1}] $lift_bus
    riser $lift_x $lift_bus 3 4
}
tag pump_r metal5 [expr {$axis - $fly_dx - 1}] 66.0 [expr {$axis - $fly_dx + 1}] 67.0
tag pumpb_r metal5 [expr {$axis + $fly_dx - 1}] 66.0 [expr {$axis + $fly_dx + 1}] 67.0

# nmos drains to vdd on the axis, substrate tap below
rect m3 [expr {$axis - $fet_dx - 1.2}] [expr {$nmos_y - 1.95}] [expr {$axis + $fet_dx + 1.2}] [expr {$nmos_y - 0.25}]
riser $axis [expr {$nmos_y - 1.1}] 3 4
vwire m4 $axis [expr {$nmos_y - 1.1}] $vdd_bus
riser $axis $vdd_bus 3 4
tap psd [expr {$axis - 6.0}] [expr {$nmos_y - 4.2}] [expr {$axis + 6.0}] [expr {$nmos_y - 3.6}]
riser $axis [expr {$nmos_y - 3.9}] 1 4
vwire m4 $axis 62.1 [expr {$nmos_y - 3.9}]
riser $axis 62.1 4 5

# lift well over both pmos
rect nwell [expr {$axis - 7.4}] [expr {$pmos_y - 2.6}] [expr {$axis + 7.4}] [expr {$pmos_y + 4.4}]
tap nsd [expr {$axis - 7.1}] [expr {$pmos_y + 3.4}] [expr {$axis + 7.1}] [expr {$pmos_y + 4.0}]

# PRECHARGE

set pre_x 80.0
set row_y 78.0
mos xpre sg13_hv_pmos $pre_x $row_y top w 10 l 0.45 nf 16
lassign [straps $pre_x $row_y 10 16 $hv up] pre_drain pre_source
set pre_gate [gate_bar $row_y 10 top [expr {$pre_x - 6.45}] [expr {$pre_x + 6.45}]]

# The well tap sits on the left, on the lift line with the drain.
rect nwell [expr {$pre_x - 9.1}] [expr {$row_y - 5.62}] [expr {$pre_x - 7.0}] [expr {$row_y + 5.62}]
tap hvnsd [expr {$pre_x - 8.4}] [expr {$row_y - 4.5}] [expr {$pre_x - 7.8}] [expr {$row_y + 4.5}]
set pre_lift [expr {$pre_x - 8.1}]
rect m3 [expr {$pre_lift - 0.3}] [expr {$row_y + 0.25}] [expr {$pre_x - 6.5}] [expr {$row_y + 4.95}]
riser $pre_lift $pre_drain 3 4
riser $pre_lift [expr {$row_y - 3.5}] 1 4
vwire m4 $pre_lift [expr {$row_y - 3.5}] $lift_bus
riser $pre_lift $lift_bus 3 4

set pre_vdd [expr {$pre_x + 8.0}]
rect m3 [expr {$pre_x + 6.5}] [expr {$row_y - 4.95}] [expr {$pre_vdd + 0.3}] [expr {$row_y - 0.25}]
riser $pre_vdd $pre_source 3 4
vwire m4 $pre_vdd $pre_source $vdd_bus
riser $pre_vdd $vdd_bus 3 4

# FLOOR RESISTOR

set floor_x 64.0
set floor_y 84.0
unit xr_floor rhigh $floor_x $floor_y w 1 l 12 bar 0
riser $floor_x [expr {$floor_y + 6.28}] 2 4
vwire m4 $floor_x [expr {$floor_y + 6.28}] $vdd_bus
riser $floor_x $vdd_bus 3 4
riser $floor_x [expr {$floor_y - 6.28}] 2 4
hwire m4 $floor_x 66.3 [expr {$floor_y - 6.28}]
vwire m4 66.3 [expr {$floor_y - 6.28}] $lift_bus
riser 66.3 $lift_bus 3 4

# CLAMP

# hv diode, lv diode and the hv switch in one row, gates on top
set cl1_x 52.0
set cl2_x 46.0
set clen_x 40.0
mos xcl1 sg13_hv_nmos $cl1_x $row_y top w 10 l 0.45 nf 4
mos xcl2 sg13_lv_nmos $cl2_x $row_y top w 5 l 0.13 nf 4
mos xcl_en sg13_hv_nmos $clen_x $row_y top w 10 l 0.45 nf 4
lassign [straps $cl1_x $row_y 10 4 $hv up] cl1_drain cl1_source
lassign [straps $cl2_x $row_y 5 4 $lv up] cl2_drain cl2_source
lassign [straps $clen_x $row_y 10 4 $hv up] clen_drain clen_source
set cl1_gate [gate_bar $row_y 10 top [expr {$cl1_x - 1.46}] [expr {$cl1_x + 1.46}]]
set cl2_gate [gate_bar $row_y 5 top [expr {$cl2_x - 1.0}] [expr {$cl2_x + 1.0}]]
set clen_gate [gate_bar $row_y 10 top [expr {$clen_x - 1.46}] [expr {$clen_x + 1.46}]]

# lift diode: drain and gate on one line up to the bus
set cl1_lift [expr {$cl1_x + 0.9}]
riser $cl1_lift $cl1_drain 3 4
riser $cl1_lift $cl1_gate 1 4
vwire m4 $cl1_lift $cl1_drain $lift_bus
riser $cl1_lift $lift_bus 3 4

# clamp1
set clamp1_x 48.6
rect m3 [expr {$clamp1_x - 0.3}] [expr {$row_y - 4.95}] [expr {$cl1_x - 1.7}] [expr {$row_y - 0.25}]
rect m3 [expr {$cl2_x + 1.0}] [expr {$row_y + 0.25}] [expr {$clamp1_x + 0.3}] [expr {$row_y + 2.45}]
riser $clamp1_x $cl1_source 3 4
riser $clamp1_x $cl2_drain 3 4
riser [expr {$cl2_x + 0.6}] $cl2_gate 1 4
vwire m4 $clamp1_x $cl1_source $cl2_gate
hwire m4 [expr {$cl2_x + 0.6}] $clamp1_x $cl2_gate
tag clamp1 metal4 [expr {$clamp1_x - 0.2}] [expr {$row_y - 1.0}] [expr {$clamp1_x + 0.2}] [expr {$row_y - 0.6}]

# clamp2
set clamp2_x 43.2
rect m3 [expr {$clamp2_x - 0.3}] [expr {$row_y - 2.45}] [expr {$cl2_x - 1.0}] [expr {$row_y - 0.25}]
rect m3 [expr {$clen_x + 1.5}] [expr {$row_y + 0.25}] [expr {$clamp2_x + 0.3}] [expr {$row_y + 4.95}]
riser $clamp2_x $cl2_source 3 4
riser $clamp2_x $clen_drain 3 4
vwire m4 $clamp2_x $cl2_source $clen_drain
tag clamp2 metal4 [expr {$clamp2_x - 0.2}] [expr {$row_y + 0.6}] [expr {$clamp2_x + 0.2}] [expr {$row_y + 1.0}]

# switch source and the substrate taps above and below the row
set clamp_vss 38.6
riser $clamp_vss $clen_source 3 4
tap psd 36.4 [expr {$row_y - 6.9}] 55.0 [expr {$row_y - 6.3}]
tap psd 36.4 [expr {$row_y + 6.4}] 55.0 [expr {$row_y + 7.0}]
rect m1 55.0 [expr {$row_y + 6.4}] [expr {$floor_x - 1.0}] [expr {$row_y + 7.0}]
rect m1 36.4 [expr {$row_y - 6.9}] 37.0 [expr {$row_y + 7.0}]
riser 36.7 [expr {$row_y - 6.6}] 1 4
hwire m4 36.7 $clamp_vss [expr {$row_y - 6.6}]
vwire m4 $clamp_vss 62.1 $clen_source
riser $clamp_vss 62.1 4 5

# enable to the precharge gate
riser $pre_x $pre_gate 1 4
vwire m4 $pre_x $pre_gate [expr {$top_edge - 0.25}]

# PUMP ACTIVITY

# The detector pmos sits above a five-segment rhigh string (5 x 16 um in
# series), and the active net runs on metal3 to the clamp switch gate.
set active_y 97.5
set pump_y 103.0
set act_x 30.5
set act_y 94.0
mos xactive sg13_hv_pmos $act_x $act_y top w 2 l 0.45 nf 1
lassign [straps $act_x $act_y 2 1 $hv down] act_drain act_source
set act_gate [gate_bar $act_y 2 top [expr {$act_x - 0.3}] [expr {$act_x + 0.3}]]
riser $act_x $act_gate 1 4
vwire m4 $act_x $act_gate $pump_y
riser $act_x $pump_y 3 4
hwire m3 $act_x [expr {$axis - $fly_dx}] $pump_y
riser [expr {$axis - $fly_dx}] $pump_y 3 4

set act_vdd [expr {$act_x + 2.2}]
rect nwell [expr {$act_x + 1.0}] [expr {$act_y - 1.62}] [expr {$act_vdd + 1.0}] [expr {$act_y + 1.62}]
tap hvnsd [expr {$act_vdd - 0.3}] [expr {$act_y - 0.7}] [expr {$act_vdd + 0.3}] [expr {$act_y + 0.7}]
rect m3 $act_x [expr {$act_y + 0.25}] [expr {$act_vdd + 0.3}] [expr {$act_y + 0.95}]
riser $act_vdd $act_source 3 4
riser $act_vdd [expr {$act_y - 0.4}] 1 4
vwire m4 $act_vdd [expr {$act_y - 0.4}] $vdd_bus
riser $act_vdd $vdd_bus 3 4

set act_out [expr {$act_x - 1.8}]
rect m3 [expr {$act_out - 0.3}] [expr {$act_y - 0.95}] $act_x [expr {$act_y - 0.25}]
riser $act_out $act_drain 3 4
vwire m4 $act_out $act_drain $active_y
riser $act_out $active_y 3 4

riser [expr {$clen_x + 0.5}] $clen_gate 1 4
vwire m4 [expr {$clen_x + 0.5}] $clen_gate $active_y
riser [expr {$clen_x + 0.5}] $active_y 3 4

# Segments joined alternately at the bottom and the top on metal2
set string_x 13.0
set string_y 80.0
for {set i 0} {$i < 5} {incr i} {
    unit xr_active$i rhigh [expr {$string_x + 2.6 * $i}] $string_y w 0.5 l 16 bar 0
}
foreach {i end} {0 -1 1 1 2 -1 3 1} {
    set y [expr {$string_y + $end * 8.28}]
    rect m2 [expr {$string_x + 2.6 * $i - 0.18}] [expr {$y - 0.185}] [expr {$string_x + 2.6 * ($i + 1) + 0.18}] [expr {$y + 0.185}]
}
set string_top [expr {$string_y + 8.28}]
riser $string_x $string_top 2 4 0.2
vwire m4 $string_x $string_top $active_y
riser $string_x $active_y 3 4
hwire m3 $string_x [expr {$clen_x + 0.5}] $active_y
tag active metal3 [expr {$string_x + 4}] [expr {$active_y - 0.2}] [expr {$string_x + 5}] [expr {$active_y + 0.2}]

# vss end and the guard rings
set string_end [expr {$string_x + 10.4}]
set string_vss [expr {$string_end + 1.6}]
riser $string_end [expr {$string_y - 8.28}] 2 4 0.2
rect m1 [expr {$string_x - 0.9}] [expr {$string_y - 9.07}] $string_vss [expr {$string_y - 8.8}]
riser $string_vss [expr {$string_y - 8.93}] 1 4
hwire m4 $string_end $string_vss [expr {$string_y - 8.28}]
rect m4 [expr {$string_vss - 0.31}] [expr {$string_y - 8.93}] [expr {$string_vss + 0.31}] [expr {$string_y - 8.03}]
vwire m4 $string_vss 62.1 [expr {$string_y - 8.28}]
riser $string_vss 62.1 4 5

# LOW GATE FEED

# The cg_lo end climbs to TopMetal2 and drops onto the bank sheet.
set rlo_x 8.0
set rlo_y 68.0
unit xr_lo rppd $rlo_x $rlo_y w 2 l 1 bar 0
terminal $rlo_x [expr {$rlo_y - 0.78}] 0.8 5
riser $rlo_x [expr {$rlo_y - 0.78}] 4 7 0.3
rect m7 [expr {$rlo_x - 1.5}] [expr {$bank_top - 3.0}] [expr {$rlo_x + 1.5}] [expr {$rlo_y + 0.7}]
terminal $rlo_x [expr {$rlo_y + 0.78}] 0.8 4
riser [expr {$rlo_x - 1.5}] $rlo_y 1 4
vwire m4 [expr {$rlo_x - 1.5}] 62.1 $rlo_y
riser [expr {$rlo_x - 1.5}] 62.1 4 5
vwire m4 $rlo_x [expr {$rlo_y + 0.78}] $lift_bus
riser $rlo_x $lift_bus 3 4

# RANGE GATING

set pass_x 190.0
set pd_x 206.0
set inv_x 222.0
mos xpass sg13_hv_pmos $pass_x $row_y top w 10 l 0.45 nf 16
lassign [straps $pass_x $row_y 10 16 $hv down] pass_drain pass_source
set pass_gate [gate_bar $row_y 10 top [expr {$pass_x - 6.45}] [expr {$pass_x + 6.45}]]

# pass device: lift source and well tap on the right, cg_hi drain down
set pass_lift [expr {$pass_x + 8.5}]
rect nwell [expr {$pass_x + 7.0}] [expr {$row_y - 5.62}] [expr {$pass_x + 9.5}] [expr {$row_y + 5.62}]
tap hvnsd [expr {$pass_lift - 0.3}] [expr {$row_y - 4.5}] [expr {$pass_lift + 0.3}] [expr {$row_y + 4.5}]
rect m3 [expr {$pass_x + 6.5}] [expr {$row_y + 0.25}] [expr {$pass_lift + 0.3}] [expr {$row_y + 4.95}]
riser $pass_lift $pass_source 3 4
riser $pass_lift [expr {$row_y + 3.5}] 1 4
vwire m4 $pass_lift $pass_source $lift_bus
riser $pass_lift $lift_bus 3 4

# pull-down shares the cg_hi strap
mos xpd sg13_hv_nmos $pd_x $row_y top w 10 l 0.45 nf 1
lassign [straps $pd_x $row_y 10 1 $hv down] pd_drain pd_source
set pd_gate [gate_bar $row_y 10 top [expr {$pd_x - 0.3}] [expr {$pd_x + 0.3}]]
rect m3 [expr {$pass_x + 6.5}] [expr {$row_y - 4.95}] $pd_x [expr {$row_y - 0.25}]
foreach x [list [expr {$pass_x - 4.0}] [expr {$pass_x + 4.0}]] {
    riser $x $pass_drain 3 7 0.6
}
rect m7 [expr {$pass_x - 5.5}] [expr {$bank_top - 3.0}] [expr {$pass_x + 5.5}] [expr {$pass_drain + 1.3}]

set pd_vss [expr {$pd_x + 2.0}]
tap hvpsd [expr {$pd_vss - 0.3}] [expr {$row_y - 4.5}] [expr {$pd_vss + 0.3}] [expr {$row_y + 4.5}]
rect m3 $pd_x [expr {$row_y + 0.25}] [expr {$pd_vss + 0.3}] [expr {$row_y + 4.95}]
riser $pd_vss $pd_source 3 4
riser $pd_vss [expr {$row_y - 3.5}] 1 4
vwire m4 $pd_vss 62.1 $pd_source
riser $pd_vss 62.1 4 5

# en inverter
set invp_y 86.0
set invn_y 76.0
mos xinv_p sg13_hv_pmos $inv_x $invp_y bottom w 4 l 0.45 nf 1
mos xinv_n sg13_hv_nmos $inv_x $invn_y top w 2 l 0.45 nf 1
lassign [straps $inv_x $invp_y 4 1 $hv down] invp_drain invp_source
lassign [straps $inv_x $invn_y 2 1 $hv up] invn_drain invn_source
set invp_gate [gate_bar $invp_y 4 bottom [expr {$inv_x - 0.7}] [expr {$inv_x + 0.3}]]
set invn_gate [gate_bar $invn_y 2 top [expr {$inv_x - 0.7}] [expr {$inv_x + 0.3}]]

# en comes over on metal5 from the precharge gate's wire.
set en_y 100.0
set en_x [expr {$inv_x - 0.4}]
riser $en_x $invp_gate 1 4
riser $en_x $invn_gate 1 4
vwire m4 $en_x $invn_gate $en_y
riser $en_x $en_y 4 5
riser $pre_x $en_y 4 5
hwire m5 $pre_x $en_x $en_y

set disabled_x [expr {$inv_x + 1.2}]
set disabled_y 80.5
rect m3 $inv_x [expr {$invp_y - 1.95}] [expr {$disabled_x + 0.3}] [expr {$invp_y - 0.25}]
rect m3 $inv_x [expr {$invn_y + 0.25}] [expr {$disabled_x + 0.3}] [expr {$invn_y + 0.95}]
riser $disabled_x $invp_drain 3 4
riser $disabled_x $invn_drain 3 4
vwire m4 $disabled_x $invn_drain $invp_drain
riser $disabled_x $disabled_y 3 4

set invp_vdd [expr {$inv_x + 2.6}]
rect nwell [expr {$inv_x - 1.2}] [expr {$invp_y - 2.62}] [expr {$invp_vdd + 1.0}] [expr {$invp_y + 2.62}]
tap hvnsd [expr {$invp_vdd - 0.3}] [expr {$invp_y - 1.5}] [expr {$invp_vdd + 0.3}] [expr {$invp_y + 1.5}]
rect m3 $inv_x [expr {$invp_y + 0.25}] [expr {$invp_vdd + 0.3}] [expr {$invp_y + 1.95}]
riser $invp_vdd $invp_source 3 4
riser $invp_vdd [expr {$invp_y - 1.0}] 1 4
vwire m4 $invp_vdd [expr {$invp_y - 1.0}] $vdd_bus
riser $invp_vdd $vdd_bus 3 4

set invn_vss [expr {$inv_x - 1.8}]
rect m3 [expr {$invn_vss - 0.3}] [expr {$invn_y - 0.95}] $inv_x [expr {$invn_y - 0.25}]
tap hvpsd [expr {$inv_x - 2.4}] [expr {$invn_y - 3.2}] [expr {$inv_x + 2.4}] [expr {$invn_y - 2.6}]
riser $invn_vss $invn_source 3 4
riser $invn_vss [expr {$invn_y - 2.9}] 1 4
vwire m4 $invn_vss 62.1 $invn_source
riser $invn_vss 62.1 4 5

# NOR of range_hi and disabled
# Two columns, range_hi on the left and disabled on the right. The series pmos meet on
# the lower strap and the parallel nmos drains on the upper one.
set nor_a 232.0
set nor_b 242.0
mos xnor_p1 sg13_hv_pmos $nor_a $invp_y bottom w 8 l 0.45 nf 1
mos xnor_p2 sg13_hv_pmos $nor_b $invp_y bottom w 8 l 0.45 nf 1
mos xnor_n1 sg13_hv_nmos $nor_a $invn_y top w 2 l 0.45 nf 1
mos xnor_n2 sg13_hv_nmos $nor_b $invn_y top w 2 l 0.45 nf 1
lassign [straps $nor_a $invp_y 8 1 $hv down] p1_drain p1_source
lassign [straps $nor_b $invp_y 8 1 $hv up] p2_drain p2_source
lassign [straps $nor_a $invn_y 2 1 $hv up] n1_drain n1_source
lassign [straps $nor_b $invn_y 2 1 $hv up] n2_drain n2_source

foreach x [list $nor_a $nor_b] {
    set p_gate [gate_bar $invp_y 8 bottom [expr {$x - 0.7}] [expr {$x + 0.3}]]
    set n_gate [gate_bar $invn_y 2 top [expr {$x - 0.7}] [expr {$x + 0.3}]]
    riser [expr {$x - 0.4}] $p_gate 1 4
    riser [expr {$x - 0.4}] $n_gate 1 4
    vwire m4 [expr {$x - 0.4}] $n_gate $p_gate
}
set range_hi_x [expr {$nor_a - 0.4}]
vwire m4 $range_hi_x $n_gate [expr {$top_edge - 0.25}]
riser [expr {$nor_b - 0.4}] $disabled_y 3 4
hwire m3 $disabled_x [expr {$nor_b - 0.4}] $disabled_y
tag disabled metal3 [expr {$nor_a + 3}] [expr {$disabled_y - 0.2}] [expr {$nor_a + 4}] [expr {$disabled_y + 0.2}]

# pmos pair in one well, tapped on the left column
set nor_vdd [expr {$nor_a + 2.6}]
rect nwell [expr {$nor_a - 1.2}] [expr {$invp_y - 4.62}] [expr {$nor_b + 1.5}] [expr {$invp_y + 4.62}]
tap hvnsd [expr {$nor_vdd - 0.3}] [expr {$invp_y - 1.5}] [expr {$nor_vdd + 0.3}] [expr {$invp_y + 1.5}]
rect m3 $nor_a [expr {$invp_y + 0.25}] [expr {$nor_vdd + 0.3}] [expr {$invp_y + 3.95}]
riser $nor_vdd $p1_source 3 4
riser $nor_vdd [expr {$invp_y + 1.0}] 1 4
vwire m4 $nor_vdd $p1_source $vdd_bus
riser $nor_vdd $vdd_bus 3 4
rect m3 $nor_a [expr {$invp_y - 3.95}] $nor_b [expr {$invp_y - 2.25}]
tag nor_mid metal3 [expr {$nor_a + 4}] [expr {$invp_y - 3.3}] [expr {$nor_a + 5}] [expr {$invp_y - 2.9}]

# nmos sources to vss, taps below
foreach x [list $nor_a $nor_b] source [list $n1_source $n2_source] {
    set x_vss [expr {$x - 1.8}]
    rect m3 [expr {$x_vss - 0.3}] [expr {$invn_y - 0.95}] $x [expr {$invn_y - 0.25}]
    tap hvpsd [expr {$x - 2.4}] [expr {$invn_y - 3.2}] [expr {$x + 2.4}] [expr {$invn_y - 2.6}]
    riser $x_vss $source 3 4
    riser $x_vss [expr {$invn_y - 2.9}] 1 4
    vwire m4 $x_vss 62.1 $source
    riser $x_vss 62.1 4 5
}

# output: both nmos drains and the upper pmos drain, up to the pass and pull-down gates
set hi_off_x [expr {$nor_b + 1.2}]
rect m3 $nor_a [expr {$invn_y + 0.25}] [expr {$hi_off_x + 0.3}] [expr {$invn_y + 0.95}]
rect m3 $nor_b [expr {$invp_y + 2.25}] [expr {$hi_off_x + 0.3}] [expr {$invp_y + 3.95}]
riser $hi_off_x $n2_drain 3 4
riser $hi_off_x $p2_drain 3 4
set hi_off_y 91.0
vwire m4 $hi_off_x $n2_drain $hi_off_y
riser $hi_off_x $hi_off_y 3 4
foreach {x y} [list $pass_x $pass_gate $pd_x $pd_gate] {
    riser $x $y 1 4
    vwire m4 $x $y $hi_off_y
    riser $x $hi_off_y 3 4
}
hwire m3 $pass_x $hi_off_x $hi_off_y
tag hi_off metal3 [expr {$pass_x + 10}] [expr {$hi_off_y - 0.2}] [expr {$pass_x + 11}] [expr {$hi_off_y + 0.2}]

# SUPPLY BUSES

rect m3 2.0 [expr {$vdd_bus - 1.25}] [expr {$bank_right - 2.0}] [expr {$vdd_bus + 1.25}]
rect m3 2.0 [expr {$lift_bus - 1.25}] [expr {$bank_right - 2.0}] [expr {$lift_bus + 1.25}]

# LABELS

tag cg_lo metal7 10 2.2 20 3.2 1
tag cg_hi metal7 150 2.2 160 3.2 1
tag drain metal7 [expr {$coupling_x - 1.6}] 0 [expr {$coupling_x + 1.6}] 1.0 1
tag pump metal4 [expr {$axis - $fly_dx - 0.25}] [expr {$top_edge - 0.5}] [expr {$axis - $fly_dx + 0.25}] $top_edge 1
tag pumpb metal4 [expr {$axis + $fly_dx - 0.25}] [expr {$top_edge - 0.5}] [expr {$axis + $fly_dx + 0.25}] $top_edge 1
tag en metal4 [expr {$pre_x - 0.25}] [expr {$top_edge - 0.5}] [expr {$pre_x + 0.25}] $top_edge 1
tag range_hi metal4 [expr {$range_hi_x - 0.25}] [expr {$top_edge - 0.5}] [expr {$range_hi_x + 0.25}] $top_edge 1
tag vdd metal3 2.0 [expr {$vdd_bus - 1.0}] 4.0 [expr {$vdd_bus + 1.0}] 1
tag vss metal5 1.0 61.0 3.0 63.0 1
tag lift metal3 2.0 [expr {$lift_bus - 1.0}] 4.0 [expr {$lift_bus + 1.0}]

select top cell
gds write casc_bias.gds
quit -noprompt
