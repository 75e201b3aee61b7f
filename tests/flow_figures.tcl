set root [file dirname [file dirname [file normalize [info script]]]]
source $root/flow/pa_ctrl.tcl
set cases $root/tests/cases/flow
set failures 0

proc expect {label expected script} {
    global failures
    if {[catch {uplevel 1 $script} result]} {
        set result "error: $result"
    }
    if {$expected eq "error"} {
        set passed [string match "error: *" $result]
    } else {
        set passed [expr {[string is double -strict $result] && abs($result - $expected) < 1e-9}]
    }
    if {!$passed} {
        puts "FAIL $label: expected $expected, got $result"
        incr failures
    }
}

proc case {name} {
    global cases
    return [read_text $cases/$name]
}

# ROUTE VIOLATIONS
expect "clean route after a dirty first pass" 0 {
    route_violations [case route_clean.json] [case route_clean.rpt]
}
expect "last of repeated counts" 3 {
    route_violations [case route_three.json] [case route_three.rpt]
}
expect "list shorter than the count" error {
    route_violations [case route_three.json] [case route_two.rpt]
}
expect "list longer than the count" error {
    route_violations [case route_clean.json] [case route_three.rpt]
}
expect "garbled count" error {
    route_violations [case route_garbled.json] [case route_clean.rpt]
}
expect "missing report" error {
    route_violations [case route_clean.json] [case route_missing.rpt]
}

# TIMING LOG
expect "hold slack" 0.2969 {read_figure [case timing_slow.txt] hold_slack}
expect "setup slack" 14.4626 {read_figure [case timing_slow.txt] setup_slack}
expect "unreadable hold slack" error {read_figure [case timing_no_hold.txt] hold_slack}
expect "absent figure" error {read_figure [case timing_slow.txt] setup_slack_ns}

# DERATE
expect "five percent both ways" 5.0 {applied_derate_pct 0.6683 0.701715 0.2812 0.26714}
expect "ten percent both ways" 10.0 {applied_derate_pct 2.0 2.2 2.0 1.8}
expect "smaller early share" 3.0 {applied_derate_pct 1.0 1.05 1.0 0.97}
expect "smaller late share" 3.0 {applied_derate_pct 1.0 1.03 1.0 0.95}
expect "no derate" 0.0 {applied_derate_pct 1.0 1.0 1.0 1.0}

if {$failures} {
    puts "flow figures: $failures failed"
    exit 1
}
puts "flow figures: all passed"
