iref standby and wake, whole circuit with the search logic in d_cosim

.include ../circuits/iref_top.spice

* Power-up calibration, then EN low for a standby and high again for a wake
.param ramp_time = 10u
.param crossing = {ramp_time}
.param vdd_start = {crossing + (vdd - 1.6) / 0.16e6 + 1n}
.param sleep_time = {crossing + 160u}
* EN rises 100 ns after a clock edge, the worst phase for the wake time
.param wake_time = {sleep_time + 62.05u}
.csparam stop_time = {wake_time + 130u}

* Integrate by Gear, because the trapezoidal rule rings from one time point to the
* next on the stiff nodes that the logic edges and the 1 ohm supply leave behind.
.option method=gear

* Supply ramp to 1.6 V in ramp_time, then on at 0.16 V/us
Vsupply supply_source 0 pwl(0 0 {crossing} 1.6 {vdd_start} {vdd})
Rsupply supply_source vdd_meter 1
Vsupply_meter vdd_meter vdd 0

* Reset released at the 1.6 V crossing
Vreset reset_source 0 pwl(0 0 {crossing} 0 {crossing + 100n} {vdd})
Rreset reset_source reset_pin 1k
Xreset_buffer reset_pin 0 0 vdd vdd reset_logic sky130_fd_sc_hd__buf_1

* Enable high from the start, low from sleep_time to wake_time
Ven en_source 0 pwl(0 0 {crossing} 1.6 {vdd_start} {vdd} {sleep_time} {vdd} {sleep_time + 100n} 0 {wake_time} 0 {wake_time + 100n} {vdd})
Ren en_source en_pin 1k
Xen_buffer en_pin 0 0 vdd vdd en_logic sky130_fd_sc_hd__buf_1

* Clock at 125 kHz from time zero
* The model's outputs sit at 0 until its first input event, while real flip-flops take
* their reset state as soon as they have supply. The clock therefore reaches the logic
* with no buffer on the ramping VDD, and its first edge at time zero sets the reset state.
Vclock clock_source 0 pulse(0 {vdd} 0 10n 10n 3.99u 8u)
Rclock clock_source clock_logic 1k

* External reference and precision resistor
.param rcal_resistance = 600k
Vref vref_source 0 0.6
Rref vref_source vref 1k
Vrcal rcal rcal_meter 0
Rcal rcal_meter 0 {rcal_resistance}
Ccal rcal 0 2p

* Load: NMOS mirror input lifted to 1.0 V by a replica
* A replica of the load device carries 1 uA with its drain at 1.0 V, and its source level
* is copied onto the load's source. IOUT then sits at 1.0 V at 1 uA at every corner and
* temperature with no loop around the output. A servo wound up to tens of volts while the
* output was in RCAL and rang on the load in the transient.
Viout iout iout_meter 0
Xload iout_meter iout_meter load_source 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vlevel level 0 1.0
Xreplica level level replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ireplica replica_source 0 1u
Elift lift 0 replica_source 0 1
Rlift lift load_source 1k

* Device under test
Vidd vdd vdd_top 0
Xiref vdd_top 0 iout rcal vref trim0 trim1 trim2 trim3 trim4 trim5 cal stby cmpo iref_top

* Search logic
Abridge_in [en_logic cmpo reset_logic clock_logic] [en_d cmpo_d reset_d clock_d] logic_in
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1n fall_delay=1n
Asearch [en_d cmpo_d reset_d clock_d] [stby_d railed_d done_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] search
.model search d_cosim simulation="$ROOT/build/cosim/iref_sar_cosim.so"
Abridge_out [stby_d railed_d done_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] [stby_logic railed done cal_logic trim5_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n

* Drive the word, CAL and STBY from VDD, as the logic's own output cells do
Xcal_driver cal_logic 0 0 vdd vdd cal sky130_fd_sc_hd__buf_1
Xstby_driver stby_logic 0 0 vdd vdd stby sky130_fd_sc_hd__buf_1
Xtrim5_driver trim5_logic 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_1
Xtrim4_driver trim4_logic 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
Xtrim3_driver trim3_logic 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
Xtrim2_driver trim2_logic 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
Xtrim1_driver trim1_logic 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
Xtrim0_driver trim0_logic 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(vdd) v(en_pin) v(stby) v(cal) v(done) v(railed) i(viout) i(vrcal) i(vidd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
tran 100n $&stop_time
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(vdd) v(en_pin) v(stby) v(cal) v(done) v(railed) i(viout) i(vrcal) i(vidd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
.end
