# Comparator layout and its input capacitance

The first drawn comparator placed the bias devices, the second stage and the output inverter wherever they fitted beside the input quad, and took every net that reached two channels to a fourth-metal trunk near the middle of its pins. The extracted layout passed DRC and LVS, but the comp bench read an input capacitance of -2,658 fF at tt, against 135 fF on the schematic.

The bench measures the capacitance on INP in an AC analysis at the trip point. There the gain from INP at 100 kHz is about 90 at X1, 1.6e4 at S2 and 2.9e4 at OUT (extracted layout at tt), so a coupling C from INP to one of these nodes counts as C times one minus the gain. The trunks of OUT and S2 crossed the input tracks, and 0.06 fF from INP to OUT alone accounted for the negative reading.

The second attempt turned the lower half of the quad upside down, so that both halves bring their gates into the channel between them and INP and INN need no trunk, and it put the trunks of X1 and D1 over the quad's dummies. The couplings from INP to S2 and OUT disappeared and the one to X1 fell from 0.90 fF to 0.06 fF, yet the bench read 363 fF. The output still reached the pair through the bias. OUT and S2 were each coupled to BP by 1.8 fF, and OUT to TAIL by 0.8 fF, and BP sets the tail current. In a variant with the dummies' wells on VDD, which read 475 fF, removing a single one of these capacitors from the extracted netlist moved the reading anywhere from -483 fF to +1,008 fF.

The layout now keeps the bias on the left of the quad and the second stage and inverter on the right, and the trunk of X1 sits on the side of the second stage. S2 and OUT no longer run beside BP, TAIL or the inputs. What is left between S2 and BP (0.35 fF) lies almost wholly inside XMS, whose generated cell extracts 0.33 fF from its gate to each contact stripe. The bench now reads 85 fF at tt.

| Layout | INP to X1, S2, OUT (fF) | S2, OUT to BP (fF) | OUT to TAIL (fF) | cin at tt (fF) | Decision, rising / falling (us) |
|---|---|---|---|---|---|
| First cut | 0.90, 0.06, 0.06 | 6.0, 0.15 | 4.6 | -2,658 | 1.21 / 1.12 |
| Quad halves facing | 0.06, 0, 0 | 1.8, 1.8 | 0.8 | 363 | 1.14 / 1.06 |
| Bias and output apart | 0.06, 0, 0 | 0.35, 0 | 0 | 85 | 1.18 / 1.08 |

The couplings in the table come from `signoff extract signoff/comp.toml iref_comp` and the other figures from `signoff sim signoff/comp.toml comp --corner tt`, both on the extracted layout. The reading stays sensitive to the right side of the cell, where each 0.1 fF between S2 and BP moves it by about 30 fF. If you change that part of the layout, run the comp bench on the extracted netlist at all five corners and compare cin_ff with the schematic's.

The decision times on the extracted layout are about 0.4 us longer than the schematic's 0.78 and 0.83 us at tt. Most of the difference is the 31 fF of wiring on X1. With X1's wiring capacitors taken out of the extracted netlist, the tt deck of the same command gives 0.81 and 0.87 us.
