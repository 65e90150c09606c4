# Logic

The logic runs on the 100 MHz core clock (clk). Read words arrive from the deserialisers on rdclk, 144 bits a cycle (16 per line), and cross into clk through rd_fifo. The line checkers, the calibration and the training all work on the clk side of that ring. Write words leave on clk200 through ser16to8, which encodes DBI after its ring. phy_regs holds the control, status, codes and counters behind an 8-bit word-addressed register bus with registered read data.

Every flip-flop has an asynchronous active-low reset. The two rings are read only after they are written, and take a reset only because a flip-flop of the kit's library with its reset pin tied costs a tie cell of its own (about 1,100 instances). reset_sync releases rst_n into clk and into clk200. It asserts at once and releases on the second edge, and its output is gated with rst_n, so it is low from time 0 even without a clock. The rdclk side is released inside rd_fifo (below). The modules have no latches and no initial blocks, and every output is defined from reset onwards.

## PRBS7

The polynomial is x^7 + x^6 + 1 in the Fibonacci form of `solidstrobe.prbs.prbs7`, so the RTL and the Python lane agree bit for bit. The 7-bit state holds the next seven bits to be sent, the earliest at bit 6. Each step sends bit 6 and shifts in bit 6 XOR bit 5 at bit 0. A seed of 0x7F therefore starts 1111111 0000001 0000011.

The write path's eight generators are prbs7_gen instances in phy_logic, one per DQ line with its own seed. Each steps 16 bits a clock once ready is 1 and holds during bring-up.

prbs7_chk checks one line. Its 16-bit word holds the R slicer's bits at even positions and the F slicer's at odd positions, bit 0 earliest. Every other bit of a PRBS7 stream is again that PRBS7 stream, so each half runs its own state on its own eight bits, and the order of the pair after a deserialiser reset does not matter. While align is 1 each half seeds from its last seven bits, and locked rises for a half after two clean words in a row. A half word of zeros never counts as clean, because a line stuck at 0 would otherwise lock on the all-zero state. After align falls both states step on every valid word and no longer follow the data, so a slip of one UI shows as errors. failed is a sticky flag per half (an error since the last align), and errors counts the errors of both halves, saturating at 0xFFFF. The bit counter is one 28-bit word counter in phy_logic, shared by the nine lines and shown as bits (16 per word) in BITS.

## Write path

dbi_enc inverts a byte with more than four zeros and pulls dbi_n low, so at most four of the nine lines (eight DQ and DBI) are low in any UI. dbi_dec undoes it.

ser16to8 carries the eight DQ lines' 16-bit words (128 bits) from clk into clk200, low byte first, and encodes DBI on clk200, one dbi_enc per UI of the byte. clk200 runs at exactly twice clk from the same source, at a phase that is not known. The writer fills a ring of four slots on clk and advances a Gray-coded pointer. The reader brings the pointer into clk200 through two flip-flops, starts on slot 0 when it first sees the pointer at 1, and then takes one slot every two clk200 cycles. A slot is read 15 to 30 ns after it was written and at least 10 ns before it is written again, at any phase. The byte taken from the ring is held for one clk200 cycle before DBI, because selection and encoding together nearly filled a clk200 period at the slow corner (setup slack −0.004 ns in a routed run), so a byte leaves 20 to 30 ns after its word was written.

## Read FIFO

rd_fifo is a free-running ring of four 144-bit slots from rdclk into clk. rdclk runs only while a strobe toggles and stops while the deserialisers are held in reset, so the writer is held in reset whenever that happens. phy_seq drives its wrst_n from a register (fifo_run) that is 0 while the deserialisers are in reset and while neither host_strobe_en nor mem_read_en is 1. phy_seq clears it in the edge that stops a strobe, so the writer never runs on a stopped rdclk. wrst_n asserts at once and is released on the second rdclk edge inside rd_fifo.

The reader restarts by itself one cycle after it sees, through a two-flop synchroniser, that the writer runs again, and then reads one slot a core cycle, each 20 to 30 ns after it was written. Read data comes from the ring slot through a multiplexer, with no output register. The ring is cleared by the reader's reset (rrst_n), which is released long before the writer can run. A writer reset or a stopped strobe is a restart and sets no flag. overflow or underflow is set when the reader's lag leaves the ring while the writer runs, and only the first of the two is set. Both stay set until rrst_n.

## Clock domains

The three clocks are treated as asynchronous to each other. rd_fifo crosses from rdclk into clk (its run flag and Gray write pointer through two-flop synchronisers, its ring read while the pointer holds the slot still) and takes fifo_run from clk into rdclk as an asynchronous reset released on rdclk. ser16to8 crosses from clk into clk200 (its write pointer through two flip-flops, its ring read while it cannot change). flow/constraint.sdc names each crossing, and the flow's timing script fails if any other path runs between two clocks (doc/flow.md).

## Datapath ports

| module | port | dir | width | clock | meaning |
|---|---|---|---|---|---|
| reset_sync | clk, rst_n | in | 1 | | |
| | rst_out_n | out | 1 | clk | low at once with rst_n, high on the second clk edge after it |
| prbs7_gen | clk, rst_n | in | 1 | | |
| | en | in | 1 | clk | step WIDTH bits |
| | seed | in | 7 | | start state, nonzero, steady from reset |
| | data | out | WIDTH | clk | data[0] earliest |
| prbs7_chk | clk, rst_n | in | 1 | | |
| | align | in | 1 | clk | 1: each half follows the data; clears failed and errors |
| | valid | in | 1 | clk | data holds a word |
| | data | in | 16 | clk | R at even bits, F at odd bits, bit 0 earliest |
| | locked | out | 2 | clk | [0] R, [1] F: two clean words seen during align |
| | failed | out | 2 | clk | [0] R, [1] F: an error since align fell, sticky |
| | errors | out | 16 | clk | R and F errors since align fell, saturating |
| ser16to8 | clk, rst_n | in | 1 | | write side, rst_n released on clk |
| | clk200, rst200_n | in | 1 | | read side, rst200_n released on clk200 |
| | word | in | 128 | clk | DQ line l at [16l+15:16l], bit 0 sent first |
| | byte_out | out | 72 | clk200 | line l at [8l+7:8l], low byte of the word first; line 8 is dbi_n |
| dbi_enc | data | in | 8 | | |
| | dq, dbi_n | out | 8, 1 | | combinational |
| dbi_dec | dq, dbi_n | in | 8, 1 | | |
| | data | out | 8 | | combinational |
| rd_fifo | wclk, wrst_n, wdata | in | 1, 1, 144 | wclk | wrst_n asserts at once, released on wclk |
| | rclk, rrst_n | in | 1 | rclk | |
| | rdata, rvalid | out | 144, 1 | rclk | one word a cycle while the writer runs |
| | overflow, underflow | out | 1 each | rclk | sticky until rrst_n, the first fault only |

## Registers

phy_regs decodes an 8-bit word address. A write takes effect on the clk edge where reg_we is 1. Read data is registered: reg_rdata shows, after a rising edge, the register addressed at that edge, so a read has one cycle of latency and a register read in the same edge as its write shows the old value. Unused addresses read 0 and ignore writes, as do the unused bits of every register.

| address | register | field | bits | access | reset |
|---|---|---|---|---|---|
| 0x00 | CTRL | start | 0 | W1P | 0 |
| | | skip_dll | 1 | RW | 0 |
| | | skip_cal | 2 | RW | 0 |
| | | skip_align | 3 | RW | 0 |
| | | skip_train | 4 | RW | 0 |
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
| 0x05 | CYCLES | cycles | 19:0 | RO | 0 |
| 0x06 | CAL_FAIL | cal_fail | 17:0 | RO | 0 |
| 0x07 | CHK_LOCKED | locked | 17:0 | RO | 0 |
| 0x08 | VREF | vref_code | 6:0 | RW | 64 |
| 0x10 + L | LINE_L (L = 0..8) | fine | 6:0 | RW | 0 |
| | | coarse | 8 | RW | 0 |
| 0x30 + S | TRIM_S (S = 0..17) | trim | 5:0 | RW | 32 |
| 0x80 | BITS | bits | 31:0 | RO | 0 |
| 0x90 + L | ERRORS_L | errors | 15:0 | RO | 0 |

Notes on the fields:

- start (W1P, write 1 to pulse) starts the bring-up in the edge of the write and reads as 0. phy_regs also asserts it in the first clk cycle after reset release, so bring-up runs from reset without a register write.
- state holds the status code (0 busy, 1 trained, 2 DLL lock time-out, 3 calibration failed, 4 eye not found, 5 alignment failed).
- dll_timeout is in core cycles. 500 cycles (5 µs) leaves a factor of five over the 1 µs lock budget.
- fine_step is the largest fine-code step in LSB. A write is clamped to 1..8, because a larger step breaks the rule of at most 8 LSB per step. train_settle is the wait in core cycles after each code change before words are compared, clamped to at least 4. train_words is the number of words compared at each point (0 counts as 1).
- cal_votes is the number of words in each vote of offset_cal (0 counts as 1), and cal_settle the wait after each trim change.
- cycles counts core cycles while ready is 0, from reset release or from a written start, and holds while ready is 1. It saturates at 2^20 - 1 (10.5 ms).
- locked holds both halves of each line checker, line l's R slicer at bit 2l and its F slicer at bit 2l + 1. Training and word alignment share the checkers, so after a bring-up with skip_align it shows training's last point.
- VREF, LINE_L and TRIM_S are the live codes on the pins. A write loads the code at once while neither calibration nor training runs and is ignored while either runs. A loaded code does not walk: the fine code jumps and the coarse bit changes with the deserialisers running. Codes are therefore written before a bring-up with skip_cal and skip_train (which keeps them), not while data is read. The next calibration or training starts from them and replaces them.
- bits counts the bits compared on each line since the checkers last aligned, 16 a word, saturating at 0xFFFFFFF0. errors counts each line's wrong bits over the same words.
- chk_align holds every checker in align while 1, so software can restart the counters after bring-up.

### phy_regs ports

| port | dir | width | meaning |
|---|---|---|---|
| clk, rst_n | in | 1 | core clock and reset |
| addr, wdata, we, rdata | in/in/in/out | 8/32/1/32 | register bus, rdata registered |
| start | out | 1 | run bring-up, combinational from the write |
| skip_dll, skip_cal, skip_align, skip_train | out | 1 each | skip that bring-up step |
| chk_align | out | 1 | hold the checkers in align |
| dll_timeout | out | 16 | DLL lock time-out, core cycles |
| fine_step | out | 4 | 1..8 |
| train_settle | out | 8 | 4..255 |
| train_words | out | 8 | |
| cal_votes, cal_settle | out | 8 each | |
| codes_busy | in | 1 | calibration or training runs: no code write passes |
| load_vref, load_line, load_trim | out | 1, 9, 18 | one-cycle write of that code; the data is wdata |
| status | in | 4 | state code |
| ready | in | 1 | |
| line_fail | in | 9 | |
| fifo_overflow, fifo_underflow | in | 1 each | from rd_fifo, clk domain |
| cal_fail | in | 18 | slicer s at bit s |
| chk_locked | in | 18 | slicer s at bit s |
| vref_code, coarse, fine, trim | in | 7, 9, 63, 108 | the codes on the pins, packed as at the top |
| chk_bits | in | 32 | the shared bit count |
| chk_errors | in | 144 | line l at [16l+15:16l] |

Every input must be in the clk domain.

## Bring-up sequence

phy_seq runs the bring-up after every reset and again on a written start. It walks the states below in order. A step that fails ends in FAIL with its status code, and the outputs then stay as they were, apart from cal_en and host_strobe_en, which are 0.

| state | outputs | leaves when | time-out and status |
|---|---|---|---|
| START | dll_start = 1 for 16 cycles, dll_arm held at 0 (phy_logic) | 16 cycles | |
| LOCK | dll_start = 0, deserialisers in reset | dll_lock seen through two flops (or skip_dll) | dll_timeout cycles (500 at reset), status 2 |
| CAL_SETUP, CAL | host_strobe_en = 1, mem_read_en = 0, then cal_en = 1 | offset_cal done (skip_cal skips) | 8191 cycles, status 3; a slicer that never flips, status 3 |
| CAL_END | cal_en = 0, then host_strobe_en = 0 and mem_read_en = 1 in one edge | next cycle | |
| TRAIN | eye_train owns vref_code, coarse, fine and the deserialiser reset | eye_train done (skip_train skips) | 4095 cycles without a measured point or VREF step, status 4; a line_fail, status 4 |
| ALIGN | line checkers in align for 4 words, then counting train_words words | every line locked and clean in both halves (skip_align skips) | 4095 cycles, status 5; a line that is not, status 5 |
| READY | ready = 1, status = 1 | start or reset | |

cal_en rises one cycle after host_strobe_en and falls one cycle before it, so the slicers are never shorted to VREF while the memory drives the line or while they are not clocked. A strobe runs from the end of LOCK onwards without a gap, also when calibration is skipped. deser_rst_n and fifo_run are registers of phy_seq. deser_rst_n is 0 until LOCK ends and while eye_train asks for a deserialiser reset, and fifo_run is 0 in those cycles and whenever no strobe runs.

The time-outs end a step whose words never arrive (a stopped rdclk) and play no part in normal timing. Training pulses a progress signal at every measured point and every VREF step, and phy_seq restarts its step counter there, so the training limit holds for one point. The longest gap between two pulses at legal settings is a walk of the whole fine range at fine_step 1 (127 codes, one move per line every ninth cycle, 1143 cycles) followed by a point at train_settle and train_words of 255, about 1,700 cycles by count. On the calibration or training time-out phy_seq also pulses abort for one cycle, which returns offset_cal or eye_train to idle with its codes held.

Word alignment comes after training, where both slicers of every line sample inside the eye. Each half of a line's checker seeds on its own slicer's bits, so the order of the pair that the deserialiser reset leaves does not matter, and one try decides: every line must lock in both halves and count no error over train_words words. The earlier checker took a line's 16 bits as one stream, so a line whose pair came out in the other order was tried again with its R and F bits exchanged. That second try and its swap register are gone. After alignment the checkers free-run, so a slip of one UI is counted as errors in ERRORS_L.

## Offset calibration

offset_cal trims all 18 slicers at once with their inputs shorted to VREF. The trim code is monotonic with 32 as zero, and a higher code raises the slicer's trip point, so with both inputs at VREF a slicer reads 1 below its flip code and 0 from it. Each answer is a vote over cal_votes words after cal_settle cycles: each word moves a small saturating up/down count one step towards the slicer's first bit in that word (bit 0 of a line's word from its R slicer, bit 1 from its F slicer). A vote over all eight bits of each word cost about 600 mapped cells more.

The trims first go to code 0, which must read 1, and to code 63, which must read 0. A slicer that fails either end check is flagged in CAL_FAIL, whether it is stuck or flips the wrong way. The trim register is then the bisection state: it starts at 32, and each vote keeps or clears the bit under trial and sets the next lower one, MSB first, so a slicer ends on the highest code that reads 1, one below its flip code. Calibration takes eight votes, about 190 cycles at the reset settings.

## Eye training

eye_train places each line's sampling point modulo one UI. It measures all 18 slicers at once on the nine line checkers, which phy_logic shares between training and word alignment. A point walks the codes there, waits train_settle cycles, aligns the checkers on four words and counts train_words words. A slicer passes a point when its half of the line checker locked and has not failed.

### Storage and the serial engine

Each line has a slot of 30 bits in a store of nine slots that rotates by one slot every cycle, so every line is at the head once every nine cycles. A slot holds each slicer's band middle at both coarse settings (0 while it has no whole band) and one flag per slicer. The serial engine and the fine-code walker both work on the head line, so the store has no read multiplexer and no write decoder. The engine takes one line a cycle for nine cycles: it updates the band search of both slicers after a scan point, closes the bands at the end of a sweep, chooses each line's band, and sets and narrows the edge brackets. The checker results hold until the next point aligns, so the engine runs on a scan point while the walk and the settle time of the next one go on.

The walker moves the head line's fine code towards its target by at most fine_step, so a line moves at most every ninth cycle. A walk has arrived once nine lines in a row were found, or left, at their targets. VREF walks at the same time, at most 8 codes a move, with train_settle cycles between moves. Coarse bits change only while the deserialisers are held in reset: the trainer asserts its reset request, changes coarse three cycles later and releases the request three cycles after that.

### Steps

Training runs these steps for all nine lines together:

1. Scan. At VREF code 64 the fine code is swept from 0 to 127 in steps of fine_step (the last point is 127), at coarse 0 and then at coarse 1. For each slicer and coarse setting the scan keeps the first whole failing band (passing, failing, passing again within the fine range), and its middle is the mean of the first and last failing codes seen. A band cut by code 0 or 127 is not whole. A band narrower than the step can fall between the scan's points, so while a line has no whole band in both slicers at one coarse setting, the scan is repeated from offsets of 4, 2, 6, 1, 5, 3 and 7 codes (those below fine_step), both coarse settings each time. A band found by an earlier pass is kept.
2. Band choice. A line needs a whole band in both its slicers at the same coarse setting, with the two middles within 24 codes of each other (PAIR_REACH). The fine range is longer than one UI (about 1.3 UI at every corner on the model's tables), so a slicer can see two bands a UI apart (about 100 codes), and the first whole band of R and of F can then be different crossings; such a pair is not taken. If both settings have a pair, the one whose middle lies nearer code 64 is taken. A line with no pair gets line_fail and is not centred.
3. Centre. Each line moves to the mean of its two slicers' middles with its coarse bit flipped, which is half a UI away by the DLL and therefore at the eye's centre. A line whose slicers do not both pass there gets line_fail.
4. VREF. From 64 VREF steps up by 8 codes while every slicer of every trained line passes, and after the first failure by 4, 2 and 1 codes from the last passing code, so no probe lies more than 8 codes from the one before. The last passing code is the top edge. The bottom edge is found the same way downward from 64, and VREF walks to the middle of the two.
5. Deskew again. At the new VREF each line goes back to its band's coarse setting. The four edges of its band (R left, R right, F left, F right) are found in turn by bisection between the band's middle, which still fails, and a code 32 away, which is taken to pass. The band may have widened or narrowed with VREF, so the scan's edges are not reused. The brackets are held in the slot's registers of the other coarse setting. A bracket whose low bound is not below its high bound counts as closed, so the search ends whatever the registers hold.
6. Final point. Each line moves to the mean of its two slicers' new band middles with its coarse bit flipped, and both slicers must pass there, or the line gets line_fail.

After training the store is cleared, so it rotates without toggling. At the reset settings (fine_step 8, train_settle 16, train_words 16) training takes about 4,770 cycles when the first scan pass finds every band: 76 points of about 63 cycles each, the walks between them included (nominal tables). At fine_step 1 with train_settle and train_words at 255 it takes about 170,000 cycles, each point well inside the time-out.

While it is idle, eye_train takes writes of VREF and LINE_L into its live code registers (phy_regs passes them only then).

## Status codes

| status | meaning | set by |
|---|---|---|
| 0 | busy | reset, start |
| 1 | trained | READY |
| 2 | DLL lock time-out | LOCK after dll_timeout cycles |
| 3 | calibration failed | a slicer that fails an end check, or the calibration time-out |
| 4 | eye not found | a line with no whole band, or failing at its centre or its final point, or 4095 cycles of training without a point |
| 5 | alignment failed | a line that does not lock clean in both halves, or the alignment time-out |

## Synthesis

`make synth` runs `scripts/synth_logic.tcl` in Yosys on every file in rtl/, with phy_logic as top unless `TOP=module` is given. It elaborates with read_slang, checks the elaborated design, synthesises it flat to generic gates and checks again with latches included. It fails, listing what it found, on a latch cell of any kind, a combinational loop (which is how read_slang elaborates an incomplete assignment in always_comb), a net that is used and has no driver, and a variable that is never assigned (read_slang drives such a variable from an all-x buffer, which check cannot see, so the script searches the elaborated netlist for those buffers). We checked each rule on copies of the RTL with a planted file each (doc/notes/synth-undriven-check.md).

The budgets are counted per module with `yosys -p "read_slang rtl/*.sv --top phy_logic --keep-hierarchy; synth -top phy_logic; dfflibmap -liberty L; abc -liberty L; stat -liberty L"`, where L is the kit's typical Liberty (sg13g2_stdcell_typ_1p20V_25C.lib).

| module | flip-flops | generic cells | mapped cells |
|---|---|---|---|
| eye_train | 417 | 3,138 | 2,651 |
| offset_cal | 194 | 1,487 | 1,292 |
| phy_regs | 110 | 1,253 | 737 |
| phy_seq | 52 | 485 | 363 |
| prbs7_chk, each of nine | 36 | 271 | 290 |
| prbs7_gen, each of eight | 8 | 39 | 43 |
| rd_fifo | 598 | 1,648 | 1,503 |
| ser16to8 with its eight dbi_enc | 660 | 1,441 | 1,938 |
| reset_sync, each of two | 2 | 3 | 3 |
| phy_logic's own (the shared word counter) | 28 | 171 | 162 |
| phy_logic, whole | 2,451 | 12,396 | 11,680 |

The budgets are 2,500 flip-flops and 12,000 mapped cells for the whole logic. The figures come from Yosys 0.69 runs: phy_seq, phy_logic's own and the whole from one of 2026-12-23 on the rtl/ of this commit, eye_train from 16:50 of 2026-12-21 and the other modules from 07:18 of 2026-12-21, on rtl/ that differed from this commit's in eye_train and in phy_seq's arm: generic cells from `synth` and `stat`, mapped cells from the command above. Generic cells are Yosys's own gates and count every flip-flop as one cell. ABC's result moves by a few tens of cells with the context, so a module's count can move by that much when another module changes. `make synth` reported phy_logic clean (no latch, undriven net or loop) on the same rtl/.

The flow synthesises with the same method (flow/synth.tcl: modules mapped apart with ABC's default script, then flattened), and its bench prints the flip-flops and cells of that netlist as synth_flip_flops and synth_cells (doc/flow.md). OpenROAD-flow-scripts' own synthesis, with its ABC area script, mapped this RTL to 17,006 cells, 1,695 of them buffers, because its script builds each enabled flip-flop's multiplexer from two cells.

## Unit testbenches

Each datapath module and phy_regs has a self-checking testbench, tb/unit_MODULE.sv, run with `iverilog -g2012 -I tb -s unit_MODULE tb/unit_MODULE.sv rtl/*.sv` and `vvp -n`. Each prints `failures = N` and `cases = N` at the end.

| testbench | what it checks | cases | failures |
|---|---|---|---|
| unit_prbs7_gen | first words for two seeds and widths against the Python PRBS7, hold with en low, period of 127 words | 35 | 0 |
| unit_prbs7_chk | lock per half, slips, single bit errors, sticky failures, saturation and dead lines | 41 | 0 |
| unit_ser16to8 | byte order, DBI and the bytes of the previous write path one clk200 cycle later, at five clk200 phases | 51 | 0 |
| unit_dbi_enc | known bytes, all 256 bytes round trip through dbi_dec, at most four of nine lines low | 265 | 0 |
| unit_dbi_dec | known bytes, every byte with dbi_n at 0 and 1 | 516 | 0 |
| unit_rd_fifo | streams at several phases and drifts, restarts, a stopped writer and bad clock ratios | 84 | 0 |
| unit_reset_sync | release on the second clk edge, assertion without a clock | 8 | 0 |
| unit_offset_cal | flips across the code range, the codes visited, faults, noise, abort and load | 110 | 0 |
| unit_phy_regs | below | 84 | 0 |

The figures are from the run of `make -s logic-bench` in the results below (Icarus 13).

unit_phy_regs checks the reset values, that rdata holds the old register until the edge after the address changes and then follows it, every status and counter address with a distinct value per line and slicer, the former FORCE and BITS_L addresses reading 0, the clamps of TRAIN, the start pulse from reset and from a write, the CYCLES count and its saturation (the count set 16 short of the top), and that each code write pulses its own load alone and none while codes_busy is 1.

## Logic testbench

tb/logic_tb.sv closes the loop around phy_logic. tb/afe_model.sv answers for the analog front end from the decision tables in the folder given by +tables. For each line the memory sends PRBS7 (x^7 + x^6 + 1) from a fixed seed. A bit taken by a slicer is the sent bit when decide.hex holds a 1 at the line's coarse and fine codes and the current VREF code, and a bit of a fixed-seed noise source otherwise. With cal_en, host_strobe_en and not mem_read_en every bit of slicer s is trim.hex[s] at its trim code. With neither strobe running the words hold. After each deserialiser reset the model draws a new word boundary and a new order of each pair. dll_lock rises timing.hex core cycles after dll_start falls. It never rises after a start whose last cycle has dll_arm high, or when dll_arm rises before lock, because arm lifts the PFD's start mask and the loop then runs away from lock (doc/notes/dll-logic-start.md).

rst_n is low from time 0. clk200 and clk rise together. rdclk has its own phase (3.3 ns) and toggles only while host_strobe_en or mem_read_en is 1 and deser_rst_n is 1. Otherwise it stops low. Every case runs on this rdclk.

Monitors run through every case and count as failures any fine step larger than 8 LSB or closer than 4 cycles to the previous one, any coarse change while deser_rst_n is 1 in the cycle before or after it, any cycle with cal_en at 1 and mem_read_en at 1 or host_strobe_en at 0, any VREF move of more than 8 codes while eye_train is busy, and any trim change outside calibration. A change made by a register write of that code is exempt. Every case also samples all outputs of phy_logic during reset with the clocks running and for 20 cycles after release, and counts the output bits ever seen as X or Z. A check whose result is unknown fails, and a case that has not ended after 5 ms of simulated time fails.

The tables come from `python3 -m solidstrobe.logic_tables DIR` (solidstrobe/logic_tables.py), which builds a diamond eye per line from a few numbers: each line's crossing time, the band width, the fine LSB (4.5 ps, 6 ps in wide_range), the R to F offset (6 ps), the VREF centre and half height, the slicer floor, each slicer's flip code and the lock time. The bringup_model case runs on the model's own tables, `python3 -m solidstrobe.model tables tests/cases/model_params_tt.json DIR`.

A trained point passes when all of these hold:

- at the trained codes both slicers of every line pass 3 fine codes and 3 VREF codes either side,
- the trained fine code lies within 3 codes of the mean of the two slicers' band middles at the other coarse setting, each band whole,
- VREF lies within 3 codes of the middle of the common VREF window there,
- every trim lies within one code of its flip,
- STATUS shows no FIFO overflow or underflow,
- the CYCLES register shows no more than 8000 cycles (80 µs) from reset release to ready, the DLL lock included.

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
| wide_range | 6 ps codes, a fine range of 762 ps (1.2 UI), two bands per slicer at coarse 0; on lines 0 and 4 F's first band is cut by code 0 and R's is whole, on line 1 R's second band is cut by code 127 and F's is whole | each line trained on one crossing's pair of bands |
| fifo_stream | nominal, rdclk period 10.002 ns | bring-up, then 1010 core cycles of streaming: at least 1000 words read and BITS up by at least 16000, no error on any line, no overflow or underflow |
| reset_mid_training | nominal | reset 900 cycles into training, then a clean bring-up |
| review_rules | nominal | calibration ran with the host strobe and the memory's drivers off; each slicer's trim went to 0, 63, 32 and then through the trials of an MSB-first bisection against its flip; coarse and fine moved, all within the monitors' rules |
| align_timeout | nominal, rdclk stops when training ends | status 5 after the alignment time-out |
| reset_outputs | nominal | no output bit X or Z after reset |
| force_codes | nominal | writes of VREF, LINE_0 and TRIM_0 during training change nothing; after the first bring-up VREF 70, a coarse bit and fine code per line inside that line's eye and a trim per slicer are written, and each shows on the pins and in its register; a bring-up with skip_cal and skip_train keeps them all and aligns every slicer there (status 1, CHK_LOCKED 0x3FFFF) |
| skip_dll | lock time 0xFFFFFFFF | skip_dll: LOCK left at most 2 cycles after dll_start falls, dll_lock never rises, status 1 and the trained point checked as in bringup |
| skip_cal | nominal | skip_cal: LOCK waits for the lock, cal_en never rises, every trim stays 32, training and alignment run, status 1 and the trained point checked |
| skip_align | nominal | skip_align: LOCK waits, ready at most 3 cycles after training ends, line_align never rises, trims and trained point checked |
| skip_train | nominal | skip_train: no training, so VREF 64, coarse 0 and fine 0 never move, calibration runs, alignment passes at those codes (CHK_LOCKED 0x3FFFF), status 1 |
| skip_train_align | nominal | skip_train and skip_align: status 1 with neither training nor alignment |
| cal_timeout | nominal, rdclk stops when cal_en rises | status 3 no earlier than 8191 cycles after cal_en rises and at most 8 later, CAL_FAIL 0, cal_en, host strobe and memory drivers off, no training |
| cal_timeout_resume | as cal_timeout, with the step counter moved on to 1000 cycles short of the limit; rdclk runs again after the time-out | status stays 3 and the trims hold for 300 cycles |
| train_timeout | nominal, rdclk stops when the first training point aligns | status 4 4095 to 4103 cycles after the last training step, no line_fail, cal_en and the host strobe off |
| train_timeout_resume | as train_timeout, then rdclk runs again | status stays 4 and VREF, coarse and fine hold for 300 cycles |
| train_slowest | nominal, TRAIN at fine_step 1, train_settle 255, train_words 255 | status 1 (trained, not a time-out), trims and trained point checked, no FIFO flag |
| reg_read_latency | nominal | a read shows the old register before the edge and the new one after it; a write shows in rdata one edge after the writing edge |
| slicer_stuck_low | nominal, slicer 12 reads 0 at every trim code | status 3, CAL_FAIL = 0x01000, no training |
| slicer_reversed | nominal, slicer 7 reads 0 below its flip code and 1 from it | status 3, CAL_FAIL = 0x00080, no training |

The skip cases start with a write of CTRL with start set, 20 cycles after reset release, which restarts the bring-up before it reaches calibration. skip_dll, skip_cal and skip_align set train_words to 4. Each skip case also checks that the steps it does not skip ran, so a bit that acts on the wrong step fails it. The testbench plants the two slicer faults in afe_model's trim table after reset, before calibration starts. The calibration time-out (8191 cycles) is simulated in full in cal_timeout, and the training time-out in full in both training cases.

A case in which the RTL falls short of this document stays in the bench as a listed miss, with its reason, in MISSES of solidstrobe/logic.py. It runs and its verdict is printed with the reason, but its failures are not added to `failures`. A listed case that passes adds one failure, so that the list is kept current. The list is empty.

`make -s logic-bench` builds the tables into build/logic/tables, compiles the testbench once, runs the cases four at a time and then every tb/unit_*.sv, and prints `failures`, `cases` and `reset_x_outputs` summed over all of them (reset_x_outputs is the largest count of any case). One line per case goes to stderr and the logs stay in build/logic. `python3 -m solidstrobe.logic train TABLES OUT` runs the bring-up alone on a tables folder and writes the lane's codes. The lane script calls the same function, `solidstrobe.logic.train`.

tests/faults/logic_band_edge.patch is a planted fault: in eye_train's edge search a passing probe is kept as the low bound of the right edge too, as it should be only for the left edge. The right edge's bracket then closes at its far end, and every line is trained off the middle of its band.

### Results

`python3 -m solidstrobe.logic bench DIR`, the command of `make -s logic-bench`, of 2026-12-21 (16:45, Icarus 13, the rtl/ of this commit) printed `failures = 0`, `cases = 1223` and `reset_x_outputs = 0`: the 29 cases below and the 1194 of the unit testbenches. It took 222 s of wall time and 308 CPU s with four workers on a host shared with other jobs. train_slowest alone took 216 CPU s (169,805 simulated core cycles) in an earlier run and sets the wall time. Every table but the model's comes from solidstrobe/logic_tables.py. The model's are its estimate at tt, not a simulation of the circuit.

| case | checks | failed | reset to trained |
|---|---|---|---|
| bringup | 30 | 0 | 5060 cycles (50.6 µs) |
| bringup_model | 29 | 0 | 5065 cycles (50.7 µs) |
| cal_fail | 7 | 0 |  |
| dll_timeout | 8 | 0 |  |
| slip | 31 | 0 |  |
| band_range_end | 29 | 0 | 5039 cycles (50.4 µs) |
| band_seam | 29 | 0 | 4888 cycles (48.9 µs) |
| floor | 29 | 0 | 5017 cycles (50.2 µs) |
| narrow_band | 29 | 0 | 6972 cycles (69.7 µs) |
| wide_range | 29 | 0 | 4876 cycles (48.8 µs) |
| fifo_stream | 32 | 0 |  |
| reset_mid_training | 30 | 0 |  |
| review_rules | 10 | 0 |  |
| align_timeout | 6 | 0 |  |
| reset_outputs | 6 | 0 |  |
| force_codes | 18 | 0 |  |
| skip_dll | 32 | 0 |  |
| skip_cal | 29 | 0 |  |
| skip_align | 32 | 0 |  |
| skip_train | 10 | 0 |  |
| skip_train_align | 10 | 0 |  |
| cal_timeout | 9 | 0 |  |
| cal_timeout_resume | 10 | 0 |  |
| train_timeout | 9 | 0 |  |
| train_timeout_resume | 11 | 0 |  |
| train_slowest | 28 | 0 | 169,805 cycles (1.70 ms) |
| reg_read_latency | 10 | 0 |  |
| slicer_stuck_low | 8 | 0 |  |
| slicer_reversed | 8 | 0 |  |

The reset-to-trained counts include the DLL lock time of the tables (30 cycles generated, 43 from the model at tt). On the nominal tables the bring-up spent 16 cycles in START, 30 on the DLL, 194 on calibration, 4,773 on training and 40 on word alignment. Training is over the architecture's share of 25 µs by about 23 µs, while the whole bring-up stays within the 80 µs of the specification. The narrow_band case needs a second scan pass and comes closest to the limit.

`python3 -m solidstrobe.logic train` on the model's tables of each corner, on the same rtl/, ended trained at every corner:

| corner | tables | status | reset to trained | DLL lock | VREF |
|---|---|---|---|---|---|
| tt | `solidstrobe.model tables tests/cases/model_params_tt.json` | 1 | 5065 cycles (50.7 µs) | 43 cycles | 72 |
| ss | written by the blocks bench at ss, 2026-12-21 | 1 | 5038 cycles (50.4 µs) | 48 cycles | 74 |
| ff | written by the blocks bench at ff, 2026-12-21 | 1 | 5039 cycles (50.4 µs) | 35 cycles | 70 |

The ss and ff tables are the model's, fed by that bench's block simulations. The figures are the logic's count on them, not a lane run.

The bench of this document was once run against the rtl/ of its previous commit, with the two internal signal names that changed substituted in the testbench. With the gated rdclk, bring-up did not reach status 1 and fifo_stream failed 22 of 32 checks; reg_read_latency failed 2 of 10. With rdclk running freely in a scratch copy of the testbench, bringup failed the VREF monitor (five moves of 16 to 82 codes), force_codes failed 9 of 17 checks (writes to VREF and LINE_L did not reach the pins), and train_slowest ended in status 4 after 131,329 cycles.

With tests/faults/logic_band_edge.patch applied to a copy of the tree, the same command printed `failures = 118` (178 s of wall time): every one of the 13 cases that trains failed the centring check on all nine lines, and in the floor case VREF also lay off the middle of the narrower VREF window at the misplaced point.
