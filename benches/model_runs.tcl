namespace eval runs {
    variable root [pwd]
    variable dir ""
    variable jobs 2
    variable netlist_cells {}
    variable failed {}
    variable running
    variable finished {}
}

proc runs::fail {message} {
    puts "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

# SPICE START-UP
# The kit's device models and the amplifier's model, compiled into the run folder.
proc runs::setup {run_dir pdk} {
    variable root
    variable dir [file normalize $run_dir]
    file mkdir $dir
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ng_nomodcheck"
    foreach osdi {psp103 psp103_nqs r3_cmc mosvar} {
        puts $channel "osdi $pdk/ihp-sg13g2/libs.tech/ngspice/osdi/$osdi.osdi"
    }
    puts $channel "osdi [file join $dir abitx.osdi]"
    close $channel
    if {[catch {exec openvaf [file join $root model abitx.va] -o [file join $dir abitx.osdi] 2>@1} message]} {
        fail "openvaf failed: $message"
    }
}

# DECKS
# A deck of benches/ without its title line, its includes and $ROOT made absolute, the settings
# in overrides appended after its own .param lines, and the model or the kit's netlists in front.
# Blocks that signoff's netlist holds (the drawn core as extracted) are not included again.
proc runs::skip_cells {netlist} {
    variable netlist_cells
    set channel [open $netlist]
    set cells [regexp -all -inline -line {^\.subckt\s+(\S+)} [read $channel]]
    close $channel
    foreach {match cell} $cells {
        lappend netlist_cells [string tolower $cell]
    }
}

proc runs::write_deck {name source overrides front} {
    variable root
    variable dir
    variable netlist_cells
    set channel [open [file join $root benches $source]]
    set lines [split [read $channel] \n]
    close $channel
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^(\s*)\.include (circuits|benches)/(\S+)} $line -> indent folder file]} {
            if {$folder eq "circuits" && [file rootname $file] in $netlist_cells} {
                continue
            }
            set line "$indent.include [file join $root $folder $file]"
        }
        if {[string trim $line] eq ".end"} {
            continue
        }
        lappend body [string map [list {$ROOT} $root] $line]
    }
    set channel [open [file join $dir $name.sp] w]
    puts $channel $name
    foreach line $front {
        puts $channel $line
    }
    puts $channel [join $body \n]
    foreach line $overrides {
        puts $channel $line
    }
    puts $channel ".end"
    close $channel
    return $name
}

# RUNS
# Two ngspice runs at a time, each on one thread, from the run folder. signoff gives the
# command one slot, but its six whole-amplifier runs one after another made it the longest
# job of the sign-off (about 13 minutes), so each corner's fit takes one core more while it
# runs. A run that exits non-zero, or a figure that a log lacks, ends the script with exit 1.
proc runs::run_decks {names} {
    variable dir
    variable jobs
    variable running
    variable finished
    variable failed
    set queue $names
    array unset running
    set finished {}
    while {[llength $queue] || [array size running]} {
        while {[llength $queue] && [array size running] < $jobs} {
            set name [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set pipe [open "|sh -c {cd '$dir' && exec ngspice -b $name.sp > $name.log 2>&1}" r]
            fconfigure $pipe -blocking 0
            set running($pipe) $name
            fileevent $pipe readable [list runs::run_done $pipe]
        }
        vwait runs::finished
    }
    if {[llength $failed]} {
        fail "simulation failed: [join $failed {; }]"
    }
}

proc runs::run_done {pipe} {
    variable running
    variable finished
    variable failed
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set name $running($pipe)
    unset running($pipe)
    if {[catch {close $pipe} message]} {
        lappend failed "$name: $message"
    }
    lappend finished $name
}

proc runs::figure {name key} {
    variable dir
    set figures [model_fit::figures [file join $dir $name.log]]
    if {![dict exists $figures $key]} {
        fail "$name printed no $key (see [file join $dir $name.log])"
    }
    return [dict get $figures $key]
}
