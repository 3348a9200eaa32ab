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

`make crossed-corners` runs each block's shortest bench (opamp_loop, opamp_cmloop, int1_zin, int1_swing, ota2_loop, ota2_cmloop, bias_start) and the second integrator's block bench (int2_transfer) at the four corners, four at a time, and then the modulator bench (the whole circuit against the model) at the four corners, four at a time. The modulator takes about 30 processor minutes a corner and runs a short bridge deck before the whole circuit. `MODULATOR_CORNERS=ss_hot` (commas between names) narrows the modulator to some corners.

benches/crossed/table.py writes build/crossed/table.md: one line for each figure that a locked row judges, with the limit of that row and whether it is met, and a second table of every other figure that the benches print. A run that fails or prints no figure stands as a failed line. The target exits non-zero when any line is unmet or failed, after writing the table. A row that the locked file holds at named corners only (int1_swing at ss_cold) is judged here against the same limit and marked so; for the ones count, modulator_ones, which holds at every corner, stands in for modulator_typical. The table's first line names the command, the commit and the checksums of the uncommitted cells, taken when the run starts.

build/crossed/blocks.log and build/crossed/modulator.log hold what signoff printed, and build/crossed/blocks/spec and build/crossed/modulator/spec each run's deck and log.

## Results

The table below is build/crossed/table.md of one whole `make crossed-corners` run on the drawn leaves (every bench simulates hwp_bridge, hwp_opamp, hwp_chopper, hwp_cint, hwp_bias and hwp_rail from their extraction), copied as the target wrote it. The op-amp and the bias run from VDDA, which the benches print (vdda_v): 1.556 V at ss_hot, 1.571 V at ff_cold, 1.576 V at ss_cold_passives_low and 1.901 V at ff_hot_passives_high. Every row that a locked limit judges at every corner is met at all four crossed corners: the modulator's ones count equals the model's at each, and the smallest margins are 319 mV for int1 and 286 mV for int2 at ss_cold_passives_low, where the bridge's balance is lowest.

int1_swing, which the specification holds at ss_cold only (5.11 dB there), misses its 6 dB at two crossed corners: 6.01 dB at ss_hot and 9.34 dB at ff_hot_passives_high, against 3.58 and 5.29 dB in the run before hwp_rail (commit 90e4e32). The test points stay 250 mV from VDD while the output pmos sits on VDDA, 64 mV (ss_hot) and 79 mV (ff_hot_passives_high) lower, where the op-amp and the bias draw the most current. The modulator at those corners keeps int1 at least 378 and 493 mV inside the same 250 mV limits. It stands in signoff/pending as a project item.

The second integrator's block bench (int2_transfer), which no row judges, stops at ff_hot_passives_high with a too small time step at a switch-phase edge, as in the runs on commits be6c4f3 and 90e4e32; its cause is not found, so it stands in signoff/pending. The modulator, which holds the same int2 and OTA2, runs at that corner and meets its rows. The modulator took 29 to 36 processor minutes a corner (its cpu_seconds), four corners at a time beside a psr sweep.

Made by `make crossed-corners` on commit 43646ff.

| Bench | Corner | Figure | Value | Unit | Row | Limit | Met |
|---|---|---|---|---|---|---|---|
| opamp_loop | ss_hot | gbw_mhz | 12.23 | MHz | opamp_gbw | at least 8 | yes |
| opamp_loop | ss_hot | pm_deg | 63.766 | deg | opamp_pm | at least 55 | yes |
| opamp_loop | ff_cold | gbw_mhz | 13.7 | MHz | opamp_gbw | at least 8 | yes |
| opamp_loop | ff_cold | pm_deg | 66.354 | deg | opamp_pm | at least 55 | yes |
| opamp_loop | ss_cold_passives_low | gbw_mhz | 12.821 | MHz | opamp_gbw | at least 8 | yes |
| opamp_loop | ss_cold_passives_low | pm_deg | 57.126 | deg | opamp_pm | at least 55 | yes |
| opamp_loop | ff_hot_passives_high | gbw_mhz | 14.571 | MHz | opamp_gbw | at least 8 | yes |
| opamp_loop | ff_hot_passives_high | pm_deg | 66.029 | deg | opamp_pm | at least 55 | yes |
| opamp_cmloop | ss_hot | pm_deg | 79.712 | deg | opamp_cm_pm | at least 45 | yes |
| opamp_cmloop | ff_cold | pm_deg | 78.498 | deg | opamp_cm_pm | at least 45 | yes |
| opamp_cmloop | ss_cold_passives_low | pm_deg | 76.387 | deg | opamp_cm_pm | at least 45 | yes |
| opamp_cmloop | ff_hot_passives_high | pm_deg | 82.857 | deg | opamp_cm_pm | at least 45 | yes |
| int1_swing | ss_hot | gain_drop_db | 6.0144 | dB | int1_swing (locked at ss_cold only) | at most 6 | no |
| int1_swing | ff_cold | gain_drop_db | 5.4765 | dB | int1_swing (locked at ss_cold only) | at most 6 | yes |
| int1_swing | ss_cold_passives_low | gain_drop_db | 4.8355 | dB | int1_swing (locked at ss_cold only) | at most 6 | yes |
| int1_swing | ff_hot_passives_high | gain_drop_db | 9.3405 | dB | int1_swing (locked at ss_cold only) | at most 6 | no |
| int1_zin | ss_hot | zin_pct | 0.78091 | % | int1_zin | at most 1 | yes |
| int1_zin | ff_cold | zin_pct | 0.79423 | % | int1_zin | at most 1 | yes |
| int1_zin | ss_cold_passives_low | zin_pct | 0.87117 | % | int1_zin | at most 1 | yes |
| int1_zin | ff_hot_passives_high | zin_pct | 0.69495 | % | int1_zin | at most 1 | yes |
| ota2_loop | ss_hot | pm_deg | 90.863 | deg | ota2_pm | at least 55 | yes |
| ota2_loop | ff_cold | pm_deg | 90.813 | deg | ota2_pm | at least 55 | yes |
| ota2_loop | ss_cold_passives_low | pm_deg | 101.95 | deg | ota2_pm | at least 55 | yes |
| ota2_loop | ff_hot_passives_high | pm_deg | 89.284 | deg | ota2_pm | at least 55 | yes |
| ota2_cmloop | ss_hot | pm_deg | 72.277 | deg | ota2_cm_pm | at least 45 | yes |
| ota2_cmloop | ff_cold | pm_deg | 72.69 | deg | ota2_cm_pm | at least 45 | yes |
| ota2_cmloop | ss_cold_passives_low | pm_deg | 72.692 | deg | ota2_cm_pm | at least 45 | yes |
| ota2_cmloop | ff_hot_passives_high | pm_deg | 71.932 | deg | ota2_cm_pm | at least 45 | yes |
| bias_start | ss_hot | settle_us | 0 | us | bias_start | at most 20 | yes |
| bias_start | ff_cold | settle_us | 0 | us | bias_start | at most 20 | yes |
| bias_start | ss_cold_passives_low | settle_us | 0 | us | bias_start | at most 20 | yes |
| bias_start | ff_hot_passives_high | settle_us | 0 | us | bias_start | at most 20 | yes |
| modulator | ss_hot | ones_error | 0 |  | modulator_ones | at most 2 | yes |
| modulator | ss_hot | int1_margin_mv | 377.9 | mV | modulator_int1_clip | at least 0 | yes |
| modulator | ss_hot | int2_margin_mv | 353.9 | mV | modulator_int2_clip | at least 0 | yes |
| modulator | ff_cold | ones_error | 0 |  | modulator_ones | at most 2 | yes |
| modulator | ff_cold | int1_margin_mv | 368 | mV | modulator_int1_clip | at least 0 | yes |
| modulator | ff_cold | int2_margin_mv | 373.9 | mV | modulator_int2_clip | at least 0 | yes |
| modulator | ss_cold_passives_low | ones_error | 0 |  | modulator_ones | at most 2 | yes |
| modulator | ss_cold_passives_low | int1_margin_mv | 319.2 | mV | modulator_int1_clip | at least 0 | yes |
| modulator | ss_cold_passives_low | int2_margin_mv | 285.7 | mV | modulator_int2_clip | at least 0 | yes |
| modulator | ff_hot_passives_high | ones_error | 0 |  | modulator_ones | at most 2 | yes |
| modulator | ff_hot_passives_high | int1_margin_mv | 492.6 | mV | modulator_int1_clip | at least 0 | yes |
| modulator | ff_hot_passives_high | int2_margin_mv | 467.9 | mV | modulator_int2_clip | at least 0 | yes |
| int2_transfer | ff_hot_passives_high | | failed: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.80004e-05, timestep = 2.5e-21: cause unrecorded., tran simulation(s) aborted and 25 more; see build/crossed/blocks/spec/int2_transfer/ff_hot_passives_high/run.log | | | | no |

| Bench | Corner | Other figures |
|---|---|---|
| opamp_loop | ss_hot | bench_supply_ua 57.13, vdda_v 1.5555, fu 1.223e+07, phu -116.23, a500k 27.441, loop_gain_500k_db 27.441 |
| opamp_loop | ff_cold | bench_supply_ua 51.426, vdda_v 1.5711, fu 1.37e+07, phu -113.65, a500k 28.671, loop_gain_500k_db 28.671 |
| opamp_loop | ss_cold_passives_low | bench_supply_ua 51.891, vdda_v 1.5759, fu 1.2821e+07, phu -122.87, a500k 29.224, loop_gain_500k_db 29.224 |
| opamp_loop | ff_hot_passives_high | bench_supply_ua 61.63, vdda_v 1.9013, fu 1.4571e+07, phu -113.97, a500k 27.338, loop_gain_500k_db 27.338 |
| opamp_cmloop | ss_hot | bench_supply_ua 57.13, fu 1.9385e+06, phu -100.29, cm_gbw_mhz 1.9385 |
| opamp_cmloop | ff_cold | bench_supply_ua 51.426, fu 2.5252e+06, phu -101.5, cm_gbw_mhz 2.5253 |
| opamp_cmloop | ss_cold_passives_low | bench_supply_ua 51.891, fu 2.4589e+06, phu -103.61, cm_gbw_mhz 2.4589 |
| opamp_cmloop | ff_hot_passives_high | bench_supply_ua 61.63, fu 1.8343e+06, phu -97.143, cm_gbw_mhz 1.8343 |
| int1_swing | ss_hot | bench_supply_ua 57.019, cm_ref_shift_mv 43.372, vdda_v 1.5556, gain_mid_db 56.533, outp_high_v 1.37, outn_low_v 0.24997, outn_high_v 1.37, outp_low_v 0.24997, gain_drop_high_db 6.0144, gain_drop_low_db 6.0144 |
| int1_swing | ff_cold | bench_supply_ua 51.351, cm_ref_shift_mv 24.722, vdda_v 1.5712, gain_mid_db 56.611, outp_high_v 1.37, outn_low_v 0.24999, outn_high_v 1.37, outp_low_v 0.24999, gain_drop_high_db 5.4765, gain_drop_low_db 5.4765 |
| int1_swing | ss_cold_passives_low | bench_supply_ua 51.886, cm_ref_shift_mv 1.5863, vdda_v 1.5759, gain_mid_db 57.244, outp_high_v 1.37, outn_low_v 0.25001, outn_high_v 1.37, outp_low_v 0.25001, gain_drop_high_db 4.8355, gain_drop_low_db 4.8355 |
| int1_swing | ff_hot_passives_high | bench_supply_ua 61.385, cm_ref_shift_mv 88.107, vdda_v 1.9016, gain_mid_db 55.985, outp_high_v 1.7299, outn_low_v 0.24993, outn_high_v 1.7299, outp_low_v 0.24993, gain_drop_high_db 9.3405, gain_drop_low_db 9.3405 |
| int1_zin | ss_hot | bench_supply_ua 57.13, rwb_kohm 71.793, zin_ohm 560.64 |
| int1_zin | ff_cold | bench_supply_ua 51.426, rwb_kohm 59.051, zin_ohm 469 |
| int1_zin | ss_cold_passives_low | bench_supply_ua 51.891, rwb_kohm 54.039, zin_ohm 470.77 |
| int1_zin | ff_hot_passives_high | bench_supply_ua 61.63, rwb_kohm 79.043, zin_ohm 549.31 |
| ota2_loop | ss_hot | bench_supply_ua 19.712, latch_bs_v 0, latch_bsb_v 1.62, latch_tie_na 0.0047672, output_cm_v 0.80344, ugf 1.0805e+07, phu -89.137, a1k 54.06, ugf_mhz 10.805, loop_gain_1k_db 54.06 |
| ota2_loop | ff_cold | bench_supply_ua 19.465, latch_bs_v 0, latch_bsb_v 1.62, latch_tie_na 0.0021499, output_cm_v 0.80444, ugf 1.2868e+07, phu -89.187, a1k 55.063, ugf_mhz 12.868, loop_gain_1k_db 55.063 |
| ota2_loop | ss_cold_passives_low | bench_supply_ua 19.974, latch_bs_v 0, latch_bsb_v 1.62, latch_tie_na 0.0019201, output_cm_v 0.80467, ugf 1.6487e+07, phu -78.046, a1k 55.858, ugf_mhz 16.487, loop_gain_1k_db 55.858 |
| ota2_loop | ff_hot_passives_high | bench_supply_ua 20.354, latch_bs_v 0, latch_bsb_v 1.98, latch_tie_na 0.94537, output_cm_v 0.98246, ugf 9.2929e+06, phu -90.716, a1k 54.624, ugf_mhz 9.2929, loop_gain_1k_db 54.624 |
| ota2_cmloop | ss_hot | bench_supply_ua 19.712, latch_bs_v 0, latch_bsb_v 1.62, latch_tie_na 0.0047672, output_cm_v 0.80344, ugf 4.5236e+07, phu -107.72, a1k 45.146, ugf_mhz 45.236, loop_gain_1k_db 45.146 |
| ota2_cmloop | ff_cold | bench_supply_ua 19.465, latch_bs_v 0, latch_bsb_v 1.62, latch_tie_na 0.0021499, output_cm_v 0.80444, ugf 6.1584e+07, phu -107.31, a1k 46.594, ugf_mhz 61.584, loop_gain_1k_db 46.594 |
| ota2_cmloop | ss_cold_passives_low | bench_supply_ua 19.974, latch_bs_v 0, latch_bsb_v 1.62, latch_tie_na 0.0019201, output_cm_v 0.80467, ugf 5.7159e+07, phu -107.31, a1k 41.98, ugf_mhz 57.16, loop_gain_1k_db 41.98 |
| ota2_cmloop | ff_hot_passives_high | bench_supply_ua 20.354, latch_bs_v 0, latch_bsb_v 1.98, latch_tie_na 0.94537, output_cm_v 0.98246, ugf 5.0136e+07, phu -108.07, a1k 48.64, ugf_mhz 50.136, loop_gain_1k_db 48.64 |
| bias_start | ss_hot | iopamp_final 4.9871e-06, iota2_final 1.9953e-06, vcm_in_final 0.49106, vcm_out_final 0.80356, vdda_final 1.6071, isupply_final -1.2971e-05, iopamp_ua 4.9871, iota2_ua 1.9953, bias_supply_ua 5.988, vcm_in_v 0.49106, vcm_out_v 0.80356, vdda_v 1.6071 |
| bias_start | ff_cold | iopamp_final 4.6358e-06, iota2_final 1.8552e-06, vcm_in_final 0.49159, vcm_out_final 0.80442, vdda_final 1.6088, isupply_final -1.3128e-05, iopamp_ua 4.6358, iota2_ua 1.8552, bias_supply_ua 6.6368, vcm_in_v 0.49159, vcm_out_v 0.80442, vdda_v 1.6088 |
| bias_start | ss_cold_passives_low | iopamp_final 4.7131e-06, iota2_final 1.886e-06, vcm_in_final 0.49178, vcm_out_final 0.80473, vdda_final 1.6095, isupply_final -1.3808e-05, iopamp_ua 4.7131, iota2_ua 1.886, bias_supply_ua 7.2091, vcm_in_v 0.49178, vcm_out_v 0.80473, vdda_v 1.6095 |
| bias_start | ff_hot_passives_high | iopamp_final 4.9568e-06, iota2_final 1.9835e-06, vcm_in_final 0.60043, vcm_out_final 0.98252, vdda_final 1.965, isupply_final -1.3282e-05, iopamp_ua 4.9568, iota2_ua 1.9835, bias_supply_ua 6.3419, vcm_in_v 0.60043, vcm_out_v 0.98252, vdda_v 1.965 |
| modulator | ss_hot | balance_model 0.41159, step_60_mv -205.81, step_120_mv 143.96, fitted_step_60_mv -208.78, fitted_step_120_mv 142.38, edge_60_fc -88.11, edge_120_fc 51.84, first_window_mv -13.002, fitted_int1_leak 0.00302, fitted_int2_gain 0.4982, fitted_int2_leak 0.00372, comparator_offset_mv -0, ones_model 16, ones_circuit 16, model_int1_peak_mv 219, model_int2_peak_mv 147.1, vg_common_after_reset_v 0.4664, vg_common_at_end_v 0.4709, vg_common_drift_mv 4.51, cpu_seconds 1769.4 |
| modulator | ff_cold | balance_model 0.5389, step_60_mv -192.92, step_120_mv 225.48, fitted_step_60_mv -195.52, fitted_step_120_mv 223.25, edge_60_fc -76.64, edge_120_fc 68.75, first_window_mv -8.235, fitted_int1_leak 0.00927, fitted_int2_gain 0.4991, fitted_int2_leak 0.00105, comparator_offset_mv -0, ones_model 21, ones_circuit 21, model_int1_peak_mv 249.7, model_int2_peak_mv 119.1, vg_common_after_reset_v 0.4773, vg_common_at_end_v 0.4797, vg_common_drift_mv 2.37, cpu_seconds 2128.8 |
| modulator | ss_cold_passives_low | balance_model 0.6804, step_60_mv -151.52, step_120_mv 322.57, fitted_step_60_mv -156.34, fitted_step_120_mv 328.21, edge_60_fc -129.7, edge_120_fc 313.58, first_window_mv -21.936, fitted_int1_leak 0.03064, fitted_int2_gain 0.5001, fitted_int2_leak -0.00206, comparator_offset_mv -0, ones_model 27, ones_circuit 27, model_int1_peak_mv 319.3, model_int2_peak_mv 238.1, vg_common_after_reset_v 0.4827, vg_common_at_end_v 0.4802, vg_common_drift_mv -2.49, cpu_seconds 1916.4 |
| modulator | ff_hot_passives_high | balance_model 0.27949, step_60_mv -237.13, step_120_mv 91.985, fitted_step_60_mv -238.32, fitted_step_120_mv 89.118, edge_60_fc -102.36, edge_120_fc 13.4, first_window_mv -4.679, fitted_int1_leak 0.00897, fitted_int2_gain 0.4986, fitted_int2_leak 0.00153, comparator_offset_mv -0, ones_model 10, ones_circuit 10, model_int1_peak_mv 241.8, model_int2_peak_mv 224.8, vg_common_after_reset_v 0.5571, vg_common_at_end_v 0.5705, vg_common_drift_mv 13.42, cpu_seconds 1920.6 |
| int2_transfer | ss_hot | ibench -1.9871e-05, iota 8.7436e-06, bench_supply_ua 19.871, ota2_supply_ua 8.7436, latch_tie_na 0.0047672, servo_tie_na -0.03157, int2_gain 0.49895, int2_gain_400mv 0.49891, int2_loss_pct 0.074035, int2_offset_mv 0.00087795, int2_loss_transfer_pct 0.075111, int2_loss_hold_pct -0.0015768, int2_loss_sample_pct 0.00050064, int2_untransferred_pct 0.079179, int2_untransferred_400mv_pct 0.089725, int2_unsettled_pct 0.018112, int2_unsettled_400mv_pct 0.040733, v2_hold_pos_mv 496.15, v2_hold_neg_mv -502.37, output_cm_v 0.79608 |
| int2_transfer | ff_cold | ibench -1.9605e-05, iota 8.2015e-06, bench_supply_ua 19.605, ota2_supply_ua 8.2015, latch_tie_na 0.0021499, servo_tie_na -0.0027892, int2_gain 0.49921, int2_gain_400mv 0.49919, int2_loss_pct 0.058628, int2_offset_mv -0.00045013, int2_loss_transfer_pct 0.060014, int2_loss_hold_pct -3.594e-05, int2_loss_sample_pct -0.00135, int2_untransferred_pct 0.053685, int2_untransferred_400mv_pct 0.062589, int2_unsettled_pct -0.017245, int2_unsettled_400mv_pct 0.0032613, v2_hold_pos_mv 496.9, v2_hold_neg_mv -502.06, output_cm_v 0.80869 |
| int2_transfer | ss_cold_passives_low | ibench -2.0113e-05, iota 8.0623e-06, bench_supply_ua 20.113, ota2_supply_ua 8.0623, latch_tie_na 0.0019201, servo_tie_na -0.0029296, int2_gain 0.49924, int2_gain_400mv 0.49924, int2_loss_pct 0.053085, int2_offset_mv 0.00040216, int2_loss_transfer_pct 0.054721, int2_loss_hold_pct -0.0010014, int2_loss_sample_pct -0.00063488, int2_untransferred_pct 0.05265, int2_untransferred_400mv_pct 0.054381, int2_unsettled_pct 0.0027318, int2_unsettled_400mv_pct 0.0054397, v2_hold_pos_mv 497.16, v2_hold_neg_mv -501.78, output_cm_v 0.80018 |
