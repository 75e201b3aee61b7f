#!/usr/bin/env tclsh
# usage: tclsh layout/merge_fingers.tcl EXTRACTED.spice MERGED.spice [MODEL=FINGERS ...]

set usage "usage: merge_fingers.tcl EXTRACTED.spice MERGED.spice \[MODEL=FINGERS ...\]"
lassign $argv source target
if {$source eq "" || $target eq ""} { puts stderr $usage; exit 2 }
set limits {}
foreach pair [lrange $argv 2 end] {
    lassign [split $pair =] model count
    if {![string is integer -strict $count] || $count < 1} { puts stderr $usage; exit 2 }
    dict set limits $model $count
}
set handle [open $source]
set lines [split [read $handle] \n]
close $handle

proc unit {value} {
    set suffix [string tolower [regsub {^[-+0-9.eE]+} $value ""]]
    switch -- $suffix {
        "" { return 1.0 }
        m { return 1e-3 }
        u { return 1e-6 }
        n { return 1e-9 }
        p { return 1e-12 }
        f { return 1e-15 }
        default { error "unknown unit in $value" }
    }
}

# CONTINUATION LINES
set joined {}
foreach line $lines {
    if {[string index $line 0] eq "+"} {
        if {![llength $joined]} { puts stderr "$source: continuation with nothing before it"; exit 1 }
        lset joined end "[lindex $joined end] [string range $line 1 end]"
    } else {
        lappend joined $line
    }
}

# MOS FINGERS
# Magic writes one device per finger. Fingers with the same model, length and width,
# gate and bulk, whose drain and source are the same pair of nets in either order, are
# one device: widths, areas and perimeters add up, and ng counts the fingers. The kit's
# models depend on the finger count, and single fingers or one device of 150 fingers
# both move the switch's efficiency by points, so where a device is drawn as several
# units of one diffusion each, MODEL=FINGERS caps each merged device at the unit's
# size. Devices with every terminal on one net are dummies and carry no current, so
# they are left out.
set models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
set groups {}
set filled {}
set order {}
set out {}
set merged 0
foreach line $joined {
    set words [regexp -all -inline {\S+} $line]
    set model [lindex $words 5]
    if {![string match {[xX]*} [lindex $words 0]] || $model ni $models} {
        lappend out $line
        continue
    }
    lassign [lrange $words 1 4] drain gate source bulk
    set values {}
    foreach word [lrange $words 6 end] {
        lassign [split $word =] key value
        if {$value eq ""} { puts stderr "$source: cannot read '$word' in: $line"; exit 1 }
        dict set values [string tolower $key] $value
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $values $key]} { puts stderr "$source: no $key in: $line"; exit 1 }
    }
    if {$drain eq $source && $gate eq $source && $bulk eq $source} { incr merged; continue }
    set ends [lsort [list $drain $source]]
    set base [list $model [dict get $values l] [dict get $values w] $gate $bulk {*}$ends]
    if {![dict exists $filled $base]} { dict set filled $base 0 }
    set limit [expr {[dict exists $limits $model] ? [dict get $limits $model] : 1000000}]
    set key [list {*}$base [expr {[dict get $filled $base] / $limit}]]
    dict incr filled $base
    if {$drain ne [lindex $ends 0]} {
        set swapped [dict get $values ad]
        dict set values ad [dict get $values as]
        dict set values as $swapped
        set swapped [dict get $values pd]
        dict set values pd [dict get $values ps]
        dict set values ps $swapped
    }
    if {![dict exists $groups $key]} {
        lappend order $key
        dict set groups $key [dict create count 0 ad 0 as 0 pd 0 ps 0]
        lappend out "@$key"
    } else {
        incr merged
    }
    dict with groups $key {
        incr count
        foreach field {ad as pd ps} {
            set $field [expr {[set $field] + [scan [dict get $values $field] %g]*[unit [dict get $values $field]]}]
        }
    }
}

# OUTPUT
set index 0
set result {}
foreach line $out {
    if {[string index $line 0] ne "@"} { lappend result $line; continue }
    set key [string range $line 1 end]
    lassign $key model length width gate bulk drain source
    set group [dict get $groups $key]
    set count [dict get $group count]
    set total [expr {[scan $width %g]*[unit $width]*$count}]
    lappend result [format "XM%d %s %s %s %s %s w=%.6g l=%s ng=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g pre_layout=0" \
        [incr index] $drain $gate $source $bulk $model $total $length $count \
        [dict get $group ad] [dict get $group as] [dict get $group pd] [dict get $group ps]]
}
set handle [open $target w]
puts $handle [join $result \n]
close $handle
puts "$target: [llength $order] devices from [expr {[llength $order] + $merged}] fingers and dummies"
