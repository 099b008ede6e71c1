* DC bench fixture of the whole current reference

.include ../circuits/iref_top.spice

* Supply and trim word from bench sources
Vsupply supply_source 0 {vdd}
Rsupply supply_source vdd 1
Vtrim0 trim0_source 0 0
Vtrim1 trim1_source 0 0
Vtrim2 trim2_source 0 0
Vtrim3 trim3_source 0 0
Vtrim4 trim4_source 0 0
Vtrim5 trim5_source 0 0
Vcal cal_source 0 0
Rtrim0 trim0_source trim0 1k
Rtrim1 trim1_source trim1 1k
Rtrim2 trim2_source trim2 1k
Rtrim3 trim3_source trim3 1k
Rtrim4 trim4_source trim4 1k
Rtrim5 trim5_source trim5 1k
Rcal cal_source cal 1k

* External reference and precision resistor
Vref vref_source 0 0.6
Rref vref_source vref 1k
Vrcal_meter rcal rcal_meter 0
Rrcal rcal_meter 0 600k
Crcal rcal 0 2p

* Load: NMOS mirror input lifted to 1.0 V by a replica, as in the power-up bench
* A replica of the load device at 1 uA with its drain at 1.0 V sets the lift, so IOUT
* sits at 1.0 V at every corner, supply and temperature of the sweeps with no loop.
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
