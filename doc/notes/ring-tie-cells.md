# Rings without reset: a tie cell per flip-flop

**Failed.** Every flip-flop of the kit's library has a reset pin, so the 1,088 ring flip-flops of rd_fifo and ser16to8, which had no reset, each got their reset pin tied high through a tie cell of their own (ORFS's repair_tie_fanout places one tie cell per pin). That was 1,092 of the 19,506 instances after the clock tree, against the budget of 18,000 (flow run of 2026-12-21, 06:40).

A run with SKIP_REPAIR_TIE_FANOUT left one tie cell driving all 1,088 reset pins across the core, and the resizer did not buffer that constant net. A reset pin on a long, weakly held net can be pulled by coupling, so that setting was not kept.

**Fix.** The rings take a reset: ser16to8's from the core reset, rd_fifo's from the reader's reset (rrst_n), which is released long before the writer can run, so its release never meets a wclk edge. flow/constraint.sdc names u_fifo.ring among the core to rdclk crossings for that release. The next run had 18,722 instances and no tie cells on the rings (flow run of 2026-12-21, 07:13).

In tb/unit_rd_fifo.sv the check that rd_fifo's outputs are known with no wclk then failed although every output was 0: Icarus 13 reported the 147-bit concatenation of the known outputs as unknown. The check now takes each output alone.
