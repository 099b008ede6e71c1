iref supply rejection, ac from VDD to I6 and IOUT with the A1 loop closed

* Word held with CAL low, at the code that the corner's search finds
.param code = 32
.param centre = {min(max(vdd, 1.65), 1.95)}
.param bit0 = {floor(code / 1) - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit3 = {floor(code / 8) - 2 * floor(code / 16)}
.param bit4 = {floor(code / 16) - 2 * floor(code / 32)}
.param bit5 = {floor(code / 32) - 2 * floor(code / 64)}

* Supply at the ripple bench's centre, with the ac drive on it
Vsupply vdd 0 dc {centre} ac 1

* Core with the A1 loop closed, I6 through an ammeter into the trim mirror
Xcore vdd 0 itrim_core icmp sense sense 0 vdd iref_core
Vi6 itrim_core itrim 0
Xtrim vdd 0 itrim t0 t1 t2 t3 t4 t5 0 vdd rcal iout iref_trim
Xcomp vdd 0 rcal vref 0 vdd icmp cmpo iref_comp

* Word from bench sources at the rails
Et0 t0 0 vdd 0 {bit0}
Et1 t1 0 vdd 0 {bit1}
Et2 t2 0 vdd 0 {bit2}
Et3 t3 0 vdd 0 {bit3}
Et4 t4 0 vdd 0 {bit4}
Et5 t5 0 vdd 0 {bit5}

* External resistor and reference
Rrcal rcal 0 600k
Crcal rcal 0 2p
Vref vref_source 0 0.6
Rref vref_source vref 1k

* IOUT into an NMOS diode lifted to 1.0 V, as in the ripple bench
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
let i6_dc = i(vi6)
let iout_dc = i(viout)
set i6_dc = "$&i6_dc"
set iout_dc = "$&iout_dc"

* Print each current in % peak to peak for 100 mV peak to peak, and how far
* each gate line follows VSS (to_vss) or VDD (to_vdd) per volt of ripple
foreach freq 20k 100k 300k 500k 1meg
  ac lin 1 $freq $freq
  let i6_pct = mag(i(vi6)) * 0.1 / abs($i6_dc) * 100
  let iout_pct = mag(i(viout)) * 0.1 / abs($iout_dc) * 100
  echo "i6_pct_$freq = $&i6_pct"
  echo "iout_pct_$freq = $&iout_pct"
  foreach node xcore.a xcore.b xcore.d7 sense xcore.g xcore.x itrim xtrim.x xtrim.sum
    let to_vss = mag(v($node))
    let to_vdd = mag(1 - v($node))
    echo "  $freq $node to_vss $&to_vss to_vdd $&to_vdd"
  end
end
.endc
.end
