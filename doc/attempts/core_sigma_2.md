# Core sigma, attempt 2

Change: M5, M6 and the ITRIM mirror at four times their gate area, on the schematic.

Run: the core bench at tt with 30 mismatch samples, schematic.

Result: sigma over mean of I6 1.77%, too small a gain for the area, so the change was not kept. This figure is taken from the list of open rows as it stood after that run; the run's own output was not kept.
