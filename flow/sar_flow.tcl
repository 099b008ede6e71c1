#!/usr/bin/env tclsh
# OpenROAD flow of the trim search

set root [file normalize [file join [file dirname [info script]] ..]]
set work [expr {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne "" ? $env(SIGNOFF_DIR) : [file join $root build sar_flow]}]
set work [file normalize $work]
file mkdir $work

proc fail {message} {
    puts stderr "sar_flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} { fail "missing $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} { fail "$name is not set" }
}

# Clear the outputs of an earlier run
foreach folder {objects logs reports results check} {
    file delete -force [file join $work $folder]
}
set results [file join $work results sky130hd iref_sar base]
set reports [file join $work reports sky130hd iref_sar base]
set logs    [file join $work logs sky130hd iref_sar base]
set check   [file join $work check]
file mkdir $check

# Run the flow from RTL to the final layout
# Yosys's abc can hang on a long TMPDIR, so the flow gets /tmp.
set env(TMPDIR) /tmp
set started [clock seconds]
puts "sar_flow: running the flow in $work"
set command [list make -C $work -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work \
    IREF_ROOT=$root NUM_CORES=2]
set flow_log [open [file join $work flow.log] w]
set pipe [open |[concat $command [list 2>@1]] r]
while {[gets $pipe line] >= 0} {
    puts $flow_log $line
    if {[regexp {^Running (\S+), stage (\S+)} $line -> step stage]} {
        puts "sar_flow: $stage"
        flush stdout
    }
}
close $flow_log
if {[catch {close $pipe} message]} {
    fail "the flow failed, see [file join $work flow.log]"
}
puts "sar_flow: flow finished in [expr {[clock seconds] - $started}] s"

# Count the router's violations in its report and its log
set drc_text [read_text [file join $reports 5_route_drc.rpt]]
set route_drc [regexp -all -line {^\s*violation type:} $drc_text]
if {$route_drc == 0 && [string trim $drc_text] ne ""} { fail "unparsed route DRC report" }
set route_log [read_text [file join $logs 5_2_route.log]]
set counts [regexp -all -inline -line {Number of violations = (\d+)\.} $route_log]
if {[llength $counts] == 0} { fail "no violation count in the route log" }
set logged_drc [lindex $counts end]
if {$logged_drc != $route_drc} {
    fail "route log gives $logged_drc violations, its report $route_drc"
}

# Time, check and count on the final layout
puts "sar_flow: checking the final layout"
set env(FLOW_RESULTS) $results
set env(FLOW_CHECK_DIR) $check
set env(FLOW_SDC) [file join $root flow constraint.sdc]
set check_script [file join $root flow final_check.tcl]
if {[catch {exec openroad -no_init -exit $check_script 2>@1} output]} {
    set channel [open [file join $check final_check.log] w]
    puts $channel $output
    close $channel
    fail "final check failed, see [file join $check final_check.log]"
}
set channel [open [file join $check final_check.log] w]
puts $channel $output
close $channel

set figures {}
foreach {match name value} [regexp -all -inline -line {^figure (\w+) (\S+)$} $output] {
    if {![string is double -strict $value]} { fail "unparsed figure $name = $value" }
    dict set figures $name $value
}
foreach name {unconstrained_lines setup_slow hold_slow setup_fast hold_fast leakage_typical_na leakage_hot_na antenna_nets
        final_check_done} {
    if {![dict exists $figures $name]} { fail "final check gave no $name" }
}
if {[dict get $figures unconstrained_lines] != 0} {
    fail "check_setup found unconstrained paths, see [file join $check check_setup.rpt]"
}
foreach name {setup_slow hold_slow setup_fast hold_fast} {
    if {abs([dict get $figures $name]) > 1e6} { fail "$name is unconstrained" }
}
set final_text [read_text [file join $check final_drc.rpt]]
set final_drc [regexp -all -line {^\s*violation type:} $final_text]
if {$final_drc == 0 && [string trim $final_text] ne ""} { fail "unparsed final DRC report" }

# Report the figures
set antenna_nets [dict get $figures antenna_nets]
set violations [expr {max($route_drc, $final_drc) + $antenna_nets}]
set setup [expr {min([dict get $figures setup_slow], [dict get $figures setup_fast])}]
set hold [expr {min([dict get $figures hold_slow], [dict get $figures hold_fast])}]
foreach corner {slow fast} {
    puts [format "sar_flow: %s corner setup slack %.3f ns, hold slack %.3f ns" $corner \
        [dict get $figures setup_$corner] [dict get $figures hold_$corner]]
}
puts "sar_flow: route DRC $route_drc, final DRC $final_drc, antenna nets $antenna_nets"
puts [format "sar_flow: leakage %.3f nA at tt, 25 C, 1.80 V and %.1f nA at ff, 100 C, 1.95 V" \
    [dict get $figures leakage_typical_na] [dict get $figures leakage_hot_na]]
puts "violations = $violations"
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts [format "leakage_typical_na = %.4f" [dict get $figures leakage_typical_na]]
puts [format "leakage_hot_na = %.2f" [dict get $figures leakage_hot_na]]
puts "sar_flow: done in [expr {[clock seconds] - $started}] s"
