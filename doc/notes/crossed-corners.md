# Crossed corners

The locked corners pair slow transistors with low supply, heat and slow passives (ss: 1.14 V, 105 °C, res, cap and hbt wcs), and fast ones with the opposite (ff: 1.26 V, −20 °C, bcs). The specification's supply and temperature ranges also allow the crossings below. We run the shortest bench of every block once at each of them with `make crossed`, outside CI.

| corner | process | vdd | temp | res, cap | hbt |
|---|---|---|---|---|---|
| ss_cold | ss | 1.14 V | −20 °C | wcs | wcs |
| ff_hot | ff | 1.14 V | 105 °C | bcs | bcs |
| ss_rc_bcs | ss | 1.14 V | 105 °C | bcs | wcs |
| ff_rc_wcs | ff | 1.26 V | −20 °C | wcs | bcs |

hbt follows the transistors. The design has no HBT, so it changes nothing.

## How the target runs

The configuration is benches/crossed/crossed.toml, of kind models with the same [library] and [spice] as signoff/solidstrobe.toml, the four corners above and one deck bench for each block bench. It sits outside signoff/, so the signoff target (and CI) never reads it. `signoff validate` accepts it, and with it in place `signoff lock` and `signoff run signoff/solidstrobe.toml --only lock` still pass. `signoff run benches/crossed/crossed.toml --only lock` passes too, with a note that its limits are its own. The target uses `signoff sim`, which judges the rows of the benches it runs and is no sign-off.

scripts/crossed.py runs `signoff sim benches/crossed/crossed.toml BENCH --corner NAME` for every bench and corner, two runs at once, each ngspice run on one thread, and takes signoff's own verdict on each row from its output. A row whose figure is not printed is reported as not measured by signoff and counted as FAIL in the table. A run that gives no verdict at all is FAIL too. The table goes to build/crossed/crossed.md and to the terminal, with the latest run of every bench and the run's name and start, and each run leaves its decks and logs under build/crossed/CORNER/BENCH/. `scripts/crossed.py --changed` reruns only the benches whose deck, included files or cells are newer than their last recorded run.

The benches that bias starved cells from a vctrl source (dqs_rx_tb, dll_line_tb, deskew_tb, clk_fanout_tb) run at the corner's locked vctrl, given as `--at vc=...`. The script finds it by bisecting the open-loop master line (dll_line_tb, eleven steps from 0.30 to 0.95 V) to one period. dll_master_tb closes the loop from the start voltage by itself and needs no vctrl. strobe_path_tb runs a master of its own and starts it at dll_master_tb's closed-loop lock vctrl, as the lane does (run 5 on; runs 1 to 3 gave it the bisected vctrl on a held source). A later run reuses a corner's bisection while the line's deck and cells are older than it. Runs 1 to 3 bisected in ten steps from 0.40 V. With the lines extracted, ff_hot came within 2.4 mV of that bottom in run 3, so the range was widened afterwards. The wider range has not been run yet.

Since the lines were drawn, crossed.toml gives dll_master_line and dll_slave_line their layout keys, and signoff simulates them from their extracted layouts (`make layout` draws them, and `make crossed` runs it first). Every other block is simulated from its schematic. The benches that contain the lines are dll_line_tb, dll_master_tb, strobe_path_tb, deskew_tb and clk_fanout_tb, and every biased bench sees the vctrl that the extracted master line needs.

Two figures are differences of printed figures, made by benches/crossed/derived.py as a post script (deskew_range_ps, code 127 less code 0, and strobe_path_rise_fall_ps, rising less falling path delay). Its tests are benches/crossed/test_derived.py, which the target runs first.

## Criteria

Every row is a block budget of the architecture, or the limit of a locked row where the bench prints that row's figure (slave_quarter_period, cp_mismatch). Rows marked reported have no budget and fail only when their figure is not printed.

| bench | rows |
|---|---|
| dqs_rx_tb | duty error ≤ 5 ps and current ≤ 400 µA over 0.3, 0.6 and 0.9 V common mode; delay at each common mode reported (a missing one means the receiver does not switch there) |
| dll_line_tb | line delay 1250 ± 10 ps at the bisected vctrl, first and last segment 312.5 ± 5 ps (the segment load match of the slave budget) |
| dll_master_tb | lock asserted, lock time ≤ 1 µs, vctrl at lock 0.45 to 0.80 V, static phase error within ±3 ps, slave_error_ps ≤ 25 ps (locked row) |
| cp (benches/cp.sp, nominal devices) | mismatch_pct ≤ 2 % (locked row) |
| strobe_path_tb, code 64 | clk rises on a rising strobe edge, rising less falling path delay within ±20 ps, clk against clkb within ±5 ps; rising path delay reported |
| deskew_tb | fine range (code 127 less code 0) ≥ T/4 + 200 ps = 512.5 ps, largest step ≤ 8 ps, smallest step ≥ 0 (monotonic), coarse step 312.5 ± 10 ps over codes 0, 64 and 127 and both edges, split skew ≤ 5 ps and rise and fall through it within 10 ps (each the largest in size over the 24 codes, printed with its sign and code); code 0 reported |
| clk_fanout_tb | delay and duty error reported (no budget of its own) |

Since run 3, deskew_tb and clk_fanout_tb drive their block through the drawn slave segment (doc/notes/crossed-drawn-lines-benches.md), and deskew_tb prints no figure when an edge is missing (doc/notes/deskew-bench-missing-edge.md).
| slicer_tb | decision at 5 mV and 0.4 V common mode ≤ 300 ps, trim step ≤ 3 mV, trim range beyond −60 and +60 mV; decision at 0.6 V reported |
| vref_dac_tb | mean step ≤ 7 mV, switch tree ≤ 1.3 kΩ, current ≤ 100 µA, settling ≤ 50 ns at wcs passives (reported at bcs), code 0 ≤ 0.393 V, code 127 ≥ vdd − 43 mV |
| deser8_tb | 7 words compared, no bit or word error, setup and hold to rdclk ≥ 0 |
| ser8_tb | 64 bits compared, no error at dout or at the pad, DCD at dout ≤ 10 ps |
| tx_drv_tb | pull-up and pull-down 32 to 48 Ω, break-before-make gap ≥ 0 |
| pad_esd_tb | capacitance at vdd/2 reported (200 fF by design) |
| channel_tb | loss at 800 MHz 2.0 ± 0.2 dB |

The VREF ends follow the DAC's window rule. The eye's top lies within 50 mV of vdd on the unterminated line, so code 127 must reach vdd − 50 mV plus one 7 mV step. At the bottom we take the slicer's budgeted common mode, 0.4 V, less a step, because the slicer's floor at these corners is not measured.

## Run 1

`make crossed`, 2026-12-20, started 09:29 UTC and finished 10:52 UTC, schematic. Each bench ran on the blocks as they stood when it started (column started, UTC). deskew.sp changed at 10:26 and again at 10:41, after every deskew_tb run of run 1 had started, so those rows are stale and were run again in run 2. The vref_dac of 09:56 and the deser8 of 09:39 are the ones run here.

### ss_cold, run 1

| bench | figure | criterion | value | result | started (UTC) |
|---|---|---|---|---|---|
| dqs_rx_tb | dqs_rx_duty_error_ps | ≤ 5 ps | 111.5 | FAIL | 10:43 |
| dqs_rx_tb | dqs_rx_current_ua | ≤ 400 µA | 84.0 | pass | 10:43 |
| dqs_rx_tb | dqs_rx_delay_cm03_ps | reported | 432.9 | reported | 10:43 |
| dqs_rx_tb | dqs_rx_delay_cm06_ps | reported | 385.9 | reported | 10:43 |
| dqs_rx_tb | dqs_rx_delay_cm09_ps | reported | 391.4 | reported | 10:43 |
| dll_line_tb | master_line_delay_ps | 1240 to 1260 ps | 1250 | pass | 10:44 |
| dll_line_tb | master_segment0_ps | 307.5 to 317.5 ps | 312.3 | pass | 10:44 |
| dll_line_tb | master_segment3_ps | 307.5 to 317.5 ps | 312.4 | pass | 10:44 |
| dll_master_tb | dll_lock | ≥ 1 flag | 1.00 | pass | 09:29 |
| dll_master_tb | dll_lock_time_ns | ≤ 1000 ns | 223.5 | pass | 09:29 |
| dll_master_tb | dll_vctrl_lock_v | 0.45 to 0.8 V | 0.658 | pass | 09:29 |
| dll_master_tb | dll_static_phase_error_ps | -3 to 3 ps | 19.9 | FAIL | 09:29 |
| dll_master_tb | slave_error_ps | ≤ 25 ps | 9.90 | pass | 09:29 |
| cp | mismatch_pct | ≤ 2 % | 0.00105 | pass | 10:44 |
| strobe_path_tb | strobe_clk_rises_on_dqs_rise | 1 to 1 flag | 1.00 | pass | 10:45 |
| strobe_path_tb | strobe_path_rise_fall_ps | -20 to 20 ps | 5.49 | pass | 10:45 |
| strobe_path_tb | strobe_split_skew_ps | -5 to 5 ps | 6.93 | FAIL | 10:45 |
| strobe_path_tb | strobe_path_rise_ps | reported | 2378 | reported | 10:45 |
| deskew_tb | deskew_range_ps | ≥ 512.5 ps | 715.1 | pass | 10:24 |
| deskew_tb | deskew_lsb_max_ps | ≤ 8 ps | 6.85 | pass | 10:24 |
| deskew_tb | deskew_lsb_min_ps | ≥ 0 ps | 5.13 | pass | 10:24 |
| deskew_tb | deskew_split_skew_ps | ≤ 5 ps | 2.72 | pass | 10:24 |
| deskew_tb | deskew_duty_error_ps | ≤ 10 ps | 24.8 | FAIL | 10:24 |
| deskew_tb | deskew_min_ps | reported | 555.5 | reported | 10:24 |
| clk_fanout_tb | clk_fanout_delay_ps | reported | not measured | FAIL | 10:46 |
| clk_fanout_tb | clk_fanout_duty_error_ps | reported | not measured | FAIL | 10:46 |
| slicer_tb | slicer_decision_ps | ≤ 300 ps | not measured | FAIL | 10:14 |
| slicer_tb | slicer_trim_lsb_mv | ≤ 3 mV | not measured | FAIL | 10:14 |
| slicer_tb | slicer_trim_range_neg_mv | ≤ -60 mV | not measured | FAIL | 10:14 |
| slicer_tb | slicer_trim_range_pos_mv | ≥ 60 mV | not measured | FAIL | 10:14 |
| slicer_tb | slicer_decision_cm06_ps | reported | 450.2 | reported | 10:14 |
| vref_dac_tb | vref_lsb_mv | ≤ 7 mV | 6.21 | pass | 09:59 |
| vref_dac_tb | vref_rout_max_ohm | ≤ 1300 Ω | 3567 | FAIL | 09:59 |
| vref_dac_tb | vref_current_ua | ≤ 100 µA | 74.9 | pass | 09:59 |
| vref_dac_tb | vref_settle_ns | ≤ 50 ns | 98.8 | FAIL | 09:59 |
| vref_dac_tb | vref_code0_v | ≤ 0.393 V | 0.352 | pass | 09:59 |
| vref_dac_tb | vref_code127_v | ≥ 1.097 V | 1.14 | pass | 09:59 |
| deser8_tb | deser8_words | ≥ 7 words | 7.00 | pass | 10:46 |
| deser8_tb | deser8_bit_errors | ≤ 0 bits | 0 | pass | 10:46 |
| deser8_tb | deser8_word_errors | ≤ 0 words | 1.00 | FAIL | 10:46 |
| deser8_tb | deser8_setup_ps | ≥ 0 ps | 5683 | pass | 10:46 |
| deser8_tb | deser8_hold_ps | ≥ 0 ps | 4317 | pass | 10:46 |
| ser8_tb | ser8_bits | ≥ 64 bits | 64.0 | pass | 10:18 |
| ser8_tb | ser8_bit_errors | ≤ 0 bits | 0 | pass | 10:18 |
| ser8_tb | tx_pad_bit_errors | ≤ 0 bits | 0 | pass | 10:18 |
| ser8_tb | ser8_dcd_ps | ≤ 10 ps | 6.03 | pass | 10:18 |
| tx_drv_tb | tx_ron_pu_ohm | 32 to 48 Ω | 43.9 | pass | 10:49 |
| tx_drv_tb | tx_ron_pd_ohm | 32 to 48 Ω | 42.2 | pass | 10:49 |
| tx_drv_tb | tx_predrv_bbm_ps | ≥ 0 ps | 87.0 | pass | 10:49 |
| pad_esd_tb | pad_cap_ff | reported | 198.7 | reported | 10:50 |
| channel_tb | chan_loss_800mhz_db | 1.8 to 2.2 dB | 2.00 | pass | 10:51 |

### ff_hot, run 1

| bench | figure | criterion | value | result | started (UTC) |
|---|---|---|---|---|---|
| dqs_rx_tb | dqs_rx_duty_error_ps | ≤ 5 ps | 24.7 | FAIL | 10:43 |
| dqs_rx_tb | dqs_rx_current_ua | ≤ 400 µA | 387.9 | pass | 10:43 |
| dqs_rx_tb | dqs_rx_delay_cm03_ps | reported | 118.1 | reported | 10:43 |
| dqs_rx_tb | dqs_rx_delay_cm06_ps | reported | 104.7 | reported | 10:43 |
| dqs_rx_tb | dqs_rx_delay_cm09_ps | reported | 105.0 | reported | 10:43 |
| dll_line_tb | master_line_delay_ps | 1240 to 1260 ps | 1250 | pass | 10:44 |
| dll_line_tb | master_segment0_ps | 307.5 to 317.5 ps | 312.4 | pass | 10:44 |
| dll_line_tb | master_segment3_ps | 307.5 to 317.5 ps | 311.6 | pass | 10:44 |
| dll_master_tb | dll_lock | ≥ 1 flag | 1.00 | pass | 09:29 |
| dll_master_tb | dll_lock_time_ns | ≤ 1000 ns | 261.4 | pass | 09:29 |
| dll_master_tb | dll_vctrl_lock_v | 0.45 to 0.8 V | 0.446 | FAIL | 09:29 |
| dll_master_tb | dll_static_phase_error_ps | -3 to 3 ps | 11.8 | FAIL | 09:29 |
| dll_master_tb | slave_error_ps | ≤ 25 ps | 9.40 | pass | 09:29 |
| cp | mismatch_pct | ≤ 2 % | 0.0297 | pass | 10:44 |
| strobe_path_tb | strobe_clk_rises_on_dqs_rise | 1 to 1 flag | 1.00 | pass | 10:45 |
| strobe_path_tb | strobe_path_rise_fall_ps | -20 to 20 ps | -16.5 | pass | 10:45 |
| strobe_path_tb | strobe_split_skew_ps | -5 to 5 ps | 1.39 | pass | 10:45 |
| strobe_path_tb | strobe_path_rise_ps | reported | 1832 | reported | 10:45 |
| deskew_tb | deskew_range_ps | ≥ 512.5 ps | 536.4 | pass | 10:26 |
| deskew_tb | deskew_lsb_max_ps | ≤ 8 ps | 6.10 | pass | 10:26 |
| deskew_tb | deskew_lsb_min_ps | ≥ 0 ps | 3.74 | pass | 10:26 |
| deskew_tb | deskew_split_skew_ps | ≤ 5 ps | 3.16 | pass | 10:26 |
| deskew_tb | deskew_duty_error_ps | ≤ 10 ps | 25.2 | FAIL | 10:26 |
| deskew_tb | deskew_min_ps | reported | 1069 | reported | 10:26 |
| clk_fanout_tb | clk_fanout_delay_ps | reported | not measured | FAIL | 10:46 |
| clk_fanout_tb | clk_fanout_duty_error_ps | reported | not measured | FAIL | 10:46 |
| slicer_tb | slicer_decision_ps | ≤ 300 ps | 408.9 | FAIL | 10:15 |
| slicer_tb | slicer_trim_lsb_mv | ≤ 3 mV | 3.25 | FAIL | 10:15 |
| slicer_tb | slicer_trim_range_neg_mv | ≤ -60 mV | -92.1 | pass | 10:15 |
| slicer_tb | slicer_trim_range_pos_mv | ≥ 60 mV | 88.8 | pass | 10:15 |
| slicer_tb | slicer_decision_cm06_ps | reported | 254.9 | reported | 10:15 |
| vref_dac_tb | vref_lsb_mv | ≤ 7 mV | 6.20 | pass | 10:07 |
| vref_dac_tb | vref_rout_max_ohm | ≤ 1300 Ω | 546.0 | pass | 10:07 |
| vref_dac_tb | vref_current_ua | ≤ 100 µA | 89.9 | pass | 10:07 |
| vref_dac_tb | vref_settle_ns | reported | 81.2 | reported | 10:07 |
| vref_dac_tb | vref_code0_v | ≤ 0.393 V | 0.353 | pass | 10:07 |
| vref_dac_tb | vref_code127_v | ≥ 1.097 V | 1.14 | pass | 10:07 |
| deser8_tb | deser8_words | ≥ 7 words | 7.00 | pass | 10:47 |
| deser8_tb | deser8_bit_errors | ≤ 0 bits | 0 | pass | 10:47 |
| deser8_tb | deser8_word_errors | ≤ 0 words | 0 | pass | 10:47 |
| deser8_tb | deser8_setup_ps | ≥ 0 ps | 5322 | pass | 10:47 |
| deser8_tb | deser8_hold_ps | ≥ 0 ps | 4678 | pass | 10:47 |
| ser8_tb | ser8_bits | ≥ 64 bits | 64.0 | pass | 10:20 |
| ser8_tb | ser8_bit_errors | ≤ 0 bits | 0 | pass | 10:20 |
| ser8_tb | tx_pad_bit_errors | ≤ 0 bits | 0 | pass | 10:20 |
| ser8_tb | ser8_dcd_ps | ≤ 10 ps | 5.35 | pass | 10:20 |
| tx_drv_tb | tx_ron_pu_ohm | 32 to 48 Ω | 35.6 | pass | 10:49 |
| tx_drv_tb | tx_ron_pd_ohm | 32 to 48 Ω | 37.3 | pass | 10:49 |
| tx_drv_tb | tx_predrv_bbm_ps | ≥ 0 ps | 20.3 | pass | 10:49 |
| pad_esd_tb | pad_cap_ff | reported | 202.5 | reported | 10:50 |
| channel_tb | chan_loss_800mhz_db | 1.8 to 2.2 dB | 2.00 | pass | 10:51 |

### ss_rc_bcs, run 1

| bench | figure | criterion | value | result | started (UTC) |
|---|---|---|---|---|---|
| dqs_rx_tb | dqs_rx_duty_error_ps | ≤ 5 ps | 37.9 | FAIL | 10:43 |
| dqs_rx_tb | dqs_rx_current_ua | ≤ 400 µA | 150.6 | pass | 10:43 |
| dqs_rx_tb | dqs_rx_delay_cm03_ps | reported | 248.5 | reported | 10:43 |
| dqs_rx_tb | dqs_rx_delay_cm06_ps | reported | 213.6 | reported | 10:43 |
| dqs_rx_tb | dqs_rx_delay_cm09_ps | reported | 213.1 | reported | 10:43 |
| dll_line_tb | master_line_delay_ps | 1240 to 1260 ps | 1249 | pass | 10:44 |
| dll_line_tb | master_segment0_ps | 307.5 to 317.5 ps | 312.2 | pass | 10:44 |
| dll_line_tb | master_segment3_ps | 307.5 to 317.5 ps | 312.2 | pass | 10:44 |
| dll_master_tb | dll_lock | ≥ 1 flag | 1.00 | pass | 09:45 |
| dll_master_tb | dll_lock_time_ns | ≤ 1000 ns | 199.8 | pass | 09:45 |
| dll_master_tb | dll_vctrl_lock_v | 0.45 to 0.8 V | 0.617 | pass | 09:45 |
| dll_master_tb | dll_static_phase_error_ps | -3 to 3 ps | 7.25 | FAIL | 09:45 |
| dll_master_tb | slave_error_ps | ≤ 25 ps | 9.60 | pass | 09:45 |
| cp | mismatch_pct | ≤ 2 % | 0.0302 | pass | 10:44 |
| strobe_path_tb | strobe_clk_rises_on_dqs_rise | 1 to 1 flag | 1.00 | pass | 10:45 |
| strobe_path_tb | strobe_path_rise_fall_ps | -20 to 20 ps | -2.55 | pass | 10:45 |
| strobe_path_tb | strobe_split_skew_ps | -5 to 5 ps | 3.52 | pass | 10:45 |
| strobe_path_tb | strobe_path_rise_ps | reported | 2201 | reported | 10:45 |
| deskew_tb | deskew_range_ps | ≥ 512.5 ps | 555.0 | pass | 10:31 |
| deskew_tb | deskew_lsb_max_ps | ≤ 8 ps | 5.92 | pass | 10:31 |
| deskew_tb | deskew_lsb_min_ps | ≥ 0 ps | 3.87 | pass | 10:31 |
| deskew_tb | deskew_split_skew_ps | ≤ 5 ps | 12.8 | FAIL | 10:31 |
| deskew_tb | deskew_duty_error_ps | ≤ 10 ps | 18.3 | FAIL | 10:31 |
| deskew_tb | deskew_min_ps | reported | 1311 | reported | 10:31 |
| clk_fanout_tb | clk_fanout_delay_ps | reported | not measured | FAIL | 10:46 |
| clk_fanout_tb | clk_fanout_duty_error_ps | reported | not measured | FAIL | 10:46 |
| slicer_tb | slicer_decision_ps | ≤ 300 ps | not measured | FAIL | 10:16 |
| slicer_tb | slicer_trim_lsb_mv | ≤ 3 mV | 2.58 | pass | 10:16 |
| slicer_tb | slicer_trim_range_neg_mv | ≤ -60 mV | -71.0 | pass | 10:16 |
| slicer_tb | slicer_trim_range_pos_mv | ≥ 60 mV | 68.2 | pass | 10:16 |
| slicer_tb | slicer_decision_cm06_ps | reported | 403.7 | reported | 10:16 |
| vref_dac_tb | vref_lsb_mv | ≤ 7 mV | 6.20 | pass | 10:07 |
| vref_dac_tb | vref_rout_max_ohm | ≤ 1300 Ω | 1057 | pass | 10:07 |
| vref_dac_tb | vref_current_ua | ≤ 100 µA | 88.4 | pass | 10:07 |
| vref_dac_tb | vref_settle_ns | reported | 91.2 | reported | 10:07 |
| vref_dac_tb | vref_code0_v | ≤ 0.393 V | 0.352 | pass | 10:07 |
| vref_dac_tb | vref_code127_v | ≥ 1.097 V | 1.14 | pass | 10:07 |
| deser8_tb | deser8_words | ≥ 7 words | 7.00 | pass | 10:48 |
| deser8_tb | deser8_bit_errors | ≤ 0 bits | 0 | pass | 10:48 |
| deser8_tb | deser8_word_errors | ≤ 0 words | 0 | pass | 10:48 |
| deser8_tb | deser8_setup_ps | ≥ 0 ps | 5526 | pass | 10:48 |
| deser8_tb | deser8_hold_ps | ≥ 0 ps | 4474 | pass | 10:48 |
| ser8_tb | ser8_bits | ≥ 64 bits | 64.0 | pass | 10:21 |
| ser8_tb | ser8_bit_errors | ≤ 0 bits | 0 | pass | 10:21 |
| ser8_tb | tx_pad_bit_errors | ≤ 0 bits | 0 | pass | 10:21 |
| ser8_tb | ser8_dcd_ps | ≤ 10 ps | 2.75 | pass | 10:21 |
| tx_drv_tb | tx_ron_pu_ohm | 32 to 48 Ω | 40.7 | pass | 10:49 |
| tx_drv_tb | tx_ron_pd_ohm | 32 to 48 Ω | 40.4 | pass | 10:49 |
| tx_drv_tb | tx_predrv_bbm_ps | ≥ 0 ps | 66.6 | pass | 10:49 |
| pad_esd_tb | pad_cap_ff | reported | 202.5 | reported | 10:50 |
| channel_tb | chan_loss_800mhz_db | 1.8 to 2.2 dB | 2.00 | pass | 10:51 |

### ff_rc_wcs, run 1

| bench | figure | criterion | value | result | started (UTC) |
|---|---|---|---|---|---|
| dqs_rx_tb | dqs_rx_duty_error_ps | ≤ 5 ps | 15.7 | FAIL | 10:44 |
| dqs_rx_tb | dqs_rx_current_ua | ≤ 400 µA | 397.9 | pass | 10:44 |
| dqs_rx_tb | dqs_rx_delay_cm03_ps | reported | 108.1 | reported | 10:44 |
| dqs_rx_tb | dqs_rx_delay_cm06_ps | reported | 97.4 | reported | 10:44 |
| dqs_rx_tb | dqs_rx_delay_cm09_ps | reported | 97.6 | reported | 10:44 |
| dll_line_tb | master_line_delay_ps | 1240 to 1260 ps | 1251 | pass | 10:44 |
| dll_line_tb | master_segment0_ps | 307.5 to 317.5 ps | 312.8 | pass | 10:44 |
| dll_line_tb | master_segment3_ps | 307.5 to 317.5 ps | 311.9 | pass | 10:44 |
| dll_master_tb | dll_lock | ≥ 1 flag | 1.00 | pass | 09:47 |
| dll_master_tb | dll_lock_time_ns | ≤ 1000 ns | 269.8 | pass | 09:47 |
| dll_master_tb | dll_vctrl_lock_v | 0.45 to 0.8 V | 0.496 | pass | 09:47 |
| dll_master_tb | dll_static_phase_error_ps | -3 to 3 ps | 8.70 | FAIL | 09:47 |
| dll_master_tb | slave_error_ps | ≤ 25 ps | 9.50 | pass | 09:47 |
| cp | mismatch_pct | ≤ 2 % | 0.000617 | pass | 10:44 |
| strobe_path_tb | strobe_clk_rises_on_dqs_rise | 1 to 1 flag | 1.00 | pass | 10:46 |
| strobe_path_tb | strobe_path_rise_fall_ps | -20 to 20 ps | -6.04 | pass | 10:46 |
| strobe_path_tb | strobe_split_skew_ps | -5 to 5 ps | 2.34 | pass | 10:46 |
| strobe_path_tb | strobe_path_rise_ps | reported | 1775 | reported | 10:46 |
| deskew_tb | deskew_range_ps | ≥ 512.5 ps | 632.3 | pass | 10:38 |
| deskew_tb | deskew_lsb_max_ps | ≤ 8 ps | 7.10 | pass | 10:38 |
| deskew_tb | deskew_lsb_min_ps | ≥ 0 ps | 4.09 | pass | 10:38 |
| deskew_tb | deskew_split_skew_ps | ≤ 5 ps | 5.32 | FAIL | 10:38 |
| deskew_tb | deskew_duty_error_ps | ≤ 10 ps | 12.1 | FAIL | 10:38 |
| deskew_tb | deskew_min_ps | reported | 969.9 | reported | 10:38 |
| clk_fanout_tb | clk_fanout_delay_ps | reported | not measured | FAIL | 10:46 |
| clk_fanout_tb | clk_fanout_duty_error_ps | reported | not measured | FAIL | 10:46 |
| slicer_tb | slicer_decision_ps | ≤ 300 ps | not measured | FAIL | 10:17 |
| slicer_tb | slicer_trim_lsb_mv | ≤ 3 mV | 2.96 | pass | 10:17 |
| slicer_tb | slicer_trim_range_neg_mv | ≤ -60 mV | -74.8 | pass | 10:17 |
| slicer_tb | slicer_trim_range_pos_mv | ≥ 60 mV | 72.4 | pass | 10:17 |
| slicer_tb | slicer_decision_cm06_ps | reported | 244.0 | reported | 10:17 |
| vref_dac_tb | vref_lsb_mv | ≤ 7 mV | 6.86 | pass | 10:12 |
| vref_dac_tb | vref_rout_max_ohm | ≤ 1300 Ω | 443.0 | pass | 10:12 |
| vref_dac_tb | vref_current_ua | ≤ 100 µA | 82.8 | pass | 10:12 |
| vref_dac_tb | vref_settle_ns | ≤ 50 ns | 91.2 | FAIL | 10:12 |
| vref_dac_tb | vref_code0_v | ≤ 0.393 V | 0.389 | pass | 10:12 |
| vref_dac_tb | vref_code127_v | ≥ 1.217 V | 1.26 | pass | 10:12 |
| deser8_tb | deser8_words | ≥ 7 words | 7.00 | pass | 10:48 |
| deser8_tb | deser8_bit_errors | ≤ 0 bits | 0 | pass | 10:48 |
| deser8_tb | deser8_word_errors | ≤ 0 words | 0 | pass | 10:48 |
| deser8_tb | deser8_setup_ps | ≥ 0 ps | 5277 | pass | 10:48 |
| deser8_tb | deser8_hold_ps | ≥ 0 ps | 4723 | pass | 10:48 |
| ser8_tb | ser8_bits | ≥ 64 bits | 64.0 | pass | 10:24 |
| ser8_tb | ser8_bit_errors | ≤ 0 bits | 0 | pass | 10:24 |
| ser8_tb | tx_pad_bit_errors | ≤ 0 bits | 0 | pass | 10:24 |
| ser8_tb | ser8_dcd_ps | ≤ 10 ps | 1.63 | pass | 10:24 |
| tx_drv_tb | tx_ron_pu_ohm | 32 to 48 Ω | 39.2 | pass | 10:50 |
| tx_drv_tb | tx_ron_pd_ohm | 32 to 48 Ω | 39.4 | pass | 10:50 |
| tx_drv_tb | tx_predrv_bbm_ps | ≥ 0 ps | 24.7 | pass | 10:50 |
| pad_esd_tb | pad_cap_ff | reported | 198.1 | reported | 10:51 |
| channel_tb | chan_loss_800mhz_db | 1.8 to 2.2 dB | 2.00 | pass | 10:51 |

CPU seconds of each bench in run 1, with signoff's own start-up of about 1.5 s. The vctrl bisection took 62, 51, 74 and 68 CPU s at ss_cold, ff_hot, ss_rc_bcs and ff_rc_wcs.

| bench | ss_cold | ff_hot | ss_rc_bcs | ff_rc_wcs |
|---|---|---|---|---|
| dqs_rx_tb | 15.3 | 15.1 | 13.1 | 17.9 |
| dll_line_tb | 6.8 | 7.0 | 7.4 | 7.5 |
| dll_master_tb | 652.2 | 749.4 | 688.4 | 985.7 |
| cp | 2.6 | 2.3 | 2.1 | 2.6 |
| strobe_path_tb | 24.6 | 27.0 | 27.7 | 29.7 |
| deskew_tb | 262.0 | 628.7 | 639.0 | 680.2 |
| clk_fanout_tb | 1.6 | 1.7 | 1.9 | 1.8 |
| slicer_tb | 42.0 | 39.2 | 34.7 | 40.4 |
| vref_dac_tb | 393.6 | 257.4 | 337.4 | 364.7 |
| deser8_tb | 31.6 | 30.9 | 29.5 | 30.4 |
| ser8_tb | 141.6 | 129.8 | 122.9 | 107.3 |
| tx_drv_tb | 27.0 | 28.5 | 28.2 | 30.0 |
| pad_esd_tb | 1.8 | 1.6 | 1.7 | 1.6 |
| channel_tb | 3.7 | 4.5 | 4.3 | 4.3 |

## Run 2

`scripts/crossed.py --changed`, 2026-12-20, schematic, for the benches whose deck or cells changed after their run 1 start: deskew_tb (deskew of 10:41, started 10:53 and 11:05), deser8_tb (deser8 of 11:12, started 11:18 to 11:20), dll_master_tb and clk_fanout_tb. The final figures for these benches are the ones below. dll_master.sp, dll_pfd.sp, dll_lockdet.sp and dll_master_tb.sp changed at 11:21. The new bench runs 1 µs instead of 600 ns, so it was started at 11:22 for the two corners that missed most in run 1 (ss_cold and ff_hot) only. At ss_rc_bcs and ff_rc_wcs the dll_master_tb figures of run 1 are on the DLL before 11:21. clk_fanout_tb was fixed at 11:25 and ran from 11:40 to 11:50.

### ss_cold, run 2

| bench | figure | criterion | value | result | started (UTC) |
|---|---|---|---|---|---|
| dll_master_tb | dll_lock | ≥ 1 flag | 1.00 | pass | 11:22 |
| dll_master_tb | dll_lock_time_ns | ≤ 1000 ns | 442.9 | pass | 11:22 |
| dll_master_tb | dll_vctrl_lock_v | 0.45 to 0.8 V | 0.661 | pass | 11:22 |
| dll_master_tb | dll_static_phase_error_ps | -3 to 3 ps | 9.80 | FAIL | 11:22 |
| dll_master_tb | slave_error_ps | ≤ 25 ps | 4.50 | pass | 11:22 |
| deskew_tb | deskew_range_ps | ≥ 512.5 ps | 640.5 | pass | 10:53 |
| deskew_tb | deskew_lsb_max_ps | ≤ 8 ps | 6.51 | pass | 10:53 |
| deskew_tb | deskew_lsb_min_ps | ≥ 0 ps | 4.52 | pass | 10:53 |
| deskew_tb | deskew_split_skew_ps | ≤ 5 ps | 15.4 | FAIL | 10:53 |
| deskew_tb | deskew_duty_error_ps | ≤ 10 ps | 11.1 | FAIL | 10:53 |
| deskew_tb | deskew_coarse_step_min_ps | ≥ 302.5 ps | 302.5 | pass | 10:53 |
| deskew_tb | deskew_coarse_step_max_ps | ≤ 322.5 ps | 326.4 | FAIL | 10:53 |
| deskew_tb | deskew_min_ps | reported | 1185 | reported | 10:53 |
| clk_fanout_tb | clk_fanout_delay_ps | reported | 200.9 | reported | 11:40 |
| clk_fanout_tb | clk_fanout_duty_error_ps | reported | -4.03 | reported | 11:40 |
| deser8_tb | deser8_words | ≥ 7 words | 7.00 | pass | 11:18 |
| deser8_tb | deser8_bit_errors | ≤ 0 bits | 0 | pass | 11:18 |
| deser8_tb | deser8_word_errors | ≤ 0 words | 0 | pass | 11:18 |
| deser8_tb | deser8_setup_ps | ≥ 0 ps | 5238 | pass | 11:18 |
| deser8_tb | deser8_hold_ps | ≥ 0 ps | 4762 | pass | 11:18 |

### ff_hot, run 2

| bench | figure | criterion | value | result | started (UTC) |
|---|---|---|---|---|---|
| dll_master_tb | dll_lock | ≥ 1 flag | 1.00 | pass | 11:22 |
| dll_master_tb | dll_lock_time_ns | ≤ 1000 ns | 455.7 | pass | 11:22 |
| dll_master_tb | dll_vctrl_lock_v | 0.45 to 0.8 V | 0.446 | FAIL | 11:22 |
| dll_master_tb | dll_static_phase_error_ps | -3 to 3 ps | 4.15 | FAIL | 11:22 |
| dll_master_tb | slave_error_ps | ≤ 25 ps | 4.60 | pass | 11:22 |
| deskew_tb | deskew_range_ps | ≥ 512.5 ps | 537.7 | pass | 10:53 |
| deskew_tb | deskew_lsb_max_ps | ≤ 8 ps | 5.87 | pass | 10:53 |
| deskew_tb | deskew_lsb_min_ps | ≥ 0 ps | 3.84 | pass | 10:53 |
| deskew_tb | deskew_split_skew_ps | ≤ 5 ps | 3.33 | pass | 10:53 |
| deskew_tb | deskew_duty_error_ps | ≤ 10 ps | 19.5 | FAIL | 10:53 |
| deskew_tb | deskew_coarse_step_min_ps | ≥ 302.5 ps | 293.3 | FAIL | 10:53 |
| deskew_tb | deskew_coarse_step_max_ps | ≤ 322.5 ps | 329.2 | FAIL | 10:53 |
| deskew_tb | deskew_min_ps | reported | 1022 | reported | 10:53 |
| clk_fanout_tb | clk_fanout_delay_ps | reported | 136.7 | reported | 11:40 |
| clk_fanout_tb | clk_fanout_duty_error_ps | reported | -4.28 | reported | 11:40 |
| deser8_tb | deser8_words | ≥ 7 words | 7.00 | pass | 11:18 |
| deser8_tb | deser8_bit_errors | ≤ 0 bits | 0 | pass | 11:18 |
| deser8_tb | deser8_word_errors | ≤ 0 words | 0 | pass | 11:18 |
| deser8_tb | deser8_setup_ps | ≥ 0 ps | 5158 | pass | 11:18 |
| deser8_tb | deser8_hold_ps | ≥ 0 ps | 4842 | pass | 11:18 |

### ss_rc_bcs, run 2

| bench | figure | criterion | value | result | started (UTC) |
|---|---|---|---|---|---|
| deskew_tb | deskew_range_ps | ≥ 512.5 ps | 559.9 | pass | 11:05 |
| deskew_tb | deskew_lsb_max_ps | ≤ 8 ps | 5.85 | pass | 11:05 |
| deskew_tb | deskew_lsb_min_ps | ≥ 0 ps | 3.89 | pass | 11:05 |
| deskew_tb | deskew_split_skew_ps | ≤ 5 ps | 13.5 | FAIL | 11:05 |
| deskew_tb | deskew_duty_error_ps | ≤ 10 ps | 3.00 | pass | 11:05 |
| deskew_tb | deskew_coarse_step_min_ps | ≥ 302.5 ps | 307.9 | pass | 11:05 |
| deskew_tb | deskew_coarse_step_max_ps | ≤ 322.5 ps | 318.9 | pass | 11:05 |
| deskew_tb | deskew_min_ps | reported | 1222 | reported | 11:05 |
| clk_fanout_tb | clk_fanout_delay_ps | reported | 206.1 | reported | 11:44 |
| clk_fanout_tb | clk_fanout_duty_error_ps | reported | -4.21 | reported | 11:44 |
| deser8_tb | deser8_words | ≥ 7 words | 7.00 | pass | 11:19 |
| deser8_tb | deser8_bit_errors | ≤ 0 bits | 0 | pass | 11:19 |
| deser8_tb | deser8_word_errors | ≤ 0 words | 0 | pass | 11:19 |
| deser8_tb | deser8_setup_ps | ≥ 0 ps | 5246 | pass | 11:19 |
| deser8_tb | deser8_hold_ps | ≥ 0 ps | 4754 | pass | 11:19 |

### ff_rc_wcs, run 2

| bench | figure | criterion | value | result | started (UTC) |
|---|---|---|---|---|---|
| deskew_tb | deskew_range_ps | ≥ 512.5 ps | 630.8 | pass | 11:05 |
| deskew_tb | deskew_lsb_max_ps | ≤ 8 ps | 6.75 | pass | 11:05 |
| deskew_tb | deskew_lsb_min_ps | ≥ 0 ps | 4.39 | pass | 11:05 |
| deskew_tb | deskew_split_skew_ps | ≤ 5 ps | 5.45 | FAIL | 11:05 |
| deskew_tb | deskew_duty_error_ps | ≤ 10 ps | 11.4 | FAIL | 11:05 |
| deskew_tb | deskew_coarse_step_min_ps | ≥ 302.5 ps | 300.9 | FAIL | 11:05 |
| deskew_tb | deskew_coarse_step_max_ps | ≤ 322.5 ps | 324.3 | FAIL | 11:05 |
| deskew_tb | deskew_min_ps | reported | 939.6 | reported | 11:05 |
| clk_fanout_tb | clk_fanout_delay_ps | reported | 110.5 | reported | 11:46 |
| clk_fanout_tb | clk_fanout_duty_error_ps | reported | -3.86 | reported | 11:46 |
| deser8_tb | deser8_words | ≥ 7 words | 7.00 | pass | 11:20 |
| deser8_tb | deser8_bit_errors | ≤ 0 bits | 0 | pass | 11:20 |
| deser8_tb | deser8_word_errors | ≤ 0 words | 0 | pass | 11:20 |
| deser8_tb | deser8_setup_ps | ≥ 0 ps | 5130 | pass | 11:20 |
| deser8_tb | deser8_hold_ps | ≥ 0 ps | 4870 | pass | 11:20 |

CPU seconds of each bench in run 2. The bisection of run 2 took 73, 70, 60 and 60 CPU s and gave the same vctrl as run 1 to 0.1 mV. clk_fanout_tb reused it.

| bench | ss_cold | ff_hot | ss_rc_bcs | ff_rc_wcs |
|---|---|---|---|---|
| dll_master_tb | 877.9 | 937.4 | not run | not run |
| deskew_tb | 602.1 | 587.8 | 624.2 | 638.2 |
| clk_fanout_tb | 385.0 | 269.9 | 268.2 | 247.8 |
| deser8_tb | 92.0 | 41.1 | 48.6 | 48.6 |

## Run 3

`scripts/crossed.py --label "run 3"`, 2026-12-20, from 21:29 UTC, the first run with the drawn lines. The lines are simulated from their extracted layouts (`make layout` of 21:29, capacitance only) and every other block from its schematic. Three invocations of the script shared the two slots, each with one run at a time: dll_master_tb, vref_dac_tb and slicer_tb from 21:29, the biased benches with a new vctrl bisection at every corner from 21:51, and from 23:03 the benches that contain neither line nor bias. deskew_tb and clk_fanout_tb now drive their block through the drawn slave segment (doc/notes/crossed-drawn-lines-benches.md). vref_dac_tb ran as it stood in the working tree at 21:52, which prints no settling figure while vref is still moving at the end of a step's window. The figures below replace those of runs 1 and 2 for every bench that ran.

The locked vctrl by open-loop bisection, against run 2 and against dll_master_tb's closed loop:

| corner | run 2, schematic lines | run 3, extracted lines | closed loop, run 3 |
|---|---|---|---|
| ss_cold | 0.6618 V | 0.6097 V | 0.6084 V |
| ff_hot | 0.4454 V | 0.4024 V | 0.4010 V |
| ss_rc_bcs | 0.6178 V | 0.5571 V | 0.5569 V |
| ff_rc_wcs | 0.4948 V | 0.4577 V | 0.4556 V |

### ss_cold, run 3

| bench | figure | criterion | value | result | started (UTC) |
|---|---|---|---|---|---|
| dqs_rx_tb | dqs_rx_duty_error_ps | ≤ 5 ps | 111.5 | FAIL | 22:58 |
| dqs_rx_tb | dqs_rx_current_ua | ≤ 400 µA | 84.0 | pass | 22:58 |
| dqs_rx_tb | dqs_rx_delay_cm03_ps | reported | 432.6 | reported | 22:58 |
| dqs_rx_tb | dqs_rx_delay_cm06_ps | reported | 385.6 | reported | 22:58 |
| dqs_rx_tb | dqs_rx_delay_cm09_ps | reported | 391.2 | reported | 22:58 |
| dll_line_tb | master_line_delay_ps | 1240 to 1260 ps | 1249 | pass | 22:59 |
| dll_line_tb | master_segment0_ps | 307.5 to 317.5 ps | 314.7 | pass | 22:59 |
| dll_line_tb | master_segment3_ps | 307.5 to 317.5 ps | 311.1 | pass | 22:59 |
| dll_master_tb | dll_lock | ≥ 1 flag | 1.00 | pass | 21:29 |
| dll_master_tb | dll_lock_time_ns | ≤ 1000 ns | 397.4 | pass | 21:29 |
| dll_master_tb | dll_vctrl_lock_v | 0.45 to 0.8 V | 0.608 | pass | 21:29 |
| dll_master_tb | dll_static_phase_error_ps | −3 to 3 ps | 14.2 | FAIL | 21:29 |
| dll_master_tb | slave_error_ps | ≤ 25 ps | 8.80 | pass | 21:29 |
| cp | mismatch_pct | ≤ 2 % | 0.00105 | pass | 23:13 |
| strobe_path_tb | strobe_clk_rises_on_dqs_rise | 1 to 1 flag | 1.00 | pass | 23:00 |
| strobe_path_tb | strobe_path_rise_fall_ps | −20 to 20 ps | −6.76 | pass | 23:00 |
| strobe_path_tb | strobe_split_skew_ps | −5 to 5 ps | 6.40 | FAIL | 23:00 |
| strobe_path_tb | strobe_path_rise_ps | reported | 2633 | reported | 23:00 |
| deskew_tb | deskew_range_ps | ≥ 512.5 ps | 796.8 | pass | 21:51 |
| deskew_tb | deskew_lsb_max_ps | ≤ 8 ps | 7.67 | pass | 21:51 |
| deskew_tb | deskew_lsb_min_ps | ≥ 0 ps | 5.70 | pass | 21:51 |
| deskew_tb | deskew_split_skew_ps | ≤ 5 ps | 14.9 | FAIL | 21:51 |
| deskew_tb | deskew_duty_error_ps | ≤ 10 ps | 12.2 | FAIL | 21:51 |
| deskew_tb | deskew_coarse_step_min_ps | ≥ 302.5 ps | 304.5 | pass | 21:51 |
| deskew_tb | deskew_coarse_step_max_ps | ≤ 322.5 ps | 328.0 | FAIL | 21:51 |
| deskew_tb | deskew_min_ps | reported | 1374 | reported | 21:51 |
| clk_fanout_tb | clk_fanout_delay_ps | reported | 219.0 | reported | 23:02 |
| clk_fanout_tb | clk_fanout_duty_error_ps | reported | −1.46 | reported | 23:02 |
| slicer_tb | slicer_decision_ps | ≤ 300 ps | not measured | FAIL | 23:00 |
| slicer_tb | slicer_trim_lsb_mv | ≤ 3 mV | not measured | FAIL | 23:00 |
| slicer_tb | slicer_trim_range_neg_mv | ≤ −60 mV | not measured | FAIL | 23:00 |
| slicer_tb | slicer_trim_range_pos_mv | ≥ 60 mV | not measured | FAIL | 23:00 |
| slicer_tb | slicer_decision_cm06_ps | reported | 450.2 | reported | 23:00 |
| vref_dac_tb | vref_lsb_mv | ≤ 7 mV | 6.21 | pass | 22:35 |
| vref_dac_tb | vref_rout_max_ohm | ≤ 1300 Ω | 3567 | FAIL | 22:35 |
| vref_dac_tb | vref_current_ua | ≤ 100 µA | 74.9 | pass | 22:35 |
| vref_dac_tb | vref_settle_ns | ≤ 50 ns | not measured | FAIL | 22:35 |
| vref_dac_tb | vref_code0_v | ≤ 0.393 V | 0.352 | pass | 22:35 |
| vref_dac_tb | vref_code127_v | ≥ 1.097 V | 1.14 | pass | 22:35 |
| deser8_tb | deser8_words | ≥ 7 words | 7.00 | pass | 23:13 |
| deser8_tb | deser8_bit_errors | ≤ 0 bits | 0 | pass | 23:13 |
| deser8_tb | deser8_word_errors | ≤ 0 words | 0 | pass | 23:13 |
| deser8_tb | deser8_setup_ps | ≥ 0 ps | 5238 | pass | 23:13 |
| deser8_tb | deser8_hold_ps | ≥ 0 ps | 4762 | pass | 23:13 |
| ser8_tb | ser8_bits | ≥ 64 bits | 64.0 | pass | 23:03 |
| ser8_tb | ser8_bit_errors | ≤ 0 bits | 0 | pass | 23:03 |
| ser8_tb | tx_pad_bit_errors | ≤ 0 bits | 0 | pass | 23:03 |
| ser8_tb | ser8_dcd_ps | ≤ 10 ps | 6.03 | pass | 23:03 |
| tx_drv_tb | tx_ron_pu_ohm | 32 to 48 Ω | 43.9 | pass | 23:17 |
| tx_drv_tb | tx_ron_pd_ohm | 32 to 48 Ω | 42.2 | pass | 23:17 |
| tx_drv_tb | tx_predrv_bbm_ps | ≥ 0 ps | 87.0 | pass | 23:17 |
| pad_esd_tb | pad_cap_ff | reported | 198.7 | reported | 23:19 |
| channel_tb | chan_loss_800mhz_db | 1.8 to 2.2 dB | 2.00 | pass | 23:19 |

### ff_hot, run 3

| bench | figure | criterion | value | result | started (UTC) |
|---|---|---|---|---|---|
| dqs_rx_tb | dqs_rx_duty_error_ps | ≤ 5 ps | 24.6 | FAIL | 22:58 |
| dqs_rx_tb | dqs_rx_current_ua | ≤ 400 µA | 387.9 | pass | 22:58 |
| dqs_rx_tb | dqs_rx_delay_cm03_ps | reported | 118.0 | reported | 22:58 |
| dqs_rx_tb | dqs_rx_delay_cm06_ps | reported | 104.6 | reported | 22:58 |
| dqs_rx_tb | dqs_rx_delay_cm09_ps | reported | 104.9 | reported | 22:58 |
| dll_line_tb | master_line_delay_ps | 1240 to 1260 ps | 1248 | pass | 22:59 |
| dll_line_tb | master_segment0_ps | 307.5 to 317.5 ps | 313.2 | pass | 22:59 |
| dll_line_tb | master_segment3_ps | 307.5 to 317.5 ps | 310.8 | pass | 22:59 |
| dll_master_tb | dll_lock | ≥ 1 flag | 1.00 | pass | 21:44 |
| dll_master_tb | dll_lock_time_ns | ≤ 1000 ns | 434.1 | pass | 21:44 |
| dll_master_tb | dll_vctrl_lock_v | 0.45 to 0.8 V | 0.401 | FAIL | 21:44 |
| dll_master_tb | dll_static_phase_error_ps | −3 to 3 ps | 14.4 | FAIL | 21:44 |
| dll_master_tb | slave_error_ps | ≤ 25 ps | 10.6 | pass | 21:44 |
| cp | mismatch_pct | ≤ 2 % | 0.0297 | pass | 23:13 |
| strobe_path_tb | strobe_clk_rises_on_dqs_rise | 1 to 1 flag | 1.00 | pass | 23:00 |
| strobe_path_tb | strobe_path_rise_fall_ps | −20 to 20 ps | −18.6 | pass | 23:00 |
| strobe_path_tb | strobe_split_skew_ps | −5 to 5 ps | 1.96 | pass | 23:00 |
| strobe_path_tb | strobe_path_rise_ps | reported | 2092 | reported | 23:00 |
| deskew_tb | deskew_range_ps | ≥ 512.5 ps | 671.4 | pass | 22:09 |
| deskew_tb | deskew_lsb_max_ps | ≤ 8 ps | 7.28 | pass | 22:09 |
| deskew_tb | deskew_lsb_min_ps | ≥ 0 ps | 4.66 | pass | 22:09 |
| deskew_tb | deskew_split_skew_ps | ≤ 5 ps | 3.19 | pass | 22:09 |
| deskew_tb | deskew_duty_error_ps | ≤ 10 ps | 8.75 | pass | 22:09 |
| deskew_tb | deskew_coarse_step_min_ps | ≥ 302.5 ps | 282.9 | FAIL | 22:09 |
| deskew_tb | deskew_coarse_step_max_ps | ≤ 322.5 ps | 323.3 | FAIL | 22:09 |
| deskew_tb | deskew_min_ps | reported | 1211 | reported | 22:09 |
| clk_fanout_tb | clk_fanout_delay_ps | reported | 157.8 | reported | 23:09 |
| clk_fanout_tb | clk_fanout_duty_error_ps | reported | 7.52 | reported | 23:09 |
| slicer_tb | slicer_decision_ps | ≤ 300 ps | 408.9 | FAIL | 23:01 |
| slicer_tb | slicer_trim_lsb_mv | ≤ 3 mV | 3.25 | FAIL | 23:01 |
| slicer_tb | slicer_trim_range_neg_mv | ≤ −60 mV | −92.1 | pass | 23:01 |
| slicer_tb | slicer_trim_range_pos_mv | ≥ 60 mV | 88.8 | pass | 23:01 |
| slicer_tb | slicer_decision_cm06_ps | reported | 254.9 | reported | 23:01 |
| vref_dac_tb | vref_lsb_mv | ≤ 7 mV | 6.20 | pass | 22:42 |
| vref_dac_tb | vref_rout_max_ohm | ≤ 1300 Ω | 546.0 | pass | 22:42 |
| vref_dac_tb | vref_current_ua | ≤ 100 µA | 89.9 | pass | 22:42 |
| vref_dac_tb | vref_settle_ns | reported | not measured | FAIL | 22:42 |
| vref_dac_tb | vref_code0_v | ≤ 0.393 V | 0.353 | pass | 22:42 |
| vref_dac_tb | vref_code127_v | ≥ 1.097 V | 1.14 | pass | 22:42 |
| deser8_tb | deser8_words | ≥ 7 words | 7.00 | pass | 23:15 |
| deser8_tb | deser8_bit_errors | ≤ 0 bits | 0 | pass | 23:15 |
| deser8_tb | deser8_word_errors | ≤ 0 words | 0 | pass | 23:15 |
| deser8_tb | deser8_setup_ps | ≥ 0 ps | 5158 | pass | 23:15 |
| deser8_tb | deser8_hold_ps | ≥ 0 ps | 4842 | pass | 23:15 |
| ser8_tb | ser8_bits | ≥ 64 bits | 64.0 | pass | 23:06 |
| ser8_tb | ser8_bit_errors | ≤ 0 bits | 0 | pass | 23:06 |
| ser8_tb | tx_pad_bit_errors | ≤ 0 bits | 0 | pass | 23:06 |
| ser8_tb | ser8_dcd_ps | ≤ 10 ps | 5.35 | pass | 23:06 |
| tx_drv_tb | tx_ron_pu_ohm | 32 to 48 Ω | 35.6 | pass | 23:18 |
| tx_drv_tb | tx_ron_pd_ohm | 32 to 48 Ω | 37.3 | pass | 23:18 |
| tx_drv_tb | tx_predrv_bbm_ps | ≥ 0 ps | 20.3 | pass | 23:18 |
| pad_esd_tb | pad_cap_ff | reported | 202.5 | reported | 23:19 |
| channel_tb | chan_loss_800mhz_db | 1.8 to 2.2 dB | 2.00 | pass | 23:19 |

### ss_rc_bcs, run 3

| bench | figure | criterion | value | result | started (UTC) |
|---|---|---|---|---|---|
| dqs_rx_tb | dqs_rx_duty_error_ps | ≤ 5 ps | 37.8 | FAIL | 22:58 |
| dqs_rx_tb | dqs_rx_current_ua | ≤ 400 µA | 150.6 | pass | 22:58 |
| dqs_rx_tb | dqs_rx_delay_cm03_ps | reported | 248.4 | reported | 22:58 |
| dqs_rx_tb | dqs_rx_delay_cm06_ps | reported | 213.5 | reported | 22:58 |
| dqs_rx_tb | dqs_rx_delay_cm09_ps | reported | 213.0 | reported | 22:58 |
| dll_line_tb | master_line_delay_ps | 1240 to 1260 ps | 1251 | pass | 22:59 |
| dll_line_tb | master_segment0_ps | 307.5 to 317.5 ps | 314.9 | pass | 22:59 |
| dll_line_tb | master_segment3_ps | 307.5 to 317.5 ps | 311.7 | pass | 22:59 |
| dll_master_tb | dll_lock | ≥ 1 flag | 1.00 | pass | 22:02 |
| dll_master_tb | dll_lock_time_ns | ≤ 1000 ns | 398.7 | pass | 22:02 |
| dll_master_tb | dll_vctrl_lock_v | 0.45 to 0.8 V | 0.557 | pass | 22:02 |
| dll_master_tb | dll_static_phase_error_ps | −3 to 3 ps | 8.45 | FAIL | 22:02 |
| dll_master_tb | slave_error_ps | ≤ 25 ps | 8.20 | pass | 22:02 |
| cp | mismatch_pct | ≤ 2 % | 0.0302 | pass | 23:13 |
| strobe_path_tb | strobe_clk_rises_on_dqs_rise | 1 to 1 flag | 1.00 | pass | 23:01 |
| strobe_path_tb | strobe_path_rise_fall_ps | −20 to 20 ps | −12.4 | pass | 23:01 |
| strobe_path_tb | strobe_split_skew_ps | −5 to 5 ps | 3.64 | pass | 23:01 |
| strobe_path_tb | strobe_path_rise_ps | reported | 2421 | reported | 23:01 |
| deskew_tb | deskew_range_ps | ≥ 512.5 ps | 676.2 | pass | 22:25 |
| deskew_tb | deskew_lsb_max_ps | ≤ 8 ps | 6.96 | pass | 22:25 |
| deskew_tb | deskew_lsb_min_ps | ≥ 0 ps | 4.85 | pass | 22:25 |
| deskew_tb | deskew_split_skew_ps | ≤ 5 ps | 12.6 | FAIL | 22:25 |
| deskew_tb | deskew_duty_error_ps | ≤ 10 ps | 11.3 | FAIL | 22:25 |
| deskew_tb | deskew_coarse_step_min_ps | ≥ 302.5 ps | 309.5 | pass | 22:25 |
| deskew_tb | deskew_coarse_step_max_ps | ≤ 322.5 ps | 321.3 | pass | 22:25 |
| deskew_tb | deskew_min_ps | reported | 1396 | reported | 22:25 |
| clk_fanout_tb | clk_fanout_delay_ps | reported | 224.4 | reported | 23:14 |
| clk_fanout_tb | clk_fanout_duty_error_ps | reported | −0.173 | reported | 23:14 |
| slicer_tb | slicer_decision_ps | ≤ 300 ps | not measured | FAIL | 23:02 |
| slicer_tb | slicer_trim_lsb_mv | ≤ 3 mV | 2.58 | pass | 23:02 |
| slicer_tb | slicer_trim_range_neg_mv | ≤ −60 mV | −71.0 | pass | 23:02 |
| slicer_tb | slicer_trim_range_pos_mv | ≥ 60 mV | 68.2 | pass | 23:02 |
| slicer_tb | slicer_decision_cm06_ps | reported | 403.7 | reported | 23:02 |
| vref_dac_tb | vref_lsb_mv | ≤ 7 mV | 6.20 | pass | 22:47 |
| vref_dac_tb | vref_rout_max_ohm | ≤ 1300 Ω | 1057 | pass | 22:47 |
| vref_dac_tb | vref_current_ua | ≤ 100 µA | 88.4 | pass | 22:47 |
| vref_dac_tb | vref_settle_ns | reported | not measured | FAIL | 22:47 |
| vref_dac_tb | vref_code0_v | ≤ 0.393 V | 0.352 | pass | 22:47 |
| vref_dac_tb | vref_code127_v | ≥ 1.097 V | 1.14 | pass | 22:47 |
| deser8_tb | deser8_words | ≥ 7 words | 7.00 | pass | 23:16 |
| deser8_tb | deser8_bit_errors | ≤ 0 bits | 0 | pass | 23:16 |
| deser8_tb | deser8_word_errors | ≤ 0 words | 0 | pass | 23:16 |
| deser8_tb | deser8_setup_ps | ≥ 0 ps | 5246 | pass | 23:16 |
| deser8_tb | deser8_hold_ps | ≥ 0 ps | 4754 | pass | 23:16 |
| ser8_tb | ser8_bits | ≥ 64 bits | 64.0 | pass | 23:08 |
| ser8_tb | ser8_bit_errors | ≤ 0 bits | 0 | pass | 23:08 |
| ser8_tb | tx_pad_bit_errors | ≤ 0 bits | 0 | pass | 23:08 |
| ser8_tb | ser8_dcd_ps | ≤ 10 ps | 2.75 | pass | 23:08 |
| tx_drv_tb | tx_ron_pu_ohm | 32 to 48 Ω | 40.7 | pass | 23:18 |
| tx_drv_tb | tx_ron_pd_ohm | 32 to 48 Ω | 40.4 | pass | 23:18 |
| tx_drv_tb | tx_predrv_bbm_ps | ≥ 0 ps | 66.6 | pass | 23:18 |
| pad_esd_tb | pad_cap_ff | reported | 202.5 | reported | 23:19 |
| channel_tb | chan_loss_800mhz_db | 1.8 to 2.2 dB | 2.00 | pass | 23:19 |

### ff_rc_wcs, run 3

| bench | figure | criterion | value | result | started (UTC) |
|---|---|---|---|---|---|
| dqs_rx_tb | dqs_rx_duty_error_ps | ≤ 5 ps | 15.7 | FAIL | 22:59 |
| dqs_rx_tb | dqs_rx_current_ua | ≤ 400 µA | 397.9 | pass | 22:59 |
| dqs_rx_tb | dqs_rx_delay_cm03_ps | reported | 108.0 | reported | 22:59 |
| dqs_rx_tb | dqs_rx_delay_cm06_ps | reported | 97.3 | reported | 22:59 |
| dqs_rx_tb | dqs_rx_delay_cm09_ps | reported | 97.5 | reported | 22:59 |
| dll_line_tb | master_line_delay_ps | 1240 to 1260 ps | 1250 | pass | 22:59 |
| dll_line_tb | master_segment0_ps | 307.5 to 317.5 ps | 313.6 | pass | 22:59 |
| dll_line_tb | master_segment3_ps | 307.5 to 317.5 ps | 311.2 | pass | 22:59 |
| dll_master_tb | dll_lock | ≥ 1 flag | 1.00 | pass | 22:17 |
| dll_master_tb | dll_lock_time_ns | ≤ 1000 ns | 422.5 | pass | 22:17 |
| dll_master_tb | dll_vctrl_lock_v | 0.45 to 0.8 V | 0.456 | pass | 22:17 |
| dll_master_tb | dll_static_phase_error_ps | −3 to 3 ps | 26.6 | FAIL | 22:17 |
| dll_master_tb | slave_error_ps | ≤ 25 ps | 14.0 | pass | 22:17 |
| cp | mismatch_pct | ≤ 2 % | 0.000617 | pass | 23:13 |
| strobe_path_tb | strobe_clk_rises_on_dqs_rise | 1 to 1 flag | 1.00 | pass | 23:01 |
| strobe_path_tb | strobe_path_rise_fall_ps | −20 to 20 ps | −8.63 | pass | 23:01 |
| strobe_path_tb | strobe_split_skew_ps | −5 to 5 ps | 2.36 | pass | 23:01 |
| strobe_path_tb | strobe_path_rise_ps | reported | 2101 | reported | 23:01 |
| deskew_tb | deskew_range_ps | ≥ 512.5 ps | not measured | FAIL | 22:42 |
| deskew_tb | deskew_lsb_max_ps | ≤ 8 ps | not measured | FAIL | 22:42 |
| deskew_tb | deskew_lsb_min_ps | ≥ 0 ps | not measured | FAIL | 22:42 |
| deskew_tb | deskew_split_skew_ps | ≤ 5 ps | not measured | FAIL | 22:42 |
| deskew_tb | deskew_duty_error_ps | ≤ 10 ps | not measured | FAIL | 22:42 |
| deskew_tb | deskew_coarse_step_min_ps | ≥ 302.5 ps | not measured | FAIL | 22:42 |
| deskew_tb | deskew_coarse_step_max_ps | ≤ 322.5 ps | not measured | FAIL | 22:42 |
| deskew_tb | deskew_min_ps | reported | not measured | FAIL | 22:42 |
| clk_fanout_tb | clk_fanout_delay_ps | reported | 131.9 | reported | 23:19 |
| clk_fanout_tb | clk_fanout_duty_error_ps | reported | 7.67 | reported | 23:19 |
| slicer_tb | slicer_decision_ps | ≤ 300 ps | not measured | FAIL | 23:02 |
| slicer_tb | slicer_trim_lsb_mv | ≤ 3 mV | 2.96 | pass | 23:02 |
| slicer_tb | slicer_trim_range_neg_mv | ≤ −60 mV | −74.8 | pass | 23:02 |
| slicer_tb | slicer_trim_range_pos_mv | ≥ 60 mV | 72.4 | pass | 23:02 |
| slicer_tb | slicer_decision_cm06_ps | reported | 244.0 | reported | 23:02 |
| vref_dac_tb | vref_lsb_mv | ≤ 7 mV | 6.86 | pass | 22:53 |
| vref_dac_tb | vref_rout_max_ohm | ≤ 1300 Ω | 443.0 | pass | 22:53 |
| vref_dac_tb | vref_current_ua | ≤ 100 µA | 82.8 | pass | 22:53 |
| vref_dac_tb | vref_settle_ns | ≤ 50 ns | not measured | FAIL | 22:53 |
| vref_dac_tb | vref_code0_v | ≤ 0.393 V | 0.389 | pass | 22:53 |
| vref_dac_tb | vref_code127_v | ≥ 1.217 V | 1.26 | pass | 22:53 |
| deser8_tb | deser8_words | ≥ 7 words | 7.00 | pass | 23:16 |
| deser8_tb | deser8_bit_errors | ≤ 0 bits | 0 | pass | 23:16 |
| deser8_tb | deser8_word_errors | ≤ 0 words | 0 | pass | 23:16 |
| deser8_tb | deser8_setup_ps | ≥ 0 ps | 5130 | pass | 23:16 |
| deser8_tb | deser8_hold_ps | ≥ 0 ps | 4870 | pass | 23:16 |
| ser8_tb | ser8_bits | ≥ 64 bits | 64.0 | pass | 23:10 |
| ser8_tb | ser8_bit_errors | ≤ 0 bits | 0 | pass | 23:10 |
| ser8_tb | tx_pad_bit_errors | ≤ 0 bits | 0 | pass | 23:10 |
| ser8_tb | ser8_dcd_ps | ≤ 10 ps | 1.63 | pass | 23:10 |
| tx_drv_tb | tx_ron_pu_ohm | 32 to 48 Ω | 39.2 | pass | 23:19 |
| tx_drv_tb | tx_ron_pd_ohm | 32 to 48 Ω | 39.4 | pass | 23:19 |
| tx_drv_tb | tx_predrv_bbm_ps | ≥ 0 ps | 24.7 | pass | 23:19 |
| pad_esd_tb | pad_cap_ff | reported | 198.1 | reported | 23:19 |
| channel_tb | chan_loss_800mhz_db | 1.8 to 2.2 dB | 2.00 | pass | 23:20 |

CPU seconds of each bench in run 3, with signoff's start-up and, for the lines, its extraction. The vctrl bisection took 99, 100, 118 and 106 CPU s at ss_cold, ff_hot, ss_rc_bcs and ff_rc_wcs.

| bench | ss_cold | ff_hot | ss_rc_bcs | ff_rc_wcs |
|---|---|---|---|---|
| dqs_rx_tb | 19.8 | 16.7 | 16.3 | 15.1 |
| dll_line_tb | 8.6 | 9.4 | 9.4 | 11.3 |
| dll_master_tb | 887.7 | 1034.3 | 909.1 | 1088.4 |
| cp | 4.0 | 3.6 | 3.2 | 3.1 |
| strobe_path_tb | 33.0 | 31.8 | 29.2 | 26.8 |
| deskew_tb | 837.9 | 864.1 | 862.8 | 842.5 |
| clk_fanout_tb | 455.1 | 289.2 | 271.5 | 301.9 |
| slicer_tb | 38.5 | 38.0 | 35.7 | 38.6 |
| vref_dac_tb | 397.4 | 308.9 | 380.7 | 409.6 |
| deser8_tb | 102.1 | 52.1 | 45.9 | 51.6 |
| ser8_tb | 143.9 | 128.7 | 138.5 | 140.8 |
| tx_drv_tb | 30.4 | 30.1 | 31.9 | 28.9 |
| pad_esd_tb | 1.9 | 2.1 | 2.1 | 2.1 |
| channel_tb | 4.7 | 4.2 | 4.4 | 4.5 |

### What changed against run 2, and why

- **Locked vctrl.** It is 37 to 61 mV lower at every corner, because the extracted lines are faster than their schematics with the pre-layout wire estimates, as at the locked corners (doc/notes/dll-lines-extracted.md). The open-loop bisection and the closed loop agree within 2.1 mV. At ff_hot the DLL now locks at 0.401 V, against the window's 0.45 V bottom (0.446 V in run 2), and ff_rc_wcs has moved to 0.456 V.
- **DLL** (dll_master_tb, now on the present DLL at all four corners). Lock comes in 397 to 434 ns, and the slave is within 8.2 to 14.0 ps of the quarter period. The static phase error is +14.15 / +14.45 / +8.45 / +26.55 ps at ss_cold / ff_hot / ss_rc_bcs / ff_rc_wcs against ±3 ps (+9.8 and +4.15 ps at ss_cold and ff_hot in run 2). It is of the same size as at the locked corners with the lines extracted (+12.0 to +24.0 ps, run E of the README).
- **Master line** (dll_line_tb). Every row holds: the line is 1248 to 1251 ps at the bisected vctrl and its end segments 310.8 to 314.9 ps.
- **deskew** (deskew_tb, through the drawn segment). The fine cells are still schematic and see the lower vctrl, so at ss_cold, ff_hot and ss_rc_bcs the delay at code 0 grew to 1374 / 1211 / 1396 ps and the fine range to 796.8 / 671.4 / 676.2 ps (640.5 / 537.7 / 559.9 ps in run 2). The largest step grew to 7.67 / 7.28 / 6.96 ps, inside 8 ps but with little margin at ss_cold. The split skew is +14.9 / +3.19 / +12.6 ps (clkb later than clk), largest at code 0 at the two ss corners, against 5 ps (15.4 / 3.33 / 13.5 ps in run 2). The duty error (fall less rise) is −12.2 ps at code 7, −8.75 ps at code 126 and +11.35 ps at code 127, against 10 ps (11.1 / 19.5 / 3.0 ps in size in run 2). The coarse step spans 304.5 to 328.0 ps at ss_cold and 282.9 to 323.3 ps at ff_hot, against 302.5 to 322.5 ps, and holds at ss_rc_bcs (309.5 to 321.3 ps). The deskew now sees a tap's edge instead of the source's 50 ps edge, and its coarse segment is the extracted cell, so part of each change may come from the drive. The two were not separated.
- **deskew at ff_rc_wcs.** deskew_tb printed no figure. The sweep at coarse 0 completed, with the split skew at most 5.45 ps and a duty error that grows with the code to −50.5 ps at code 126, but at coarse 1 and code 127 the third rising edge of clkb was not found inside the 7 ns run. We reran that one transient outside signoff with the same header, cells and vctrl for 9 ns. clk and clkb then toggled every period from 1.53 ns, and the third clkb rise came at 4.66 ns, but the first edges of lf and clk came 0.96 and 1.17 ns after in's first rise, well short of the path's 2.3 ns. So the deskew did not start settled at this setting, and the bench's rule that the third edge of each net answers the third input edge does not hold there. Why the bench's own run found no third clkb rise was not established.
- **Strobe path** (strobe_path_tb, code 64). The split skew is 6.40 ps at ss_cold against 5 ps (6.93 ps in run 1), and 1.96 to 3.64 ps elsewhere. The rising less falling path delay is −18.6 ps at ff_hot, inside ±20 ps with 1.4 ps to spare (−16.5 ps in run 1).
- **Fan-out** (clk_fanout_tb, now driven by the drawn segment). The delay is 219.0 / 157.8 / 224.4 / 131.9 ps at ss_cold / ff_hot / ss_rc_bcs / ff_rc_wcs (200.9 / 136.7 / 206.1 / 110.5 ps in run 2 behind the discrete inverter), and the duty error at out −1.46 / +7.52 / −0.17 / +7.67 ps, of which the segment's own is +1.13 / +4.34 / +1.92 / +4.25 ps. The fan-out's own delay grew by 18 to 21 ps behind the segment, whose edge rate was not measured, and the segment's own duty error is largest at the two ff corners.
- **Strobe receiver** (dqs_rx_tb, dqs_rx as committed at 11:25). The duty error is 111.5 / 24.6 / 37.8 / 15.7 ps, within 0.1 ps of run 1, although dqs_rx.sp changed after run 1.
- **Slicer** (slicer_tb). The figures are those of run 1 to the printed digits: no decision at 5 mV and 0.4 V at ss_cold, ss_rc_bcs and ff_rc_wcs, 408.9 ps at ff_hot, a 3.25 mV trim step at ff_hot, and no trim figure at ss_cold.
- **VREF DAC** (vref_dac_tb as of 21:52). Step, current and ends are as in run 1, and the switch tree is 3567 Ω at ss_cold. The bench now refuses a settling time while vref is still moving at the end of a step's window. The 127 to 0 step was still moving at every corner and the 0 to 64 step at all but ff_hot (70 ns there), so no corner prints vref_settle_ns and its rows are FAIL as not measured. Run 1's 98.8 / 81.2 / 91.2 / 91.2 ns came from the earlier bench, which took the last sample of each window as the final value.
- **The rest** (cp, deser8_tb, ser8_tb, tx_drv_tb, pad_esd_tb and channel_tb, which contain neither line nor bias). Every row holds at every corner, and deser8's word check at ss_cold, which missed in run 1, holds as in run 2.

## Run 4: the DLL with make-before-break drivers

dll_master_tb only, after the PFD's drivers were made make-before-break and the reference path trimmed (doc/notes/dll-pump-drivers.md), extracted lines, `signoff sim` on benches/crossed/crossed.toml, 2026-12-21. ss_cold and ff_hot were run one at a time, ss_rc_bcs and ff_rc_wcs by `scripts/crossed.py --bench dll_master_tb --corner ss_rc_bcs --corner ff_rc_wcs` from 13:31.

| figure | ss_cold | ff_hot | ss_rc_bcs | ff_rc_wcs |
|---|---|---|---|---|
| dll_lock | 1 | 1 | 1 | 1 |
| dll_lock_time_ns | 507.41 | 490.32 | 507.46 | 460.02 |
| dll_vctrl_lock_v | 0.609 | 0.402 | 0.557 | 0.457 |
| dll_static_phase_error_ps | +8.25 | +7.15 | +5.85 | +14.2 |
| slave_error_ps | 7.1 | 8.8 | 7.5 | 10.4 |
| CPU s | 808 | 837 | 602 | 620 |

The static phase error is about half of run 3's (+14.15 / +14.45 / +8.45 / +26.55 ps) and still over 3 ps everywhere. vctrl at ff_hot stays below the window. strobe_path_tb was not rerun, because its deck and the deskew are unchanged.

## Run 5: the strobe path shared with the lane

strobe_path_tb now holds a running master and the byte's other deskew inputs (spice/rx/deskew_loads.sp), starts the master at vc as the lane starts it, and reads the sixteenth strobe cycle (doc/notes/strobe-path-lane-offset.md). scripts/crossed.py therefore gives it dll_master_tb's closed-loop lock vctrl at the corner instead of the open-loop bisection, and runs dll_master_tb first when its deck or cells are newer than its last run. dll_master_tb also carries the byte loads now. `scripts/crossed.py --bench dll_master_tb --bench strobe_path_tb --slots 4 --label "run 5"`, 2026-12-21 from 16:28 UTC, extracted lines, code 64, coarse 0.

| figure | ss_cold | ff_hot | ss_rc_bcs | ff_rc_wcs |
|---|---|---|---|---|
| dll_lock_time_ns | 507.41 | 490.32 | 507.46 | 460.02 |
| dll_vctrl_lock_v, strobe_path_tb's vc | 0.60923 | 0.40185 | 0.55728 | 0.45691 |
| dll_static_phase_error_ps | +8.25 | +7.15 | +5.85 | +14.2 |
| strobe_path_rise_ps, cycle 16 | 2640.78 | 2101.71 | 2423.58 | 2117.7 |
| strobe_path_rise_fall_ps (±20) | −6.58 | −18.73 | −11.41 | −10.68 |
| strobe_split_skew_ps (±5) | 6.37 FAIL | 1.97 | 3.63 | 2.41 |
| CPU s, dll_master_tb / strobe_path_tb | 695 / 179 | 671 / 173 | 662 / 165 | 707 / 186 |

dll_master_tb's figures are those of run 4 to the digit at every corner: the byte loads in spice/rx/deskew_loads.sp put on vctrl and vbp what the bench's lumped loads put there before. The strobe path moved by 0.3 ps or less in its split skew and by up to 2.5 ps in rise against fall from run 3; its rising delay is 7.8 to 16.4 ps longer (2633 / 2092 / 2421 / 2101 ps in run 3), the input inverters and the settled cycle of the shared path. Only ss_cold's split skew fails, as in run 3.

## What fails and why

The master line, the slave, the pump, the write path, the deserialiser (as of 11:12), the fan-out, the pads and the channel hold every row at all four corners. The DLL locked everywhere in run 1, in 200 to 270 ns, and with the lines extracted at every corner in run 3, in 397 to 434 ns. The failures below are on the blocks as they stood at the run named, with the cause where the run shows it. The corners of signoff/solidstrobe.toml are locked, so none of these can become a [[spec]] row there, and each needs a line of its own in signoff/pending.

- **dqs_rx duty error** (every corner, run 1, and within 0.1 ps of it in run 3). Rise and fall delays differ most at the ends of the common-mode range, where one pair carries the input alone: 111.5 ps at 0.3 V and 20.5 ps at 0.9 V at ss_cold, 37.8 ps at 0.9 V at ss_rc_bcs, 24.7 and 18.8 ps at ff_hot, 15.7 and 12.5 ps at ff_rc_wcs, against 5 ps. At 0.6 V it is 1.4 to 8.2 ps. At ss_cold the self-biased tails starve (84 µA in all, against 151 µA at ss_rc_bcs) and the delay reaches 433 ps, because the thresholds are highest at −20 °C. A mirror-loaded pair pulls its output up through the mirror and down through its input device, so with little tail current the two edges slew at different rates. Mend (dqs_rx): a tail bias that does not follow the pair's own threshold, or a wider PMOS pair and tail for the 0.3 V end, or a balanced second stage ahead of the segment inverter.
- **DLL static phase error**. With the make-before-break drivers (run 4) it is +8.25 / +7.15 / +5.85 / +14.2 ps at ss_cold / ff_hot / ss_rc_bcs / ff_rc_wcs. With the lines extracted and the old drivers (run 3) it was +14.15 / +14.45 / +8.45 / +26.55 ps at ss_cold / ff_hot / ss_rc_bcs / ff_rc_wcs, against 3 ps, with the slave within 8.2 to 14.0 ps of the quarter period. On the schematic lines it was +9.8 and +4.15 ps at ss_cold and ff_hot (run 2, DLL of 11:21) and +19.9, +11.75, +7.25 and +8.7 ps on the DLL before 11:21 (run 1). This is the open item dll_static_phase_error.
- **vctrl at lock at ff_hot**: 0.4010 V closed loop with the lines extracted (run 3, 0.4024 V by the open-loop bisection), against the 0.45 to 0.80 V window. On the schematic lines it was 0.4460 V (run 2). ff_rc_wcs is at 0.4556 V, 5.6 mV inside the window. The figures that follow are from runs 1 and 2. The starved cells run near threshold, where their current rises with temperature, so the line is fastest at ff and 105 °C and needs the least vctrl there. The locked vctrl is 0.6618 V at ss_cold, 0.6178 V at ss_rc_bcs and 0.4948 V at ff_rc_wcs. The pump's mismatch row covers 0.35 to 0.85 V, so the loop still works, but the window's margin is gone. Mend (DLL): about 4 % more delay per cell at a given vctrl. The bisection gives about −6.7 ps/mV near 0.45 V at ff_hot and −4.7 ps/mV near 0.66 V at ss_cold, so ss_cold would move to about 0.675 V, still inside the window.
- **strobe path split skew at ss_cold**: clk against clkb 6.40 ps at code 64 with the lines extracted (run 3), 6.9 ps in run 1, against 5 ps. Rise against fall holds (−6.8 ps in run 3). The deskew's own split skew is worse at the ss corners (below).
- **deskew** (run 3, lines extracted, driven through the drawn segment). The fine range (671.4 to 796.8 ps), the largest step (6.96 to 7.67 ps) and monotonicity hold at ss_cold, ff_hot and ss_rc_bcs. These do not:
  - coarse step 304.5 to 328.0 ps at ss_cold and 282.9 to 323.3 ps at ff_hot, against 312.5 ± 10 ps (ss_rc_bcs holds, 309.5 to 321.3 ps). In run 2 it was 293.3 to 329.2 ps at ff_hot, 300.9 to 324.3 ps at ff_rc_wcs and up to 326.4 ps at ss_cold. The figure is the spread over codes 0, 64 and 127 and both edges, so the segment's rise and fall, or its load at different fine codes, do not match a slave segment at the fast and cold corners.
  - split skew +14.9 ps at ss_cold and +12.6 ps at ss_rc_bcs, both at code 0 with clkb later, against 5 ps (15.4 and 13.5 ps in run 2, and 5.5 ps at ff_rc_wcs).
  - rise against fall −12.2 ps at ss_cold and +11.35 ps at ss_rc_bcs, against 10 ps. ff_hot now holds (−8.75 ps, 19.5 ps in run 2).
  - at ff_rc_wcs no figure (run 3 above). Its sweep at coarse 0 reached −50.5 ps of rise against fall at code 126, and in run 2 the coarse step, split skew and rise against fall missed there.
  Mend (deskew): the split's weak cross-coupled pair does not hold the two phases together at the ss corners, so a stronger pair sized at ss_cold is the first thing to try. The bench's two coarse figures do not separate rise against fall from a dependence on the fine code, and per-edge figures would show which it is.
- **clk_fanout_tb** (every corner, run 1): ngspice rejected the deck, because it still instantiated deskew without the coarse port added at 10:26. The bench was fixed at 11:25, and in run 2 it measures 201, 137, 206 and 111 ps of delay and −3.9 to −4.3 ps of duty error at ss_cold, ff_hot, ss_rc_bcs and ff_rc_wcs (no budget of its own). Run 3 drives it through the drawn segment (figures above).
- **slicer decision at 0.4 V** (run 1, the same in run 3): no decision at ss_cold, ss_rc_bcs and ff_rc_wcs, and 408.9 ps at ff_hot, against 300 ps. This is the open item slicer_decision_0v4. Note that ff_rc_wcs, fast devices at −20 °C, does not decide either, because the NMOS threshold at −20 °C leaves too little overdrive at 0.4 V even at ff.
- **slicer trim step at ff_hot** (run 1, the same in run 3): 3.25 mV against 3 mV.
- **slicer_tb at ss_cold** (run 1, the same in run 3): the bench prints none of its trim, capacitance and energy figures, because rx_cal_sw does not bring dq within 1 mV of vref inside its 8 ns window. The transmission gate (NMOS 12 µm, PMOS 24 µm) sits near threshold on both sides at mid supply at ss and −20 °C. It settles in 6.4 ns at ss_rc_bcs and 2.2 to 2.4 ns at the ff corners. Mend (rx_cal_sw): a wider gate, or a longer settle in offset_cal with the bench window to match, since calibration has 3 µs in the reset budget.
- **vref_dac settling**: 98.8 ns at ss_cold and 91.2 ns at ff_rc_wcs against 50 ns at wcs, and 81.2 and 91.2 ns at the bcs corners, in run 1. In run 3 the bench of 21:52 prints no settling figure at any corner, because vref is still moving at the end of the 127 to 0 step's window everywhere and of the 0 to 64 step's at all but ff_hot. This is the open item vref_settle.
- **vref_dac switch tree at ss_cold** (run 1, the same in run 3): 3567 Ω against 1.3 kΩ (1057 Ω at ss_rc_bcs). The gates are near threshold at mid supply and −20 °C raises both thresholds. Mend (vref_dac): widen the tap and column gates of the rows near mid supply, sized at ss_cold rather than at ss.
- **deser8 word check at ss_cold** (run 1, deser8 of 09:39): one word flagged with no wrong bit, because rdclk came 1008 ps after its clock edge and the bench's first window ends 7 ps earlier. In run 2 (deser8 of 11:12) rdclk comes 659 ps after the edge and every row holds.

## Not run

- The lane (read and write through the channel) at the crossed corners, the slicer's 30-seed mismatch run (benches/slicer.sp) and the pump's 20-seed run (benches/cp.sp with samples). cp runs on nominal devices only.
- deskew_step_tb, slicer_trim_tb, dll_pfd_cp_tb and vref_dc_tb. vref_dac_tb covers the DAC's ends. dll_pfd_cp_tb holds its vctrl per supply (0.607 V below 1.17 V), which is the ss lock point and wrong at ff_hot.
- strobe_path_tb at codes other than 64, so whether the path reaches a bit centre at these corners is not shown here. Run 5 ran it at code 64 only.
- deskew_tb at ff_rc_wcs gave no figure in run 3, and the cause of its missing clkb edge was not found. deskew_tb was not run at ff_rc_wcs with a longer transient, nor with the old drive, so the share of each change that comes from the drawn segment ahead of the deskew is not known.
- The vctrl bisection from 0.30 V in eleven steps, set after run 3, has not been run.
- The slicer's floor (its lowest VREF for a 5 mV decision). The VREF bottom row assumes it lies at 0.4 V or above.

