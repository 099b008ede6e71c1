* iref_core A1 loop gain

VDD VDD 0 {vdd}
XCORE VDD 0 ITRIM ICMP SENSE SENSE_IN 0 VDD iref_core

* Output loads as in the core bench
XLT ITRIM ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=576 l=6 nf=72 ad=83.52 as=83.52 pd=1161 ps=1161
XLC ICMP ICMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Break the loop at the core's sense ports: the inductor closes it at DC, the
* source drives A1's input through the capacitor at AC. VOFF adds an input offset.
LBRK SENSE DOFF 1e12
VOFF DOFF SENSE_IN 0
CINJ INJ SENSE_IN 1
VINJ INJ 0 dc 0 ac 1

* Start the operating point with A1's input and D8 at mid-supply. Without it the
* schematic core at sf, 1.6 V and -40 C fell out of the stepping with D8 and A1's
* input half a volt apart, which the inductor forbids at DC.
.nodeset v(sense)={vdd / 2} v(sense_in)={vdd / 2}

.control
set num_threads=1

op
let vd8 = v(sense)
let vd8s = v(sense_in)
echo "  D8 $&vd8 V, A1 input $&vd8s V"
print v(xcore.d7) v(xcore.g) v(xcore.tail) v(xcore.na) v(xcore.a) v(xcore.b) v(xcore.x)

ac dec 40 0.01 100meg
let tloop = -v(sense) / v(sense_in)
let tdb = db(tloop)
let tph = 180 / pi * cph(tloop)
meas ac ugf_hz when tdb = 0 cross = 1
meas ac ph_ugf find tph at = ugf_hz
let dc_gain = tdb[0]
let ph_dc = tph[0]
let pm = 180 + ph_ugf - ph_dc
let pm = pm - 360 * floor((pm + 180) / 360)
let ugf_khz = ugf_hz / 1e3
echo "loop_dc_gain_db = $&dc_gain"
echo "ugf_khz = $&ugf_khz"
echo "phase_margin_deg = $&pm"

* Same loop with 10 mV of A1 input offset, both signs
* Solve the operating point before each AC run, because the AC analysis alone
* can settle on a low-gain solution that the closed loop never reaches.
foreach off 0.01 -0.01
  alter voff dc = $off
  op
  ac dec 20 0.01 100meg
  let tloop = -v(sense) / v(sense_in)
  let tdb = db(tloop)
  let tph = 180 / pi * cph(tloop)
  meas ac ugf_off when tdb = 0 cross = 1
  meas ac ph_off find tph at = ugf_off
  let pm = 180 + ph_off - tph[0]
  let pm = pm - 360 * floor((pm + 180) / 360)
  let g0 = tdb[0]
  echo "  offset $off V: dc gain $&g0 dB, phase margin $&pm deg"
  if $off > 0
    echo "phase_margin_pos_offset_deg = $&pm"
  else
    echo "phase_margin_neg_offset_deg = $&pm"
  end
end
.endc
.end
