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

`make crossed-corners` runs each block's shortest bench (opamp_loop, opamp_cmloop, int1_zin, int1_swing, ota2_loop, ota2_cmloop, bias_start) at the four corners, two at a time, and then the modulator bench (the whole circuit against the model) one corner at a time. The modulator takes about 20 processor minutes a corner and starts three ngspice runs of its own. `MODULATOR_CORNERS=ss_hot` (commas between names) narrows the modulator to some corners.

benches/crossed/table.py writes build/crossed/table.md: one line for each figure that a locked row judges, with the limit of that row and whether it is met, and a second table of every other figure that the benches print. A run that fails or prints no figure stands as a failed line. The target exits non-zero when any line is unmet or failed, after writing the table. A row that the locked file holds at named corners only (int1_swing at ss_cold) is judged here against the same limit and marked so; for the ones count, modulator_ones, which holds at every corner, stands in for modulator_typical. The table's first line names the command, the commit and the checksums of the uncommitted cells, taken when the run starts.

build/crossed/blocks.log and build/crossed/modulator.log hold what signoff printed, and build/crossed/blocks/spec and build/crossed/modulator/spec each run's deck and log.

## Results

The figures below are from the schematic, with the modulator run at ss_hot only. The line above the tables, written by the target when the run started, names the run; the op-amp was the version with md5 2f4074ef5b9a3bd67fbf4ca6d58354f3. The modulator used 1770 processor seconds at ss_hot (its cpu_seconds) and about 19 minutes of wall time.

Made by `make crossed-corners MODULATOR_CORNERS=ss_hot` on commit 6334481, with uncommitted changes to benches/crossed/, benches/int1_swing.sp, benches/int1_zin.sp, benches/int2_transfer.sp, benches/modulator.py, benches/modulator/closed.cir, benches/opamp_cmloop.sp, benches/opamp_loop.sp, benches/ota2_cmloop.sp, benches/ota2_loop.sp, benches/psr.py, benches/psr/copy.cir, benches/spicerun.py, benches/supply.py, benches/supply/cells.cir, benches/supply/cosim.cir, cells/hwp_bias.spice, cells/hwp_bridge.spice, cells/hwp_chopper.spice, cells/hwp_cint.spice, cells/hwp_core.spice, cells/hwp_opamp.spice, cells/hwp_top.spice (md5: cells/hwp_bias.spice 7efa9049134081ec5ea21cd7cd39afd6, cells/hwp_bridge.spice 25fc7e579d7a9c9dcc36f902bbdc6a1e, cells/hwp_chopper.spice d6ae4fbe27eb16543c327685a35e8dbd, cells/hwp_cint.spice e8fdf9db95670c51deb134df52e25158, cells/hwp_core.spice 3f5c3fc11fc770d4ca0a124bd70f07b9, cells/hwp_opamp.spice 2f4074ef5b9a3bd67fbf4ca6d58354f3, cells/hwp_top.spice 9d0e5bd4abb50e477f4a823fc5788619).

| Bench | Corner | Figure | Value | Unit | Row | Limit | Met |
|---|---|---|---|---|---|---|---|
| opamp_loop | ss_hot | gbw_mhz | 13.363 | MHz | opamp_gbw | at least 8 | yes |
| opamp_loop | ss_hot | pm_deg | 63.344 | deg | opamp_pm | at least 55 | yes |
| opamp_loop | ff_cold | gbw_mhz | 18.496 | MHz | opamp_gbw | at least 8 | yes |
| opamp_loop | ff_cold | pm_deg | 67.735 | deg | opamp_pm | at least 55 | yes |
| opamp_loop | ss_cold_passives_low | gbw_mhz | 16.988 | MHz | opamp_gbw | at least 8 | yes |
| opamp_loop | ss_cold_passives_low | pm_deg | 63.641 | deg | opamp_pm | at least 55 | yes |
| opamp_loop | ff_hot_passives_high | gbw_mhz | 15.845 | MHz | opamp_gbw | at least 8 | yes |
| opamp_loop | ff_hot_passives_high | pm_deg | 62.966 | deg | opamp_pm | at least 55 | yes |
| opamp_cmloop | ss_hot | pm_deg | 73.328 | deg | opamp_cm_pm | at least 45 | yes |
| opamp_cmloop | ff_cold | pm_deg | 76.263 | deg | opamp_cm_pm | at least 45 | yes |
| opamp_cmloop | ss_cold_passives_low | pm_deg | 75.988 | deg | opamp_cm_pm | at least 45 | yes |
| opamp_cmloop | ff_hot_passives_high | pm_deg | 76.568 | deg | opamp_cm_pm | at least 45 | yes |
| int1_swing | ss_hot | gain_drop_db | 3.1554 | dB | int1_swing (locked at ss_cold only) | at most 6 | yes |
| int1_swing | ff_cold | gain_drop_db | 2.9413 | dB | int1_swing (locked at ss_cold only) | at most 6 | yes |
| int1_swing | ss_cold_passives_low | gain_drop_db | 2.9301 | dB | int1_swing (locked at ss_cold only) | at most 6 | yes |
| int1_swing | ff_hot_passives_high | gain_drop_db | 4.487 | dB | int1_swing (locked at ss_cold only) | at most 6 | yes |
| int1_zin | ss_hot | zin_pct | 0.84338 | % | int1_zin | at most 1 | yes |
| int1_zin | ff_cold | zin_pct | 0.79519 | % | int1_zin | at most 1 | yes |
| int1_zin | ss_cold_passives_low | zin_pct | 0.84386 | % | int1_zin | at most 1 | yes |
| int1_zin | ff_hot_passives_high | zin_pct | 0.76556 | % | int1_zin | at most 1 | yes |
| ota2_loop | ss_hot | pm_deg | 90.718 | deg | ota2_pm | at least 55 | yes |
| ota2_loop | ff_cold | pm_deg | 90.671 | deg | ota2_pm | at least 55 | yes |
| ota2_loop | ss_cold_passives_low | pm_deg | 97.284 | deg | ota2_pm | at least 55 | yes |
| ota2_loop | ff_hot_passives_high | pm_deg | 89.691 | deg | ota2_pm | at least 55 | yes |
| ota2_cmloop | ss_hot | pm_deg | 74.874 | deg | ota2_cm_pm | at least 45 | yes |
| ota2_cmloop | ff_cold | pm_deg | 75.147 | deg | ota2_cm_pm | at least 45 | yes |
| ota2_cmloop | ss_cold_passives_low | pm_deg | 75.246 | deg | ota2_cm_pm | at least 45 | yes |
| ota2_cmloop | ff_hot_passives_high | pm_deg | 74.348 | deg | ota2_cm_pm | at least 45 | yes |
| bias_start | ss_hot | settle_us | 0 | us | bias_start | at most 20 | yes |
| bias_start | ff_cold | settle_us | 0 | us | bias_start | at most 20 | yes |
| bias_start | ss_cold_passives_low | settle_us | 0 | us | bias_start | at most 20 | yes |
| bias_start | ff_hot_passives_high | settle_us | 0 | us | bias_start | at most 20 | yes |
| modulator | ss_hot | ones_error | 0 |  | modulator_ones | at most 2 | yes |
| modulator | ss_hot | int1_margin_mv | 408.2 | mV | modulator_int1_clip | at least 0 | yes |
| modulator | ss_hot | int2_margin_mv | 375.6 | mV | modulator_int2_clip | at least 0 | yes |
| modulator | ff_cold | | not run | | | | |
| modulator | ss_cold_passives_low | | not run | | | | |
| modulator | ff_hot_passives_high | | not run | | | | |

| Bench | Corner | Other figures |
|---|---|---|
| opamp_loop | ss_hot | bench_supply_ua 52.664, fu 1.3363e+07, phu -116.66, a500k 26.718, loop_gain_500k_db 26.718 |
| opamp_loop | ff_cold | bench_supply_ua 50.397, fu 1.8496e+07, phu -112.27, a500k 28.327, loop_gain_500k_db 28.328 |
| opamp_loop | ss_cold_passives_low | bench_supply_ua 50.737, fu 1.6988e+07, phu -116.36, a500k 29.274, loop_gain_500k_db 29.274 |
| opamp_loop | ff_hot_passives_high | bench_supply_ua 55.761, fu 1.5845e+07, phu -117.03, a500k 26.175, loop_gain_500k_db 26.175 |
| opamp_cmloop | ss_hot | bench_supply_ua 52.664, fu 2.3977e+06, phu -106.67, cm_gbw_mhz 2.3977 |
| opamp_cmloop | ff_cold | bench_supply_ua 50.397, fu 3.2455e+06, phu -103.74, cm_gbw_mhz 3.2455 |
| opamp_cmloop | ss_cold_passives_low | bench_supply_ua 50.737, fu 2.0678e+06, phu -104.01, cm_gbw_mhz 2.0678 |
| opamp_cmloop | ff_hot_passives_high | bench_supply_ua 55.761, fu 2.7731e+06, phu -103.43, cm_gbw_mhz 2.7731 |
| int1_swing | ss_hot | bench_supply_ua 52.714, cm_ref_shift_mv -18.802, gain_mid_db 57.081, outp_high_v 1.37, outn_low_v 0.25003, outn_high_v 1.37, outp_low_v 0.25003, gain_drop_high_db 3.1554, gain_drop_low_db 3.1554 |
| int1_swing | ff_cold | bench_supply_ua 50.478, cm_ref_shift_mv -23.743, gain_mid_db 57.764, outp_high_v 1.37, outn_low_v 0.25003, outn_high_v 1.37, outp_low_v 0.25003, gain_drop_high_db 2.9413, gain_drop_low_db 2.9413 |
| int1_swing | ss_cold_passives_low | bench_supply_ua 50.951, cm_ref_shift_mv -61.183, gain_mid_db 58.118, outp_high_v 1.37, outn_low_v 0.25007, outn_high_v 1.37, outp_low_v 0.25007, gain_drop_high_db 2.9301, gain_drop_low_db 2.9301 |
| int1_swing | ff_hot_passives_high | bench_supply_ua 55.726, cm_ref_shift_mv 12.245, gain_mid_db 56.794, outp_high_v 1.73, outn_low_v 0.25, outn_high_v 1.73, outp_low_v 0.25, gain_drop_high_db 4.487, gain_drop_low_db 4.487 |
| int1_zin | ss_hot | bench_supply_ua 52.664, rwb_kohm 71.793, zin_ohm 605.49 |
| int1_zin | ff_cold | bench_supply_ua 50.397, rwb_kohm 59.051, zin_ohm 469.56 |
| int1_zin | ss_cold_passives_low | bench_supply_ua 50.737, rwb_kohm 54.039, zin_ohm 456.01 |
| int1_zin | ff_hot_passives_high | bench_supply_ua 55.761, rwb_kohm 79.043, zin_ohm 605.12 |
| ota2_loop | ss_hot | bench_supply_ua 17.966, latch_bs_v 0, latch_bsb_v 1.62, latch_tie_na 0.0047672, output_cm_v 0.8099, ugf 6.4189e+06, phu -89.282, a1k 51.827, ugf_mhz 6.4189, loop_gain_1k_db 51.827 |
| ota2_loop | ff_cold | bench_supply_ua 18.028, latch_bs_v 0, latch_bsb_v 1.62, latch_tie_na 0.0021499, output_cm_v 0.81005, ugf 7.7365e+06, phu -89.329, a1k 52.844, ugf_mhz 7.7365, loop_gain_1k_db 52.844 |
| ota2_loop | ss_cold_passives_low | bench_supply_ua 18.375, latch_bs_v 0, latch_bsb_v 1.62, latch_tie_na 0.0019201, output_cm_v 0.80997, ugf 9.0562e+06, phu -82.716, a1k 53.525, ugf_mhz 9.0562, loop_gain_1k_db 53.525 |
| ota2_loop | ff_hot_passives_high | bench_supply_ua 18.723, latch_bs_v 0, latch_bsb_v 1.98, latch_tie_na 0.94537, output_cm_v 0.98996, ugf 5.7527e+06, phu -90.309, a1k 52.668, ugf_mhz 5.7527, loop_gain_1k_db 52.668 |
| ota2_cmloop | ss_hot | bench_supply_ua 17.966, latch_bs_v 0, latch_bsb_v 1.62, latch_tie_na 0.0047672, output_cm_v 0.8099, ugf 4.1222e+07, phu -105.13, a1k 47.762, ugf_mhz 41.222, loop_gain_1k_db 47.762 |
| ota2_cmloop | ff_cold | bench_supply_ua 18.028, latch_bs_v 0, latch_bsb_v 1.62, latch_tie_na 0.0021499, output_cm_v 0.81005, ugf 5.6423e+07, phu -104.85, a1k 49.003, ugf_mhz 56.423, loop_gain_1k_db 49.003 |
| ota2_cmloop | ss_cold_passives_low | bench_supply_ua 18.375, latch_bs_v 0, latch_bsb_v 1.62, latch_tie_na 0.0019201, output_cm_v 0.80997, ugf 5.0987e+07, phu -104.75, a1k 45.212, ugf_mhz 50.987, loop_gain_1k_db 45.212 |
| ota2_cmloop | ff_hot_passives_high | bench_supply_ua 18.723, latch_bs_v 0, latch_bsb_v 1.98, latch_tie_na 0.94537, output_cm_v 0.98996, ugf 4.6336e+07, phu -105.65, a1k 50.821, ugf_mhz 46.336, loop_gain_1k_db 50.821 |
| bias_start | ss_hot | iopamp_final 4.9933e-06, iota2_final 1.9972e-06, vcm_in_final 0.49499, vcm_out_final 0.80998, isupply_final -1.3013e-05, iopamp_ua 4.9933, iota2_ua 1.9972, bias_supply_ua 6.0222, vcm_in_v 0.49499, vcm_out_v 0.80998 |
| bias_start | ff_cold | iopamp_final 4.6428e-06, iota2_final 1.8571e-06, vcm_in_final 0.49499, vcm_out_final 0.80998, isupply_final -1.3172e-05, iopamp_ua 4.6428, iota2_ua 1.8571, bias_supply_ua 6.6723, vcm_in_v 0.49499, vcm_out_v 0.80998 |
| bias_start | ss_cold_passives_low | iopamp_final 4.7214e-06, iota2_final 1.8884e-06, vcm_in_final 0.49499, vcm_out_final 0.80998, isupply_final -1.3857e-05, iopamp_ua 4.7214, iota2_ua 1.8884, bias_supply_ua 7.2467, vcm_in_v 0.49499, vcm_out_v 0.80998 |
| bias_start | ff_hot_passives_high | iopamp_final 4.9622e-06, iota2_final 1.9849e-06, vcm_in_final 0.60499, vcm_out_final 0.98998, isupply_final -1.3324e-05, iopamp_ua 4.9622, iota2_ua 1.9849, bias_supply_ua 6.3768, vcm_in_v 0.60499, vcm_out_v 0.98998 |
| modulator | ss_hot | mu_bridge 0.5709, charge_60_pc -3.0763, charge_120_pc 2.3123, step_60_mv -208.64, step_120_mv 146, int1_gain_v_per_pc 0.06581, edge_charge_fc 93.874, int1_leak 0.01987, int2_gain 0.4944, int2_leak 0.00632, ones_model 16, ones_circuit 16, model_int1_peak_mv 211.1, model_int2_peak_mv 147.1, vg_common_after_reset_v 0.4945, vg_common_at_end_v 0.4942, vg_common_drift_mv -0.32, cpu_seconds 1769.6 |
