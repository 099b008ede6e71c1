# Supply-ripple rejection, attempt 5

Change: the core redrawn by the explicit script layout/core.tcl, with VDD guard tracks on metal3 beside every track of B, D7, D8, D8S, G, ITRIM, X, TAIL and KN and VDD guard wires beside their metal4 trunks, on the netlist of attempt 4. A variant also narrowed M7C and M8C to a quarter of their width (2 x 12.5/1 and 2 x 10/1), to take M8C's drain junction and gate overlap off node A.

Result (ripple bench, every block extracted, IOUT % peak to peak for 100 mV):

| Design | tt 100 kHz | ss_cold 100 kHz | ss_lowR_cold 100 kHz | tt 1 MHz | ff_highR_hot 1 MHz |
|---|---|---|---|---|---|
| explicit layout | 1.65 | 2.32 | 2.19 | 1.19 | 1.55 |
| with M7C and M8C at a quarter width | | 2.28 | 2.18 | 1.20 | |

The psrr deck at ss_cold shows node A moving 14 mV per volt of ripple at 100 kHz and 12 mV at 1 MHz, flat from 100 kHz up, so a capacitive current of about 0.3 uA per volt at 1 MHz reaches node A against CNM. The guards took little of it: the extracted core still has 24 fF from node A straight to VDD and 29 fF more to B, D7, D8, G and ITRIM, and 30 fF from B and 36 fF from D7 to VSS. The narrower cascodes changed nothing measurable, so their junctions are not the path, and the full widths were kept for the headroom of G at ss_lowR_cold.
