* iref_comp testbench
.csparam half = {vdd/2}
.csparam vsup = {vdd}

* supplies, bench cells on their own rail
VDD vdd 0 {vdd}
VAUX vaux 0 {vdd}

* bias sink, wide-swing cascoded NMOS mirror
IREF vaux nref 1u
ICAS vaux ncas 1u
XMCB ncas ncas 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR1 nmid nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2 nref ncas nmid 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO1 omid nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO2 ibias ncas omid 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RCAL as its Thevenin source, steps taken about the trip point
VBASE vbase 0 dc 0.6
VSTEP vstep vbase dc 0 ac 1 pwl(0 -50m 16u -50m 16.01u 2.1m 36u 2.1m 36.01u 50m 56u 50m 56.01u -2.1m 76u -2.1m 76.01u -50m)
RCAL vstep rcal 600k
CCAL rcal 0 2p
VSENSE rcal inp dc 0

* reference input
VREF vref 0 0.6
RREF vref inn 1k

* enable from 6 us to 80 us
VEN ens 0 dc {vdd} pwl(0 0 6u 0 6.01u {vdd} 80u {vdd} 80.01u 0)
VENB enbs 0 dc 0 pwl(0 {vdd} 6u {vdd} 6.01u 0 80u 0 80.01u {vdd})
REN ens en 1k
RENB enbs enb 1k

XDUT vdd 0 inp inn en enb ibias out iref_comp

* output load
XBUF out 0 0 vaux vaux bout sky130_fd_sc_hd__buf_1
CBOUT bout 0 5f

.control
set num_threads=1
save v(inp) v(inn) v(out) i(vdd) i(vsense) v(ibias) v(xdut.bp) v(xdut.tail) v(xdut.d1)

* find the trip point by a slow DC sweep
echo comp: trip point sweep
dc vbase 0.585 0.615 20u
meas dc trip find v(inp) when v(out)=$&half
meas dc out_lo find v(out) at=0.585
meas dc out_hi find v(out) at=0.615
let offset_mv = (trip - 0.6)*1e3
let polarity_ok = (out_hi gt half) and (out_lo lt half)
set trip_v = $&trip
print offset_mv polarity_ok

* check bias headroom at the trip point
echo comp: operating point
alter vbase dc = $trip_v
op
let ibias_v = v(ibias)
let bp_v = v(xdut.bp)
let tail_vsd_v = vsup - v(xdut.tail)
let pair_vsd_v = v(xdut.tail) - v(xdut.d1)
print ibias_v bp_v tail_vsd_v pair_vsd_v

* measure input capacitance at 100 kHz
echo comp: input capacitance
ac lin 1 100k 100k
let cin_ff = imag(i(vsense)/v(inp))/(2*pi*100e3)*1e15
print cin_ff

* time both decisions, then supply current on and off
echo comp: decisions and enable
tran 10n 100u
meas tran t_in_rise when v(inp)=$trip_v rise=1 td=16u
meas tran t_out_rise when v(out)=$&half rise=1 td=16u
meas tran t_in_fall when v(inp)=$trip_v fall=1 td=56u
meas tran t_out_fall when v(out)=$&half fall=1 td=56u
meas tran idd_on avg i(vdd) from=50u to=56u
meas tran idd_off avg i(vdd) from=90u to=100u
meas tran out_off find v(out) at=100u
let decision_rise_us = (t_out_rise - t_in_rise)*1e6
let decision_fall_us = (t_out_fall - t_in_fall)*1e6
let decision_us = decision_rise_us
if decision_fall_us > decision_us
  let decision_us = decision_fall_us
end
let idd_on_ua = -idd_on*1e6
let idd_off_na = -idd_off*1e9
let out_off_v = out_off
print decision_rise_us decision_fall_us decision_us idd_on_ua idd_off_na out_off_v
.endc
.end
