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
