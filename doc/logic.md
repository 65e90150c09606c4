# Logic

The logic runs on the 100 MHz core clock (clk). Read words arrive from the deserialisers on rdclk, 144 bits a cycle (16 per line), and cross into clk through rd_fifo. The PRBS7 checkers, the calibration and the training all work on the clk side of that FIFO. Write words leave on clk200 through ser16to8, after DBI encoding. phy_regs holds the control, status, codes and counters behind an 8-bit word-addressed register bus.

Every flip-flop has an asynchronous active-low reset. Each module expects its reset to be released synchronously to the clock it names, so the top synchronises rst_n into clk, rdclk and clk200. ser16to8 takes the clk reset on its write side and the clk200 reset on its read side. The datapath modules have no latches and no initial blocks, and every output is defined from reset onwards.

## PRBS7

The polynomial is x^7 + x^6 + 1 in the Fibonacci form of `solidstrobe.prbs.prbs7`, so the RTL and the Python lane agree bit for bit. The 7-bit state holds the next seven bits to be sent, the earliest at bit 6. Each step sends bit 6 and shifts in bit 6 XOR bit 5 at bit 0. A seed of 0x7F therefore starts 1111111 0000001 0000011.

prbs7_gen shows the WIDTH bits of its current state on data, data[0] earliest, and steps WIDTH bits on each enabled clock. The seed is taken at reset. Because a flip-flop with a variable asynchronous load is not in the standard-cell library, the state resets to zero with a flag, and until the first clock the outputs are computed from the seed input. The seed must therefore be steady around reset release.

prbs7_chk predicts each word from the previous one while align is 1, taking its state from the last seven received bits, and clears its counters. locked rises after two words in a row match their prediction and is held after align falls. A word of zeros never counts as a match, because a line stuck at 0 would otherwise lock on the all-zero state of the register. From then on the checker steps its own state once per valid word and no longer follows the data, so a slip of one UI shows up as errors (about half the bits). bits and errors are counters of COUNT bits (32 by default) that saturate. eye_train's eighteen checkers use COUNT = 1, a sticky error flag, because training only asks whether a point passed. WIDTH must be at least 7.

## Write path

dbi_enc inverts a byte with more than four zeros and pulls dbi_n low, so at most four of the nine lines (eight DQ and DBI) are low in any UI. dbi_dec undoes it.

ser16to8 carries the nine lines' 16-bit words from clk into clk200 as bytes, low byte first. clk200 runs at exactly twice clk, from the same source, but at a phase that is not known (it returns from ser8). The writer puts each word into a ring of four slots on clk and advances a Gray-coded write pointer. The reader synchronises the pointer through two flip-flops on clk200, starts on slot 0 when it first sees the pointer at 1, and then takes one slot every two clk200 cycles, low byte then high byte. Because the two clocks run at the same rate, the distance stays where it started: a slot is read 15 to 30 ns after it was written and at least 10 ns before it is written again, whatever the phase. The bytes of the first words after reset are zeros. A phase that drifts by more than about 10 ns after reset would need a reset of the crossing.

## Read FIFO

rd_fifo is an asynchronous FIFO of DEPTH entries with Gray pointers and two-flop synchronisers. At reset the write pointer is preset DEPTH/2 ahead of the read pointer, so the reader finds the FIFO half full. The preset entries were never written and carry a valid bit of zero. They are read in turn like any entry but return rvalid = 0 and leave rdata unchanged, so the consumer only ever sees written words. rdata and rvalid are registered and change one rclk cycle after a read.

A write into a full FIFO is dropped and sets overflow, a read of an empty FIFO sets underflow. Both flags stay set until reset. overflow is passed through a two-flop synchroniser so that both flags leave the FIFO in the rclk domain (the core clock).

The margin is small, because each side sees the other's pointer two to three cycles late. With a writer and a reader that never stall, the true fill must stay between about 3 and 5 entries, so the FIFO holds about one word of drift either way from where it starts. We measured it with the unit testbench's stream at other clock ratios (Icarus, scratch runs of `fifo_run`): over 1000 words a 0.1 % frequency offset passes both ways, 0.2 % overflows with the faster writer, and 0.3 % underflows with the faster reader. rdclk and clk are meant to run at the same frequency, so only their phase differs and the fill stays put. Two rules follow for the top:

- Both sides must leave reset within a cycle or two of each other, with rdclk running. A writer that starts late lets the reader drain the preset entries, and one that starts early fills the FIFO.
- Whenever rdclk stops or jumps (a coarse change with the deserialisers in reset), the FIFO should be reset again so that it re-centres, and the flags cleared with it.

## Clock domains

The three clocks are treated as asynchronous to each other. Only rd_fifo crosses between rdclk and clk: its Gray pointers and the overflow flag pass through two-flop synchronisers, and its memory and written flags are read from clk while they cannot change. Only ser16to8 crosses from clk into clk200, with its write pointer through a two-flop synchroniser and its ring read while it cannot change. flow/constraint.sdc names each of these crossings, and the flow's timing script fails if any other path runs between two clocks (doc/flow.md).

## Datapath ports

| module | port | dir | width | clock | meaning |
|---|---|---|---|---|---|
| prbs7_gen | clk, rst_n | in | 1 | | |
| | en | in | 1 | clk | step WIDTH bits |
| | seed | in | 7 | | start state, nonzero, steady from reset |
| | data | out | WIDTH | clk | data[0] earliest |
| prbs7_chk | clk, rst_n | in | 1 | | |
| | align | in | 1 | clk | 1: follow the data and clear the counters |
| | valid | in | 1 | clk | data holds a word |
| | data | in | WIDTH | clk | data[0] earliest |
| | locked | out | 1 | clk | two clean predicted words seen during align |
| | bits, errors | out | COUNT | clk | compared and wrong bits since align fell, saturating |
| ser16to8 | clk, rst_n | in | 1 | | write side, rst_n released on clk |
| | clk200, rst200_n | in | 1 | | read side, rst200_n released on clk200 |
| | word | in | 16 LINES | clk | line l at [16l+15:16l], bit 0 sent first |
| | byte_out | out | 8 LINES | clk200 | line l at [8l+7:8l], word[7:0] of the line, then word[15:8] |
| dbi_enc | data | in | 8 | | |
| | dq, dbi_n | out | 8, 1 | | combinational |
| dbi_dec | dq, dbi_n | in | 8, 1 | | |
| | data | out | 8 | | combinational |
| rd_fifo | wclk, wrst_n, wen, wdata | in | 1, 1, 1, WIDTH | wclk | |
| | rclk, rrst_n, ren | in | 1 | rclk | |
| | rdata, rvalid | out | WIDTH, 1 | rclk | registered |
| | overflow | out | 1 | rclk | sticky, synchronised from wclk |
| | underflow | out | 1 | rclk | sticky |

## Registers

phy_regs decodes an 8-bit word address. A write takes effect on the clk edge where reg_we is 1. Reads are combinational, so reg_rdata follows reg_addr in the same cycle. Unused addresses read 0 and ignore writes, as do the unused bits of every register.

| address | register | field | bits | access | reset |
|---|---|---|---|---|---|
| 0x00 | CTRL | start | 0 | W1P | 0 |
| | | skip_dll | 1 | RW | 0 |
| | | skip_cal | 2 | RW | 0 |
| | | skip_align | 3 | RW | 0 |
| | | skip_train | 4 | RW | 0 |
| | | force_codes | 8 | RW | 0 |
| | | chk_align | 9 | RW | 0 |
| 0x01 | STATUS | state | 3:0 | RO | 0 |
| | | ready | 4 | RO | 0 |
| | | fifo_overflow | 5 | RO | 0 |
| | | fifo_underflow | 6 | RO | 0 |
| | | line_fail | 24:16 | RO | 0 |
| 0x02 | DLL_TIMEOUT | dll_timeout | 15:0 | RW | 500 |
| 0x03 | TRAIN | fine_step | 3:0 | RW | 8 |
| | | train_settle | 15:8 | RW | 16 |
| | | train_words | 23:16 | RW | 16 |
| 0x04 | CAL | cal_votes | 7:0 | RW | 7 |
| | | cal_settle | 15:8 | RW | 16 |
| 0x05 | CYCLES | cycles | 31:0 | RO | 0 |
| 0x06 | CAL_FAIL | cal_fail | 17:0 | RO | 0 |
| 0x07 | CHK_LOCKED | chk_locked | 8:0 | RO | 0 |
| 0x08 | VREF | vref_code | 6:0 | RO | 0 |
| 0x09 | FORCE_VREF | force_vref | 6:0 | RW | 64 |
| 0x10 + L | LINE_L (L = 0..8) | fine | 6:0 | RO | 0 |
| | | coarse | 8 | RO | 0 |
| 0x20 + L | FORCE_LINE_L | force fine | 6:0 | RW | 64 |
| | | force coarse | 8 | RW | 0 |
| 0x30 + S | TRIM_S (S = 0..17) | trim | 5:0 | RO | 0 |
| 0x50 + S | FORCE_TRIM_S | force trim | 5:0 | RW | 32 |
| 0x80 + L | BITS_L | bits | 31:0 | RO | 0 |
| 0x90 + L | ERRORS_L | errors | 31:0 | RO | 0 |

Notes on the fields:

- start (W1P, write 1 to pulse) is a one-cycle pulse after a write with bit 0 set, and reads as 0. phy_regs also pulses it on the first clk cycle after reset release, so bring-up runs from reset without a register write.
- state holds the status code (0 busy, 1 trained, 2 DLL lock time-out, 3 calibration failed, 4 eye not found, 5 alignment failed).
- dll_timeout is in core cycles. 500 cycles (5 µs) leaves a factor of five over the 1 µs lock budget.
- fine_step is the largest fine-code step of the trainer in LSB. A write is clamped to 1..8, because a larger step breaks the rule of at most 8 LSB per step. train_settle is the wait in core cycles after each code change before words are compared, clamped to at least 4 for the same reason. train_words is the number of words compared at each point.
- cal_votes is the number of samples in each majority vote of offset_cal, and cal_settle the wait after each trim change.
- cycles counts core cycles while ready is 0, from reset release or from a written start, and holds while ready is 1. It saturates.
- RO code registers show the codes on the pins (vref_code, coarse, fine, trim) whatever drives them. The FORCE registers hold codes that the sequencer applies when force_codes is 1. Coarse codes still change only while the deserialisers are held in reset, and fine codes move in legal steps, so phy_regs only stores them.
- chk_align holds every checker in align while 1, so software can restart the counters after bring-up.

### phy_regs ports

| port | dir | width | meaning |
|---|---|---|---|
| clk, rst_n | in | 1 | core clock and reset |
| addr, wdata, we, rdata | in/in/in/out | 8/32/1/32 | register bus |
| start | out | 1 | pulse: run bring-up |
| skip_dll, skip_cal, skip_align, skip_train | out | 1 each | skip that bring-up step |
| force_codes | out | 1 | apply the FORCE codes |
| chk_align | out | 1 | hold the checkers in align |
| dll_timeout | out | 16 | DLL lock time-out, core cycles |
| fine_step | out | 4 | 1..8 |
| train_settle | out | 8 | 4..255 |
| train_words | out | 8 | |
| cal_votes, cal_settle | out | 8 each | |
| force_vref | out | 7 | |
| force_coarse | out | 9 | line l at bit l |
| force_fine | out | 63 | line l at [7l+6:7l] |
| force_trim | out | 108 | slicer s at [6s+5:6s] |
| status | in | 4 | state code |
| ready | in | 1 | |
| line_fail | in | 9 | |
| fifo_overflow, fifo_underflow | in | 1 each | from rd_fifo, clk domain |
| cal_fail | in | 18 | slicer s at bit s, never flipped |
| chk_locked | in | 9 | line l at bit l |
| vref_code, coarse, fine, trim | in | 7, 9, 63, 108 | the codes on the pins, packed as at the top |
| chk_bits, chk_errors | in | 288 each | line l at [32l+31:32l] |

Every input must be in the clk domain.

## Synthesis

`make synth` runs `scripts/synth_logic.tcl` in Yosys on every file in rtl/, with phy_logic as top unless `TOP=module` is given. It elaborates with read_slang, checks the elaborated design, synthesises it flat to generic gates and checks again with latches included. It fails, listing what it found, on:

- a latch cell of any kind,
- a combinational loop, which is how read_slang elaborates an incomplete assignment in always_comb,
- a net that is used and has no driver,
- a variable that is never assigned. read_slang drives such a variable from an all-x buffer, which check cannot see, so the script searches the elaborated netlist for those buffers.

Reports go to build/synth/TOP/. We checked each rule on copies of the RTL, each with one planted file added: an incomplete always_comb, an always_latch, an unassigned variable, an unassigned output, a partly assigned output, and one file holding an undriven net, an undriven output net and an open instance input. Every copy failed with the planted signals named, and the unchanged RTL passed. The planted files are not part of the repository.

| top | cells | flip-flops | latches | undriven | loops |
|---|---|---|---|---|---|
| phy_logic | 37890 | 5996 | 0 | 0 | 0 |
| phy_regs | 2711 | 280 | 0 | 0 | 0 |
| rd_fifo | 2428 | 1339 | 0 | 0 | 0 |
| prbs7_chk | 513 | 71 | 0 | 0 | 0 |
| prbs7_gen | 39 | 8 | 0 | 0 | 0 |
| ser16to8 | 36 | 26 | 0 | 0 | 0 |
| dbi_enc | 31 | 0 | 0 | 0 | 0 |
| dbi_dec | 8 | 0 | 0 | 0 | 0 |

The figures come from `make synth` runs of 2026-12-20 (Yosys 0.69) on the rtl/ of that day. Cells are Yosys generic gates, not the kit's standard cells. The phy_logic run took 45 CPU seconds.

## Unit testbenches

Each datapath module has a self-checking testbench, tb/unit_MODULE.sv, run with `iverilog -g2012 -I tb -s unit_MODULE tb/unit_MODULE.sv rtl/*.sv` and `vvp -n`. Each prints `failures = N` and `cases = N` at the end. Reference words were computed with `solidstrobe.prbs.prbs7` and typed in.

| testbench | what it checks | cases | failures | CPU |
|---|---|---|---|---|
| unit_prbs7_gen | first ten 16-bit words for seeds 0x7F and 0x35 and twelve 8-bit words against the Python PRBS7, hold with en low, period of 127 words | 35 | 0 | 0.02 s |
| unit_prbs7_chk | lock on typed words after exactly two clean words, 0 errors in 2032 clean bits, 1024 errors in 2032 bits one UI late and again one UI early (64 per 127 bits), counts cleared by align, valid low, three planted bit errors, no lock on lines stuck at 0 or 1 or on random words | 26 | 0 | 0.18 s |
| unit_ser16to8 | five serialisers on clk200 phases 0, 1.225, 2.45, 3.675 and 4.9 ns from clk: bytes of two lines in order, low byte first, none lost or repeated over 110 or more bytes, first byte 15 to 25 ns after the word was taken | 16 | 0 | 0.01 s |
| unit_dbi_enc | known bytes, all 256 bytes round trip through dbi_dec, at most four of nine lines low, 93 bytes inverted | 265 | 0 | 0.00 s |
| unit_dbi_dec | known bytes, every byte with dbi_n at 0 and 1 | 516 | 0 | 0.00 s |
| unit_rd_fifo | 1200 words each way with the writer 0.1 % slower and 0.1 % faster, in order and without a flag, exactly four preset entries read empty, overflow with a stalled reader (words dropped), underflow with a stalled writer (no word lost), outputs known from reset | 23 | 0 | 0.38 s |
| unit_phy_regs | reset values, read back, clamps, every status and counter address with a distinct value per line and slicer, packing of the forced codes, start pulses, cycles | 93 | 0 | 0.01 s |

The figures are from Icarus 13 runs of 2026-12-20. We also ran each testbench on copies of the RTL with one planted bug each (reversed bit order, a wrong tap, a lost seed, lock after one word, a word of zeros taken as clean, seeding off by one bit, a checker that keeps following the data, a short bit count, a DBI threshold of four, swapped decoder and byte order, a preset of three, a flag that is not sticky, no full check, an unreset output, a register address off by one, no clamp and a misplaced trim field). Each planted bug gave at least one failure. The planted copies are not part of the repository. The saturation of the 32-bit counters was not run.

## Bring-up sequence

phy_seq runs the bring-up after every reset (phy_regs pulses start on the first cycle after reset release) and again on a written start. It walks the states below in order. A step that fails ends in FAIL with its status code, and the outputs then stay as they were, apart from cal_en and host_strobe_en, which are 0.

| state | outputs | leaves when | time-out and status |
|---|---|---|---|
| START | dll_start = 1 for 16 cycles, dll_arm = 1 in the last two | 16 cycles | |
| LOCK | dll_start = 0, deserialisers in reset | dll_lock seen through two flops (or skip_dll) | dll_timeout cycles (500 at reset), status 2 |
| CAL_SETUP, CAL | host_strobe_en = 1, mem_read_en = 0, then cal_en = 1 | offset_cal done (skip_cal skips) | 8191 cycles, status 3; a slicer that never flips, status 3 |
| CAL_END | cal_en = 0, then host_strobe_en = 0 and mem_read_en = 1 | next cycle | |
| TRAIN | eye_train owns vref_code, coarse, fine and the deserialiser reset | eye_train done (skip_train skips) | 131071 cycles, status 4; a line_fail, status 4 |
| ALIGN | line checkers in align, then counting | every line locked and clean (skip_align skips) | 4095 cycles, status 5; no order of the pairs that locks, status 5 |
| READY | ready = 1, status = 1 | start or reset | |

cal_en rises one cycle after host_strobe_en and falls one cycle before it, so the slicers are never shorted to VREF while the memory drives the line or while they are not clocked. The three step time-outs lie far beyond the longest step at the largest register settings. They end a step whose words never arrive (a stopped rdclk) and play no part in normal timing. On the calibration or training time-out phy_seq also pulses abort for one cycle, which returns offset_cal or eye_train to idle with its codes held.

Word alignment comes after training, where both slicers of every line sample inside the eye. For each line the 16-bit checker seeds on the received words and must then lock and count no error over train_words words. A line that fails is tried again with the R and F bits of each pair exchanged, since the deserialiser reset leaves open which slicer of a pair samples first. After alignment the checkers free-run, so a slip of one UI is counted as errors in ERRORS_L. The line checkers only see words from alignment onwards, and the write pattern generators only step once ready is 1, so neither toggles during bring-up.

## Offset calibration

offset_cal trims all 18 slicers at once with their inputs shorted to VREF. The trim code is offset binary with 32 as zero, and a higher code raises the slicer's trip point, so with both inputs at VREF a slicer reads 1 below its flip code and 0 from it. The search is a six-step bisection, MSB first. The first trial is 32, and each later trial adds the next lower bit to the code kept so far. A trial is kept when the slicer still reads 1 there, so the result is the highest code that reads 1, one below the flip code.

Each answer is a majority vote over cal_votes words after cal_settle cycles, counting the slicer's 8 bits of each word (bit 2k of a line's word from its R slicer, bit 2k+1 from its F slicer). After the bisection every slicer is read at code 0 and at code 63. A slicer that does not read 1 at code 0 and 0 at code 63 is flagged in CAL_FAIL, whether it is stuck at either value or flips the wrong way. Calibration takes eight votes, about 200 cycles at the reset settings.

## Eye training

eye_train places each line's sampling point modulo one UI. The fine code of a line walks by at most fine_step (clamped to 1 to 8) and only on every fourth cycle, for every move the trainer makes. The coarse bits change only while the deserialisers are held in reset: the trainer asserts its reset request, changes coarse three cycles later and releases the reset three cycles after that.

Each training point is measured by 18 checkers of 8 bits, one per slicer. Every other bit of a PRBS7 stream is again the same PRBS7 stream, so each slicer is checked on its own bits, whatever the word boundary and whichever slicer of a pair samples first. A point waits train_settle cycles, seeds the checkers on four words, then counts train_words words. A slicer passes a point when its checker locked and counted no error.

Training runs these steps for all nine lines together:

1. Scan. At VREF code 64 the fine code is swept from 0 to 127 in steps of fine_step, at coarse 0 and then at coarse 1. For each slicer and coarse setting the scan keeps the first whole failing band (passing, failing, passing again within the fine range). A band cut by code 0 or 127 is not whole. A band narrower than the step can fall between the scan's points, so while a line has no whole band in both slicers at one coarse setting, the scan is repeated from offsets of 4, 2, 6, 1, 5, 3 and 7 codes (those below fine_step), both coarse settings each time. With fine_step at 8 a second pass finds any band of 4 codes or more, and the last pass has seen every code.
2. Band choice. A line needs a whole band in both its slicers at the same coarse setting. If both settings have one, the band whose middle lies nearer code 64 is taken. A line with no whole band gets line_fail and is not centred. The middle of a slicer's band is estimated from the scan as halfway between the middles of its two brackets, and the line's code is the mean of its two slicers' middles.
3. Centre. Each line moves to that fine code with its coarse bit flipped, which is half a UI away by the DLL and therefore at the eye's centre. A line whose slicers do not both pass there gets line_fail.
4. VREF. The VREF code is bisected upward from 64 for the last code at which every slicer of every trained line passes, then downward, and set to the middle of the two.
5. Deskew again. At the new VREF each line goes back to its band's coarse setting. The four edges of its band (R left, F left, R right, F right) are found in turn by bisection between the band's middle, which still fails, and a code 32 away, which is taken to pass. The band may have widened or narrowed with VREF, so the scan's edges are not reused.
6. Final point. Each line moves to the mean of its two slicers' band middles with its coarse bit flipped, and every slicer must pass there, or the line gets line_fail.

At the reset settings (fine_step 8, train_settle 16, train_words 16) a point takes about 49 cycles. When the first scan pass finds every band, training takes 69 points and about 3350 cycles: 1700 for the scans, 610 for VREF, 990 for the edges and 50 for the last check. While it is idle and force_codes is 1, eye_train applies the FORCE codes with the same walk and the same coarse rule.

## Status codes

| status | meaning | set by |
|---|---|---|
| 0 | busy | reset, start |
| 1 | trained | READY |
| 2 | DLL lock time-out | LOCK after dll_timeout cycles |
| 3 | calibration failed | a slicer that never flips, or the calibration time-out |
| 4 | eye not found | a line with no whole band, or failing at its centre or its final point, or the training time-out |
| 5 | alignment failed | a line that does not lock clean in either order of its pairs, or the alignment time-out |

## Logic testbench

tb/logic_tb.sv closes the loop around phy_logic. tb/afe_model.sv answers for the analog front end from the decision tables in the folder given by +tables. For each line the memory sends PRBS7 (x^7 + x^6 + 1) from a fixed seed. A bit taken by a slicer is the sent bit when decide.hex holds a 1 at the line's coarse and fine codes and the current VREF code, and a bit of a fixed-seed noise source otherwise. With cal_en, host_strobe_en and not mem_read_en every bit of slicer s is trim.hex[s] at its trim code. With neither strobe running the words hold. After each deserialiser reset the model draws a new word boundary and a new order of each pair. dll_lock rises timing.hex core cycles after dll_start falls.

Monitors run through every case and count as failures any fine step larger than 8 LSB or closer than 4 cycles to the previous one, any coarse change while deser_rst_n is 1 in the cycle before or after it, any cycle with cal_en at 1 and mem_read_en at 1 or host_strobe_en at 0, and any trim change outside calibration other than to the FORCE codes while force_codes is 1. Every case also samples all outputs of phy_logic during reset with the clocks running and for 20 cycles after release, and counts the output bits ever seen as X or Z.

The tables come from `python3 -m solidstrobe.logic_tables DIR` (solidstrobe/logic_tables.py), which builds a diamond eye per line from a few numbers: each line's crossing time, the band width, the fine LSB (4.5 ps), the R to F offset (6 ps), the VREF centre and half height, the slicer floor, each slicer's flip code and the lock time. The bringup_model case runs on the model's own tables, `python3 -m solidstrobe.model tables tests/cases/model_params_tt.json DIR`.

A trained point passes when, at the trained codes, both slicers of every line pass 3 fine codes and 3 VREF codes either side; the trained fine code lies within 3 codes of the mean of the two slicers' band middles at the other coarse setting, each band whole; VREF lies within 3 codes of the middle of the common VREF window there; every trim lies within one code of its flip; and the CYCLES register shows no more than 8000 cycles (80 µs) from reset release to ready, the DLL lock included.

| case | tables | what it shows |
|---|---|---|
| bringup | nominal: nine bands of 120 ps, whole at one or both coarse settings | reset to trained, trained point checked; after ready, 32 clk200 words of wr_word keep at most four of nine lines low in every UI and decode to PRBS7 on every DQ line |
| bringup_model | the model's tables at tt | the same on the model's decisions |
| cal_fail | slicer 5 never flips (trim.hex row all 1) | status 3, CAL_FAIL = 0x20, not ready |
| dll_timeout | lock time 0xFFFFFFFF | status 2 no earlier than dll_timeout cycles after dll_start falls and at most 8 later, no calibration |
| slip | nominal | after ready no line counts an error, then line 3 drops one UI and counts over 100 errors while the others count none |
| band_range_end | bands cut by fine code 0 or 127 at coarse 0, or by either end at coarse 1 | each line trained on its whole band |
| band_seam | bands on the coarse step (312.5 ps) and on the end of coarse 0 where coarse 1 continues | as above |
| floor | floor at VREF code 40, inside the eye | VREF centred between the floor and the eye's top |
| narrow_band | 20 ps bands; on lines 0 to 3 they miss every code of the first scan pass at both coarse settings | the second pass finds them and every line is trained |
| fifo_stream | nominal, rdclk period 10.002 ns | bring-up, then 1010 rdclk words through rd_fifo: at least 16000 bits and no error on each line, no overflow or underflow |
| reset_mid_training | nominal | reset 900 cycles into training, then a clean bring-up |
| review_rules | nominal | calibration ran with the host strobe and the memory's drivers off; each slicer's trim walked 32 and then the five later trials of an MSB-first bisection against its flip; coarse and fine moved, all within the monitors' rules |
| align_timeout | nominal, rdclk stops when training ends | status 5 after the alignment time-out |
| reset_outputs | nominal | no output bit X or Z after reset |
| force_codes | nominal | a first run with skip_train, then force_codes with VREF 70, a coarse bit and fine code per line inside that line's eye and a distinct trim per slicer: each code on the pins and in the VREF, LINE_L and TRIM_S registers. Then a written start with the codes still forced: every trim goes 32, the five later bisection trials, 0, 63 and back to its forced code, calibration's own result lies within one code of each flip, and word alignment passes at the forced point (status 1, CHK_LOCKED 0x1FF) |
| skip_dll | lock time 0xFFFFFFFF | skip_dll: LOCK left at most 2 cycles after dll_start falls, dll_lock never rises, status 1 and the trained point checked as in bringup |
| skip_cal | nominal | skip_cal: LOCK waits for the lock, cal_en never rises, every trim stays 32, training and alignment run, status 1 and the trained point checked |
| skip_align | nominal | skip_align: LOCK waits, ready at most 3 cycles after training ends, no alignment (CHK_LOCKED 0), trims and trained point checked |
| skip_train | nominal | skip_train: no training, so VREF 64, coarse 0 and fine 0 never move, calibration runs, alignment passes at those codes (CHK_LOCKED 0x1FF), status 1 |
| skip_train_align | nominal | skip_train and skip_align: status 1 with neither training nor alignment |
| cal_timeout | nominal, rdclk stops when cal_en rises | status 3 no earlier than 8191 cycles after cal_en rises and at most 8 later, CAL_FAIL 0, cal_en, host strobe and memory drivers off, no training |
| cal_timeout_resume | as cal_timeout, with the step counter moved on as in train_timeout; rdclk runs again after the time-out | status stays 3 and the trims hold for 300 cycles |
| train_timeout | nominal, rdclk stops when training starts | phy_seq's step counter restarted with training; set 1000 cycles short of the limit, it ends in status 4 1000 to 1008 cycles later, with no line_fail and cal_en and the host strobe off |
| train_timeout_resume | as train_timeout, then rdclk runs again | status stays 4 and VREF, coarse and fine hold for 300 cycles |
| slicer_stuck_low | nominal, slicer 12 reads 0 at every trim code | status 3, CAL_FAIL = 0x01000, no training |
| slicer_reversed | nominal, slicer 7 reads 0 below its flip code and 1 from it | status 3, CAL_FAIL = 0x00080, no training |

The skip cases and the second run of force_codes start with a write of CTRL with start set, 20 cycles after reset release, which restarts the bring-up before it reaches calibration. skip_dll, skip_cal and skip_align set train_words to 4, which brings their bring-up from about 3670 cycles to about 2800. Each skip case also checks that the steps it does not skip ran, so a bit that acts on the wrong step fails it. The testbench plants the two slicer faults in afe_model's trim table after reset, before calibration starts.

The training time-out lies 131071 cycles after training starts, a long simulation in which little but the counters moves. train_timeout therefore checks that phy_seq's step counter restarted with training (it reads 101 after 101 cycles) and then writes it to 130071. The counter's run through the cycles in between is not simulated in the bench. An earlier form of the case that simulated the whole wait ended in status 4 131072 cycles after training started (Icarus 13, 33.5 CPU s, 2026-12-20). The calibration time-out (8191 cycles) is simulated in full in cal_timeout, and cal_timeout_resume reaches it by a write 1000 cycles short of it.

A case in which the RTL falls short of this document stays in the bench as a listed miss, with its reason, in MISSES of solidstrobe/logic.py. It runs and its verdict is printed with the reason, but its failures are not added to `failures`. A listed case that passes adds one failure, so that the list is kept current. The list is empty. skip_train_align, cal_timeout_resume and train_timeout_resume were listed when they were written and pass since phy_seq was mended (doc/notes/phy_seq-skip-align.md, doc/notes/phy_seq-step-timeout.md): after a skipped training skip_align is obeyed, and a step time-out pulses abort into offset_cal and eye_train, which return to idle with their codes held.

`make -s logic-bench` builds the tables into build/logic/tables, compiles the testbench once, runs the cases four at a time and then every tb/unit_*.sv, and prints `failures`, `cases` and `reset_x_outputs` summed over all of them (reset_x_outputs is the largest count of any case). One line per case goes to stderr and the logs stay in build/logic. `python3 -m solidstrobe.logic train TABLES OUT` runs the bring-up alone on a tables folder and writes the lane's codes; the lane script calls the same function, `solidstrobe.logic.train`.

tests/faults/logic_band_edge.patch is a planted fault: eye_train centres each line on the first failing code of its band instead of the band's middle. It leaves the trained point inside the eye but half a band's width off its centre, and the centring check fails in every bring-up case.

### Results

`make -s logic-bench` of 2026-12-20 (Icarus 13) printed `failures = 0`, `cases = 1052` and `reset_x_outputs = 0`. The 1052 cases are the 14 below and the 1038 of the unit testbenches. The run took 70 s of wall time on a host shared with other jobs. Every table but the model's comes from solidstrobe/logic_tables.py; the model's are its estimate at tt, not a simulation of the circuit.

| case | checks | failed | reset to trained |
|---|---|---|---|
| bringup | 27 | 0 | 3673 cycles (36.7 µs) |
| bringup_model | 26 | 0 | 3677 cycles (36.8 µs) |
| cal_fail | 5 | 0 | |
| dll_timeout | 6 | 0 | |
| slip | 28 | 0 | |
| band_range_end | 26 | 0 | 3669 cycles (36.7 µs) |
| band_seam | 26 | 0 | 3665 cycles (36.7 µs) |
| floor | 26 | 0 | 3701 cycles (37.0 µs) |
| narrow_band | 26 | 0 | 5437 cycles (54.4 µs) |
| fifo_stream | 36 | 0 | |
| reset_mid_training | 27 | 0 | |
| review_rules | 8 | 0 | |
| align_timeout | 4 | 0 | |
| reset_outputs | 4 | 0 | |

The reset-to-trained counts include the DLL lock time of the tables (30 cycles generated, 25 from the model at tt). On the model's tables the bring-up spent 44 cycles on the DLL, 203 on calibration, 3350 on training and 76 on word alignment, which needed the second order of the pairs on some lines. Training is over the architecture's share of 25 µs by about 8.5 µs, while the whole bring-up stays within the 80 µs of the specification. Nearly all of the training time is its 69 points of about 49 cycles each at the reset settings of train_settle and train_words.

With tests/faults/logic_band_edge.patch applied to a copy of the tree, the same command printed `failures = 73`: the centring check failed on every line of eight of the nine cases that train, and in the floor case VREF also lay off the middle of the narrower VREF window at the misplaced point. The narrow_band case still passed, because its bands are 4 to 5 codes wide and their first failing code lies within the 3-code margin of their middle.

The twelve cases for the register bits, the step time-outs and the slicer faults were added later the same day. We ran the bench with them as the make target runs it (`python3 -m solidstrobe.logic bench`), from a scratch copy of the tree on the rtl/ of that evening, pinned to two cores of the shared host. It printed `failures = 0`, `cases = 1000` and `reset_x_outputs = 0`, with skip_train_align, cal_timeout_resume and train_timeout_resume as listed misses before phy_seq was mended; 974 of the cases came from the unit testbenches. Two such runs took 46 and 54 s of wall time (87 and 103 CPU s), and four earlier runs without train_timeout_resume 51 to 55 s. Six runs of the fourteen earlier cases alone on the same rtl/, in turn with them, took 34 to 47 s (66 to 87 CPU s), so the new cases add about a fifth to the median wall time on a host this loaded. With tests/faults/logic_band_edge.patch applied, the same command printed `failures = 100`, because skip_dll, skip_cal and skip_align now fail the centring check too.

On the final RTL of the day (phy_seq mended, ser16to8 reworked, eye_train's checkers on COUNT = 1), `python3 -m solidstrobe.logic bench` printed `failures = 0`, `cases = 1000` and `reset_x_outputs = 0`, with all 26 cases passing and no listed miss, in 66 s of wall time and 121 CPU s on a loaded host (2026-12-20, 22:35). The reset-to-trained counts are those of the first table.

| case | checks | failed | CPU |
|---|---|---|---|
| force_codes | 15 | 0 | 1.7 s |
| skip_dll | 29 | 0 | 3.8 s |
| skip_cal | 27 | 0 | 2.4 s |
| skip_align | 29 | 0 | 2.8 s |
| skip_train | 8 | 0 | 0.4 s |
| skip_train_align | 8 | 0 (1 before phy_seq was mended) | 0.5 s |
| cal_timeout | 7 | 0 | 1.6 s |
| cal_timeout_resume | 8 | 0 (2 before phy_seq was mended) | 0.6 s |
| train_timeout | 8 | 0 | 0.7 s |
| train_timeout_resume | 10 | 0 (1 before phy_seq was mended) | 1.3 s |
| slicer_stuck_low | 6 | 0 | 0.5 s |
| slicer_reversed | 6 | 0 | 0.4 s |

The CPU column is each case's own vvp run of the same build, timed on its own (bringup takes 5.8 s there). We also ran the new cases on copies of the RTL with one planted bug each: skip_cal and skip_align exchanged, skip_dll and skip_train exchanged, skip_dll and skip_cal exchanged, the wrong status on either time-out, a calibration limit of 8100 and of 8300, a training limit of 131000, a step counter not restarted for training, the wrong-way check lost, the stuck-at-0 check lost, CAL_FAIL shifted by one slicer, R and F exchanged in offset_cal's vote, forced trims applied during calibration, the forced VREF or the forced coarse bits ignored, force_fine written to the next line, and force_trim written in reverse slicer order. Each failed the case aimed at it. The planted copies are not part of the repository.
