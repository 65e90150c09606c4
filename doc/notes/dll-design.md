# Master/slave DLL, first cut

The master locks four delay segments to one 1250 ps period of ck800. A segment is two dll_cell stages, each an inverter starved on both sides (NMOS starving device on vctrl, PMOS starving device on vbp from the dll_bias replica leg), and the segment inverter (PMOS 2 µm, NMOS 1 µm). Each edge passes one starved rise and one starved fall in every segment. The slave is one segment on the same vctrl and vbp, a quarter period with an inverted output.

## Ports

| block | ports | notes |
|---|---|---|
| dll_cell | in out vctrl vbp vdd vss | delay falls as vctrl rises; input about 3.0 fF |
| dll_bias | vctrl vbp vdd vss | replica leg, about 33 µA at vctrl 0.55 V (tt) |
| dll_master_line | in out tap3 tap2 tap1 tap0 vctrl vbp vdd vss | tapN after segment N (tap0 first, tap3 after the fourth). out is tap3 through one cell and a segment inverter, the load a fifth segment would present; it feeds the PFD |
| dll_slave_line | in out vctrl vbp vdd vss | one segment, inverting; its load should be one dll_cell input |
| dll_pfd | ref fb start arm up up_b dn dn_b vdd vss | both edges, one detector each into the same outputs (dll-pfd-both-edges.md); ref first gives up, fb first gives dn; start high clears it and each detector masks its own first ref edge after start falls; arm high clears it, and each detector restarts half a period from its own edges with no mask (dll-pfd-arm.md) |
| dll_lockdet | ref fb arm lock vdd vss | lock after 128 consecutive ref cycles with the fb edge inside a window of about ±35 ps (ff) to ±55 ps (ss) around ref (dll-lockdet-window.md); any cycle outside, or arm, clears it |
| dll_master | ck800 start arm vctrl vbp lock vdd vss | start high clamps vctrl to 6/7 vdd and clears the PFD, which then masks one ref edge; the pump's hold keeps lock cleared until its correction is let go (dll-correction-settling.md); arm clears the PFD and lock without touching vctrl and without a mask, so it is only right near lock and must be low when start falls (dll-logic-start.md) |

## Loop

The reference buffer drives the line and the PFD's reference path through twin cells and segment inverters, so the line input and the reference path see the edges of a tap. The reference path repeats the line's output stage (one cell and a segment inverter), so the PFD compares tap3 with the line input. The filter is 3.3 pF of cap_cmim. The per-cycle gain Icp·Kdl/C is about 0.04 at tt, 0.02 at ss and 0.06 at ff (20 µA, line slopes from the cell sweep), below 0.1.

The bias is five dll_bias legs in parallel, so that vbp follows vctrl under the deskews' gate load (dll-bias-loads.md).

The start clamp is a switched rppd divider (60 µA only while start is high) and a transmission gate. At 6/7 vdd (1.03 V tt, 0.98 V ss, 1.08 V ff) the scratch cell sweep gives segments of about 160, 230 and 115 ps, so a line of about 640, 920 and 460 ps: above three PFD blind times at ff (the up and dn pulses are 94 ps or more there) and below 0.8 of a period (1000 ps) at ss. The line bench was not run at the start voltage.

## Results (schematic)

Runs of 2026-12-19 by `signoff sim` on a scratch configuration, schematic of every dll block and the cp group's dll_cp.

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| master_line_delay_ps at the cell-sweep lock vctrl (0.542, 0.614, 0.487 V) | 1293 | 1308 | 1280 | benches/blocks/dll_line_tb.sp |
| segment spread, largest minus smallest | 1.5 ps | 0.7 ps | 2.8 ps | benches/blocks/dll_line_tb.sp |
| line input to PFD input delay minus line delay | −0.7 ps | −1.0 ps | −0.9 ps | benches/blocks/dll_line_tb.sp |
| dll_lock | 1 | 1 | 0 | benches/blocks/dll_master_tb.sp |
| dll_lock_time_ns | 265 | 261 | none | benches/blocks/dll_master_tb.sp |
| dll_vctrl_lock_v | 0.539 | 0.607 | 0.485 | benches/blocks/dll_master_tb.sp |
| dll_static_phase_error_ps (signed, line minus 1250 ps) | +74.5 | +93.3 | +65.4 | benches/blocks/dll_master_tb.sp |
| slave_delay_ps | 329.5 | 335.4 | 330.2 | benches/blocks/dll_master_tb.sp |
| slave_error_ps | 20.8 | 26.2 | 27.1 | benches/blocks/dll_master_tb.sp |
| CPU time of the master bench | 393 s | 320 s | 344 s | benches/blocks/dll_master_tb.sp |

After the PFD driver change (dll-static-phase-error.md), runs of 2026-12-20, same bench, schematic:

| figure | tt | ss | ff |
|---|---|---|---|
| dll_lock | 1 | 1 | 1 |
| dll_lock_time_ns | 247 | 225 | 219 |
| dll_vctrl_lock_v | 0.547 | 0.629 | 0.492 |
| dll_static_phase_error_ps | +13.6 | +11.5 | +3.6 |
| slave_error_ps | 6.2 | 8.9 | 13.1 |
| CPU time | 357 s | 270 s | 392 s |
| pfd_cp_zero_offset_ps (benches/blocks/dll_pfd_cp_tb.sp) | +7.3 | +5.2 | +7.5 |

The master bench runs 600 ns. The ff run printed dll_lock = 1 although lock never rose; the bench now judges lock from the peak of the lock node. After that change only tt was rerun (same figures, 307 CPU s); the ss and ff columns come from the same circuit files with the earlier lock check.

With the arm fix (dll-pfd-arm.md), five bias legs (dll-bias-loads.md), the mirrored lock detector (dll-lockdet-window.md) and the lane's bias loads on the bench, runs of 2026-12-20 of dll_master_tb on the schematic, 20 ps maximum step, stopping 24 periods after lock:

| figure | tt | ss | ff |
|---|---|---|---|
| dll_lock_time_ns | 423 | 527 | 362 |
| dll_vctrl_lock_v | 0.548 | 0.631 | 0.491 |
| dll_static_phase_error_ps | +9.4 | +2.7 | +7.8 |
| dll_pfd_input_error_ps | +9.8 | +2.5 | +10.0 |
| dll_error_spread_after_lock_ps | 0.1 | 4.0 | 0.1 |
| slave_error_ps | 4.3 | 3.9 | 8.3 |
| CPU time | 888 s | 1042 s | 811 s |

Every column carries 66 starving devices a side per deskew (the deskew with its coarse port). dll_error_spread_after_lock_ps is the spread of the PFD input error over the periods from lock to the end of the run. The CPU times are from this host.

## Open

- The standing phase error (dll-static-phase-error.md) is above its 3 ps budget at tt and ff; the slave is within 25 ps at every corner. Most of it at tt and ff is the pump's charge per reset pulse under real edges, and the correction loop's lag after the start adds to it.
- The master bench takes 13 to 18 CPU minutes a corner at the 20 ps step it needs, against about 5 for the whole blocks bench.
- At ss the error still approaches its static value after lock (4 ps over the 24 periods against 2 ps).
- The lock detector's window is a pair of inverters and scales with the corner, from about ±35 ps at ff to ±55 ps at ss (dll-lockdet-window.md).
