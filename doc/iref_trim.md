# Trim mirror design

The trim mirror copies the core current I6 to the output as Iout = I6 x (N0 + code) / Nref, with N0 = 109 and Nref = 141. At code 32 and I6 = 1.00 uA the output is 1.00 uA, one code is 0.71% of it, and the window from code 0 to code 63 spans 1.57 to 1. The netlist is typed out by scripts/trim_array.tcl, so you change the sizes there and regenerate:

```
tclsh scripts/trim_array.tcl > circuits/iref_trim.spice
tclsh scripts/trim_array.tcl -n0 109 -nref 141 -o circuits/iref_trim.spice
```

## Ports

| Port | Expects |
|---|---|
| VDD, VSS | 1.6 to 2.0 V |
| ITRIM | the core's cascoded nfet sink of I6 (0.8 to 1.25 uA). The node is the mirror gate line and sits at VDD minus about 1.03 V at ss_cold (0.57 V at 1.6 V) and VDD minus 0.70 V at ff_hot. |
| T0 to T5 | trim word, active high, T5 the MSB, full-swing logic |
| CAL, CALB | CAL high steers the output into RCAL, CALB is its complement |
| RCAL | external 600 kOhm to VSS with 2 pF, 0.600 V when trimmed |
| IOUT | load held near 1.0 V |

## Circuit

Every current-carrying device is made of the same 8 by 6 um pfet_01v8 unit. The reference diode (Nref fingers) and the base leg (N0 fingers) are fingered devices, split in two to stay under the kit's width limit. The 63 binary units are separate instances on an 8 by 8 array with one dummy, listed row by row in common centroid. The small legs sit in the middle and every leg has its centroid at the centre of the array.

Each unit runs at about 7 nA with gm/Id near 18, where its 48 um2 of gate gives a current sigma of 1.5% at tt. Narrower and longer units were tried, but at this current they stay in moderate inversion up to L = 20 um, where the kit's length bins end, so area buys matching more cheaply.

A single gate line biases both the units and the cascodes. The reference diode feeds ITRIM through its own cascode, whose gate is tied to ITRIM, and the output and dump cascodes copy it. The cascodes are 32 by 8 um pfet_01v8_lvt devices with their bodies on their sources, so their Vsg sits about 0.3 V below the unit's and the units stay in saturation with no bias branch. The long channel keeps the sum node within a few millivolts when the output moves between RCAL and IOUT.

Each binary leg is steered by a pair of pfet switches into the sum node or into the dump cascode, which returns the current to VSS. A leg therefore always conducts. This was chosen over gate switching because the gate line carries about 15,000 um2 of gate and would have to settle again after every decision, and over a plain drain switch because an idle leg drain would float to VDD and dump its charge into RCAL when it turns on. The dumped current (31 units at code 32) is counted in the supply current. The bit complements come from six small inverters inside the block.

After the output cascode, S_run (a pfet_01v8_lvt) passes the current to IOUT, and S_cal (an nfet_01v8 and pfet_01v8_lvt transmission gate) passes it to RCAL. The low-Vt devices are needed because the pfet_01v8 threshold is near 1 V at ss_cold.

## Results

The block bench is benches/trimblock.sp. It sinks ITRIM through a bench cascoded nfet mirror, sweeps all 64 codes into RCAL at I6 of 0.8, 1.0 and 1.25 uA, steers code 32 into both outputs, and sweeps the supply and the temperature with the word at 32. Run it with:

```
signoff sim signoff/iref.toml trimblock --corner tt
signoff sim signoff/iref.toml trimblock -j 2 --samples 30
```

| Figure | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|
| max_step_pct | 0.706 | 0.702 | 0.710 | 0.9 |
| min_step_pct | 0.703 | 0.697 | 0.706 | above 0 |
| i_code0_ua | 0.774 | 0.774 | 0.775 | |
| i_code32_ua | 1.000 | 0.999 | 1.002 | 1.00 |
| i_code63_ua | 1.218 | 1.216 | 1.221 | |
| range_ratio | 1.573 | 1.570 | 1.576 | 1.567 |
| max_step_pct_125 | 0.883 | 0.878 | 0.887 | |
| steer_error_pct | -0.0065 | -0.0095 | -0.0060 | 0.05 |
| rcal_leak_pa | 2.0 | 1.6 | 21 | |
| drift_ppm | 0.8 | 2.4 | 1.0 | 50 |
| line_pct_per_v | 0.033 | 0.043 | 0.032 | |
| idd_ua | 1.22 | 1.22 | 1.22 | |
| vsd_leg_run_v | 0.317 | 0.279 | 0.358 | |
| vsd_casc_run_v | 0.479 | 0.314 | 0.638 | |

The drift and line figures are those of Iout/I6. The supply current includes I6 itself, which flows from VDD through the reference diode.

Over 30 mismatch samples at tt the 31 to 32 carry step is 0.97 LSB on average with a sigma of 0.13 LSB (worst 0.66 and 1.23 LSB), and the LSB leg differs from the mean unit by 1.2% at one sigma. The largest step is 0.85% at I6 = 1.00 uA and 1.06% at I6 = 1.25 uA, and every sample stays monotonic (smallest step 0.37% at I6 = 0.8 uA).

## Limits

With Nref = N0 + 32 the window covers I6 from 0.82 to 1.29 uA, so a core that comes out at 0.80 uA reaches only 0.975 uA at code 63. Nref = 137 centres the window on 0.80 to 1.25 uA, at the cost of 1.03 uA at code 32. At I6 = 1.25 uA one code is 0.89% of 1.00 uA, and with unit mismatch the carry step can pass 1%.
