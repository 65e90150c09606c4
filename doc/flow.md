# Logic flow

The control logic (rtl/, top phy_logic) is taken through the stock OpenROAD-flow-scripts flow of the kit's ihp-sg13g2 platform by `make -s flow`, which runs flow/flow.sh. The script runs the flow from synthesis to the final routed database in build/flow, then times the routed design at the slow and the fast corner, one corner loaded at a time, and prints the figures that signoff judges as `name = number`.

| file | job |
|---|---|
| flow/flow.sh | runs the flow, then flow/report.tcl once per corner, and prints the figures |
| flow/config.mk | the design's flow settings |
| flow/constraint.sdc | clocks, derate, port budgets and the named crossings |
| flow/report.tcl | sign-off timing of the routed design at one corner, the routing checks, the crossing check and the derate check |
| flow/make_tracks.tcl, flow/fastroute.tcl | routing tracks on the cells' grid and the global router's layer adjustment |

## Clocks and crossings

| clock | port | period | source |
|---|---|---|---|
| core | clk | 10 ns | the die's core clock |
| rdclk | rdclk | 10 ns | the deserialisers' word clock, from the read strobe |
| ck200 | clk200 | 5 ns | returned by ser8, from the same source as core at an unknown phase |

No exception groups the three clocks. Instead every path between two of them must end at one of the crossings below, each held to 5 ns of data path with no clock latency and with no hold check. report.tcl cuts the named crossings and then looks for any path left between two clocks, and if it finds one the flow fails.

| from | to | end points | scheme |
|---|---|---|---|
| rdclk | core | u_fifo.wgray_meta, u_fifo.overflow_meta | two-flop synchronisers |
| rdclk | core | u_fifo.rdata, u_fifo.rvalid | FIFO memory and written flags, read while the synchronised pointers hold them still |
| core | rdclk | u_fifo.rgray_meta | two-flop synchroniser |
| core | ck200 | u_ser.wgray_meta | two-flop synchroniser |
| core | ck200 | u_ser.byte_out | ring slots, read 15 to 30 ns after they were written |
| rst_n, dll_lock | all | reset synchronisers, u_seq.lock_sync | asynchronous inputs |

## Corners and derate

The flow repairs at both corners at once (CORNERS = slow fast), with the platform's Liberty at 1.08 V and 125 °C (slow) and 1.32 V and −40 °C (fast). The SDC applies an on-chip-variation derate of 5 % (late delays ×1.05, early ×0.95) to cells and wires, so the flow repairs with it in place. report.tcl reads the routed database with the wiring that OpenRCX extracted, loads one corner's Liberty, and reports the worst setup and hold slack. It prints derate_pct as measured, not as set: the arrival time of the worst register-to-register path with the derate, against the same with the derate removed, the smaller of the late and early figure.

drc_violations is the detailed router's violation count after its last iteration (from its log) plus the antenna violations that check_antennas finds in the final database. A missing database, log, Liberty or count stops the script with an error, and so does any figure that is not printed exactly once as a number. The procedures that make these figures are in flow/checks.tcl, with known-answer tests in tests/test_flow_checks.py on a two-clock netlist in OpenSTA (a 5 % derate reads 5.00 and a 10 % one 10.00, no derate 0, a swapped one −5; an unnamed crossing is found; the last of several violation counts is taken; a missing log or count fails).

## Results

The whole logic is about 55,000 instances after the clock tree and hold repair, and the flow takes far longer than CI has. Synthesis to global routing takes about 25 minutes of wall time on 8 cores, and detailed routing then needs one to two CPU hours for each full iteration (doc/notes/flow-run-time.md, with three recorded attempts). In CI the flow bench is stopped by its 45-minute limit, so the six flow rows stay in signoff/pending.

Attempt 3 (`flow/flow.sh`, 2026-12-20 from 22:40, this commit's RTL and settings) reached detailed routing. On its global-routing database, with wiring estimated from placement (not extracted) and the SDC's derate, the same timing procedure as report.tcl gave:

| figure | slow | fast |
|---|---|---|
| worst setup slack | −0.335 ns | +2.708 ns |
| worst hold slack | +0.316 ns | +0.044 ns |
| derate in effect, late / early | 5.00 / 5.00 % | 5.00 / 5.00 % |
| paths between clocks outside the named crossings | none | none |

The one failing path group at the slow corner is the register read: from a register such as force_codes through the 8-bit address decode and read multiplexer to reg_rdata, 6.5 ns of logic after a core clock tree of 1.69 ns, against an output budget of 2 ns at the port. The constraint counts the launching flip-flop's tree but not the tree of the core's flip-flop that takes reg_rdata, so it is pessimistic by about that tree. A registered read, or a port budget set against a virtual clock that carries the core's tree, is the next step. Global routing used 50 % of Metal2 and 42 % of Metal3 with no overflow, 2.78 m of wire. Detailed routing was still in its first iteration when these figures were written, and no sign-off figure of the routed design exists yet.
