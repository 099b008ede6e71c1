# Drift over mismatch, attempt 1

Change: the second core's compensator. I12 was halved (M12 and M13 at half their W/L) and R9 cut from 5.5 R1 to 3.5 R1, so that I9 carries the slope and its own curvature offsets what is left of I5's.

Result: the nominal drift fell from 149 to 207 ppm/C to 17 to 47 ppm/C at the five corners (drift bench, extracted core drawn by the earlier netlist-driven script), but with I9 carrying the slope the I12 ratio devices (M13 against M14, M15 against M7) set it, and over 40 samples the worst reached 133 to 143 ppm/C at ss_lowR_cold and ff_highR_hot against the 150 ppm/C of the row.
