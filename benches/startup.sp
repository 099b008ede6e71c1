* iref_core start-up bench

* Five cores, one start-up case each. Cores 2 and 3 start at the 1.6 V
* crossing from a held state that bench switches release at 100 ns. Core 5
* wakes from standby at a steady supply. Cores 1, 2, 3 and 5 run together
* over a short window with the supply of core 4 at zero, and core 4 then runs
* its 10 ms ramp alone with the other supplies at zero, so that no run pays
* for the long ramp of the others.
.param tramp = {(vdd - 1.6) / 0.16e6}
.param fast = 1
.param slow = {1 - fast}
.param window = 200u
.model swclamp sw vt=0.5 vh=0.1 ron=10 roff=1e15

* Case 1, from zero with the 10 us ramp
V1 VDD1 0 PWL(0 0 10u {1.6 * fast} {10u + tramp} {vdd * fast})
X1 VDD1 0 ITRIM1 ICMP1 SENSE1 SENSE1 0 VDD1 iref_core
VM1 ITRIML1 ITRIM1 0
XLT1 ITRIML1 ITRIML1 VDD1 VDD1 sky130_fd_pr__pfet_01v8 w=576 l=6 nf=72 ad=83.52 as=83.52 pd=1161 ps=1161
XLC1 ICMP1 ICMP1 VDD1 VDD1 sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Case 2, node A held for 20% of final current
V2 VDD2 0 PWL(0 {1.6 * fast} {tramp} {vdd * fast})
X2 VDD2 0 ITRIM2 ICMP2 SENSE2 SENSE2 0 VDD2 iref_core
VM2 ITRIML2 ITRIM2 0
XLT2 ITRIML2 ITRIML2 VDD2 VDD2 sky130_fd_pr__pfet_01v8 w=576 l=6 nf=72 ad=83.52 as=83.52 pd=1161 ps=1161
XLC2 ICMP2 ICMP2 VDD2 VDD2 sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
VHOLDA HOLDA 0 0.4
S2 HOLDA X2.A CTL 0 swclamp

* Case 3, A1 output held at VDD
V3 VDD3 0 PWL(0 {1.6 * fast} {tramp} {vdd * fast})
X3 VDD3 0 ITRIM3 ICMP3 SENSE3 SENSE3 0 VDD3 iref_core
VM3 ITRIML3 ITRIM3 0
XLT3 ITRIML3 ITRIML3 VDD3 VDD3 sky130_fd_pr__pfet_01v8 w=576 l=6 nf=72 ad=83.52 as=83.52 pd=1161 ps=1161
XLC3 ICMP3 ICMP3 VDD3 VDD3 sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
S3 VDD3 X3.G CTL 0 swclamp

* Case 4, 10 ms ramp to 1.6 V, then on at 0.16 V/us
V4 VDD4 0 PWL(0 0 10m {1.6 * slow} {10m + tramp} {vdd * slow})
X4 VDD4 0 ITRIM4 ICMP4 SENSE4 SENSE4 0 VDD4 iref_core
VM4 ITRIML4 ITRIM4 0
XLT4 ITRIML4 ITRIML4 VDD4 VDD4 sky130_fd_pr__pfet_01v8 w=576 l=6 nf=72 ad=83.52 as=83.52 pd=1161 ps=1161
XLC4 ICMP4 ICMP4 VDD4 VDD4 sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Case 5, wake from standby at a steady supply
* The standby line comes from a 1 kOhm bench source through the hd buffer and
* inverter of iref_top, so the first operating point has every gate line at its rail.
V5 VDD5 0 {vdd * fast}
X5 VDD5 0 ITRIM5 ICMP5 SENSE5 SENSE5 STBY5 STBYB5 iref_core
VM5 ITRIML5 ITRIM5 0
XLT5 ITRIML5 ITRIML5 VDD5 VDD5 sky130_fd_pr__pfet_01v8 w=576 l=6 nf=72 ad=83.52 as=83.52 pd=1161 ps=1161
XLC5 ICMP5 ICMP5 VDD5 VDD5 sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.param twake = 1u
Vwake wake_source 0 pwl(0 {vdd * fast} {twake} {vdd * fast} {twake + 100n} 0)
Rwake wake_source wake_pin 1k
Xstby_buffer wake_pin 0 0 VDD5 VDD5 STBY5 sky130_fd_sc_hd__buf_1
Xstbyb_inverter wake_pin 0 0 VDD5 VDD5 STBYB5 sky130_fd_sc_hd__inv_1
.csparam twake = {twake}
.csparam window = {window}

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

* Run the four fast cases over the short window. Gear, since trapezoidal
* integration rings on the ammeters.
option method=gear
tran 20n $&window 0 0.5u
let istart = i(vm2)[0]
let n = length(time) - 1
let frac = istart / i(vm2)[n]
echo "ic20_start_fraction = $&frac"
let ifinal = i(vm1)[n] * 1e6
echo "final_ua = $&ifinal"

* Take the last time outside the 1% band from each case's own start, zero
* where it never leaves it, and count a case that ends below half the nominal
* 1 uA as never started
meas tran tc1 when v(vdd1) = 1.6 cross = 1
let starts = vector(5) * 0
let starts[0] = tc1
let starts[4] = twake
let settle = vector(5) * 0
let released = vector(5) * 0
let lowest = vector(5) * 0
let before = n - 1
let started = 1
let line1 = v(x1.y) - v(vdd1) / 2
let line2 = v(x2.y) - v(vdd2) / 2
let line3 = v(x3.y) - v(vdd3) / 2
let line5 = v(x5.y) - v(vdd5) / 2
let supply1 = v(vdd1)
let supply2 = v(vdd2)
let supply3 = v(vdd3)
let supply5 = v(vdd5)
foreach case 1 2 3 5
  let current = i(vm$case)
  let final = current[n]
  let outside = abs(current / final - 1) gt 0.01
  let index = $case - 1
  let settle[index] = (vecmax(time * outside) - starts[index]) * 1e6
  if settle[index] < 0
    let settle[index] = 0
  end
  if final < 0.5e-6
    let started = 0
  end

  * Count the falls of the start-up's output Y through half the supply, once the
  * supply has reached 0.5 V, and keep the lowest share of the final current at
  * which one of them let go. Below 0.5 V no device of the start-up conducts, and
  * Y's level there is only what the first operating point left.
  let line = line$case
  let supply = supply$case
  let high = line gt 0
  let falls = (high[0,before] gt high[1,n]) * (supply[1,n] ge 0.5)
  let released[index] = mean(falls) * n
  let lowest[index] = vecmin(falls * current[1,n] / final + 10 * (1 - falls))
end
let s1 = settle[0]
let s2 = settle[1]
let s3 = settle[2]
let s5 = settle[4]
echo "settle_zero_us = $&s1"
echo "settle_ic20_us = $&s2"
echo "settle_a1_high_us = $&s3"
echo "settle_wake_us = $&s5"
set fast_settle = ( $&settle )
set fast_released = ( $&released )
set fast_lowest = ( $&lowest )
set fast_started = "$&started"

* Run the slow ramp alone
alterparam fast = 0
reset
option method=gear
tran 20n 10.3m 0 1u
let n = length(time) - 1
let current = i(vm4)
let final = current[n]
let outside = abs(current / final - 1) gt 0.01
meas tran tc4 when v(vdd4) = 1.6 cross = 1
let s4 = (vecmax(time * outside) - tc4) * 1e6
if s4 < 0
  let s4 = 0
end
echo "settle_slow_us = $&s4"
let before = n - 1
let supply = v(vdd4)
let high = v(x4.y) gt (supply / 2)
let falls = (high[0,before] gt high[1,n]) * (supply[1,n] ge 0.5)
let count4 = mean(falls) * n
let share4 = vecmin(falls * current[1,n] / final + 10 * (1 - falls))

* Gather the five cases
let settle = vector(5) * 0
let released = vector(5) * 0
let lowest = vector(5) * 0
let k = 0
foreach value $fast_settle
  let settle[k] = $value
  let k = k + 1
end
let k = 0
foreach value $fast_released
  let released[k] = $value
  let k = k + 1
end
let k = 0
foreach value $fast_lowest
  let lowest[k] = $value
  let k = k + 1
end
let settle[3] = s4
let released[3] = count4
let lowest[3] = share4
let worst = vecmax(settle)
if ($fast_started = 0) or (final < 0.5e-6)
  echo "startup: a case ended below 0.5 uA, so the core did not start"
  let worst = 10300
end
echo "  releases by case: $&released"
echo "  lowest release share by case: $&lowest"
let fired = mean(released gt 0) * 5
echo "  cases in which the start-up acted: $&fired"
let most = vecmax(released)
let share = vecmin(lowest)
if most = 0
  let share = 0
end
echo "settle_us = $&worst"
echo "releases = $&most"
echo "release_fraction = $&share"
.endc
.end
