# A1 loop with a forced offset

## Readings of -169 deg
With +10 mV forced at A1's input, three of 30 mismatch samples at ss with low R and -40 C read a phase margin of -169 deg in the first cut. The closed-loop power-up of the same samples settled with no ringing, so the circuit was stable. The loop bench ran its three AC analyses (no offset, +10 mV, -10 mV) one after the other, and each started from the operating point of the one before. With the offset source changed, that point was a low-gain solution of the broken loop, with A1's output stage in triode, and the phase of that small loop gain was read as a margin. The bench now runs `op` before each AC analysis, so every margin is taken at the operating point of its own offset. No sample reads a negative margin since.

## Margin at sf and -40 C
After that fix, +10 mV at sf, 1.6 V and -40 C still gave 44.95 deg (crossings record, schematic). The offset raises D8 and so pulls A1's output G down towards the floor set by its lvt NMOS loads. M8C's Vsg at about 1 uA decides how far G must fall, and with M8C at 40 / 1 the output stage left saturation at that crossing. M7C and M8C were doubled to 100 / 1 and 80 / 1, keeping their 25% ratio, which lowers Vsg8C by about 40 mV. The margin there is now about 49 deg, and every locked corner keeps at least 48 deg with +10 mV and 78 deg with -10 mV.
