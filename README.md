# gotcal-iref

gotcal-iref is a 1.00 uA self-calibrating current reference for a SKY130 power-management chip. A cascoded beta multiplier with PTAT-subtracting temperature compensation sets the current, a 6-bit binary-weighted PMOS trim mirror scales it, and at every power-up a comparator and a successive-approximation search in SystemVerilog trim the output against an external 600 kOhm resistor and an external 0.600 V reference. The output is then steered into the load, the comparator is powered down and DONE is asserted. With EN low the IP sleeps with its word held and draws only leakage, and EN rising wakes it without a new search. The IP runs from 1.6 to 2.0 V over -40 to 105 C on 1.8 V devices only.

```
           +-------------------- iref_top (assembled netlist) ---------------------+
 VDD ----->| iref_core --ITRIM--> iref_trim --sum--+--[S_run]--> IOUT              |
           |   beta multiplier      64-level       +--[S_cal]--> RCAL --+--> 600k   |
           |   PTAT subtraction     PMOS mirror                         |    || 2p  |
           |   A1, start-up    --ICMP--> iref_comp (+ RCAL, - VREF) --> CMPO        |
           |                   hd buffers on TRIM[5:0], CAL, STBY, CMPO         |
           +-----------------------------------------------------------------------+
 CLK, RST_N, EN --> iref_sar (SystemVerilog) --> TRIM[5:0], CAL, STBY, DONE, RAILED ; CMPO --> iref_sar
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.6 to 2.0 V |
| IOUT | output | 1.00 uA sourced into the load after DONE. The load is an NMOS mirror input near 1.0 V. |
| RCAL | analog | external 600 kOhm precision resistor to VSS (2 pF of stray allowed) |
| VREF | input | external 0.600 V reference |
| CLK | input | 125 kHz calibration clock |
| RST_N | input | active-low reset. It must stay low until VDD has reached 1.6 V, because the flip-flops cannot hold a reset state without supply. Its release starts a calibration. |
| DONE | output | high once the trim word is held and IOUT has carried the trimmed current for one clock period |
| RAILED | output | rises with DONE when the search ended at code 0 or 63, which an open or shorted RCAL gives. Low from reset, held through a standby. |
| EN | input | active high. Low puts the IP in standby with its word held, and high wakes it (see Modes). Tie it high for a calibration at every power-up and no standby. |

EN is a pin of the search logic. The logic passes the mode to the analog top iref_top as its registered standby line STBY, beside TRIM[5:0] and CAL.

## Blocks

| Block | Source | Contents |
|---|---|---|
| iref_core | circuits/iref_core.spice, drawn by layout/core.tcl | M5 to M8 with cascodes, R1 in res_high_po, error amplifier A1 with MOS capacitors, start-up, PTAT-subtracting compensator M9 to M11 with the divider M12 to M16, cascoded outputs ITRIM and ICMP, ITRIM slew assist |
| iref_trim | circuits/iref_trim.spice, typed out by scripts/trim_array.tcl, drawn by layout/trim.tcl | reference diode (Nref = 129 units), base leg of 103 units, binary legs of 1 to 32 units, a half leg of two units in series that feeds IOUT while CAL is low, common cascode, steering into RCAL or IOUT |
| iref_comp | circuits/iref_comp.spice, drawn by layout/comp.tcl | uncompensated two-stage comparator with an lvt PMOS input pair, off state with no current and a low output |
| iref_top | circuits/iref_top.spice, written by scripts/assemble.tcl | the three blocks and the sky130_fd_sc_hd cells on the trim word, CAL, STBY and CMPO, with a NOR gate that enables the comparator only while CAL is high and STBY low |
| iref_sar | rtl/iref_sar.sv, rtl/iref_sar_cosim.sv | search logic with the EN synchroniser and the standby line, and its d_cosim wrapper |

While CAL is high the output into RCAL is I6 x (103 + code) / 129, so a core current I6 from 0.777 to 1.252 uA can be trimmed to 1.00 uA. The search keeps the largest code whose current does not pass 1.00 uA. Once CAL falls, a half leg of two units in series joins the output, so Iout = I6 x (103 + code + h) / 129 with h = 0.59 at tt (model bench on the extracted blocks, in the sign-off run of the Results section), and the trimmed output lies within about half a step of 1.00 uA instead of up to one step below it. From reset the word is 32 and the output is steered into RCAL. Two clock periods synchronise the release of RST_N, five more let the core settle, and six rising edges then decide one bit each, MSB first. CMPO high means V(RCAL) > V(VREF), so the bit under trial is cleared. The edge that decides the last bit steers the output into IOUT and turns the comparator off, and DONE rises one period later. From the release of RST_N to DONE takes at most 15 clock periods (120 us).

The search reaches code 0 only if all six decisions cleared their bit, and code 63 only if all six kept it. RAILED is registered on the edge that raises DONE and is high when the final word is 0 or 63. It tells the chip that the calibration failed, because with RCAL open the search ends at code 0 and IOUT sits about 22% low, and with RCAL shorted it ends at code 63 and IOUT sits about 25% high, with DONE high in both cases (power-up bench at tt, every block extracted, revision 9baeb83; the datasheet's section Calibration faults gives the run). A die whose untrimmed current lay outside the trim window would raise it too, and the row untrimmed_window keeps every corner and mismatch sample inside the window. Reset clears RAILED with the other flip-flops.

## Modes

| EN | Mode | Core, trim mirror and comparator | Output | DONE | Word and RAILED |
|---|---|---|---|---|---|
| any, RST_N low | reset | the core starts with the supply, the comparator is on | into RCAL at code 32 | low | 32 and low |
| high | calibration, then operation | on, and the comparator off once the search ends | into RCAL while searching, into IOUT after | high from one period after the last decision | the word found |
| low | standby | off, with every gate line at its off rail | open | low | held |
| rising, word held | wake | the core starts from its off state | into RCAL for five periods, then into IOUT | high one period after the output reaches IOUT | kept |
| rising, no word held | calibration | as after reset | as after reset | as after reset | from code 32 |

The logic samples EN with two flip-flops, and its registered standby line STBY changes only when EN was the same at two rising edges in a row. A pulse on EN shorter than one clock period therefore changes nothing. STBY drives every standby switch of the analog blocks through hd cells and changes on the same edge as the search, so a search never decides on a comparator that has lost its bias: EN falling during a calibration stops it before its next decision, and the next rise of EN starts it again from code 32. A word counts as held once a calibration has raised DONE since the last reset.

In standby the core holds node A and D8 low and D7, G and ITRIM high, so the core and the trim mirror carry no current. It also holds the start-up's X low, so Y is high, but the start-up's injector then draws from STBYB and its pull-down on G pulls to STBY, so nothing injects into node A. It holds the slew assist's KN high, so KG stays low and MK cannot sink ITRIM. The comparator is enabled only while CAL is high and STBY low. The logic holds CAL high in standby, so S_run is open and IOUT carries no current.

A wake takes eight to nine clock periods from the rise of EN: two or three to synchronise it and change STBY, five while the core starts with its output in RCAL, and one more before DONE rises. If EN is never high for a whole calibration (13 clock periods from its rise), every rise starts the search again and DONE stays low. A word found at one temperature and woken at another is off by the core's drift between the two, as it would be had the IP stayed on.

![Calibration, standby and wake at tt](doc/standby_wake.png)

The plot is drawn from the wake bench at tt in the sign-off run of the Results section, with every block extracted. The standby current, the wake time and their rows are in the Results section.

## Core

The core's output I6 is set by I5 R1 = n Vt ln(K I6 / I5) with K = 8, where I5 is the PTAT current of the left arm and I6 = I5 - I9 - I12 is what M6 keeps after the compensator. M9 takes I9 out of node A through R9, which is 3.5 times R1 and drawn from the same res_high_po unit. M12 is a diode of M9's flavour and length from node A to M9's gate, so the lvt PMOS threshold, which the kit moves by 90 mV at ss and ff and by 150 mV at sf and fs, cancels in I9 R9 = Vsg12 - Vsg9. The divider's current I12 comes from a standard-Vt sink (M13) on the gate of an lvt diode (M14) that carries I5 / 8, so I12 / I5 follows exp(-(Vth,std - Vth,lvt) / n Vt). That ratio rises exponentially with temperature and bends I6 down at both ends of the range, so I12 is held to about 2.7% of I6 at 27 C (M12 and M13 at half their earlier W/L) and I9, whose own curvature offsets what is left of I5's, carries most of the slope. The two NMOS flavours move together at the corners. M9 and M12 sit in one n-well tied to their gates, whose forward bias lowers the lvt threshold by about 0.1 V and keeps the sink saturated at sf and -40 C. With typical resistors at 1.8 V and 27 C, I6 reads 0.985 uA at ss and 0.949 uA at ff (core bench on the schematic, crossings record of revision 082c81b), against 0.969 uA at tt (well_pnp deck without its PNPs, extracted blocks, revision a8e4deb), and the resistor corners (-15% and +14%) move I6 by about 1.40 to 1.

The start-up injects into node A through MS5 and pulls the cascode gate line G low through MS6 while its output Y is high. It lets go when the PMOS side carries half of I6 (MS1's I5 / 8 against MS2's I6 / 16), and the injection holds node A above its final level until then, so the PMOS mirror is near its final current when the start-up lets go, and it lets go once. Near the zero state the ratio I5 / I6 is near K and that sense alone would read started, so a guard (MSP against MSD at node Z) holds the start-up on while I5 / I6 reads above 3. On a slow supply ramp the PMOS side has no headroom at low VDD and that sense would read started at a few percent of the final current, so Y can fall only through a stack of MS4 over the diode MSS against MSY, a copy of about I5 / 30, which holds the start-up until the PMOS side conducts. Once Y falls, MSB shorts the diode so that Y reaches VSS in operation. MS5 draws from STBYB and MS6 pulls to STBY, so neither acts in standby, and the start-up is cleared in standby so that every wake fires it again. No start-up gate sits on node A over a channel that follows VDD. In standby D8 is held at VSS: held at VDD, M8C would leak from it into node A, which the standby holds low, and the standby current read 252 nA at ff_hot instead of 79 nA (standby bench, extracted core drawn by the earlier netlist-driven script, during the start-up work).

## Layout

Every analog block is drawn in Magic by a Tcl script of its own in layout/, which `make layout` runs into build/layout/. Each script places the kit's device generators and routes every terminal on a metal2 strap to a metal3 track, with channels joined by metal4 trunks. Ports and the inner nets that benches probe are labelled on metal in the top cell.

| Block | Script | Size (um) | Area (um2) | Arrangement |
|---|---|---|---|---|
| iref_core | layout/core.tcl | 138.1 by 216.1 | 29,847 | a device table, rows of groups and a list of trunks, with the two arms mirrored about one vertical axis: M5 and M6 in one common-centroid row with dummies (D, four M5, M6, four M5, D), M5C and M6C above them with M6C over M6, M7C and M8C ABBA with each cascode half on its own well, M7 and M8 ABBA, A1's input pair a common-centroid quad (A B over B A), and R1 and R9 in one resistor array with R1 at its centre and dummies at its ends. VDD guard tracks and wires run beside B, D7, D8, D8S, G, ITRIM, X, TAIL and KN, and VSS guards beside node A. A1's sense wire leaves the cell as the ports D8 and D8S, which iref_top joins and the loop bench breaks. |
| iref_trim | layout/trim.tcl | 134.0 by 242.9 | 32,553 | fourteen rows of reference and base units interleaved and mirrored about each row's middle, the 8 x 8 common-centroid leg array with one dummy, a ring of dummies holding the half leg at two mirrored places, then the cascodes, steering switches and inverters. VDD guard tracks and wires run beside the wires of SUM, X and the legs, which follow the supply, so that their fringe goes to VDD and not to the substrate. |
| iref_comp | layout/comp.tcl | 108.2 by 57.9 | 6,263 | the input pair as a common-centroid quad (A B over B A) with dummies, the load mirror interdigitated A B B A with end dummies, the bias on one side and the second stage and inverter on the other, so that no output wire runs beside the inputs or the bias |

The sizes are those the scripts print, and the areas are the area figures of the runs of signoff/core.toml, signoff/trim.toml and signoff/comp.toml in the CI run of run A (Results section) on revision a8e4deb. The three scripts share the small file of drawing procedures layout/draw.tcl (a rectangle, a via stack, a generator placed, a port label, track packing and trunk search), and the trim mirror takes its unit placement from layout/trim_placement.tcl, which the netlist generator reads too. No script reads the netlist to place or route it, so a change of a device in a block's netlist needs the same change in its script's device table, and LVS in the block's configuration checks that the two agree. `make pictures` renders doc/core_layout.png, doc/trim_layout.png and doc/comp_layout.png with layout/png.py.

![iref_core layout](doc/core_layout.png) ![iref_trim layout](doc/trim_layout.png) ![iref_comp layout](doc/comp_layout.png)

## Results

Every figure below comes from the `signoff run signoff/iref.toml` of the clean-clone CI run of 25 December 2026 on revision a8e4deb (run A), which ended SIGNOFF OPEN with only rows listed in signoff/pending. iref_core, iref_trim and iref_comp are extracted from their layouts (capacitance only), and the hd cells of iref_top from the kit's own layout, so every row on transistors runs on extracted netlists: the whole-circuit rows (function_typical, after_trim_error, untrimmed_error, settle_time, supply_current, drift, line_regulation, trimmed_sigma, trimmed_mean, trim_step, trim_range, step_mismatch, drift_mismatch, the cal rows, and the standby, wake and ripple rows), the core rows (loop, core_startup and their mismatch rows, the start-up's release rows, untrimmed_window, core_sigma), the comparator rows and the model's agreement. The five corners are tt (1.8 V, 27 C), ss_cold (ss, high R and C, 1.6 V, -40 C), ff_hot (ff, low R and C, 2.0 V, 105 C), ss_lowR_cold (ss, low R and C, 1.6 V, -40 C) and ff_highR_hot (ff, high R and C, 1.6 V, 105 C). Drift and line regulation start from 1.8 V and 27 C at each corner. Only the agreement row compares the model with the transistors, and the logic rows come from RTL simulation and the OpenROAD flow.

| Row | Limit | tt | ss_cold | ff_hot | ss_lowR_cold | ff_highR_hot | Status |
|---|---|---|---|---|---|---|---|
| Trimmed output, whole circuit (uA) | 0.97 to 1.03 | 1.0032 | | | | | met |
| After-trim error (%) | -3 to 3 | +0.32 | -0.01 | +0.35 | +0.04 | +0.13 | met |
| Before-trim error, code 32 (%) | reported | +1.4 | -10.9 | +17.1 | +22.0 | -14.7 | reported |
| 1.6 V crossing to DONE, output within 2% (us) | at most 150 | 110.0 | 110.0 | 110.0 | 110.0 | 110.0 | met |
| Supply current after calibration, output excluded (uA) | at most 12 | 4.25 | | | | | met |
| Drift, box method, -40 to 105 C (ppm/C) | at most 250 (stretch 150) | 65.8 | 75.2 | 60.6 | 92.6 | 65.8 | met, stretch met |
| Line regulation, 1.6 to 2.0 V (%/V) | at most 1 (stretch 0.3) | 0.157 | 0.180 | 0.150 | 0.185 | 0.148 | met, stretch met |
| After-trim sigma/mean, 50 mismatch samples | at most 0.01 | 0.0027 | | | | | met |
| Largest trim step (% of 1 uA) | at most 1 | 0.748 | 0.658 | 0.865 | 0.900 | 0.630 | met |
| Trim range margin around 1 uA (%) | at least 0 | 22.5 | 9.4 | 10.5 | 6.8 | 4.8 | met |
| A1 loop phase margin (deg) | at least 45 | 79.5 | 78.2 | 80.7 | 79.2 | 81.3 | met |
| Core start-up to 1%, the wake from standby included (us) | at most 40 | 21.1 | 24.1 | 26.3 | 19.4 | 28.3 | met |
| Model against transistors (%) | at most 1 | 0.013 | 0.019 | 0.002 | 0.001 | 0.029 | met |
| Logic bench failures, 318 cases | 0 | 0 (Icarus) | | | | | met |
| Logic reset test, unknown outputs | 0 | 0 (Icarus) | | | | | met |
| Logic routing violations, setup and hold slack (ns) | 0, at least 0 | 0, 3997.2, 0.15 | | | | | met |

The project's own rows from the same run:

| Row | Limit | tt | ss_cold | ff_hot | ss_lowR_cold | ff_highR_hot | Status |
|---|---|---|---|---|---|---|---|
| Drift at the pairings / at the process corners (ppm/C) | at most 100 / 120 | 65.8 | 75.2 | 60.6 | 92.6 | 65.8 | met |
| Drift, 20 mismatch samples (ppm/C) | at most 150 | | | | 153.2 worst (1 of 20 outside) | 111.9 worst | missed at ss_lowR_cold, out of reach after three recorded attempts, listed in signoff/pending |
| Mean of the trimmed output, 50 mismatch samples (uA) | 0.9985 to 1.0015 | 1.0012 | | | | | met |
| Output error at the rising edge of DONE (%) | -2 to 2 | -0.42 | -0.36 | -0.44 | -0.13 | -0.76 | met |
| RAILED at DONE with the 600 kOhm resistor | 0 | 0 | 0 | 0 | 0 | 0 | met |
| RAILED at DONE with RCAL open (1 GOhm) / shorted (1 ohm) | 1 | 1 / 1 | | | | | met |
| RAILED errors in the reset test | 0 | 0 (Icarus) | | | | | met |
| A1 phase margin with +10 mV / -10 mV at A1's input (deg) | at least 45 | 70.0 / 81.6 | 67.2 / 82.4 | 77.5 / 81.5 | 67.8 / 82.8 | 78.6 / 81.9 | met |
| A1 phase margin, 30 mismatch samples (deg) | at least 45 | 74.4 worst | | | 71.4 worst | | met |
| Core start-up with a fifth of the limit in hand (us) | at most 32 | 21.1 | 24.1 | 26.3 | 19.4 | 28.3 | met |
| Core start-up, 30 mismatch samples (us) | at most 32 | 21.9 worst | | | | | met |
| Lowest share of the final output at which the start-up lets go | at least 0.6 | 1.008 | 1.002 | 1.003 | 1.001 | 1.015 | met |
| Times the start-up lets go in one case, the most over the five cases | at most 1 | 1 | 1 | 1 | 1 | 1 | met |
| Untrimmed I6 inside the window at -40, 27 and 105 C, 30 samples (uA) | 0.7771 to 1.2404 | | | | up to 1.2268 | down to 0.7837 | met |
| I6 sigma/mean, 30 samples | at most 0.01 | 0.0196 | | | | | missed, out of reach after three recorded attempts, listed in signoff/pending |
| Largest trim step, 20 mismatch samples (% of 1 uA) | at most 1 | | | | 1.191 worst, 10 of 20 outside | | missed, out of reach after three recorded attempts, listed in signoff/pending |
| Comparator decision at 2.1 mV, rising / falling (us) | at most 2 | 1.18 / 1.08 | 1.07 / 1.16 | 0.95 / 0.69 | 1.07 / 1.16 | 0.93 / 0.67 | met |
| Comparator offset, sigma of 30 samples (mV) | at most 1.5 | 1.16 | | | | | met |
| Comparator capacitance on RCAL (fF) | at most 500 | 85 | 85 | 63 | 85 | 66 | met |
| Standby supply current of the analog blocks and the hd cells (nA) | at most 20 at tt, 200 at every corner | 0.26 | 0.11 | 85.9 | 0.11 | 77.2 | met |
| Largest leakage of an open standby switch into its node (nA) | at most 1 | 0.002 | 0.002 | 0.012 | 0.002 | 0.011 | met |
| Wake time, rise of EN to DONE, EN 100 ns after a clock edge (us) | at most 80 | 71.9 | 71.9 | 71.9 | 71.9 | 71.9 | met |
| Output error at DONE after a wake (%) | -2 to 2 | -0.42 | -0.36 | -0.44 | -0.13 | -0.77 | met |
| Output after a wake against before the standby (%) | -0.1 to 0.1 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | met |
| Word kept through the standby, and DONE low in it | 1, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 | met |
| IOUT for 100 mV peak to peak on VDD, worst of 20 kHz to 1 MHz (% peak to peak) | at most 1 | 1.37 | 1.96 | 1.47 | 1.82 | 1.52 | missed at 100 kHz and 1 MHz, out of reach after three recorded attempts (see below), listed in signoff/pending |

Each drawn block also has a configuration of kind analog of its own, which checks DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction, and one row on the extracted block at the five corners. In the same CI run all three ended SIGNOFF PASS:

| Configuration | Row | Limit | Extracted, worst of five corners |
|---|---|---|---|
| signoff/core.toml | core drift, box method (ppm/C) | at most 250 | 89.7 (ss_lowR_cold), 60.2 to 89.7 |
| signoff/trim.toml | largest step of the trimblock bench at ITRIM = 1 uA (% of 1 uA) | at most 1 | 0.773 (ff_hot) |
| signoff/comp.toml | comparator decision at 2.1 mV, the slower edge (us) | at most 2 | 1.18 (tt) |

### Supply ripple, noise and the steering transient

benches/ripple.sp finds the word by the DC search, holds it with CAL low through hd buffers on VDD, and puts 100 mV peak to peak of sine on VDD through the bench supply's 1 ohm (`--at ripple_freq=20k`, `100k`, `300k`, `500k` or `1Meg`). The ripple is centred at the corner's supply, but no lower than 1.65 V and no higher than 1.95 V, so VDD stays inside its range. The row ripple_rejection holds IOUT to 1% peak to peak at the five frequencies and the five corners. From run A, every block extracted:

| Corner, centre | IOUT peak to peak at 20 kHz / 100 kHz / 300 kHz / 500 kHz / 1 MHz (%) |
|---|---|
| tt, 1.80 V | 0.65 / 1.37 / 0.39 / 0.20 / 1.20 |
| ss_cold, 1.65 V | 0.79 / 1.96 / 0.46 / 0.34 / 1.21 |
| ff_hot, 1.95 V | 0.55 / 1.08 / 0.34 / 0.48 / 1.47 |
| ss_lowR_cold, 1.65 V | 0.59 / 1.82 / 0.78 / 0.09 / 1.16 |
| ff_highR_hot, 1.65 V | 0.72 / 1.11 / 0.25 / 0.26 / 1.52 |

The core's second design removed the cancellation capacitor XCD8 at D8 and the start-up's PMOS gates on node A, and the redrawn core runs VDD guards beside the nets that follow VDD and VSS guards beside node A. The band from 300 to 500 kHz, where XCD8 overshot (1.71% at tt and 1.96% at ss_cold at 500 kHz on revision e3b3518), now holds, but 100 kHz and 1 MHz miss at every corner. Node A still moves about 1.2 to 1.4 mV per 100 mV of ripple from 100 kHz up, and decks with every wiring capacitance from node A to the nets that follow VDD, and from B and D7 to VSS, deleted still read 1.25% at 100 kHz and 1.10% at 1 MHz at ss_cold, so what is left sits in the junctions, wells and gate overlaps of the mirror's arms. The row is out of reach after three new recorded attempts in doc/attempts/ and open in signoff/pending; the notes on the supply ripple through the core's arms and on the cascodes' wells give the analysis. benches/psrr.sp repeats the ripple as an .ac run from VDD to I6 and IOUT at the five frequencies, with how far each gate line follows its rail (crossings/crossings.toml, `--at code=27`).

benches/noise.sp runs a .noise analysis of IOUT with the word held, solved by Sparse 1.3 (KLU off). On revision a8e4deb with every block extracted (`signoff sim crossings/crossings.toml noise --at resistor_check=0`), the output current noise is 3.81 pA/sqrt(Hz) at 1 kHz and 1.00 pA/sqrt(Hz) at 100 kHz at tt (4.12 and 1.04 pA/sqrt(Hz) at ss_cold), and the integrated noise from 10 Hz to 100 kHz is 0.060% of 1 uA rms at tt and 0.062% at ss_cold. On revision e3b3518 the poly resistors R1 and R9 made 2.7% of the output's noise power at 1 kHz at tt and 2.2% at ss_cold (every block from its schematic, where their instance names are known); that split was not run again on the second core. Most of the noise is the flicker noise of M6 and of the ITRIM mirror device XMO1.

When S_run closes on OC at the end of the search, IOUT carries a reverse spike of a few hundred picoseconds: 3.50 uA at tt, 2.34 uA at ss_cold, 4.60 uA at ff_hot, 2.34 uA at ss_lowR_cold and 2.95 uA at ff_highR_hot (figure reverse_spike_ua of the cal bench in run A, every block extracted). On revision e3b3518 its charge was about 0.5 fC (0.50 fC at tt, 0.64 fC at ff_hot, 218 ps wide) and the peak reached 8.83 uA with RCAL open at tt. Most of the spike comes with the NOR gate that enables the comparator.

crossings/well_pnp.sp places the kit's pnp_05v5 at the forward-biased sources of M9 and M12. On revision a8e4deb it moves I6 by at most -0.043% at 105 C and the drift by at most +0.02 ppm/C at tt and ff_hot, as the design note on the PTAT subtraction describes. benches/psrr.sp at tt (code 27, same revision) gives IOUT 0.65 / 1.37 / 0.39 / 0.18 / 1.22% and I6 0.58 / 2.09 / 2.58 / 2.25 / 2.84% at 20 kHz, 100 kHz, 300 kHz, 500 kHz and 1 MHz, so the trim mirror's gate line keeps most of I6's ripple out of IOUT above the A1 loop's bandwidth.

## Setting up and running

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with d_cosim, Verilator, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys and OpenROAD, Tcl and `signoff`, the sign-off command installed on the design machines. `signoff` is the project's sign-off, and only a run whose last line reads SIGNOFF PASS is signed off. `.ci/run` installs the Debian packages it needs, builds everything and runs the whole check: the unit tests and `signoff run` on signoff/comp.toml, signoff/core.toml, signoff/iref.toml and signoff/trim.toml. On a clean clone of revision a8e4deb with an empty HOME it took 30 min 18 s on 8 cores, and ended with comp, core and trim at SIGNOFF PASS and iref at SIGNOFF OPEN with four rows open (ripple_rejection, drift_mismatch, core_sigma and step_mismatch), each out of reach after three recorded attempts and listed in signoff/pending. Its iref run spent 21 min on the rows and 7 min on the five planted faults.

Run the power-up calibration at tt and print the trimmed current:

```
make cal
```

Run the tests:

```
make test
```

`make` builds the netlists that scripts type out, the d_cosim library of the search logic and the layouts of the three analog blocks (`make layout`, in build/layout/). `make signoff` runs `signoff run signoff/iref.toml`, which took about 28 minutes on 8 cores in that run, and `signoff run` on signoff/core.toml, signoff/trim.toml and signoff/comp.toml checks each drawn block in one to two minutes. `make crossings` records the crossings in doc/crossings.md in about 10 minutes. While you work, `signoff sim signoff/iref.toml BENCH --corner ss_cold` runs one bench at one corner.

## Benches

| Bench | Deck | What it does |
|---|---|---|
| cal | benches/cal.sp | whole circuit with the logic in d_cosim, transient from a 0.16 V/us supply ramp to 240 us after RST_N is released at the 1.6 V crossing, the clock running from time zero. The parameter rcal_resistance (600 kOhm) replaces the external resistor in the fault cases. |
| drift | benches/drift.sp | DC search at 27 C, then the word frozen and temperature swept from -40 to 105 C |
| line | benches/line.sp | DC search at 1.8 V, then the supply swept from 1.6 to 2.0 V |
| mismatch | benches/mismatch.sp | DC search with mismatch, one sample a run, and the 31 to 32 carry step |
| trim | benches/trim.sp | all 64 codes into RCAL at DC |
| loop | benches/loop.sp | A1 loop gain with the loop broken at the core's ports D8 and D8S by a large inductor, so the DC point is kept, also with +10 and -10 mV at A1's input |
| startup | benches/startup.sp | core from zero on the 10 us ramp, from 20% of final current, with A1's output at VDD, and its wake from standby at a steady supply (the standby line released through the hd cells of iref_top), over a 200 us window, then the 10 ms ramp alone in the same deck. It prints the settling time, the lowest share of the final current at which the start-up let go, and the most times it let go in one case. |
| standby | benches/standby.sp | supply current of iref_top at DC with STBY and CAL high and the word held, then the leakage of a copy of each standby switch at the operating point's voltages |
| wake | benches/wake.sp | whole circuit with the logic in d_cosim: the power-up calibration, 60 us of standby, and a wake with EN rising 100 ns after a clock edge, the worst phase |
| ripple | benches/ripple.sp | word found by the DC search and held with CAL low, then 100 mV peak to peak of sine on VDD at ripple_freq through the bench supply's 1 ohm |
| core, trimblock, comp | benches/ | block benches with bench mirrors and loads |
| noise, psrr | benches/noise.sp, benches/psrr.sp | word held with CAL low, then a .noise analysis of IOUT, or an .ac run from VDD to I6 and IOUT at 20 kHz, 100 kHz, 300 kHz, 500 kHz and 1 MHz that also prints how far each gate line follows its rail (crossings/crossings.toml) |
| well_pnp | crossings/well_pnp.sp | core with and without the kit's PNPs at the forward-biased sources of M9 and M12 (crossings/crossings.toml) |
| model | model/bench.tcl | command: the core, trim mirror and comparator at the corner give the model's parameters, then the model's calibration in Icarus against a DC search on the whole circuit |
| sar_bench | scripts/sar_bench.tcl | Icarus bench of the search around the model: 200 cases of I6 and comparator offset, and 118 cases of EN (an edge at every period of a calibration and of a wake in both directions, pulses shorter than a period, EN low through reset, EN never high for a whole calibration) |
| sar_reset | scripts/sar_reset.tcl | Icarus reset test of the search logic, with runs that end railed at code 0 and 63 |
| sar_flow | flow/sar_flow.tcl | stock OpenROAD flow of the search logic on sky130_fd_sc_hd, then timing, antenna and DRC checks of the final layout |

The DC searches use benches/search.ngs, which repeats the bit order and decision of iref_sar with bench sources on TRIM and CAL. Every bench source has a real edge and a source impedance (1 kOhm on CLK, RST_N, VREF and the trim word). IOUT drives a diode-connected nfet_01v8 whose source is lifted by a replica of the load at 1 uA and 1.0 V, so IOUT sits at 1.0 V with no loop around the output, and the benches print V(IOUT). Benches read currents from bench ammeters and inner voltages from nets labelled in the layout's top cell, because the extracted netlist renumbers devices. Figures that need more than one reading are computed by scripts/figures.tcl from the tables the decks write, and tests/run.tcl tests those procedures.

## Search logic layout

flow/sar_flow.tcl takes iref_sar from rtl/iref_sar.sv through the stock OpenROAD-flow-scripts flow on sky130hd, with flow/config.mk and flow/constraint.sdc. Yosys reads the RTL with read_slang. The block is placed on a 60 by 60 um die and has 106 cells after synthesis. The flow runs in $SIGNOFF_DIR, or in build/sar_flow when you run the script alone, and takes about 75 s on 2 cores:

```
tclsh flow/sar_flow.tcl
signoff sim signoff/iref.toml sar_flow --samples 0 --out build/sar_flow_try
```

The flow times and repairs both corners in one session, with a hold margin of 0.1 ns:

| Corner | Liberty | Covers |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | setup at the lowest supply |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | hold at the highest supply (the kit has no 2.0 V view) |

The constraints are written against the place of the logic in iref_top:

| Constraint | Value | Reason |
|---|---|---|
| Clock | 8000 ns (125 kHz), uncertainty 0.2 ns setup and 0.05 ns hold | calibration clock |
| Derate | 0.95 early, 1.05 late, on cells and nets | sign-off rule |
| Input delay | 0 to 4000 ns on CMPO | CMPO must settle within half a period of the trim change |
| EN | input delay 0, hold check cut | asynchronous; it enters a two-flop synchroniser, so only its wire to the first flop is timed |
| RST_N | false path | asynchronous; at the first edge after its release every flop but the first of each synchroniser keeps its reset value |
| Output delay | 0 to 2000 ns on every output | the trim word must reach the mirror early in the period |
| Driver and load | sky130_fd_sc_hd__buf_2 on inputs, 10 fF on outputs | hd buffers between the logic and the analog blocks |

The output delays and the loads are set on all_outputs, and each input has a line of its own, so an input added later needs one, or check_setup stops the flow. After the flow, flow/final_check.tcl loads 6_final.odb in OpenROAD with both Liberty views, the committed SDC and the flow's extracted SPEF, and reports the worst setup and hold slack at each corner, the leakage power at tt (25 C, 1.80 V) and at ff (100 C, 1.95 V, the kit's nearest view to ff_hot) as a current, the antenna check and a DRC check of the final layout. The script stops with an error when check_setup finds an unconstrained endpoint or a port without a delay, or when a report is missing or cannot be parsed. It prints these figures:

| Figure | Meaning |
|---|---|
| violations | the larger of the router's DRC count (5_route_drc.rpt, checked against its log) and the final DRC check, plus the nets that break the antenna rule |
| setup_slack_ns | worst setup or recovery slack over both corners |
| hold_slack_ns | worst hold or removal slack over both corners |
| leakage_typical_na, leakage_hot_na | the logic's leakage current from report_power at the two leakage corners (nA) |

In run A of the Results section (revision a8e4deb) it printed `violations = 0`, `setup_slack_ns = 3997.228`, `hold_slack_ns = 0.153`, `leakage_typical_na = 0.3246` and `leakage_hot_na = 831.59`, with the hold limited by the fast corner. Synthesis gave 106 cells. The KLayout DRC deck and LVS are not run on this layout.

## Documents

doc/datasheet.md is the datasheet: pins, operating conditions, results over the five corners, standby and wake, supply ripple and noise, calibration, temperature and supply behaviour, compliance, calibration faults, area and open items, each figure with its source. scripts/plots.py draws its plots from the sign-off runs' tables and the model's records (it needs matplotlib, which CI does not install, since CI draws no plot).

doc/design_review.rst lists the faults found in the plan before design, after the first cut, in the change of the core, in the amendment beyond the specification and in the core's supply-ripple change, with the test or run that covers each. doc/crossings.md records the crossings. doc/iref_trim.md is the trim mirror's guide. doc/model.md describes the real-number model, its parameters and its bench, and `make yield` and `make caltemp` write its records and plots beside it, to model/yield.txt, model/yield_histogram.txt, model/caltemp.txt and their PNGs.

The project's folders are laid out by view:

| Folder | Holds |
|---|---|
| circuits/ | the SPICE subcircuits of the blocks and the assembled top level |
| layout/ | the Magic scripts of the three analog blocks, their shared drawing procedures and the renderer |
| benches/ | the ngspice decks of the sign-off and the DC search |
| crossings/ | the decks of the crossings, their configuration and their runner |
| model/ | the real-number model, its bench, its procedures, and its records and plots |
| rtl/, flow/ | the search logic, and its OpenROAD flow with the flow script |
| scripts/ | netlist generators, bench figures, the logic's Icarus benches and the datasheet plots |
| signoff/ | the sign-off configurations, the project's limits files and the open rows |
| tests/ | the unit tests of the figure and model procedures, their cases, and the planted faults | doc/notes/ keeps a short note on each design failure met, with its cause and fix. Open rows are listed in signoff/pending, which CI prints.
