# Supply-ripple rejection, attempt 3

Change: three ways to flatten the peak near 500 kHz that XCD8 leaves, tried in plain ngspice decks on the extracted core of revision e3b3518 with its drawn trim mirror, in the reader's folder of the review of the ripple change:

- XCD8's value swept from 0.3 pF less to 0.33 pF more.
- A resistor of 200, 330 or 470 kOhm in series with XCD8.
- XCD8 removed.

Result: XCD8's current leaves D8 at every frequency, while the left arm's current that it cancels is copied through M7 and M8, whose gate node D7 carries about 1,600 um2 of gate and rolls the copy off from a few hundred kHz. No value of XCD8 met 1% over the band; the best worst case was 1.20% at tt and 1.37% at ss_cold. With the series resistor the peaks read 1.20 to 2.17%. Without XCD8 the band above 500 kHz was under 1%, but 20 to 200 kHz read 2.0 to 5.7%.

The imbalance would have to be removed where it starts (the cascodes' wells on VDD, VDD guards beside B and D7 in the core's layout, shared drains at B, equal wells for M7C and M8C, less of XMS9's gate over VDD) rather than cancelled after the mirror. That is a change of the core and its layout script that this step does not make.
