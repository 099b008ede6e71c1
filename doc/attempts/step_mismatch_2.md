# Trim step over unit mismatch, attempt 2

Change: the 2 by 2 stacks of attempt 1, with N0 and Nref scaled by the stack's measured strength (1.185) to 122 and 153, which keeps the window and restores the step. Gate area 11,300 um2 more than the single units.

Runs: the trim bench at ss_lowR_cold with 20 samples (as in attempt 1), the trim bench at ff_highR_hot without mismatch, and the drift bench at the five corners without mismatch, all on the schematic.

Result: nominal step 0.916%, worst of 20 samples 1.025%, 3 of 20 above 1%. Range margin 6.10% at ss_lowR_cold and 4.90% at ff_highR_hot. The stack's strength against the plain base and reference moves with temperature, so the drift with the word frozen read 214 ppm/C at tt, 287 at ss_cold, 156 at ff_hot, 216 at ss_lowR_cold and 222 at ff_highR_hot, which misses the drift row's 250 ppm/C at ss_cold.
