# Link budget against the transistors

The model's read budget (doc/model.md) takes the worst-case eye over every byte DBI allows and subtracts, at 1e-12, 2 ps rms of clock jitter and 1.5 mV rms of input noise, plus the residual offset, half a VREF step, half a fine step and the measured duty error. Each sampling instant is placed at the strobe path's delay as strobe_path_tb measures it behind its own running master, so the instant already holds the DLL's static phase error and the budget adds no DLL term for it. The transistor lane reads 128 PRBS7 bits through the same circuits at the codes the logic trained on the model's tables, and prints its eye, each slicer's sampling margin and the master DLL's phase error beside the model's figures on the same pattern.

[budget_tables.md](budget_tables.md) sets the two side by side at tt, ss and ff. It is written by `python3 scripts/budget_tables.py` from the lane runs of run D (build/lane_C) and the blocks runs of run E (build/blocks_C), both of 2026-12-20. The lane's read path has dll_master_line and dll_slave_line as extracted layouts and every other block as its schematic, and the write path is all schematic. A difference is the model less the transistor figure, in percent of the transistor figure. Where the model has no term the difference is −100 %.

What agrees:

- The read eye on the compared bits, height within 0.9 % and width within 1.0 % at every corner.
- The write eye at the memory pad, height within 2.6 % and width within 2.6 %.
- The trained codes of the lane's line. The logic and the model's own training agree on line 0 at tt and ff, and differ by one code on VREF and fine at ss.

Every difference over 10 % is explained below.

## Terms of the timing budget

The terms below come from run G, the blocks runs at tt, ss and ff of 2026-12-21 (`signoff sim signoff/solidstrobe.toml blocks --corner C`, 11:34 to 12:13, commit fb2521b, build/runs/blocks_C_2). They are model figures on block benches with dll_master_line and dll_slave_line extracted and every other block from its schematic. doc/model.md says how each enters. The margins are those of the slicer that sets each figure.

| term | tt | ss | ff | source |
|---|---|---|---|---|
| clock jitter at 1e-12, off both sides | 14.06 ps | 14.06 ps | 14.06 ps | assumed, 2 ps rms |
| half the largest fine step, off both sides | 4.28 ps | 4.58 ps | 4.31 ps | deskew_step_tb, run G |
| duty error, off both sides | 17.71 ps | 23.87 ps | 14.28 ps | strobe_path_tb, run G |
| DLL static phase error, signed | +15.35 ps | +11.95 ps | +24.0 ps | dll_master_tb, run G |
| tracked delay at the worst slicer | 1386 ps | 1768 ps | 1554 ps | dll_master_tb, deskew_step_tb and strobe_path_tb, run G |
| DLL term, move of the worst slicer's instant | +17.0 ps | +16.9 ps | +29.8 ps | model, run G |
| input noise at 1e-12, on both sides of VREF | 10.5 mV | 10.5 mV | 10.5 mV | assumed, 1.5 mV rms |
| residual offset | 2.03 mV | 2.03 mV | 2.34 mV | slicer_trim_tb, run G |
| half a VREF step | 3.27 mV | 3.11 mV | 3.43 mV | vref_dc_tb, run G |
| timing margin, worst of the byte | 0.343 UI | 0.310 UI | 0.328 UI | model, run G |
| voltage margin, worst of the byte | 327 mV | 297 mV | 359 mV | model, run G |
| timing margin before the DLL term and the carries | 0.355 UI | 0.335 UI | 0.353 UI | model, run E |

The tracked delay is the slave segment, the deskew's reference segment, the coarse segment where the trained code has it in (ss and ff) and the fine cells at the trained code. The trained codes are fine 57 to 61 at coarse 0 at tt, 62 to 66 at coarse 1 at ss and 39 to 44 at coarse 1 at ff. Every line's instant moves by 16.7 to 17.0 ps at tt, 16.7 to 16.9 ps at ss and 29.6 to 30.3 ps at ff.

Against run E the timing margin fell by about 8 / 16 / 16 ps. With the DLL term left out, run G's parameters give 0.354 / 0.337 / 0.351 UI at the same codes (the model's margins in Python, seconds), so the term costs 6.9 / 16.9 / 14.2 ps. The remainder, 0.7 ps lost at tt, 1.2 ps gained at ss and 1.3 ps lost at ff, comes from the new fine step and from the strobe path no longer being run at code 63, which were not separated. The term moves every instant later. At ss the later side of the trained point was already the smaller one, so the whole move comes off the margin. At tt and ff the point lay early in the eye, and part of the move only evens out the two sides. The worst margin at ss, 0.310 UI, is above the 0.2 UI of the specification and 0.010 UI above the 0.3 UI stretch row.

## Sampling margins

| corner | slicer | model | lane, before / after | lane, moved by the edge offset | model against moved |
|---|---|---|---|---|---|
| tt | R | 266.2 ps | 319.3 / 234.9 ps | 276.9 / 277.3 ps | −3.9 % |
| tt | F | 268.8 ps | 322.2 / 233.4 ps | 279.8 / 275.8 ps | −2.5 % |
| ss | R | 266.7 ps | 324.1 / 224.9 ps | 279.9 / 269.1 ps | −0.9 % |
| ss | F | 253.3 ps | 329.8 / 216.6 ps | 285.6 / 260.8 ps | −2.9 % |
| ff | R | 260.1 ps | 326.9 / 231.2 ps | 268.5 / 289.6 ps | −3.1 % |
| ff | F | 270.3 ps | 343.4 / 214.7 ps | 285.0 / 273.1 ps | −1.0 % |

The model's smaller side is 12 to 26 % larger than the lane's. The sum of the lane's two sides is its eye width, so the width agrees and the difference is where the edge sits in the eye. The model puts each sampling edge at the strobe path's delay as strobe_path_tb measured it at the same codes, which lies within 15 ps of the middle of its worst-case eye. In the lane the sampling edges lie 42.4 / 44.2 / 58.4 ps (tt / ss / ff) from that delay (info_strobe_path_lane_offset_ps). The lane prints the size of this offset only. Its side follows from the margins, which are larger before the edge than after it at every corner, so the lane's edges are late. Moved back by the offset, the lane's smaller sides come within 4 % of the model's (table above, a hand calculation from the figures of run D).

The cause of the offset was not looked for (doc/notes/read-alignment.md). It matters little in use, because eye_train centres each line on the slicers' own decisions, so an offset between the circuit and the model is trained out. In the lane the codes come from the model, and the offset comes off the smaller side in full. If the model's margin had to carry it, the worst byte margin at ss (0.310 UI, run G) would fall by up to 44 ps, to no less than about 0.24 UI, above the 0.2 UI of the specification and below the 0.3 UI stretch row.

The row "sampling edge from the strobe path bench's delay" is the same offset, for which the model has no term.

## Duty error

The model's duty allowance is half the largest spacing error of the two sampling clocks from T/2 over the fine codes measured (0, 64 and 127 at both coarse settings in run G, and 63 as well in run E). At every corner that is code 127, with 35.4 / 47.7 / 28.6 ps of spacing error, so the allowance is 17.7 / 23.9 / 14.3 ps. At the lane's trained codes the strobe path shows 5.6 / 13.5 / 16.7 ps, half of which is 2.8 / 6.75 / 8.35 ps. The model is 71 to 533 % above the lane for that reason, and it is meant as a bound for any trained code, since the codes differ by line and corner. It costs the model's timing margin 6 to 17 ps more than the lane's codes need. The spacing error at the top codes is listed in signoff/pending (strobe_duty_top_codes).

## DLL phase error

strobe_path_tb runs its own master, started at dll_master_tb's closed-loop lock voltage and armed as the lane arms it, and measures the strobe path 90 ns after the strobe's first edge. Every starved cell it passes is then slower by the master's static phase error as a fraction of the period, so the model's instants already hold that error. The blocks and lane scripts mark their parameter files with clock_delay_closed_loop, and the budget adds no DLL term for them.

Run G was made before strobe_path_tb ran a master, when the strobe path was held at the vctrl where the open master line is one period, so the DLL term of the table above was right for it. From the shared strobe path (commit 8617084) until this change the term was added on top of instants that already held the error, which counted it twice. The `.ci/run` of 76a85bf gave 0.358 / 0.332 / 0.338 UI that way.

At ff the lane run of 2026-12-22 (`signoff sim signoff/solidstrobe.toml lane --corner ff`, strobe_path_tb at cycle 73 and a 5 ps step, lines extracted, every other block from its schematic) gives a timing margin of 0.338 UI without the term (model at the run's parameters and the logic's codes, Python). With the term added on top, as before, the same parameters give 0.331 UI, so counting it once gains 4.3 ps at ff (+13.45 ps of static phase error moved every instant 16.2 to 16.8 ps later). The voltage margin goes from 354 to 350 mV, because the worst slicer's instant moves within the eye. tt and ss were not rerun with the blocks.

- The slave segment, one of the master's four, would carry a quarter of the error if it matched the master, 3.8 / 3.0 / 6.0 ps. Its edge lay 4.6 / 9.3 / 12.9 ps from the quarter period in the same bench (run G).
- The lane's read also runs its own master from the closed-loop lock voltage and compares its first bit 90 ns after the strobe's first edge. Both decks print the master phase error at every reference edge after that edge (doc/notes/strobe-path-lane-offset.md).

The static phase error and the master phase error at the start of data are over their 3 ps and 2 ps budgets and are listed in signoff/pending (dll_static_phase_error, master_phase_error).

## Fine step

The model's fine step is the largest step in size over the seven major carries of the fine code, measured with deskew_step_tb at the run's vctrl, both edges, coarse 0. Before run G it was taken between codes 63 and 64 of strobe_path_tb, 8.1 / 9.2 / 7.7 ps (run E).

| carry, rise / fall (ps) | tt | ss | ff |
|---|---|---|---|
| 15 to 16 | 8.54 / 7.67 | 8.25 / 8.49 | 8.61 / 7.07 |
| 31 to 32 | 8.12 / 7.28 | 8.41 / 8.10 | 8.18 / 6.84 |
| 47 to 48 | 8.55 / 7.07 | 8.25 / 7.66 | 7.98 / 6.28 |
| 63 to 64 | 8.44 / 7.03 | 9.15 / 8.19 | 8.06 / 6.23 |
| 79 to 80 | 8.14 / 6.53 | 7.81 / 7.64 | 7.73 / 6.17 |
| 95 to 96 | 7.70 / 6.97 | 7.85 / 7.84 | 6.87 / 6.15 |
| 111 to 112 | 7.65 / 7.09 | 7.77 / 8.22 | 7.19 / 7.38 |
| largest | 8.55 | 9.15 | 8.61 |

deskew_step_tb, run G, vctrl 0.5055 / 0.5576 / 0.4577 V, drawn slave segment, deskew from its schematic. Each code runs from its own operating point and is read on the fifth cycle, which reads the falling edge's step up to 0.25 ps low at tt (doc/notes/deskew-carry-settling.md). The largest step at ss is 9.15 ps against 8 ps and is listed in signoff/pending (deskew_fine_step). The carries take 90 / 97 / 100 CPU s of the blocks runs, and the two runs of strobe_path_tb at code 63 that they replace took about 60 CPU s a corner (doc/notes/ci-time.md). A blocks run took 1105 / 1240 / 1047 CPU s in run G.

## Residual offset

The model's allowance is the worst residual of slicer_trim_tb, which trims test offsets of +10 and −10 mV on the schematic slicer: 2.03 / 2.03 / 2.34 mV, about one trim LSB of 2.16 mV. The lane's slicers are the same schematic with no mismatch, and at trim code 32 they trip at −0.195 mV (trip bench of run D), so the lane has about a tenth of the allowance. The slicer mismatch run of 30 seeds (signoff `slicer`, earlier run, slicer unchanged) gives 2.03 / 2.03 / 2.66 mV after trim, in line with the allowance at tt and ss and 0.32 mV above it at ff, which is small against the model's 353 mV of voltage margin at ff.

## Trained codes

The logic and the model's own training agree on line 0 within one code. Elsewhere in the byte:

- Trim codes differ by one on 8 to 11 slicers at each corner. The model rounds each slicer's trim to the nearest code, while offset_cal keeps the highest code that still reads 1, one below the flip code.
- At ss the model's own training puts lines 4, 5 and 7 at coarse 0 with fine codes 116, 114 and 112, and the logic at coarse 1 with 66, 64 and 62. Both are centred half a UI from a whole failing band. The model prefers the coarse setting where the two slicers' band middles lie closer together, the logic the band whose middle lies nearer code 64.

No code row of the lane's line is over 10 %.

## Energy per bit

Energy is charged from the lane's split supplies (run D, schematic write path, extracted lines in the read path), with the strobe driver, the strobe receiver and the DLL charged one eighth to the bit. The estimate in the table is the one made before design, for tt, of 1.75 pJ/bit in its parts. The lane takes 2.64 pJ/bit at tt, 51 % above it and well within the 9 pJ/bit of the specification.

- ser8, pre-driver, driver and line, 1.12 pJ/bit against 0.8 (+40 %). At 0.25 rising pad edges a bit, ser8 and the pre-driver take about 0.57 pJ/bit and the driver with its line about 0.61 pJ/bit (doc/notes/ser8-timing.md), against 0.4 pJ/bit each.
- Slicers and deserialisers, 0.734 pJ/bit against 0.3 (+145 %). One slicer decision alone takes 345 fJ at tt (doc/notes/slicer-energy.md, open and listed as slicer_energy), and each deser8 about 123 fJ a bit (doc/notes/deser8-energy.md).
- VREF DAC, 0.064 pJ/bit against 0.15 (−57 %). The string draws 85.3 µA at tt (doc/notes/vref_dac-design.md), below what the estimate allowed.
- Strobe path and DLL, one eighth, 0.646 pJ/bit against 0.5 (+29 %). The write strobe driver's share is 0.48 pJ/bit of it, because both strobe legs drive the interposer on every UI.
- The host's pads return line overshoot through their ESD diodes while the drivers are off, 0.076 pJ/bit, which the estimate did not count.

## Not run or read

The comparison with the lane (budget_tables.md and the tables above that cite runs D and E) uses the logs, decks and parameter files that runs D and E left in build/, and the model at run D's parameters (Python, seconds). Run D's parameters have no DLL term, so the model budget in budget_tables.md is without it. The lane was not rerun with the DLL term and the carries, and budget_tables.md was not regenerated. Run G ran the blocks alone, and its figures are in the terms, DLL and fine step sections. The model's 1e-12 margins are estimates from the stated noise and jitter, and a 128-bit transistor run shows no low error rate.
