* iref calibration comparator
.subckt iref_comp VDD VSS INP INN EN ENB IBIAS OUT

* bias diode and enable gate
XMB BP BP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps IBIAS near 0.7 V at ss_cold
XMG BP EN IBIAS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard Vt, an lvt gate leaked 120 nA at ff_hot
XMBU BP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, only holds BP off

* tail, two units for 2 uA
XMT1 TAIL BP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit as XMB
XMT2 TAIL BP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit as XMB

* input pair, wells on the tail
XMP1 D1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 240 um2 for about 1 mV offset, lvt and wide for tail headroom at ss_cold
XMP2 X1 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ matches XMP1

* load mirror
XMN1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ long, so its gm stays below the pair's, Vgs low enough for the pair at ff_hot
XMN2 X1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XMN1
XMXD X1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, holds the second stage off

* second stage
XMS S2 BP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 1 uA
XMC S2 X1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trips at V(D1) for low systematic offset, short to keep X1 light
XMSU S2 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, holds OUT low when off

* output inverter
XMOP OUT S2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one buf_1 input
XMON OUT S2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one buf_1 input

* estimated wire loads
Cw_BP BP VSS 3f
Cw_TAIL TAIL VSS 3f
Cw_D1 D1 VSS 2f
Cw_X1 X1 VSS 2f
Cw_S2 S2 VSS 2f
Cw_OUT OUT VSS 2f
.ends
