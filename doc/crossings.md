# Crossings

The five locked corners of the sign-off leave some crossings of process, resistors, supply and temperature out, as well as a late reset and a slow supply. These runs take the shortest bench of each block and of the whole circuit once at each of those crossings, outside CI, and record what they gave, misses and failures included. Every figure comes from the schematic netlists (signoff sim with --schematic and no mismatch samples). Each figure is judged against the row of signoff/iref.toml that names it, where one exists. A row that the specification binds at tt alone is still judged at a crossing, and the status says so. The late reset and the slow supply are tt corners whose parameters reach the power-up bench: reset_delay releases RST_N that long after the 1.6 V crossing, and ramp_time is the time of the supply ramp from 0 to 1.6 V.

This file was written by crossings/run.tcl (run by `make crossings`) from the runs under build/crossings/, one folder a case, on revision 61ea09e79f0f with no uncommitted changes to the circuits, benches, logic, scripts or sign-off configuration. The configuration is crossings/crossings.toml, and the 41 runs took 20 min 55 s at two at a time.

The supply step bench (crossings/supply_step.sp) finds the trim word by the DC search at 1.6 V and the corner's temperature, holds it with CAL low through hd buffers on VDD, loads IOUT as the other benches do, and steps the supply from 1.6 to 2.0 V in 1 us through 1 Ohm at 20 us. It prints the peak deviation of IOUT from its level before the step (step_peak_pct) and the time from the start of the step until IOUT stays within 1% of its final level (step_recover_us).

At ss_cold, with the word at code 47, IOUT moved by +13.0% at its peak and was back within 1% 9.8 us after the step began.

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
| i6_ua |  |  | 0.85896 | 1.129 | 0.99698 | 0.97404 | 1.0021 | 0.96704 | 1.1918 | 0.82242 |
| icmp_ua |  |  | 0.85183 | 1.1199 | 0.9896 | 0.96541 | 0.99213 | 0.96067 | 1.1782 | 0.81715 |
| idd_ua |  |  | 2.4663 | 3.8182 | 3.0332 | 3.0408 | 3.0999 | 2.9762 | 3.6957 | 2.2894 |
| itrim_v |  |  | 0.95021 | 0.85552 | 0.85954 | 0.93381 | 0.88547 | 0.90803 | 0.69203 | 0.5725 |
| icmp_off_shift_pct |  |  | 7.7674e-06 | -0.00031301 | -3.9779e-05 | 1.271e-06 | 8.6489e-05 | 3.5635e-05 | -4.7826e-05 | 1.8356e-05 |
| i6_27c_ua |  |  | 0.87108 | 1.1504 | 0.99698 | 0.97404 | 1.0021 | 0.96704 | 1.1926 | 0.84082 |
| drift_ppm |  |  | 192.71 | 147.52 | 132.51 | 212.14 | 194.63 | 150.01 | 198.98 | 152.42 |
| line_pct_per_v |  |  | -0.10191 | -0.045628 | -0.094771 | -0.035411 | -0.096101 | -0.049762 | -0.089656 | -0.053492 |

### loop

| Figure | Row | Limit | ss_cold_2v0 | ff_lowR_hot_1v6 | sf | fs | sf_cold |
|---|---|---|---|---|---|---|---|
| ugf_hz |  |  | 1.5067e+05 | 2.3401e+05 | 1.9064e+05 | 2.0629e+05 | 1.6537e+05 |
| ph_ugf |  |  | -117.31 | -101.06 | -107.53 | -103.5 | -109.88 |
| loop_dc_gain_db |  |  | 34.969 | 32.736 | 35.863 | 34.982 | 29.24 |
| ugf_khz |  |  | 150.67 | 234.01 | 190.64 | 206.29 | 165.37 |
| phase_margin_deg | loop_phase_margin | at least 45 deg | 62.697 (met) | 78.948 (met) | 72.477 (met) | 76.499 (met) | 70.116 (met) |
| ugf_off |  |  | 1.1787e+05..1.7831e+05 | 2.199e+05..2.3488e+05 | 1.4073e+05..2.0189e+05 | 1.6861e+05..2.1033e+05 | 1.1721e+05..1.7788e+05 |
| ph_off |  |  | -102.42..230.07 | -108.15..-99.176 | -100.26..234.17 | -99.897..241.51 | -98.631..229.15 |
| phase_margin_pos_offset_deg | loop_offset_positive | at least 45 deg | 50.076 (met) | 71.854 (met) | 54.175 (met) | 61.513 (met) | 49.151 (met) |
| phase_margin_neg_offset_deg | loop_offset_negative | at least 45 deg | 77.584 (met) | 80.827 (met) | 79.739 (met) | 80.107 (met) | 81.37 (met) |

### startup

| Figure | Row | Limit | ss_cold_2v0 | ff_lowR_hot_1v6 | sf | fs | sf_cold |
|---|---|---|---|---|---|---|---|
| tc1 |  |  | 1e-05 | 1e-05 | 1e-05 | 1e-05 | 1e-05 |
| tc4 |  |  | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 |
| ic20_start_fraction |  |  | 0.20003 | 0.20167 | 0.20012 | 0.20009 | 0.21373 |
| final_ua |  |  | 0.85896 | 1.129 | 0.99698 | 0.97404 | 0.97786 |
| settle_zero_us |  |  | 23.768 | 17.263 | 17.693 | 20.644 | 25.27 |
| settle_ic20_us |  |  | 9.6959 | 16.809 | 9.2353 | 17.733 | 6.9361 |
| settle_a1_high_us |  |  | 10.56 | 16.809 | 12.648 | 11.993 | 11.7 |
| settle_slow_us |  |  | 6.1377 | 0 | 5.1537 | 5.3418 | 0 |
| settle_us | core_startup | at most 40 us | 23.768 (met) | 17.263 (met) | 17.693 (met) | 20.644 (met) | 25.27 (met) |
| trel |  |  | 1.4815e-05 | 1.0155e-05 | 1.1529e-05 | 1.1825e-05 | 1.9841e-05 |
| irel |  |  | -3.2056e-07 | 9.4153e-08 | -3.8023e-07 | 1.3412e-07 | -1.1707e-07 |
| release_fraction |  |  | -0.3732 | 0.083396 | -0.38138 | 0.13769 | -0.11973 |

### trimblock

| Figure | Row | Limit | ss_cold_2v0 | ff_lowR_hot_1v6 | sf | fs |
|---|---|---|---|---|---|---|
| i6_ua |  |  | 1.0001 | 1.0003 | 1.0002 | 1.0002 |
| max_step_pct |  |  | 0.77175 | 0.77248 | 0.77145 | 0.77191 |
| min_step_pct |  |  | 0.76811 | 0.76748 | 0.76683 | 0.76819 |
| i_code0_ua |  |  | 0.79975 | 0.79973 | 0.79988 | 0.79973 |
| i_code32_ua |  |  | 1.0464 | 1.0465 | 1.0463 | 1.0464 |
| i_code63_ua |  |  | 1.2848 | 1.2851 | 1.2845 | 1.2849 |
| range_ratio |  |  | 1.6065 | 1.607 | 1.6058 | 1.6067 |
| carry_step_lsb |  |  | 0.99871 | 0.99612 | 0.9983 | 0.99771 |
| unit_err_pct |  |  | 0.23159 | 0.26074 | 0.29283 | 0.23012 |
| msb_err_pct |  |  | 0.098395 | 0.089084 | 0.12974 | 0.092587 |
| i6_ua_080 |  |  | 0.80012 | 0.8002 | 0.80014 | 0.80014 |
| max_step_pct_080 |  |  | 0.61753 | 0.6182 | 0.61732 | 0.61769 |
| min_step_pct_080 |  |  | 0.61483 | 0.61422 | 0.61399 | 0.61493 |
| i_code0_ua_080 |  |  | 0.6398 | 0.63976 | 0.63988 | 0.63976 |
| i_code32_ua_080 |  |  | 0.83716 | 0.83724 | 0.83713 | 0.83717 |
| i_code63_ua_080 |  |  | 1.028 | 1.0282 | 1.0277 | 1.0281 |
| i6_ua_125 |  |  | 1.2502 | 1.2503 | 1.2502 | 1.2502 |
| max_step_pct_125 |  |  | 0.96446 | 0.96527 | 0.96401 | 0.96462 |
| min_step_pct_125 |  |  | 0.95947 | 0.95876 | 0.95748 | 0.95954 |
| i_code0_ua_125 |  |  | 0.99971 | 0.99973 | 0.9999 | 0.9997 |
| i_code32_ua_125 |  |  | 1.3079 | 1.3081 | 1.3078 | 1.3079 |
| i_code63_ua_125 |  |  | 1.6058 | 1.6061 | 1.6053 | 1.6059 |
| v_rcal_v |  |  | 0.62783 | 0.6279 | 0.6278 | 0.62784 |
| v_iout_v |  |  | 1.0038 | 1.0046 | 1.0041 | 1.0042 |
| v_itrim_v |  |  | 0.96696 | 0.89775 | 0.8888 | 0.96478 |
| vsd_leg_cal_v |  |  | 0.28262 | 0.35889 | 0.22645 | 0.41509 |
| vsd_casc_cal_v |  |  | 1.088 | 0.60949 | 0.9433 | 0.75455 |
| vsd_leg_run_v |  |  | 0.28165 | 0.35691 | 0.22541 | 0.41394 |
| vsd_casc_run_v |  |  | 0.70528 | 0.23451 | 0.56292 | 0.37814 |
| steer_error_pct |  |  | 0.43557 | 0.41719 | 0.43747 | 0.43639 |
| rcal_leak_pa |  |  | 2.0002 | 20.941 | 2.186 | 1.8622 |
| idd_ua |  |  | 1.2424 | 1.2424 | 1.2425 | 1.2423 |
| line_pct_per_v |  |  | 0.045571 | 0.034626 | 0.033506 | 0.062914 |
| drift_ppm |  |  | 1.061 | 0.59851 | 1.4977 | 0.6343 |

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
| iout_ua | function_typical | 0.97 to 1.03 uA | 1.0018 (met, row at tt only) | 1.0035 (met, row at tt only) | 1.0016 (met, row at tt only) | 1.001 (met, row at tt only) | 0.99798 (met, row at tt only) | 0.99798 (met, row at tt only) |
| iout_error_pct | after_trim_error | -3 to 3 % | 0.18095 (met) | 0.34863 (met) | 0.15921 (met) | 0.10529 (met) | -0.20204 (met) | -0.20204 (met) |
| untrimmed_error_pct | untrimmed_error | none | -10.127 (reported) | 18.119 (reported) | 4.3036 (reported) | 1.9097 (reported) | 3.1412 (reported) | 3.1412 (reported) |
| settle_us | settle_time | at most 150 us | 110.01 (met) | 110.01 (met) | 110.01 (met) | 110.01 (met) | 142.01 (met) | 112.01 (met) |
| done_error_pct | done_output_error | -2 to 2 % | -0.42842 (met) | -0.43297 (met) | -0.40049 (met) | -0.43976 (met) | -0.41873 (met) | -0.41925 (met) |
| idd_ua | supply_current | at most 12 uA | 3.4331 (met, row at tt only) | 5.4111 (met, row at tt only) | 4.3183 (met, row at tt only) | 4.2738 (met, row at tt only) | 4.301 (met, row at tt only) | 4.301 (met, row at tt only) |
| code |  |  | 47 | 11 | 26 | 29 | 27 | 27 |
| railed | cal_railed_normal | at most 0 | 0 (met) | 0 (met) | 0 (met) | 0 (met) | 0 (met) | 0 (met) |
| viout_v |  |  | 1.0013 | 1.0014 | 1.0013 | 1.0013 | 1.0011 | 1.0011 |
| reverse_spike_ua |  |  | 1.3938 | 2.866 | 1.3861 | 1.1852 | 1.2253 | 1.2232 |

### trim

| Figure | Row | Limit | ss_cold_2v0 | ff_lowR_hot_1v6 | sf | fs | ss_lowR_35 | ff_highR_cold |
|---|---|---|---|---|---|---|---|---|
| max_step_pct | trim_step | at most 1 % | 0.6629 (met) | 0.8718 (met) | 0.769 (met) | 0.7518 (met) | 0.9192 (met) | 0.6347 (met) |
| min_step_pct |  |  | 0.6597 | 0.866 | 0.764 | 0.748 | 0.913 | 0.6216 |
| range_margin_pct | trim_range | at least 0 % | 10.358 (met) | 9.7287 (met) | 20.265 (met) | 22.115 (met) | 4.6916 (met) | 5.639 (met) |
| code0_ua |  |  | 0.68687 | 0.90271 | 0.79735 | 0.77885 | 0.95308 | 0.65757 |
| code32_ua |  |  | 0.89873 | 1.1812 | 1.043 | 1.0191 | 1.2467 | 0.86025 |
| code63_ua |  |  | 1.1036 | 1.4505 | 1.2804 | 1.2514 | 1.5304 | 1.0564 |

### supply_step

| Figure | Row | Limit | ss_cold |
|---|---|---|---|
| iout_before_a |  |  | 1.0018e-06 |
| iout_before_ua |  |  | 1.0018 |
| iout_after_ua |  |  | 1.0018 |
| step_peak_pct |  |  | 12.971 |
| step_recover_us |  |  | 9.75 |
| step_shift_pct |  |  | 0.0018523 |
| vdd_after_v |  |  | 2 |
| viout_v |  |  | 1.0013 |
| step_code |  |  | 47 |

### compliance

| Figure | Row | Limit | tt | ss_cold |
|---|---|---|---|---|
| compliance_code |  |  | 27 | 47 |
| bottom_within_1pct_v |  |  | 0.2 | 0.2 |
| top_within_1pct_v |  |  | 1.4 | 1.3 |
| outside_1pct_levels |  |  | 0 | 1 |
| shift_0v8_pct |  |  | 0.0032645 | 0.0044314 |
| shift_1v2_pct |  |  | -0.0053881 | -0.02753 |
| viout_1v2_v |  |  | 1.2011 | 1.2013 |
