* iref_core dc bench

* Supply, with an ammeter on the core alone
VDD VDD 0 {vdd}
VMD VDD VDDC 0
XCORE VDDC 0 ITRIM ICMP SENSE SENSE 0 VDDC iref_core

* Load ITRIM with a PMOS diode like the trim reference (half its width, so
* ITRIM sits a little lower than in the assembled circuit)
VMT ITRIML ITRIM 0
XLT ITRIML ITRIML VDD VDD sky130_fd_pr__pfet_01v8 w=576 l=6 nf=72 ad=83.52 as=83.52 pd=1161 ps=1161

* Load ICMP with a PMOS diode like the comparator bias input, through a
* bench switch that stands for the comparator cutting its bias when off
VMC ICMPL ICMPS 0
SCMP ICMPS ICMP CMPON 0 swcmp
VCMPON CMPON 0 1
.model swcmp sw vt=0.5 vh=0.1 ron=10 roff=1e15
XLC ICMPL ICMPL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1

* Operating point at the corner's own supply and temperature
op
let i6 = i(vmt) * 1e6
let icmp = i(vmc) * 1e6
let idd = i(vmd) * 1e6
let vitrim = v(itrim)
echo "i6_ua = $&i6"
echo "icmp_ua = $&icmp"
echo "idd_ua = $&idd"
echo "itrim_v = $&vitrim"
set i6 = "$&i6"

* Comparator bias cut, ICMP falls to VSS
alter vcmpon dc = 0
op
let ioff = i(vmt) * 1e6
let shift = (ioff / $i6 - 1) * 100
let vicmp = v(icmp)
echo "  ICMP cut: ICMP at $&vicmp V"
echo "icmp_off_shift_pct = $&shift"
alter vcmpon dc = 1

* Reference point, 1.8 V and 27 C
alter vdd dc = 1.8
option temp = 27
op
let i27 = i(vmt) * 1e6
set i27 = "$&i27"
echo "i6_27c_ua = $i27"

* Temperature sweep at 1.8 V
dc temp -40 105 5
let itemp = i(vmt) * 1e6
let drift = (vecmax(itemp) - vecmin(itemp)) / $i27 / 145 * 1e6
let icold = itemp[0]
let ihot = itemp[length(itemp) - 1]
echo "  -40 C: $&icold uA, 105 C: $&ihot uA"
print itemp
echo "drift_ppm = $&drift"

* Supply sweep at 27 C
option temp = 27
dc vdd 1.6 2.0 0.2
let isup = i(vmt) * 1e6
let ilow = isup[0]
let ihigh = isup[2]
let line = (ihigh - ilow) / $i27 / 0.4 * 100
echo "  1.6 V: $&ilow uA, 2.0 V: $&ihigh uA"
echo "line_pct_per_v = $&line"
.endc
.end
