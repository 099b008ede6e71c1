# Supply-ripple rejection, attempt 6

Change: M5C and M6C narrowed from 16/1 to 4/1, so the eight M5C drains on B carry a quarter of their junction capacitance to the substrate. Then, in copies of the psrr deck at ss_cold on that extracted core, every wiring capacitance from node A to VDD and to the nets that follow it, and every wiring capacitance from B and D7 to VSS, was deleted from the netlist, to find what the layout alone could still win.

Result (IOUT % peak to peak for 100 mV):

| Case | 20 kHz | 100 kHz | 300 kHz | 500 kHz | 1 MHz |
|---|---|---|---|---|---|
| M5C and M6C at 4/1, ripple bench, ss_cold | | 1.86 | | | |
| same, ripple bench, ss_lowR_cold | | 1.81 | | | |
| same, ripple bench, tt | | | | | 1.45 |
| same, psrr deck, ss_cold | 0.81 | 1.86 | 0.60 | 0.07 | 1.12 |
| node A's wiring to VDD-following nets deleted | 0.71 | 1.61 | 0.44 | 0.19 | 1.14 |
| B's and D7's wiring to VSS deleted | 0.66 | 1.49 | 0.58 | 0.11 | 1.07 |
| both deleted | 0.55 | 1.25 | 0.46 | 0.21 | 1.10 |

The narrower cascodes lowered 100 kHz by a fifth and raised 1 MHz at tt, so they were not kept. Even with no wiring capacitance on those nets at all the band misses at 100 kHz and 1 MHz, so the rest sits in the devices: the junctions and wells of the mirror's arms, the gate overlaps on node A and the trim mirror's own path. Meeting 1% needs a change of the arms' devices (for example the cascodes' wells on VDD, which the headroom at ss_lowR_cold and 1.6 V does not allow with these sizes) rather than of the wiring alone.
