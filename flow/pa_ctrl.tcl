#!/usr/bin/env tclsh

# FIGURES FROM THE FLOW'S FILES
proc read_text {path} {
    if {![file isfile $path]} {
        error "missing $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The router's own count at the end of routing, which must agree with its list. The flow
# itself ends normally with violations left, so nothing else stops on them.
proc route_violations {metrics_text report_text} {
    set counts [regexp -all -inline {"detailedroute__route__drc_errors": (\d+)} $metrics_text]
    if {$counts eq ""} {
        error "no violation count in the route metrics"
    }
    set count [lindex $counts end]
    set listed [regexp -all -line {^\s*violation type:} $report_text]
    if {$listed != $count} {
        error "the route metrics count $count violations and the route report lists $listed"
    }
    return $count
}

proc read_figure {text name} {
    set number {-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?}
    if {![regexp -line "^$name = ($number)\$" $text -> value]} {
        error "no $name"
    }
    return $value
}

# Arrivals with and without the derate. The smaller of the late and early shares is the
# derate that every path was given.
proc applied_derate_pct {plain_late late plain_early early} {
    set late_pct [expr {100.0 * ($late / $plain_late - 1.0)}]
    set early_pct [expr {100.0 * (1.0 - $early / $plain_early)}]
    return [expr {min($late_pct, $early_pct)}]
}

# TIMING OF ONE CORNER
# OpenROAD runs this same file once for each corner, with only that corner's Liberty
# loaded. Every cell and net from the clock pin to an output is derated, so the latest
# arrival at the outputs moves by exactly the derate and shows what the timer applied.
proc latest_output_arrival {min_max} {
    set path_end [lindex [find_timing_paths -to [all_outputs] -path_delay $min_max] 0]
    if {$path_end eq ""} {
        error "no timed path to the outputs"
    }
    return [get_property [lindex [get_property $path_end points] end] arrival]
}

proc worst_slack {min_max} {
    set slack [sta::worst_slack -$min_max]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "no constrained $min_max path"
    }
    return $slack
}

proc time_corner {} {
    set results $::env(TIMING_RESULTS)
    read_liberty $::env(TIMING_LIBERTY)
    read_db $results/6_final.odb
    read_sdc $results/6_final.sdc
    read_spef $results/6_final.spef
    set_propagated_clock [all_clocks]

    sta::redirect_string_begin
    check_setup -verbose
    set problems [string trim [sta::redirect_string_end]]
    if {$problems ne ""} {
        error "constraints incomplete:\n$problems"
    }

    set plain_late [latest_output_arrival max]
    set plain_early [latest_output_arrival min]

    set derate [expr {$::env(TIMING_DERATE_PCT) / 100.0}]
    foreach kind {-cell_delay -net_delay} {
        set_timing_derate -late [expr {1.0 + $derate}] $kind
        set_timing_derate -early [expr {1.0 - $derate}] $kind
    }

    set applied [applied_derate_pct $plain_late [latest_output_arrival max] \
        $plain_early [latest_output_arrival min]]
    puts [format "setup_slack = %.4f" [worst_slack max]]
    puts [format "hold_slack = %.4f" [worst_slack min]]
    puts [format "derate_pct = %.2f" $applied]
}

if {[llength [info commands read_db]]} {
    time_corner
    exit
}

# FLOW AND TIMING
proc fail {message} {
    puts stderr "logic_flow: $message"
    exit 1
}

proc run {} {
    global env
    set script [file normalize [info script]]
    set root [file dirname [file dirname $script]]
    set derate_pct 5
    cd $root

    if {![info exists env(FLOW_HOME)]} {
        set env(FLOW_HOME) /opt/orfs/flow
    }
    set platform $env(FLOW_HOME)/platforms/ihp-sg13g2
    if {![file isdirectory $platform]} {
        fail "no ihp-sg13g2 platform under $env(FLOW_HOME)"
    }
    foreach tool {make yosys openroad klayout} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool not found"
        }
    }

    set work [file join $root build flow]
    set results $work/results/ihp-sg13g2/pa_ctrl/base
    file delete -force $work
    file mkdir $work

    # Flow, with none of the flags of a make that called this script
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
        unset -nocomplain env($name)
    }
    set env(TMPDIR) /tmp
    set flow_log $work/flow.log
    if {[catch {
        exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work \
            finish >& $flow_log
    }]} {
        fail "the flow failed, see $flow_log"
    }
    foreach name {6_final.odb 6_final.sdc 6_final.spef 6_final.gds} {
        if {![file exists $results/$name]} {
            fail "the flow left no $name"
        }
    }

    # Route violations
    if {[catch {
        route_violations [read_text $work/logs/ihp-sg13g2/pa_ctrl/base/5_2_route.json] \
            [read_text $work/reports/ihp-sg13g2/pa_ctrl/base/5_route_drc.rpt]
    } count]} {
        fail $count
    }
    set figures [dict create route_violations $count]

    # Slow and fast corners
    set env(TIMING_RESULTS) $results
    set env(TIMING_DERATE_PCT) $derate_pct
    set applied {}
    foreach {corner liberty} [list \
        slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
        fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib] {
        set env(TIMING_LIBERTY) $liberty
        set timing_log $work/timing_$corner.log
        if {[catch {
            exec openroad -exit -no_init -no_splash -threads 1 $script >& $timing_log
        }]} {
            fail "timing at the $corner corner failed, see $timing_log"
        }
        if {[catch {
            set text [read_text $timing_log]
            dict set figures setup_slack_${corner}_ns [read_figure $text setup_slack]
            dict set figures hold_slack_${corner}_ns [read_figure $text hold_slack]
            lappend applied [read_figure $text derate_pct]
        } message]} {
            fail "$message in $timing_log"
        }
    }
    dict set figures derate_pct [tcl::mathfunc::min {*}$applied]

    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    run
}
