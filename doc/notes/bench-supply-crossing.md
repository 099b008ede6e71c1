# Supply crossing missed at the 1.6 V corner

At ss_cold the supply ramps to exactly 1.6 V, and the pin sits a few microvolts lower behind the bench's 1 Ohm source resistance, so the pin never crossed 1.6 V and the settling time was taken from a later glitch (8 us instead of 106 us). The crossing is now taken at the bench source, which reaches 1.6 V at 10 us at every corner.
