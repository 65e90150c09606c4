# dll_master: standing phase error with the steering pump

**Failed.** Closed loop from the start voltage with dll_cp, the master settled with the line 75 ps (tt), 93 ps (ss) and 65 ps (ff) longer than a period, against 3 ps budgeted (benches/blocks/dll_master_tb.sp, schematic, first cut). The slave came out 20.8, 26.2 and 27.1 ps from the quarter period, and at ff lock never rose.

## Cause

The PFD's output drivers. A PFD and pump bench at held vctrl (benches/blocks/dll_pfd_cp_tb.sp: the real dll_pfd driving the real dll_cp, vctrl held at the lock voltage so the correction loop starts settled) gave −1800 aC per cycle at zero phase offset at tt, a net sink of 1.4 µA, and its charge crossed zero at +67 ps offset, the closed-loop error (scratch run of the same deck, first-cut PFD, schematic). The correction loop's slow start is not the cause: it was settled in that bench.

A steered pair moves its current by turning one switch off: the window into vctrl opens when the dump switch turns off and closes when the vctrl switch turns off, whatever the overlap, because the charge the source or sink stores on ps or ns in a gap goes to whichever switch opens next. The PMOS pair turns off on rising gates near 0.3 V (ps is about vctrl + 0.15 V), the NMOS pair on falling gates near 0.8 V. The first-cut drivers (up_b one inverter after qu, up two; dn_b one after qd, dn two) had 100 to 150 ps edges, so the up window closed on the early part of up_b's rise and the dn window opened on the early part of dn_b's fall, about one inverter delay apart: the dn window came out about 70 ps longer than up at zero offset.

The first round's true-complement driver (reverted, 157 ps) kept slow edges and a cross-coupled pair sized against weak drivers; it was not rerun here.

## Fix

One driver cell, used for both pumps: o through four inverters, ob through three and a pass gate, cross-coupled pairs on the middle nodes and on the outputs so that o and ob cross together, 6/3 µm output inverters (edges about 20 ps at tt), and dummy gates so that up, up_b, dn and dn_b each carry one 2.5 µm PMOS and one 0.8 µm NMOS gate. With o and ob crossing together, the window is crossing to crossing for both pairs, and the thresholds cancel.

| step (dll_pfd drivers) | zero-charge offset tt | ss | ff |
|---|---|---|---|
| first cut | +67 ps | | |
| pass-gate complement, weak pair, 3/1.5 µm outputs | −2.2 | −7.5 | −0.1 |
| four/three stages, no output pair | +16.2 | +18.5 | +11.9 |
| output pair added, smaller pass-gate NMOS | +9.5 | +6.1 | +8.7 |
| outputs 6/3 µm, all stages doubled (kept) | +7.3 | +5.2 | +7.5 |

Scratch runs of benches/blocks/dll_pfd_cp_tb.sp's deck at vctrl 0.54 (tt), 0.607 (ss), 0.485 (ff), schematic. The crossing skew between o and ob is now 1 to 5 ps at tt and ff and up to 11 ps at ss.

## What is left

Replaying the kept PFD's recorded up/up_b waveforms into the pump alone (scratch, tt, schematic), with the dn pair given the very same waveforms as the up pair, still gives −300 aC per reset pulse; ideal trapezoids with 10 to 40 ps edges give −16 to −45 aC (scratch). So about 6 ps of the remainder is the pump's own charge per reset pulse under a real edge shape, which dll_cp_tb's ideal PWL pulses do not show. Switch widths move it little (PMOS 2.0 to 3.0 µm: −300 to −280 aC; NMOS 0.6 to 1.0 µm: −233 to −324 aC, scratch replay). The ps and ns nodes move 35 and 43 mV in each gap and recover over about 400 ps, which is the likeliest term; not confirmed.

The slope of charge against offset is 54 to 65 aC/ps, about three times the pump current, so the loop gain near lock is about three times the design figure (0.04 to 0.06 per cycle): still well below 1.

## Results (schematic)

dll_master_tb.sp by `signoff sim` on a scratch configuration, kept PFD, unchanged dll_cp, runs of 2026-12-20.

| figure | tt | ss | ff |
|---|---|---|---|
| dll_static_phase_error_ps | +13.6 | +11.5 | +3.6 |
| slave_error_ps | 6.2 | 8.9 | 13.1 |
| dll_lock, dll_lock_time_ns | 1, 247 | 1, 225 | 1, 219 |
| dll_vctrl_lock_v | 0.547 | 0.629 | 0.492 |
| CPU s | 357 | 270 | 392 |

The closed-loop error is about 6 ps above the held-vctrl bench's. Not yet split between the correction loop (it starts at 6/7 vdd, above its 0.35 to 0.85 V range, and needs 0.56 to 1.4 µs to follow; the bench reads at 575 ns after release) and vctrl ripple. The next run is the master bench with a 1.5 µs window, or with start at 0.85 V, reading sense − vctrl at the end.

At ff the rising-edge error at the PFD inputs (dll_pfd_input_error_ps) is 16.3 ps while the rise/fall average is 3.6 ps, so the line's rising and falling delays differ there by about 25 ps; at tt and ss the two figures agree within 1 ps. Not yet looked into.

Status at the time: static phase error still 4 times its budget at tt and ss; the master bench was not shortened (270 to 392 CPU s).

## Fourth look: step size, bias loads and correction lag

The master bench now carries the deskews' gates, the bias is five dll_bias legs (dll-bias-loads.md), the lock detector's early side works (dll-lockdet-window.md), and the bench stops 24 periods after lock.

The earlier figures (+13.6 / +11.5 / +3.6 ps) were taken with the simulator's default maximum step of 50 ps, and that step alone moves the answer by several ps. On the loaded bench at tt with one bias leg, a 50 ps step gave +18.3 ps, a 20 ps step +22.5 ps and a 10 ps step +22.6 ps; with five legs a 30 ps step moved the PFD input error by 3 ps against 20 ps. The bench now runs at 20 ps.

| figure | tt | ss | ff |
|---|---|---|---|
| dll_static_phase_error_ps | +9.4 | +2.7 | +7.8 |
| dll_pfd_input_error_ps | +9.8 | +2.5 | +10.0 |

dll_master_tb, runs of 2026-12-20 on the schematic, 20 ps step, read 24 periods after lock; 66 starving devices a side per deskew (dll-design.md).

The PFD and pump alone at held vctrl still put their zero charge at +7.4 ps at tt with the new PFD (dll_pfd_cp_tb, scratch run, schematic), as before (+7.3 ps), so at tt and ff most of what remains is the pump's own charge per reset pulse under real edges. At ss the error is still moving at the end of the run (it moved 4 ps over the 24 periods after lock), so the small ss figure is partly the moment of reading. The correction loop's lag adds to all three: it has not followed vctrl from the start voltage by the time of lock.

Status: the static phase error is still above its 3 ps budget at tt and ff; four looks are recorded here, and the row stays open.

## Fifth look: make-before-break drivers and a trimmed reference path

The PFD's output stages now make before they break (dll-pump-drivers.md), and the pump alone balances within 2.6 ps of zero offset at every corner. The reference path was then measured against the line at held vctrl. A scratch deck holds vctrl at the lock voltage (0.505 / 0.556 / 0.456 V at tt / ss / ff) in dll_master with the lane's bias loads, extracted lines, and reads tap3 against lin and fb against refp over one period (scratch, 27 to 35 CPU s a run).

| held vctrl, extracted lines | tt | ss | ff |
|---|---|---|---|
| tap3 − lin, rising / falling | 1262.0 / 1257.5 ps | 1262.4 / 1262.7 ps | 1283.2 / 1260.1 ps |
| static phase error less PFD input error, rin at 2 fF | +4.65 ps | +4.24 ps | +13.96 ps |
| the same, rin at 1.25 fF (kept) | +0.14 ps | −1.71 ps | +10.84 ps |

refp and fb rise on the line's falling edges, because each segment inverts. With equal loads on rin and lin the reference segment lagged the output stage by 2.4 to 4.4 ps on that edge, and half the line's rise and fall difference adds +2.25 ps at tt and +11.5 ps at ff. One fF on rin moves the figure by about 6 ps. rin feeds only the reference segment, and its wire load was cut to 1.25 fF. That leaves +0.14 ps at tt and −1.71 ps at ss. Stronger segment inverters on rin were tried first (scratch, tt). They load the starved cell ahead of them and moved rin's edges by 17 to 36 ps, so they were dropped. The line's rise and fall difference at ff was put down here to the drawn line and cell. The sixth look shows that most of it comes from lin's 47 % duty (dll-pfd-both-edges.md).

dll_master_tb, `signoff sim` on a scratch configuration with the blocks bench's leaf cells and both lines extracted, runs of 2026-12-21:

| attempt | figure | tt | ss | ff | CPU s |
|---|---|---|---|---|---|
| new drivers, rin at 1.25 fF (kept) | dll_static_phase_error_ps | +7.1 | +3.25 | +13.45 | 755 / 929 / 649 |
| | dll_pfd_input_error_ps | +6.8 | +5.3 | +5.3 | |
| | dll_lock_time_ns | 454.26 | 617.46 | 373.76 | |
| | dll_vctrl_lock_v | 0.505 | 0.558 | 0.457 | |
| | dll_error_spread_after_lock_ps | 0.5 | 3.7 | 0.5 | |
| | slave_error_ps | 2.8 | 7.2 | 10.0 | |
| as kept, correction capacitor 1.6 pF (withdrawn) | dll_static_phase_error_ps | +8.0 | | | 694 |
| | dll_pfd_input_error_ps, lock time, spread, slave error | +7.7, 451.76 ns, 0.6, 3.1 | | | |

dll_lock is 1 in every run. The 1.6 pF run was made to speed up the correction loop. It did not help, because at the moment the bench reads the loop is still slewing and its output ncor is 0.09 to 0.10 V above its settled 0.555 V with either capacitor (scratch transients of dll_cp alone with vctrl on the closed loop's path, tt, schematic). Two further changes were tried only in those transients: a 50 kΩ or 100 kΩ rppd from sense to dump, and fold sources twice and three times as wide. Neither brought ncor nearer its settled value at lock, and the wider folds added 0.7 to 3.8 mV of offset, so neither went into the master.

The correction loop's lag is now the largest term at tt. A 900 ns run of the kept circuit at tt (scratch, 1509 CPU s) has sense 245 mV above vctrl at lock, and the PFD input error goes from +6.7 ps at 450 ns to +8.2 ps at 650 ns and +4.0 ps at 895 ns, when sense is still 16 mV high. The static phase error is +4.45 ps at 880 ns. At ss the loop locks later than before and the error is still rising when the bench reads (+1.6 to +5.3 ps over the 22 periods after lock), so dll_error_spread_after_lock_ps is 3.7 ps against the 2 ps allowed. The same 900 ns deck at ss (scratch, 1232 CPU s) shows where it goes. The PFD input error rises to +9.7 ps at 800 ns and holds at +9.4 ps at 895 ns, while sense is still 67 mV above vctrl and ncor has come down only from 0.681 V to 0.663 V. The static phase error is +7.75 ps at 880 ns. The bench's +3.25 ps at ss is therefore a reading taken on the way up, and the figure with the correction settled was not reached in 900 ns.

At the crossed corners (benches/crossed/crossed.toml's dll_master_tb by `signoff sim`, extracted lines, runs of 2026-12-21) the kept circuit gives:

| figure | ss_cold | ff_hot |
|---|---|---|
| dll_static_phase_error_ps | +8.25 (+14.15 in run 3) | +7.15 (+14.45) |
| dll_pfd_input_error_ps | +9.9 | +1.2 |
| dll_lock_time_ns | 507.41 | 490.32 |
| dll_vctrl_lock_v | 0.609 | 0.402 |
| dll_error_spread_after_lock_ps | 1.9 | 1.1 |
| slave_error_ps | 7.1 | 8.8 |
| CPU s | 808 | 837 |

vctrl at lock at ff_hot stays below the 0.45 V bottom of its window, as in run 3 (0.401 V). ss_rc_bcs and ff_rc_wcs were not run.

Status at the fifth look: +7.1 / +3.25 / +13.45 ps at tt / ss / ff (bench reading), against 3 ps. The terms named then were the correction loop's lag behind the start voltage and the drawn line's rise and fall difference at ff. The second was wrong (sixth look).

## Sixth look: both edges, and the error read with the correction settled

Two changes went in together (runs of 2026-12-22, dll_master_tb and scratch copies of it by `signoff sim` on a scratch configuration with the blocks bench's leaf cells, both lines extracted, every other block schematic):

- dll_pfd compares both edges (dll-pfd-both-edges.md). The rise and fall difference at ff comes mostly from lin's 47 % duty, not from the drawn line or ripple on vbp, and a detector on each edge pair puts the loop where the two errors cancel.
- dll_cp's correction loop no longer slews behind vctrl, is preset while start is high and held while the line slews, and dll_master_tb reads the phase only once the correction has settled (dll-correction-settling.md).

A 1 µs closed-loop run with the new PFD and the new compensation, before the hold and the 128-period lock count, shows how far the reading moves as the correction settles (scratch copy of dll_master_tb printing every 50 ns; 1753 / 1730 / 1824 CPU s at tt / ss / ff):

| static phase error | tt | ss | ff |
|---|---|---|---|
| at 450 ns | +8.55 ps | +8.9 ps | −2.7 ps |
| at 550 ns | −2.25 | +11.0 | −0.3 |
| at 750 ns | −1.4 | +0.45 | +0.1 |
| at 950 ns | −0.8 | −0.45 | +0.05 |
| fb − refp, rising / falling edges, at 950 ns | −0.6 / +3.3 ps | +1.5 / +1.7 ps | −6.1 / +8.5 ps |
| lock (64 periods) | 373 ns | 441 ns | 318 ns |

At ff the two detectors now hold the rising and falling PFD input errors at −6.1 and +8.5 ps, and the line's average lands within 0.1 ps of a period.

The bench as committed (hold, lock after 128 periods in the window, phase read once ncor has stayed within 0.5 mV of its final value for 64 periods):

| figure | tt | ss | ff |
|---|---|---|---|
| dll_lock | 1 | 1 | 1 |
| dll_lock_time_ns | 589.48 | 726.53 | 478.92 |
| dll_settle_time_ns | 731.37 | 1025.4 | 506.17 |
| dll_static_phase_error_ps | -1.3 | 0.0 | +0.8 |
| dll_pfd_input_error_ps (rising edges) | -1.1 | +2 | -5.7 |
| dll_error_spread_after_lock_ps | 2.2 | 2.8 | 1 |
| dll_vctrl_lock_v | 0.50641 | 0.55845 | 0.45819 |
| slave_delay_ps | 312.8 | 314 | 313.8 |
| slave_error_ps | 0.7 | 6.5 | 6.6 |
| CPU s | 1348 | 1672 | 1058 |

strobe_path_tb started at that vctrl, code 64, coarse 0 (`signoff sim` on the scratch configuration with the cells strobe_path_tb places, 2026-12-22): strobe_path_rise_ps 2210 / 2019.2, strobe_path_fall_ps 2216.2 / 2026.4 and strobe_clk_rises_on_dqs_rise 1 / 1 at tt / ff, vctrl over the measured cycle 0.50813 / 0.45863 V (143 / 171 CPU s). ss was not run.

Status: -1.3 / 0.0 / +0.8 ps at tt / ss / ff, within 3 ps at every corner with the correction settled, so the row leaves signoff/pending. The crossed corners were not rerun (crossed_dll_static_phase stays). dll_lock still rises before the correction has settled (dll-correction-settling.md).
