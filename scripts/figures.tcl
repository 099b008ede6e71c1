#!/usr/bin/env tclsh
# Bench figures from the tables that the decks write

source [file join [file dirname [info script]] measure.tcl]

set target_current 1.0e-6
set bench [lindex $argv 0]
if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "figures: SIGNOFF_DIR is not set"
    exit 2
}
set folder $env(SIGNOFF_DIR)

proc print_figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Power-up calibration
proc cal_figures {folder} {
    global target_current
    set table [measure::read_table [file join $folder cal.dat]]
    set times [measure::column $table time]
    set source [measure::column $table v(supply_source)]
    set supply [measure::column $table v(vdd)]
    set done [measure::column $table v(done)]
    set railed [measure::column $table v(railed)]
    set output [measure::column $table i(viout)]
    set supply_current [measure::column $table i(vidd)]
    set final_supply [lindex $supply end]
    set end_time [lindex $times end]

    # Find the supply crossing, at the source because the 1.6 V corner ends there
    set crossing [measure::first_crossing $times $source 1.6 rise]
    set done_time [measure::first_crossing $times $done [expr {$final_supply / 2}] rise $crossing]
    puts "figures: supply crosses 1.6 V at [format %.2f [expr {$crossing * 1e6}]] us, done at [format %.2f [expr {$done_time * 1e6}]] us"

    # Take the untrimmed current just before the first decision
    set codes [measure::codes $table [expr {$final_supply / 2}]]
    set first_decision [measure::first_change $times $codes 32 $crossing]
    set untrimmed [measure::value_at $times [measure::column $table i(vrcal)] [expr {$first_decision - 0.2e-6}]]

    # Take the trimmed output at the end of the run, and its error when done rises
    set final_output [lindex $output end]
    set last_out [measure::last_outside $times $output $final_output 0.02]
    set settled [expr {$last_out eq "" ? $done_time : max($done_time, $last_out)}]
    set done_error [measure::error_at_pct $times $output $done_time]

    # Read the railed flag half a clock period after done, since both rise on one edge
    set flag_time [expr {$done_time + 4e-6}]
    if {$flag_time >= $end_time} {
        error "figures: the run ends before the railed flag can be read"
    }
    set railed_level [measure::value_at $times $railed $flag_time]
    set railed_flag [expr {$railed_level > $final_supply / 2 ? 1 : 0}]

    # Average the supply current less the output after done
    set start [expr {$done_time + 10e-6}]
    if {$start >= $end_time} {
        error "figures: the run ends too soon after done"
    }
    set net [lmap total $supply_current load $output {expr {$total - $load}}]
    set idd [measure::mean_between $times $net $start $end_time]

    # Take the largest reverse current in IOUT after the crossing, which the steering edge drives
    set reverse 0.0
    foreach time $times current $output {
        if {$time > $crossing} {set reverse [expr {max($reverse, -$current)}]}
    }

    print_figure iout_ua [expr {$final_output * 1e6}]
    print_figure iout_error_pct [expr {($final_output - $target_current) / $target_current * 100}]
    print_figure untrimmed_error_pct [expr {($untrimmed - $target_current) / $target_current * 100}]
    print_figure settle_us [expr {($settled - $crossing) * 1e6}]
    print_figure done_error_pct $done_error
    print_figure idd_ua [expr {$idd * 1e6}]
    print_figure code [lindex $codes end]
    print_figure railed $railed_flag
    print_figure viout_v [lindex [measure::column $table v(iout)] end]
    print_figure reverse_spike_ua [expr {$reverse * 1e6}]
}

# Standby and wake after the power-up calibration
proc wake_figures {folder} {
    set table [measure::read_table [file join $folder wake.dat]]
    set times [measure::column $table time]
    set supply [measure::column $table v(vdd)]
    set enable [measure::column $table v(en_pin)]
    set done [measure::column $table v(done)]
    set output [measure::column $table i(viout)]
    set supply_current [measure::column $table i(vidd)]
    set level [expr {[lindex $supply end] / 2}]
    set end_time [lindex $times end]

    # Find the calibration's DONE, the fall and rise of EN, and DONE after the wake
    set first_done [measure::first_crossing $times $done $level rise]
    set sleep [measure::first_crossing $times $enable $level fall $first_done]
    set wake [measure::first_crossing $times $enable $level rise $sleep]
    set wake_done [measure::first_crossing $times $done $level rise $wake]
    puts "figures: done at [format %.2f [expr {$first_done * 1e6}]] us, EN falls at [format %.2f [expr {$sleep * 1e6}]] us,\
          rises at [format %.2f [expr {$wake * 1e6}]] us, done again at [format %.2f [expr {$wake_done * 1e6}]] us"

    # Look at the standby from three clock periods after EN falls, when the line has switched
    set standby_start [expr {$sleep + 24e-6}]
    set standby_stop $wake
    if {$standby_stop - $standby_start < 10e-6} {
        error "figures: the standby is too short to read"
    }
    set done_high 0
    foreach time $times value $done {
        if {$time >= $standby_start && $time <= $standby_stop && $value > $level} {set done_high 1}
    }
    set window_start [expr {$standby_stop - 10e-6}]
    set standby_output [measure::mean_between $times [lmap value $output {expr {abs($value)}}] $window_start $standby_stop]
    set standby_supply [measure::mean_between $times $supply_current $window_start $standby_stop]

    # Compare the word and the output before the standby with those after the wake
    set codes [measure::codes $table $level]
    set code_before [lindex $codes [lsearch -bisect -real $times $sleep]]
    set code_after [lindex $codes end]
    set before [measure::mean_between $times $output [expr {$sleep - 10e-6}] $sleep]
    if {$end_time - $wake_done < 40e-6} {
        error "figures: the run ends too soon after the wake"
    }
    set after [measure::mean_between $times $output [expr {$end_time - 10e-6}] $end_time]
    set at_done [measure::value_at $times $output $wake_done]

    print_figure wake_us [expr {($wake_done - $wake) * 1e6}]
    print_figure wake_error_pct [expr {($at_done - $after) / $after * 100}]
    print_figure wake_repeat_pct [expr {($after - $before) / $before * 100}]
    print_figure standby_done $done_high
    print_figure standby_iout_na [expr {$standby_output * 1e9}]
    print_figure standby_supply_na [expr {$standby_supply * 1e9}]
    print_figure word_held [expr {$code_before == $code_after ? 1 : 0}]
    print_figure code $code_after
}

# Read a sweep with the word frozen and its value at the trim point
proc frozen_sweep {folder file column point} {
    set table [measure::read_table [file join $folder $file]]
    set sweep [measure::column $table $column]
    set output [measure::column $table iout]
    return [list $sweep $output [measure::value_at $sweep $output $point]]
}

# Drift with the word frozen at 27 C
proc drift_figures {folder} {
    lassign [frozen_sweep $folder drift.dat temp 27] temperatures output reference
    print_figure drift_ppm [measure::box_drift_ppm $temperatures $output $reference]
    print_figure iout27_ua [expr {$reference * 1e6}]
}

# Line regulation with the word frozen at 1.8 V
proc line_figures {folder} {
    lassign [frozen_sweep $folder line.dat vdd 1.8] supplies output reference
    print_figure line_pct_per_v [measure::line_pct_per_volt $supplies $output $reference]
}

# Every trim code at DC
proc trim_figures {folder} {
    global target_current
    set table [measure::read_table [file join $folder trim.dat]]
    set codes [measure::column $table code]
    set output [measure::column $table iout]
    lassign [measure::trim_steps_pct $codes $output $target_current] largest smallest
    set ordered [measure::by_code $codes $output]
    print_figure max_step_pct $largest
    print_figure min_step_pct $smallest
    print_figure range_margin_pct [measure::range_margin_pct $ordered $target_current]
    print_figure code0_ua [expr {[lindex $ordered 0] * 1e6}]
    print_figure code32_ua [expr {[lindex $ordered 32] * 1e6}]
    print_figure code63_ua [expr {[lindex $ordered end] * 1e6}]
}

if {$bench ni {cal wake drift line trim}} {
    puts stderr "figures: unknown bench '$bench'"
    exit 2
}
if {[catch {${bench}_figures $folder} message]} {
    puts stderr "figures: $message"
    exit 1
}
