# Crossed corners

The locked corners pair slow devices with the cold end, the low supply and high passives (ss_cold), and fast devices with the hot end, the high supply and low passives (ff_hot). The crossed corners pair them the other way, so that a block that leans on one of those pairings shows it. They are run outside CI and judged against the locked rows without changing them.

## Configuration

benches/crossed/hacwienphase_crossed.toml includes signoff/hacwienphase.toml, and with it the same cells, benches and locked rows, and adds four corners of its own. `signoff sim --corner` runs only the corners that it names, so the locked corners are not run. CI runs every signoff/*.toml and never this file, and signoff/hacwienphase.limits.toml is not touched.

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 125 C | typical |
| ff_cold | ff | 1.62 V | -40 C | typical |
| ss_cold_passives_low | ss | 1.62 V | -40 C | low |
| ff_hot_passives_high | ff | 1.98 V | 125 C | high |

## Running

`make crossed-corners` runs each block's shortest bench (opamp_loop, opamp_cmloop, int1_zin, int1_swing, ota2_loop, ota2_cmloop, bias_start) and the second integrator's block bench (int2_transfer) at the four corners, four at a time, and then the modulator bench (the whole circuit against the model) at the four corners, four at a time. The modulator takes about 25 processor minutes a corner and runs a short bridge deck before the whole circuit. `MODULATOR_CORNERS=ss_hot` (commas between names) narrows the modulator to some corners.

benches/crossed/table.py writes build/crossed/table.md: one line for each figure that a locked row judges, with the limit of that row and whether it is met, and a second table of every other figure that the benches print. A run that fails or prints no figure stands as a failed line. The target exits non-zero when any line is unmet or failed, after writing the table. A row that the locked file holds at named corners only (int1_swing at ss_cold) is judged here against the same limit and marked so; for the ones count, modulator_ones, which holds at every corner, stands in for modulator_typical. The table's first line names the command, the commit and the checksums of the uncommitted cells, taken when the run starts.

build/crossed/blocks.log and build/crossed/modulator.log hold what signoff printed, and build/crossed/blocks/spec and build/crossed/modulator/spec each run's deck and log.

## Results

The table below is build/crossed/table.md of one whole `make crossed-corners` run on the drawn leaves (every bench simulates hwp_bridge, hwp_opamp, hwp_chopper, hwp_cint and hwp_bias from their extraction), copied as the target wrote it. Every row that a locked limit judges is met at all four crossed corners: the modulator's ones count equals the model's at each, and the smallest margins are 302 mV for int1 and 326 mV for int2 at ss_cold_passives_low, where the bridge's balance is lowest (mu 0.32). The second integrator's block bench (int2_transfer), which no row judges, stops at ff_hot_passives_high with a too small time step at a switch-phase edge, as it did in the run before this one on commit be6c4f3; with method=gear it stopped earlier. Its cause is not found, so it stands in signoff/pending; the modulator, which holds the same int2 and OTA2, runs at that corner and meets its rows. The modulator took 1369 to 1506 processor seconds a corner (its cpu_seconds) on its 4 ns step ceiling, four corners at a time. The modulator deck has changed since that run: an 8 ns step ceiling in place of 4 ns, an end at 105.5 us in place of 108 us, and the comparator's latch held with BS low in the operating point (Design failures, Sign-off over its processor budget). The crossed corners were not rerun for it; at tt the changed deck read the same 40 decisions, ones count, and margins within 5 mV. Since then the bench's model takes its parameters from block runs at the corner in place of a fit of the closed-loop run, and the deck's control waits four cycles after power-up in place of ten (Departures from the plan); the crossed corners were not rerun for these either.

Made by `make crossed-corners` on commit 90e4e32.

| Bench | Corner | Figure | Value | Unit | Row | Limit | Met |
|---|---|---|---|---|---|---|---|
| opamp_loop | ss_hot | gbw_mhz | 12.47 | MHz | opamp_gbw | at least 8 | yes |
| opamp_loop | ss_hot | pm_deg | 63.419 | deg | opamp_pm | at least 55 | yes |
| opamp_loop | ff_cold | gbw_mhz | 14.008 | MHz | opamp_gbw | at least 8 | yes |
| opamp_loop | ff_cold | pm_deg | 66.243 | deg | opamp_pm | at least 55 | yes |
| opamp_loop | ss_cold_passives_low | gbw_mhz | 13.207 | MHz | opamp_gbw | at least 8 | yes |
| opamp_loop | ss_cold_passives_low | pm_deg | 57.754 | deg | opamp_pm | at least 55 | yes |
| opamp_loop | ff_hot_passives_high | gbw_mhz | 14.984 | MHz | opamp_gbw | at least 8 | yes |
| opamp_loop | ff_hot_passives_high | pm_deg | 65.466 | deg | opamp_pm | at least 55 | yes |
| opamp_cmloop | ss_hot | pm_deg | 79.446 | deg | opamp_cm_pm | at least 45 | yes |
| opamp_cmloop | ff_cold | pm_deg | 78.544 | deg | opamp_cm_pm | at least 45 | yes |
| opamp_cmloop | ss_cold_passives_low | pm_deg | 76.346 | deg | opamp_cm_pm | at least 45 | yes |
| opamp_cmloop | ff_hot_passives_high | pm_deg | 82.985 | deg | opamp_cm_pm | at least 45 | yes |
| int1_swing | ss_hot | gain_drop_db | 3.5787 | dB | int1_swing (locked at ss_cold only) | at most 6 | yes |
| int1_swing | ff_cold | gain_drop_db | 4.2775 | dB | int1_swing (locked at ss_cold only) | at most 6 | yes |
| int1_swing | ss_cold_passives_low | gain_drop_db | 3.878 | dB | int1_swing (locked at ss_cold only) | at most 6 | yes |
| int1_swing | ff_hot_passives_high | gain_drop_db | 5.2855 | dB | int1_swing (locked at ss_cold only) | at most 6 | yes |
| int1_zin | ss_hot | zin_pct | 0.76657 | % | int1_zin | at most 1 | yes |
| int1_zin | ff_cold | zin_pct | 0.78222 | % | int1_zin | at most 1 | yes |
| int1_zin | ss_cold_passives_low | zin_pct | 0.85239 | % | int1_zin | at most 1 | yes |
| int1_zin | ff_hot_passives_high | zin_pct | 0.67889 | % | int1_zin | at most 1 | yes |
| ota2_loop | ss_hot | pm_deg | 90.901 | deg | ota2_pm | at least 55 | yes |
| ota2_loop | ff_cold | pm_deg | 90.827 | deg | ota2_pm | at least 55 | yes |
| ota2_loop | ss_cold_passives_low | pm_deg | 102 | deg | ota2_pm | at least 55 | yes |
| ota2_loop | ff_hot_passives_high | pm_deg | 89.293 | deg | ota2_pm | at least 55 | yes |
| ota2_cmloop | ss_hot | pm_deg | 72.283 | deg | ota2_cm_pm | at least 45 | yes |
| ota2_cmloop | ff_cold | pm_deg | 72.668 | deg | ota2_cm_pm | at least 45 | yes |
| ota2_cmloop | ss_cold_passives_low | pm_deg | 72.67 | deg | ota2_cm_pm | at least 45 | yes |
| ota2_cmloop | ff_hot_passives_high | pm_deg | 71.951 | deg | ota2_cm_pm | at least 45 | yes |
| bias_start | ss_hot | settle_us | 0 | us | bias_start | at most 20 | yes |
| bias_start | ff_cold | settle_us | 0 | us | bias_start | at most 20 | yes |
| bias_start | ss_cold_passives_low | settle_us | 0 | us | bias_start | at most 20 | yes |
| bias_start | ff_hot_passives_high | settle_us | 0 | us | bias_start | at most 20 | yes |
| modulator | ss_hot | ones_error | 0 |  | modulator_ones | at most 2 | yes |
| modulator | ss_hot | int1_margin_mv | 410.9 | mV | modulator_int1_clip | at least 0 | yes |
| modulator | ss_hot | int2_margin_mv | 384.2 | mV | modulator_int2_clip | at least 0 | yes |
| modulator | ff_cold | ones_error | 0 |  | modulator_ones | at most 2 | yes |
| modulator | ff_cold | int1_margin_mv | 382.7 | mV | modulator_int1_clip | at least 0 | yes |
| modulator | ff_cold | int2_margin_mv | 388.8 | mV | modulator_int2_clip | at least 0 | yes |
| modulator | ss_cold_passives_low | ones_error | 0 |  | modulator_ones | at most 2 | yes |
| modulator | ss_cold_passives_low | int1_margin_mv | 302 | mV | modulator_int1_clip | at least 0 | yes |
| modulator | ss_cold_passives_low | int2_margin_mv | 326 | mV | modulator_int2_clip | at least 0 | yes |
| modulator | ff_hot_passives_high | ones_error | 0 |  | modulator_ones | at most 2 | yes |
| modulator | ff_hot_passives_high | int1_margin_mv | 543.8 | mV | modulator_int1_clip | at least 0 | yes |
| modulator | ff_hot_passives_high | int2_margin_mv | 506.8 | mV | modulator_int2_clip | at least 0 | yes |
| int2_transfer | ff_hot_passives_high | | failed: ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.9167e-05, timestep = 2.5e-21: cause unrecorded., tran simulation(s) aborted and 22 more; see build/crossed/blocks/spec/int2_transfer/ff_hot_passives_high/run.log | | | | no |

| Bench | Corner | Other figures |
|---|---|---|
| opamp_loop | ss_hot | bench_supply_ua 58.01, fu 1.247e+07, phu -116.58, a500k 27.575, loop_gain_500k_db 27.575 |
| opamp_loop | ff_cold | bench_supply_ua 52.281, fu 1.4008e+07, phu -113.76, a500k 28.809, loop_gain_500k_db 28.809 |
| opamp_loop | ss_cold_passives_low | bench_supply_ua 52.707, fu 1.3207e+07, phu -122.25, a500k 29.375, loop_gain_500k_db 29.375 |
| opamp_loop | ff_hot_passives_high | bench_supply_ua 62.647, fu 1.4984e+07, phu -114.53, a500k 27.49, loop_gain_500k_db 27.49 |
| opamp_cmloop | ss_hot | bench_supply_ua 58.01, fu 1.981e+06, phu -100.55, cm_gbw_mhz 1.981 |
| opamp_cmloop | ff_cold | bench_supply_ua 52.281, fu 2.5816e+06, phu -101.46, cm_gbw_mhz 2.5816 |
| opamp_cmloop | ss_cold_passives_low | bench_supply_ua 52.707, fu 2.5611e+06, phu -103.65, cm_gbw_mhz 2.5611 |
| opamp_cmloop | ff_hot_passives_high | bench_supply_ua 62.647, fu 1.8446e+06, phu -97.015, cm_gbw_mhz 1.8446 |
| int1_swing | ss_hot | bench_supply_ua 57.973, cm_ref_shift_mv 13.734, gain_mid_db 56.933, outp_high_v 1.37, outn_low_v 0.24999, outn_high_v 1.37, outp_low_v 0.24999, gain_drop_high_db 3.5787, gain_drop_low_db 3.5787 |
| int1_swing | ff_cold | bench_supply_ua 52.274, cm_ref_shift_mv 2.1827, gain_mid_db 56.84, outp_high_v 1.37, outn_low_v 0.25001, outn_high_v 1.37, outp_low_v 0.25001, gain_drop_high_db 4.2775, gain_drop_low_db 4.2775 |
| int1_swing | ss_cold_passives_low | bench_supply_ua 52.766, cm_ref_shift_mv -17.79, gain_mid_db 57.431, outp_high_v 1.37, outn_low_v 0.25003, outn_high_v 1.37, outp_low_v 0.25003, gain_drop_high_db 3.878, gain_drop_low_db 3.878 |
| int1_swing | ff_hot_passives_high | bench_supply_ua 62.5, cm_ref_shift_mv 51.261, gain_mid_db 56.453, outp_high_v 1.7299, outn_low_v 0.24996, outn_high_v 1.7299, outp_low_v 0.24996, gain_drop_high_db 5.2855, gain_drop_low_db 5.2855 |
| int1_zin | ss_hot | bench_supply_ua 58.01, rwb_kohm 71.793, zin_ohm 550.34 |
| int1_zin | ff_cold | bench_supply_ua 52.281, rwb_kohm 59.051, zin_ohm 461.91 |
| int1_zin | ss_cold_passives_low | bench_supply_ua 52.707, rwb_kohm 54.039, zin_ohm 460.62 |
| int1_zin | ff_hot_passives_high | bench_supply_ua 62.647, rwb_kohm 79.043, zin_ohm 536.62 |
| ota2_loop | ss_hot | bench_supply_ua 19.761, latch_bs_v 0, latch_bsb_v 1.62, latch_tie_na 0.0047672, output_cm_v 0.80986, ugf 1.0814e+07, phu -89.099, a1k 54.044, ugf_mhz 10.814, loop_gain_1k_db 54.044 |
| ota2_loop | ff_cold | bench_supply_ua 19.517, latch_bs_v 0, latch_bsb_v 1.62, latch_tie_na 0.0021499, output_cm_v 0.80999, ugf 1.2881e+07, phu -89.173, a1k 55.068, ugf_mhz 12.881, loop_gain_1k_db 55.068 |
| ota2_loop | ss_cold_passives_low | bench_supply_ua 20.027, latch_bs_v 0, latch_bsb_v 1.62, latch_tie_na 0.0019201, output_cm_v 0.80991, ugf 1.6509e+07, phu -78.003, a1k 55.865, ugf_mhz 16.509, loop_gain_1k_db 55.865 |
| ota2_loop | ff_hot_passives_high | bench_supply_ua 20.405, latch_bs_v 0, latch_bsb_v 1.98, latch_tie_na 0.94537, output_cm_v 0.98991, ugf 9.301e+06, phu -90.707, a1k 54.635, ugf_mhz 9.301, loop_gain_1k_db 54.635 |
| ota2_cmloop | ss_hot | bench_supply_ua 19.761, latch_bs_v 0, latch_bsb_v 1.62, latch_tie_na 0.0047672, output_cm_v 0.80986, ugf 4.5396e+07, phu -107.72, a1k 45.084, ugf_mhz 45.396, loop_gain_1k_db 45.084 |
| ota2_cmloop | ff_cold | bench_supply_ua 19.517, latch_bs_v 0, latch_bsb_v 1.62, latch_tie_na 0.0021499, output_cm_v 0.80999, ugf 6.1743e+07, phu -107.33, a1k 46.555, ugf_mhz 61.743, loop_gain_1k_db 46.555 |
| ota2_cmloop | ss_cold_passives_low | bench_supply_ua 20.027, latch_bs_v 0, latch_bsb_v 1.62, latch_tie_na 0.0019201, output_cm_v 0.80991, ugf 5.7322e+07, phu -107.33, a1k 41.889, ugf_mhz 57.322, loop_gain_1k_db 41.889 |
| ota2_cmloop | ff_hot_passives_high | bench_supply_ua 20.405, latch_bs_v 0, latch_bsb_v 1.98, latch_tie_na 0.94537, output_cm_v 0.98991, ugf 5.0104e+07, phu -108.05, a1k 48.636, ugf_mhz 50.104, loop_gain_1k_db 48.636 |
| bias_start | ss_hot | iopamp_final 4.9935e-06, iota2_final 1.9973e-06, vcm_in_final 0.49499, vcm_out_final 0.80998, isupply_final -1.3013e-05, iopamp_ua 4.9935, iota2_ua 1.9973, bias_supply_ua 6.0222, vcm_in_v 0.49499, vcm_out_v 0.80998 |
| bias_start | ff_cold | iopamp_final 4.6437e-06, iota2_final 1.8575e-06, vcm_in_final 0.49499, vcm_out_final 0.80998, isupply_final -1.3174e-05, iopamp_ua 4.6437, iota2_ua 1.8575, bias_supply_ua 6.6726, vcm_in_v 0.49499, vcm_out_v 0.80998 |
| bias_start | ss_cold_passives_low | iopamp_final 4.7208e-06, iota2_final 1.8882e-06, vcm_in_final 0.49499, vcm_out_final 0.80998, isupply_final -1.3855e-05, iopamp_ua 4.7208, iota2_ua 1.8882, bias_supply_ua 7.2465, vcm_in_v 0.49499, vcm_out_v 0.80998 |
| bias_start | ff_hot_passives_high | iopamp_final 4.9638e-06, iota2_final 1.9855e-06, vcm_in_final 0.60499, vcm_out_final 0.98998, isupply_final -1.3327e-05, iopamp_ua 4.9638, iota2_ua 1.9855, bias_supply_ua 6.3774, vcm_in_v 0.60499, vcm_out_v 0.98998 |
| modulator | ss_hot | mu_bridge 0.58977, charge_60_pc -3.1477, charge_120_pc 2.1894, step_60_mv -210.86, step_120_mv 141.42, int1_gain_v_per_pc 0.06601, edge_charge_fc 46.843, int1_leak 0.00078, int2_gain 0.4982, int2_leak 0.00374, ones_model 15, ones_circuit 15, model_int1_peak_mv 218.4, model_int2_peak_mv 148.5, vg_common_after_reset_v 0.4941, vg_common_at_end_v 0.4939, vg_common_drift_mv -0.19, cpu_seconds 1368.9 |
| modulator | ff_cold | mu_bridge 0.46227, charge_60_pc -2.9595, charge_120_pc 3.4426, step_60_mv -197.81, step_120_mv 222.32, int1_gain_v_per_pc 0.06562, edge_charge_fc 54.761, int1_leak 0.0088, int2_gain 0.4989, int2_leak 0.00159, ones_model 21, ones_circuit 21, model_int1_peak_mv 248.2, model_int2_peak_mv 117.5, vg_common_after_reset_v 0.4948, vg_common_at_end_v 0.4951, vg_common_drift_mv 0.34, cpu_seconds 1506 |
| modulator | ss_cold_passives_low | mu_bridge 0.31623, charge_60_pc -2.0832, charge_120_pc 4.5044, step_60_mv -159.53, step_120_mv 328.5, int1_gain_v_per_pc 0.07408, edge_charge_fc 70.195, int1_leak 0.02179, int2_gain 0.5001, int2_leak -0.00248, ones_model 27, ones_circuit 27, model_int1_peak_mv 271.4, model_int2_peak_mv 243.6, vg_common_after_reset_v 0.4977, vg_common_at_end_v 0.4964, vg_common_drift_mv -1.21, cpu_seconds 1458 |
| modulator | ff_hot_passives_high | mu_bridge 0.72477, charge_60_pc -4.0606, charge_120_pc 1.542, step_60_mv -239.7, step_120_mv 87.881, int1_gain_v_per_pc 0.05847, edge_charge_fc 39.02, int1_leak 0.00823, int2_gain 0.4986, int2_leak 0.0015, ones_model 10, ones_circuit 10, model_int1_peak_mv 239.7, model_int2_peak_mv 224.1, vg_common_after_reset_v 0.6025, vg_common_at_end_v 0.6036, vg_common_drift_mv 1.1, cpu_seconds 1438.1 |
| int2_transfer | ss_hot | ibench -1.9919e-05, iota 8.7512e-06, bench_supply_ua 19.919, ota2_supply_ua 8.7512, latch_tie_na 0.0047672, servo_tie_na -0.03157, int2_gain 0.49894, int2_gain_400mv 0.49889, int2_loss_pct 0.074923, int2_offset_mv 0.0011036, int2_loss_transfer_pct 0.076033, int2_loss_hold_pct -0.0015729, int2_loss_sample_pct 0.00046283, int2_untransferred_pct 0.08009, int2_untransferred_400mv_pct 0.090833, int2_unsettled_pct 0.018349, int2_unsettled_400mv_pct 0.041018, v2_hold_pos_mv 496.11, v2_hold_neg_mv -502.38, output_cm_v 0.80249 |
| int2_transfer | ff_cold | ibench -1.9657e-05, iota 8.2105e-06, bench_supply_ua 19.657, ota2_supply_ua 8.2105, latch_tie_na 0.0021499, servo_tie_na -0.0027894, int2_gain 0.49924, int2_gain_400mv 0.49906, int2_loss_pct 0.059855, int2_offset_mv 0.0038955, int2_loss_transfer_pct 0.059252, int2_loss_hold_pct -0.0006996, int2_loss_sample_pct 0.0013031, int2_untransferred_pct 0.063735, int2_untransferred_400mv_pct 0.06287, int2_unsettled_pct 0.03245, int2_unsettled_400mv_pct 0.0011115, v2_hold_pos_mv 496.9, v2_hold_neg_mv -502.04, output_cm_v 0.81422 |
| int2_transfer | ss_cold_passives_low | ibench -2.0166e-05, iota 8.0707e-06, bench_supply_ua 20.166, ota2_supply_ua 8.0707, latch_tie_na 0.0019201, servo_tie_na -0.0029299, int2_gain 0.49925, int2_gain_400mv 0.49925, int2_loss_pct 0.052538, int2_offset_mv 0.00086594, int2_loss_transfer_pct 0.054272, int2_loss_hold_pct -0.00070266, int2_loss_sample_pct -0.0010315, int2_untransferred_pct 0.053733, int2_untransferred_400mv_pct 0.055371, int2_unsettled_pct 0.0033221, int2_unsettled_400mv_pct 0.0066475, v2_hold_pos_mv 497.16, v2_hold_neg_mv -501.78, output_cm_v 0.8055 |
