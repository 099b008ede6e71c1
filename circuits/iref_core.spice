* iref core
.subckt iref_core VDD VSS ITRIM ICMP D8 D8S

* PMOS mirror, lvt for headroom at 1.6 V and -40 C
XM7 D7 D7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=15 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ diode on its own drain, so D7 is the bias that A1 holds D8 to
XM8 D8 D7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=15 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ 450 um2 each, 0.6% pair sigma
XM7C B G D7 D7 sky130_fd_pr__pfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6  $ 25% wider than M8C, so B rises and M5C stays saturated
XM8C A G D8 D8 sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ wide, so its gate stays above A1's output floor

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
XR1_0 R R1_1 VSS sky130_fd_pr__res_high_po_0p35 l=27.1  $ unit of about 25 kOhm
XR1_1 R1_1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=27.1

* compensator
XR9_0 A R9_1 VSS sky130_fd_pr__res_high_po_0p35 l=27.1  $ R9 = 20 R1 / 2 sets I9 by the resistor ratio
XR9_1 R9_1 R9_2 VSS sky130_fd_pr__res_high_po_0p35 l=27.1
XR9_2 R9_2 R9_3 VSS sky130_fd_pr__res_high_po_0p35 l=27.1
XR9_3 R9_3 R9_4 VSS sky130_fd_pr__res_high_po_0p35 l=27.1
XR9_4 R9_4 R9_5 VSS sky130_fd_pr__res_high_po_0p35 l=27.1
XR9_5 R9_5 R9_6 VSS sky130_fd_pr__res_high_po_0p35 l=27.1
XR9_6 R9_6 R9_7 VSS sky130_fd_pr__res_high_po_0p35 l=27.1
XR9_7 R9_7 R9_8 VSS sky130_fd_pr__res_high_po_0p35 l=27.1
XR9_8 R9_8 R9_9 VSS sky130_fd_pr__res_high_po_0p35 l=27.1
XR9_9 R9_9 R9_10 VSS sky130_fd_pr__res_high_po_0p35 l=27.1
XR9_10 R9_10 R9_11 VSS sky130_fd_pr__res_high_po_0p35 l=27.1
XR9_11 R9_11 R9_12 VSS sky130_fd_pr__res_high_po_0p35 l=27.1
XR9_12 R9_12 R9_13 VSS sky130_fd_pr__res_high_po_0p35 l=27.1
XR9_13 R9_13 R9_14 VSS sky130_fd_pr__res_high_po_0p35 l=27.1
XR9_14 R9_14 R9_15 VSS sky130_fd_pr__res_high_po_0p35 l=27.1
XR9_15 R9_15 R9_16 VSS sky130_fd_pr__res_high_po_0p35 l=27.1
XR9_16 R9_16 R9_17 VSS sky130_fd_pr__res_high_po_0p35 l=27.1
XR9_17 R9_17 R9_18 VSS sky130_fd_pr__res_high_po_0p35 l=27.1
XR9_18 R9_18 R9_19 VSS sky130_fd_pr__res_high_po_0p35 l=27.1
XR9_19 R9_19 S9 VSS sky130_fd_pr__res_high_po_0p35 l=27.1
XM9 D9 T S9 A sky130_fd_pr__pfet_01v8_lvt w=19.7 l=0.36 ad=5.713 as=5.713 pd=39.98 ps=39.98  $ body on node A, so the drop on R9 also back-biases M9
XM10 D9 D9 E VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ shields M11
XM11 E D9 VSS VSS sky130_fd_pr__nfet_01v8 w=93 l=1 ad=26.97 as=26.97 pd=186.6 ps=186.6  $ wide, sets D9 a few Vt below S9

* divider for the M9 gate
XM12 T T A A sky130_fd_pr__pfet_01v8_lvt w=0.78 l=4 ad=0.2262 as=0.2262 pd=2.14 ps=2.14  $ lvt PMOS, so T falls as M9 threshold rises; 5 nA at tt
XM13 T T VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.25 l=0.15 ad=2.103 as=2.103 pd=15.08 ps=15.08  $ short lvt, so T has little capacitance on its few nA
XM14 T T VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.25 l=0.15 ad=2.103 as=2.103 pd=15.08 ps=15.08
XM15 T T VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.25 l=0.15 ad=2.103 as=2.103 pd=15.08 ps=15.08
XM16 T T VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.25 l=0.15 ad=2.103 as=2.103 pd=15.08 ps=15.08

* A1, PMOS pair at D7 level, output on the cascode gates
XMA5 TAIL D7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.75 l=15 ad=1.087 as=1.087 pd=8.08 ps=8.08  $ tail, I5 / 8, slews G after start-up
XMA1 NA D7 TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ deep weak inversion, Vsg well below Vsg7
XMA2 G D8S TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMA3 NA NA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt, so G can sit near 0.2 V at ss and -40 C
XMA4 G NA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCPM VDD G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ dominant pole of the A1 loop, inverted at every corner
XCNM VSS A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ holds node A against fast steps

* start-up
XMS1 X D7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.75 l=15 ad=1.087 as=1.087 pd=8.08 ps=8.08  $ senses I5 / 8, wide enough to track M7
XMS2 X A VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=8 ad=1.856 as=1.856 pd=13.38 ps=13.38  $ 0.4 I6, so X stays high while I5 > 3.2 I6
XMS9_0 X9A A VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weak pull-up while node A is low, also with the cascodes cut
XMS9_1 X9B A X9A VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ four in series keep it near 0.1 uA at ff, 105 C and 2.0 V
XMS9_2 X9C A X9B VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS9_3 X A X9C VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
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
XMO2C ICMP A XO2 VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.6 ps=128.6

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

* estimated wire loads
Cw_A A VSS 5f
Cw_B B VSS 3f
Cw_D7 D7 VSS 5f
Cw_D8 D8 VSS 3f
Cw_G G VSS 3f
Cw_T T VSS 2f
Cw_S9 S9 VSS 2f
Cw_D9 D9 VSS 2f
Cw_X X VSS 2f
Cw_XB XB VSS 1f
Cw_Y Y VSS 1f
Cw_TAIL TAIL VSS 2f
Cw_NA NA VSS 2f
Cw_R R VSS 2f
Cw_X5 X5 VSS 3f
Cw_X6 X6 VSS 2f
.ends
