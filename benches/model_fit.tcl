namespace eval model_fit {
    variable k_class_e [expr {8.0/(acos(-1)*acos(-1) + 4.0)}]
    variable v_nom 1.2
    variable t_nom 27.0
}

# A plain decimal number: Tcl's own test also takes nan and inf.
proc model_fit::number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# LINEAR LEAST SQUARES
# rows: list of {x1 x2 ... y}; returns the coefficients that minimise the squared error.
proc model_fit::least_squares {rows} {
    set n [expr {[llength [lindex $rows 0]] - 1}]
    if {[llength $rows] < $n} {
        error "least squares: [llength $rows] rows for $n unknowns"
    }
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j <= $n} {incr j} {
            set a($i,$j) 0.0
        }
    }
    foreach row $rows {
        if {[llength $row] != $n + 1} {
            error "least squares: row of [llength $row] values, not [expr {$n + 1}]"
        }
        for {set i 0} {$i < $n} {incr i} {
            for {set j 0} {$j < $n} {incr j} {
                set a($i,$j) [expr {$a($i,$j) + [lindex $row $i]*[lindex $row $j]}]
            }
            set a($i,$n) [expr {$a($i,$n) + [lindex $row $i]*[lindex $row end]}]
        }
    }

    # Gauss-Jordan with partial pivoting
    for {set c 0} {$c < $n} {incr c} {
        set pivot $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs($a($r,$c)) > abs($a($pivot,$c))} {
                set pivot $r
            }
        }
        if {abs($a($pivot,$c)) < 1e-300} {
            error "least squares: singular system"
        }
        for {set j 0} {$j <= $n} {incr j} {
            set swap $a($c,$j)
            set a($c,$j) $a($pivot,$j)
            set a($pivot,$j) $swap
        }
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $c} continue
            set factor [expr {$a($r,$c)/$a($c,$c)}]
            for {set j $c} {$j <= $n} {incr j} {
                set a($r,$j) [expr {$a($r,$j) - $factor*$a($c,$j)}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        lappend result [expr {$a($i,$n)/$a($i,$i)}]
    }
    return $result
}

# STACK ON-RESISTANCE
# points: list of {vdd temp ohm} from the switch's own runs. The model's form is
# r0 (1 + kv dV)(1 + tc dT); the cross term is under 1 % over the whole range, so the fit
# is linear in dV and dT and the coefficients are taken relative to r0.
proc model_fit::stack {points} {
    variable v_nom
    variable t_nom
    if {[llength $points] < 3} {
        error "stack fit: [llength $points] points, at least 3 needed"
    }
    set rows {}
    foreach point $points {
        lassign $point vdd temp ohm
        if {![number $ohm] || $ohm <= 0} {
            error "stack fit: on-resistance '$ohm' at $vdd V, $temp C"
        }
        lappend rows [list 1.0 [expr {$vdd - $v_nom}] [expr {$temp - $t_nom}] $ohm]
    }
    lassign [least_squares $rows] r0 slope_v slope_t
    if {$r0 <= 0} {
        error "stack fit: on-resistance $r0 at the nominal point"
    }
    set fit [dict create r0 $r0 kv [expr {$slope_v/$r0}] tc [expr {$slope_t/$r0}]]
    set worst 0.0
    foreach point $points {
        lassign $point vdd temp ohm
        set error_pct [expr {100.0*abs([stack_ohm $fit $vdd $temp]/$ohm - 1)}]
        if {$error_pct > $worst} {
            set worst $error_pct
        }
    }
    dict set fit worst_pct $worst
    return $fit
}

proc model_fit::stack_ohm {fit vdd temp} {
    variable v_nom
    variable t_nom
    return [expr {[dict get $fit r0]*(1 + [dict get $fit kv]*($vdd - $v_nom))
        *(1 + [dict get $fit tc]*($temp - $t_nom))}]
}

# CLASS E STAGE
# The model's equations, as in model/abitx.va: output power in W and drain efficiency as a
# fraction, for a stack of r_stack ohm.
proc model_fit::stage {params vdd r_stack knee} {
    variable k_class_e
    set r_ds [dict get $params r_ds]
    set v_eff [expr {max($vdd - $knee, 0.0)}]
    set loss [expr {$r_ds/($r_ds + [dict get $params k_sw]*$r_stack)}]
    set p_load [expr {[dict get $params eta_net]*$k_class_e*$v_eff*$v_eff/$r_ds*$loss*$loss}]
    set i_feed [expr {$k_class_e*$v_eff/$r_ds*$loss}]
    if {$i_feed <= 0} {
        return [list 0.0 0.0]
    }
    return [list $p_load [expr {$p_load/($vdd*$i_feed)}]]
}

# points: list of {range vdd r_stack pout_w de}, range 1 (high) or 0 (low). Fits eta_net,
# r_ds, the two knees and k_sw (from the start value given) by damped Gauss-Newton on the
# errors in dB of output power and, at a quarter of that weight, of drain efficiency.
proc model_fit::stage_fit {points k_sw} {
    if {[llength $points] < 4} {
        error "stage fit: [llength $points] points, at least 4 needed"
    }
    foreach point $points {
        lassign $point range vdd r_stack pout de
        foreach value [list $vdd $r_stack $pout $de] {
            if {![number $value]} {
                error "stage fit: '$value' is not a number in $point"
            }
        }
        if {$range ni {0 1} || $pout <= 0 || $de <= 0 || $de >= 1 || $r_stack <= 0} {
            error "stage fit: point out of range: $point"
        }
    }
    set names {eta_net r_ds v_knee_hi v_knee_lo k_sw}
    set values [list 0.8 40.0 0.2 0.3 $k_sw]
    set cost [stage_cost $names $values $points $k_sw]
    for {set iteration 0} {$iteration < 200} {incr iteration} {
        set residuals [stage_residuals $names $values $points $k_sw]
        set jacobian {}
        for {set index 0} {$index < [llength $names]} {incr index} {
            set step [expr {1e-6*max(abs([lindex $values $index]), 1e-3)}]
            set shifted [lreplace $values $index $index [expr {[lindex $values $index] + $step}]]
            set column {}
            foreach r1 [stage_residuals $names $shifted $points $k_sw] r0 $residuals {
                lappend column [expr {($r1 - $r0)/$step}]
            }
            lappend jacobian $column
        }

        # damped step: solve (J'J + mu diag) d = -J'r
        set improved 0
        foreach mu {0.0 1e-3 1e-2 1e-1 1.0 10.0} {
            set rows {}
            for {set k 0} {$k < [llength $residuals]} {incr k} {
                set row {}
                foreach column $jacobian {
                    lappend row [lindex $column $k]
                }
                lappend row [expr {-[lindex $residuals $k]}]
                lappend rows $row
            }
            set index 0
            foreach column $jacobian {
                set norm 0.0
                foreach x $column {
                    set norm [expr {$norm + $x*$x}]
                }
                set row [lrepeat [llength $names] 0.0]
                lset row $index [expr {sqrt($mu*$norm + 1e-30)}]
                lappend row 0.0
                lappend rows $row
                incr index
            }
            if {[catch {least_squares $rows} delta]} {
                continue
            }
            set trial {}
            foreach value $values d $delta {
                lappend trial [expr {$value + $d}]
            }
            lassign $trial eta r_ds knee_hi knee_lo k
            if {$eta <= 0 || $eta > 1 || $r_ds <= 0 || $k <= 0} {
                continue
            }
            set trial_cost [stage_cost $names $trial $points $k_sw]
            if {$trial_cost < $cost} {
                set values $trial
                set improved [expr {$cost - $trial_cost > 1e-12*max($cost, 1e-12)}]
                set cost $trial_cost
                break
            }
        }
        if {!$improved} {
            break
        }
    }
    set fit [dict create]
    foreach name $names value $values {
        dict set fit $name $value
    }
    dict set fit rms_db [expr {sqrt($cost/[llength $points]/1.0625)}]
    return $fit
}

proc model_fit::stage_residuals {names values points k_sw} {
    set params [dict create k_sw $k_sw]
    foreach name $names value $values {
        dict set params $name $value
    }
    set residuals {}
    foreach point $points {
        lassign $point range vdd r_stack pout de
        set knee [dict get $params [expr {$range ? "v_knee_hi" : "v_knee_lo"}]]
        lassign [stage $params $vdd $r_stack $knee] p_model de_model
        if {$p_model <= 0 || $de_model <= 0} {
            lappend residuals 100.0 50.0
        } else {
            lappend residuals [expr {10*log10($p_model/$pout)}] [expr {2.5*log10($de_model/$de)}]
        }
    }
    return $residuals
}

proc model_fit::stage_cost {names values points k_sw} {
    set cost 0.0
    foreach r [stage_residuals $names $values $points $k_sw] {
        set cost [expr {$cost + $r*$r}]
    }
    return $cost
}

# DRIVER AND BUFFER CURRENT
# points: list of {range vdd i_chip_a}. The driver and buffer swing the quiet rail, which
# sits v_rail below the supply, so i = c f0 (vdd - v_rail); c_drv_hi and c_drv_lo (F) are
# fitted for each v_rail from 0 to 1 V by 1 mV, and the v_rail with the least squared
# relative error is kept.
proc model_fit::chip {points f0} {
    foreach point $points {
        lassign $point range vdd current
        if {$range ni {0 1} || ![number $current] || $current <= 0} {
            error "chip current fit: point out of range: $point"
        }
    }
    set best {}
    for {set step 0} {$step <= 1000} {incr step} {
        set v_rail [expr {$step*1e-3}]
        set fit [dict create v_rail $v_rail]
        set cost 0.0
        foreach range {1 0} name {c_drv_hi c_drv_lo} {
            set sum_xy 0.0
            set sum_xx 0.0
            foreach point $points {
                lassign $point r vdd current
                if {$r != $range} continue
                set x [expr {$f0*($vdd - $v_rail)/$current}]
                set sum_xy [expr {$sum_xy + $x}]
                set sum_xx [expr {$sum_xx + $x*$x}]
            }
            if {$sum_xx <= 0} {
                error "chip current fit: no point in range $range"
            }
            dict set fit $name [expr {$sum_xy/$sum_xx}]
        }
        foreach point $points {
            lassign $point range vdd current
            set c [dict get $fit [expr {$range ? "c_drv_hi" : "c_drv_lo"}]]
            set cost [expr {$cost + ($c*$f0*($vdd - $v_rail)/$current - 1)**2}]
        }
        if {$best eq "" || $cost < [dict get $best cost]} {
            set best [dict replace $fit cost $cost]
        }
    }
    return [dict remove $best cost]
}

# WORST ERROR
# The error of largest size in a list, sign dropped.
proc model_fit::worst_error {errors} {
    if {[llength $errors] == 0} {
        error "worst error: no errors given"
    }
    set worst 0.0
    foreach error $errors {
        if {![number $error]} {
            error "worst error: '$error' is not a number"
        }
        if {abs($error) > $worst} {
            set worst [expr {abs($error)}]
        }
    }
    return $worst
}

# FIGURES OF A LOG
# Every "name = number" line of an ngspice log, as a dict; a name printed twice keeps the last.
proc model_fit::figures {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z][a-z0-9_]*) = (\S+)\s*$} $line -> name value] && [number $value]} {
            dict set result $name $value
        }
    }
    return $result
}
