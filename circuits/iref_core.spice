* iref core
.subckt iref_core VDD VSS ITRIM ICMP D8 D8S STBY STBYB

* PMOS mirror, lvt for headroom at 1.6 V and -40 C
XM7_0 D7 D7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ diode on its own drain, so D7 is the bias that A1 holds D8 to
XM7_1 D7 D7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ halves for an ABBA row with M8
XM8_0 D8 D7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 800 um2 a side for about 0.45% pair sigma
XM8_1 D8 D7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM7C B G D7 D7 sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6  $ 25% wider than M8C, so B rises and M5C stays saturated
XM8C A G D8 D8 sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6  $ wide, so G stays above A1's output floor, with 49 deg of margin at +10 mV, sf and -40 C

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
XM5C_0 B A X5 VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.6 ps=128.6  $ lvt under a shared gate leaves M5 and M6 about 0.15 V
XM5C_1 B A X5 VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.6 ps=128.6
XM5C_2 B A X5 VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.6 ps=128.6
XM5C_3 B A X5 VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.6 ps=128.6
XM5C_4 B A X5 VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.6 ps=128.6
XM5C_5 B A X5 VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.6 ps=128.6
XM5C_6 B A X5 VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.6 ps=128.6
XM5C_7 B A X5 VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.6 ps=128.6
XM6C A A X6 VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.6 ps=128.6  $ M6 diode-connected through its cascode

* R1, unit segments shared with R9
XR1_0 R R1_1 VSS sky130_fd_pr__res_high_po_0p35 l=26.58  $ unit of about 25 kOhm, sets I6 in the middle of the trim window
XR1_1 R1_1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=26.58

* compensator
XR9_0 A R9_1 VSS sky130_fd_pr__res_high_po_0p35 l=26.58  $ R9 = 3.5 R1, drawn with R1, so I9 / I5 follows device ratios
XR9_1 R9_1 R9_2 VSS sky130_fd_pr__res_high_po_0p35 l=26.58
XR9_2 R9_2 R9_3 VSS sky130_fd_pr__res_high_po_0p35 l=26.58
XR9_3 R9_3 R9_4 VSS sky130_fd_pr__res_high_po_0p35 l=26.58
XR9_4 R9_4 R9_5 VSS sky130_fd_pr__res_high_po_0p35 l=26.58
XR9_5 R9_5 R9_6 VSS sky130_fd_pr__res_high_po_0p35 l=26.58
XR9_6 R9_6 S9 VSS sky130_fd_pr__res_high_po_0p35 l=26.58
XM9 D9 T S9 T sky130_fd_pr__pfet_01v8_lvt w=170 l=1 nf=19 ad=24.65 as=24.65 pd=172.55 ps=172.55  $ replica of M12 at a lower density, the slope's fine setting; short, so T has little to slew; well on its gate, as M12's; junctions as Magic extracts the fingers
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
XMA1 NA D7 TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ deep weak inversion, Vsg well below Vsg7
XMA2 G D8S TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMA3 NA NA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt, so G can sit near 0.2 V at ss and -40 C
XMA4 G NA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCPM VDD G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ dominant pole of the A1 loop, inverted at every corner; grown to win back the phase that XCD8 costs
XCNM VSS A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ holds node A against fast steps and against supply ripple above the A1 loop's bandwidth

* supply ripple balance
* Ripple on VDD drives current into the left arm's capacitance to VSS at B and D7, which M8
* copies into node A, and into A through the start-up's gates. XCD8 draws the same current
* out of D8. It is sized on the extracted core, so the schematic alone is overcompensated.
XCD8 VSS D8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13 l=13 ad=3.77 as=3.77 pd=26.58 ps=26.58  $ about 1.3 pF, inverted at every corner

* start-up
XMS1 X D7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ senses I5 / 8 at M7's length
XMS2 X A VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=8 ad=1.856 as=1.856 pd=13.38 ps=13.38  $ 0.4 I6, so X stays high while I5 > 3.2 I6
XMS9_0 X9A A X9S VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ pull-up that I6 must outrun before the start-up lets go; lvt so it acts at ss and -40 C
XMS9_1 X9B A X9A VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ six in series keep it below a quarter of I6 at ff, high R and 2.0 V
XMS9_2 X9C A X9B VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS9_3 X9D A X9C VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS9_4 X9E A X9D VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS9_5 X A X9E VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS3 XB X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two inverters square up X
XMS4 XB X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS7 Y XB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS8 Y XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS5 VDD Y A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ injects into node A
XMS6 G Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pulls the cascode gates low
XCX VDD X VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lifts X with VDD at power-up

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
* X is held low rather than Y, because Y is driven by an inverter and a switch on
* it would fight that inverter; X low gives Y low, so neither MS5 nor MS6 acts.
XMQS X9S STBY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ opens the MS9 chain, which A low would turn fully on
XMQX X STBY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds X low, so Y stays low and nothing injects into A
XMQA A STBY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds node A low; standard Vt and long, so it leaks well under 1 nA at ff_hot
XMQD D7 STBYB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds D7 high, which cuts M7, M8, M15, MA5 and MS1
XMQG G STBYB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the cascode gates high
XMQT ITRIM STBYB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds ITRIM high, so every trim leg is off
XMQK KN STBYB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds KN high, so KG stays low and MK cannot sink ITRIM

.ends
