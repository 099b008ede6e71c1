# Supply ripple through the core's arms

With every block drawn, 100 mV peak to peak of sine on VDD moved IOUT by 2.34%, 5.03% and 5.07% peak to peak at 20 kHz, 100 kHz and 1 MHz at tt, and by 2.60%, 6.58% and 5.99% at ss_cold centred at 1.65 V (ripple bench, every block extracted, revision 85aba57). The target is 1% at each.

## Cause

The ripple enters as a capacitive current, so it is near zero at DC and grows with frequency (0.09% at 1 kHz and 0.93% at 10 kHz at tt). An .ac run from VDD with the A1 loop closed, on the extracted core and trim mirror of revision 85aba57, showed that D7, G and ITRIM follow VDD to within 1 to 8 mV per 100 mV, and that node A, which should follow VSS, moved 1.1 mV at 20 kHz and about 3.5 mV from 100 kHz up. The current that moves node A comes from three places:

- The left arm's capacitance to VSS at B (the drains of the eight M5C units) and at D7 (the n-well of M7C and its wiring). B and D7 follow VDD, so this capacitance draws a ripple current through M7, which M8 copies into node A. The right arm had only the n-well of M8C at D8 to balance it.
- The start-up's pull-up chain XMS9, whose 60 um2 of gate sits on node A over channels held near VDD.
- The drawn wiring, which adds about 0.13 pF from node A to VDD, B, G, KN and ITRIM, and more capacitance from D7 and B to VSS.

Splitting VDD by device group in the same .ac deck (a deck of the investigation, not kept) gave 1.79% from the arms' imbalance, 0.71% from XMS9, 0.62% from CPM through G and 0.09% from node A's wiring, at 20 kHz and tt.

## Fix

XCD8, a MOS capacitor of about 1.2 pF from D8 to VSS, draws out of the right arm the current that the left arm's capacitance draws, so the mirror's two arms carry the same ripple and node A no longer moves. Its size was found on the extracted core, where the imbalance is larger than on the schematic, so the core from its schematic alone is over-compensated. The capacitor costs phase in the A1 loop, and CPM was grown from 12 by 12 to 16 by 16 um to win it back (worst phase margin with +10 mV at A1's input 47.0 deg against 48.3 before, loop bench on the extracted core).

The 1 MHz figure is set by the trim mirror, whose own note covers it. benches/psrr.sp repeats the .ac run at 20 kHz, 100 kHz and 1 MHz with the node transfers, from crossings/crossings.toml.
