# Synthesis check: latches and undriven variables that check does not see

Yosys `check` after read_slang passed planted files that should have failed:

- An incomplete assignment in always_comb does not become a latch cell. read_slang builds it as a multiplexer fed back on itself, which check reports only as a logic loop.
- A variable that is never assigned, or an output assigned only in part, is driven by read_slang from an all-x `$buf`. The net then has a driver, so check finds nothing. Nets declared with `wire` and left open are still reported.

Fix: scripts/synth_logic.tcl fails on any logic loop as well as on latch cells (`check -nolatches` after synthesis), and searches the elaborated netlist for `$buf` cells with an x in their input, naming the variable. Each rule was tried on a copy of the RTL with a planted file (doc/logic.md, Synthesis).
