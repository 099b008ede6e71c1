iref power-up calibration, whole circuit with the search logic in d_cosim

.include ../circuits/iref_top.spice
.param vdd_start = {10u + (vdd - 1.6) / 0.16e6 + 1n}

* Supply ramp, 0.16 V/us
Vsupply supply_source 0 pwl(0 0 10u 1.6 {vdd_start} {vdd})
Rsupply supply_source vdd_meter 1
Vidd vdd_meter vdd 0

* Reset released at the 1.6 V crossing, 125 kHz clock
Vreset reset_source 0 pwl(0 0 10u 0 10.1u {vdd})
Rreset reset_source reset_pin 1k
Vclock clock_source 0 pulse(0 {vdd} 4u 10n 10n 3.99u 8u)
Rclock clock_source clock_pin 1k
Xreset_buffer reset_pin 0 0 vdd vdd reset_logic sky130_fd_sc_hd__buf_1
Xclock_buffer clock_pin 0 0 vdd vdd clock_logic sky130_fd_sc_hd__buf_1

* External reference and precision resistor
Vref vref_source 0 0.6
Rref vref_source vref 1k
Vrcal rcal rcal_meter 0
Rcal rcal_meter 0 600k
Ccal rcal 0 2p

* Load: NMOS mirror input held at 1.0 V by a bench servo on its source
Viout iout iout_meter 0
Xload iout_meter iout_meter load_source 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Eservo load_source 0 vol = '0.5 + 50 * (1.0 - v(iout_meter))'

* Device under test
Xiref vdd 0 iout rcal vref trim0 trim1 trim2 trim3 trim4 trim5 cal cmpo iref_top

* Search logic
Abridge_in [cmpo reset_logic clock_logic] [cmpo_d reset_d clock_d] logic_in
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1n fall_delay=1n
Asearch [cmpo_d reset_d clock_d] [done_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] search
.model search d_cosim simulation="$ROOT/build/cosim/iref_sar_cosim.so"
Abridge_out [done_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] [done cal trim5 trim4 trim3 trim2 trim1 trim0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n

.control
set num_threads=1
save v(supply_source) v(vdd) v(done) v(iout) i(viout) i(vrcal) i(vidd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
tran 100n 250u
set wr_singlescale
set wr_vecnames
wrdata cal.dat v(supply_source) v(vdd) v(done) v(iout) i(viout) i(vrcal) i(vidd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
.end
