# Final check of the routed search logic

set results $::env(FLOW_RESULTS)
set check_dir $::env(FLOW_CHECK_DIR)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Load the final layout at both timing corners and two leakage corners
# The kit's hd cells have no 105 C or 2.0 V view, so ff at 100 C and 1.95 V stands in for ff_hot.
read_db $results/6_final.odb
define_corners slow fast typical hot
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_liberty -corner typical $lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty -corner hot $lib_dir/sky130_fd_sc_hd__ff_100C_1v95.lib
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

proc read_report {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Check that every endpoint and port is constrained
check_setup -verbose > $check_dir/check_setup.rpt
set warnings [string trim [read_report $check_dir/check_setup.rpt]]
puts "figure unconstrained_lines [expr {$warnings eq "" ? 0 : [llength [split $warnings \n]]}]"

# Report the worst slack at each corner
foreach corner {slow fast} {
    puts "figure setup_$corner [worst_slack -max -corner $corner]"
    puts "figure hold_$corner [worst_slack -min -corner $corner]"
    report_checks -path_delay max -corner $corner -format full_clock_expanded > $check_dir/setup_$corner.rpt
    report_checks -path_delay min -corner $corner -format full_clock_expanded > $check_dir/hold_$corner.rpt
}

# Report the leakage current at the typical and hot corners, as it flows in standby
foreach {corner supply} {typical 1.80 hot 1.95} {
    report_power -corner $corner -digits 4 > $check_dir/power_$corner.rpt
    set text [read_report $check_dir/power_$corner.rpt]
    if {![regexp -line {^Total\s+\S+\s+\S+\s+(\S+)} $text -> leakage]} {
        error "no total in the $corner power report"
    }
    puts "figure leakage_${corner}_na [expr {$leakage / $supply * 1e9}]"
}

# Check antennas and design rules on the final layout
puts "figure antenna_nets [check_antennas -report_file $check_dir/antennas.rpt]"
drt::check_drc -output_file $check_dir/final_drc.rpt
puts "figure final_check_done 1"
