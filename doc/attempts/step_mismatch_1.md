# Trim step over unit mismatch, attempt 1

Change: every unit of the six binary legs and the dummy became a 2 by 2 stack (two series devices in each of two parallel branches) of the 8 by 6 um unit, so W/L stayed and the gate area grew four times (9,200 um2 more). N0 = 103 and Nref = 129 were kept.

Run: `signoff sim signoff/iref.toml trim --corner ss_lowR_cold --samples 20 -j 6`, schematic.

Result: the nominal step grew to 1.083% of 1 uA, because a stack conducts 18% more than the single unit (code 63 read 1.621 uA against 0.940 uA at code 0). Over 20 samples the largest step ran from 1.076% to 1.211%, every sample above 1%. The spread over samples fell to a sigma of 0.038%.
