# Curvature of the core's drift

With the word frozen at 27 C, I6 was a downward parabola: at ss_lowR_cold it peaked near 20 C and fell 1.4% at -40 C and 3.0% at 105 C, so the box read 149 to 207 ppm/C at the five corners and up to 242 ppm/C over mismatch (drift bench, every block extracted, revision e3b3518).

## Cause

I12, the divider current that M12 and M13 draw out of node A, grows as exp(-(Vth,std - Vth,lvt) / n Vt) and so bends I6 down at both ends of the range. Over -40 to 105 C at tt it made about 85% of I6's concavity. The rest came from I5, which is PTAT over a resistor with a positive temperature coefficient, less I9.

## Fix

M12 and M13 run at half their W/L, so I12 is about 2.7% of I6 at 27 C instead of 5.8% while T keeps its level, and R9 falls from 5.5 R1 to 3.5 R1 so that I9 carries the slope. I9 bends the other way and offsets what is left of I5's curvature. The drift is now 42 to 70 ppm/C at the five corners with no sample above 116 ppm/C (drift bench on the extracted core, revision c52e981 of the drift work).

## Failures on the way

- Returning too much of I12 overcorrects. At an eighth of their W/L, I6 turned convex and read 150 to 290 ppm/C.
- Once I9 carried the slope, the I12 ratio devices set it, and over 40 samples the worst reached 133 to 143 ppm/C. M13 became two strings of four units and M15 two 10/20 devices in series, four times the area.
- The smaller I12 slowed node T at the cold corners, because I12 discharges T and M9's gate after a start. The case with A1's output held at VDD took 48.8 us at ss_cold. M9 and M12 were shortened to 1 um, which brought it to 33.1 us.
- Shortening M9 raised I6 by 2.3%, and one sample at ss_lowR_cold reached 1.2469 uA. The resistor unit was lengthened from 26.49 to 26.58 um, which scales every current and leaves the curve's shape.
- Tying M9's and M12's wells to their sources instead of T lowers T by about 0.1 V, M13 leaves saturation and the start takes 120 us. The wells stay on T.
