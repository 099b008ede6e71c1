#!/usr/bin/env tclsh
# Self-checking bench of the trim search around the model

set root [file normalize [file join [file dirname [info script]] ..]]
set work [expr {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne "" ? $env(SIGNOFF_DIR) : [file join $root build sar_bench]}]
file mkdir $work
set image [file join $work iref_sar_bench.vvp]

# Compile the logic, the model and the bench
puts "sar_bench: compiling"
if {[catch {exec iverilog -g2012 -o $image \
        [file join $root rtl iref_sar.sv] \
        [file join $root model iref_model.sv] \
        [file join $root model iref_sar_bench.sv] 2>@1} message]} {
    puts stderr "sar_bench: iverilog failed: $message"
    exit 1
}

# Run it and pass on its figures and misses
puts "sar_bench: running"
if {[catch {exec vvp -n $image 2>@1} output]} {
    puts stderr "sar_bench: vvp failed: $output"
    exit 1
}
puts $output
foreach figure {cases failures} {
    if {![regexp -line "^$figure = \\d+\$" $output]} {
        puts stderr "sar_bench: no $figure figure"
        exit 1
    }
}
