# Trim step over unit mismatch, attempt 3

Change: every unit a 3 by 3 stack of the 8 by 6 um unit, with N0 and Nref scaled by the stack's measured strength (1.29, from a nominal trim run at ss_lowR_cold with N0 = 103) to 133 and 166. Gate area 27,800 um2 more than the single units.

Run: the trim bench at ss_lowR_cold with 20 samples, schematic. The drift was not run with these units.

Result: nominal step 0.921%, worst of 20 samples 1.018% (sample 4), 1 of 20 above 1%. The code-0 current over the samples ran from 0.916 to 0.979 uA, so the die's own I6 (core sigma 1.7%) now sets most of the spread of the step, and a smaller unit error cannot take the worst sample under 1%.
