load switch -silent

# HELPERS

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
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

proc unit {name device cx cy args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    lassign [box values] x0 y0 x1 y1
    select cell $name
    move to [snap [expr {$cx - ($x1 - $x0) / 2.0}]] [snap [expr {$cy - ($y1 - $y0) / 2.0}]]
    select clear
}

# The generator centres a transistor on its poly, which reaches further on
# the gate contact side, so the diffusion sits 0.095 um off the centre.
# Gate vias are left off: the generator's own metal2 pads come too close to
# the source and drain straps to be joined.
proc mos {name device cx yd side args} {
    if {$side eq "top"} {
        unit $name $device $cx [expr {$yd + 0.095}] {*}$args topc 1 botc 0 viagate 0
    } else {
        unit $name $device $cx [expr {$yd - 0.095}] {*}$args topc 0 botc 1 viagate 0
    }
}

# Gate contacts of one unit joined on metal1, with a via1 strip and a
# metal2 stub out to the bus edge. ye is the diffusion edge on that side.
# The metal1 ends 0.24 um short of the substrate ring's, which is 0.5 um
# wide beside it over the whole unit (M1.e: 0.22 um), and 0.06 um past
# the via1 strip (V1.c1: 0.05 um).
proc gate_strap {cx half ye side bus} {
    set s [expr {$side eq "top" ? 1 : -1}]
    set y0 [expr {$ye + $s * 0.14}]
    set y1 [expr {$ye + $s * 0.76}]
    rect m1 [expr {$cx - $half}] [expr {min($y0, $y1)}] [expr {$cx + $half}] [expr {max($y0, $y1)}]
    set y0 [expr {$ye + $s * 0.40}]
    set y1 [expr {$ye + $s * 0.70}]
    rect via1 [expr {$cx - $half + 0.12}] [expr {min($y0, $y1)}] [expr {$cx + $half - 0.12}] [expr {max($y0, $y1)}]
    rect m2 [expr {$cx - $half}] [expr {min($y0, $bus)}] [expr {$cx + $half}] [expr {max($y0, $bus)}]
}

# via2 on every other source/drain column, starting at offset first
proc column_vias {cx first pitch count y0 y1} {
    for {set k 0} {$k < $count} {incr k 2} {
        set x [expr {$cx + $first + $k * $pitch}]
        rect via2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
    }
}

proc tap_strip {diff contact x0 y0 x1 y1} {
    rect $diff $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
    rect m1 $x0 $y0 $x1 $y1
}

# FLOORPLAN

# hv units: 10 fingers of 10/0.45, columns 0.83 apart, diffusion 8.6 x 10
set hv_x0 10.0
set hv_pitch 9.0
set hv_y 44.0
set hv_order [split "DHLHHLHLHHLHLHHLHLHHLHLHHLHD" ""]
set hv_units [expr {[llength $hv_order] - 2}]

# lv units: 8 fingers of 5/0.13, columns 0.51 apart, diffusion 4.38 x 5
set lv_x0 93.4
set lv_pitch 4.8
set lv_y 22.2
set lv_order [split "DHHLHHHLHHHLHHD" ""]

set hv_left [expr {$hv_x0 + $hv_pitch - 4.3}]
set hv_right [expr {$hv_x0 + $hv_units * $hv_pitch + 4.3}]
set lv_left [expr {$lv_x0 + $lv_pitch - 2.19}]
set lv_right [expr {$lv_x0 + 13 * $lv_pitch + 2.19}]

set channel_top [expr {$hv_y - 7.6}]
set channel_bottom [expr {$lv_y + 6.2}]
set mid_lo_bottom [expr {$hv_y - 9.0}]
set res_x 175.0
set res_y [expr {$lv_y - 1.5}]
set cap_y [expr {$lv_y - 5.5}]
set bus_top [expr {$cap_y - 10.4}]

# HV ARRAY

# Hi units take their gates on top and lo units at the bottom, so each
# cascode gate has its own bus and neither has to cross the other.
# Drains sit on the outer columns and go up to the TopMetal2 strap. A hi
# source drops into the mid_hi channel below the row; a lo source goes up
# to the mid_lo strap, which lies over the lower half of the row.
for {set i 0} {$i < [llength $hv_order]} {incr i} {
    set kind [lindex $hv_order $i]
    set cx [expr {$hv_x0 + $i * $hv_pitch}]
    set name hv_[string tolower $kind]$i
    switch $kind {
        H {
            mos $name sg13_hv_nmos $cx $hv_y top w 10 l 0.45 nf 10
            gate_strap $cx 3.94 [expr {$hv_y + 5.0}] top [expr {$hv_y + 7.4}]
        }
        L {
            mos $name sg13_hv_nmos $cx $hv_y bottom w 10 l 0.45 nf 10
            gate_strap $cx 3.94 [expr {$hv_y - 5.0}] bottom [expr {$hv_y - 7.4}]
        }
        D {
            mos $name sg13_hv_nmos $cx $hv_y top w 10 l 0.45 nf 10
            rect m1 [expr {$cx - 4.3}] [expr {$hv_y + 4.7}] [expr {$cx + 4.3}] [expr {$hv_y + 6.5}]
            continue
        }
    }

    # drain
    column_vias $cx -4.15 0.83 11 [expr {$hv_y + 0.5}] [expr {$hv_y + 4.8}]
    stack {via3 via4} [expr {$cx - 4.0}] [expr {$hv_y + 0.5}] [expr {$cx + 4.0}] [expr {$hv_y + 4.75}]
    rect via5 [expr {$cx - 3.9}] [expr {$hv_y + 1.2}] [expr {$cx + 3.9}] [expr {$hv_y + 4.6}]
    rect via6 [expr {$cx - 3.9}] [expr {$hv_y + 4.3}] [expr {$cx + 3.9}] [expr {$hv_y + 7.1}]

    # source
    set bottom [expr {$kind eq "H" ? $channel_top : $hv_y - 4.95}]
    set tm1_bottom [expr {$kind eq "H" ? $hv_y - 6.7 : $hv_y - 4.95}]
    column_vias $cx -3.32 0.83 9 [expr {$hv_y - 4.8}] [expr {$hv_y - 0.5}]
    stack {m3 m4 m5} [expr {$cx - 4.3}] $bottom [expr {$cx + 4.3}] [expr {$hv_y - 0.3}]
    rect m6 [expr {$cx - 3.6}] $tm1_bottom [expr {$cx + 3.6}] [expr {$hv_y - 0.85}]
    stack {via3 via4} [expr {$cx - 4.0}] [expr {$hv_y - 4.75}] [expr {$cx + 4.0}] [expr {$hv_y - 0.5}]
    rect via5 [expr {$cx - 3.25}] [expr {$hv_y - 4.6}] [expr {$cx + 3.25}] [expr {$hv_y - 1.2}]
    if {$kind eq "L"} {
        rect via6 [expr {$cx - 3.25}] [expr {$hv_y - 4.6}] [expr {$cx + 3.25}] [expr {$hv_y - 1.2}]
    }
}

# HV BUSES

stack {m3 m4 m5} $hv_left [expr {$hv_y + 0.3}] $hv_right [expr {$hv_y + 4.95}]
rect m6 $hv_left [expr {$hv_y + 0.85}] $hv_right [expr {$hv_y + 7.5}]
rect m2 $hv_left [expr {$hv_y + 5.9}] $hv_right [expr {$hv_y + 7.4}]
rect m2 $hv_left [expr {$hv_y - 7.4}] $hv_right [expr {$hv_y - 5.9}]

# The drain strap keeps 5 um from mid_lo (the kit's recommended TM2.bR for
# wide parallel lines), so its vias land on the TopMetal1 band above the row.
rect m7 [expr {$hv_x0 - 4.3}] [expr {$hv_y + 3.95}] [expr {$hv_x0 + ($hv_units + 1) * $hv_pitch + 4.3}] [expr {$hv_y + 9.5}]
rect m7 $hv_left $mid_lo_bottom $hv_right [expr {$hv_y - 1.05}]

# HV SUBSTRATE RING

# The ring reaches vss through metal3 straps down both sides.
set ring_left [expr {$hv_x0 - 6.0}]
set ring_right [expr {$hv_x0 + ($hv_units + 1) * $hv_pitch + 6.0}]
tap_strip hvpsd hvpsc $ring_left [expr {$hv_y + 6.0}] $ring_right [expr {$hv_y + 6.5}]
tap_strip hvpsd hvpsc $ring_left [expr {$hv_y - 6.5}] $ring_right [expr {$hv_y - 6.0}]
foreach x [list $ring_left [expr {$ring_right - 1.0}]] {
    tap_strip hvpsd hvpsc $x [expr {$hv_y - 6.0}] [expr {$x + 1.0}] [expr {$hv_y + 6.0}]
    rect m2 $x [expr {$hv_y - 6.5}] [expr {$x + 1.0}] [expr {$hv_y + 6.5}]
    stack {via1 via2} [expr {$x + 0.15}] [expr {$hv_y - 6.3}] [expr {$x + 0.85}] [expr {$hv_y + 6.3}]
}
rect m3 [expr {$ring_left - 3.0}] 0 [expr {$ring_left + 1.0}] [expr {$hv_y + 6.5}]
rect m3 [expr {$ring_right - 1.0}] 0 [expr {$ring_right + 3.0}] [expr {$hv_y + 6.5}]

# MID_HI CHANNEL

stack {m3 m4 m5} $hv_left $channel_bottom $hv_right $channel_top
rect m6 $hv_left $channel_bottom $hv_right [expr {$hv_y - 6.7}]
stack {via3 via4} [expr {$hv_left + 0.3}] [expr {$channel_bottom + 0.3}] [expr {$hv_right - 0.3}] [expr {$channel_top - 0.3}]
rect via5 [expr {$hv_left + 0.4}] [expr {$channel_bottom + 0.4}] [expr {$hv_right - 0.4}] [expr {$channel_top - 0.4}]

# LV ARRAY

# Gates as in the hv array, with hi at the bottom here. Sources sit on the
# outer columns and drop to the vss bus. A hi drain rises into the channel;
# a lo drain joins the x_lo strap on metal4.
for {set j 0} {$j < [llength $lv_order]} {incr j} {
    set kind [lindex $lv_order $j]
    set cx [expr {$lv_x0 + $j * $lv_pitch}]
    set name lv_[string tolower $kind]$j
    switch $kind {
        H {
            mos $name sg13_lv_nmos $cx $lv_y bottom w 5 l 0.13 nf 8
            gate_strap $cx 1.915 [expr {$lv_y - 2.5}] bottom [expr {$lv_y - 5.9}]
        }
        L {
            mos $name sg13_lv_nmos $cx $lv_y top w 5 l 0.13 nf 8
            gate_strap $cx 1.915 [expr {$lv_y + 2.5}] top [expr {$lv_y + 5.9}]
        }
        D {
            mos $name sg13_lv_nmos $cx $lv_y top w 5 l 0.13 nf 8
            rect m1 [expr {$cx - 2.19}] [expr {$lv_y + 2.2}] [expr {$cx + 2.19}] [expr {$lv_y + 4.0}]
            continue
        }
    }
    column_vias $cx -2.04 0.51 9 [expr {$lv_y - 2.3}] [expr {$lv_y - 0.5}]
    column_vias $cx -1.53 0.51 7 [expr {$lv_y + 0.5}] [expr {$lv_y + 2.3}]
    set top [expr {$kind eq "H" ? $channel_bottom : $lv_y + 2.45}]
    rect m3 [expr {$cx - 2.19}] [expr {$lv_y + 0.35}] [expr {$cx + 2.19}] $top
    if {$kind eq "L"} {
        rect via3 [expr {$cx - 1.9}] [expr {$lv_y + 0.5}] [expr {$cx + 1.9}] [expr {$lv_y + 2.3}]
    }
}

# LV BUSES AND RING

set lv_ring_left [expr {$lv_x0 - 3.89}]
set lv_ring_right [expr {$lv_x0 + 14 * $lv_pitch + 3.89}]
rect m2 $lv_left [expr {$lv_y + 3.4}] $lv_right [expr {$lv_y + 5.9}]
rect m2 $lv_left [expr {$lv_y - 5.9}] $lv_right [expr {$lv_y - 3.4}]
tap_strip psd psc $lv_ring_left [expr {$lv_y + 3.5}] $lv_ring_right [expr {$lv_y + 4.0}]
tap_strip psd psc $lv_ring_left [expr {$lv_y - 4.0}] $lv_ring_right [expr {$lv_y - 3.5}]
foreach x [list $lv_ring_left [expr {$lv_ring_right - 1.0}]] {
    tap_strip psd psc $x [expr {$lv_y - 3.5}] [expr {$x + 1.0}] [expr {$lv_y + 3.5}]
    rect m2 $x [expr {$lv_y - 4.0}] [expr {$x + 1.0}] [expr {$lv_y + 4.0}]
    stack {via1 via2} [expr {$x + 0.15}] [expr {$lv_y - 3.8}] [expr {$x + 0.85}] [expr {$lv_y + 3.8}]
    rect m3 $x [expr {$lv_y - 3.0}] [expr {$x + 1.0}] [expr {$lv_y + 4.0}]
}
rect m3 $lv_ring_left 0 $lv_ring_right [expr {$lv_y - 0.35}]
rect m4 [expr {$lv_x0 + 3 * $lv_pitch - 2.19}] [expr {$lv_y + 0.35}] [expr {$res_x + 4.93}] [expr {$lv_y + 2.45}]

# RESISTOR

# The heads sit l/2 plus 0.055 um from the body's centre.
set res_l 0.77
set head [expr {$res_l / 2.0 + 0.055}]
unit xr_lo rppd $res_x $res_y w 10 l $res_l bar 0
rect m1 $lv_ring_right [expr {$res_y - 0.3}] [expr {$res_x - 5.5}] [expr {$res_y + 0.3}]

# x_lo end
rect m3 [expr {$res_x - 4.93}] [expr {$res_y + $head}] [expr {$res_x + 4.93}] [expr {$lv_y + 2.45}]
rect via2 [expr {$res_x - 4.8}] [expr {$res_y + $head + 0.085}] [expr {$res_x + 4.8}] [expr {$res_y + $head + 0.285}]
rect via3 [expr {$res_x - 4.6}] [expr {$lv_y + 0.5}] [expr {$res_x + 4.6}] [expr {$lv_y + 2.3}]

# mid_lo end, stacked up to a TopMetal2 riser
rect m3 [expr {$res_x - 4.93}] [expr {$res_y - 6.0}] [expr {$res_x + 4.93}] [expr {$res_y - $head}]
rect via2 [expr {$res_x - 4.8}] [expr {$res_y - $head - 0.285}] [expr {$res_x + 4.8}] [expr {$res_y - $head - 0.085}]
stack {m4 m5} [expr {$res_x - 4.93}] [expr {$res_y - 6.0}] [expr {$res_x + 4.93}] [expr {$res_y - 2.0}]
rect m6 [expr {$res_x - 5.0}] [expr {$res_y - 6.0}] [expr {$res_x + 5.0}] [expr {$res_y - 2.0}]
stack {via3 via4 via5 via6} [expr {$res_x - 4.6}] [expr {$res_y - 5.6}] [expr {$res_x + 4.6}] [expr {$res_y - 2.4}]
rect m7 [expr {$res_x - 5.0}] [expr {$res_y - 6.0}] [expr {$res_x + 5.0}] [expr {$mid_lo_bottom + 0.5}]

# CAPACITORS

foreach {name cx} {xcm_hi1 18.0 xcm_hi2 41.0 xcm_hi3 198.0 xcm_hi4 221.0} {
    unit $name cap_cmim $cx $cap_y w 20 l 20
    rect m6 [expr {$cx - 9.0}] [expr {$cap_y + 8.3}] [expr {$cx + 9.0}] [expr {$channel_bottom + 0.3}]
}

# The lo cap reaches mid_lo on TopMetal2 through a via over its own plate.
set cx 64.0
unit xcm_lo cap_cmim $cx $cap_y w 20 l 20
rect via6 [expr {$cx - 7.5}] [expr {$cap_y - 2.5}] [expr {$cx + 7.5}] [expr {$cap_y + 9.0}]
rect m7 [expr {$cx - 8.0}] [expr {$cap_y - 3.0}] [expr {$cx + 8.0}] [expr {$mid_lo_bottom + 0.5}]

# VSS BUS

# TopMetal1 stops 1.7 um short of the cap plates above it.
set bus_left [expr {$ring_left - 3.0}]
set bus_right [expr {$ring_right + 3.0}]
stack {m3 m4 m5 m7} $bus_left 0 $bus_right $bus_top
rect m6 $bus_left 0 $bus_right [expr {$bus_top - 1.1}]
stack {via3 via4} [expr {$bus_left + 0.3}] 0.3 [expr {$bus_right - 0.3}] [expr {$bus_top - 0.3}]
stack {via5 via6} [expr {$bus_left + 0.4}] 0.4 [expr {$bus_right - 0.4}] [expr {$bus_top - 1.5}]

# LABELS

tag g_hi metal2 120 [expr {$lv_y - 5.0}] 124 [expr {$lv_y - 4.0}] 1
tag g_lo metal2 120 [expr {$lv_y + 4.0}] 124 [expr {$lv_y + 5.0}] 1
tag cg_hi metal2 120 [expr {$hv_y + 6.2}] 124 [expr {$hv_y + 7.0}] 1
tag cg_lo metal2 120 [expr {$hv_y - 7.0}] 124 [expr {$hv_y - 6.2}] 1
tag drain metal7 120 [expr {$hv_y + 7.5}] 124 [expr {$hv_y + 9.0}] 1
tag vss metal7 120 5.0 124 6.0 1
tag mid_hi metal6 120 [expr {$hv_y - 7.5}] 124 [expr {$hv_y - 7.0}]
tag mid_lo metal7 120 [expr {$mid_lo_bottom + 1.0}] 124 [expr {$mid_lo_bottom + 3.0}]
tag x_lo metal4 165 [expr {$lv_y + 1.0}] 168 [expr {$lv_y + 2.0}]

select top cell
gds write switch.gds
quit -noprompt
