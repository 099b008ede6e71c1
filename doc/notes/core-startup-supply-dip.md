# Start-up after a supply dip that does not reach 0 V

After DONE, VDD fell from the corner's supply to 0.9 V in 1 us, stayed there 20 us and came back in 1 us, with RST_N low from the fall until VDD was back. At ss_cold and at sf, 1.6 V and -40 C the core was at 2.9% and 2.0% of its current when the new search began, 60 us after the release, and the search ended at code 63 with RAILED high. At tt it calibrated again to code 30. These runs used the power-up bench in a copy of the project with the dip added to its supply and reset sources, every block extracted, on revision 9baeb83; that deck is not kept as a bench.

## Cause

A second run of the same case at ss_cold saved the core's nodes Y, X and A. Y stayed below 5 mV through the dip and for the 400 us after it, so the start-up never fired again. X stayed high (0.87 V at 0.9 V supply, 1.07 V just after VDD came back), that is, the sense read "started" and the guard at Z, which holds the start-up on only while I5 / I6 reads above 3, did not act. The run did not save I5 and I6, so that the starved core keeps I5 / I6 below 3 is read from X alone. MSB, which by design shorts the diode under MS4 once Y has fallen, keeps the stack from lifting Y. Node A fell from 0.624 V to 0.477 V and the core crept back by itself: IOUT read 0.024 uA 128 us after the release and 0.33 uA after 228 us, then climbed quickly, peaked near 1.15 uA and stayed within 1% of 1.098 uA (code 63) from 242 us after the release. The start-up covers a core that starts from zero, from a held state or out of standby, and the slow ramp of the note on the start-up's release; a core that is running starved is none of these.

## Fix

None yet: the issue that found it changes documents only. The datasheet's pin text of RST_N and its section Power-up say that the start-up and the calibration are shown only for a supply that starts from 0 V, and what the dip case did. No row of the specification or of the project binds this case, so signoff/pending has no row for it.
