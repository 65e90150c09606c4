# deser8: 1:8 deserialiser

deser8 (`d clk rst_b q7 q6 q5 q4 q3 q2 q1 q0 rdclk vdd vss`) shifts the slicer's decisions in on each rising edge of its clock and hands the logic an 8-bit word with rdclk = clk / 8. Two per bit, one per slicer; each is clocked by the opposite sampling clock of its slicer, so d is stable around clk's rising edge.

| port | dir | role |
|---|---|---|
| d | in | slicer q; one inverter input (0.2/0.4 µm), about 1 fF (estimate from gate area) |
| clk | in | sampling clock; d is taken on the rising edge. Drives two NAND2 inputs and the word-clock latch, about 4 to 5 fF (estimate from gate area) |
| rst_b | in | active low, synchronous: sampled on clk rising, one clk rising edge while low clears the divider |
| q7 ... q0 | out | word; q0 the oldest (first received) bit, q7 the newest. Inverter outputs (0.5/1 µm) |
| rdclk | out | clk / 8, 50 % duty, three-inverter buffer (last 2/4 µm) |
| vdd, vss | supply | 1.2 V ±5 % |

## Circuit

| part | what it does |
|---|---|
| flip-flop | static master-slave: transmission-gate latches (0.2 µm) with clocked-inverter keepers (0.15 µm), 16 transistors. Static because the sampling clock comes from the read strobe and stops between bursts: the last word and the divider phase must survive a stopped clock, which TSPC's dynamic nodes would not. |
| clocks | clk → NAND2(clk, vdd) + inverter gives ca/cab for the shift register and divider; NAND2(clk, len) + inverter gives cw/cwb for the word register, so both clocks have the same two-gate insertion. len is a latch open while clk is low, so cw has no glitch. |
| shift register | 8 flip-flops on ca; sr0 takes d (through two small inverters), sr7 the oldest bit |
| divider | Johnson counter j0..j3 on ca, j0 ← not j3, synchronous reset to 0000 by NOR gates on all four inputs |
| word register | 8 flip-flops on cw, q7 ← sr0 ... q0 ← sr7; cw pulses once in eight cycles (load = state 0000) |
| rdclk | not j0 |

390 MOSFETs. A word register on rdclk's own edge was not used: it would change q at the edge the logic samples on.

## Timing

Edges are counted from the first clk rising edge at which rst_b is sampled high (edge 1).

| event | clk rising edge |
|---|---|
| divider leaves 0000 | 1 |
| word loads (q changes) | 1, 9, 17, ... (rdclk falls on the same edges) |
| rdclk rises | 5, 13, 21, ... |
| first word wholly after reset | loaded on edge 9: q0 = bit sampled on edge 1, q7 = bit of edge 8 |

The word loaded on edge 1 holds the bits of edges −7 to 0 (the shift register is not reset). During reset rdclk is high. The logic samples q on rdclk's rising edge, four clk cycles after q changes and four before the next change. Setup = 5000 ps + t(clk→rdclk) − t(clk→q), hold = 5000 ps − that difference. The other deser8 of the bit runs on the opposite clock, so its q changes 625 ps earlier or later against the same rdclk: its setup and hold are those below ± 625 ps. rst_b must meet setup to the rising edges of both clocks.

## Results (schematic)

Runs of 2026-12-19 by `signoff sim` on benches/blocks/deser8_tb.sp, schematic of deser8: clk 800 MHz, 50 ps edges, 200 Ω source; d a PRBS7 pattern (x^7 + x^6 + 1, seed 7f) through 500 Ω and 5 fF, changing 200 ps after each clk falling edge; rst_b rises 625 ps after clk edge 9; 10 fF on each q, 20 fF on rdclk.

| figure | tt | ss | ff |
|---|---|---|---|
| deser8_words (compared at rdclk rising) | 7 | 7 | 7 |
| deser8_word_errors | 0 | 0 | 0 |
| deser8_bit_errors | 0 | 0 | 0 |
| deser8_rdclk_delay_ps, clk → rdclk rising | 485 | 672 | 358 |
| deser8_q_delay_ps, clk → q | 307 | 429 | 226 |
| deser8_setup_ps at rdclk rising | 5178 | 5243 | 5132 |
| deser8_hold_ps | 4822 | 4757 | 4868 |
| deser8_energy_fj_per_bit (vdd charge over 40 cycles, one bit a cycle) | 122.6 | 106.4 | 141.3 |

The energy includes the output drivers into their loads and not the clk source. With the slicer of the bit, the RX budget of about 0.3 pJ/bit leaves about 175 fJ a decision for the slicer at tt.

Data window at the d pin, ss (scratch copies of the ss deck with the whole d pattern moved, schematic): no errors with d changing 125 ps before or 125 ps after clk's rising edge (mid-swing), errors with d changing 25 ps before or 25 ps after it. In the lane d changes about 625 ps plus the slicer's decision time (≤ 300 ps) after clk rises, so setup is at least about 325 ps against 125 ps needed. tt and ff were not scanned.

The word check was run against two broken copies of the deck in a scratch folder (ff): the expected bits shifted by one edge gave 7 of 7 words wrong, and d tied to ground through 10 Ω gave 7 of 7 words wrong. Neither is a project test yet.

## Open

- Clock input capacitance and d input capacitance are estimates from gate area, not measured.
- Behaviour with rst_b released inside the setup window of a clk edge was not simulated; the divider then starts on that edge or the next.
