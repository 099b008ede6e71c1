# Core sigma, attempt 1

Change: M7 and M8 grown from 450 to 800 um2 of gate each, together with the new compensator of the core change.

Run: the core bench at tt with 30 mismatch samples.

Result: sigma over mean of I6 1.82%, against 2.0% for the first cut. This figure is taken from the list of open rows as it stood after that run; the run's own output was not kept.
