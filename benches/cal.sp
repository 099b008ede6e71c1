iref power-up calibration, whole circuit with the search logic in d_cosim

.include ../circuits/iref_top.spice

* Ramp to the 1.6 V crossing and reset delay, which other runs may set
.param ramp_time = 10u
.param reset_delay = 0
.param crossing = {ramp_time}
.param vdd_start = {crossing + (vdd - 1.6) / 0.16e6 + 1n}
.csparam stop_time = {crossing + reset_delay + 240u}

* Integrate by Gear, because the trapezoidal rule rings from one time point to the
* next on the stiff nodes that the logic edges and the 1 ohm supply leave behind.
.option method=gear

* Supply ramp to 1.6 V in ramp_time, then on at 0.16 V/us
Vsupply supply_source 0 pwl(0 0 {crossing} 1.6 {vdd_start} {vdd})
Rsupply supply_source vdd_meter 1
Vidd vdd_meter vdd 0

* Reset released at the 1.6 V crossing, or reset_delay after it
Vreset reset_source 0 pwl(0 0 {crossing + reset_delay} 0 {crossing + reset_delay + 100n} {vdd})
Rreset reset_source reset_pin 1k
Xreset_buffer reset_pin 0 0 vdd vdd reset_logic sky130_fd_sc_hd__buf_1

* Enable tied high through 1 kOhm, which gives the power-up calibration
Ren vdd en_pin 1k
Xen_buffer en_pin 0 0 vdd vdd en_logic sky130_fd_sc_hd__buf_1

* Clock at 125 kHz from time zero
* The model's outputs sit at 0 until its first input event, while real flip-flops take
* their reset state as soon as they have supply. The clock therefore reaches the logic
* with no buffer on the ramping VDD, and its first edge at time zero sets the reset state.
Vclock clock_source 0 pulse(0 {vdd} 0 10n 10n 3.99u 8u)
Rclock clock_source clock_logic 1k

* External reference and precision resistor
* A fault run replaces the resistor by a very large one (pin open) or a very small one
* (pin shorted), and the stray stays.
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
Xiref vdd 0 iout rcal vref trim0 trim1 trim2 trim3 trim4 trim5 cal stby cmpo iref_top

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
save v(supply_source) v(vdd) v(done) v(railed) v(iout) i(viout) i(vrcal) i(vidd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
tran 100n $&stop_time
set wr_singlescale
set wr_vecnames
wrdata cal.dat v(supply_source) v(vdd) v(done) v(railed) v(iout) i(viout) i(vrcal) i(vidd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
.end
