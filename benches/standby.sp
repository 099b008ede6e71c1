iref standby supply current and the leakage of the open standby switches

.include ../circuits/iref_top.spice

* Supply, with an ammeter on iref_top alone
Vsupply supply_source 0 {vdd}
Rsupply supply_source vdd 1
Vidd vdd vdd_top 0

* Word, CAL and STBY from 1 kOhm bench sources, as the logic holds them in standby
Vtrim0 trim0_source 0 0
Vtrim1 trim1_source 0 0
Vtrim2 trim2_source 0 0
Vtrim3 trim3_source 0 0
Vtrim4 trim4_source 0 0
Vtrim5 trim5_source 0 {vdd}
Vcal cal_source 0 {vdd}
Vstby stby_source 0 {vdd}
Rtrim0 trim0_source trim0 1k
Rtrim1 trim1_source trim1 1k
Rtrim2 trim2_source trim2 1k
Rtrim3 trim3_source trim3 1k
Rtrim4 trim4_source trim4 1k
Rtrim5 trim5_source trim5 1k
Rcal cal_source cal 1k
Rstby stby_source stby 1k

* External reference and precision resistor
Vref vref_source 0 0.6
Rref vref_source vref 1k
Vrcal_meter rcal rcal_meter 0
Rrcal rcal_meter 0 600k
Crcal rcal 0 2p

* Load: NMOS mirror input lifted to 1.0 V by a replica, as in the other benches
Viout iout iout_meter 0
Xload iout_meter iout_meter load_source 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vlevel level 0 1.0
Xreplica level level replica_source 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ireplica replica_source 0 1u
Elift lift 0 replica_source 0 1
Rlift lift load_source 1k
Xcmpo_load cmpo 0 0 vdd vdd cmpo_logic sky130_fd_sc_hd__buf_1

Xiref vdd_top 0 iout rcal vref trim0 trim1 trim2 trim3 trim4 trim5 cal stby cmpo iref_top

* Copies of the core's standby switches, open, for their leakage at the operating point
* Each copy sees the voltages that its switch sees in operation, which the control block
* copies from the first operating point. tests/run.tcl checks them against the core.
Vleak_a leak_a 0 0
Vleak_x leak_x 0 0
Vleak_d7 leak_d7 0 0
Vleak_d8 leak_d8 0 0
Vleak_g leak_g 0 0
Vleak_itrim leak_itrim 0 0
Vleak_kn leak_kn 0 0
Vleak_supply leak_supply 0 {vdd}
XQA leak_a 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQX leak_x 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQD leak_d7 leak_supply leak_supply leak_supply sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQD8 leak_d8 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQG leak_g leak_supply leak_supply leak_supply sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQT leak_itrim leak_supply leak_supply leak_supply sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQK leak_kn leak_supply leak_supply leak_supply sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1

* Standby, word 32 held with CAL high
op
let standby = i(vidd) * 1e9
let itrim_standby = v(xiref.itrim)
let a_standby = v(xiref.xcore.a)
echo "standby_na = $&standby"
echo "standby_itrim_v = $&itrim_standby"
echo "standby_a_v = $&a_standby"

* Operation, word 32 with CAL low
alter vstby dc = 0
alter vcal dc = 0
op
let running = i(vidd) * 1e6
echo "operating_ua = $&running"
let va = v(xiref.xcore.a)
let vx = v(xiref.xcore.x)
let vd7 = v(xiref.xcore.d7)
let vd8 = v(xiref.sense)
let vg = v(xiref.xcore.g)
let vitrim = v(xiref.itrim)
let vkn = v(xiref.xcore.kn)
let vsupply = v(vdd_top)
set va = "$&va"
set vx = "$&vx"
set vd7 = "$&vd7"
set vd8 = "$&vd8"
set vg = "$&vg"
set vitrim = "$&vitrim"
set vkn = "$&vkn"
set vsupply = "$&vsupply"
alter vleak_a dc = $va
alter vleak_x dc = $vx
alter vleak_d7 dc = $vd7
alter vleak_d8 dc = $vd8
alter vleak_g dc = $vg
alter vleak_itrim dc = $vitrim
alter vleak_kn dc = $vkn
alter vleak_supply dc = $vsupply
op

* Current of each open switch into its node, positive either way
let leak_a = abs(i(vleak_a)) * 1e9
let leak_x = abs(i(vleak_x)) * 1e9
let leak_d7 = abs(i(vleak_d7)) * 1e9
let leak_d8 = abs(i(vleak_d8)) * 1e9
let leak_g = abs(i(vleak_g)) * 1e9
let leak_itrim = abs(i(vleak_itrim)) * 1e9
let leak_kn = abs(i(vleak_kn)) * 1e9
let worst = leak_a
if leak_x > worst
  let worst = leak_x
end
if leak_d7 > worst
  let worst = leak_d7
end
if leak_d8 > worst
  let worst = leak_d8
end
if leak_g > worst
  let worst = leak_g
end
if leak_itrim > worst
  let worst = leak_itrim
end
if leak_kn > worst
  let worst = leak_kn
end
echo "leak_a_na = $&leak_a"
echo "leak_x_na = $&leak_x"
echo "leak_d7_na = $&leak_d7"
echo "leak_d8_na = $&leak_d8"
echo "leak_g_na = $&leak_g"
echo "leak_itrim_na = $&leak_itrim"
echo "leak_kn_na = $&leak_kn"
echo "switch_leak_na = $&worst"
.endc
.end
