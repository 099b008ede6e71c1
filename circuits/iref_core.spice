* iref core
.subckt iref_core VDD VSS ITRIM ICMP D8 D8S STBY STBYB

* PMOS mirror, lvt for headroom at 1.6 V and -40 C
XM7_0 D7 D7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ diode on its own drain, so D7 is the bias that A1 holds D8 to
XM7_1 D7 D7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ halves for an ABBA row with M8
XM8_0 D8 D7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 800 um2 a side for about 0.45% pair sigma
XM8_1 D8 D7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM7C_0 B G D7 D7 sky130_fd_pr__pfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ 25% wider than M8C, so B rises and M5C stays saturated; well on D7, because on VDD it opens a second operating point near 12 nA at ss_cold
XM7C_1 B G D7 D7 sky130_fd_pr__pfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ halves for an ABBA row with M8C
XM8C_0 A G D8 D8 sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ wide, so G stays above A1's output floor; well on D8, because on VDD G falls to 33 mV at ss_lowR_cold
XM8C_1 A G D8 D8 sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* NMOS pair, M5 is K = 8 units of M6
XM5_0 X5 A R VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ weak inversion at 0.15 uA a unit
XM5_1 X5 A R VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM5_2 X5 A R VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM5_3 X5 A R VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM5_4 X5 A R VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM5_5 X5 A R VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM5_6 X5 A R VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM5_7 X5 A R VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM6 X6 A VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM5C_0 B A X5 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ lvt under a shared gate leaves M5 and M6 about 0.15 V; short, so B and A carry little junction and overlap
XM5C_1 B A X5 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM5C_2 B A X5 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM5C_3 B A X5 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM5C_4 B A X5 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM5C_5 B A X5 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM5C_6 B A X5 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM5C_7 B A X5 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM6C A A X6 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ M6 diode-connected through its cascode, drawn as one M5C unit so both arms keep one drain voltage over temperature

* R1, unit segments shared with R9
XR1_0 R R1_1 VSS sky130_fd_pr__res_high_po_0p35 l=26.8  $ unit of about 25 kOhm, sets I6 in the middle of the trim window
XR1_1 R1_1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=26.8

* compensator
XR9_0 A R9_1 VSS sky130_fd_pr__res_high_po_0p35 l=26.8  $ R9 = 3.5 R1, drawn with R1, so I9 / I5 follows device ratios
XR9_1 R9_1 R9_2 VSS sky130_fd_pr__res_high_po_0p35 l=26.8
XR9_2 R9_2 R9_3 VSS sky130_fd_pr__res_high_po_0p35 l=26.8
XR9_3 R9_3 R9_4 VSS sky130_fd_pr__res_high_po_0p35 l=26.8
XR9_4 R9_4 R9_5 VSS sky130_fd_pr__res_high_po_0p35 l=26.8
XR9_5 R9_5 R9_6 VSS sky130_fd_pr__res_high_po_0p35 l=26.8
XR9_6 R9_6 S9 VSS sky130_fd_pr__res_high_po_0p35 l=26.8
XM9 D9 T S9 T sky130_fd_pr__pfet_01v8_lvt w=171 l=1 nf=19 ad=24.8 as=24.8 pd=173.6 ps=173.6  $ replica of M12 at a lower density, the slope's fine setting; short, so T has little to slew; well on its gate, as M12's; junctions as Magic extracts the fingers
XM10 D9 D9 E VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ shields M11
XM11 E D9 VSS VSS sky130_fd_pr__nfet_01v8 w=18.6 l=4 ad=5.394 as=5.394 pd=37.78 ps=37.78  $ holds M9's drain one to two Vt below S9

* divider for the M9 gate
* M12 and M9 share one n-well tied to T. The forward-biased wells lower the lvt
* threshold by about 0.1 V, which keeps T above the sink's saturation at sf and -40 C.
* I12 leaves node A, and its exponential rise bends I6 down at both ends of the range.
* M12 and M13 are kept narrow, so I12 is under 3% of I6 at 27 C while T keeps its level,
* and R9 is low enough that I9 carries most of the slope. I9 bends the other way.
XM12_0 TM T A T sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ same flavour and length as M9, so their threshold drops out of I9 R9
XM12_1 T T TM T sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ two in series, W/L of 4
XM13_00 T Q T0A VSS sky130_fd_pr__nfet_01v8 w=8.64 l=2 ad=2.506 as=2.506 pd=17.86 ps=17.86  $ standard-Vt sink on an lvt gate: I12 / I5 rises with temperature
XM13_01 T0A Q T0B VSS sky130_fd_pr__nfet_01v8 w=8.64 l=2 ad=2.506 as=2.506 pd=17.86 ps=17.86  $ 2 x 4 units at the unit's W/L, for area against the slope's mismatch
XM13_02 T0B Q T0C VSS sky130_fd_pr__nfet_01v8 w=8.64 l=2 ad=2.506 as=2.506 pd=17.86 ps=17.86
XM13_03 T0C Q VSS VSS sky130_fd_pr__nfet_01v8 w=8.64 l=2 ad=2.506 as=2.506 pd=17.86 ps=17.86
XM13_10 T Q T1A VSS sky130_fd_pr__nfet_01v8 w=8.64 l=2 ad=2.506 as=2.506 pd=17.86 ps=17.86
XM13_11 T1A Q T1B VSS sky130_fd_pr__nfet_01v8 w=8.64 l=2 ad=2.506 as=2.506 pd=17.86 ps=17.86
XM13_12 T1B Q T1C VSS sky130_fd_pr__nfet_01v8 w=8.64 l=2 ad=2.506 as=2.506 pd=17.86 ps=17.86
XM13_13 T1C Q VSS VSS sky130_fd_pr__nfet_01v8 w=8.64 l=2 ad=2.506 as=2.506 pd=17.86 ps=17.86
XM14_00 Q Q Q0A VSS sky130_fd_pr__nfet_01v8_lvt w=3.1 l=4 ad=0.899 as=0.899 pd=6.78 ps=6.78  $ lvt diode, 4 x 4 units at the unit's W/L, for 0.2% in I6
XM14_01 Q0A Q Q0B VSS sky130_fd_pr__nfet_01v8_lvt w=3.1 l=4 ad=0.899 as=0.899 pd=6.78 ps=6.78  $ both NMOS flavours move together at the corners
XM14_02 Q0B Q Q0C VSS sky130_fd_pr__nfet_01v8_lvt w=3.1 l=4 ad=0.899 as=0.899 pd=6.78 ps=6.78
XM14_03 Q0C Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.1 l=4 ad=0.899 as=0.899 pd=6.78 ps=6.78
XM14_10 Q Q Q1A VSS sky130_fd_pr__nfet_01v8_lvt w=3.1 l=4 ad=0.899 as=0.899 pd=6.78 ps=6.78
XM14_11 Q1A Q Q1B VSS sky130_fd_pr__nfet_01v8_lvt w=3.1 l=4 ad=0.899 as=0.899 pd=6.78 ps=6.78
XM14_12 Q1B Q Q1C VSS sky130_fd_pr__nfet_01v8_lvt w=3.1 l=4 ad=0.899 as=0.899 pd=6.78 ps=6.78
XM14_13 Q1C Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.1 l=4 ad=0.899 as=0.899 pd=6.78 ps=6.78
XM14_20 Q Q Q2A VSS sky130_fd_pr__nfet_01v8_lvt w=3.1 l=4 ad=0.899 as=0.899 pd=6.78 ps=6.78
XM14_21 Q2A Q Q2B VSS sky130_fd_pr__nfet_01v8_lvt w=3.1 l=4 ad=0.899 as=0.899 pd=6.78 ps=6.78
XM14_22 Q2B Q Q2C VSS sky130_fd_pr__nfet_01v8_lvt w=3.1 l=4 ad=0.899 as=0.899 pd=6.78 ps=6.78
XM14_23 Q2C Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.1 l=4 ad=0.899 as=0.899 pd=6.78 ps=6.78
XM14_30 Q Q Q3A VSS sky130_fd_pr__nfet_01v8_lvt w=3.1 l=4 ad=0.899 as=0.899 pd=6.78 ps=6.78
XM14_31 Q3A Q Q3B VSS sky130_fd_pr__nfet_01v8_lvt w=3.1 l=4 ad=0.899 as=0.899 pd=6.78 ps=6.78
XM14_32 Q3B Q Q3C VSS sky130_fd_pr__nfet_01v8_lvt w=3.1 l=4 ad=0.899 as=0.899 pd=6.78 ps=6.78
XM14_33 Q3C Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.1 l=4 ad=0.899 as=0.899 pd=6.78 ps=6.78
XM15_0 QM D7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ I5 / 8, two in series for area
XM15_1 Q D7 QM VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* A1, PMOS pair at D7 level, output on the cascode gates
XMA5 TAIL D7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ tail, I5 / 8, slews G after start-up
XMA1_0 NA D7 TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ deep weak inversion, Vsg well below Vsg7
XMA1_1 NA D7 TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ halves for a common-centroid quad
XMA2_0 G D8S TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMA2_1 G D8S TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMA3 NA NA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt, so G can sit near 0.2 V at ss and -40 C
XMA4 G NA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCPM VDD G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ dominant pole of the A1 loop, inverted at every corner
XCNM VSS A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ holds node A against fast steps and against supply ripple above the A1 loop's bandwidth

* start-up
* Y injects into node A and pulls the cascode gates low while X is low. X rises once
* the PMOS side carries half of I6 (I5 / 8 against I6 / 16). The injection holds A
* above its final level until then, so the PMOS mirror is near its final current when
* the start-up lets go. Z pulls X low while I5 / I6 reads above 3, which happens only
* near the zero state, where the ratio is near K and the release sense reads started.
* On a slow supply ramp the PMOS side lacks headroom below about 1.3 V at ss, so the
* ratio reads started at a few percent of the final current. Y therefore falls only
* through two stacked NMOS gates (MS4 on X, MSS as a diode), against a small copy of
* I5 (MSY), which puts the release near 1.35 to 1.5 V at tt and ss. Once Y is low,
* MSB shorts the diode, so Y goes to VSS and cannot come back half on. At sf_cold the
* starved core leaves MSY almost nothing, so the slow ramp there still lets go near 1 V.
XMS1 X D7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ I5 / 8
XMS2 X A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ I6 / 16
XMSP Z D7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ I5 / 8
XMSD Z A VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3 I6 / 8
XMSZ X Z VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCX VSS X VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ holds X low during a 10 us ramp at ss, until Y is up
XMS3 Y X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lvt, so Y rises early in the supply ramp
XMS4 Y X YS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, so the stack needs about 1.4 V at ss_cold against MSY
XMSS YS YS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ diode under MS4, a second threshold before Y can fall
XMSY Y D7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about I5 / 30 holds Y up once X is high; D7 is high in standby, so it is off there
XMSB YS YN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ left open by the diode alone, Y would rest at 0.58 V and half open MS5 and MS6
XMSWP YN Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSWN YN Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS5 STBYB Y A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ injects from STBYB, so it is dead in standby; long, so it cannot hold A far above the release point
XMS6 G Y STBY VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pulls to STBY, which is high in standby

* outputs, cascoded from the M6C gate line
XMO1 XO1 A VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMO1C ITRIM A XO1 VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.6 ps=128.6
XMO2 XO2 A VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMO2C ICMP A XO2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ small, so its channel charge barely moves node A when the comparator cuts ICMP

* ITRIM slew assist
* The trim mirror hangs about 15,000 um2 of gate on ITRIM, which 1 uA alone slews in
* 40 us at ss_cold. MK pulls ITRIM down until eight trim-like units (MD) carry more
* than the 12 nA sink, which happens about 50 mV short of the final gate voltage.
XMD_0 KN ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ trim unit, tracks its corner
XMD_1 KN ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD_2 KN ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD_3 KN ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD_4 KN ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD_5 KN ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD_6 KN ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD_7 KN ITRIM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMKS_0 KN A KS1 VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four in series, I6 / 80
XMKS_1 KS1 A KS2 VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKS_2 KS2 A KS3 VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKS_3 KS3 A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKP KG KN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKN KG KN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK ITRIM KG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ about 15 uA, slews the line in 2 us

* standby
* STBY high holds every gate line at its off rail, so the core draws only leakage.
* Y stays high in standby, which is harmless because MS5 and MS6 then run between
* rails at the same level, and the wake starts with the start-up armed.
XMQX X STBY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clears the start-up, so every wake fires it again
XMQA A STBY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds node A low; standard Vt and long, so it leaks well under 1 nA at ff_hot
XMQD D7 STBYB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds D7 high, which cuts M7, M8, M15, MA5 and the start-up's sense
XMQD8 D8 STBY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds D8 low; held high, M8C would leak from it into node A (252 nA at ff_hot)
XMQG G STBYB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the cascode gates high
XMQT ITRIM STBYB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds ITRIM high, so every trim leg is off
XMQK KN STBYB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds KN high, so KG stays low and MK cannot sink ITRIM

.ends
