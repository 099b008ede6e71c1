# Supply ripple through the core's arms

With every block drawn, 100 mV peak to peak of sine on VDD moved IOUT by 2.34%, 5.03% and 5.07% peak to peak at 20 kHz, 100 kHz and 1 MHz at tt, and by 2.60%, 6.58% and 5.99% at ss_cold centred at 1.65 V (ripple bench, every block extracted, revision 85aba57). The target is 1% at each.

## Cause

The ripple enters as a capacitive current, so it is near zero at DC and grows with frequency (0.09% at 1 kHz and 0.93% at 10 kHz at tt). An .ac run from VDD with the A1 loop closed, on the extracted core and trim mirror of revision 85aba57, showed that D7, G and ITRIM follow VDD to within 1 to 8 mV per 100 mV, and that node A, which should follow VSS, moved 1.1 mV at 20 kHz and about 3.5 mV from 100 kHz up. The current that moves node A comes from three places:

- The left arm's capacitance to VSS at B (the drains of the eight M5C units) and at D7 (the n-well of M7C and its wiring). B and D7 follow VDD, so this capacitance draws a ripple current through M7, which M8 copies into node A. The right arm had only the n-well of M8C at D8 to balance it.
- The start-up's pull-up chain XMS9, whose 60 um2 of gate sits on node A over channels held near VDD.
- The drawn wiring, which adds about 0.13 pF from node A to VDD, B, G, KN and ITRIM, and more capacitance from D7 and B to VSS.

Splitting VDD by device group in the same .ac deck (a deck of the investigation, not kept) gave 1.79% from the arms' imbalance, 0.71% from XMS9, 0.62% from CPM through G and 0.09% from node A's wiring, at 20 kHz and tt.

## Fix

XCD8, a MOS capacitor of about 1.3 pF from D8 to VSS, draws out of the right arm the current that the left arm's capacitance draws, so the mirror's two arms carry the same ripple and node A no longer moves. Its size was found on the extracted core, where the imbalance is larger than on the schematic, so the core from its schematic alone is over-compensated. The capacitor costs phase in the A1 loop, and CPM was grown from 12 by 12 to 16 by 16 um to win it back. CNM was grown from 10 by 10 to 20 by 20 um, which holds node A against the ripple above the A1 loop's bandwidth. The worst phase margin with +10 mV at A1's input is 47.7 deg, against 48.3 deg before (loop bench on the extracted core, sign-off run of 25 December 2026 on revision e3b3518).

The figure at 1 MHz was then set by the trim mirror's wiring, whose own note covers it. With the trim mirror's fix, IOUT moves 0.23, 0.46 and 0.72% at 20 kHz, 100 kHz and 1 MHz at tt, and 0.24, 0.29 and 0.92% at ss_cold (same run).

## What is left

XCD8 draws its current out of D8 at every frequency, while the left arm's current that it cancels reaches D8 through M7 and M8, whose gate node D7 rolls the copy off from a few hundred kHz. Above about 200 kHz the cancellation therefore overshoots, and IOUT moves 1.71% at 500 kHz at tt and 1.96% at ss_cold (ripple bench, same revision). benches/psrr.sp repeats the .ac run at 20 kHz, 100 kHz and 1 MHz with the node transfers, from crossings/crossings.toml. The review of the change found no value of XCD8 and no resistor in series with it that holds 1% over the band. The imbalance has to be removed where it starts: the cascodes' wells, the wiring at B and D7 and XMS9's gate. XCD8 also keeps D8 high at a wake, which slows the core's wake from standby to 38.3 us at ff_highR_hot against the 40 us limit.

## Second design

XCD8 was removed in the core's second design, together with the MS9 chain, and the core was redrawn with VDD guards beside the nets that follow VDD. The band between 200 kHz and 800 kHz now holds, but 100 kHz and 1 MHz miss again (1.65 to 2.32% at 100 kHz). The attempts to remove the imbalance where it starts are recorded with the ripple row.
