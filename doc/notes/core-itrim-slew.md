# ITRIM line slewed too slowly at power-up

In the first whole-circuit run at ss_cold, the untrimmed current read -13% at the first decision, although the core alone settled in 27 us. The trim mirror hangs about 15,000 um2 of gate on ITRIM, and at power-up that line starts at VDD. The core's 1 uA output had to pull it down by about 1.0 V at ss_cold, which took from 22 us to 65 us after the 1.6 V crossing, so the MSB was decided on a current still rising. The search ended at the right word only because the MSB happened to be kept.

A slew assist was added to the core. Eight devices equal to a trim unit sense the ITRIM gate voltage against a 12 nA sink from node A. While they carry less than the sink, an inverter turns on a 15 uA pull-down on ITRIM, and it lets go about 50 mV short of the final gate voltage. At ss_cold the line now settles by 45 us after the crossing and the untrimmed figure taken before the first decision reads -0.4%. The assist draws no current once the line has settled.
