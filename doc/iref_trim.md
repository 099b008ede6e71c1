# Trim mirror

The trim mirror copies the core current I6 into RCAL as I6 x (N0 + code) / Nref, with N0 = 103 and Nref = 129, while CAL is high. When CAL falls, the output moves to IOUT and a half leg joins it, so the output in operation is I6 x (N0 + code + h) / Nref with h near 0.59. The search decides without the half leg, and the trimmed output therefore lies within about half a step of 1.00 uA rather than up to one step below it. The window from code 0 to code 63 spans 1.61 to 1, so a core current from 0.777 to 1.252 uA can be trimmed to 1.00 uA.

scripts/trim_array.tcl types out the netlist, and layout/trim.tcl draws the cell. Both take the placement of the units from layout/trim_placement.tcl, so the schematic lists the units in the order in which they are drawn. You change sizes in the generator and regenerate:

```
tclsh scripts/trim_array.tcl -o circuits/iref_trim.spice
make layout
```

N0 and Nref are fixed by the rows of the placement, so a new ratio needs a new row split there as well.

## Ports

| Port | Expects |
|---|---|
| VDD, VSS | 1.6 to 2.0 V |
| ITRIM | the core's cascoded nfet sink of I6 (0.78 to 1.25 uA). The node is the mirror's gate line, about 1.6 pF with its wiring, and sits near VDD minus 1.0 V at ss_cold and VDD minus 0.7 V at ff_hot. |
| T0 to T5 | trim word, active high, T5 the MSB, full-swing logic |
| CAL, CALB | CAL high steers the output into RCAL and the half leg into the dump. CALB is its complement. |
| RCAL | external 600 kOhm to VSS with 2 pF, 0.600 V when trimmed |
| IOUT | load held near 1.0 V |

## Circuit

Every current-carrying device is made of the same 8 by 6 um pfet_01v8 unit, drawn as its own device so that each takes its own mismatch draw. Each unit runs at about 7 nA with gm/Id near 18, where its 48 um2 of gate gives a current sigma of about 1.5% at tt.

The reference diode (129 units) and the base leg (103 units) share one gate line with the 63 units of the binary legs. The reference feeds ITRIM through its cascode, a 32 by 8 um pfet_01v8_lvt with its well on VDD and its gate on ITRIM, and the output and dump cascodes copy it. Their Vsg sits 0.23 to 0.26 V below the unit's even with the body effect (0.26 V at tt and 0.23 V at ss_cold and ss_lowR_cold, at the operating point of the whole circuit on revision 2ed47aa with every block extracted, from a copy of the standby bench that prints ITRIM, X and SUM and is not kept), so the units stay in saturation with no bias branch, and the long channel holds the sum node within a few millivolts when the output moves between RCAL and IOUT.

Each binary leg is steered by a pair of pfet switches into the sum node or into the dump cascode, which returns the current to VSS, so a leg always conducts and the gate line does not settle again after a decision. The bit complements come from six small inverters inside the block. After the output cascode, S_run (pfet_01v8_lvt) passes the current to IOUT and S_cal (an nfet_01v8 and pfet_01v8_lvt transmission gate) to RCAL. The low-Vt devices are needed because the pfet_01v8 threshold is near 1 V at ss_cold.

The half leg is two units in series, steered by CAL into the sum node and by CALB into the dump. Its strength needs no precision: 10% of error in h moves the trimmed mean by 0.05% of 1 uA. The model bench measures h at every corner (0.59 at tt). Two units in series keep the device in the kit's widest width bin, where a unit matches its neighbours, and they sit in the dummy ring of the array.

## Layout

![iref_trim layout](trim_layout.png)

The cell is 134.0 by 241.4 um (32,346 um2 by the sign-off's area figure). From the bottom up it holds:

- fourteen rows of the reference and base units, interleaved and spread evenly over each row, each row mirrored about its middle unit and ended by dummies. The row kinds and phases are paired about the middle of the stack, so the ratio of reference to base has no gradient from bottom to top;
- the 8 x 8 array of the binary legs in common centroid, every leg centred on the array's middle with the small legs near it, and one dummy paired with the LSB unit;
- a ring of dummy units around the array, two of whose places, mirrored about the array's axis, hold the half leg;
- beside the array, the three cascodes, the steering switches, their inverters and S_cal and S_run, wired through channels to a bus along the top.

Every terminal goes up a second-metal strap to a third-metal track, and channels are joined by fourth-metal trunks. The ports and the inner nets SUM, OC, X and DUMP are labelled on third metal in the top cell. The extraction adds 5.6 pF of wiring in all, of which 1.6 pF is on ITRIM, 0.60 pF on SUM and 0.62 pF on X (run of signoff/trim.toml on revision e3b3518). SUM, X and the legs' drains follow VDD, so VDD guard tracks on third metal run beside their tracks and VDD guard wires on fourth metal beside their trunks. That puts their fringe capacitance on VDD rather than on the substrate, where it would draw supply ripple out of the output. The cascodes' wells are on VDD for the same reason.

## Results

The block bench is benches/trimblock.sp. It sinks ITRIM through a bench cascoded nfet mirror, sweeps all 64 codes into RCAL at I6 of 0.8, 1.0 and 1.25 uA, steers code 32 into both outputs, and sweeps the supply and the temperature with the word at 32. signoff/trim.toml runs it on the extracted cell at the five corners, with DRC, LVS and the planted strap fault:

```
signoff run signoff/trim.toml
signoff sim signoff/trim.toml trimblock --corner tt
```

These figures come from that run on the extracted layout (see the README's Results for its revision):

| Figure | tt | ss_cold | ff_hot | ss_lowR_cold | ff_highR_hot | Limit |
|---|---|---|---|---|---|---|
| max_step_pct, largest step at I6 = 1 uA (% of 1 uA) | 0.772 | 0.772 | 0.773 | 0.772 | 0.772 | at most 1 |
| min_step_pct | 0.768 | 0.765 | 0.768 | 0.765 | 0.767 | above 0 |
| max_step_pct_125, at I6 = 1.25 uA | 0.965 | 0.964 | 0.966 | 0.964 | 0.965 | |
| i_code0_ua, i_code32_ua, i_code63_ua | 0.800, 1.046, 1.285 | 0.800, 1.046, 1.284 | 0.800, 1.047, 1.286 | 0.800, 1.046, 1.284 | 0.800, 1.047, 1.285 | |
| range_ratio | 1.607 | 1.606 | 1.607 | 1.606 | 1.607 | |
| carry_step_lsb, 31 to 32 | 0.998 | 0.995 | 0.997 | 0.995 | 0.996 | |
| steer_error_pct, IOUT against RCAL at code 32 | 0.438 | 0.434 | 0.423 | 0.434 | 0.417 | |
| rcal_leak_pa, into RCAL with the output in IOUT | 2.0 | 1.6 | 21.3 | 1.6 | 20.9 | |
| drift_ppm of Iout/I6 | 0.72 | 1.06 | 0.60 | 1.06 | 0.60 | |
| line_pct_per_v of Iout/I6 | 0.034 | 0.046 | 0.035 | 0.046 | 0.035 | |
| idd_ua, I6 included | 1.242 | 1.242 | 1.243 | 1.242 | 1.242 | |

The steering error is the half leg, which IOUT carries and RCAL does not. The extracted figures agree with the schematic's to four digits, because the bench is at DC.

The two planted faults of the drawn mirror are patches to layout/trim.tcl. In trim_layout_strap one unit of the 16-unit leg lands its drain on the 32-unit leg's track, which LVS reports (leg 5 with 33 units, leg 4 with 15). In trim_legs_swapped the T3 and T4 wires are crossed at the inverters and dump switches, so the largest step reads 6.94% and the smallest -11.56% at tt, which the row trim_step of signoff/iref.toml catches.
