# Drift over mismatch, attempt 3

Change: M9's width, the slope's fine setting, stepped from 19 fingers of 9 um to 17 and to 21 on the final drawn core, to take the nominal drift at ss_lowR_cold down and leave room for the samples.

Result (drift bench, nominal, every block extracted):

| M9 fingers | ss_lowR_cold (ppm/C) | ff_highR_hot (ppm/C) |
|---|---|---|
| 17 | 91.8 | 81.3 |
| 19 (kept) | 92.6 | 65.2 |
| 21 | 98.7 | 52.1 |

No width lowers the drift at ss_lowR_cold, whose curve is set by the cold droop of the core rather than by the subtraction's slope, so the samples that the ratio devices tilt keep reaching about 150 ppm/C there. More area for M13, M14 and M15 would narrow their spread, but the drawn core is at 29,847 of its 30,000 um2.
