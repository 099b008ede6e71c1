# Measurement procedures for the bench figures

namespace eval measure {}

# Read a wrdata table with a header of vector names
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [lmap line [split $text \n] {
        if {[string trim $line] eq ""} continue
        string trim $line
    }]
    if {[llength $lines] < 2} {
        error "measure: $path holds no data rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "measure: $path has no header line"
        }
    }
    # Collect one list a column in place, because copying a column on every row is quadratic
    set width [llength $names]
    for {set index 0} {$index < $width} {incr index} {
        set column($index) {}
    }
    set row_number 1
    foreach line [lrange $lines 1 end] {
        incr row_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "measure: $path line $row_number has [llength $fields] fields, expected $width"
        }
        set index 0
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "measure: $path line $row_number has a field that is not a number: $field"
            }
            lappend column($index) $field
            incr index
        }
    }
    set table [dict create]
    set index 0
    foreach name $names {
        dict set table $name $column($index)
        incr index
    }
    return $table
}

# Fetch one column, failing where it is missing
proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no column $name"
    }
    return [dict get $table $name]
}

# Interpolate a waveform at one time
proc measure::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "measure: time $time lies outside the waveform"
    }
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach t $times v $values {
        if {$t >= $time} {
            if {$t == $previous_time} {return $v}
            return [expr {$previous_value + ($v - $previous_value) * ($time - $previous_time) / ($t - $previous_time)}]
        }
        set previous_time $t
        set previous_value $v
    }
    return [lindex $values end]
}

# Find the first crossing of a level after a given time
proc measure::first_crossing {times values level direction {after -1e99}} {
    if {$direction ni {rise fall}} {
        error "measure: direction must be rise or fall"
    }
    set previous_time {}
    foreach t $times v $values {
        if {$previous_time ne "" && $t > $after} {
            set rising [expr {$previous_value < $level && $v >= $level}]
            set falling [expr {$previous_value > $level && $v <= $level}]
            if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
                return [expr {$previous_time + ($level - $previous_value) * ($t - $previous_time) / ($v - $previous_value)}]
            }
        }
        set previous_time $t
        set previous_value $v
    }
    error "measure: no $direction through $level"
}

# Find the last time a waveform lies outside a band around its final value
proc measure::last_outside {times values final tolerance} {
    set band [expr {abs($final) * $tolerance}]
    set last {}
    foreach t $times v $values {
        if {abs($v - $final) > $band} {set last $t}
    }
    return $last
}

# Error of a waveform at one time against its final value, in percent
proc measure::error_at_pct {times values time} {
    set final [lindex $values end]
    if {$final == 0} {
        error "measure: the final value is zero"
    }
    return [expr {([measure::value_at $times $values $time] - $final) / $final * 100.0}]
}

# Average a waveform over a window, by the trapezoid rule
proc measure::mean_between {times values start stop} {
    if {$stop <= $start} {
        error "measure: empty window $start to $stop"
    }
    set area 0.0
    set previous_time {}
    foreach t $times v $values {
        if {$previous_time ne "" && $t > $start && $previous_time < $stop} {
            set left [expr {max($previous_time, $start)}]
            set right [expr {min($t, $stop)}]
            set left_value [measure::value_at [list $previous_time $t] [list $previous_value $v] $left]
            set right_value [measure::value_at [list $previous_time $t] [list $previous_value $v] $right]
            set area [expr {$area + 0.5 * ($left_value + $right_value) * ($right - $left)}]
        }
        set previous_time $t
        set previous_value $v
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "measure: window $start to $stop lies outside the waveform"
    }
    return [expr {$area / ($stop - $start)}]
}

# Relative spread of a box over its span of the swept quantity
proc measure::box_slope {what sweep values reference} {
    if {[llength $values] < 2 || [llength $sweep] != [llength $values]} {
        error "measure: $what needs two or more points"
    }
    set span [expr {[tcl::mathfunc::max {*}$sweep] - [tcl::mathfunc::min {*}$sweep]}]
    if {$span <= 0 || $reference == 0} {
        error "measure: $what needs a sweep span and a reference"
    }
    set spread [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    return [expr {$spread / abs($reference) / $span}]
}

# Drift by the box method, in ppm per degree
proc measure::box_drift_ppm {temperatures values reference} {
    return [expr {[measure::box_slope drift $temperatures $values $reference] * 1e6}]
}

# Line regulation by the box method, in percent per volt
proc measure::line_pct_per_volt {supplies values reference} {
    return [expr {[measure::box_slope "line regulation" $supplies $values $reference] * 100.0}]
}

# Order trim currents by code, failing on a gap
proc measure::by_code {codes values} {
    if {[llength $codes] != [llength $values] || [llength $codes] < 2} {
        error "measure: trim data needs two or more codes"
    }
    set pairs [lsort -integer -index 0 [lmap code $codes value $values {list [expr {int(round($code))}] $value}]]
    set expected [lindex $pairs 0 0]
    foreach pair $pairs {
        if {[lindex $pair 0] != $expected} {
            error "measure: trim codes are not consecutive at $expected"
        }
        incr expected
    }
    return [lmap pair $pairs {lindex $pair 1}]
}

# Largest and smallest step between adjacent codes, in percent of a unit
proc measure::trim_steps_pct {codes values unit} {
    set ordered [measure::by_code $codes $values]
    set steps {}
    foreach low [lrange $ordered 0 end-1] high [lrange $ordered 1 end] {
        lappend steps [expr {($high - $low) / $unit * 100.0}]
    }
    return [list [tcl::mathfunc::max {*}$steps] [tcl::mathfunc::min {*}$steps]]
}

# Margin of a target inside the trim range, in percent of the target
proc measure::range_margin_pct {values target} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    return [expr {min($target - $low, $high - $target) / $target * 100.0}]
}

# Read the trim code of every sample from its bit waveforms
proc measure::codes {table threshold} {
    set bits [lmap bit {5 4 3 2 1 0} {measure::column $table v(trim$bit)}]
    set codes {}
    foreach b5 [lindex $bits 0] b4 [lindex $bits 1] b3 [lindex $bits 2] b2 [lindex $bits 3] b1 [lindex $bits 4] b0 [lindex $bits 5] {
        set code 0
        foreach level [list $b5 $b4 $b3 $b2 $b1 $b0] {
            set code [expr {2 * $code + ($level > $threshold ? 1 : 0)}]
        }
        lappend codes $code
    }
    return $codes
}

# Find the first time after a given time at which a series leaves a value
proc measure::first_change {times series value after} {
    foreach t $times item $series {
        if {$t > $after && $item != $value} {return $t}
    }
    error "measure: the series never leaves $value after $after"
}
