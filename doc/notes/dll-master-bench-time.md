# dll_master_tb: run time

**Failed.** The master bench locks dll_master from its start voltage under the lane's bias loads, at a 20 ps maximum step, and stops 24 periods after lock rises. That is about 430 ns of simulated time at tt, 515 ns at ss and 380 ns at ff. Run alone through `signoff sim` it took 610 / 629 / 507 CPU s at tt / ss / ff against 5 CPU minutes, and CI runs it seven times. No change to the step, the solver options or the stimulus brought it under 5 minutes without moving its figures, so the bench is unchanged.

The runs below are of 2026-12-21, on a host whose 8 cores were shared with other runs, so like runs differ by up to about 10 % in CPU. The two lines are extracted (signoff's extraction of build/layout), every other block is its schematic. Whole runs went through `signoff sim` on a scratch configuration holding the blocks bench's leaf cells and drawn lines. Partial runs and the step runs are plain ngspice runs of the deck that `signoff sim` composed for tt, with the control block changed.

## Where the time goes

Nearly all of it is the evaluation of the PSP models. The bench holds 680 PSP instances, 283 of them in the lock detector and 240 in the PFD. The plain run of the bench at tt took 25,388 time points and 106,187 Newton iterations, about 6 ms an iteration, and 587 s of its 651 s of analysis went into loading the matrix, where the models are evaluated. Three quarters of its steps were at the 20 ps limit, the rest shorter.

A larger step takes fewer time points but more iterations at each, so it saves little, and it moves the figures:

| maximum step, tt | CPU s | time points | iterations | lock time | static phase error | PFD input error | spread after lock | slave error |
|---|---|---|---|---|---|---|---|---|
| 10 ps | 898 | 46,782 | 178,294 | 396.76 ns | +16.1 ps | +11.2 ps | 0.1 ps | 4.9 ps |
| 20 ps (bench) | 636 | 25,388 | 106,187 | 395.52 ns | +15.35 ps | +10.5 ps | 0.5 ps | 4.6 ps |
| 50 ps | 520 | 14,774 | 80,368 | 401.83 ns | +24.35 ps | +18.7 ps | 2.1 ps | 9.6 ps |

At ff the 10 ps step gave 346.26 ns, +25.25 ps, +10.2 ps, 0.1 ps and 13.2 ps for the same five figures, against 345.02 ns, +24.0 ps, +9.2 ps, 1.0 ps and 12.9 ps at 20 ps (762 CPU s against 507).

The first 150 ns at 50 ps and at 100 ps cost the same (191 and 198 CPU s), because the truncation error then holds the step near 30 ps. Between them, vctrl parted by 8 mV within the first 100 ns.

Solver options were tried on the first 60 ns at tt, against the bench as it is:

| change | CPU s | time points | iterations | vctrl at 60 ns | mean PFD input error, 50 to 60 ns |
|---|---|---|---|---|---|
| none | 78.1 | 3572 | 15,373 | | |
| KLU | 76.3 | 3572 | 15,376 | same within 1 µV | same |
| vntol 1e-4, abstol 1e-10 | 81.4 | 3572 | 14,753 | same within 1 µV | same |
| reltol 1e-2 | 82.6 | 3572 | 14,483 | +3 µV | same |
| method gear | 88.1 | 3581 | 16,174 | −3.1 mV | +6.2 ps |
| 200 ps step, reltol 5e-3, trtol 20 | 50.0 | 792 | 8824 | +115 mV | |
| clock with tanh edges | 66.0 | 3022 | 13,866 | −0.1 mV | +0.3 ps |

## Lock at a coarse step, then a fine run

A stopped transient can be continued in a second circuit in the same ngspice run. `wrnodev` writes an .ic line for every node except the devices' internal nodes, at six significant digits, and `listing r` writes the expanded circuit as a runnable deck, which is sourced with the .ic file behind it. The listing drops .temp, so the temperature must be written back (the instance temperature of a resistor gives it), and the sources restart at zero, so the run must stop on a whole clock period and the start source must be held low. Nothing but node voltages carries over. The PFD and the lock detector keep their state only because it is held on their nodes. Run at 20 ps to 30 ns and continued for 20 ns, the restart put vctrl within 0.06 mV of the unbroken run.

This does not pay here. The lock run is the part that costs, and it cannot be coarse. The window check passed for good at 317 ns at tt and lock rose about 64 reference periods later, so a coarse lock run carries its error into the lock time (6.3 ns late at 50 ps, with vctrl up to 5 mV off during the slew). Even the whole run at 50 ps took 520 CPU s at tt, and the loosest setting tried (200 ps, reltol 5e-3, trtol 20) still needs 0.83 CPU s a simulated ns, about 360 s for the tt run, so no split between a coarse and a fine step can reach 300 s.

## Clock with tanh edges

The bench clock is a pulse source, and each of its corners is a breakpoint where ngspice restarts with a short first-order step. A clock with tanh edges of the same 10 to 90 % time (24 ps) and the same mid-supply crossings took 15 % fewer time points and 11 to 20 % less CPU, but it moved the figures at ff by more than their resolution, so it was withdrawn:

| figure | tt, pulse | tt, tanh | ss, pulse | ss, tanh | ff, pulse | ff, tanh |
|---|---|---|---|---|---|---|
| dll_lock_time_ns | 395.52 | 395.52 | 479.97 | 479.97 | 345.02 | 345.02 |
| dll_vctrl_lock_v | 0.50454 | 0.5045 | 0.55631 | 0.55639 | 0.45598 | 0.45617 |
| dll_static_phase_error_ps | 15.35 | 15.8 | 11.95 | 11.8 | 24.0 | 21.6 |
| dll_pfd_input_error_ps | 10.5 | 10.6 | 7.4 | 7.5 | 9.2 | 7.5 |
| dll_error_spread_after_lock_ps | 0.5 | 0.8 | 0.7 | 0.8 | 1.0 | 3.0 |
| slave_delay_rise_input_ps | 317.1 | 317.3 | 310.9 | 310.8 | 325.4 | 324.7 |
| slave_delay_fall_input_ps | 316.5 | 316.6 | 321.8 | 321.7 | 313.7 | 313.5 |
| slave_delay_ps | 316.8 | 316.95 | 316.35 | 316.25 | 319.55 | 319.1 |
| slave_error_ps | 4.6 | 4.8 | 9.3 | 9.2 | 12.9 | 12.2 |
| CPU s | 610 | 490 | 629 | 539 | 507 | 449 |

dll_lock is 1 in every run. The pulse columns are the bench as it stands and agree with README's results table. The tanh edge is not resolved at 20 ps. At a 10 ps step at ff the two clocks agree within 0.5 ps (static phase error +25.25 ps with the pulse and +24.75 ps with tanh edges, PFD input error +10.2 ps, spread after lock 0.1 ps and lock time 346.26 ns with both).

## What is left

- The bench still takes 507 to 629 CPU s a run. Its cost is set by the simulated time and the number of transistors, so 5 minutes needs a shorter lock from the start voltage or fewer devices in the master, which are design changes, not bench changes.
- With the lines extracted, the 20 ps step is no longer within 0.5 ps of a 10 ps step. From 20 to 10 ps the static phase error moves by +0.75 ps at tt and +1.25 ps at ff, the PFD input error by +0.7 and +1.0 ps, and the lock time by one period at both. ss was not run at 10 ps.

## Both-edge PFD and a settled read

Since the PFD compares both edges (200 more transistors, dll-pfd-both-edges.md) and the bench runs until the pump's correction has settled (dll-correction-settling.md), dll_master_tb takes 1348 / 1672 / 1058 CPU s at tt / ss / ff (runs of 2026-12-22 by `signoff sim` on a scratch configuration, lines extracted), against 610 / 629 / 507 CPU s before. Its simulated time is now set by the correction's settling, 731 / 1025 / 506 ns after start, plus the 64 quiet periods the read waits for.
