# Trim step with unit mismatch

The project's row on the largest trim step over 20 mismatch samples at ss_lowR_cold misses. The least significant unit there is 0.90% to 0.92% of 1 uA, because the window of 1.612 to 1 that the core's spread needs fixes N0 and the step with it. Unit mismatch (1.5% sigma for the 8 by 6 um unit) adds up to a third of a step at the carries to codes 8 and 16, and the die's own I6, whose sigma is 1.7%, scales every step.

Three larger units were tried on the trim bench at ss_lowR_cold with 20 samples (schematic). N0 and Nref were scaled by the measured strength of the new unit to keep the window and the step.

| Unit | N0, Nref | Nominal step (%) | Worst of 20 (%) | Samples above 1% | Extra gate (um2) |
|---|---|---|---|---|---|
| 8 by 6 um, as built | 103, 129 | 0.90 | 1.21 | 6 | 0 |
| 2 by 2 stacks, base and reference not scaled | 103, 129 | 1.083 | 1.211 | 20 | 9,200 |
| 2 by 2 stacks | 122, 153 | 0.916 | 1.025 | 3 | 11,300 |
| 3 by 3 stacks | 133, 166 | 0.921 | 1.018 | 1 | 27,800 |

A stack of devices in series is about 18% (2 by 2) and 29% (3 by 3) stronger than the single unit it replaces, so the base and the reference had to grow. That strength also moves with temperature. With the 2 by 2 units the drift row read 287 ppm/C at ss_cold, 222 at ff_highR_hot and 214 at tt (the drift bench on the schematic), against 204, 152 and 163 with the single units, so it broke the 250 ppm/C limit at ss_cold.

The design keeps the single 8 by 6 um unit. With the unit error cut to a third, the worst sample still reaches 1.018%, so the row cannot be met at this window without a core sigma well under the 1.7% it has. It stays listed as unmet with its best figure.
