# Core layout wiring loads

The first routing took every net that reaches more than one channel to a vertical fourth-metal trunk in a column to the right of the rows. Each of those nets then ran the full width of the cell on third metal in every channel it used. The extracted core carried 2,484 fF of wiring capacitance in all, with 486 fF on node A, and the cell was 48,405 um2.

Trunks now run over the devices, which use nothing above second metal, as near the median of their net's pins as the other trunks allow. Tracks got shorter and more nets share a track, which took the wiring to 1,648 fF. Rows that fit side by side were then joined and the resistor array moved into a row of NMOS devices, and the cell fell to 32,180 um2 with 1,733 fF of wiring.

The loads are still far above the estimates that the schematic carried. Part of each lies in the devices as the generator draws them: an M5 unit drawn alone extracts 2.8 fF from its gate to the substrate and 1.4 fF from its gate to each of its source and drain stripes, and node A reaches about thirty gates in five rows. Wider spacing between tracks hardly helps (0.6 um in place of 0.4 um took the total from 1,733 fF to 1,713 fF and added 1,700 um2). The table gives the loads of that netlist, with M7 and M8 whole and R9 in 20 segments.

| Net | Estimate (fF) | Extracted, with coupling (fF) | To VSS (fF) |
|---|---|---|---|
| A | 5 | 508 | 242 |
| B | 3 | 152 | 59 |
| X5 | 3 | 144 | 41 |
| D7 | 5 | 125 | 30 |
| G | 3 | 75 | 17 |
| T | 2 | 69 | 45 |
| TAIL | 2 | 67 | 33 |
| X | 2 | 66 | 12 |
| R | 2 | 61 | 23 |
| D9 | 2 | 50 | 25 |
| D8 | 3 | 44 | 14 |

A short device in a tall row hangs long straps. In the row that holds the resistor array (33 um tall), the second-metal straps of M13 to M16, which were 7 um tall, made up about 13 fF of the 45 fF from T to VSS, more than any other layer. The rows that take the remaining devices are now filled tallest first, so that each row holds devices of like height. With the netlist that draws M9 as 50 fingers of 20 um, this took the cell from 40,599 um2 to 37,763 um2 at about the same wiring (2,601 fF before, 2,607 fF after).

In that netlist, M9 itself dominates four nets. Node A carries 542 fF to VSS, against 242 fF before, because M9's well (2,540 um2) sits on A and adds about 300 fF. The fringe between M9's gate and its 51 source and drain stripes couples T to S9 and to D9 by 73 fF each, and D9 to S9 by 47 fF. The DC figures do not see these loads, and the drift of the extracted core matches the schematic's within 0.1 ppm/C. The A1 loop and the start-up do see them, so judge those rows on the extracted core.
