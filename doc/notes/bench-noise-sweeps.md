# Noise bench found no spectra

The first noise bench stopped with "no such vector" on every figure. There were two causes. The fixture's supply source has no AC magnitude, so ngspice aborted each `noise` command with "ac input not found" (the first one with a failed operating point). The deck also named the spectrum plots (noise1, noise4), but ngspice numbers a plot after the operating points of the trim search as well, so the names did not exist. The deck now sets the supply's AC magnitude to 1 before the sweeps and selects each spectrum by `setplot previous` right after its `noise` command, where the current plot is the integrated one.

The share of the poly resistors is read from the per-device vectors at 1 kHz, which carry the schematic's instance names (R1 and R9 units). The extracted core renumbers them, so the check fails there by design and the extracted run is made with `resistor_check = 0`.
