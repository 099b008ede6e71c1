iref supply step, 1.6 to 2.0 V in 1 us with the trim word held

.include ../circuits/iref_top.spice
.param step_low = 1.6
.param step_high = 2.0

* Step the supply through the bench supply's 1 Ohm
Vsupply supply_source 0 pwl(0 {step_low} 20u {step_low} 21u {step_high})
Rsupply supply_source vdd_meter 1
Vidd vdd_meter vdd 0

* Drive the word and CAL through the hd buffers that the logic's outputs use, so that
* they follow VDD through the step, from 1 kOhm bench sources that the search sets
Vtrim0 trim0_source 0 0
Vtrim1 trim1_source 0 0
Vtrim2 trim2_source 0 0
Vtrim3 trim3_source 0 0
Vtrim4 trim4_source 0 0
Vtrim5 trim5_source 0 0
Vcal cal_source 0 0
Rtrim0 trim0_source trim0_bench 1k
Rtrim1 trim1_source trim1_bench 1k
Rtrim2 trim2_source trim2_bench 1k
Rtrim3 trim3_source trim3_bench 1k
Rtrim4 trim4_source trim4_bench 1k
Rtrim5 trim5_source trim5_bench 1k
Rcal cal_source cal_bench 1k
Xtrim0_driver trim0_bench 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
Xtrim1_driver trim1_bench 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
Xtrim2_driver trim2_bench 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
Xtrim3_driver trim3_bench 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
Xtrim4_driver trim4_bench 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
Xtrim5_driver trim5_bench 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_1
Xcal_driver cal_bench 0 0 vdd vdd cal sky130_fd_sc_hd__buf_1

* Connect the external reference and precision resistor
Vref vref_source 0 0.6
Rref vref_source vref 1k
Vrcal_meter rcal rcal_meter 0
Rrcal rcal_meter 0 600k
Crcal rcal 0 2p

* Load IOUT with an NMOS mirror input, lifted to 1.0 V by a replica as in the other benches
Viout iout iout_meter 0
Xload iout_meter iout_meter load_source 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vlevel level 0 1.0
Xreplica level level replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ireplica replica_source 0 1u
Elift lift 0 replica_source 0 1
Rlift lift load_source 1k
Xcmpo_load cmpo 0 0 vdd vdd cmpo_logic sky130_fd_sc_hd__buf_1

* Standby line held low through 1 kOhm, as the logic holds it in operation
Vstby stby_source 0 0
Rstby stby_source stby 1k

Xiref vdd 0 iout rcal vref trim0 trim1 trim2 trim3 trim4 trim5 cal stby cmpo iref_top

.control
set num_threads=1

* Find the word at 1.6 V and the corner's temperature, then steer into the load
op
let supply_level = v(supply_source)
set supply = "$&supply_level"
source $ROOT/benches/search.ngs
alter vcal dc = 0

save v(vdd) v(iout) i(viout) i(vidd)
tran 20n 220u 0 100n

* Take the levels just before the step and at the end of the run
meas tran iout_before_a avg i(viout) from=15u to=20u
let n = length(time) - 1
let final = i(viout)[n]
let ibefore = iout_before_a * 1e6
let iafter = final * 1e6

* Find the peak deviation from the level before the step, with its sign
let deviation = (i(viout) / iout_before_a - 1) * 100
let after_step = time ge 20u
let highest = vecmax(deviation * after_step)
let lowest = vecmin(deviation * after_step)
let peak = highest
if abs(lowest) > abs(highest)
  let peak = lowest
end

* Time the recovery from the start of the step until IOUT stays within 1% of its final level
let outside = abs(i(viout) / final - 1) gt 0.01
let last_outside = vecmax(time * outside * after_step)
let recover = (last_outside - 20u) * 1e6
if last_outside = 0
  let recover = 0
end
let shift = (final / iout_before_a - 1) * 100
let vdd_final = v(vdd)[n]
let viout_final = v(iout)[n]

echo "iout_before_ua = $&ibefore"
echo "iout_after_ua = $&iafter"
echo "step_peak_pct = $&peak"
echo "step_recover_us = $&recover"
echo "step_shift_pct = $&shift"
echo "vdd_after_v = $&vdd_final"
echo "viout_v = $&viout_final"
echo "step_code = $code"
.endc
.end
