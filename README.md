# gotcal-iref

gotcal-iref is a 1.00 uA self-calibrating current reference for a SKY130 power-management chip. A cascoded beta multiplier with PTAT-subtracting temperature compensation sets the current, a 6-bit binary-weighted PMOS trim mirror scales it, and at every power-up a comparator and a successive-approximation search in SystemVerilog trim the output against an external 600 kOhm resistor and an external 0.600 V reference. The output is then steered into the load, the comparator is powered down and DONE is asserted. The IP runs from 1.6 to 2.0 V over -40 to 105 C on 1.8 V devices only.

```
           +-------------------- iref_top (assembled netlist) ---------------------+
 VDD ----->| iref_core --ITRIM--> iref_trim --sum--+--[S_run]--> IOUT              |
           |   beta multiplier      64-level       +--[S_cal]--> RCAL --+--> 600k   |
           |   PTAT subtraction     PMOS mirror                         |    || 2p  |
           |   A1, start-up    --ICMP--> iref_comp (+ RCAL, - VREF) --> CMPO        |
           |                             hd buffers on TRIM[5:0], CAL, CMPO         |
           +-----------------------------------------------------------------------+
 CLK, RST_N --> iref_sar (SystemVerilog) --> TRIM[5:0], CAL, DONE ; CMPO --> iref_sar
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

## Blocks

| Block | Source | Contents |
|---|---|---|
| iref_core | circuits/iref_core.spice | M5 to M8 with cascodes, R1 in res_high_po, error amplifier A1 with MOS capacitors, start-up, PTAT-subtracting compensator M9 to M11 with the divider M12 to M16, cascoded outputs ITRIM and ICMP, ITRIM slew assist |
| iref_trim | circuits/iref_trim.spice, typed out by scripts/trim_array.tcl | reference diode, base leg of 109 units and binary legs of 1 to 32 units (Nref = 141), common cascode, steering into RCAL or IOUT |
| iref_comp | circuits/iref_comp.spice | uncompensated two-stage comparator with an lvt PMOS input pair, off state with no current and a low output |
| iref_top | circuits/iref_top.spice, written by scripts/assemble.tcl | the three blocks and the sky130_fd_sc_hd buffers on the trim word, CAL and CMPO |
| iref_sar | rtl/iref_sar.sv, rtl/iref_sar_cosim.sv | search logic and its d_cosim wrapper |

The output is Iout = I6 x (109 + code) / 141. From reset the word is 32 and the output is steered into RCAL. Two clock periods synchronise the release of RST_N, five more let the core settle, and six rising edges then decide one bit each, MSB first. CMPO high means V(RCAL) > V(VREF), so the bit under trial is cleared. The edge that decides the last bit steers the output into IOUT and turns the comparator off, and DONE rises one period later. From the release of RST_N to DONE takes at most 15 clock periods (120 us).

## Results

Every figure below comes from one `signoff run signoff/iref.toml` of this revision on the schematic netlists (no layout is drawn yet), with junction areas and estimated wire loads. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, -40 C, high R and C) and ff_hot (ff, 2.0 V, 105 C, low R and C). Drift and line regulation start from 1.8 V and 27 C at each process corner. Nothing here comes from the model, which is not built yet.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Trimmed output, whole circuit (uA) | 0.97 to 1.03 | 0.9997 | | | met |
| After-trim error (%) | -3 to 3 | -0.03 | -0.54 | -0.25 | met |
| Before-trim error, code 32 (%) | reported | -0.03 | -0.36 | +1.92 | reported |
| 1.6 V crossing to DONE, output within 2% (us) | at most 150 | 107.3 | 106.0 | 108.5 | met |
| Supply current after calibration, output excluded (uA) | at most 12 | 4.04 | | | met |
| Drift, box method, -40 to 105 C (ppm/C) | at most 250 (stretch 150) | 95.6 | 101.9 | 104.9 | met, stretch met |
| Line regulation, 1.6 to 2.0 V (%/V) | at most 1 (stretch 0.3) | 0.270 | 0.259 | 0.287 | met, stretch met |
| After-trim sigma/mean, 50 mismatch samples | at most 0.01 | 0.0030 | | | met |
| Largest trim step (% of 1 uA) | at most 1 | 0.706 | 0.700 | 0.723 | met |
| Trim range margin around 1 uA (%) | at least 0 | 21.8 | 21.1 | 21.2 | met |
| A1 loop phase margin (deg) | at least 45 | 71.8 | 65.0 | 76.2 | met |
| Core start-up to 1% (us) | at most 40 | 16.9 | 28.6 | 15.8 | met |
| Model against transistors (%) | at most 1 | | | | pending, model not built |
| Logic bench failures | 0 | | | | pending, model not built |
| Logic reset test, unknown outputs | 0 | 0 (Icarus) | | | met |
| Logic routing violations, setup and hold slack | 0, at least 0 | | | | pending, flow script not built |

The project's own rows from the same run:

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| A1 phase margin, 30 mismatch samples (deg) | at least 45 | 59.8 worst | | | met |
| Core start-up, 30 mismatch samples (us) | at most 40 | 21.0 worst | | | met |
| Comparator decision at 2.1 mV, rising / falling (us) | at most 2 | 0.88 / 0.89 | 0.76 / 0.94 | 0.71 / 0.58 | met |
| Comparator offset, sigma of 30 samples (mV) | at most 1.5 | 1.15 | | | met |
| Comparator capacitance on RCAL (fF) | at most 500 | 137 | 133 | 80 | met |

The untrimmed spread at the corners is small because the corners pair the slow process with high resistance and the fast process with low resistance, which pull I6 in opposite directions. In a core bench run at tt with the resistor corners, kept outside CI, the core alone gave 0.86 uA with high R and 1.20 uA with low R (schematic), and the window of 0.774 to 1.218 times I6 at codes 0 and 63 holds both. The search keeps the largest code whose current does not exceed 1.00 uA, so a trimmed output sits up to one step (0.7%) below 1.00 uA. The planted faults (start-up injection polarity, CAL left out of reset) are each caught in the same run. Open items are in signoff/pending.

## Setting up and running

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with d_cosim, Verilator, Icarus Verilog, Tcl and `signoff`, the sign-off command installed on the design machines. `signoff` is the project's sign-off, and only a run whose last line reads SIGNOFF PASS is signed off. `.ci/run` installs the Debian packages it needs, builds everything and runs the whole check.

Run the power-up calibration at tt and print the trimmed current:

```
make cal
```

Run the tests:

```
make test
```

`make` builds the netlists that scripts type out and the d_cosim library of the search logic. `make signoff` runs `signoff run signoff/iref.toml`, which takes a few minutes. While you work, `signoff sim signoff/iref.toml BENCH --corner ss_cold` runs one bench at one corner.

## Benches

| Bench | Deck | What it does |
|---|---|---|
| cal | benches/cal.sp | whole circuit with the logic in d_cosim, 250 us transient from a 0.16 V/us supply ramp, RST_N released at the 1.6 V crossing |
| drift | benches/drift.sp | DC search at 27 C, then the word frozen and temperature swept from -40 to 105 C |
| line | benches/line.sp | DC search at 1.8 V, then the supply swept from 1.6 to 2.0 V |
| mismatch | benches/mismatch.sp | DC search with mismatch, one sample a run, and the 31 to 32 carry step |
| trim | benches/trim.sp | all 64 codes into RCAL at DC |
| loop | benches/loop.sp | A1 loop gain with the loop broken by a large inductor, so the DC point is kept |
| startup | benches/startup.sp | core from zero, from 20% of final current and with A1's output at VDD, on the 10 us ramp and a 10 ms ramp |
| core, trimblock, comp | benches/ | block benches with bench mirrors and loads |
| sar_reset | scripts/sar_reset.tcl | Icarus reset test of the search logic |

The DC searches use benches/search.ngs, which repeats the bit order and decision of iref_sar with bench sources on TRIM and CAL. Every bench source has a real edge and a source impedance (1 kOhm on CLK, RST_N, VREF and the trim word). IOUT drives a diode-connected nfet_01v8 whose source a bench servo lifts so that IOUT sits at 1.0 V, and the benches print V(IOUT). Figures that need more than one reading are computed by scripts/figures.tcl from the tables the decks write, and tests/run.tcl tests those procedures.

## Documents

doc/design_review.rst lists the faults found in the plan before design, with the test or run that covers each. doc/notes/ keeps a short note on each design failure met, with its cause and fix. Open rows are listed in signoff/pending, which CI prints.
