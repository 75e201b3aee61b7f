#!/usr/bin/env tclsh
# Usage: tclsh benches/tb_model.tcl [--step]
source [file join [file dirname [info script]] model_fit.tcl]
source [file join [file dirname [info script]] model_runs.tcl]

# SETTINGS OF THE RUN
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        runs::fail "$name is not set"
    }
}
set dir $env(SIGNOFF_DIR)
set corner_temp $env(SIGNOFF_TEMP)
set corner_vdd $env(SIGNOFF_VDD)
set step_only [expr {"--step" in $argv}]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

# The fit takes the two ends of the supply range at the corner's temperature, and the
# comparison is made at 1.2 V, where the fit runs the switch alone but never the whole
# amplifier. The stage's feed levels run at the top supply. Three quarters and a quarter of
# it join the fit, and the half is held out for the check at mid-ramp.
set fit_supplies {1.08 1.32}
set check_supply 1.2
set level_supply 1.32
set fit_levels {feed75 feed25}
set check_level feed50
set block_supplies {1.08 1.2 1.32}
set block_temps {-40 27 85}
set k_sw 1.365
set f0 433.92e6

runs::setup $dir $pdk
runs::skip_cells $env(SIGNOFF_NETLIST)

proc kit_front {temp vdd} {
    global env pdk
    return [list ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" \
        ".include $pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" \
        ".temp $temp" ".param vdd=$vdd"]
}

# WHOLE AMPLIFIER
# The long runs go first, and the switch's short runs fill in beside them.
set names {}
set amplifier {}
if {!$step_only} {
    lappend names [runs::write_deck levels model_levels.sp {} [kit_front $corner_temp $level_supply]]
    foreach vdd [concat $fit_supplies $check_supply] {
        foreach range {1 0} {
            set name amplifier_[string map {. p} $vdd]V_$range
            lappend names [runs::write_deck $name model_point.sp [list ".param range=$range"] \
                [kit_front $corner_temp $vdd]]
            lappend amplifier [list $name $vdd $range]
        }
    }
}
# SWITCH ON-RESISTANCE
# The switch alone, as in tb_switch, at every supply and temperature.
foreach temp $block_temps {
    foreach vdd $block_supplies {
        set tag [string map {- m . p} "${vdd}V_${temp}C"]
        lappend names [runs::write_deck switch_$tag tb_switch.sp {} [kit_front $temp $vdd]]
    }
}

runs::run_decks $names

# FIT OF THE STACK
set points_hi {}
set points_lo {}
foreach temp $block_temps {
    foreach vdd $block_supplies {
        set tag [string map {- m . p} "${vdd}V_${temp}C"]
        lappend points_hi [list $vdd $temp [runs::figure switch_$tag ron_hi_ohm]]
        lappend points_lo [list $vdd $temp [runs::figure switch_$tag ron_lo_ohm]]
    }
}
set stack_hi [model_fit::stack $points_hi]
set stack_lo [model_fit::stack $points_lo]
set params [dict create \
    r_on_hi [dict get $stack_hi r0] kv_on_hi [dict get $stack_hi kv] tc_on_hi [dict get $stack_hi tc] \
    r_on_lo [dict get $stack_lo r0] kv_on_lo [dict get $stack_lo kv] tc_on_lo [dict get $stack_lo tc]]

# FIT OF THE STAGE AND THE DRIVER
# With --step, the stage keeps the model file's defaults and only the stack is fitted.
if {!$step_only} {
    # The stage runs from the feed at the foot of L_feed, and its stack from the chip supply.
    set stage_points {}
    set chip_points {}
    foreach run $amplifier {
        lassign $run name vdd range
        if {$vdd == $check_supply} {
            continue
        }
        set r_stack [model_fit::stack_ohm [expr {$range ? $stack_hi : $stack_lo}] $vdd $corner_temp]
        set pout [expr {1e-3*10**([runs::figure $name pout_dbm]/10.0)}]
        lappend stage_points [list $range [runs::figure $name feed_v] $r_stack $pout \
            [expr {[runs::figure $name de_pct]/100.0}]]
        lappend chip_points [list $range $vdd [expr {1e-3*[runs::figure $name i_chip_ma]}]]
    }
    set r_stack [model_fit::stack_ohm $stack_hi $level_supply $corner_temp]
    foreach level $fit_levels {
        set pout [expr {1e-3*10**([runs::figure levels ${level}_pout_dbm]/10.0)}]
        lappend stage_points [list 1 [runs::figure levels ${level}_feed_v] $r_stack $pout \
            [expr {[runs::figure levels ${level}_de_pct]/100.0}]]
    }
    if {[catch {model_fit::stage_fit $stage_points $k_sw} stage]} {
        runs::fail $stage
    }
    set chip [model_fit::chip $chip_points $f0]
    foreach name {eta_net r_ds v_knee_hi v_knee_lo k_sw} {
        dict set params $name [dict get $stage $name]
    }
    foreach name {c_drv_hi c_drv_lo v_rail} {
        dict set params $name [dict get $chip $name]
    }
}

# MODEL IN NGSPICE
set card ".model abitx abitx_model"
dict for {name value} $params {
    append card " $name=[format %.6g $value]"
}
# The model's stage takes the feed that the transistors had at the foot of L_feed.
set names {}
foreach range {1 0} {
    set settings [list ".param range=$range" $card]
    if {$step_only} {
        set model_supply $corner_vdd
    } else {
        set model_supply $check_supply
        set feed [runs::figure amplifier_[string map {. p} $check_supply]V_$range feed_v]
        lappend settings ".param v_feed=$feed"
    }
    lappend names [runs::write_deck model_$range model_check.sp $settings \
        [list ".temp $corner_temp" ".param vdd=$model_supply"]]
}
if {!$step_only} {
    set feed [runs::figure levels ${check_level}_feed_v]
    lappend names [runs::write_deck model_ramp model_check.sp [list ".param range=1" $card \
        ".param v_feed=$feed"] [list ".temp $corner_temp" ".param vdd=$level_supply"]]
}
runs::run_decks $names

# FIGURES
dict for {name value} $params {
    puts "fit_$name = [format %.6g $value]"
}
puts "fit_stack_hi_worst_pct = [format %.3f [dict get $stack_hi worst_pct]]"
puts "fit_stack_lo_worst_pct = [format %.3f [dict get $stack_lo worst_pct]]"
set model_hi [runs::figure model_1 pout_dbm]
set model_lo [runs::figure model_0 pout_dbm]
puts "model_step_db = [format %.4f [expr {$model_hi - $model_lo}]]"
if {!$step_only} {
    puts "fit_rms_db = [format %.4f [dict get $stage rms_db]]"
    set errors {}
    foreach range {1 0} side {hi lo} {
        set transistor [runs::figure amplifier_[string map {. p} $check_supply]V_$range pout_dbm]
        set model [runs::figure model_$range pout_dbm]
        set error [expr {$model - $transistor}]
        puts "pout_${side}_transistor_dbm = [format %.4f $transistor]"
        puts "pout_${side}_model_dbm = [format %.4f $model]"
        puts "pout_error_${side}_db = [format %.4f $error]"
        set de_transistor [runs::figure amplifier_[string map {. p} $check_supply]V_$range de_pct]
        set de_model [runs::figure model_$range de_pct]
        puts "de_${side}_transistor_pct = [format %.3f $de_transistor]"
        puts "de_${side}_model_pct = [format %.3f $de_model]"
        lappend errors $error
    }
    puts "pout_error_db = [format %.4f [model_fit::worst_error $errors]]"

    # MID-RAMP AND THE LEVELS' STRESS
    set transistor [runs::figure levels ${check_level}_pout_dbm]
    set model [runs::figure model_ramp pout_dbm]
    set error [expr {$model - $transistor}]
    puts "ramp_feed_v = [format %.4f [runs::figure levels ${check_level}_feed_v]]"
    puts "ramp_pout_transistor_dbm = [format %.4f $transistor]"
    puts "ramp_pout_model_dbm = [format %.4f $model]"
    puts "ramp_pout_error_db = [format %.4f $error]"
    puts "ramp_pout_abs_error_db = [format %.4f [model_fit::worst_error [list $error]]]"
    foreach level {feed75 feed50 feed25 feed0} {
        foreach figure {pout_dbm feed_v i_feed_ma} {
            puts "levels_${level}_$figure = [runs::figure levels ${level}_$figure]"
        }
    }
    set full [runs::figure amplifier_[string map {. p} $level_supply]V_1 pout_dbm]
    puts "feedthrough_dbc = [format %.3f [expr {[runs::figure levels feed0_pout_dbm] - $full}]]"
    foreach figure {vds_lv_max_v vds_hv_max_v vdg_hv_max_v} {
        puts "ramp_$figure = [runs::figure levels $figure]"
    }

    # fitted card for the records
    set channel [open [file join $dir model_card.sp] w]
    puts $channel $card
    close $channel
}
