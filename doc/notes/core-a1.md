# iref_core A1 loop

## Arrangement
M7 is diode-connected on its own drain, so D7 sits at VDD - Vsg7 whatever the cascode gates do. A1 compares D8 with D7 and drives both M7C and M8C. Only D8 follows A1's output (through M8C as a source follower), so the loop gain has a fixed sign and does not depend on mismatch. M7C is 25% wider than M8C, which sends node B up towards D7 and keeps M5C saturated.

## Headroom of the pair
A1's inputs sit at VDD - Vsg7 and its output at about VDD - Vsg7 - Vsg8C. An NMOS pair needs its Vgs above Vsg8C + 0.1 V, which fails at ss, -40 C. A PMOS lvt pair in deep weak inversion (40 / 2 at 75 nA) leaves 0.17 V on the tail there, and lvt NMOS loads let the output go down to 0.19 V.

## Compensation
The first CPM was a pfet_01v8 whose gate sat less than one threshold below VDD, so it gave almost no capacitance, and the 40 / 4 input pair put a large gate load on D8. The measured loop had a pole pair near 10 kHz and a phase lead. CPM is now a pfet_01v8_lvt, which is inverted at every corner, and the pair is 40 / 2. The loop bench opens the 10 Ohm wire Rw_D8 between M8's drain and A1's input with `alter` and closes it at DC with a bench inductor.
