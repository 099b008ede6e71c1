#!/usr/bin/env tclsh
# Tests of the bench measurement procedures

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
set cases [file join $root tests cases]
set scratch [file join [tcltest::temporaryDirectory] iref_measure_tests]
file delete -force $scratch
file mkdir $scratch

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc run_figures {bench folder} {
    global root
    set env_dir $::env(SIGNOFF_DIR)
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $root scripts figures.tcl] $bench 2>@1} output]
    set ::env(SIGNOFF_DIR) $env_dir
    return [list $status $output]
}
set ::env(SIGNOFF_DIR) ""

# Table reading
test read-table-good {columns by header name} -body {
    write_file $scratch/good.dat " time v(a)\n 0 1\n 1e-6 2.5\n"
    dict get [measure::read_table $scratch/good.dat] v(a)
} -result {1 2.5}

test read-table-missing {a missing file fails} -body {
    measure::read_table $scratch/absent.dat
} -returnCodes error -match glob -result {*cannot read*}

test read-table-garbled {a field that is no number fails} -body {
    measure::read_table $cases/garbled_drift.dat
} -returnCodes error -match glob -result {*not a number*}

test read-table-short-row {a short row fails} -body {
    measure::read_table $cases/short_row_trim.dat
} -returnCodes error -match glob -result {*fields, expected 2*}

test read-table-no-header {numbers in the first line fail} -body {
    write_file $scratch/noheader.dat "0 1\n1 2\n"
    measure::read_table $scratch/noheader.dat
} -returnCodes error -match glob -result {*no header*}

test read-table-empty {a header alone fails} -body {
    write_file $scratch/empty.dat "time v(a)\n"
    measure::read_table $scratch/empty.dat
} -returnCodes error -match glob -result {*no data rows*}

# Crossings and settling
set ramp_times {0 1 2 3 4}
set ramp_up {0 0.4 0.8 1.2 1.6}
set ramp_down {1.6 1.2 0.8 0.4 0}

test crossing-rise {a rising ramp crosses at the interpolated time} -body {
    near [measure::first_crossing $ramp_times $ramp_up 1.0 rise] 2.5 1e-12
} -result 1

test crossing-fall {a falling ramp crosses at the interpolated time} -body {
    near [measure::first_crossing $ramp_times $ramp_down 1.0 fall] 1.5 1e-12
} -result 1

test crossing-wrong-edge {a rising edge is not found on a falling ramp} -body {
    measure::first_crossing $ramp_times $ramp_down 1.0 rise
} -returnCodes error -match glob -result {*no rise*}

test crossing-after {only crossings after the given time count} -body {
    measure::first_crossing {0 1 2 3 4 5} {0 2 0 0 2 2} 1.0 rise 2
} -result 3.5

test last-outside {the last sample outside a 2% band} -body {
    measure::last_outside {0 1 2 3 4} {0 0.5 1.05 0.99 1.0} 1.0 0.02
} -result 2

test last-outside-never {a waveform inside the band gives no time} -body {
    measure::last_outside {0 1 2} {1.0 1.01 1.0} 1.0 0.02
} -result {}

test error-at-ramp {a ramp 5.5% short of its final value at the given time} -body {
    near [measure::error_at_pct {0 1 2 3} {0.9e-6 0.95e-6 1.0e-6 1.0e-6} 0.9] -5.5 1e-9
} -result 1

test error-at-zero-final {a final value of zero fails} -body {
    measure::error_at_pct {0 1 2} {1e-6 0.5e-6 0} 1
} -returnCodes error -match glob -result {*final value is zero*}

test mean-ramp {the mean of a ramp over a window} -body {
    near [measure::mean_between $ramp_times $ramp_up 1 3] 0.8 1e-12
} -result 1

test mean-outside {a window past the waveform fails} -body {
    measure::mean_between $ramp_times $ramp_up 1 9
} -returnCodes error -match glob -result {*outside*}

# Drift and line regulation
test drift-known {1.45% over 145 C is 100 ppm/C} -body {
    near [measure::box_drift_ppm {-40 27 105} {1.0e-6 1.00725e-6 1.0145e-6} 1.0e-6] 100.0 1e-6
} -result 1

test drift-both-orders {the box ignores the order of the points} -body {
    set forward [measure::box_drift_ppm {-40 27 105} {1.02e-6 1.0e-6 0.99e-6} 1.0e-6]
    set backward [measure::box_drift_ppm {105 27 -40} {0.99e-6 1.0e-6 1.02e-6} 1.0e-6]
    list [near $forward 206.8966 1e-3] [near $backward $forward 1e-9]
} -result {1 1}

test drift-one-point {one point fails} -body {
    measure::box_drift_ppm {27} {1e-6} 1e-6
} -returnCodes error -match glob -result {*two or more*}

test line-known {0.4% over 0.4 V is 1 %/V} -body {
    near [measure::line_pct_per_volt {1.6 1.8 2.0} {0.998e-6 1.0e-6 1.002e-6} 1.0e-6] 1.0 1e-9
} -result 1

# Trim steps and range
test steps-unequal-forward {largest and smallest step, codes ascending} -body {
    lassign [measure::trim_steps_pct {0 1 2 3} {0.90e-6 0.905e-6 0.913e-6 0.914e-6} 1e-6] largest smallest
    list [near $largest 0.8 1e-9] [near $smallest 0.1 1e-9]
} -result {1 1}

test steps-unequal-backward {the same steps with codes descending} -body {
    lassign [measure::trim_steps_pct {3 2 1 0} {0.914e-6 0.913e-6 0.905e-6 0.90e-6} 1e-6] largest smallest
    list [near $largest 0.8 1e-9] [near $smallest 0.1 1e-9]
} -result {1 1}

test steps-not-monotonic {a falling step shows as a negative smallest step} -body {
    lassign [measure::trim_steps_pct {0 1 2} {1.0e-6 0.99e-6 1.01e-6} 1e-6] largest smallest
    list [near $largest 2.0 1e-9] [near $smallest -1.0 1e-9]
} -result {1 1}

test steps-gap {a missing code fails} -body {
    measure::trim_steps_pct {0 1 3} {1e-6 1.01e-6 1.02e-6} 1e-6
} -returnCodes error -match glob -result {*not consecutive*}

test range-margin-low-side {the nearer edge sets the margin} -body {
    near [measure::range_margin_pct {0.95e-6 1.3e-6} 1e-6] 5.0 1e-9
} -result 1

test range-margin-high-side {the same with the near edge above} -body {
    near [measure::range_margin_pct {1.04e-6 0.7e-6} 1e-6] 4.0 1e-9
} -result 1

test range-margin-outside {a target outside the range gives a negative margin} -body {
    near [measure::range_margin_pct {1.05e-6 1.5e-6} 1e-6] -5.0 1e-9
} -result 1

test codes-from-bits {bit waveforms give the code, MSB trim5} -body {
    set table [dict create time {0 1} v(trim5) {1.8 0} v(trim4) {0 1.8} v(trim3) {0 0} \
        v(trim2) {0 0} v(trim1) {1.8 0} v(trim0) {0 1.8}]
    measure::codes $table 0.9
} -result {34 17}

# Power-up figures on a synthetic run
proc synthetic_cal {path {final_code 41}} {
    set lines [list "time v(supply_source) v(vdd) v(done) v(railed) v(iout) i(viout) i(vrcal) i(vidd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)"]
    for {set step 0} {$step <= 250} {incr step} {
        set time [expr {$step * 1e-6}]
        set vdd [expr {min(1.8, $time * 0.16e6)}]
        set code [expr {$step < 70 ? 32 : ($step < 110 ? 40 : $final_code)}]
        set done [expr {$step >= 120 ? 1.8 : 0}]
        set railed [expr {$done > 0 && $code in {0 63} ? 1.8 : 0}]
        set output [expr {$step < 110 ? 0 : ($step < 115 ? 0.9e-6 : 1.01e-6)}]
        set rcal [expr {$step < 110 ? 0.95e-6 : 0}]
        set supply [expr {$output + 4e-6}]
        set bits [lmap bit {0 1 2 3 4 5} {expr {($code >> $bit) & 1 ? 1.8 : 0}}]
        lappend lines "$time $vdd $vdd $done $railed 1.0 $output $rcal $supply [join $bits]"
    }
    write_file $path [join $lines \n]\n
}

test cal-figures {known crossing, done, untrimmed and trimmed figures} -body {
    file mkdir $scratch/cal
    synthetic_cal $scratch/cal/cal.dat
    lassign [run_figures cal $scratch/cal] status output
    list $status [regexp -all -line {^(iout_ua = 1.01|iout_error_pct = 1|untrimmed_error_pct = -5|settle_us = 109.5|done_error_pct = 0|idd_ua = 4|code = 41|railed = 0)$} $output]
} -result {0 8}

test cal-figures-railed {a search that ends at code 63 raises the railed flag} -body {
    file mkdir $scratch/railed
    synthetic_cal $scratch/railed/cal.dat 63
    lassign [run_figures cal $scratch/railed] status output
    list $status [regexp -line {^code = 63$} $output] [regexp -line {^railed = 1$} $output]
} -result {0 1 1}

test cal-figures-done-error {the output error at the rising edge of done} -body {
    file mkdir $scratch/ramp
    file copy -force $cases/cal_done_ramp.dat $scratch/ramp/cal.dat
    lassign [run_figures cal $scratch/ramp] status output
    list $status [regexp -line {^done_error_pct = -5.5$} $output]
} -result {0 1}

test cal-figures-reverse-spike {the reverse current that the steering edge drives into IOUT} -body {
    file mkdir $scratch/spike
    file copy -force $cases/cal_reverse_spike.dat $scratch/spike/cal.dat
    lassign [run_figures cal $scratch/spike] status output
    list $status [regexp -line {^reverse_spike_ua = 1.3$} $output]
} -result {0 1}

test cal-figures-no-spike {a run with no reverse current in IOUT reads zero} -body {
    lassign [run_figures cal $scratch/ramp] status output
    list $status [regexp -line {^reverse_spike_ua = 0$} $output]
} -result {0 1}

test cal-figures-no-done {a run in which done never rises fails the figures} -body {
    file mkdir $scratch/no_done
    file copy -force $cases/cal_no_done.dat $scratch/no_done/cal.dat
    lassign [run_figures cal $scratch/no_done] status output
    list $status [regexp -line {^done_error_pct} $output]
} -result {1 0}

test cal-figures-missing {a missing table fails the figures} -body {
    file mkdir $scratch/nothing
    lindex [run_figures cal $scratch/nothing] 0
} -result 1

test drift-figures-garbled {a garbled drift table fails the figures} -body {
    file mkdir $scratch/garbled
    file copy -force $cases/garbled_drift.dat $scratch/garbled/drift.dat
    lindex [run_figures drift $scratch/garbled] 0
} -result 1

# Model parameters and agreement
source [file join $root model figures.tcl]

proc near_list {values expected tolerance} {
    foreach value $values target $expected {
        if {abs($value - $target) > $tolerance} {
            return 0
        }
    }
    return 1
}

test model-figure-read {a printed figure is read by its name} -body {
    model::figure "i6_a = 9.8e-07\nother = 2\n" i6_a
} -result 9.8e-07

test model-figure-missing {a missing figure fails} -body {
    model::figure "other = 2\n" i6_a
} -returnCodes error -match glob -result {*no figure i6_a*}

test model-figure-garbled {a figure that is not a number fails} -body {
    model::figure "i6_a = nan(ind)\n" i6_a
} -returnCodes error -match glob -result {*not a number*}

test model-fit-quadratic {a quadratic in temperature is recovered about its centre} -body {
    set temperatures {-40 -20 0 27 50 80 105}
    set values [lmap t $temperatures {expr {2.0 + 0.5 * ($t - 27) - 0.01 * ($t - 27) ** 2}}]
    near_list [model::fit_quadratic $temperatures $values 27] {2.0 0.5 -0.01} 1e-9
} -result 1

test model-fit-slope {a falling line gives a negative slope} -body {
    format %.6f [model::fit_slope {1.6 1.8 2.0} {3.0 2.4 1.8}]
} -result -3.000000

test model-core-parameters {slopes are relative to the current at the corner} -body {
    set temperatures {-40 0 27 60 105}
    set currents [lmap t $temperatures {expr {1e-6 * (1 + 200e-6 * ($t + 40))}}]
    set parameters [model::core_parameters $temperatures $currents -40 {1.6 2.0} {1.0e-6 1.002e-6} 1.6 1.0e-6]
    near_list [lmap name {I6_UA I6_TC1_PPM I6_TC2_PPM I6_LINE_PCT} {dict get $parameters $name}] {1.0 200 0 0.5} 1e-6
} -result 1

test model-leg-weights {leg weights come back in reference units} -body {
    set reference 0.9e-6
    set units {103.2 1.01 1.98 4.03 7.9 16.1 31.7}
    set outputs [dict create 0 [expr {$reference * 103.2 / 129}]]
    foreach bit {0 1 2 3 4 5} {
        dict set outputs [expr {1 << $bit}] [expr {$reference * (103.2 + [lindex $units [expr {$bit + 1}]]) / 129}]
    }
    set weights [model::leg_weights $outputs $reference 129]
    near_list [lmap name {BASE_UNITS WEIGHT0 WEIGHT1 WEIGHT2 WEIGHT3 WEIGHT4 WEIGHT5} {dict get $weights $name}] $units 1e-9
} -result 1

test model-leg-weights-missing {a missing code fails the weights} -body {
    model::leg_weights [dict create 0 1e-6 1 1.01e-6] 1e-6 129
} -returnCodes error -match glob -result {*no trim output at code 2*}

test model-word-current {the word's current adds its legs to the base} -body {
    set weights [dict create BASE_UNITS 103 WEIGHT0 1 WEIGHT1 2 WEIGHT2 4 WEIGHT3 8 WEIGHT4 16 WEIGHT5 32]
    lmap code {0 33} {format %.6f [model::word_current $weights 1.29 129 $code]}
} -result {1.030000 1.360000}

test model-steering {the steering ratio and the half leg come back from codes 0 and 63} -body {
    set reference 0.9e-6
    set outputs [dict create 0 [expr {$reference * 103.0 / 129}] 63 [expr {$reference * 166.0 / 129}]]
    set low [expr {1.0002 * $reference * (103.0 + 0.55) / 129}]
    set high [expr {1.0002 * $reference * (166.0 + 0.55) / 129}]
    near_list [model::steering $outputs $low $high $reference 129] {1.0002 0.55} 1e-9
} -result 1

test model-steering-flat {a mirror whose output does not rise fails the steering} -body {
    model::steering [dict create 0 1e-6 63 1e-6] 1e-6 1e-6 1e-6 129
} -returnCodes error -match glob -result {*does not rise*}

test model-error-sign {the error is the model against the transistors, in both orders} -body {
    list [format %.4f [model::error_pct 1.01 1.0]] [format %.4f [model::error_pct 1.0 1.01]]
} -result {1.0000 -0.9901}

test model-error-zero {a transistor current of zero fails} -body {
    model::error_pct 1.0 0
} -returnCodes error -match glob -result {*not positive*}

proc decision_text {prefix cmpos} {
    set codes {32 16 24 28 26 27}
    set text ""
    set index 0
    foreach cmpo $cmpos code $codes {
        incr index
        append text "$prefix $index code $code rcal_ua 1.0 rcal_minus_vref_mv -1.5 offset_mv 0 cmpo $cmpo\n"
    }
    return $text
}

test model-first-difference {the first differing decision is named, whichever comes later} -body {
    set model [model::read_decisions [decision_text decision {1 0 1 1 0 0}] decision]
    set transistor [model::read_decisions [decision_text transistor {1 1 1 0 0 0}] transistor]
    list [dict get [model::first_difference $model $transistor] model index] \
        [dict get [model::first_difference $transistor $model] model index]
} -result {2 2}

test model-first-difference-none {equal searches give no difference} -body {
    set model [model::read_decisions [decision_text decision {1 0 0 1 0 0}] decision]
    dict size [model::first_difference $model $model]
} -result 0

test model-decisions-short {a search with five decisions fails} -body {
    set model [model::read_decisions [decision_text decision {1 0 0 1 0}] decision]
    model::first_difference $model $model
} -returnCodes error -match glob -result {*six decisions*}

test model-decisions-garbled {a garbled decision line fails} -body {
    model::read_decisions "transistor 1 code 32 rcal_ua 1.0 rcal_minus_vref_mv abc offset_mv 0 cmpo 1\n" transistor
} -returnCodes error -match glob -result {*unreadable decision*}

test model-sigma {the sample sigma of a known set} -body {
    list [model::mean {2 4 4 4 5 5 7 9}] [format %.6f [model::sigma {2 4 4 4 5 5 7 9}]]
} -result {5.0 2.138090}

test model-sigma-short {a sigma of one value fails} -body {
    model::sigma {1.0}
} -returnCodes error -match glob -result {*two or more*}

test model-histogram {values fall in their bins, the ends open, in either order} -body {
    list [model::histogram {-5 -0.1 0 0.2 0.9 7} {-1 0 1}] [model::histogram {7 0.9 0.2 0 -0.1 -5} {-1 0 1}]
} -result {{1 1 3 1} {1 1 3 1}}

# Model calibration in Icarus, against codes worked by hand
proc run_model {overrides} {
    global root scratch
    set image [file join $scratch model_cal.vvp]
    exec iverilog -g2012 -o $image -s iref_model_cal \
        {*}[lmap {name value} $overrides {format -Piref_model_cal.%s=%s $name $value}] \
        [file join $root model iref_model.sv] [file join $root model iref_model_cal.sv] \
        [file join $root rtl iref_sar.sv] 2>@1
    set output [exec vvp -n $image]
    list [model::figure $output code] [format %.5f [model::figure $output iout_ua]] [model::figure $output dc_code]
}

test model-cal-window {a core at 0.85 uA with 1.5 mV of offset trims to code 49 and adds the half leg in operation} -body {
    run_model {I6_UA 0.85 OFFSET_MV 1.5}
} -result {49 1.00484 49}

test model-cal-low {a core below the window ends at code 63} -body {
    lrange [run_model {I6_UA 0.70}] 0 0
} -result 63

test model-cal-high {a core above the window ends at code 0} -body {
    lrange [run_model {I6_UA 1.30}] 0 0
} -result 0

# Copies of the standby switches in the standby bench
proc device_sizes {path names} {
    set channel [open $path]
    set sizes {}
    foreach line [split [read $channel] \n] {
        set fields [split [regsub -all {\s+} [string trim $line] " "] " "]
        set name [lindex $fields 0]
        if {$name ni $names} continue
        regexp {\sw=(\S+)} $line -> width
        regexp {\sl=(\S+)} $line -> length
        set model [lsearch -inline -glob $fields sky130_fd_pr__*]
        dict set sizes $name [list $model $width $length]
    }
    close $channel
    return $sizes
}

test standby-copies {the standby bench's switch copies match the core's switches} -body {
    set core [device_sizes [file join $root circuits iref_core.spice] {XMQA XMQX XMQD XMQD8 XMQG XMQT XMQK}]
    set bench [device_sizes [file join $root benches standby.sp] {XQA XQX XQD XQD8 XQG XQT XQK}]
    set differ {}
    foreach {copy original} {XQA XMQA XQX XMQX XQD XMQD XQD8 XMQD8 XQG XMQG XQT XMQT XQK XMQK} {
        if {![dict exists $core $original] || ![dict exists $bench $copy]
                || [dict get $core $original] ne [dict get $bench $copy]} {
            lappend differ $copy
        }
    }
    set differ
} -result {}

set failed $tcltest::numTests(Failed)
set passed $tcltest::numTests(Passed)
cleanupTests
file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
