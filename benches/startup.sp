* iref_core start-up bench

* Five cores, one start-up case each. Cores 2 and 3 start at the 1.6 V
* crossing from a held state that bench switches release at 100 ns. Core 5
* wakes from standby at a steady supply.
.param tramp = {(vdd - 1.6) / 0.16e6}
.model swclamp sw vt=0.5 vh=0.1 ron=10 roff=1e15

* Case 1, from zero with the 10 us ramp
V1 VDD1 0 PWL(0 0 10u 1.6 {10u + tramp} {vdd})
X1 VDD1 0 ITRIM1 ICMP1 SENSE1 SENSE1 0 VDD1 iref_core
VM1 ITRIML1 ITRIM1 0
XLT1 ITRIML1 ITRIML1 VDD1 VDD1 sky130_fd_pr__pfet_01v8 w=576 l=6 nf=72 ad=83.52 as=83.52 pd=1161 ps=1161
XLC1 ICMP1 ICMP1 VDD1 VDD1 sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Case 2, node A held for 20% of final current
V2 VDD2 0 PWL(0 1.6 {tramp} {vdd})
X2 VDD2 0 ITRIM2 ICMP2 SENSE2 SENSE2 0 VDD2 iref_core
VM2 ITRIML2 ITRIM2 0
XLT2 ITRIML2 ITRIML2 VDD2 VDD2 sky130_fd_pr__pfet_01v8 w=576 l=6 nf=72 ad=83.52 as=83.52 pd=1161 ps=1161
XLC2 ICMP2 ICMP2 VDD2 VDD2 sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
VHOLDA HOLDA 0 0.4
S2 HOLDA X2.A CTL 0 swclamp

* Case 3, A1 output held at VDD
V3 VDD3 0 PWL(0 1.6 {tramp} {vdd})
X3 VDD3 0 ITRIM3 ICMP3 SENSE3 SENSE3 0 VDD3 iref_core
VM3 ITRIML3 ITRIM3 0
XLT3 ITRIML3 ITRIML3 VDD3 VDD3 sky130_fd_pr__pfet_01v8 w=576 l=6 nf=72 ad=83.52 as=83.52 pd=1161 ps=1161
XLC3 ICMP3 ICMP3 VDD3 VDD3 sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
S3 VDD3 X3.G CTL 0 swclamp

* Case 4, 10 ms ramp to 1.6 V, then on at 0.16 V/us
V4 VDD4 0 PWL(0 0 10m 1.6 {10m + tramp} {vdd})
X4 VDD4 0 ITRIM4 ICMP4 SENSE4 SENSE4 0 VDD4 iref_core
VM4 ITRIML4 ITRIM4 0
XLT4 ITRIML4 ITRIML4 VDD4 VDD4 sky130_fd_pr__pfet_01v8 w=576 l=6 nf=72 ad=83.52 as=83.52 pd=1161 ps=1161
XLC4 ICMP4 ICMP4 VDD4 VDD4 sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Case 5, wake from standby at a steady supply
* The standby line comes from a 1 kOhm bench source through the hd buffer and
* inverter of iref_top, so the first operating point has every gate line at its rail.
V5 VDD5 0 {vdd}
X5 VDD5 0 ITRIM5 ICMP5 SENSE5 SENSE5 STBY5 STBYB5 iref_core
VM5 ITRIML5 ITRIM5 0
XLT5 ITRIML5 ITRIML5 VDD5 VDD5 sky130_fd_pr__pfet_01v8 w=576 l=6 nf=72 ad=83.52 as=83.52 pd=1161 ps=1161
XLC5 ICMP5 ICMP5 VDD5 VDD5 sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.param twake = 1u
Vwake wake_source 0 pwl(0 {vdd} {twake} {vdd} {twake + 100n} 0)
Rwake wake_source wake_pin 1k
Xstby_buffer wake_pin 0 0 VDD5 VDD5 STBY5 sky130_fd_sc_hd__buf_1
Xstbyb_inverter wake_pin 0 0 VDD5 VDD5 STBYB5 sky130_fd_sc_hd__inv_1
.csparam twake = {twake}

* Release of the held states; VEN disables the holds for the first operating point
VCTL CTLP 0 PWL(0 1 90n 1 100n 0)
VEN CTL CTLP 0

.control
set num_threads=1

* Find the node A voltage for 20% of final current in case 2 at 1.6 V
alter ven dc = -2
op
let ifin = i(vm2)
let vhold = v(x2.a) - 0.06
set ifin = "$&ifin"
set vhold = "$&vhold"
alter ven dc = 0
repeat 4
  alter vholda dc = $vhold
  op
  let vhold = $vhold + 0.035 * ln(0.2 * $ifin / i(vm2))
  set vhold = "$&vhold"
end
echo "  node A held at $vhold V"
alter vholda dc = $vhold

* Use Gear, since trapezoidal integration rings on the ammeters over the long ramp
option method=gear
tran 20n 10.3m 0 1u
let istart = i(vm2)[0]

* Settling of each case, from its own 1.6 V crossing to within 1% for good
let n = length(time) - 1
let f1 = i(vm1)[n]
let f2 = i(vm2)[n]
let f3 = i(vm3)[n]
let f4 = i(vm4)[n]
let f5 = i(vm5)[n]
let e1 = abs(i(vm1) / f1 - 1)
let e2 = abs(i(vm2) / f2 - 1)
let e3 = abs(i(vm3) / f3 - 1)
let e4 = abs(i(vm4) / f4 - 1)
let e5 = abs(i(vm5) / f5 - 1)
meas tran tc1 when v(vdd1) = 1.6 cross = 1
meas tran tc4 when v(vdd4) = 1.6 cross = 1
* Take the last time outside the 1% band, zero where it never leaves it
let tl1 = vecmax(time * (e1 gt 0.01))
let tl2 = vecmax(time * (e2 gt 0.01))
let tl3 = vecmax(time * (e3 gt 0.01))
let tl4 = vecmax(time * (e4 gt 0.01))
let tl5 = vecmax(time * (e5 gt 0.01))
let s1 = (tl1 - tc1) * 1e6
let s2 = tl2 * 1e6
let s3 = tl3 * 1e6
let s4 = (tl4 - tc4) * 1e6
if s4 < 0
  let s4 = 0
end
let s5 = (tl5 - twake) * 1e6
if s5 < 0
  let s5 = 0
end
let worst = s1
if s2 > worst
  let worst = s2
end
if s3 > worst
  let worst = s3
end
if s4 > worst
  let worst = s4
end
if s5 > worst
  let worst = s5
end

* Count a case that ends below half the nominal 1 uA as never started
let started = (f1 gt 0.5e-6) and (f2 gt 0.5e-6) and (f3 gt 0.5e-6) and (f4 gt 0.5e-6) and (f5 gt 0.5e-6)
if started = 0
  echo "startup: a case ended below 0.5 uA, so the core did not start"
  let worst = time[n] * 1e6
end
let frac = istart / f2
let ifinal = f1 * 1e6
echo "ic20_start_fraction = $&frac"
echo "final_ua = $&ifinal"
echo "settle_zero_us = $&s1"
echo "settle_ic20_us = $&s2"
echo "settle_a1_high_us = $&s3"
echo "settle_slow_us = $&s4"
echo "settle_wake_us = $&s5"
echo "settle_us = $&worst"

* Find where the start-up lets go, zero where it never does
let trel = 0
let irel = 0
meas tran trel when v(x1.y) = 0.8 fall = last
meas tran irel find i(vm1) at = trel
let relfrac = irel / f1
echo "release_fraction = $&relfrac"
.endc
.end
