# Model parameters and agreement figures

namespace eval model {}

# Compile the model's calibration with these parameters and run it, returning its output
proc model::calibrate {root work parameters} {
    set image [file join $work iref_model_cal.vvp]
    set overrides [lmap {name value} $parameters {format "-Piref_model_cal.%s=%.9g" $name $value}]
    if {[catch {exec iverilog -g2012 -o $image -s iref_model_cal {*}$overrides \
            [file join $root model iref_model.sv] [file join $root model iref_model_cal.sv] \
            [file join $root rtl iref_sar.sv] 2>@1} message]} {
        error "iverilog failed: $message"
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        error "vvp failed: $output"
    }
    return $output
}

# Read one printed figure, failing where it is missing or not a number
proc model::figure {text name} {
    set pattern [format {(?n)^\s*%s\s*=\s*(\S+)\s*$} $name]
    if {![regexp $pattern $text -> value]} {
        error "model: no figure $name"
    }
    if {![string is double -strict $value]} {
        error "model: figure $name is not a number: $value"
    }
    return $value
}

# Fit y = c0 + c1 (x - x0) + c2 (x - x0)^2 by least squares
proc model::fit_quadratic {xs ys x0} {
    if {[llength $xs] < 3 || [llength $xs] != [llength $ys]} {
        error "model: a quadratic fit needs three or more points"
    }
    foreach name {s0 s1 s2 s3 s4 t0 t1 t2} {
        set $name 0.0
    }
    foreach x $xs y $ys {
        set d [expr {$x - $x0}]
        set s0 [expr {$s0 + 1}]
        set s1 [expr {$s1 + $d}]
        set s2 [expr {$s2 + $d * $d}]
        set s3 [expr {$s3 + $d ** 3}]
        set s4 [expr {$s4 + $d ** 4}]
        set t0 [expr {$t0 + $y}]
        set t1 [expr {$t1 + $y * $d}]
        set t2 [expr {$t2 + $y * $d * $d}]
    }
    return [solve3 [list [list $s0 $s1 $s2] [list $s1 $s2 $s3] [list $s2 $s3 $s4]] [list $t0 $t1 $t2]]
}

# Solve a 3 by 3 system by Cramer's rule
proc model::solve3 {matrix vector} {
    set determinant [det3 $matrix]
    if {abs($determinant) < 1e-30} {
        error "model: the fit is singular"
    }
    set solution {}
    for {set column 0} {$column < 3} {incr column} {
        set replaced {}
        foreach row $matrix value $vector {
            lappend replaced [lreplace $row $column $column $value]
        }
        lappend solution [expr {[det3 $replaced] / $determinant}]
    }
    return $solution
}

proc model::det3 {m} {
    lassign [lindex $m 0] a b c
    lassign [lindex $m 1] d e f
    lassign [lindex $m 2] g h i
    expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}
}

# Slope of a straight line through the points
proc model::fit_slope {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "model: a slope needs two or more points"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    }
    if {$sxx == 0} {
        error "model: a slope needs a sweep span"
    }
    return [expr {$sxy / $sxx}]
}

# Core parameters: the current at the corner and its relative slopes
proc model::core_parameters {temperatures currents temp0 supplies supply_currents vdd0 i0} {
    if {$i0 <= 0} {
        error "model: the core current is not positive"
    }
    lassign [fit_quadratic $temperatures $currents $temp0] c0 c1 c2
    set line [fit_slope $supplies $supply_currents]
    dict create \
        I6_UA [expr {$i0 * 1e6}] \
        I6_TC1_PPM [expr {$c1 / $i0 * 1e6}] \
        I6_TC2_PPM [expr {$c2 / $i0 * 1e6}] \
        I6_LINE_PCT [expr {$line / $i0 * 100}] \
        TEMP_REF_C $temp0 \
        VDD_REF_V $vdd0
}

# Leg weights in reference units from the outputs at codes 0, 1, 2, 4, 8, 16 and 32
proc model::leg_weights {outputs reference nref} {
    if {$reference <= 0} {
        error "model: the trim reference current is not positive"
    }
    foreach code {0 1 2 4 8 16 32} {
        if {![dict exists $outputs $code]} {
            error "model: no trim output at code $code"
        }
    }
    set base [dict get $outputs 0]
    set weights [dict create BASE_UNITS [expr {$base / $reference * $nref}]]
    for {set bit 0} {$bit < 6} {incr bit} {
        set leg [expr {[dict get $outputs [expr {1 << $bit}]] - $base}]
        dict set weights WEIGHT$bit [expr {$leg / $reference * $nref}]
    }
    return $weights
}

# Steering ratio and half leg from the output into IOUT at codes 0 and 63
#
# In operation Iout(code) = STEER_RATIO * (Ircal(code) + I6 HALF_UNITS / Nref).
# The difference of the two codes gives the ratio, and code 0 then the half leg.
proc model::steering {outputs run_low run_high reference nref} {
    foreach code {0 63} {
        if {![dict exists $outputs $code]} {
            error "model: no trim output at code $code"
        }
    }
    set low [dict get $outputs 0]
    set high [dict get $outputs 63]
    if {$high <= $low} {
        error "model: the trim output does not rise from code 0 to 63"
    }
    set ratio [expr {($run_high - $run_low) / ($high - $low)}]
    set half [expr {($run_low / $ratio - $low) / $reference * $nref}]
    return [list $ratio $half]
}

# Output for a word from the fitted weights
proc model::word_current {weights reference nref code} {
    set units [dict get $weights BASE_UNITS]
    for {set bit 0} {$bit < 6} {incr bit} {
        if {($code >> $bit) & 1} {
            set units [expr {$units + [dict get $weights WEIGHT$bit]}]
        }
    }
    expr {$reference * $units / $nref}
}

# Signed error of the model against the transistors, in percent
proc model::error_pct {model_current transistor_current} {
    if {$transistor_current <= 0} {
        error "model: the transistor current is not positive"
    }
    expr {($model_current - $transistor_current) / $transistor_current * 100}
}

# Decisions as a list of dicts with code, rcal_mv (V(RCAL) - VREF) and cmpo
proc model::read_decisions {text prefix} {
    set decisions {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(\S+) (\S+) code (\S+) rcal_ua (\S+) rcal_minus_vref_mv (\S+) .*cmpo (\S+)\s*$} \
                $line -> tag index code current difference cmpo] || $tag ne $prefix} {
            continue
        }
        foreach value [list $index $code $current $difference $cmpo] {
            if {![string is double -strict $value]} {
                error "model: unreadable decision line: $line"
            }
        }
        lappend decisions [dict create index [expr {round($index)}] code [expr {round($code)}] \
            current_ua $current rcal_mv $difference cmpo [expr {$cmpo > 0.5 ? 1 : 0}]]
    }
    return $decisions
}

# The first decision that differs, or an empty dict where both agree
proc model::first_difference {model_decisions transistor_decisions} {
    if {[llength $model_decisions] != 6 || [llength $transistor_decisions] != 6} {
        error "model: each search needs six decisions, got [llength $model_decisions] and [llength $transistor_decisions]"
    }
    foreach model $model_decisions transistor $transistor_decisions {
        if {[dict get $model code] != [dict get $transistor code]} {
            error "model: the searches tried different codes without a differing decision"
        }
        if {[dict get $model cmpo] != [dict get $transistor cmpo]} {
            return [dict create model $model transistor $transistor]
        }
    }
    return {}
}

proc model::mean {values} {
    if {[llength $values] < 1} {
        error "model: a mean needs values"
    }
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# Sample standard deviation
proc model::sigma {values} {
    if {[llength $values] < 2} {
        error "model: a sigma needs two or more values"
    }
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    expr {sqrt($sum / ([llength $values] - 1))}
}

# Counts in the bins between rising edges, with an open bin at each end
proc model::histogram {values edges} {
    set counts [lrepeat [expr {[llength $edges] + 1}] 0]
    foreach value $values {
        set bin 0
        while {$bin < [llength $edges] && $value >= [lindex $edges $bin]} {
            incr bin
        }
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    return $counts
}
