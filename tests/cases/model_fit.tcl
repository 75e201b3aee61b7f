#!/usr/bin/env tclsh
# Known answers for the model's fit, printed as figures for the rows of signoff/abitx.toml.
source [file join [file dirname [info script]] .. .. benches model_fit.tcl]

# STACK
# Linear in supply and temperature, so the fit must return the coefficients exactly.
set r0 3.5
set kv -0.5
set tc 3e-3
set points {}
foreach vdd {1.08 1.2 1.32} {
    foreach temp {-40 27 85} {
        set ohm [expr {$r0*(1 + $kv*($vdd - 1.2) + $tc*($temp - 27))}]
        lappend points [list $vdd $temp $ohm]
    }
}
set stack [model_fit::stack $points]
puts "case_stack_r0_ohm = [format %.6f [dict get $stack r0]]"
puts "case_stack_kv_per_v = [format %.6f [dict get $stack kv]]"
puts "case_stack_tc_ppm_per_k = [format %.3f [expr {1e6*[dict get $stack tc]}]]"

# STAGE
# Four points made by the model's own equations; the fit starts from k_sw = 1.365.
set truth [dict create eta_net 0.9 r_ds 40.0 v_knee_hi 0.13 v_knee_lo 0.05 k_sw 2.8]
set points {}
foreach range {1 0} r_stack {3.5 37.0} knee {0.13 0.05} {
    foreach vdd {1.08 1.32} {
        set ohm [expr {$r_stack*(1 - 0.4*($vdd - 1.2))}]
        lassign [model_fit::stage $truth $vdd $ohm $knee] pout de
        lappend points [list $range $vdd $ohm $pout $de]
    }
}
set stage [model_fit::stage_fit $points 1.365]
puts "case_stage_eta_net = [format %.5f [dict get $stage eta_net]]"
puts "case_stage_r_ds_ohm = [format %.4f [dict get $stage r_ds]]"
puts "case_stage_knee_hi_v = [format %.5f [dict get $stage v_knee_hi]]"
puts "case_stage_knee_lo_v = [format %.5f [dict get $stage v_knee_lo]]"
puts "case_stage_k_sw = [format %.4f [dict get $stage k_sw]]"
puts "case_stage_rms_mdb = [format %.4f [expr {1e3*[dict get $stage rms_db]}]]"

# DRIVER CURRENT
set points {}
foreach range {1 0} c {8e-12 5e-12} {
    foreach vdd {1.08 1.32} {
        lappend points [list $range $vdd [expr {$c*433.92e6*($vdd - 0.6)}]]
    }
}
set chip [model_fit::chip $points 433.92e6]
puts "case_chip_rail_v = [format %.4f [dict get $chip v_rail]]"
puts "case_chip_c_hi_pf = [format %.4f [expr {1e12*[dict get $chip c_drv_hi]}]]"
puts "case_chip_c_lo_pf = [format %.4f [expr {1e12*[dict get $chip c_drv_lo]}]]"

# WORST OF BOTH RANGES
# The larger error by size, with the signs and the order both ways round.
puts "case_worst_first_db = [model_fit::worst_error {-0.3 0.2}]"
puts "case_worst_second_db = [model_fit::worst_error {0.2 -0.3}]"

# GARBLED INPUTS
# Each must be refused with an error, and the count of refusals is the figure.
set garbled {
    {model_fit::stack {{1.08 27 3.5} {1.2 27 nan} {1.32 27 3.2}}}
    {model_fit::stack {{1.08 27 3.5} {1.2 27 3.3}}}
    {model_fit::stage_fit {{1 1.08 3.5 0.007 0.6} {1 1.32 3.5 -0.01 0.6} {0 1.08 37 0.001 0.3} {0 1.32 37 0.0015 0.3}} 1.365}
    {model_fit::stage_fit {{1 1.08 3.5 0.007 0.6} {1 1.32 3.5 0.01 0.6} {0 1.08 37 0.001 0.3}} 1.365}
    {model_fit::chip {{1 1.08 2e-3} {1 1.32 x} {0 1.08 1e-3}} 433.92e6}
    {model_fit::worst_error {0.1 -inf}}
    {model_fit::worst_error {}}
}
set refused 0
foreach case $garbled {
    if {[catch $case]} {
        incr refused
    }
}
puts "case_garbled_refused = $refused"
puts "case_garbled_count = [llength $garbled]"

# A LOG WITH A GARBLED FIGURE
# figures drops a value that is no plain number, so the caller finds the figure missing.
set log [file join [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "/tmp"}] model_fit_case.log]
set channel [open $log w]
puts $channel "pout_dbm = 9.7x\nde_pct = 61.5\nstep_db = -nan"
close $channel
set figures [model_fit::figures $log]
puts "case_log_figures_read = [dict size $figures]"
