# Supply ripple through the drawn trim mirror's wiring

With the trim mirror and the comparator drawn, 100 mV peak to peak of ripple on VDD at 1 MHz moved IOUT by 5.07% peak to peak at tt and 5.99% at ss_cold (ripple bench, every block extracted, revision bec0ca4). With every block from its schematic the same bench read 1.00% at tt. After the core's arms were balanced (see the note on the supply ripple through the core's arms), the drawn mirror still gave 4.32% and 5.54% at 1 MHz.

## Cause

An earlier reading blamed the 1.5 pF on the gate line ITRIM. That was wrong: most of ITRIM's capacitance is to VDD, and since ITRIM follows VDD it carries no ripple current. Removing it in an .ac run changed nothing. The harm came from nets that follow VDD but had capacitance to the substrate:

- SUM (72.5 fF to VSS), which follows VDD through the output cascode XMCOUT, so the current into its capacitance leaves the output. Removing SUM's and X's capacitance to VSS in the .ac run took the 1 MHz figure from 4.5% to 1.5%.
- X (57.9 fF), the drains of the 129 reference units, whose current sets ITRIM.
- The leg drains D0 to D5 and the half leg's DH (2 to 10 fF each), which follow SUM while their leg feeds the output.

About 40 fF of SUM's and X's capacitance was the n-well of the cascodes XMCOUT and XMCREF, whose bodies were on SUM and X. Magic books part of a wire's fringe to the substrate even over an n-well or a metal plate, so wells and plates under the wires do not remove it. Only a neighbour on the same metal layer takes that share.

## Fix

The mirror's layout script runs VDD guard tracks on metal3 beside the tracks of every unit row, beside SUM and X in the channels and beside the bus, and a VDD guard wire on metal4 on each side of the trunks of SUM, X and DH. Each of these steps was recorded as an attempt, with the ripple bench on the extracted blocks at 1 MHz (tt and ss_cold): guards beside SUM and X (2.58% and 3.65%), the cascodes drawn without their guard rings (2.30% and 3.37%), and guards for the legs and the bus (1.72% and 2.52%, SUM and X at 35.0 and 29.5 fF to VSS).

The cascodes' wells are now on VDD. The body effect raises their threshold by a few tens of mV, which the lvt cascode has room for, and their wells' capacitance to the substrate no longer draws on SUM and X. With the core's CNM grown as well, the ripple bench reads 0.72% at tt and 0.92% at ss_cold at 1 MHz (ripple bench, every block extracted, sign-off run of 25 December 2026 on revision e3b3518). Between those frequencies the peak near 500 kHz comes from the core, as its note records.
