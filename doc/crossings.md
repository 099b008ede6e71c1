# Crossings

The five locked corners of the sign-off leave some crossings of process, resistors, supply and temperature out, as well as a late reset and a slow supply. These runs take the shortest bench of each block and of the whole circuit once at each of those crossings, outside CI, and record what they gave, misses and failures included. Every figure comes from the schematic netlists (signoff sim with --schematic and no mismatch samples). Each figure is judged against the row of signoff/iref.toml that names it, where one exists. A row that the specification binds at tt alone is still judged at a crossing, and the status says so. The late reset and the slow supply are tt corners whose parameters reach the power-up bench: reset_delay releases RST_N that long after the 1.6 V crossing, and ramp_time is the time of the supply ramp from 0 to 1.6 V.

This file was written by crossings/run.tcl (run by `make crossings`) from the runs under build/crossings/, one folder a case, on revision 082c81b53724 with no uncommitted changes to the circuits, benches, logic, scripts or sign-off configuration. The configuration is crossings/crossings.toml, and the 41 runs took 23 min 33 s at two at a time.

The supply step bench (crossings/supply_step.sp) finds the trim word by the DC search at 1.6 V and the corner's temperature, holds it with CAL low through hd buffers on VDD, loads IOUT as the other benches do, and steps the supply from 1.6 to 2.0 V in 1 us through 1 Ohm at 20 us. It prints the peak deviation of IOUT from its level before the step (step_peak_pct) and the time from the start of the step until IOUT stays within 1% of its final level (step_recover_us).

At ss_cold, with the word at code 49, IOUT moved by +3.2% at its peak and was back within 1% 6.0 us after the step began.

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
| startup_ss_cold_2v0 | startup | ss_cold_2v0 | ran | 4 | 0 | build/crossings/startup_ss_cold_2v0 |
| trimblock_ss_cold_2v0 | trimblock | ss_cold_2v0 | ran | 0 | 0 | build/crossings/trimblock_ss_cold_2v0 |
| comp_ss_cold_2v0 | comp | ss_cold_2v0 | ran | 3 | 0 | build/crossings/comp_ss_cold_2v0 |
| cal_ss_cold_2v0 | cal | ss_cold_2v0 | ran | 6 | 0 | build/crossings/cal_ss_cold_2v0 |
| trim_ss_cold_2v0 | trim | ss_cold_2v0 | ran | 2 | 0 | build/crossings/trim_ss_cold_2v0 |
| core_ff_lowR_hot_1v6 | core | ff_lowR_hot_1v6 | ran | 0 | 0 | build/crossings/core_ff_lowR_hot_1v6 |
| loop_ff_lowR_hot_1v6 | loop | ff_lowR_hot_1v6 | ran | 3 | 0 | build/crossings/loop_ff_lowR_hot_1v6 |
| startup_ff_lowR_hot_1v6 | startup | ff_lowR_hot_1v6 | ran | 4 | 0 | build/crossings/startup_ff_lowR_hot_1v6 |
| trimblock_ff_lowR_hot_1v6 | trimblock | ff_lowR_hot_1v6 | ran | 0 | 0 | build/crossings/trimblock_ff_lowR_hot_1v6 |
| comp_ff_lowR_hot_1v6 | comp | ff_lowR_hot_1v6 | ran | 3 | 0 | build/crossings/comp_ff_lowR_hot_1v6 |
| cal_ff_lowR_hot_1v6 | cal | ff_lowR_hot_1v6 | ran | 6 | 0 | build/crossings/cal_ff_lowR_hot_1v6 |
| trim_ff_lowR_hot_1v6 | trim | ff_lowR_hot_1v6 | ran | 2 | 0 | build/crossings/trim_ff_lowR_hot_1v6 |
| core_sf | core | sf | ran | 0 | 0 | build/crossings/core_sf |
| loop_sf | loop | sf | ran | 3 | 0 | build/crossings/loop_sf |
| startup_sf | startup | sf | ran | 4 | 0 | build/crossings/startup_sf |
| trimblock_sf | trimblock | sf | ran | 0 | 0 | build/crossings/trimblock_sf |
| comp_sf | comp | sf | ran | 3 | 0 | build/crossings/comp_sf |
| cal_sf | cal | sf | ran | 6 | 0 | build/crossings/cal_sf |
| trim_sf | trim | sf | ran | 2 | 0 | build/crossings/trim_sf |
| core_fs | core | fs | ran | 0 | 0 | build/crossings/core_fs |
| loop_fs | loop | fs | ran | 3 | 0 | build/crossings/loop_fs |
| startup_fs | startup | fs | ran | 4 | 0 | build/crossings/startup_fs |
| trimblock_fs | trimblock | fs | ran | 0 | 0 | build/crossings/trimblock_fs |
| comp_fs | comp | fs | ran | 3 | 0 | build/crossings/comp_fs |
| cal_fs | cal | fs | ran | 6 | 0 | build/crossings/cal_fs |
| trim_fs | trim | fs | ran | 2 | 0 | build/crossings/trim_fs |
| cal_tt_reset_late | cal | tt_reset_late | ran | 6 | 0 | build/crossings/cal_tt_reset_late |
| cal_tt_ramp_10ms | cal | tt_ramp_10ms | ran | 6 | 0 | build/crossings/cal_tt_ramp_10ms |
| supply_step_ss_cold | supply_step | ss_cold | ran | 0 | 0 | build/crossings/supply_step_ss_cold |
| compliance_tt | compliance | tt | ran | 0 | 0 | build/crossings/compliance_tt |
| compliance_ss_cold | compliance | ss_cold | ran | 0 | 0 | build/crossings/compliance_ss_cold |
| startup_sf_cold | startup | sf_cold | ran, 1 missed | 3 | 1 | build/crossings/startup_sf_cold |
| loop_sf_cold | loop | sf_cold | ran | 3 | 0 | build/crossings/loop_sf_cold |
| core_ss_typ | core | ss_typ | ran | 0 | 0 | build/crossings/core_ss_typ |
| core_ff_typ | core | ff_typ | ran | 0 | 0 | build/crossings/core_ff_typ |
| core_ss_lowR_35 | core | ss_lowR_35 | ran | 0 | 0 | build/crossings/core_ss_lowR_35 |
| trim_ss_lowR_35 | trim | ss_lowR_35 | ran | 2 | 0 | build/crossings/trim_ss_lowR_35 |
| core_ff_highR_cold | core | ff_highR_cold | ran | 0 | 0 | build/crossings/core_ff_highR_cold |
| trim_ff_highR_cold | trim | ff_highR_cold | ran | 2 | 0 | build/crossings/trim_ff_highR_cold |

## Misses and failures

- Missed, startup_sf_cold: startup.release_fraction = 0.0045072 against startup_release (at least 0.6), missed

## Figures

### core

| Figure | Row | Limit | ss_cold_2v0 | ff_lowR_hot_1v6 | sf | fs | ss_typ | ff_typ | ss_lowR_35 | ff_highR_cold |
|---|---|---|---|---|---|---|---|---|---|---|
| i6_ua |  |  | 0.84975 | 1.1198 | 0.97336 | 0.95998 | 0.98539 | 0.94891 | 1.1729 | 0.81753 |
| icmp_ua |  |  | 0.84271 | 1.1108 | 0.9662 | 0.95151 | 0.9756 | 0.94269 | 1.1596 | 0.8123 |
| idd_ua |  |  | 2.4367 | 3.8519 | 3.028 | 3.0261 | 3.0974 | 2.9568 | 3.7235 | 2.321 |
| itrim_v |  |  | 0.95072 | 0.85604 | 0.86091 | 0.93465 | 0.88643 | 0.90912 | 0.69296 | 0.57278 |
| icmp_off_shift_pct |  |  | 8.6085e-06 | 0.00016032 | -3.1072e-05 | -4.3167e-05 | -1.5513e-05 | 3.611e-05 | 0.00020919 | -2.6453e-05 |
| i6_27c_ua |  |  | 0.85641 | 1.1284 | 0.97336 | 0.95998 | 0.98539 | 0.94891 | 1.1729 | 0.82522 |
| drift_ppm |  |  | 68.068 | 1296.4 | 261 | 134.4 | 72.011 | 3827.2 | 78.634 | 3646.3 |
| line_pct_per_v |  |  | 0.14793 | 0.12868 | 0.11354 | 0.17033 | 0.15441 | 55.734 | 0.16317 | 1084.3 |

### loop

| Figure | Row | Limit | ss_cold_2v0 | ff_lowR_hot_1v6 | sf | fs | sf_cold |
|---|---|---|---|---|---|---|---|
| ugf_hz |  |  | 1.7054e+05 | 2.3395e+05 | 1.9673e+05 | 2.0838e+05 | 1.7548e+05 |
| ph_ugf |  |  | -103.43 | -97.896 | -99.675 | -98.573 | -99.299 |
| loop_dc_gain_db |  |  | 35.614 | 32.829 | 36.346 | 35.213 | 29.745 |
| ugf_khz |  |  | 170.54 | 233.95 | 196.73 | 208.38 | 175.48 |
| phase_margin_deg | loop_phase_margin | at least 45 deg | 76.571 (met) | 82.107 (met) | 80.329 (met) | 81.431 (met) | 80.703 (met) |
| ugf_off |  |  | 1.541e+05..1.7889e+05 | 2.3069e+05..2.3305e+05 | 1.7557e+05..1.9987e+05 | 1.9601e+05..2.0886e+05 | 1.599e+05..1.7706e+05 |
| ph_off |  |  | -110.93..-97.777 | -100.12..-97.4 | -108.36..-97.372 | -104.43..-97.524 | -108.67..-95.28 |
| phase_margin_pos_offset_deg | loop_offset_positive | at least 45 deg | 69.074 (met) | 79.885 (met) | 71.642 (met) | 75.577 (met) | 71.336 (met) |
| phase_margin_neg_offset_deg | loop_offset_negative | at least 45 deg | 82.226 (met) | 82.603 (met) | 82.632 (met) | 82.48 (met) | 84.721 (met) |

### startup

| Figure | Row | Limit | ss_cold_2v0 | ff_lowR_hot_1v6 | sf | fs | sf_cold |
|---|---|---|---|---|---|---|---|
| ic20_start_fraction |  |  | 0.19989 | 0.20166 | 0.20003 | 0.19984 | 0.2 |
| final_ua |  |  | 0.84975 | 1.1198 | 0.97336 | 0.95998 | 0.96255 |
| tc1 |  |  | 1e-05 | 1e-05 | 1e-05 | 1e-05 | 1e-05 |
| settle_zero_us |  |  | 19.279 | 16.803 | 13.424 | 22.094 | 19.397 |
| settle_ic20_us |  |  | 15.431 | 17.303 | 11.781 | 20.594 | 6.9223 |
| settle_a1_high_us |  |  | 17.262 | 16.303 | 12.59 | 20.094 | 15.532 |
| settle_wake_us |  |  | 20.913 | 19.803 | 14.88 | 23.594 | 20.633 |
| tc4 |  |  | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 |
| settle_slow_us |  |  | 4.4075 | 0 | 2.5434 | 2.3811 | 0 |
| settle_us | core_startup | at most 40 us | 20.913 (met) | 19.803 (met) | 14.88 (met) | 23.594 (met) | 20.633 (met) |
| settle_us | core_startup_margin | at most 32 us | 20.913 (met) | 19.803 (met) | 14.88 (met) | 23.594 (met) | 20.633 (met) |
| releases | startup_once | at most 1 | 1 (met) | 1 (met) | 1 (met) | 1 (met) | 1 (met) |
| release_fraction | startup_release | at least 0.6 | 1.0012 (met) | 1.0171 (met) | 0.69129 (met) | 1.0133 (met) | **0.0045072 (missed)** |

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
| iout_ua | function_typical | 0.97 to 1.03 uA | 0.99774 (met, row at tt only) | 1.0039 (met, row at tt only) | 1.0003 (met, row at tt only) | 1.0015 (met, row at tt only) | 1.0026 (met, row at tt only) | 1.0026 (met, row at tt only) |
| iout_error_pct | after_trim_error | -3 to 3 % | -0.22646 (met) | 0.3911 (met) | 0.033093 (met) | 0.14654 (met) | 0.25581 (met) | 0.25581 (met) |
| untrimmed_error_pct | untrimmed_error | none | -11.088 (reported) | 17.162 (reported) | 1.8323 (reported) | 0.44466 (reported) | 1.302 (reported) | 1.302 (reported) |
| settle_us | settle_time | at most 150 us | 110.01 (met) | 110.01 (met) | 110.01 (met) | 110.01 (met) | 142.01 (met) | 112.01 (met) |
| done_error_pct | done_output_error | -2 to 2 % | -0.32744 (met) | -0.38659 (met) | -0.36024 (met) | -0.39735 (met) | -0.37514 (met) | -0.37557 (met) |
| idd_ua | supply_current | at most 12 uA | 3.3864 (met, row at tt only) | 5.4235 (met, row at tt only) | 4.2599 (met, row at tt only) | 4.2261 (met, row at tt only) | 4.2463 (met, row at tt only) | 4.2463 (met, row at tt only) |
| code |  |  | 48 | 12 | 29 | 31 | 30 | 30 |
| railed | cal_railed_normal | at most 0 | 0 (met) | 0 (met) | 0 (met) | 0 (met) | 0 (met) | 0 (met) |
| viout_v |  |  | 1.0011 | 1.0015 | 1.0012 | 1.0013 | 1.0014 | 1.0014 |
| reverse_spike_ua |  |  | 2.2043 | 4.2728 | 2.0678 | 1.9713 | 1.9313 | 1.8519 |

### trim

| Figure | Row | Limit | ss_cold_2v0 | ff_lowR_hot_1v6 | sf | fs | ss_lowR_35 | ff_highR_cold |
|---|---|---|---|---|---|---|---|---|
| max_step_pct | trim_step | at most 1 % | 0.6562 (met) | 0.8652 (met) | 0.7509 (met) | 0.7416 (met) | 0.905 (met) | 0.6315 (met) |
| min_step_pct |  |  | 0.6537 | 0.86 | 0.746 | 0.738 | 0.898 | 0.6261 |
| range_margin_pct | trim_range | at least 0 % | 9.197 (met) | 10.48 (met) | 22.155 (met) | 23.259 (met) | 6.2042 (met) | 5.057 (met) |
| code0_ua |  |  | 0.67936 | 0.89519 | 0.77845 | 0.76741 | 0.93796 | 0.65348 |
| code32_ua |  |  | 0.88912 | 1.1716 | 1.0183 | 1.0045 | 1.227 | 0.8553 |
| code63_ua |  |  | 1.092 | 1.4389 | 1.25 | 1.2337 | 1.5063 | 1.0506 |

### supply_step

| Figure | Row | Limit | ss_cold |
|---|---|---|---|
| iout_before_a |  |  | 1.0036e-06 |
| iout_before_ua |  |  | 1.0036 |
| iout_after_ua |  |  | 1.0043 |
| step_peak_pct |  |  | 3.2414 |
| step_recover_us |  |  | 6.05 |
| step_shift_pct |  |  | 0.070187 |
| vdd_after_v |  |  | 2 |
| viout_v |  |  | 1.0014 |
| step_code |  |  | 49 |

### compliance

| Figure | Row | Limit | tt | ss_cold |
|---|---|---|---|---|
| compliance_code |  |  | 30 | 49 |
| bottom_within_1pct_v |  |  | 0.2 | 0.2 |
| top_within_1pct_v |  |  | 1.4 | 1.4 |
| outside_1pct_levels |  |  | 0 | 0 |
| shift_0v8_pct |  |  | 0.002769 | 0.00418 |
| shift_1v2_pct |  |  | -0.0040579 | -0.010037 |
| viout_1v2_v |  |  | 1.2013 | 1.2014 |
