iref supply ripple, trim word held with CAL low

.include ../circuits/iref_top.spice

* Ripple frequency and length of the run, in periods
.param ripple_freq = 100k
.param ripple_pp = 0.1
.param settle_periods = 20
.param measure_periods = 4
.param ripple_centre = {min(max(vdd, 1.6 + ripple_pp / 2), 2.0 - ripple_pp / 2)}
.csparam ripple_freq = {ripple_freq}
.csparam settle_periods = {settle_periods}
.csparam measure_periods = {measure_periods}

* Supply with ripple through the bench supply's 1 Ohm
Vsupply supply_source 0 dc {ripple_centre} sin({ripple_centre} {ripple_pp / 2} {ripple_freq})
Rsupply supply_source vdd_meter 1
Vidd vdd_meter vdd 0

* Drive the word and CAL through hd buffers on VDD, which stand for the logic's outputs,
* from 1 kOhm bench sources that the search sets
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

* Find the word at the centre of the ripple, then steer into the load
op
let centre = v(supply_source)
set supply = "$&centre"
source $ROOT/benches/search.ngs
alter vcal dc = 0

* Take the output at the centre voltage with no ripple
op
let iout_dc = i(viout)
set iout_dc = "$&iout_dc"

* Run whole periods from the operating point, at least 200 time points a period
let period = 1 / ripple_freq
let settle_end = settle_periods * period
let stop_time = (settle_periods + measure_periods) * period
let max_step = period / 200
set period = "$&period"
set settle_end = "$&settle_end"
set stop_time = "$&stop_time"
set max_step = "$&max_step"
save v(vdd) i(viout)
tran $max_step $stop_time 0 $max_step

* Clear the results first, because a failed measure keeps its old value
let iout_mean = 0
let iout_high = 0
let iout_low = 0
let vdd_high = 0
let vdd_low = 0
let first_mean = 0
let last_mean = 0
meas tran iout_mean avg i(viout) from=$settle_end to=$stop_time
meas tran iout_high max i(viout) from=$settle_end to=$stop_time
meas tran iout_low min i(viout) from=$settle_end to=$stop_time
meas tran vdd_high max v(vdd) from=$settle_end to=$stop_time
meas tran vdd_low min v(vdd) from=$settle_end to=$stop_time

* Compare the first and last period measured, to show that the output has settled
let last_start = $stop_time - $period
set last_start = "$&last_start"
let first_end = $settle_end + $period
set first_end = "$&first_end"
meas tran first_mean avg i(viout) from=$settle_end to=$first_end
meas tran last_mean avg i(viout) from=$last_start to=$stop_time

* Stop unless the run reached its end and every measure found its window
let reached = time[length(time) - 1]
let missing = (iout_mean eq 0) + (iout_high eq 0) + (iout_low eq 0) + (vdd_high eq 0) + (vdd_low eq 0)
let missing = missing + (first_mean eq 0) + (last_mean eq 0) + (reached lt $stop_time * 0.999999)
if missing > 0
  echo "ripple: $&missing measures found no window"
  quit 1
end

let pp = (iout_high - iout_low) / iout_mean * 100
let shift = (iout_mean / $iout_dc - 1) * 100
let settle = (last_mean - first_mean) / iout_mean * 100
let vdd_pp = (vdd_high - vdd_low) * 1000
let dc_ua = $iout_dc * 1e6
let mean_ua = iout_mean * 1e6
echo "  IOUT $&dc_ua uA with no ripple, mean $&mean_ua uA with ripple"
echo "ripple_centre_v = $supply"
echo "ripple_freq_hz = $&ripple_freq"
echo "ripple_vdd_pp_mv = $&vdd_pp"
echo "ripple_pp_pct = $&pp"
echo "ripple_mean_shift_pct = $&shift"
echo "ripple_settle_pct = $&settle"
echo "ripple_code = $code"
.endc
.end
