* iref calibration comparator
.subckt iref_comp VDD VSS INP INN EN ENB IBIAS OUT

* bias diode and enable gate
XMB BP BP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps IBIAS near 0.7 V at ss_cold
XMG BP EN IBIAS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard Vt, an lvt gate leaked 120 nA at ff_hot
XMBU BP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, only holds BP off

* tail, two units for 2 uA
XMT1 TAIL BP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit as XMB
XMT2 TAIL BP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit as XMB

* input pair, halves in a common-centroid quad, wells on the tail
XMP1A D1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=30 l=4 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ half of 240 um2 for about 1 mV offset, lvt and wide for tail headroom at ss_cold
XMP1B D1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=30 l=4 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ other half of XMP1, 15 um fingers stay in the widest model bin
XMP2A X1 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=30 l=4 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ matches XMP1A
XMP2B X1 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=30 l=4 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ matches XMP1B

* load mirror, halves interdigitated
XMN1A D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ long, so its gm stays below the pair's, Vgs low enough for the pair at ff_hot
XMN1B D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ other half, 3 um pieces carry 0.90 of one 6 um device at equal Vgs
XMN2A X1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XMN1A
XMN2B X1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XMN1B
XMXD X1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, holds the second stage off

* second stage
XMS S2 BP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 1 uA
XMC S2 X1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trips at V(D1) for low systematic offset, short to keep X1 light
XMSU S2 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, holds OUT low when off

* output inverter
XMOP OUT S2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one buf_1 input
XMON OUT S2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one buf_1 input
.ends
