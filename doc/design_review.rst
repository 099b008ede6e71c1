Design review
=============

The plan of the current reference was reviewed before design work by readers who had no part in it and who worked concrete cases through it by hand. Every finding below changed the plan, and each names the test or run that now covers it. No limit was eased.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - M9's current was set by node voltages and ignored R1, so the resistor corner reached I6 amplified by I5/I6. With I9 fixed, tt with high R gave I6 at -23% and ff_hot with low R at +40%, and drift at the resistor corners came out at 350 to 1,500 ppm/C.
     - high
     - I9/I5 is set by device ratios (see the core's description), I5/I6 is near 1.3 and M5 to M8 are sized for 1% mismatch.
     - core bench (I6 spread and drift at tt, ss_cold and ff_hot), trim and drift rows at every corner
   * - DR2
     - The trim window was sized from a spread taken at one temperature. A 6-bit window with a 0.9% worst step spans only 1.567 to 1, and the first budget left out the subtraction's gain and M9's own process shift.
     - high
     - The window is placed on the untrimmed spread measured at the three corners, with three sigma of mismatch. The bit count stays at six.
     - trim_range, after_trim_error, trimmed_sigma
   * - DR3
     - The ITRIM copy had no cascode, so its drain moved with VDD. From 1.6 to 2.0 V its Vds changes by 0.4 V, which would need an Early voltage above 100 V for 1%/V.
     - high
     - The output mirrors are cascoded from the M6C gate line and the trim cascode is biased from VDD.
     - line_regulation at every corner
   * - DR4
     - A decision period was spent almost whole on RCAL settling, and a blind wait could decide the MSB before the core had settled.
     - medium
     - The output is steered into RCAL at code 32 from reset, so the largest later step is 16 LSB. The comparator is uncompensated and must decide within 2 us at 2.1 mV. At most 0.5 pF is placed on RCAL on chip, and the search waits five periods.
     - settle_time and after_trim_error, comp bench
   * - DR5
     - The start-up released on any current, but the subtracting loop can have an unstable operating point near half the final current, and A1 is off in the zero state.
     - medium
     - The start-up senses a PMOS-side copy, releases above about 60% of the final current and also pulls the cascode gate line low.
     - startup bench from zero, from 20% of final and with A1's output at VDD, on the 10 us and 10 ms ramps
   * - DR6
     - Unit mismatch makes the 31 to 32 carry the worst step. A 1 x 4 um unit at 7 nA has 8.7% sigma, so about 7% of parts would not be monotonic there.
     - medium
     - Units are sized for 1.8% sigma or less and listed in common-centroid order.
     - mismatch bench (carry_step_pct over its samples), trimblock bench
   * - DR7
     - A small lvt input pair gives 5.4 mV of offset, and the kit's ss corner raises the lvt threshold by about 90 mV, which eats the headroom it was chosen for.
     - medium
     - The pair is sized for 1.5 mV and its flavour is chosen by the tail headroom at ss_cold. Its input capacitance counts in RCAL's time constant.
     - comp bench at ss_cold and with mismatch samples, trimmed_sigma
   * - DR8
     - The DC searches reset the simulator for each trial.
     - low
     - TRIM and CAL are bench sources changed with ``alter``, with no reset.
     - drift, line and mismatch benches
   * - DR9
     - A diode-connected load on a fixed lift moved IOUT from 1.08 V at -40 C to 0.91 V at 105 C.
     - low
     - A replica of the load device at 1 uA and 1.0 V sets the lift of the load's source, so IOUT sits at 1.0 V with no loop around the output, and the benches print V(IOUT).
     - every bench that loads IOUT
   * - DR10
     - DONE rose on the edge that steered the output, while IOUT was still settling.
     - low
     - DONE rises one clock period after steering.
     - settle_time

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - If A1 compared the drains of M7 and M8 and drove their common cascode gate line, both drains would follow its output equally. The loop gain would be near zero with a sign set by mismatch, and an offset of the wrong sign would drive A1 to VDD and cut the cascodes off.
     - high
     - M7 is diode-connected on its own drain, and A1 holds the drain of M8 to it while its output drives both matched cascodes, so the loop's sign no longer depends on mismatch.
     - loop bench with a forced offset of +10 mV and -10 mV (phase_margin_pos_offset_deg, phase_margin_neg_offset_deg), and the rows loop_phase_margin_mismatch and core_startup_mismatch over 30 mismatch samples. The +10 mV case at ss_cold (41.9 deg) is listed in signoff/pending.
   * - SR2
     - With RST_N released at the start of the supply ramp, the flip-flops have no supply while reset is asserted and can wake in any state, including finished with a random word.
     - high
     - RST_N must stay low until VDD has reached 1.6 V, as the port table in the README states. No claim is made for an earlier release, and no run releases it early.
     - cal bench (release at the 1.6 V crossing)
   * - SR3
     - Drift is bound on the extracted core too, but the configuration of kind models judges only the schematic, so a layout that shifts I9/I5 could pass every check.
     - medium
     - The drawn core gets a configuration of kind analog that runs the drift bench on the extracted core at every process corner, limited to 250 ppm/C.
     - listed in signoff/pending until the core is drawn

Review after the first cut
--------------------------

The first cut was measured at the pairings of MOS and resistor corners that the three first corners left out. The plan gained two corners and a process budget for the core, and one reader with no part in it read the changed parts against the specification and the locked limits.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR0
     - The three corners hid the untrimmed spread, because ss with high R and ff with low R cancel in I6. I6 at 27 C read 1.41 uA at ss with low R and 0.74 uA at ff with high R, a spread of 1.92 to 1 against a window of 1.578 to 1, and the calibration railed at both ends.
     - high
     - The corners ss_lowR_cold and ff_highR_hot were added, and the core was changed so that its MOS share stays near +/-3% (see the review of the core change below).
     - every locked row at the five corners, trim_range and after_trim_error there, and the row untrimmed_window over mismatch samples at ss_lowR_cold and ff_highR_hot
   * - CR1
     - The budget's product (1.597) did not fit the window that the plan kept (1.567 at a 0.9% step, 1.578 with N0 = 109).
     - high
     - N0 = 103 gives a window of 1.612 with a worst step of 0.97%, and Nref = 129 centres it on the spread measured at the five corners.
     - trim_step and trim_range at the five corners
   * - CR2
     - The mismatch share ignored the loop's gain on a mirror error, about 2.0, so 1% mirrors gave about 2% in I6.
     - high
     - M7 and M8 are 800 um2 each, drawn as halves in an ABBA row, and the I6 sigma is measured as a row of its own.
     - the row core_sigma (sigma over mean of I6 at tt over 30 samples), trimmed_sigma
   * - CR3
     - The drift share assumed about 100 ppm/C where the calibration temperatures move the window's ends, while the drift budget allowed 200.
     - medium
     - The window is placed on I6 at each corner's own calibration temperature, so the drift between 27 C and the two calibration temperatures is inside the measured spread.
     - core bench i6_ua at ss_lowR_cold (-40 C) and ff_highR_hot (105 C), drift at the five corners, the row untrimmed_window
   * - CR4
     - The drawn core would fail LVS and three benches: the ideal loop-break resistor Rw_D8 fails LVS, the loop bench altered it by name, and benches probed a device current that an extracted netlist renumbers.
     - medium
     - The A1 sense wire leaves the core as the ports D8 and D8S, which the level above joins and the loop bench breaks. The core's schematic holds no ideal element and no estimated wire load, and benches read currents from bench ammeters and voltages from nets labelled in the layout's top cell.
     - loop, startup and core benches on the extracted core, LVS in the configuration of kind analog
   * - CR5
     - At N0 = 100 a die three sigma above the highest corner sits at code 0 with a step of exactly 1%, and trim_step runs without mismatch.
     - medium
     - N0 = 103, so the code-0 step is 0.97% of the output with 3% left for unit mismatch.
     - trim_step at the five corners; the step over mismatch samples at ss_lowR_cold is listed in signoff/pending

Review of the core change
-------------------------

The core's compensator was changed to bring its process spread inside the trim window (M12 as a replica of M9, the divider current from an NMOS flavour pair, M9 and M12 on a forward-biased well, a six-device lvt start-up pull-up, a smaller ICMP cascode, N0 = 103 and Nref = 129). One reader with no part in the change worked cases through it on the extracted core, by single-bench runs and hand decks. Its findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - I6 against temperature is a hump, so the extreme pairings bound the window away from their locked calibration temperatures. At ss with low R, 1.6 V and 35 C I6 was 1.202 uA (range margin 3.9%), and at ff with high R, 1.6 V and -40 C it was 0.817 uA. Over 30 samples there, one sample fell below the window (0.774 against 0.777 uA).
     - high
     - The divider's sink and lvt diode were stacked as unit arrays, which flattened the top of the curve. The extremes are now 1.192 uA at ss, low R and 35 C and 0.822 uA at ff, high R and -40 C (core bench, schematic, crossings record), a ratio of 1.450 that leaves 5.0% and 5.8% to the window's ends with Nref = 129.
     - the crossings record (core at ss_lowR_35 and ff_highR_cold); the row untrimmed_window runs at the locked pairings only
   * - RV2
     - Core mismatch is about 1.8% against the 1% budget, and the new divider took about 0.9% of it (M14 alone 0.72%).
     - medium
     - M14 is now 4 x 4 and M13 2 x 2 units at their W/L. The sigma is 1.70% at tt (30 samples, extracted). The rest comes from M6, M7, M8 and the ITRIM mirror.
     - the row core_sigma, listed in signoff/pending with its attempts
   * - RV3
     - Mismatch spreads the drift at ff with high R from 146 to 253 ppm/C over 30 samples (nominal 207), so one sample passed the 250 ppm/C limit.
     - medium
     - Nominal drift there is now 152 ppm/C after the divider change. The row drift_mismatch holds every one of 20 samples within 250 ppm/C at both extreme pairings (at most 187.7 ppm/C at ff with high R and 238.9 ppm/C at ss with low R, extracted). The sigma at ss with low R (18.7 ppm/C) leaves a three-sigma die near 261 ppm/C, which signoff/pending records under the core's drift budget.
     - drift at the five corners and drift_mismatch
   * - RV4
     - The start-up lets go on node A's voltage before the PMOS mirror conducts, so at ss_cold the core falls back to 4% and the start-up fires a second time. Start-up still takes 16 to 28 us at every corner and over 12 mismatch samples at ss_cold.
     - medium
     - No change yet. A release that also requires current on the PMOS side is the candidate.
     - core_startup and core_startup_mismatch; core_startup_release in signoff/pending
   * - RV5
     - I6 at the hot corners depends on the forward-biased well's junction current, which the schematic overstated and the kit's corners do not vary.
     - low
     - M9's junctions in the schematic now follow Magic's extraction of its 20 fingers, and every sign-off row runs on the extracted core. The parasitic PNPs of the forward-biased sources were placed with the kit's pnp_05v5 in a short deck: on the extracted core they move I6 by at most -0.042% at 105 C and raise the drift by at most 2.9 ppm/C (ss_lowR_cold, 209.6 ppm/C), and with five to six times the emitter current, as a bound on the sources' edges, by up to 16.5 ppm/C. The spread of junction current over the wafer is not modelled by the kit and is not covered.
     - drift and core bench on the extracted core; crossings/well_pnp.sp at the five corners (`signoff sim crossings/crossings.toml well_pnp`)

Review of the amendment beyond the specification
------------------------------------------------

The plan gained a section beyond the specification: the trim centred by a half leg, the trim mirror and comparator drawn, a supply ripple target, standby with a held word, and a stored word. One reader with no part in it read the amendment against the specification and the landed netlists. The trim, the drawn blocks, the ripple and noise measurements, and standby with its wake are built now. The stored word comes later in the plan, so the findings on it are not yet covered by any test.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - AM1
     - Holding node A low and D7 high for standby turns the start-up and the slew assist on, so the start-up drives node A from VDD and the slew assist can sink about 15 uA from ITRIM for the whole standby.
     - high
     - In standby the start-up's Y and the slew assist's KG are held low too, and both are released with the wake.
     - X is held low (so Y is low) with the MS9 chain opened, and KN is held high (so KG is low). Rows standby_current and standby_current_typical at the five corners, the wake case of the startup bench at every corner, and the planted fault standby_startup_unheld (the start-up's two standby devices on VSS), which the row standby_current catches at about 31 uA
   * - AM2
     - EN reached the analog blocks and the logic at different times, so a word decided on a comparator without bias could be held, and a short EN pulse could be missed while the core collapsed.
     - high
     - EN goes through the logic's synchroniser, one registered standby line drives every standby switch, and EN falling during a calibration stops it before the next decision.
     - the logic's bench (EN edges at every period of the search and of a wake, both ways, pulses shorter than a period, EN low through reset, EN never high for a whole calibration), the reset test, and the wake rows of the wake bench at the five corners
   * - AM3
     - A stored word loaded at another temperature carries the whole drift box, about -3.9% at ss and -40 C with a word found at 27 C.
     - high
     - The stored word waits for the core's drift work and needs a drift below about 135 ppm/C.
     - not covered yet: the stored word is not built
   * - AM4
     - LOAD read once at the release of RST_N lets a fused part with RCAL open run a search and end at code 0.
     - high
     - LOAD is a level that the logic obeys at every start, and a loaded word counts as held.
     - not covered yet: the stored word is not built

The lesser points, and where each stands:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Point
     - Covered by
   * - The 8 x 8 array has no free slot for the half leg, so two units in series sit in the dummy ring and keep the kit's widest width bin.
     - the trim mirror's layout (LVS in the trim mirror's sign-off), and the model bench, which measures the half leg at every corner
   * - The DC searches end with CAL high, so a bench that reads the trimmed output with CAL high leaves out the half leg.
     - every bench that reads the trimmed output sets CAL low first (mismatch, drift, line, model, ripple, noise, compliance, supply step), the row trimmed_mean and the unit test of the model's half leg
   * - RAILED follows the final word, so a wake keeps the last calibration's RAILED.
     - the logic's bench checks RAILED across wakes at codes 63 and 0 as well as inside the window
   * - The flow's input delay would time EN and RST_N as synchronous pins.
     - the flow's constraints give the input delay to CMPO alone, time EN only to its first synchroniser flop and cut RST_N, and the flow rows stay met
   * - The ripple case at ss_cold, centred on 1.6 V, takes VDD outside its range.
     - the ripple bench centres the ripple at no less than 1.65 V and no more than 1.95 V
   * - A wake that steers into IOUT while the core restarts hands the load the start-up transient.
     - the wake keeps CAL high for five periods after the standby line falls, and the rows wake_output_error and wake_repeat at the five corners
   * - Waking from standby is a start-up case of its own, to run at every corner.
     - the wake case of the startup bench, in the locked row core_startup at the five corners and in its mismatch row
   * - An EN high time always shorter than a calibration restarts the search at every rise.
     - the logic's bench runs EN high for 4, 12 and 13 periods, and the datasheet states that DONE stays low
   * - Each standby switch leaks up to 1 nA at ff_hot.
     - the row standby_switch_leak at the five corners, from copies of the switches at the operating point's voltages
   * - A brown-out recalibration in a fused part would search without RCAL.
     - not covered yet: the stored word is not built

Review of the core's supply-ripple change
-----------------------------------------

The core's supply-ripple change adds XCD8, a MOS capacitor of about 1.3 pF from D8 to VSS that balances the capacitance of the mirror's left arm, and grows CPM from 12 by 12 to 16 by 16 um. One reader with no part in it worked cases through it on the working tree of that change and again on revision e3b3518, which also grows CNM and guards the trim mirror's wiring. The reader ran the project's core, loop and startup benches on the extracted core and plain ngspice decks of its own, and estimated the D8 pole, XCD8's charge and the corner shifts of the junction and field-oxide capacitances by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - ID
     - Failing or stressing case
     - Severity
     - Fix
     - Covered by
   * - RP1
     - XCD8 over-balances from about 200 kHz up, because the left arm's current that it cancels is copied through M7 and M8, whose gate node D7 rolls the copy off. The ripple bench reads 1.42% and 1.71% at 300 and 500 kHz at tt and 1.64% and 1.96% at ss_cold, and 2.58% at 700 kHz at ss_lowR_cold (reader's .ac). No value of XCD8 and no series resistor holds 1% over the band.
     - high
     - Remove the imbalance where it starts (the cascodes' wells, the wiring at B and D7, XMS9's gate) rather than cancel it after the mirror.
     - the row ripple_rejection now runs at 300 and 500 kHz as well, and misses there; it is listed as out of reach after three recorded attempts, and open in signoff/pending
   * - RP2
     - The core's wake at ff_highR_hot sits near the 40 us limit: 38.3 us in the startup bench, 39.5 us with a 200 ns time step, and 41.1 us with D8 preset to VSS in standby. The start-up pulls G to VSS and A1's tail slews it back into the larger CPM.
     - high
     - Hold D8 at VDD in standby, and speed or shorten G's slew.
     - the wake case of the startup bench at the five corners and over 30 mismatch samples at tt (38.7 us worst); the margin is open in signoff/pending
   * - RP3
     - D8 floats in standby, so XCD8 keeps whatever charge leakage leaves (0.71 V at ss_cold, 1.38 V at ff_highR_hot), and the wake time moves by up to 3.7 us with it.
     - medium
     - Hold D8 at VDD, or tie it to D7, in standby.
     - not covered yet: open in signoff/pending with RP2
   * - RP4
     - About 60% of what XCD8 cancels is junction, well and wire capacitance, which the kit moves by 15 to 19% over the corners while XCD8's oxide capacitance stays. With the smaller CNM the balance window at ss was a knife edge; with CNM grown it is about +/-15% of XCD8.
     - medium
     - Keep the larger CNM, and remove the wiring share in layout.
     - the row ripple_rejection at tt and ss_cold on the extracted blocks; Magic extracts wiring at nominal, so a corner of the wiring is not run
   * - RP5
     - Cold starts got slower with XCD8 holding D8 high: from zero at ss, 2.0 V and -40 C in 33.7 us on revision e3b3518, against 22.0 us without XCD8 and with the smaller CPM (reader's decks, extracted core).
     - medium
     - As RP2.
     - core_startup at the five corners on the extracted core; ss at 2.0 V runs on the schematic in the crossings record only
   * - RP6
     - The schematic no longer represents the ripple, because XCD8 is sized for the drawn core's imbalance: 2.04% and 2.24% at 100 kHz at tt and ss_cold from the schematic, against 0.46% and 0.29% extracted.
     - low
     - State that the ripple is judged on the extracted blocks.
     - the row ripple_rejection runs on the extracted blocks, and the README and the datasheet say so
   * - RP7
     - Any further growth of XCD8 uses up the A1 loop's margin with +10 mV at its input (47.7 deg worst, 46.1 deg at sf, 1.6 V and -40 C).
     - low
     - Recheck sf, 1.6 V and -40 C after any change at D8.
     - loop_offset_positive at the five corners, and the loop case at sf_cold in the crossings record

What held: XCD8 is inverted at every corner and supply (1.25 to 1.30 pF), the mismatch between the two capacitances is negligible at these areas, the supply step at ss_cold improved from +19.0% and 9.7 us to -2.6% and +1.6% with 2.9 us to recover without retriggering the start-up, the mean of IOUT shifts by at most 0.04% under ripple, and the DC rows are unchanged.

Review of the plan of the second core
-------------------------------------

The plan gained its sections on the core's second design, the stored word and the analog macro. One reader with no part in them read them against the specification, the landed netlists and the measured figures. The findings on the core, and the test or run that covers each:

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SC1
     - The ripple rule paired node A with B and D7, but node A follows VSS while B and D7 follow VDD. Read as a balance at D8 it is the XCD8 cancellation, 1.71% at 500 kHz at tt and 1.96% at ss_cold.
     - high
     - XCD8 is removed and nothing cancels the left arm at D8. The MS9 chain's gates are off node A, M5C and M6C are 16/1, D8 is held at a rail in standby, and the drawn core has VDD guards beside B, D7, D8, D8S, G, ITRIM, X, TAIL and KN. The cascodes' wells stay on their sources, because on VDD the headroom at ss_lowR_cold fails (note on the cascodes' wells).
     - ripple_rejection at five frequencies at the five corners; it misses at 100 kHz and 1 MHz and is out of reach after three new recorded attempts, open in signoff/pending
   * - SC4
     - A 120 ppm/C drift target left no room for the 37 ppm/C that mismatch added, so a core at 120 reached about 157 ppm/C on its worst sample.
     - high
     - Drift at most 100 ppm/C at ss_lowR_cold and ff_highR_hot and 120 ppm/C at the other corners, and 150 ppm/C for every one of 20 samples at the pairings. The compensator's I12 was halved and R9 cut to 3.5 R1 (note on the curvature of the core's drift).
     - drift_pairings, drift_process, drift_mismatch (150 ppm/C) and drift_stretch at the five corners
   * - SC5
     - The window row ran only at each pairing's own temperature while I6 peaks between 20 and 40 C, so a good die at ss with low R near 35 C could end at code 0 and raise RAILED.
     - medium
     - untrimmed_window runs at -40, 27 and 105 C at both pairings, with its upper limit at 129 / 104 = 1.2404 uA.
     - untrimmed_window, 30 samples at three temperatures at ss_lowR_cold and ff_highR_hot
   * - SC6
     - The ripple row ran at tt and ss_cold only, and ss with low R read more (2.37% at 500 kHz).
     - medium
     - The ripple row runs at the five corners, centred at 1.65 V where the supply is 1.6 V.
     - ripple_rejection at the five corners

The lesser points on the core: the crossed pairings that a mix of resistor bodies would bring do not arise, because the second design keeps R1 and R9 in res_high_po alone. The start-up bench simulated its 10 ms ramp with all five cases, which made it about 40% of the CPU time of iref.toml's rows; its fast cases now run over a 200 us window of their own and the slow ramp alone, in the same deck. The points on the stored word and the analog macro (SC2, SC3) belong to the work that follows and are not covered yet.

Review of the core's second design
----------------------------------

The core's second design re-balances the compensator for drift (I12 halved, R9 at 3.5 R1, M9 and M12 at 1 um), replaces the start-up by one that senses the PMOS side's current, removes XCD8 and the start-up's gates on node A, shortens M5C and M6C, holds D8 at VSS in standby and redraws the core by an explicit script. One reader with no part in it worked cases through it on the extracted core of the merged design, with the project's benches at the locked corners and at the crossings, and with decks of its own for the slow supply ramp, node A forced at DC, the operating points at the crossings and the ripple's paths. Its findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SD1
     - On the 10 ms supply ramp the PMOS side has no headroom at low VDD, so the ratio sense read "started" and the start-up let go at 3.3% of the final current at ss_cold, 2.4% at ss_lowR_cold and 0.3% at sf_cold. With A1's output held at VDD at ff_highR_hot the start-up sat half on and let go twice.
     - high
     - Y can fall only through a two-device stack (MS4 over the diode MSS) against a copy of about I5 / 30 (MSY), so the start-up holds until the PMOS side conducts. Once Y falls, an inverter turns on MSB, which shorts the diode and pulls Y to VSS, which also gives the hysteresis. The five locked corners and fs now let go once at 100 to 101% of the final current. sf_cold still lets go at 0.65%.
     - startup_release and startup_once at the five corners; sf_cold in the crossings record and open in signoff/pending
   * - SD2
     - With XCD8 removed the ripple came back at 100 kHz and 1 MHz (1.65% and 1.19% at tt, 2.32% at ss_cold at 100 kHz). Even with node A's coupling to VDD-following nets and the wiring of B and D7 to VSS moved away in the reader's .ac decks, 100 kHz read 0.82% and 1 MHz stayed at 1.20 to 1.25% at tt.
     - high
     - Node A's wiring was shielded with VSS guards (its coupling to VDD and the nets that follow it fell from 50 to 27 fF), which brought 100 kHz at tt from 1.65% to 1.36%. The rest sits in the devices of the arms.
     - ripple_rejection at the five corners, out of reach after three new recorded attempts and open in signoff/pending
   * - SD3
     - One mismatch sample at ss_lowR_cold and 27 C read 1.252 uA against the window's 1.2404, because the shortened M5C and M6C had raised I6 by 1.3%.
     - high
     - The resistor unit was lengthened to 26.8 um, which puts the window's margins near 0.8% at both ends over temperature with the drawn core's draws (worst 1.2268 uA at ss_lowR_cold and 0.7837 uA at ff_highR_hot and -40 C over 30 samples).
     - untrimmed_window at -40, 27 and 105 C at both pairings
   * - SD4
     - The start-up bench counted a release where Y fell through a fixed 0.8 V, so a release below a supply of 0.8 V went uncounted, and a case with no release read as a share of 10.
     - low
     - A release is Y falling through half its own supply. The bench prints how many cases the start-up acted in, and the share is zero when it acted in none.
     - startup_release and startup_once
   * - SD5
     - Drift at the crossings sf and fs read 112 and 113 ppm/C on I6 alone, against 66 at tt, so mismatch could take them near 150 ppm/C (hand extrapolation).
     - low
     - Recorded in the crossings.
     - the core bench at sf and fs in the crossings record

What held, from the reader's runs: the operating points at ss_lowR_cold (M5 at 0.115 V, M8C at 0.151 V, G at 0.184 V), at sf_cold (G at 0.105 V, A1's output device still saturated), at ss, 2.0 V and -40 C, and at ff, 1.6 V, 105 C with low R; the drift at ss_lowR_cold (93.3 ppm/C) and ff_highR_hot (65.2 ppm/C) with at most 124 ppm/C over 10 samples; the A1 loop at sf_cold and ss_lowR_cold (at least 66.7 deg with +/-10 mV); every start-up case within 32 us; the standby current at ff_hot (81.0 nA) with D8 held low; and a supply step that does not fire the start-up again.
