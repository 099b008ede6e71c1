iref_trim block bench

* Supplies, block supply through a meter
Vdd vdd 0 {vdd}
Vddm vdd vddt 0

* Device under test
Xdut vddt 0 itrim t0 t1 t2 t3 t4 t5 cal calb rcal iout iref_trim

* Trim word and steering, bench drivers through 1 kOhm
VT0 t0s 0 0
VT1 t1s 0 0
VT2 t2s 0 0
VT3 t3s 0 0
VT4 t4s 0 0
VT5 t5s 0 {vdd}
VCAL cals 0 {vdd}
VCALB calbs 0 0
RT0 t0s t0 1k
RT1 t1s t1 1k
RT2 t2s t2 1k
RT3 t3s t3 1k
RT4 t4s t4 1k
RT5 t5s t5 1k
RCAL_DRV cals cal 1k
RCALB_DRV calbs calb 1k

* ITRIM sink, standing in for the core output
* A bench current source feeds a cascoded 1:1 nfet mirror. The cascode gate
* follows the input diode, so the mirror holds at every corner.
Iin vdd nin 1u
XNI1 nb nin 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNI2 nin ncas nb 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNO1 no nin 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNO2 itrim_m ncas no 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Bcas ncas 0 V = V(nin) + 0.25
Vitr itrim itrim_m 0

* RCAL, external 600 kOhm precision resistor and 2 pF stray
Vmrc rcal rcal_r 0
Rext rcal_r 0 600k
Cext rcal 0 2p

* IOUT load, diode-connected nfet lifted to 1.0 V by a replica, as in the power-up bench
* A replica of the load device at 1 uA with its drain at 1.0 V sets the lift, so IOUT
* sits at 1.0 V over the supply and temperature sweeps with no loop around the output.
Vmio iout iout_l 0
XNL iout_l iout_l nls 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vset vset 0 1.0
XNR vset vset nrs 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ireplica nrs 0 1u
Elift lift 0 nrs 0 1
Rlift lift nls 1k

.control
set num_threads=1
save vdd vddt iout rcal itrim xdut.sum xdut.oc xdut.x vddm#branch vmrc#branch vmio#branch vitr#branch

* Result stores, kept in the constants plot
let icode = vector(64)
let istep = vector(63)
let ratio_t = vector(15)
let ratio_v = vector(5)
let legerr = vector(6)
foreach name vsup vhigh code bit lvl iamp i6 i6ua maxstep minstep i0 i32 i63 rng lsb carry unit_err msb_err ical vrcal vsd_leg_cal vsd_casc_cal irun ileak vout vitrim vsd_leg_run vsd_casc_run idd steer leak_pa n line drift
  let $name = 0
end

* Read the corner supply
op
let vsup = v(vdd)
let vhigh = vsup
echo "corner supply $&vsup V"

* Sweep all 64 codes into RCAL at three ITRIM currents
foreach iset 1.0 0.8 1.25
  echo "sweeping 64 codes at ITRIM $iset uA"
  let iamp = $iset*1e-6
  alter iin dc = $&iamp
  alter vcal dc = $&vhigh
  alter vcalb dc = 0
  let code = 0
  while code < 64
    foreach k 0 1 2 3 4 5
      let bit = floor(code/(2^$k)) - 2*floor(code/(2^($k+1)))
      let lvl = bit*vhigh
      alter vt$k dc = $&lvl
    end
    op
    let icode[code] = i(vmrc)
    let i6 = i(vitr)
    destroy all
    let code = code + 1
  end
  let istep = icode[1,63] - icode[0,62]
  let maxstep = vecmax(istep)*1e8
  let minstep = vecmin(istep)*1e8
  let i0 = icode[0]*1e6
  let i32 = icode[32]*1e6
  let i63 = icode[63]*1e6
  let rng = icode[63]/icode[0]
  let lsb = (icode[63]-icode[0])/63
  let carry = istep[31]/lsb
  let i6ua = i6*1e6
  if $iset = 1.0
    echo "i6_ua = $&i6ua"
    echo "max_step_pct = $&maxstep"
    echo "min_step_pct = $&minstep"
    echo "i_code0_ua = $&i0"
    echo "i_code32_ua = $&i32"
    echo "i_code63_ua = $&i63"
    echo "range_ratio = $&rng"
    echo "carry_step_lsb = $&carry"
    foreach k 0 1 2 3 4 5
      let legerr[$k] = ((icode[2^$k] - icode[0])/(lsb*2^$k) - 1)*100
    end
    let unit_err = legerr[0]
    echo "unit_err_pct = $&unit_err"
    let msb_err = legerr[5]
    echo "msb_err_pct = $&msb_err"
  end
  if $iset = 0.8
    echo "i6_ua_080 = $&i6ua"
    echo "max_step_pct_080 = $&maxstep"
    echo "min_step_pct_080 = $&minstep"
    echo "i_code0_ua_080 = $&i0"
    echo "i_code32_ua_080 = $&i32"
    echo "i_code63_ua_080 = $&i63"
  end
  if $iset = 1.25
    echo "i6_ua_125 = $&i6ua"
    echo "max_step_pct_125 = $&maxstep"
    echo "min_step_pct_125 = $&minstep"
    echo "i_code0_ua_125 = $&i0"
    echo "i_code32_ua_125 = $&i32"
    echo "i_code63_ua_125 = $&i63"
  end
end
alter iin dc = 1u

* Set code 32
foreach k 0 1 2 3 4
  alter vt$k dc = 0
end
alter vt5 dc = $&vhigh

* Steer into RCAL, then into IOUT
echo "steering at code 32"
alter vcal dc = $&vhigh
alter vcalb dc = 0
op
let ical = i(vmrc)
let vrcal = v(rcal)
let vsd_leg_cal = v(vddt) - v(xdut.sum)
let vsd_casc_cal = v(xdut.sum) - v(xdut.oc)
destroy all
alter vcal dc = 0
alter vcalb dc = $&vhigh
op
let irun = i(vmio)
let ileak = i(vmrc)
let vout = v(iout)
let vitrim = v(itrim)
let vsd_leg_run = v(vddt) - v(xdut.sum)
let vsd_casc_run = v(xdut.sum) - v(xdut.oc)
let idd = (i(vddm) - i(vmio))*1e6
destroy all
let steer = (irun - ical)/ical*100
let leak_pa = ileak*1e12
echo "v_rcal_v = $&vrcal"
echo "v_iout_v = $&vout"
echo "v_itrim_v = $&vitrim"
echo "vsd_leg_cal_v = $&vsd_leg_cal"
echo "vsd_casc_cal_v = $&vsd_casc_cal"
echo "vsd_leg_run_v = $&vsd_leg_run"
echo "vsd_casc_run_v = $&vsd_casc_run"
echo "steer_error_pct = $&steer"
echo "rcal_leak_pa = $&leak_pa"
echo "idd_ua = $&idd"

* Line, ratio at code 32 into IOUT over 1.6 to 2.0 V
echo "sweeping supply"
let n = 0
foreach vs 1.6 1.7 1.8 1.9 2.0
  alter vdd dc = $vs
  alter vt5 dc = $vs
  alter vcalb dc = $vs
  op
  let ratio_v[n] = i(vmio)/i(vitr)
  destroy all
  let n = n + 1
end
let line = (vecmax(ratio_v) - vecmin(ratio_v))/mean(ratio_v)/0.4*100
echo "line_pct_per_v = $&line"

* Drift, ratio at code 32 into IOUT over -40 to 105 C at 1.8 V
echo "sweeping temperature"
alter vdd dc = 1.8
alter vt5 dc = 1.8
alter vcalb dc = 1.8
let n = 0
foreach t -40 -30 -20 -10 0 10 20 27 40 50 60 70 80 90 105
  option temp=$t
  op
  let ratio_t[n] = i(vmio)/i(vitr)
  destroy all
  let n = n + 1
end
let drift = (vecmax(ratio_t) - vecmin(ratio_t))/mean(ratio_t)/145*1e6
echo "drift_ppm = $&drift"
.endc
.end
