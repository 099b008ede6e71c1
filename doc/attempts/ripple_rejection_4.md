# Supply-ripple rejection, attempt 4

Change: the core's second design removes XCD8 and the start-up's PMOS gates on node A (the MS9 chain), and shortens M5C and M6C from 64/4 to 16/1 so that B and A carry less overlap capacitance. The cascodes' wells stay on their sources (on VDD, M5C left saturation at ss_lowR_cold and a second operating point near 12 nA appeared at ss_cold). Measured on the core drawn by the earlier netlist-driven layout script, with the drawn trim mirror and comparator.

Result (ripple bench, IOUT % peak to peak for 100 mV, 20 kHz / 100 kHz / 300 kHz / 500 kHz / 1 MHz):

| Corner | Figures |
|---|---|
| tt | 0.80 / 1.78 / 0.68 / 0.19 / 1.03 |
| ss_cold | 0.96 / 2.51 / 1.00 / 0.24 / 0.60 |
| ss_lowR_cold | 0.73 / 2.29 / 1.18 / 0.27 / 0.98 |
| ff_hot | 0.68 / 1.42 / 0.58 / 0.37 / 1.18 |
| ff_highR_hot | 0.90 / 1.48 / 0.51 / 0.21 / 1.23 |

The peak near 500 kHz that XCD8 left is gone, but with nothing at D8 the left arm's capacitance to VSS and node A's capacitance to the nets that follow VDD move node A again below 300 kHz and near 1 MHz. The extracted core of that layout had 69 fF from D7 to VSS (M7C's well and wiring), 27 fF from B to VSS and about 50 fF from node A to VDD and to nets that follow it.
