# Supply-ripple rejection, attempt 2

Change: in the trim mirror's layout, VDD guard tracks and wires beside SUM, X, the legs' drains and the bus, so that the fringe of these nets, which follow VDD, goes to VDD rather than to the substrate. Then the three cascodes' wells tied to VDD instead of their sources (schematic and layout), and CNM grown from 10 by 10 to 20 by 20 um in the core.

Runs: the ripple bench at tt and ss_cold, every block extracted. The guards alone were measured with the core of attempt 1 in a run folder of the investigation, the rest in the sign-off run of 25 December 2026 on revision e3b3518.

Result: the guards took 1 MHz from 4.32 to 1.72% at tt and from 5.54 to 2.52% at ss_cold. The wells on VDD took it to 0.85% and 1.16%, and CNM to 0.72% and 0.92%, with 0.23 / 0.46% and 0.24 / 0.29% at 20 and 100 kHz. The three frequencies of the row were met. Between them the same bench read 1.42 / 1.71 / 1.49% at 300, 500 and 700 kHz at tt and 1.64 / 1.96 / 1.74% at ss_cold (same revision), so the band from 20 kHz to 1 MHz is not held.
