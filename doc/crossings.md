# Crossings

The five locked corners of the sign-off leave some crossings of process, resistors, supply and temperature out, as well as a late reset and a slow supply. These runs take the shortest bench of each block and of the whole circuit once at each of those crossings, outside CI, and record what they gave, misses and failures included. Every figure comes from the schematic netlists (signoff sim with --schematic and no mismatch samples). Each figure is judged against the row of signoff/iref.toml that names it, where one exists. A row that the specification binds at tt alone is still judged at a crossing, and the status says so. The late reset and the slow supply are tt corners whose parameters reach the power-up bench: reset_delay releases RST_N that long after the 1.6 V crossing, and ramp_time is the time of the supply ramp from 0 to 1.6 V.

This file was written by crossings/run.tcl (run by `make crossings`) from the runs under build/crossings/, one folder a case, on revision 7fe90f63b90a with uncommitted changes in signoff. The configuration is crossings/crossings.toml, and the 41 runs took 21 min 46 s at two at a time.

Note that circuits, benches, rows or the figure scripts changed while the cases ran, so the runs do not all come from one netlist. Run `make crossings` again on a quiet tree for a consistent record.

The supply step bench (crossings/supply_step.sp) finds the trim word by the DC search at 1.6 V and the corner's temperature, holds it with CAL low through hd buffers on VDD, loads IOUT as the other benches do, and steps the supply from 1.6 to 2.0 V in 1 us through 1 Ohm at 20 us. It prints the peak deviation of IOUT from its level before the step (step_peak_pct) and the time from the start of the step until IOUT stays within 1% of its final level (step_recover_us).

At ss_cold, with the word at code 37, IOUT moved by -8.3% at its peak and was back within 1% 7.8 us after the step began.

The compliance bench (crossings/compliance.sp) finds the trim word by the DC search at the corner's supply, steers the output into the load and moves the load's level from 0.2 to 1.4 V in 0.1 V steps. It prints the change of IOUT from its value at 1.0 V at 0.8 and 1.2 V (shift_0v8_pct, shift_1v2_pct) the lowest and highest levels swept at which IOUT is within 1% (bottom_within_1pct_v, top_within_1pct_v), and how many levels swept fall outside 1% (outside_1pct_levels).

You can run every case again with `make crossings`, or a few of them with `tclsh crossings/run.tcl CASE ...`, which writes this file for those cases alone.

## Corners

| Corner | Process | Resistors and capacitors | VDD (V) | Temperature (C) | Parameters |
|---|---|---|---|---|---|
| tt | tt | typical | 1.8 | 27 |  |
| ss_cold | ss | high | 1.6 | -40 |  |
| ss_cold_2v0 | ss | high | 2.0 | -40 |  |
| ff_lowR_hot_1v6 | ff | low | 1.6 | 105 |  |
| sf | sf | typical | 1.8 | 27 |  |
| ss_lowR_35 | ss | low | 1.6 | 35 |  |
| ff_highR_cold | ff | high | 1.6 | -40 |  |
| sf_cold | sf | typical | 1.6 | -40 |  |
| fs | fs | typical | 1.8 | 27 |  |
| ss_typ | ss | typical | 1.8 | 27 |  |
| ff_typ | ff | typical | 1.8 | 27 |  |
| tt_reset_late | tt | typical | 1.8 | 27 | reset_delay = 30e-6 |
| tt_ramp_10ms | tt | typical | 1.8 | 27 | ramp_time = 10e-3 |

## Cases

| Case | Bench | Corner | Outcome | Figures met | Figures missed | Run folder |
|---|---|---|---|---|---|---|
| core_ss_cold_2v0 | core | ss_cold_2v0 | ran | 0 | 0 | build/crossings/core_ss_cold_2v0 |
| loop_ss_cold_2v0 | loop | ss_cold_2v0 | ran | 3 | 0 | build/crossings/loop_ss_cold_2v0 |
| startup_ss_cold_2v0 | startup | ss_cold_2v0 | ran | 1 | 0 | build/crossings/startup_ss_cold_2v0 |
| trimblock_ss_cold_2v0 | trimblock | ss_cold_2v0 | ran | 0 | 0 | build/crossings/trimblock_ss_cold_2v0 |
| comp_ss_cold_2v0 | comp | ss_cold_2v0 | ran | 3 | 0 | build/crossings/comp_ss_cold_2v0 |
| cal_ss_cold_2v0 | cal | ss_cold_2v0 | ran | 6 | 0 | build/crossings/cal_ss_cold_2v0 |
| trim_ss_cold_2v0 | trim | ss_cold_2v0 | ran | 2 | 0 | build/crossings/trim_ss_cold_2v0 |
| core_ff_lowR_hot_1v6 | core | ff_lowR_hot_1v6 | ran | 0 | 0 | build/crossings/core_ff_lowR_hot_1v6 |
| loop_ff_lowR_hot_1v6 | loop | ff_lowR_hot_1v6 | ran | 3 | 0 | build/crossings/loop_ff_lowR_hot_1v6 |
| startup_ff_lowR_hot_1v6 | startup | ff_lowR_hot_1v6 | ran | 1 | 0 | build/crossings/startup_ff_lowR_hot_1v6 |
| trimblock_ff_lowR_hot_1v6 | trimblock | ff_lowR_hot_1v6 | ran | 0 | 0 | build/crossings/trimblock_ff_lowR_hot_1v6 |
| comp_ff_lowR_hot_1v6 | comp | ff_lowR_hot_1v6 | ran | 3 | 0 | build/crossings/comp_ff_lowR_hot_1v6 |
| cal_ff_lowR_hot_1v6 | cal | ff_lowR_hot_1v6 | ran | 6 | 0 | build/crossings/cal_ff_lowR_hot_1v6 |
| trim_ff_lowR_hot_1v6 | trim | ff_lowR_hot_1v6 | ran | 2 | 0 | build/crossings/trim_ff_lowR_hot_1v6 |
| core_sf | core | sf | ran | 0 | 0 | build/crossings/core_sf |
| loop_sf | loop | sf | ran | 3 | 0 | build/crossings/loop_sf |
| startup_sf | startup | sf | ran | 1 | 0 | build/crossings/startup_sf |
| trimblock_sf | trimblock | sf | ran | 0 | 0 | build/crossings/trimblock_sf |
| comp_sf | comp | sf | ran | 3 | 0 | build/crossings/comp_sf |
| cal_sf | cal | sf | ran | 6 | 0 | build/crossings/cal_sf |
| trim_sf | trim | sf | ran | 2 | 0 | build/crossings/trim_sf |
| core_fs | core | fs | ran | 0 | 0 | build/crossings/core_fs |
| loop_fs | loop | fs | ran | 3 | 0 | build/crossings/loop_fs |
| startup_fs | startup | fs | ran | 1 | 0 | build/crossings/startup_fs |
| trimblock_fs | trimblock | fs | ran | 0 | 0 | build/crossings/trimblock_fs |
| comp_fs | comp | fs | ran | 3 | 0 | build/crossings/comp_fs |
| cal_fs | cal | fs | ran | 6 | 0 | build/crossings/cal_fs |
| trim_fs | trim | fs | ran | 2 | 0 | build/crossings/trim_fs |
| cal_tt_reset_late | cal | tt_reset_late | ran | 6 | 0 | build/crossings/cal_tt_reset_late |
| cal_tt_ramp_10ms | cal | tt_ramp_10ms | ran | 6 | 0 | build/crossings/cal_tt_ramp_10ms |
| supply_step_ss_cold | supply_step | ss_cold | ran | 0 | 0 | build/crossings/supply_step_ss_cold |
| compliance_tt | compliance | tt | ran | 0 | 0 | build/crossings/compliance_tt |
| compliance_ss_cold | compliance | ss_cold | ran | 0 | 0 | build/crossings/compliance_ss_cold |
| startup_sf_cold | startup | sf_cold | ran | 1 | 0 | build/crossings/startup_sf_cold |
| loop_sf_cold | loop | sf_cold | ran | 3 | 0 | build/crossings/loop_sf_cold |
| core_ss_typ | core | ss_typ | ran | 0 | 0 | build/crossings/core_ss_typ |
| core_ff_typ | core | ff_typ | ran | 0 | 0 | build/crossings/core_ff_typ |
| core_ss_lowR_35 | core | ss_lowR_35 | ran | 0 | 0 | build/crossings/core_ss_lowR_35 |
| trim_ss_lowR_35 | trim | ss_lowR_35 | ran | 2 | 0 | build/crossings/trim_ss_lowR_35 |
| core_ff_highR_cold | core | ff_highR_cold | ran | 0 | 0 | build/crossings/core_ff_highR_cold |
| trim_ff_highR_cold | trim | ff_highR_cold | ran | 2 | 0 | build/crossings/trim_ff_highR_cold |

## Misses and failures

Every figure with a row met it, and every run completed.

## Figures

### core

| Figure | Row | Limit | ss_cold_2v0 | ff_lowR_hot_1v6 | sf | fs | ss_typ | ff_typ | ss_lowR_35 | ff_highR_cold |
|---|---|---|---|---|---|---|---|---|---|---|
| i6_ua |  |  | 0.85896 | 1.129 | 0.99698 | 0.97403 | 1.0021 | 0.96704 | 1.1918 | 0.82241 |
| icmp_ua |  |  | 0.85183 | 1.1199 | 0.9896 | 0.9654 | 0.99212 | 0.96067 | 1.1782 | 0.81715 |
| idd_ua |  |  | 2.4657 | 3.8178 | 3.0328 | 3.0402 | 3.0995 | 2.9755 | 3.6955 | 2.2892 |
| itrim_v |  |  | 0.95022 | 0.85553 | 0.85954 | 0.93381 | 0.88547 | 0.90803 | 0.69203 | 0.5725 |
| icmp_off_shift_pct |  |  | -3.4452e-05 | -0.00027101 | 1.8626e-05 | 2.9602e-05 | -0.00022424 | 4.4884e-05 | -0.00031528 | 1.6298e-05 |
| i6_27c_ua |  |  | 0.87108 | 1.1504 | 0.99698 | 0.97403 | 1.0021 | 0.96704 | 1.1926 | 0.84082 |
| drift_ppm |  |  | 192.78 | 147.52 | 132.51 | 212.2 | 194.7 | 150.01 | 199.04 | 152.42 |
| line_pct_per_v |  |  | -0.10191 | -0.045628 | -0.094771 | -0.035407 | -0.0961 | -0.049761 | -0.089657 | -0.053493 |

### loop

| Figure | Row | Limit | ss_cold_2v0 | ff_lowR_hot_1v6 | sf | fs | sf_cold |
|---|---|---|---|---|---|---|---|
| ugf_hz |  |  | 1.0036e+05 | 1.4629e+05 | 1.2127e+05 | 1.2909e+05 | 1.0842e+05 |
| ph_ugf |  |  | -117.55 | -102.49 | -108.24 | -104.92 | -109.84 |
| loop_dc_gain_db |  |  | 34.969 | 32.736 | 35.862 | 34.981 | 29.24 |
| ugf_khz |  |  | 100.36 | 146.29 | 121.27 | 129.09 | 108.42 |
| phase_margin_deg | loop_phase_margin | at least 45 deg | 62.453 (met) | 77.513 (met) | 71.763 (met) | 75.085 (met) | 70.159 (met) |
| ugf_off |  |  | 82277..1.1075e+05 | 1.4132e+05..1.4595e+05 | 96589..1.2446e+05 | 1.1224e+05..1.2983e+05 | 82828..1.1156e+05 |
| ph_off |  |  | -103.28..229.19 | -109.56..-100.73 | -101.54..232.75 | -101.55..239.69 | -99.546..228.59 |
| phase_margin_pos_offset_deg | loop_offset_positive | at least 45 deg | 49.196 (met) | 70.439 (met) | 52.754 (met) | 59.689 (met) | 48.595 (met) |
| phase_margin_neg_offset_deg | loop_offset_negative | at least 45 deg | 76.722 (met) | 79.276 (met) | 78.459 (met) | 78.454 (met) | 80.456 (met) |

### startup

| Figure | Row | Limit | ss_cold_2v0 | ff_lowR_hot_1v6 | sf | fs | sf_cold |
|---|---|---|---|---|---|---|---|
| tc1 |  |  | 1e-05 | 1e-05 | 1e-05 | 1e-05 | 1e-05 |
| tc4 |  |  | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 |
| ic20_start_fraction |  |  | 0.1764 | 0.20168 | 0.20012 | 0.20009 | 0.2 |
| final_ua |  |  | 0.85896 | 1.129 | 0.99698 | 0.97403 | 0.97785 |
| settle_zero_us |  |  | 31.457 | 23.095 | 22.377 | 29.044 | 26.232 |
| settle_ic20_us |  |  | 13.486 | 23.095 | 13.653 | 24.443 | 9.18 |
| settle_a1_high_us |  |  | 10.561 | 19.097 | 12.575 | 14.6 | 11.506 |
| settle_slow_us |  |  | 5.54 | 0 | 3.4249 | 2.3247 | 0 |
| settle_wake_us |  |  | 33.458 | 28.095 | 23.934 | 33.044 | 27.895 |
| settle_us | core_startup | at most 40 us | 33.458 (met) | 28.095 (met) | 23.934 (met) | 33.044 (met) | 27.895 (met) |
| trel |  |  | 1.5107e-05 | 1.0544e-05 | 1.4759e-05 | 1.2259e-05 | 2.0086e-05 |
| irel |  |  | -1.7204e-07 | 1.381e-07 | -2.5911e-09 | 2.6208e-07 | -6.2864e-08 |
| release_fraction |  |  | -0.20029 | 0.12232 | -0.0025989 | 0.26906 | -0.064288 |

### trimblock

| Figure | Row | Limit | ss_cold_2v0 | ff_lowR_hot_1v6 | sf | fs |
|---|---|---|---|---|---|---|
| i6_ua |  |  | 1.0001 | 1.0003 | 1.0002 | 1.0002 |
| max_step_pct |  |  | 0.77225 | 0.77294 | 0.77156 | 0.77255 |
| min_step_pct |  |  | 0.76887 | 0.76842 | 0.76629 | 0.76943 |
| i_code0_ua |  |  | 0.7996 | 0.79958 | 0.79987 | 0.79952 |
| i_code32_ua |  |  | 1.0464 | 1.0465 | 1.0463 | 1.0465 |
| i_code63_ua |  |  | 1.2851 | 1.2854 | 1.2844 | 1.2853 |
| range_ratio |  |  | 1.6072 | 1.6076 | 1.6057 | 1.6076 |
| carry_step_lsb |  |  | 0.99881 | 0.99652 | 0.99816 | 0.99818 |
| unit_err_pct |  |  | 0.2095 | 0.2376 | 0.32684 | 0.19082 |
| msb_err_pct |  |  | 0.08937 | 0.081241 | 0.14833 | 0.077079 |
| i6_ua_080 |  |  | 0.80012 | 0.8002 | 0.80014 | 0.80014 |
| max_step_pct_080 |  |  | 0.61792 | 0.61854 | 0.61742 | 0.61817 |
| min_step_pct_080 |  |  | 0.61544 | 0.61494 | 0.6137 | 0.61586 |
| i_code0_ua_080 |  |  | 0.63967 | 0.63964 | 0.63986 | 0.6396 |
| i_code32_ua_080 |  |  | 0.83718 | 0.83726 | 0.83712 | 0.8372 |
| i_code63_ua_080 |  |  | 1.0282 | 1.0284 | 1.0277 | 1.0284 |
| i6_ua_125 |  |  | 1.2502 | 1.2503 | 1.2502 | 1.2502 |
| max_step_pct_125 |  |  | 0.96511 | 0.96587 | 0.96412 | 0.96548 |
| min_step_pct_125 |  |  | 0.96042 | 0.95998 | 0.95649 | 0.96118 |
| i_code0_ua_125 |  |  | 0.99951 | 0.99954 | 0.9999 | 0.99943 |
| i_code32_ua_125 |  |  | 1.3079 | 1.3081 | 1.3078 | 1.308 |
| i_code63_ua_125 |  |  | 1.6061 | 1.6065 | 1.6051 | 1.6064 |
| v_rcal_v |  |  | 0.62785 | 0.62792 | 0.6278 | 0.62787 |
| v_iout_v |  |  | 1.0038 | 1.0046 | 1.0041 | 1.0042 |
| v_itrim_v |  |  | 0.96668 | 0.89746 | 0.88851 | 0.96444 |
| vsd_leg_cal_v |  |  | 0.22944 | 0.29053 | 0.18221 | 0.33866 |
| vsd_casc_cal_v |  |  | 1.1412 | 0.67783 | 0.98755 | 0.83095 |
| vsd_leg_run_v |  |  | 0.22864 | 0.28939 | 0.18137 | 0.33777 |
| vsd_casc_run_v |  |  | 0.75828 | 0.30202 | 0.60696 | 0.45431 |
| steer_error_pct |  |  | 0.43745 | 0.42286 | 0.43773 | 0.43916 |
| rcal_leak_pa |  |  | 2.0002 | 20.941 | 2.186 | 1.8622 |
| idd_ua |  |  | 1.2421 | 1.2422 | 1.2424 | 1.242 |
| line_pct_per_v |  |  | 0.036829 | 0.022007 | 0.03429 | 0.030588 |
| drift_ppm |  |  | 1.6705 | 0.82372 | 2.4448 | 0.67188 |

### comp

| Figure | Row | Limit | ss_cold_2v0 | ff_lowR_hot_1v6 | sf | fs |
|---|---|---|---|---|---|---|
| trip |  |  | 0.59999 | 0.59973 | 0.59995 | 0.59991 |
| out_lo |  |  | 6.7805e-09 | 1.772e-08 | 5.3013e-09 | 5.7568e-09 |
| out_hi |  |  | 2 | 1.6 | 1.8 | 1.8 |
| offset_mv |  |  | -0.01 | -0.2702 | -0.05 | -0.0904 |
| polarity_ok |  |  | 1 | 1 | 1 | 1 |
| ibias_v |  |  | 1.0663 | 0.83787 | 0.9556 | 0.92288 |
| bp_v |  |  | 1.1653 | 1.1292 | 1.0136 | 1.2653 |
| tail_vsd_v |  |  | 0.73396 | 0.7711 | 0.61263 | 0.8847 |
| pair_vsd_v |  |  | 0.5389 | 0.19686 | 0.53661 | 0.20668 |
| cin_ff | comp_input_capacitance | at most 500 fF | 121.3 (met) | 73.478 (met) | 139.73 (met) | 72.918 (met) |
| t_in_rise |  |  | 2.0222e-05 | 2.0345e-05 | 2.0283e-05 | 2.0293e-05 |
| t_out_rise |  |  | 2.0903e-05 | 2.0949e-05 | 2.1078e-05 | 2.0876e-05 |
| t_in_fall |  |  | 5.9906e-05 | 5.989e-05 | 5.9905e-05 | 5.9885e-05 |
| t_out_fall |  |  | 6.078e-05 | 6.0418e-05 | 6.0887e-05 | 6.0426e-05 |
| idd_on |  |  | -4.0277e-06 | -4.0533e-06 | -4.0167e-06 | -4.0515e-06 |
| idd_off |  |  | -1.7882e-11 | -3.7217e-09 | -1.7953e-11 | -3.1356e-10 |
| out_off |  |  | 4.6409e-08 | -8.8363e-08 | 3.4735e-07 | 2.4332e-07 |
| decision_rise_us | comp_decision_rise | at most 2 us | 0.68034 (met) | 0.60426 (met) | 0.79492 (met) | 0.58347 (met) |
| decision_fall_us | comp_decision_fall | at most 2 us | 0.87453 (met) | 0.52881 (met) | 0.98169 (met) | 0.54014 (met) |
| decision_us |  |  | 0.87453 | 0.60426 | 0.98169 | 0.58347 |
| idd_on_ua |  |  | 4.0277 | 4.0533 | 4.0167 | 4.0515 |
| idd_off_na |  |  | 0.017882 | 3.7217 | 0.017953 | 0.31356 |
| out_off_v |  |  | 4.6409e-08 | -8.8363e-08 | 3.4735e-07 | 2.4332e-07 |

### cal

| Figure | Row | Limit | ss_cold_2v0 | ff_lowR_hot_1v6 | sf | fs | tt_reset_late | tt_ramp_10ms |
|---|---|---|---|---|---|---|---|---|
| iout_ua | function_typical | 0.97 to 1.03 uA | 1.0019 (met, row at tt only) | 1.0034 (met, row at tt only) | 1.0016 (met, row at tt only) | 1.0011 (met, row at tt only) | 0.998 (met, row at tt only) | 0.998 (met, row at tt only) |
| iout_error_pct | after_trim_error | -3 to 3 % | 0.19409 (met) | 0.34224 (met) | 0.15871 (met) | 0.10984 (met) | -0.2002 (met) | -0.2002 (met) |
| untrimmed_error_pct | untrimmed_error | none | -10.124 (reported) | 18.121 (reported) | 4.3021 (reported) | 1.9144 (reported) | 3.1445 (reported) | 3.1445 (reported) |
| settle_us | settle_time | at most 150 us | 110.01 (met) | 110.01 (met) | 110.01 (met) | 110.01 (met) | 142.01 (met) | 112.01 (met) |
| done_error_pct | done_output_error | -2 to 2 % | -0.53044 (met) | -0.45134 (met) | -0.44899 (met) | -0.46809 (met) | -0.45639 (met) | -0.45691 (met) |
| idd_ua | supply_current | at most 12 uA | 3.4324 (met, row at tt only) | 5.411 (met, row at tt only) | 4.3178 (met, row at tt only) | 4.2729 (met, row at tt only) | 4.3003 (met, row at tt only) | 4.3003 (met, row at tt only) |
| code |  |  | 47 | 11 | 26 | 29 | 27 | 27 |
| railed | cal_railed_normal | at most 0 | 0 (met) | 0 (met) | 0 (met) | 0 (met) | 0 (met) | 0 (met) |
| viout_v |  |  | 1.0013 | 1.0014 | 1.0013 | 1.0013 | 1.0011 | 1.0011 |
| reverse_spike_ua |  |  | 2.1741 | 4.3254 | 2.0059 | 1.9687 | 1.8634 | 1.9269 |

### trim

| Figure | Row | Limit | ss_cold_2v0 | ff_lowR_hot_1v6 | sf | fs | ss_lowR_35 | ff_highR_cold |
|---|---|---|---|---|---|---|---|---|
| max_step_pct | trim_step | at most 1 % | 0.6634 (met) | 0.8722 (met) | 0.7692 (met) | 0.7524 (met) | 0.9195 (met) | 0.6353 (met) |
| min_step_pct |  |  | 0.6604 | 0.867 | 0.763 | 0.749 | 0.913 | 0.6298 |
| range_margin_pct | trim_range | at least 0 % | 10.38 (met) | 9.7476 (met) | 20.266 (met) | 22.136 (met) | 4.6985 (met) | 5.685 (met) |
| code0_ua |  |  | 0.68673 | 0.90252 | 0.79734 | 0.77865 | 0.95301 | 0.65739 |
| code32_ua |  |  | 0.89875 | 1.1812 | 1.043 | 1.0191 | 1.2467 | 0.86041 |
| code63_ua |  |  | 1.1038 | 1.4507 | 1.2803 | 1.2518 | 1.5304 | 1.0569 |

### supply_step

| Figure | Row | Limit | ss_cold |
|---|---|---|---|
| iout_before_a |  |  | 9.3579e-07 |
| iout_before_ua |  |  | 0.93579 |
| iout_after_ua |  |  | 0.93578 |
| step_peak_pct |  |  | -8.2869 |
| step_recover_us |  |  | 7.75 |
| step_shift_pct |  |  | -0.0016598 |
| vdd_after_v |  |  | 2 |
| viout_v |  |  | 0.99781 |
| step_code |  |  | 37 |

### compliance

| Figure | Row | Limit | tt | ss_cold |
|---|---|---|---|---|
| compliance_code |  |  | 27 | 47 |
| bottom_within_1pct_v |  |  | 0.2 | 0.2 |
| top_within_1pct_v |  |  | 1.4 | 1.3 |
| outside_1pct_levels |  |  | 0 | 1 |
| shift_0v8_pct |  |  | 0.0029528 | 0.0039581 |
| shift_1v2_pct |  |  | -0.0038627 | -0.01028 |
| viout_1v2_v |  |  | 1.2011 | 1.2013 |
