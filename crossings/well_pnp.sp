iref core with the parasitic PNPs of the M9 and M12 well

* Scale of the PNPs against their drawn areas, for a sensitivity run
.param pnp_scale = 1

* Emitter areas (um2), the source junctions of M9 and M12 as the schematic and Magic give them
* The kit's 3.4 um square PNP has 11.56 um2 of emitter and no area parameter, so its
* multiplicity carries the ratio.
.param source_area_m9 = 58
.param source_area_m12 = 4.64
.param emitter_area = 11.56

VDD VDD 0 {vdd}

* Core as drawn, loaded as in the core bench
XCORE VDD 0 ITRIM ICMP SENSE SENSE 0 VDD iref_core
VMT ITRIML ITRIM 0
XLT ITRIML ITRIML VDD VDD sky130_fd_pr__pfet_01v8 w=576 l=6 nf=72 ad=83.52 as=83.52 pd=1161 ps=1161
VMC ICMPL ICMP 0
XLC ICMPL ICMPL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Same core and loads with the PNPs added
XPCORE VDD 0 PITRIM PICMP PSENSE PSENSE 0 VDD iref_core
VPMT PITRIML PITRIM 0
XPLT PITRIML PITRIML VDD VDD sky130_fd_pr__pfet_01v8 w=576 l=6 nf=72 ad=83.52 as=83.52 pd=1161 ps=1161
VPMC PICMPL PICMP 0
XPLC PICMPL PICMPL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Place a vertical PNP under each p+ source in the well on T, collector in the substrate
* The emitters reach the core's nets S9 and A, which are labelled in the drawn top cell.
VE9 xpcore.s9 E9 0
XQ9 0 xpcore.t E9 sky130_fd_pr__pnp_05v5_W3p40L3p40 m={pnp_scale * source_area_m9 / emitter_area}
VE12 xpcore.a E12 0
XQ12 0 xpcore.t E12 sky130_fd_pr__pnp_05v5_W3p40L3p40 m={pnp_scale * source_area_m12 / emitter_area}

.control
set num_threads=1

* Operating point at the corner's own supply and temperature
op
let i6 = i(vmt) * 1e6
let i6_pnp = i(vpmt) * 1e6
let shift = (i6_pnp / i6 - 1) * 100
let ie9 = i(ve9) * 1e9
let ie12 = i(ve12) * 1e9
echo "i6_ua = $&i6"
echo "i6_pnp_ua = $&i6_pnp"
echo "i6_shift_pct = $&shift"
echo "pnp_ie9_na = $&ie9"
echo "pnp_ie12_na = $&ie12"

* Read the forward bias of the core without PNPs, which also proves that the nets resolve
let vsource9 = (v(xcore.s9) - v(xcore.t)) * 1000
let vsource12 = (v(xcore.a) - v(xcore.t)) * 1000
echo "vsource9_mv = $&vsource9"
echo "vsource12_mv = $&vsource12"

* Reference point, 1.8 V and 27 C
alter vdd dc = 1.8
option temp = 27
op
let i27 = i(vmt) * 1e6
let i27_pnp = i(vpmt) * 1e6
set i27 = "$&i27"
set i27_pnp = "$&i27_pnp"

* Temperature sweep at 1.8 V
dc temp -40 105 5
let itemp = i(vmt) * 1e6
let itemp_pnp = i(vpmt) * 1e6
let drift = (vecmax(itemp) - vecmin(itemp)) / $i27 / 145 * 1e6
let drift_pnp = (vecmax(itemp_pnp) - vecmin(itemp_pnp)) / $i27_pnp / 145 * 1e6
let drift_shift = drift_pnp - drift
echo "drift_ppm = $&drift"
echo "drift_pnp_ppm = $&drift_pnp"
echo "drift_shift_ppm = $&drift_shift"

* Read the emitters and their forward bias at 105 C
let last = length(itemp) - 1
let ie9_hot = i(ve9)[last] * 1e9
let ie12_hot = i(ve12)[last] * 1e9
let vsource9_hot = (v(xpcore.s9)[last] - v(xpcore.t)[last]) * 1000
let vsource12_hot = (v(xpcore.a)[last] - v(xpcore.t)[last]) * 1000
let ihot = itemp[last]
let ihot_pnp = itemp_pnp[last]
let shift_hot = (ihot_pnp / ihot - 1) * 100
echo "  105 C: I6 $&ihot uA without, $&ihot_pnp uA with the PNPs"
echo "pnp_ie9_105c_na = $&ie9_hot"
echo "pnp_ie12_105c_na = $&ie12_hot"
echo "pnp_vsource9_105c_mv = $&vsource9_hot"
echo "pnp_vsource12_105c_mv = $&vsource12_hot"
echo "i6_shift_105c_pct = $&shift_hot"
.endc
.end
