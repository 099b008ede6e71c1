#!/usr/bin/env tclsh
# Real-number model against the transistors

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root model figures.tcl]

set nref 129
set vref 0.6
set rcal 600e3

proc fail {message} {
    puts stderr "model_bench: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set work $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set supply $env(SIGNOFF_VDD)
set temperature $env(SIGNOFF_TEMP)
file mkdir $work

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Give ngspice the settings that signoff gives its own decks
write_file [file join $work .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# Run one deck in the run folder, failing on any ngspice error
proc run_deck {name title body} {
    global work env
    set deck [file join $work $name.sp]
    write_file $deck "$title\n.include \"$env(SIGNOFF_HEADER)\"\n.include \"$env(SIGNOFF_NETLIST)\"\n$body\n.end\n"
    puts "model_bench: running $name"
    set status [catch {exec sh -c "cd '$work' && ngspice -b '$name.sp' > '$name.log' 2>&1"} message]
    set log [read_file [file join $work $name.log]]
    if {$status} {
        puts stderr $log
        fail "ngspice failed on $name: $message"
    }
    if {[regexp -line {^.*([Ee]rror|not converge|singular matrix|[Tt]imestep too small).*$} $log line]} {
        puts stderr $log
        fail "$name: $line"
    }
    return $log
}

# Core at the corner, loaded by a copy of the trim reference and the comparator bias
set core_log [run_deck model_core "iref model parameters, core" [string map [list @SUPPLY@ $supply @TEMP@ $temperature] {
VDD vdd 0 {vdd}
XCORE vdd 0 itrim icmp sense sense 0 vdd iref_core

VMT itrim_load itrim 0
XREF0 ref_x itrim_load vdd vdd sky130_fd_pr__pfet_01v8 w=512 l=6 nf=64 ad=148.5 as=148.5 pd=1025 ps=1025
XREF1 ref_x itrim_load vdd vdd sky130_fd_pr__pfet_01v8 w=520 l=6 nf=65 ad=150.8 as=150.8 pd=1041 ps=1041
XCREF itrim_load itrim_load ref_x ref_x sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XBIAS icmp icmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
op
let i6 = i(vmt)
echo "i6_a = $&i6"

echo "temp current" > core_temp.dat
foreach point -40 -30 -20 -10 0 10 20 27 30 40 50 60 70 80 90 100 105
  option temp = $point
  op
  let current = i(vmt)
  echo "$point $&current" >> core_temp.dat
end
option temp = @TEMP@

echo "vdd current" > core_supply.dat
foreach point 1.6 1.7 1.8 1.9 2.0
  alter vdd dc = $point
  op
  let current = i(vmt)
  echo "$point $&current" >> core_supply.dat
end
.endc
}]]
if {[catch {
    set i6 [model::figure $core_log i6_a]
    set table [measure::read_table [file join $work core_temp.dat]]
    set supply_table [measure::read_table [file join $work core_supply.dat]]
    set parameters [model::core_parameters \
        [measure::column $table temp] [measure::column $table current] $temperature \
        [measure::column $supply_table vdd] [measure::column $supply_table current] $supply $i6]
} message]} {
    fail "core: $message"
}
puts [format "model_bench: core I6 %.5f uA at %s C and %s V" [expr {$i6 * 1e6}] $temperature $supply]

# Trim mirror fed at the core current, codes into RCAL, steering and RCAL capacitance
set trim_log [run_deck model_trim "iref model parameters, trim mirror" [string map [list @I6@ $i6] {
VDD vdd 0 {vdd}
Vmeter vdd vdd_trim 0
XDUT vdd_trim 0 itrim t0 t1 t2 t3 t4 t5 cal calb rcal iout iref_trim

Iitrim itrim_sink 0 dc @I6@
Vitrim itrim itrim_sink 0

VT0 t0_source 0 0
VT1 t1_source 0 0
VT2 t2_source 0 0
VT3 t3_source 0 0
VT4 t4_source 0 0
VT5 t5_source 0 0
VCAL cal_source 0 {vdd}
VCALB calb_source 0 0
RT0 t0_source t0 1k
RT1 t1_source t1 1k
RT2 t2_source t2 1k
RT3 t3_source t3 1k
RT4 t4_source t4 1k
RT5 t5_source t5 1k
RCAL_DRIVE cal_source cal 1k
RCALB_DRIVE calb_source calb 1k

Vrcal rcal rcal_meter 0
Rrcal rcal_meter 0 600k
Crcal rcal_meter 0 2p
Iprobe 0 rcal dc 0 ac 1

Viout iout iout_meter 0
Xload iout_meter iout_meter load_source 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vlevel level 0 1.0
Xreplica level level replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ireplica replica_source 0 1u
Elift lift 0 replica_source 0 1
Rlift lift load_source 1k

.control
set num_threads=1
op
let supply_level = v(vdd)
set supply = "$&supply_level"
echo "code output reference" > trim_codes.dat
foreach code 0 1 2 4 8 16 32 31 63
  foreach bit 0 1 2 3 4 5
    let level = (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1))) * $supply
    alter vt$bit dc = $&level
  end
  op
  let output = i(vrcal)
  let reference = i(vitrim)
  echo "$code $&output $&reference" >> trim_codes.dat
end

* RCAL capacitance on chip at code 32, from the pin admittance less the bench's 2 pF
foreach bit 0 1 2 3 4
  alter vt$bit dc = 0
end
alter vt5 dc = $supply
ac lin 1 100k 100k
let admittance = 1 / v(rcal)
let chip_ff = (imag(admittance) / (2 * pi * 100e3) - 2e-12) * 1e15
echo "trim_rcal_cap_ff = $&chip_ff"

* Output at codes 0 and 63 into IOUT at 1.0 V, with the half leg
alter vcal dc = 0
alter vcalb dc = $supply
echo "code iout" > trim_run.dat
foreach code 0 63
  foreach bit 0 1 2 3 4 5
    let level = (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1))) * $supply
    alter vt$bit dc = $&level
  end
  op
  let output = i(viout)
  echo "$code $&output" >> trim_run.dat
end
.endc
}]]
if {[catch {
    set table [measure::read_table [file join $work trim_codes.dat]]
    set outputs [dict create]
    set references {}
    foreach code [measure::column $table code] output [measure::column $table output] reference [measure::column $table reference] {
        dict set outputs [expr {int($code)}] $output
        lappend references $reference
    }
    set reference [lindex $references 0]
    set weights [model::leg_weights $outputs $reference $nref]
    set trim_cap [model::figure $trim_log trim_rcal_cap_ff]
    set run_table [measure::read_table [file join $work trim_run.dat]]
    lassign [measure::column $run_table iout] run_low run_high
    lassign [model::steering $outputs $run_low $run_high $reference $nref] steer half
} message]} {
    fail "trim: $message"
}

# Check that the legs add up at codes 31 and 63
set superposition 0.0
foreach code {31 63} {
    set predicted [model::word_current $weights $reference $nref $code]
    set measured [dict get $outputs $code]
    set superposition [expr {max($superposition, abs($predicted / $measured - 1) * 100)}]
}
puts [format "model_bench: trim base %.3f units, legs %s, at ITRIM %.5f uA" [dict get $weights BASE_UNITS] \
    [join [lmap bit {0 1 2 3 4 5} {format %.3f [dict get $weights WEIGHT$bit]}] " "] [expr {$reference * 1e6}]]

# Comparator, the project's own comparator bench
set comparator_text [read_file [file join $root benches comp.sp]]
set comparator_body [join [lrange [split $comparator_text \n] 1 end] \n]
regsub {\n\.end\s*$} $comparator_body "\n" comparator_body
set comp_log [run_deck model_comp "iref model parameters, comparator" $comparator_body]
if {[catch {
    set offset [model::figure $comp_log offset_mv]
    set comp_cap [model::figure $comp_log cin_ff]
    set delay_rise [model::figure $comp_log decision_rise_us]
    set delay_fall [model::figure $comp_log decision_fall_us]
    if {[model::figure $comp_log polarity_ok] != 1} {
        error "wrong polarity"
    }
} message]} {
    fail "comparator: $message"
}

# Write the parameter file
dict set parameters NREF $nref
dict set parameters TEMP_C $temperature
dict set parameters VDD_V $supply
set parameters [dict merge $parameters $weights]
dict set parameters HALF_UNITS $half
dict set parameters STEER_RATIO $steer
dict set parameters OFFSET_MV $offset
dict set parameters DELAY_RISE_US $delay_rise
dict set parameters DELAY_FALL_US $delay_fall
dict set parameters RCAL_OHM $rcal
dict set parameters CCAL_PF 2.0
dict set parameters CCHIP_FF [expr {$comp_cap + $trim_cap}]
dict set parameters VREF_V $vref
set parameter_file [file join $work model_params.txt]
write_file $parameter_file [join [lmap {name value} $parameters {format "%s = %.9g" $name $value}] \n]\n
puts "model_bench: parameters in $parameter_file"

# Whole circuit, DC search, then the decisions again at the codes tried
set supply_fixed [format %.6g $supply]
set whole_log [run_deck model_whole "iref model agreement, whole circuit" [string map [list @ROOT@ $root @SUPPLY@ $supply_fixed] {
.include "@ROOT@/benches/dc_fixture.spice"

.control
set num_threads=1
set supply = @SUPPLY@
source @ROOT@/benches/search.ngs
echo "transistor_code = $code"

* Decisions again, at the code of each trial
set index = 0
foreach trial 32 16 8 4 2 1
  let next = $index + 1
  set index = "$&next"
  let candidate = floor($code / (2 * $trial)) * 2 * $trial + $trial
  set candidate = "$&candidate"
  foreach bit 0 1 2 3 4 5
    let level = (floor($candidate / 2^$bit) - 2 * floor($candidate / 2^($bit + 1))) * $supply
    alter vtrim$bit dc = $&level
  end
  op
  let output_ua = i(vrcal_meter) * 1e6
  let difference_mv = (v(rcal) - 0.6) * 1e3
  let high = v(cmpo) gt $supply / 2
  echo "transistor $index code $candidate rcal_ua $&output_ua rcal_minus_vref_mv $&difference_mv cmpo $&high"
end

* Apply the word found and steer into the load
foreach bit 0 1 2 3 4 5
  let level = (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1))) * $supply
  alter vtrim$bit dc = $&level
end
alter vcal dc = 0
op
let output = i(viout) * 1e6
let output_v = v(iout)
echo "transistor_iout_ua = $&output"
echo "transistor_iout_v = $&output_v"
.endc
}]]
if {[catch {
    set transistor_code [expr {int([model::figure $whole_log transistor_code])}]
    set transistor_current [model::figure $whole_log transistor_iout_ua]
    set transistor_decisions [model::read_decisions $whole_log transistor]
} message]} {
    fail "whole circuit: $message"
}

# Model calibration in Icarus with the parameters
puts "model_bench: running the model in Icarus"
if {[catch {model::calibrate $root $work $parameters} model_log]} {
    fail $model_log
}
write_file [file join $work model_cal.log] $model_log
if {[catch {
    if {[model::figure $model_log done_found] != 1} {
        error "the model's search did not finish"
    }
    set model_code [expr {int([model::figure $model_log code])}]
    set model_current [model::figure $model_log iout_ua]
    set model_decisions [model::read_decisions $model_log decision]
    set difference [model::first_difference $model_decisions $transistor_decisions]
} message]} {
    puts stderr $model_log
    fail "model: $message"
}

# Explain a differing code by the first decision that differs
foreach model_decision $model_decisions transistor_decision $transistor_decisions {
    puts [format "model_bench: decision %d at code %2d: model %+.3f mV (offset %+.3f mV), CMPO %d; transistors %+.3f mV, CMPO %d" \
        [dict get $model_decision index] [dict get $model_decision code] \
        [dict get $model_decision rcal_mv] $offset [dict get $model_decision cmpo] \
        [dict get $transistor_decision rcal_mv] [dict get $transistor_decision cmpo]]
}
if {[dict size $difference] > 0} {
    set model_decision [dict get $difference model]
    set transistor_decision [dict get $difference transistor]
    puts [format "model_bench: codes differ from decision %d at code %d, where RCAL reads %.5f uA in the model and %.5f uA in the transistors (%+.3f%%), so V(RCAL) - VREF is %+.3f mV against %+.3f mV with a comparator offset of %+.3f mV" \
        [dict get $model_decision index] [dict get $model_decision code] \
        [dict get $model_decision current_ua] [dict get $transistor_decision current_ua] \
        [model::error_pct [dict get $model_decision current_ua] [dict get $transistor_decision current_ua]] \
        [dict get $model_decision rcal_mv] [dict get $transistor_decision rcal_mv] $offset]
}

# Figures
set error [model::error_pct $model_current $transistor_current]
puts "model_code = $model_code"
puts "transistor_code = $transistor_code"
puts [format "model_iout_ua = %.6f" $model_current]
puts [format "transistor_iout_ua = %.6f" $transistor_current]
puts [format "superposition_error_pct = %.4f" $superposition]
puts [format "error_signed_pct = %.4f" $error]
puts [format "error_pct = %.4f" [expr {abs($error)}]]
