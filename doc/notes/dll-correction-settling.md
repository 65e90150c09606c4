# dll_cp: correction read while it still slews

**Failed, partly fixed.** dll_master_tb read the master's static phase error 24 periods after lock, while the pump's correction loop was still slewing. start clamps vctrl near 1.03 V, above the error amplifier's input range, and the old amplifier's 1 µA tail slewed its 2.4 pF Miller capacitor at about 0.4 V/µs. With the correction settled first, tt came out at +1.15 ps against +7.1 ps as read, and because the logic starts training when dll_lock rises, it trained on a strobe that walked by about 6 ps.

## Cause

The correction loop compares the replica pump's node sense with vctrl, and the Miller capacitor sat on sense. sense could therefore follow vctrl only as fast as the amplifier's tail charged that capacitor. After start, vctrl falls about 0.5 V in 250 to 350 ns, so ncor (the correction devices' gate) ran to its rail and was still 0.09 to 0.10 V off its settled value at lock (dll-static-phase-error.md, fifth look).

## Fix

The circuit now has three parts:

- Compensation. The 2.4 pF Miller capacitor is gone. ncor carries 0.6 pF to ground as the dominant pole, and sense is tied to vctrl through 25 kΩ of rppd, so the replica follows vctrl without the amplifier and the amplifier only trims ncor. At balance the resistor carries the amplifier's offset over 25 kΩ only. 150 fF from sense to vctrl carries vctrl's ramps to sense.
- Preset. While start is high the replica's correction device is diode-connected (sense to ncor) and the resistor to vctrl is open, so ncor sits near its working current for a vctrl near 0.55 V. The operating point of the closed-loop bench solves that state. In the lane, start is high for 16 cycles of phy_seq's clock, and a preset from power-up within that time was not simulated.
- Hold. A 1 µA ramp on 0.73 pF, charged while start is high, keeps the amplifier's tails off for about 0.3 to 0.6 µs after start (the proxy below), so ncor is not dragged along by the slew. The same signal (hold, a new output of dll_cp) keeps dll_lockdet cleared in dll_master, and lock needs 128 periods in the window instead of 64, so dll_lock rises at least 160 ns after the correction is let go. At the operating point with start low, as in the lane and strobe_path_tb, the ramp is discharged, hold is low and the loop starts settled at the given vctrl.

dll_cp's ports are now `up up_b dn dn_b start vctrl hold vdd vss`. Every bench that places dll_cp ties start low and leaves hold open.

## Attempts on a proxy

The master's vctrl from a 1 µs closed-loop run (dll-static-phase-error.md, sixth look) was replayed as a piecewise-linear source into dll_cp alone, at tt, ss and ff, schematic, by `signoff sim` on scratch decks (runs of 2026-12-22, about 1 CPU minute each). The table gives the time after which ncor stays within 1 mV of its value at 950 to 1000 ns, and its largest move above that value.

| variant | settled, tt / ss / ff | largest excursion above the end value, tt / ss / ff |
|---|---|---|
| Miller compensation, as before | not run on this proxy | on a linear ramp from 1.03 V to the lock voltage in 300 ns, still 20 mV off at 900 ns at tt (scratch) |
| ncor 0.6 pF, 25 kΩ sense return, preset while start (first run) | 729 / 917 / 535 ns | 48 / 31 / 51 mV |
| the same, ncor 0.3 pF | 777 / 907 / 571 ns | 66 / 44 / 66 mV |
| ncor 0.3 pF, 12.5 kΩ | 725 / 919 / 549 ns | 52 / 36 / 51 mV |
| 0.66 pF from sense to vctrl | 777 / 945 / 695 ns | 51 / 38 / 57 mV |
| tails three times, folds twice | 821 / 1000 / 605 ns | 87 / 64 / 80 mV |
| amplifier's vctrl input through a matched 25 kΩ and 150 fF | 729 / 903 / 537 ns | 29 / 18 / 27 mV |
| hold on 0.73 pF (kept) | 689 / 931 / 491 ns | 0.5 / 0.6 / 0.7 mV |

Faster amplifiers made larger swings and rang. With hold, ncor no longer swings up as vctrl arrives, but it drifts by about 8 to 10 mV below its preset while the tails are off, and the loop then takes 250 to 370 ns to come within 1 mV. The small-signal settling of the loop (about 150 ns a decade at ss) sets the time, not the slew.

## Results

dll_master_tb by `signoff sim` on a scratch configuration with the blocks bench's leaf cells, both lines extracted and every other block schematic, on the circuit as committed (runs of 2026-12-22):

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

dll_settle_time_ns is the time from start's release until ncor stays within 0.5 mV of its mean over the three periods read, and the bench reads only once that has held for the last 64 periods. The first bench run took 1 mV over the three periods read as settled, with the dn driver's NMOS still at 1.2 µm (dll-pump-drivers.md). It gave 601.55 / 730.42 / 486.19 ns and −2.35 / −1.6 / +0.45 ps (1094 / 1252 / 956 CPU s). At tt ncor was still drifting by about 4 mV, which is why the bench now waits for 64 quiet periods; on that criterion tt gave 731.37 ns and −0.8 ps (1435 CPU s).

The correction no longer slews. On the proxy ncor stays within 11 to 24 mV of its end value from start on (last row of the proxy table), against 0.09 to 0.10 V off at lock before. The loop is still slow in small signal, and at every corner dll_lock rises before the correction has settled.

## What is left

- dll_lock rises 142 / 299 / 27 ns at tt / ss / ff before ncor has settled within 0.5 mV, against the rule that lock reaches the logic only once the correction has settled (signoff/pending, dll_lock_after_settling). The phase moves by about 1.5 ps at tt over that time (−2.35 ps read at 0.60 µs against −0.8 ps settled, both with the dn NMOS at 1.2 µm). At ss the correction settles only 1025 ns after start, past the 1 µs budgeted for the DLL, so no hold or lock count could meet both there with this loop, and faster loops rang (proxy table). A settle condition on ncor itself, or a correction loop with a faster small-signal response, is the next step.
- dll_master_tb costs 1348 / 1672 / 1058 CPU s a run against 507 to 629 before: the PFD has 200 more transistors and the bench runs until the correction has settled.
- A preset from power-up within start's 16 cycles, and the crossed corners, were not simulated. The lane and the blocks run were not run on this circuit, nor dll_pfd_cp_tb. strobe_path_tb at tt and ff was (dll-static-phase-error.md).
