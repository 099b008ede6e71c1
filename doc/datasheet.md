# gotcal-iref datasheet

gotcal-iref is a 1.00 uA current reference for SKY130 that trims itself at every power-up. A cascoded beta multiplier with PTAT-subtracting temperature compensation sets the core current, a 6-bit binary-weighted PMOS mirror scales it, and a comparator and a successive-approximation search compare the current in an external 600 kOhm resistor with an external 0.600 V reference. After six decisions the output is steered into the load, the comparator is powered down and DONE is asserted. The word is then held until the next reset. With EN low the IP sleeps with its word held, and EN rising wakes it without a new search. The IP runs from 1.6 to 2.0 V over -40 to 105 C on 1.8 V devices only.

Every figure names its source: the sign-off runs A to D and the measurement runs E to G listed under Sources, with the core, trim mirror and comparator extracted from their layouts (capacitance only) and the hd buffers from the kit's layout, the crossings record on the schematic netlists, or the real-number model.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.6 to 2.0 V |
| IOUT | output | 1.00 uA sourced into the load after DONE. The load is an NMOS mirror input near 1.0 V. |
| RCAL | analog | external 600 kOhm precision resistor to VSS, with at most 2 pF of stray |
| VREF | input | external 0.600 V reference |
| CLK | input | 125 kHz calibration clock |
| RST_N | input | active-low reset. Hold it low until VDD has reached 1.6 V, because the flip-flops cannot hold a reset state without supply. Its release starts a calibration. The calibration is shown only for a supply that starts from 0 V: released after a dip of VDD below 1.6 V that did not reach 0 V, it ended railed at code 63 at ss_cold and at sf, 1.6 V and -40 C (see Power-up). |
| DONE | output | high once the trim word is held and IOUT has carried the trimmed current for one clock period |
| RAILED | output | rises with DONE when the search ended at code 0 or 63, which an open or shorted RCAL gives. Low from reset, held through a standby. |
| EN | input | active high, asynchronous. Low puts the IP in standby with its word held, and high wakes it. Tie it high for a calibration at every power-up and no standby. |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.6 | 1.8 | 2.0 | V |
| Temperature | -40 | 27 | 105 | C |
| Supply ramp from 0 to 1.6 V | | 10 | 10,000 | us |
| CLK frequency | | 125 | | kHz |
| RCAL | | 600 | | kOhm |
| Stray capacitance at RCAL, off chip | | | 2 | pF |
| VREF | | 0.600 | | V |
| IOUT level | 0.2 | 1.0 | 1.3 | V |

The IOUT level range is where the output stays within 1% of its value at 1.0 V at ss_cold (compliance bench, crossings record), and 0.2 V is the lowest level swept. The supply ramp of 10 ms was run at tt only (crossings record).

## Corners

| Corner | MOS | Resistors and capacitors | VDD (V) | Temperature (C) |
|---|---|---|---|---|
| tt | tt | typical | 1.8 | 27 |
| ss_cold | ss | high | 1.6 | -40 |
| ff_hot | ff | low | 2.0 | 105 |
| ss_lowR_cold | ss | low | 1.6 | -40 |
| ff_highR_hot | ff | high | 1.6 | 105 |

ss_lowR_cold and ff_highR_hot pair the MOS and resistor corners so that they give the highest and the lowest untrimmed current.

## Results

From run A (see Sources), with every block extracted. Typical is tt, and worst is the worst of the five corners.

| Parameter | Limit | tt | ss_cold | ff_hot | ss_lowR_cold | ff_highR_hot | Worst |
|---|---|---|---|---|---|---|---|
| After-trim error (%) | -3 to 3 | +0.32 | -0.01 | +0.35 | +0.04 | +0.13 | +0.35 |
| Before-trim error at code 32 (%) | reported | +1.4 | -10.9 | +17.1 | +22.0 | -14.7 | +22.0 |
| Output error at the rising edge of DONE (%) | -2 to 2 | -0.42 | -0.36 | -0.44 | -0.13 | -0.76 | -0.76 |
| 1.6 V crossing to DONE, output within 2% (us) | at most 150 | 110.0 | 110.0 | 110.0 | 110.0 | 110.0 | 110.0 |
| Core start-up to 1%, the wake from standby included (us) | at most 40 (32 the project's own) | 21.1 | 24.1 | 26.3 | 19.4 | 28.3 | 28.3 |
| Drift, word from 27 C, box method (ppm/C) | at most 250 (100 at the pairings and 120 elsewhere, the project's own) | 65.8 | 75.2 | 60.6 | 92.6 | 65.8 | 92.6 |
| Line regulation, 1.6 to 2.0 V at 27 C (%/V) | at most 1 | 0.157 | 0.180 | 0.150 | 0.185 | 0.148 | 0.185 |
| Largest trim step (% of 1 uA) | at most 1 | 0.748 | 0.658 | 0.865 | 0.900 | 0.630 | 0.900 |
| Trim range margin around 1 uA (%) | at least 0 | 22.5 | 9.4 | 10.5 | 6.8 | 4.8 | 4.8 |
| A1 loop phase margin (deg) | at least 45 | 79.5 | 78.2 | 80.7 | 79.2 | 81.3 | 78.2 |
| Comparator decision at 2.1 mV, rising / falling (us) | at most 2 | 1.18 / 1.08 | 1.07 / 1.16 | 0.95 / 0.69 | 1.07 / 1.16 | 0.93 / 0.67 | 1.18 |
| Model against transistors, after-trim current (%) | at most 1 | 0.013 | 0.019 | 0.002 | 0.001 | 0.029 | 0.029 |
| Standby supply current, analog blocks and hd cells (nA) | at most 20 at tt, 200 at every corner (the project's own) | 0.26 | 0.11 | 85.9 | 0.11 | 77.2 | 85.9 |
| Wake time, rise of EN to DONE (us) | at most 80 (the project's own) | 71.9 | 71.9 | 71.9 | 71.9 | 71.9 | 71.9 |
| Output error at DONE after a wake (%) | -2 to 2 (the project's own) | -0.42 | -0.36 | -0.44 | -0.13 | -0.77 | -0.77 |
| Reverse spike into IOUT when S_run closes, about 0.2 ns (uA) | reported | 3.50 | 2.34 | 4.60 | 2.34 | 2.95 | 4.60 |

At tt alone:

| Parameter | Limit | Value |
|---|---|---|
| Trimmed output, whole circuit (uA) | 0.97 to 1.03 | 1.0032 |
| Mean of the trimmed output, 50 mismatch samples (uA) | 0.9985 to 1.0015 (the project's own) | 1.0012 |
| Supply current after calibration, output excluded (uA) | at most 12 | 4.25 |
| After-trim sigma/mean, 50 mismatch samples | at most 0.01 | 0.0027 |
| Comparator offset, sigma of 30 samples (mV) | at most 1.5 | 1.16 |
| Untrimmed I6 sigma/mean, 30 samples | at most 0.01 (the architecture's budget) | 0.0196, unmet |

The drift stretch goal of 150 ppm/C and the line regulation stretch goal of 0.3%/V are met at every corner. Over 20 mismatch samples the drift reaches 153.2 ppm/C at ss_lowR_cold (one sample above the project's 150) and 111.9 ppm/C at ff_highR_hot.

The end of the search steers the output from RCAL to IOUT. As S_run closes on OC, IOUT carries a reverse current spike of about 0.2 ns, whose peak the table gives (figure reverse_spike_ua of the power-up bench). Its charge is about 0.5 fC (revision e3b3518, from the power-up bench's table). With RCAL open at tt the peak reached 8.83 uA on that revision. A load that must not see reverse current should hold its input through that edge, for example until DONE rises one clock period later.

## Standby and wake

EN low puts the IP in standby. The search logic samples EN with two flip-flops, and its registered standby line STBY changes only when EN was the same at two rising edges of CLK in a row, so a pulse on EN shorter than one clock period changes nothing. STBY drives the standby switches of the analog blocks through hd cells on the same edge that stops or starts the search.

| EN | Mode | Output | DONE | Word and RAILED |
|---|---|---|---|---|
| high | calibration after reset, then operation | into RCAL while searching, into IOUT after | high from one period after the last decision | the word found |
| low | standby: the core, the trim mirror and the comparator off, with every gate line at its off rail | open | low | held |
| rising, word held | wake | into RCAL for five periods while the core starts, then into IOUT | high one period after the output reaches IOUT | kept |
| rising, no word held | calibration from code 32 | as after reset | as after reset | found again |

A word is held once a calibration has raised DONE since the last reset. EN falling during a calibration stops it before its next decision, and the next rise of EN starts it again from code 32. If EN is never high for a whole calibration (13 clock periods), every rise starts the search again and DONE stays low. RST_N low during a standby drops the held word, and its release runs a calibration if EN is high. A woken part keeps the word found at its calibration temperature, so it is off by the core's drift between that temperature and the one it wakes at, as it would be had it stayed on.

| Parameter | Limit (the project's own) | tt | ss_cold | ff_hot | ss_lowR_cold | ff_highR_hot |
|---|---|---|---|---|---|---|
| Standby supply current, analog blocks and hd cells of iref_top (nA) | at most 20 at tt, 200 at every corner | 0.26 | 0.11 | 85.9 | 0.11 | 77.2 |
| Largest leakage of an open standby switch into its node (nA) | at most 1 | 0.002 | 0.002 | 0.012 | 0.002 | 0.011 |
| Wake time, rise of EN 100 ns after a clock edge to DONE (us) | at most 80 | 71.9 | 71.9 | 71.9 | 71.9 | 71.9 |
| Output error at DONE after a wake (%) | -2 to 2 | -0.42 | -0.36 | -0.44 | -0.13 | -0.77 |
| Output after the wake against before the standby (%) | -0.1 to 0.1 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| Core wake from standby to 1% (us) | at most 32, in the start-up rows | 21.1 | 24.1 | 26.3 | 19.4 | 28.3 |

These come from run A: the standby bench at DC with STBY and CAL high, the wake bench on the whole circuit with the logic, and the wake case of the startup bench. The standby current leaves out the search logic. Its leakage is 0.32 nA at tt, 25 C and 1.80 V, and 832 nA at ff, 100 C and 1.95 V, the kit's nearest view to ff_hot, from the power report of the logic's flow in run A (106 cells). At hot corners the logic's leakage is thus about ten times that of the analog blocks. The wake takes 64 to 72 us, depending on where EN rises against CLK. Over 30 mismatch samples at tt the slowest start-up case took 21.9 us (run A). The edge of CAL that opens S_run at the start of a standby drives a spike into IOUT like the one at the end of the search, 14 uA at its peak and under 1 ns wide (wake bench at tt, run A).

![Calibration, standby and wake at tt](standby_wake.png)

## Supply ripple and noise

The word is found by the DC search and held with CAL low, as after DONE, and 100 mV peak to peak of sine is put on VDD through a 1 ohm supply. The ripple is centred at the corner's supply, but no lower than 1.65 V and no higher than 1.95 V, so at 1.6 V corners VDD swings from 1.60 to 1.70 V. From run A:

| Corner, centre | Limit (the project's own) | 20 kHz (%) | 100 kHz (%) | 300 kHz (%) | 500 kHz (%) | 1 MHz (%) |
|---|---|---|---|---|---|---|
| tt, 1.80 V | at most 1 | 0.65 | 1.37 | 0.39 | 0.20 | 1.20 |
| ss_cold, 1.65 V | at most 1 | 0.79 | 1.96 | 0.46 | 0.34 | 1.21 |
| ff_hot, 1.95 V | at most 1 | 0.55 | 1.08 | 0.34 | 0.48 | 1.47 |
| ss_lowR_cold, 1.65 V | at most 1 | 0.59 | 1.82 | 0.78 | 0.09 | 1.16 |
| ff_highR_hot, 1.65 V | at most 1 | 0.72 | 1.11 | 0.25 | 0.26 | 1.52 |

The figures are IOUT peak to peak. The 1% target is met from 300 to 500 kHz and at 20 kHz, and missed at 100 kHz and 1 MHz at every corner, so the row is among the open items. The core no longer cancels the imbalance of its mirror's arms with a capacitor at D8, which overshot from 200 to 800 kHz (1.71% at 500 kHz at tt on revision e3b3518). The redrawn core keeps node A's wiring beside VSS and the nets that follow VDD beside VDD guards, and what still moves node A sits mostly in the junctions, wells and gate overlaps of the arms' devices. The ripple figures hold for the drawn and extracted blocks.

| Output current noise (runs E, every block extracted) | tt | ss_cold |
|---|---|---|
| Density at 1 kHz (pA/sqrt(Hz)) | 3.81 | 4.12 |
| Density at 100 kHz (pA/sqrt(Hz)) | 1.00 | 1.04 |
| Integrated from 10 Hz to 100 kHz, rms (% of 1 uA) | 0.060 | 0.062 |

The noise comes mostly from the flicker noise of the core's M6 and of the ITRIM mirror device. The res_high_po resistors R1 and R9 made 2.7% of the noise power at 1 kHz at tt and 2.2% at ss_cold on revision e3b3518 (core from its schematic, where their names are known); that split was not run again on the second core.

## Calibration

While CAL is high the output into RCAL is I6 x (103 + code) / 129, so a core current I6 from 0.777 to 1.252 uA can be trimmed to 1.00 uA. The search keeps the largest code whose current does not pass 1.00 uA. When CAL falls, a half leg of two units in series joins the output, so Iout = I6 x (103 + code + h) / 129, with h from 0.57 to 0.59 over the five corners (model bench). The trimmed output therefore lies within about half a step of 1.00 uA, and the after-trim error takes either sign. Over 50 mismatch samples at tt its mean is 1.0012 uA (run A). The step is largest at code 0 and the highest I6, 0.90% of 1 uA at ss_lowR_cold.

![Trim transfer](trim_transfer.png)

Over 30 mismatch samples at each of ss_lowR_cold and ff_highR_hot, at -40, 27 and 105 C, the untrimmed I6 ran from 1.118 to 1.227 uA and from 0.784 to 0.858 uA (run A), inside the window of 0.7771 to 1.2404 uA. The window's upper end is the highest current that still trims to code 1, so no die of that spread ends at code 0 and raises RAILED with RCAL in place.

With unit mismatch the largest carry reaches 1.19% of 1 uA in the worst of 20 samples at ss_lowR_cold on the drawn mirror (10 of 20 above 1%, run A), which misses the project's 1% goal for the step over mismatch. Three larger units were tried, and the best reached 1.02% at 27,800 um2 more gate. The goal is recorded as out of reach at this window, because the core's own sigma scales every step.

The real-number model gives the calibration yield. `make yield` draws 1000 dies at each corner, moving I6 by the core's sigma (1.697%), the comparator offset by its sigma (1.158 mV) and every trim leg by the unit's sigma (1.505%), all taken from 30 mismatch samples at tt on the extracted blocks. No draw fell outside +/-3% at any corner. With the half leg the mean after-trim error sits between -0.01% and +0.09%, the sigma was 0.27 to 0.33%, and the worst draw read -1.67% at ff_highR_hot, where 3 of the 1000 draws ended at code 63 with I6 near the bottom of the window. These records were made on revision 61ea09e, before standby, the ripple work and the core's second design, and were not made again; their core sigma of 1.697% is below the 1.96% of run A. On transistors, 50 mismatch samples at tt gave an after-trim sigma/mean of 0.27% (run A).

![After-trim error over model draws](../model/yield.png)

## Temperature and supply

The trim word is found at 27 C and 1.8 V and then held while the temperature is swept. The core's compensation leaves a shallow bow with its top between 30 and 60 C at tt and ff_highR_hot, and a rise of about 1.4% from -40 to 105 C at ss_lowR_cold, where the core droops at the cold end.

![Output against temperature](iout_temperature.png)

![Core current against temperature](i6_temperature.png)

The second plot shows the untrimmed core current I6 on the extracted core (run B), whose drift by the box method is 65.9, 78.8, 60.2, 89.7 and 65.2 ppm/C at tt, ss_cold, ff_hot, ss_lowR_cold and ff_highR_hot. Over 20 mismatch samples the trimmed output's drift reached 153.2 ppm/C at ss_lowR_cold and 111.9 ppm/C at ff_highR_hot (run A), against the 250 ppm/C limit and the project's 150 ppm/C.

A calibration at any temperature in the range trims the output to within -0.40% to +0.44% of 1.00 uA at that temperature (`make caltemp`, model, nominal die at each pairing, revision 61ea09e, before the core's second design). The word then drifts with the core, which moves the trimmed output by at most 1.34% over the range on the second design (ss_lowR_cold, run A).

![After-trim error against calibration temperature](../model/caltemp.png)

A supply step from 1.6 to 2.0 V in 1 us at ss_cold, with the word held at code 48, moves IOUT by +5.45% at its peak, and IOUT is back within 1% 7.25 us after the step begins (supply step bench, every block extracted, `signoff sim crossings/crossings.toml supply_step --corner ss_cold` on revision a8e4deb). On revision e3b3518, with the core's balance capacitor XCD8 at D8, the same bench read -2.70% and 2.95 us, and before the ripple work +13.0% (schematic).

## Power-up

![Power-up calibration at tt](powerup.png)

From reset the word is 32 and the output is steered into RCAL. Two clock periods synchronise the release of RST_N, five more let the core settle, and six rising edges then decide one bit each. DONE rises one period after the last decision, at most 15 clock periods (120 us) after RST_N is released. With RST_N released at the 1.6 V crossing of a 10 us ramp, DONE rises 110 us after the crossing with the output within 2% of its final value at every corner. RST_N released 30 us late gave 142 us, and a 10 ms ramp gave 112 us from the crossing (tt, schematic, crossings record).

The core starts by itself, from zero, from a held state or out of standby, within 28.3 us at the five corners (run A) and within 20.6 us at sf, 1.6 V and -40 C (startup bench, schematic, crossings record). Over 30 mismatch samples at tt the worst start-up took 21.9 us (run A). The start-up and the calibration are shown only for a supply that starts from 0 V.

After a dip of the supply below 1.6 V that does not reach 0 V, the core can stay near zero at slow, cold corners, and a calibration started then failed at ss_cold and at sf, 1.6 V and -40 C. In runs G, the whole circuit with the logic in d_cosim and the power-up bench's sources and loads, VDD fell 30 us after DONE from the corner's supply (1.6 V at ss_cold and sf, 1.8 V at tt) to 0.9 V in 1 us, stayed there 20 us and came back in 1 us, with RST_N low from the fall until VDD was back. When the new search began, 60 us after the release, the output into RCAL at code 32 was 2.9% of its value before the dip at ss_cold and 2.0% at sf, 1.6 V and -40 C, and at both the search ended at code 63 with RAILED high. At ss_cold IOUT then settled 9.8% high (1.098 uA at code 63), and at sf, 1.6 V and -40 C it was still 0.0063 uA 400 us after the release. At tt the same case calibrated again to code 30 and 1.0032 uA.

## Output compliance

The output mirror's cascode holds the current as the output level moves. With the word found at the corner, IOUT changes by +0.004% at 0.8 V and by -0.010% at 1.2 V against its value at 1.0 V at ss_cold, and it stays within 1% from 0.2 V (the lowest level swept) to 1.3 V (compliance bench, schematic, crossings record). At tt the changes are +0.003% and -0.004%, and the output stays within 1% over the whole sweep from 0.2 to 1.4 V.

## Calibration faults

With RCAL open the comparator sees no voltage, every decision clears its bit and the search ends at code 0 with IOUT about 22% low. With RCAL shorted every decision keeps its bit and the search ends at code 63 with IOUT about 25% high. DONE rises in both cases, so RAILED rises with it to tell the chip that the calibration failed. Because the search reaches code 0 or 63 only by six equal decisions, RAILED is high exactly when the final word is 0 or 63.

| Case at tt | Code | IOUT (uA) | RAILED |
|---|---|---|---|
| 600 kOhm | 30 | 1.0032 | 0 |
| RCAL open (1 GOhm beside the 2 pF stray) | 0 | 0.7790 | 1 |
| RCAL shorted (1 ohm) | 63 | 1.2494 | 1 |

These come from runs F, the power-up bench at tt with every block extracted and with the resistances of run A's rows cal_railed_open and cal_railed_short, on the circuits, benches, logic and layouts of run A. Run A's own figures for the open and shorted cases are not kept in the project. The 600 kOhm case of runs F gave run A's figures (1.0032 uA, -0.42% at the rising edge of DONE and 4.25 uA of supply), as in the Results table. In run A, RAILED stayed low with the 600 kOhm resistor at all five corners and rose with RCAL open and shorted at tt. A die whose untrimmed current lay outside the trim window would also end railed, and every corner and mismatch sample of the sign-off lies inside it.

## Area

| Block | Area (um2) | Source |
|---|---|---|
| iref_core | 29,847 | drawn and extracted, area figure of run B |
| iref_trim | 32,553 | drawn and extracted, area figure of run C |
| iref_comp | 6,263 | drawn and extracted, area figure of run D |
| iref_sar | 3,600 | the die of the routed block, from the flow of the sar_flow bench in run A (60 by 60 um, 106 cells after synthesis) |
| hd cells of iref_top | 49 | thirteen sky130_fd_sc_hd buffers, inverters and a NOR gate of 1.38 by 2.72 um, from the kit's cell sizes |
| Sum of the blocks | 72,312 | the top level is not yet drawn as one macro, so placement and wiring between the blocks come on top |

![Core layout](core_layout.png) ![Trim mirror layout](trim_layout.png) ![Comparator layout](comp_layout.png)

## Open items

These figures are unmet, or met with little margin, each listed in the project's open rows:

| Item | Goal | Best figure | Status |
|---|---|---|---|
| IOUT for 100 mV peak to peak on VDD, 20 kHz to 1 MHz | at most 1% at the five corners (project goal) | 1.08 to 1.96% at 100 kHz and 1.16 to 1.52% at 1 MHz, 0.09 to 0.79% at 20, 300 and 500 kHz | out of reach after three new recorded attempts on the second core |
| Drift over 20 mismatch samples at ss_lowR_cold and ff_highR_hot | at most 150 ppm/C (project goal) | 153.2 ppm/C at ss_lowR_cold (one of 20 samples), 111.9 at ff_highR_hot | out of reach after three recorded attempts |
| Untrimmed I6 sigma/mean at tt | at most 1% (architecture budget) | 1.96% | out of reach after three recorded attempts, and removed by trim |
| Largest trim step over 20 mismatch samples at ss_lowR_cold | at most 1% (project goal) | 1.19% on the drawn mirror (10 of 20 samples above 1%), 1.21% on its schematic (1.02% with 3 by 3 units, not kept) | out of reach after three recorded attempts |
| Start-up release on the 10 ms ramp at sf, 1.6 V and -40 C | above 60% of the final current at every corner (architecture) | 0.45% (a crossing, crossings record; 100 to 101% at the five corners) | open; the core still climbs to its final current on its own there |

## Sources

| Source | What it is |
|---|---|
| run A | `signoff run signoff/iref.toml` in the clean-clone CI run of 25 December 2026 on revision a8e4deb, ending SIGNOFF OPEN with only rows of the open items. The core, trim mirror and comparator are extracted from their layouts and the hd cells from the kit's layout. The model's agreement row, the standby, wake and ripple rows, and the logic's rows and faults are part of it. |
| run B | `signoff run signoff/core.toml` in the same CI run, the drawn core alone, extracted, ending SIGNOFF PASS |
| run C | `signoff run signoff/trim.toml` in the same CI run, the drawn trim mirror alone, extracted, ending SIGNOFF PASS |
| run D | `signoff run signoff/comp.toml` in the same CI run, the drawn comparator alone, extracted, ending SIGNOFF PASS |
| runs E | `signoff sim crossings/crossings.toml noise` at tt and ss_cold (`--at resistor_check=0`), `signoff sim crossings/crossings.toml psrr` at tt (`--at code=27`), `supply_step` at ss_cold and `well_pnp` at tt and ff_hot, on revision a8e4deb with every block extracted; the resistors' share of the noise is from revision e3b3518 with every block from its schematic (`--schematic`) |
| runs F | `signoff sim signoff/iref.toml cal --corner tt --at rcal_resistance=600e3,1e9,1` on revision 9baeb83 with every block extracted, whose circuits, benches, logic and layouts are those of run A |
| runs G | the power-up bench with a dip of the supply added to its sources in a copy of the project, `signoff sim signoff/iref.toml cal` at tt and ss_cold and `signoff sim crossings/crossings.toml cal` at sf_cold, on revision 9baeb83 with every block extracted; that deck is not kept as a bench |
| crossings record | `make crossings` on revision 082c81b, at the crossings that the five corners leave out, on the schematic netlists (`signoff sim --schematic`); 41 cases, one figure missed (the start-up's release at sf_cold) |
| model records | `make yield` and `make caltemp`, the real-number model with its parameters from the model bench at each corner |

The search logic's bench around the model (200 cases of I6 from 0.600 to 1.497 uA and comparator offset within +/-3.45 mV, and 118 cases of EN) found no failure, and its stock OpenROAD flow on sky130_fd_sc_hd routed with no violation, with 3997.23 ns of setup slack and 0.15 ns of hold slack over the slow and fast corners with a 5% derate (run A).

The plots are drawn by scripts/plots.py from the tables that those runs leave in build/signoff/.
