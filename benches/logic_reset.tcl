if {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder build/logic_reset
}
file mkdir $folder
set program [file join $folder logic_reset.vvp]

# COMPILE
if {[catch {exec iverilog -g2012 -o $program benches/logic_reset.sv rtl/pa_ctrl.sv 2>@1} output]} {
    puts $output
    puts "iverilog could not compile the reset test"
    exit 1
}

# RUN
if {[catch {exec vvp -n $program 2>@1} output]} {
    puts $output
    puts "vvp stopped before the end of the reset test"
    exit 1
}
puts $output

# Only a run that reached its summary gives a figure.
if {[llength [regexp -all -line -inline {^unknown_outputs = \d+$} $output]] != 1} {
    puts "the reset test printed no single count of unknown outputs"
    exit 1
}
