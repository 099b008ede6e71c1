#!/usr/bin/env tclsh
# Icarus reset test of the trim search

set root [file normalize [file join [file dirname [info script]] ..]]
set work [expr {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne "" ? $env(SIGNOFF_DIR) : [file join $root build sar_reset]}]
file mkdir $work
set image [file join $work iref_sar_reset.vvp]

# Compile the logic and its reset bench
puts "sar_reset: compiling"
if {[catch {exec iverilog -g2012 -o $image \
        [file join $root rtl iref_sar.sv] \
        [file join $root tests rtl iref_sar_reset_tb.sv] 2>@1} message]} {
    puts stderr "sar_reset: iverilog failed: $message"
    exit 1
}

# Run it and pass on its figures
puts "sar_reset: running"
if {[catch {exec vvp -n $image 2>@1} output]} {
    puts stderr "sar_reset: vvp failed: $output"
    exit 1
}
puts $output
foreach figure {unknown_outputs wrong_reset_values railed_errors} {
    if {![regexp -line "^$figure = \\d+\$" $output]} {
        puts stderr "sar_reset: no $figure figure"
        exit 1
    }
}
