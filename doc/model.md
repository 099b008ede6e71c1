# Real-number model

The model describes the current reference by its equations and runs the search logic itself around them, so a calibration takes a fraction of a second in Icarus. It has two modules. `iref_model` (model/iref_model.sv) holds the analog part: the core current, the trim mirror, the steering, the RCAL pole and the comparator. `iref_model_cal` (model/iref_model_cal.sv) instantiates `iref_sar` from rtl/iref_sar.sv together with `iref_model`, runs one power-up calibration with the clock and reset of the power-up bench and EN tied high, and prints its results. The logic's bench (model/iref_sar_bench.sv) runs the same two modules through EN edges, standby and wakes.

## Equations

The core current at temperature T and supply V is

I6 = I6_UA x (1 + I6_TC1_PPM (T - TEMP_REF_C) 1e-6 + I6_TC2_PPM (T - TEMP_REF_C)^2 1e-6 + I6_LINE_PCT (V - VDD_REF_V) 1e-2)

and the mirror output for a trim word is

Iout = I6 x (BASE_UNITS + sum of WEIGHTk over the set bits k) / NREF.

With the ideal weights (103, 1, 2, 4, 8, 16, 32 and 129) this is Iout = I6 x (103 + code) / 129. While CAL is high the output flows into RCAL. Otherwise it flows into IOUT together with the half leg, which the search never sees:

Iout = STEER_RATIO x I6 x (BASE_UNITS + sum of WEIGHTk + HALF_UNITS) / NREF.

The half leg lifts the trimmed output by half a step on average, so the output lies within half a step of its target rather than up to one step below it.

The input `stby` is the logic's standby line. While it is high the core current is 0, so neither RCAL nor IOUT carries current and CMPO is low. When it falls, the core current ramps linearly from 0 back to I6 over WAKE_US, which stands for the core's start-up from its off state. An unknown or floating `stby` counts as running.

RCAL is a single pole of RCAL_OHM and CCAL_PF plus CCHIP_FF, settled exactly once every STEP_NS. The comparator decides on V(RCAL) - VREF_V - OFFSET_MV. A change of its decision reaches CMPO after DELAY_RISE_US or DELAY_FALL_US, as a transport delay, and CMPO is low while CAL is low, as the comparator is then off.

## Parameters

Each parameter in the table below is a `real` parameter of both modules, and `iref_model_cal` passes its own values down. You set them on the Icarus command line with `-Piref_model_cal.NAME=VALUE`.

| Parameter | Default | Meaning | Taken by the model bench from |
|---|---|---|---|
| I6_UA | 1.0 | core output at TEMP_REF_C and VDD_REF_V (uA) | core with the trim reference diode and the comparator bias as its loads, operating point |
| I6_TC1_PPM, I6_TC2_PPM | 0 | first and second order temperature coefficients (ppm/C, ppm/C2) | quadratic fit of the core over -40 to 105 C at the corner's supply |
| I6_LINE_PCT | 0 | supply coefficient (%/V) | straight line through the core over 1.6 to 2.0 V |
| TEMP_REF_C, VDD_REF_V | 27, 1.8 | point at which I6_UA holds | the corner's temperature and supply |
| TEMP_C, VDD_V | 27, 1.8 | operating point of the calibration | the corner's temperature and supply |
| NREF | 129 | reference diode units | the design value |
| BASE_UNITS | 103 | base leg, in units | trim mirror fed with I6, output at code 0 into RCAL |
| WEIGHT0 to WEIGHT5 | 1 to 32 | binary legs, in units | trim mirror, output at codes 1 to 32 less the output at code 0 |
| HALF_UNITS | 0.5 | half leg, in units, added to IOUT while CAL is low | trim mirror, output into IOUT at code 0 with STEER_RATIO removed, less the output into RCAL |
| STEER_RATIO | 1.0 | IOUT at 1.0 V against RCAL | trim mirror, the change of the output into IOUT from code 0 to 63 over the change into RCAL |
| OFFSET_MV | 0 | comparator input offset (mV) | comparator bench, trip point |
| DELAY_RISE_US, DELAY_FALL_US | 1.0 | comparator decision time at 2.1 mV overdrive (us) | comparator bench |
| RCAL_OHM, CCAL_PF, VREF_V | 600e3, 2.0, 0.6 | external resistor, stray and reference | the specification |
| CCHIP_FF | 0 | on-chip capacitance at RCAL (fF) | comparator bench input capacitance plus the trim mirror's RCAL pin at 100 kHz |
| STEP_NS | 10 | time step of the RCAL pole (ns) | |
| WAKE_US | 20 | time for the core current to ramp back to I6 when `stby` falls (us) | the design value; the wake case of the startup bench settles within about 31 us on the extracted core |

`iref_model_cal` adds the bench timing (CLOCK_PERIOD_US = 8, RESET_RELEASE_US = 10, TIMEOUT_PERIODS = 40) and the point at which the held word is read again (HOLD_TEMP_C = 27, HOLD_VDD_V = 1.8).

A bench that wants to predict the code can call the function `dc_code(core, offset_mv)` of the `iref_model` instance. It runs the search in the bit order of `iref_sar` on settled values and keeps a bit when V(RCAL) - VREF - offset is not above zero. It can differ from the logic by one code when the decision margin is a fraction of a millivolt, because the transient model sees the residue of the RCAL settling.

## Running it

One calibration at default parameters:

```
iverilog -g2012 -s iref_model_cal -o build/model.vvp model/iref_model.sv model/iref_model_cal.sv rtl/iref_sar.sv
vvp -n build/model.vvp
```

It prints one line for each decision (`decision N code C rcal_ua I rcal_minus_vref_mv D offset_mv O cmpo B`) and then its figures as `name = value`: `done_us`, `decisions`, `code`, `railed`, `dc_code`, `i6_ua`, `iout_ua`, `hold_iout_ua` and `done_found`. The modules also pass `verilator --lint-only --timing -Wall`.

## Model bench

The bench `model` (model/bench.tcl) is a command bench that runs once at each corner. It simulates the core, the trim mirror and the comparator in decks of its own on the corner's netlists, and the comparator through the project's comparator bench. It writes the parameters to model_params.txt in the run folder, runs the model's calibration in Icarus with them, and runs the DC search of benches/search.ngs on the whole circuit. It then applies the word found, steers the output into the IOUT load and reads the transistors' current. It prints the two codes, the two currents and `error_pct`, the size of the model's error against the transistors in percent. It also prints each decision of both searches with its V(RCAL) - VREF, and where the codes differ it names the first decision that differs and the currents in RCAL there. A one-code difference is about 0.7% of the output. `superposition_error_pct` tells how far the measured legs miss the output at codes 31 and 63.

```
signoff sim signoff/iref.toml model --corner ss_cold --samples 0 -j 1
```

The planted fault `trim_word_reversed` wires the trim word to the mirror in reverse bit order in scripts/assemble.tcl. The block benches do not see it, because they drive the mirror's own pins, while the whole circuit's search goes astray from its first decision. In a run of the fault alone under `signoff run signoff/iref.toml --only faults`, stopped before its run of the unchanged project had finished, the row read from 2.80% (ss_lowR_cold, code 48 against 6) to 16.4% (ff_highR_hot, code 62 against 53), and 10.1% at tt (code 60 against 27). The sign-off run of 25 December 2026 on revision 4435d51 caught it.

## Results

These figures come from the `signoff run signoff/iref.toml` of 25 December 2026 on revision 4435d51, with the core extracted from its layout and the trim mirror and comparator simulated from their schematics. Earlier runs of the bench alone (`signoff sim signoff/iref.toml model --samples 0 -j 3`) gave the same figures.

| Corner | I6 (uA) | Model code | Transistor code | Model Iout (uA) | Transistor Iout (uA) | error_pct |
|---|---|---|---|---|---|---|
| tt | 0.9853 | 27 | 27 | 0.99293 | 0.99282 | 0.0112 |
| ss_cold | 0.8583 | 47 | 47 | 0.99548 | 0.99526 | 0.0218 |
| ff_hot | 1.1268 | 11 | 11 | 0.99704 | 0.99702 | 0.0027 |
| ss_lowR_cold | 1.1759 | 6 | 6 | 0.99428 | 0.99424 | 0.0036 |
| ff_highR_hot | 0.8234 | 53 | 53 | 0.99630 | 0.99603 | 0.0278 |

The smallest decision margin was 0.28 mV (tt, code 28), and the model read it within 0.04 mV of the transistors.

## Records

Two make targets run the model over cases too long for CI and write small tables into doc/, each headed by the command that wrote it. Both first run the model bench at the five corners for their parameters.

`make yield` draws 1000 dies a corner with fixed seeds. Each draw moves I6 by the core's sigma, the comparator offset by its sigma and every trim leg, the base and the reference by the unit sigma over the root of their unit counts. The sigmas come from 30 mismatch samples at tt of the core bench, the comparator bench and the trim block bench (its least significant leg error). A draw fails when its after-trim error is outside +/-3%. It writes model/yield.txt, with the failing draws listed, and model/yield_histogram.txt, with one column a corner. It takes about 7 minutes on 3 cores.

`make caltemp` calibrates the nominal die of each pairing at seven temperatures from -40 to 105 C at the corner's supply and writes the after-trim error there and at 27 C with the word held, in model/caltemp.txt. It takes under a minute.

In the recorded run, with the half leg and the parameters of the extracted blocks, no draw failed at any corner. The mean after-trim error was -0.01% to +0.09%, the sigma 0.27 to 0.33%, and the worst draw read -1.67% (ff_highR_hot, where 3 of the 1000 draws ended at code 63 with I6 near the bottom of the window). Every calibration temperature gave an error between -0.40% and +0.44% at that temperature. Read again at 27 C, the held word moved the output by up to +3.17% (ss_lowR_cold calibrated at 105 C), which is the drift of the core.

The model leaves out the following, so its records carry these limits:

- The trim weights, the steering ratio and the comparator offset are taken at the corner's own temperature and held there in `make caltemp`.
- The comparator delay does not depend on the overdrive, and the comparator has no hysteresis.
- The core current is present from time zero, so the model says nothing about start-up.
- The off steering switch is taken as open. The trim block bench reads about 2 pA into RCAL at tt while the output is in IOUT.
