#!/usr/bin/env tclsh
# Crossings record

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set config crossings/crossings.toml
set run_root build/crossings
set document doc/crossings.md
set parallel_runs 2
set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]

# List the cases: name, bench, corner
set block_benches {core loop startup trimblock comp cal trim}
set crossing_corners {ss_cold_2v0 ff_lowR_hot_1v6 sf fs}
set cases {}
foreach corner $crossing_corners {
    foreach bench $block_benches {
        lappend cases [list ${bench}_$corner $bench $corner]
    }
}
lappend cases {cal_tt_reset_late cal tt_reset_late}
lappend cases {cal_tt_ramp_10ms cal tt_ramp_10ms}
lappend cases {supply_step_ss_cold supply_step ss_cold}
lappend cases {compliance_tt compliance tt}
lappend cases {compliance_ss_cold compliance ss_cold}
lappend cases {startup_sf_cold startup sf_cold}
lappend cases {loop_sf_cold loop sf_cold}
# The MOS share of the core's spread at typical resistors
lappend cases {core_ss_typ core ss_typ}
lappend cases {core_ff_typ core ff_typ}
# The extreme pairings at the temperatures where I6 peaks and dips
foreach corner {ss_lowR_35 ff_highR_cold} {
    lappend cases [list core_$corner core $corner]
    lappend cases [list trim_$corner trim $corner]
}

# Run only the cases named on the command line, if any
if {[llength $argv] > 0} {
    set chosen [lmap case $cases {
        if {[lindex $case 0] ni $argv} continue
        set case
    }]
    if {[llength $chosen] != [llength $argv]} {
        puts stderr "crossings: unknown case among $argv"
        exit 2
    }
    set cases $chosen
}

# Read the few TOML forms that the configurations use
proc toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"(.*)"$} $text -> inner]} {
        return $inner
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        return [lmap item [split $inner ,] {
            set item [string trim $item]
            if {$item eq ""} continue
            toml_value $item
        }]
    }
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set table {}
        foreach pair [split $inner ,] {
            if {[regexp {^\s*(\w+)\s*=\s*(.+?)\s*$} $pair -> key value]} {
                dict set table $key [toml_value $value]
            }
        }
        return $table
    }
    return $text
}

proc toml_tables {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set tables {}
    set current [dict create kind top]
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[(\w+)\]\]$} $line -> kind] || [regexp {^\[(\w+)\]$} $line -> kind]} {
            lappend tables $current
            set current [dict create kind $kind]
            continue
        }
        if {[regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            regsub {\s+#[^"\]\}]*$} $value "" value
            dict set current $key [toml_value $value]
        }
    }
    lappend tables $current
    return $tables
}

# Follow the includes, so that rows and corners of every level are read
proc read_configuration {path} {
    set tables [toml_tables $path]
    set top [lindex $tables 0]
    if {[dict exists $top include]} {
        set tables [concat [read_configuration [dict get $top include]] $tables]
    }
    return $tables
}

# Split one CSV line, with quoted fields
proc csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set character [string index $line $index]
        if {$quoted} {
            if {$character eq "\""} {
                if {[string index $line [expr {$index + 1}]] eq "\""} {
                    append field \"
                    incr index
                } else {
                    set quoted 0
                }
            } else {
                append field $character
            }
        } elseif {$character eq "\""} {
            set quoted 1
        } elseif {$character eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $character
        }
    }
    lappend fields $field
    return $fields
}

# Collect the rows that judge one figure in a single nominal run
# Rows that set a deck parameter (the fault cases of the cal bench) are left out.
set tables [read_configuration $config]
set rows_of_figure [dict create]
set corner_params [dict create]
set bench_decks [dict create]
set conditioned_rows {}
foreach table $tables {
    switch -- [dict get $table kind] {
        spec {
            if {[dict exists $table samples] || ![dict exists $table figure]} continue
            if {[dict exists $table at] && [llength [lsearch -all -inline -not -regexp [dict keys [dict get $table at]] {^(vdd|temp)$}]] > 0} {
                lappend conditioned_rows [dict get $table name]
                continue
            }
            dict lappend rows_of_figure [dict get $table figure] $table
        }
        corner {
            if {[dict exists $table params]} {
                dict set corner_params [dict get $table name] [dict get $table params]
            }
        }
        bench {
            if {[dict exists $table deck]} {
                dict set bench_decks [dict get $table name] [dict get $table deck]
            }
        }
    }
}

# Start one run, reading its output as it comes
proc start_run {case} {
    global config run_root running signoff
    lassign $case name bench corner
    set folder [file join $run_root $name]
    file delete -force $folder
    set command [list $signoff sim $config $bench --corner $corner --schematic --samples 0 -j 1 --out $folder]
    puts "crossings: start $name ($bench at $corner)"
    set channel [open |[concat $command [list 2>@1]] r]
    chan configure $channel -blocking 0 -buffering line
    set running($channel) [dict create case $case started [clock milliseconds] output ""]
    chan event $channel readable [list read_run $channel]
}

proc read_run {channel} {
    global running results
    dict append running($channel) output [read $channel]
    if {![eof $channel]} return

    chan configure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set status 1
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        }
    }
    set run $running($channel)
    unset running($channel)
    lassign [dict get $run case] name bench corner
    set seconds [expr {([clock milliseconds] - [dict get $run started]) / 1000.0}]
    dict set run status $status
    dict set run seconds $seconds
    dict set results $name $run
    puts [format "crossings: done  %s, exit %d, %.0f s" $name $status $seconds]
}

# Stamp the sources, to tell whether they change while the cases run
proc source_stamp {} {
    set stamp {}
    foreach path [lsort [glob -nocomplain circuits/* benches/* rtl/* crossings/* signoff/*.toml scripts/figures.tcl scripts/measure.tcl]] {
        lappend stamp $path [file mtime $path] [file size $path]
    }
    return $stamp
}

# Run every case, at most two at once
file mkdir $run_root
set stamp_before [source_stamp]
set results [dict create]

# Start the 10 ms ramp first, because it runs for minutes while the rest take seconds
set slow [lsearch -all -inline -index 0 $cases *ramp*]
set queue [concat $slow [lsearch -all -inline -not -index 0 $cases *ramp*]]
set started_at [clock seconds]
while {[llength $queue] > 0 || [array size running] > 0} {
    while {[llength $queue] > 0 && [array size running] < $parallel_runs} {
        start_run [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait results
}
set total_seconds [expr {[clock seconds] - $started_at}]
set sources_moved [expr {[source_stamp] ne $stamp_before}]

# Judge one value against a row
proc judge {value row} {
    set bounded 0
    set met 1
    if {[dict exists $row min]} {
        set bounded 1
        if {$value < [dict get $row min]} {set met 0}
    }
    if {[dict exists $row max]} {
        set bounded 1
        if {$value > [dict get $row max]} {set met 0}
    }
    set stretch [expr {[dict exists $row stretch] && [dict get $row stretch] eq "true"}]
    if {!$bounded} {return reported}
    if {$stretch} {return [expr {$met ? "stretch met" : "stretch missed"}]}
    return [expr {$met ? "met" : "missed"}]
}

proc limit_text {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    set low [expr {[dict exists $row min] ? [dict get $row min] : ""}]
    set high [expr {[dict exists $row max] ? [dict get $row max] : ""}]
    if {$low ne "" && $high ne ""} {return "$low to $high$unit"}
    if {$low ne ""} {return "at least $low$unit"}
    if {$high ne ""} {return "at most $high$unit"}
    return "none"
}

# Read figures, rows and failures of one run
proc read_results {name run} {
    global run_root rows_of_figure corner_params bench_decks conditioned_rows
    lassign [dict get $run case] name bench corner
    set folder [file join $run_root $name]
    set output [dict get $run output]
    set failures {}

    # Take the figures from the line that names the bench and corner
    set figures [dict create]
    set complaints {}
    set cut 0
    foreach line [split $output \n] {
        if {[string first "$bench $corner: " $line] != 0} continue
        set text [string range $line [string length "$bench $corner: "] end]
        foreach pair [split $text ,] {
            if {[regexp {^\s*([\w.]+)=(\S+) and (\d+) more\s*$} $pair -> figure value cut]} {
                dict set figures $figure $value
            } elseif {[regexp {^\s*([\w.]+)=(\S+)\s*$} $pair -> figure value]} {
                dict set figures $figure $value
            } else {
                lappend complaints [string trim $pair]
            }
        }
    }

    # Recover the figures that signoff leaves off a long line from the run's logs
    if {$cut > 0} {
        set found [dict create]
        foreach log [glob -nocomplain [file join $folder spec $bench $corner *.log]] {
            set channel [open $log r]
            foreach line [split [read $channel] \n] {
                if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> figure value]
                        && [string is double -strict $value] && ![dict exists $figures $figure]} {
                    dict lappend found $figure $value
                }
            }
            close $channel
        }
        dict for {figure values} $found {
            set low [tcl::mathfunc::min {*}$values]
            set high [tcl::mathfunc::max {*}$values]
            dict set figures $figure [expr {$low == $high ? $low : "$low..$high"}]
        }
        if {[dict size $found] != $cut} {
            lappend failures "signoff left $cut figures off its line and the logs hold [dict size $found] others"
        }
    }

    # Read the verdict that signoff gives each row
    set verdicts [dict create]
    set conditioned_missed 0
    foreach line [split $output \n] {
        if {[regexp {^row (\w+), (met|missed|measured|not measured)\M} $line -> row verdict]} {
            if {$row in $conditioned_rows} {
                if {$verdict eq "missed"} {set conditioned_missed 1}
                continue
            }
            dict set verdicts $row $verdict
        }
    }

    # Count a run as failed unless its exit status is explained by missed rows
    if {[llength $complaints] > 0} {
        lappend failures "signoff reported: [join $complaints {, }]"
    }
    if {[dict size $figures] == 0} {
        lappend failures "the run printed no figures"
    }
    dict for {row verdict} $verdicts {
        if {$verdict eq "not measured"} {
            lappend failures "row $row was not measured"
        }
    }
    set explained [expr {"missed" in [dict values $verdicts] || $conditioned_missed}]
    if {[dict get $run status] != 0 && !$explained} {
        lappend failures "signoff sim exited with status [dict get $run status]"
    }

    # Take row values from the run's table
    set values [file join $folder spec values.csv]
    set row_values [dict create]
    if {[file readable $values]} {
        set channel [open $values r]
        set lines [lrange [split [string trim [read $channel]] \n] 1 end]
        close $channel
        foreach line $lines {
            lassign [csv_fields $line] row where value unit netlist
            if {$row in $conditioned_rows} continue
            dict set row_values $row $value
            if {$netlist ne "schematic"} {
                lappend failures "row $row came from the $netlist netlist"
            }
        }
    } else {
        lappend failures "no spec/values.csv"
    }

    # Check that the deck uses the corner's own parameters
    if {[dict exists $corner_params $corner]} {
        set deck [expr {[dict exists $bench_decks $bench] ? [dict get $bench_decks $bench] : ""}]
        set text ""
        if {$deck ne "" && [file readable $deck]} {
            set channel [open $deck r]
            set text [read $channel]
            close $channel
        }
        foreach parameter [dict keys [dict get $corner_params $corner]] {
            if {![regexp "\\m$parameter\\M" $text]} {
                lappend failures "$deck does not use the parameter $parameter, so the run is the plain corner"
            }
        }
    }

    # Judge each figure against its rows
    set lines {}
    dict for {figure value} $figures {
        set key $bench.$figure
        if {![dict exists $rows_of_figure $key]} {
            lappend lines [list $figure $value "" "" "no row"]
            continue
        }
        foreach row [dict get $rows_of_figure $key] {
            set row_name [dict get $row name]
            set shown $value
            if {[dict exists $row_values $row_name]} {
                set shown [dict get $row_values $row_name]
            }
            set status [judge $shown $row]
            if {[dict exists $verdicts $row_name] && [dict get $verdicts $row_name] eq "missed" && ![string match "*missed" $status]} {
                set status missed
            }
            if {[dict exists $row corners] && $corner ni [dict get $row corners]} {
                append status ", row at [join [dict get $row corners] {, }] only"
            }
            lappend lines [list $figure $shown $row_name [limit_text $row] $status]
        }
    }

    # Keep rows of the table whose figure was not printed
    dict for {row_name value} $row_values {
        set found 0
        foreach line $lines {
            if {[lindex $line 2] eq $row_name} {set found 1}
        }
        if {!$found} {
            lappend lines [list "" $value $row_name "" "in values.csv, not printed"]
        }
    }

    # Keep the last words of a failed run
    set reason ""
    if {[llength $failures] > 0} {
        set tail [lmap line [lrange [split [string trim $output] \n] end-2 end] {string trim $line}]
        set reason [join $failures "; "]
        set quiet [expr {[dict get $run status] == 0 && [dict size $figures] > 0}]
        if {!$quiet && [string trim $output] ne ""} {
            append reason ". Last output: " [join $tail " / "]
        }
    }
    return [dict create lines $lines failed [expr {[llength $failures] > 0}] reason $reason folder $folder]
}

proc cell {text} {
    return [string map {| \\| \n " "} $text]
}

proc number {value} {
    if {[string is double -strict $value]} {
        return [format %.5g $value]
    }
    return $value
}

# Note the revision of the netlists and benches that were run
set revision unknown
catch {set revision [string range [exec git rev-parse HEAD] 0 11]}
set changed {}
catch {
    foreach line [split [exec git --no-optional-locks status --porcelain -- circuits benches rtl scripts crossings signoff] \n] {
        set path [string trim [string range $line 3 end]]
        set top [lindex [file split $path] 0]
        if {$top ni $changed} {lappend changed $top}
    }
}
if {[llength $changed] == 0} {
    set tree_note "with no uncommitted changes to the circuits, benches, logic, scripts or sign-off configuration"
} else {
    set tree_note "with uncommitted changes in [join [lsort $changed] {, }]"
}

# Sum up every case
set summary {}
set misses {}
set failures {}
set records [dict create]
foreach case $cases {
    lassign $case name bench corner
    set record [read_results $name [dict get $results $name]]
    dict set records $name $record
    set met 0
    set missed 0
    foreach line [dict get $record lines] {
        set status [lindex $line 4]
        if {[string match "met*" $status] || [string match "stretch met*" $status]} {incr met}
        if {[string match "*missed*" $status]} {
            incr missed
            lappend misses "$name: $bench.[lindex $line 0] = [number [lindex $line 1]] against [lindex $line 2] ([lindex $line 3]), $status"
        }
    }
    if {[dict get $record failed]} {
        set outcome "failed"
        lappend failures "$name ($bench at $corner): [dict get $record reason]"
    } elseif {$missed > 0} {
        set outcome "ran, $missed missed"
    } else {
        set outcome "ran"
    }
    lappend summary "| $name | $bench | $corner | $outcome | $met | $missed | [dict get $record folder] |"
}

# Tabulate the figures of each bench, one column a case
set detail {}
set benches {}
foreach case $cases {
    if {[lindex $case 1] ni $benches} {lappend benches [lindex $case 1]}
}
foreach bench $benches {
    set columns [lmap case $cases {
        if {[lindex $case 1] ne $bench} continue
        lindex $case 0
    }]
    set keys {}
    set cells [dict create]
    foreach name $columns {
        foreach line [dict get $records $name lines] {
            lassign $line figure value row limit status
            set key [list $figure $row $limit]
            if {$key ni $keys} {lappend keys $key}
            set shown [number $value]
            if {[string match "*missed*" $status]} {
                set shown "**$shown ($status)**"
            } elseif {$status ne "no row"} {
                set shown "$shown ($status)"
            }
            dict set cells $key $name $shown
        }
    }
    lappend detail "### $bench" ""
    set headings [lmap name $columns {
        set heading [lindex [dict get $results $name case] 2]
        if {[dict get $records $name failed]} {append heading " (run failed)"}
        set heading
    }]
    lappend detail "| Figure | Row | Limit | [join $headings { | }] |"
    lappend detail "|---|---|---|[string repeat ---| [llength $columns]]"
    foreach key $keys {
        lassign $key figure row limit
        set values [lmap name $columns {
            if {[dict exists $cells $key $name]} {
                dict get $cells $key $name
            } elseif {[dict get $records $name failed]} {
                string cat "failed"
            } else {
                string cat ""
            }
        }]
        lappend detail "| [cell $figure] | [cell $row] | [cell $limit] | [join $values { | }] |"
    }
    if {[llength $keys] == 0} {
        lappend detail "| none | | | [join [lmap name $columns {string cat failed}] { | }] |"
    }
    lappend detail ""
}

# List the corners that the cases use
set corner_lines {}
foreach table $tables {
    if {[dict get $table kind] ne "corner"} continue
    set used 0
    foreach case $cases {
        if {[lindex $case 2] eq [dict get $table name]} {set used 1}
    }
    if {!$used} continue
    set resistors [expr {[dict exists $table res] ? [dict get $table res] : "typical"}]
    set params ""
    if {[dict exists $table params]} {
        set params [join [lmap {key value} [dict get $table params] {string cat "$key = $value"}] ", "]
    }
    lappend corner_lines "| [dict get $table name] | [dict get $table process] | $resistors | [dict get $table vdd] | [dict get $table temp] | $params |"
}

set text {}
lappend text "# Crossings" ""
lappend text "The five locked corners of the sign-off leave some crossings of process, resistors, supply and temperature out, as well as a late reset and a slow supply. These runs take the shortest bench of each block and of the whole circuit once at each of those crossings, outside CI, and record what they gave, misses and failures included. Every figure comes from the schematic netlists (signoff sim with --schematic and no mismatch samples). Each figure is judged against the row of signoff/iref.toml that names it, where one exists. A row that the specification binds at tt alone is still judged at a crossing, and the status says so. The late reset and the slow supply are tt corners whose parameters reach the power-up bench: reset_delay releases RST_N that long after the 1.6 V crossing, and ramp_time is the time of the supply ramp from 0 to 1.6 V."
lappend text ""
lappend text "This file was written by crossings/run.tcl (run by `make crossings`) from the runs under $run_root/, one folder a case, on revision $revision $tree_note. The configuration is $config, and the [llength $cases] [expr {[llength $cases] == 1 ? "run" : "runs"}] took [expr {$total_seconds / 60}] min [expr {$total_seconds % 60}] s at two at a time."
if {$sources_moved} {
    lappend text ""
    lappend text "Note that circuits, benches, rows or the figure scripts changed while the cases ran, so the runs do not all come from one netlist. Run `make crossings` again on a quiet tree for a consistent record."
}
lappend text ""
lappend text "The supply step bench (crossings/supply_step.sp) finds the trim word by the DC search at 1.6 V and the corner's temperature, holds it with CAL low through hd buffers on VDD, loads IOUT as the other benches do, and steps the supply from 1.6 to 2.0 V in 1 us through 1 Ohm at 20 us. It prints the peak deviation of IOUT from its level before the step (step_peak_pct) and the time from the start of the step until IOUT stays within 1% of its final level (step_recover_us)."
lappend text ""
set step_case [lsearch -inline -index 1 $cases supply_step]
if {$step_case ne ""} {
    set step_name [lindex $step_case 0]
    set step_figures [dict create]
    foreach line [dict get $records $step_name lines] {
        dict set step_figures [lindex $line 0] [lindex $line 1]
    }
    if {![dict get $records $step_name failed] && [dict exists $step_figures step_peak_pct] && [dict exists $step_figures step_recover_us]} {
        set word [expr {[dict exists $step_figures step_code] ? ", with the word at code [dict get $step_figures step_code]," : ""}]
        lappend text "At [lindex $step_case 2]$word IOUT moved by [format %+.1f [dict get $step_figures step_peak_pct]]% at its peak and was back within 1% [format %.1f [dict get $step_figures step_recover_us]] us after the step began."
    } else {
        lappend text "The supply step run at [lindex $step_case 2] gave no response, and is listed among the failures below."
    }
    lappend text ""
}
lappend text "The compliance bench (crossings/compliance.sp) finds the trim word by the DC search at the corner's supply, steers the output into the load and moves the load's level from 0.2 to 1.4 V in 0.1 V steps. It prints the change of IOUT from its value at 1.0 V at 0.8 and 1.2 V (shift_0v8_pct, shift_1v2_pct) the lowest and highest levels swept at which IOUT is within 1% (bottom_within_1pct_v, top_within_1pct_v), and how many levels swept fall outside 1% (outside_1pct_levels)."
lappend text ""
lappend text "You can run every case again with `make crossings`, or a few of them with `tclsh crossings/run.tcl CASE ...`, which writes this file for those cases alone."
lappend text ""
lappend text "## Corners" ""
lappend text "| Corner | Process | Resistors and capacitors | VDD (V) | Temperature (C) | Parameters |"
lappend text "|---|---|---|---|---|---|"
set text [concat $text $corner_lines [list ""]]
lappend text "## Cases" ""
lappend text "| Case | Bench | Corner | Outcome | Figures met | Figures missed | Run folder |"
lappend text "|---|---|---|---|---|---|---|"
set text [concat $text $summary [list ""]]
lappend text "## Misses and failures" ""
if {[llength $misses] == 0 && [llength $failures] == 0} {
    lappend text "Every figure with a row met it, and every run completed." ""
} else {
    foreach item $failures {
        lappend text "- Failed run, $item"
    }
    foreach item $misses {
        lappend text "- Missed, $item"
    }
    lappend text ""
}
lappend text "## Figures" ""
set text [concat $text $detail]

set channel [open $document w]
puts -nonewline $channel [join $text \n]
close $channel
puts "crossings: wrote $document, [llength $cases] cases, [llength $failures] failed, [llength $misses] figures missed"
if {[llength $failures] > 0} {
    exit 1
}
