# Supply-ripple rejection, attempt 1

Change: XCD8, a MOS capacitor from D8 to VSS, balances the capacitance of the core's left arm at B and D7 against the right arm, so that the ripple current the left arm draws is not copied into node A. Sized on the extracted core, first at 13 by 13 um alone, then with CPM grown from 12 by 12 to 16 by 16 um to win back the A1 loop's phase margin.

Runs: the ripple bench at tt and ss_cold (centred at 1.65 V) at 20 kHz, 100 kHz and 1 MHz, extracted core with the trim mirror and comparator of revision 85aba57, in a run folder of the investigation.

Result: with XCD8 alone, 0.31 / 0.56 / 4.30% at tt and 0.32 / 0.41 / 5.46% at ss_cold, but the phase margin with +10 mV at A1's input fell to 44.9 deg at ss_cold. With CPM grown, 0.33 / 0.65 / 4.20% and 0.35 / 0.74 / 5.37%, with 46.8 deg. The 1 MHz figure was set by the trim mirror's wiring, which attempt 2 took on.
