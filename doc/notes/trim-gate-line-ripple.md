# Supply ripple through the drawn trim mirror's gate line

With the trim mirror and the comparator drawn, 100 mV peak to peak of ripple on VDD at 1 MHz moved IOUT by 5.07% peak to peak at tt and 5.99% at ss_cold (ripple bench, every block extracted, revision bec0ca4). With every block from its schematic the same bench read 1.00% at tt, and the landed design, whose trim mirror carried about 130 fF of estimated wire loads, about 3.1%.

The cause is the wiring of the drawn mirror. Its gate line ITRIM carries 1.5 pF of extracted capacitance, and SUM and X about 0.57 and 0.59 pF each. Above the A1 loop's bandwidth the core no longer holds ITRIM against the supply, so the coupling between VDD and the gate line sets how much of the ripple reaches the Vsg of the 297 units. At 20 kHz, where the loop still holds, the drawn blocks read 2.34%.

Fix: not made in this step. The plan gives the supply ripple rejection a row and its fix in the next step (at most 1% peak to peak from 20 kHz to 1 MHz). Candidates to examine there are decoupling the gate line to VDD, so that it follows the supply above the loop's bandwidth, and a shorter, shielded gate line in the mirror's layout.
