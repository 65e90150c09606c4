# solidstrobe datasheet

solidstrobe is the host side of one byte lane of a memory PHY for stacked DRAM on a silicon interposer, in IHP SG13G2 (sg13_lv devices, rppd resistors, cap_cmim capacitors). It writes and reads 1.6 Gb/s double-data-rate data over 3 mm of unterminated interposer. The read strobe arrives edge-aligned, is delayed a quarter period by the slave of an analog master/slave DLL, and then placed per line, modulo one UI, by a fine deskew and a DLL-tracked coarse step of T/4. Two StrongARM slicers per bit, one on each strobe edge, compare DQ against a trimmed VREF. The control logic calibrates the slicers, trains VREF and the deskew against a PRBS7 pattern, aligns the words and reports status through a register block.

One DQ bit with its strobe path is built as transistors. The other seven DQ lines and DBI are covered by the Python bus model, which also trains the byte and gives its margins as estimates at 1e-12.

```
 WRITE  words 8b@200M -> ser8 -> tx_predrv -> tx_drv -> pad_esd == interposer_3mm == memory pad
 READ   memory 40 ohm == interposer_3mm == pad_esd -+-> slicer R -> deser8 -+
                                                   +-> slicer F -> deser8 -+-> 16-bit words @100M
        DQS_t/c == interposer_3mm == pad_esd -> dqs_rx -> dll_slave_line -> clk_fanout -> deskew -> clk, clkb
        ck800 -> dll_master -> vctrl, vbp          vref_dac -> VREF          rx_cal_sw: DQ to VREF
```

## Operating conditions

| parameter | value |
|---|---|
| supply vdd | 1.2 V ± 5 % |
| junction temperature | −20 to 105 °C |
| data rate | 1.6 Gb/s per pin, UI 625 ps |
| reference clock ck800 | 800 MHz, period 1250 ps |
| write word clock ck200 (clk200 in the logic) | 200 MHz, returned by ser8 |
| deserialiser word clock rdclk | 100 MHz, from the sampling clock |
| core clock clk | 100 MHz, asynchronous to rdclk |
| corners simulated | tt 1.20 V 27 °C, ss 1.14 V 105 °C with res, cap and hbt wcs, ff 1.26 V −20 °C with bcs |
| channel | interposer_3mm, the project's RLGC model, 2.0 dB at 800 MHz for a line alone with 50 Ω ports |

## Analog slice

### Blocks and ports

Every block is one subcircuit under spice/, in transistors and kit devices. dll_master_line and dll_slave_line are drawn (doc/dll_lines.md) and simulated from their extracted layouts.

| block | ports | job |
|---|---|---|
| ser8 | d7..d0 ck800 ck800_b rst_b dout ck200 vdd vss | last 8:1 stages, DDR at 800 MHz, returns ck200 as the word clock |
| tx_predrv | din oe pu_b pd vdd vss | pre-driver, tri-state by oe, break-before-make |
| tx_drv | pu_b pd pad vdd vss | push-pull driver with an rppd leg on each side, for DQ and both strobe legs |
| pad_esd | pad vdd vss | pad capacitance and the kit's ESD diodes |
| interposer_3mm | a_in v_in b_in a_out v_out b_out gnd | channel model, victim between two neighbours |
| dqs_rx | dqs_t dqs_c en clk_s vdd vss | differential strobe receiver |
| dll_master | ck800 start arm vctrl vbp lock vdd vss | reference buffer, dll_master_line, dll_pfd, dll_cp, dll_lockdet, loop filter and start clamp |
| dll_master_line | in out tap3 tap2 tap1 tap0 vctrl vbp vdd vss | four segments locked to one period (drawn) |
| dll_slave_line | in out vctrl vbp vdd vss | one segment, a quarter period (drawn) |
| dll_pfd | ref fb start arm up up_b dn dn_b vdd vss | three-state phase detector |
| dll_cp | up up_b dn dn_b vctrl vdd vss | self-correcting steering charge pump, 20 µA |
| dll_lockdet | ref fb arm lock vdd vss | lock after 64 cycles inside its window |
| dll_bias | vctrl vbp vdd vss | replica leg that gives vbp the current of vctrl |
| dll_cell | in out vctrl vbp vdd vss | inverter starved on both sides |
| clk_fanout | in out vdd vss | drives the nine deskews |
| deskew | in coarse code6..code0 vctrl vbp clk clkb vdd vss | coarse T/4 segment and 7-bit fine delay, split into clk and clkb |
| slicer | clk inp inn trim5..trim0 q qb vdd vss | StrongARM with SR latch, 6-bit capacitive trim, 32 is zero |
| rx_cal_sw | dq vref cal vdd vss | shorts the slicer input to VREF for calibration |
| vref_dac | code6..code0 vref vdd vss | 7-bit rppd string DAC |
| deser8 | d clk rst_b q7..q0 rdclk vdd vss | 1:8 deserialiser and word clock |

### Slice signals and timing

| signal | direction | timing and rule |
|---|---|---|
| DQ pad | in/out | 1.6 Gb/s, edge-aligned with DQS on read, memory driver 40 Ω |
| DQS_t, DQS_c pads | in (read), out (write and calibration) | toggles with every bit, at least two toggles of preamble before a read |
| ck800, ck800_b | in | 800 MHz, reference of the DLL and of ser8 |
| ser8 d[7:0] | in | one 8-bit word per ck200 cycle, d0 sent first |
| deser8 q[7:0] (R and F), rdclk | out | one 8-bit word per slicer every 10 ns, taken by the logic on rdclk rising with 5.18 / 5.24 / 5.13 ns of setup at tt / ss / ff (doc/notes/deser8-design.md) |
| start | in | while high, vctrl is clamped to 6/7 vdd. Released with arm low, the loop locks from there in 589 / 726 / 479 ns at tt / ss / ff, within 1 ns at both release phases against ck800 (`start`, doc/notes/dll-logic-start.md) |
| arm | in | clears the PFD and lock without touching vctrl and lifts the start mask, so it is only right near lock; it must be low when start falls |
| lock | out | rises after 64 cycles with the phase error inside the detector's window, asynchronous to clk |
| VREF code[6:0] | in | static while decisions are compared, training waits 16 core cycles after each change |
| coarse, code[6:0] per line | in | fine steps of at most 8 LSB, at least 4 core cycles apart, coarse changes only while the deserialisers are held in reset |
| trim[5:0] per slicer | in | changes during calibration, or by a write of TRIM_s while neither calibration nor training runs |
| cal | in | closes rx_cal_sw, only while the host drives its own strobe and the memory's driver is off |

## Logic

The logic (rtl/, top phy_logic) runs on the 100 MHz core clock. Read words cross from rdclk into clk through a free-running ring of four slots (rd_fifo), whose writer is held in reset while the deserialisers are and while no strobe runs. Write words leave on clk200, one 8-bit word per line each cycle. ser16to8 carries each 16-bit core-clock word through a four-slot ring into the clk200 domain as two bytes, low byte first, and encodes DBI after the ring. After ready the write words carry a PRBS7 pattern per line from fixed seeds. The logic has no user data port. doc/logic.md describes every module, the testbench and the unit testbenches.

### Ports of phy_logic

| port | dir | width | clock | meaning |
|---|---|---|---|---|
| clk | in | 1 | | core clock, 100 MHz |
| rst_n | in | 1 | | asynchronous assert, release synchronised into clk and clk200; rd_fifo releases its writer on rdclk |
| rdclk | in | 1 | | deserialisers' word clock, 100 MHz |
| clk200 | in | 1 | | write word clock, 200 MHz, twice the frequency of clk |
| reg_addr, reg_wdata, reg_we | in | 8, 32, 1 | clk | register bus, a write takes effect on the clk edge with reg_we at 1 |
| reg_rdata | out | 32 | clk | registered: after a rising edge it shows the register addressed at that edge (one cycle of read latency) |
| dll_start | out | 1 | clk | clamps vctrl to the start voltage while 1 |
| dll_arm | out | 1 | | held at 0; the bring-up releases the DLL from the clamp with dll_start alone |
| dll_lock | in | 1 | async | from dll_lockdet, through two flip-flops |
| vref_code | out | 7 | clk | VREF DAC code |
| coarse | out | 9 | clk | coarse bit, line l at bit l |
| fine | out | 63 | clk | fine code, line l at [7l+6:7l] |
| trim | out | 108 | clk | trim code, slicer s at [6s+5:6s] |
| cal_en | out | 1 | clk | rx_cal_sw closed |
| host_strobe_en | out | 1 | clk | host drives its strobe legs from ck800 |
| mem_read_en | out | 1 | clk | memory drivers on, PRBS7 per line |
| deser_rst_n | out | 1 | clk | deserialisers held in reset while 0 |
| rdq | in | 144 | rdclk | line l at [16l+15:16l], bit 2k from slicer R and 2k+1 from slicer F |
| wr_word | out | 72 | clk200 | line l at [8l+7:8l], bit 0 sent first, DBI applied |
| ready | out | 1 | clk | trained |
| status | out | 4 | clk | status code, below |
| line_fail | out | 9 | clk | line l had no whole failing band or did not pass at its centre |

Lines are numbered 0 to 7 for DQ0 to DQ7 and 8 for DBI. Slicer s is 2 × line + edge, with edge 0 on the rising sampling clock (R) and edge 1 on the falling one (F).

### Registers

The register bus is word-addressed with 8 bits. Read data is registered, so a read has one cycle of latency. Unused addresses and bits read 0 and ignore writes.

| address | register | fields (bits) | access | reset |
|---|---|---|---|---|
| 0x00 | CTRL | start (0), skip_dll (1), skip_cal (2), skip_align (3), skip_train (4), chk_align (9) | start W1P, others RW | 0 |
| 0x01 | STATUS | state (3:0), ready (4), fifo_overflow (5), fifo_underflow (6), line_fail (24:16) | RO | 0 |
| 0x02 | DLL_TIMEOUT | dll_timeout (15:0), core cycles | RW | 500 |
| 0x03 | TRAIN | fine_step (3:0), clamped to 1..8, train_settle (15:8), at least 4, train_words (23:16) | RW | 8, 16, 16 |
| 0x04 | CAL | cal_votes (7:0), cal_settle (15:8) | RW | 7, 16 |
| 0x05 | CYCLES | core cycles from reset release or start to ready, saturating (19:0) | RO | 0 |
| 0x06 | CAL_FAIL | slicer s at bit s, failed an end check (17:0) | RO | 0 |
| 0x07 | CHK_LOCKED | slicer s at bit s, its half of the line checker locked (17:0) | RO | 0 |
| 0x08 | VREF | vref_code on the pins (6:0) | RW | 64 |
| 0x10 + l | LINE_l | fine (6:0), coarse (8) on the pins | RW | 0 |
| 0x30 + s | TRIM_s | trim (5:0) on the pins | RW | 32 |
| 0x80 | BITS | bits compared on each line since the checkers aligned, saturating | RO | 0 |
| 0x90 + l | ERRORS_l | bit errors of line l since the checkers aligned, saturating at 0xFFFF (15:0) | RO | 0 |

start is a one-cycle pulse in the edge of a write with bit 0 set, and phy_regs also pulses it on the first cycle after reset release. A write of VREF, LINE_l or TRIM_s loads the live code at once while neither calibration nor training runs, and is ignored while either runs. A loaded code does not walk, so codes are written before a bring-up, not while data is read.

### Bring-up sequence

phy_seq runs the bring-up after every reset and on a written start. A failed step ends with its status code, cal_en and host_strobe_en at 0 and the other outputs held.

| step | what happens | ends when | time-out, status on failure |
|---|---|---|---|
| start | dll_start = 1 for 16 cycles, dll_arm held at 0 | 16 cycles | |
| lock | deserialisers in reset, wait for dll_lock | lock seen through two flip-flops | dll_timeout cycles (500, 5 µs), status 2 |
| calibration | host strobe on, memory drivers off, then cal_en = 1; all 18 slicers checked at codes 0 and 63, then trimmed at once by a six-step bisection in place, each step a vote of a small up/down count | every slicer trimmed | 8191 cycles, status 3, or a slicer that fails an end check, status 3 |
| training | VREF and each line's coarse and fine codes placed modulo one UI, VREF at most 8 codes a step (doc/logic.md, eye training) | every line centred | 4095 cycles without a measured point or VREF step, status 4, or a line with no whole band or failing at its point, status 4 |
| alignment | each line's checker aligns its R and F halves on their own bits, so the order of the pair does not matter | every line locked and clean in both halves | 4095 cycles, status 5 |
| ready | ready = 1 | start or reset | |

| status | meaning |
|---|---|
| 0 | busy |
| 1 | trained |
| 2 | DLL lock time-out |
| 3 | calibration failed |
| 4 | eye not found |
| 5 | alignment failed |

The step time-outs only end a step whose words never arrive. Training's time-out counts from its last measured point, so every register setting finishes: at fine_step 1 with train_settle and train_words at 255 training takes about 170,000 cycles and ends trained (train_slowest in the logic bench). From reset to ready takes 5054 / 5069 / 5065 core cycles at tt / ss / ff on the model's tables (50.54 / 50.69 / 50.65 µs, the lanes of the `.ci/run` of 73f35c4), of which 59 / 73 / 48 are the wait for the DLL, its lock time in those lanes' dll_master_tb rounded up to core cycles. Training takes about 4,770 cycles on the nominal tables (logic bench, training_time in signoff/pending).

### Modes

- Bring-up from reset. No register write is needed. It ends in ready with status 1, or in one of the failure codes. On a calibration or training time-out the engine of that step is stopped and its codes stay as they were.
- Steps skipped. While skip_dll, skip_cal, skip_train or skip_align is 1, the bring-up passes over the wait for lock, the calibration, the training or the alignment.
- Loaded codes. Codes written to VREF, LINE_l and TRIM_s before a bring-up with skip_cal and skip_train are kept, and alignment runs at them.
- Counter restart. chk_align at 1 holds every checker in align, which clears BITS and ERRORS_l. At 0 they count again.
- After ready the checkers run freely, so a slip of one UI shows as errors in ERRORS_l.

Retraining while in use, write leveling and a second strobe group are not built.

### Place and route

`make flow` takes the logic through OpenROAD-flow-scripts' ihp-sg13g2 flow with the slow and fast Liberty corners and a 5 % derate (doc/flow.md). The clocks are core (clk, 10 ns), rdclk (10 ns) and ck200 (clk200, 5 ns), and every path between two of them ends at a crossing that flow/constraint.sdc names: rd_fifo's synchronisers, resets and ring slots, and ser16to8's pointer synchroniser and held byte. The register outputs and inputs are budgeted 2 ns against the ideal core clock, rdq 4.132 to 5.493 ns after rdclk (the deser8 bench) and wr_word 1.5 ns.

| figure | value |
|---|---|
| flip-flops out of synthesis | 2,451 |
| cells out of synthesis (typical Liberty) | 11,762 |
| instances after the clock tree and hold repair | 14,919 |
| core utilisation | 42 % of the synthesised area |
| routing violations, antenna violations | 0, 0 |
| worst setup slack, slow / fast | +0.562 / +2.862 ns |
| worst hold slack, slow / fast | +0.264 / +0.022 ns |
| derate in effect | 5.00 % |

The logic is synthesised by flow/synth.tcl (Yosys, modules mapped apart with ABC's default script). The figures come from the routed logic with OpenRCX-extracted wiring, in the flow bench of the `.ci/run` of 73f35c4 (42 % utilisation, 0 antenna violations after repair), with dll_arm tied low. Run D of doc/notes/flow-run-time.md (2026-12-21 10:53), on eye_train before its band pairing, gave 11,553 cells, 14,646 instances, setup +0.465 / +2.843 ns and hold +0.263 / +0.019 ns. All three size figures are inside the architecture's budgets of 2,500, 12,000 and 18,000.

## Results

Every corner was run. Each figure names its source (model, schematic, or extracted layout of the two DLL lines with every other block as schematic) and the run that made it. The runs (D, E and F of 2026-12-20, and the `.ci/run`s below):

- Run D: `signoff sim signoff/solidstrobe.toml lane --corner C` at tt, ss and ff, from 15:52.
- Run E: `signoff sim signoff/solidstrobe.toml blocks --corner C` at tt, ss and ff, from 16:57.
- Run F: `signoff run signoff/dll_lines.toml` at 16:21, ending in `SIGNOFF PASS`.
- Runs D and E trained the lane with the previous logic. The logic was rebuilt on 2026-12-21 (doc/logic.md). In the `.ci/run` of ec1a6c5 it trained the lane to the same codes at every corner.
- Rows that name the `.ci/run` of 97ba1a2 come from that run on a clean clone (2026-12-22 04:22), with the PFD comparing both edges, the pump's correction preset at start and read once settled, strobe_path_tb and the read deck at one 10 ps step and both read 90 ns after the strobe's first edge, and the DLL term counted once in the model.
- Rows that name the `.ci/run` of 73f35c4 (2026-12-23 03:06, clean clone) are those of the start bench and the flow, on the same circuits with phy_logic holding dll_arm low. Every lane and coarse figure of that run agrees with the table's figure of 97ba1a2 at the digits shown.

| figure | limit | tt | ss | ff | source, run |
|---|---|---|---|---|---|
| PRBS7 read errors / bits compared, trained codes | 0 / ≥ 127 | 0 / 128 | 0 / 128 | 0 / 128 | extracted lines and schematic, the `.ci/run` of 97ba1a2 |
| read eye at the slicer input, height / width | reported | 1179 mV / 0.891 UI | 1122 mV / 0.891 UI | 1237 mV / 0.891 UI | extracted lines and schematic, the `.ci/run` of 97ba1a2 |
| model against transistors, eye height / width | ≤ 20 % | 1.6 / 0.1 % | 1.5 / 1.0 % | 1.7 / 0.7 % | model, extracted lines and schematic, the `.ci/run` of 97ba1a2 |
| write eye at the memory pad, height | ≥ 450 mV at ss | 1199 mV | 1134 mV | 1259 mV | schematic, the `.ci/run` of 97ba1a2 |
| write eye at the memory pad, width | ≥ 0.6 UI at ss | 0.969 UI | 0.938 UI | 0.969 UI | schematic, the `.ci/run` of 97ba1a2 |
| energy, write plus read of one bit | ≤ 9 pJ/bit at tt | 2.71 pJ/bit | 2.40 pJ/bit | 3.07 pJ/bit | extracted lines and schematic, the `.ci/run` of 97ba1a2 |
| bus timing margin, smaller side, 1e-12 estimate, DLL term once | ≥ 0.2 UI at ss (stretch 0.3) | 0.351 UI | 0.339 UI | 0.352 UI | model, the `.ci/run` of 97ba1a2 |
| bus voltage margin, 1e-12 estimate | ≥ 100 mV at ss | 322 mV | 294 mV | 352 mV | model, the `.ci/run` of 97ba1a2 |
| reset to trained | ≤ 80 µs | 50.54 µs | 50.69 µs | 50.65 µs | model and logic in Icarus, `lane` in the `.ci/run` of 97ba1a2 |
| slave edge from the quarter period, closed DLL | ≤ 25 ps | 0.7 ps | 6.5 ps | 6.6 ps | extracted lines, the `.ci/run` of 97ba1a2 (dll_master_tb) |
| slave line from a quarter of the master line, open loop | ≤ 25 ps | 0.40 ps | 0.08 ps | 0.84 ps | extracted lines, run F |
| pump mismatch after correction, nominal / worst of 20 seeds | ≤ 2 % | 0.049 / 1.13 % | 0.098 / 1.25 % | 0.041 / 1.36 % | schematic, `cp`: nominal and tt seeds in the `.ci/run` of 97ba1a2, ss and ff seeds `signoff sim` runs of 2026-12-22 on the same dll_cp |
| slicer offset after trim, worst of 30 seeds | ≤ 10 mV (stretch 5) | 2.03 mV | 2.03 mV | 2.66 mV | schematic, `slicer` in the `.ci/run` of 97ba1a2 |
| slicer offset before trim, worst of 30 seeds | reported | 42.0 mV | 39.3 mV | 49.0 mV | schematic, `slicer` in the `.ci/run` of 97ba1a2 |
| DLL lock time from the start voltage / the pump's correction settled | ≤ 1 µs | 589 / 731 ns | 727 / 1025 ns | 479 / 506 ns | extracted lines, the `.ci/run` of 97ba1a2 |
| DLL from the logic's start, released at 3.0 / 3.625 ns: lock time, slave edge from the quarter period | lock, ≤ 25 ps (project rows) | 589.5 / 588.9 ns, 0.6 / 0.6 ps | 726.5 / 725.9 ns, 5.8 / 5.8 ps | 478.9 / 479.5 ns, 6.6 / 6.6 ps | extracted lines, `start` in the `.ci/run` of 73f35c4 |
| DLL static phase error, correction settled | budget 3 ps | −1.3 ps | 0.0 ps | +0.8 ps | extracted lines, the `.ci/run` of 97ba1a2 |
| master phase error at the start / end of data, rising edges of the PFD inputs | budget 2 ps | −1.65 / −1.12 ps | +1.03 / +1.92 ps | −8.59 / −8.64 ps | extracted lines, the `.ci/run` of 97ba1a2 (both edges balanced by the PFD; signoff/pending) |
| lane's sampling edges from the model's instants, largest | ≤ 10 ps (project row) | 3.62 ps | 3.31 ps | 2.11 ps | extracted lines and schematic, the `.ci/run` of 97ba1a2 |
| vctrl at lock | 0.45 to 0.80 V | 0.506 V | 0.559 V | 0.458 V | extracted lines, the `.ci/run` of 97ba1a2 |
| fine deskew range, coarse 0 / 1 | ≥ 512 ps | 761 / 778 ps | 797 / 814 ps | 706 / 723 ps | schematic deskew, the `.ci/run` of 97ba1a2 |
| coarse step, farthest from T/4 | 312.5 ± 10 ps | 327.6 ps | 339.3 ps | 328.5 ps | drawn segment in the schematic deskew, the `.ci/run` of 97ba1a2 |
| sampling clocks' spacing from T/2, at the trained codes / at code 127 | ≤ 20 ps | 5.9 / 36.7 ps | 13.1 / 44.0 ps | 16.0 / 35.2 ps | schematic deskew and strobe path on the extracted lines' vctrl, the `.ci/run` of 97ba1a2 |
| VREF DAC largest step | ≤ 7 mV | 6.54 mV | 6.21 mV | 6.86 mV | schematic, the `.ci/run` of 97ba1a2 |
| slicer floor (5 mV ready in time) / eye's top | reported | 0.469 / 1.199 V | 0.516 / 1.139 V | 0.422 / 1.259 V | schematic / model, the `.ci/run` of 97ba1a2 |
| trained codes of line 0: VREF, coarse, fine, trim R and F | | 72, 0, 58, 32, 32 | 74, 1, 64, 32, 32 | 70, 1, 40, 32, 32 | logic in Icarus on the model's tables, the `.ci/run` of 97ba1a2 |
| logic testbench failures / cases / unknown outputs after reset | 0 / ≥ 3 / 0 | 0 / 1223 / 0 | | | Icarus, `logic` in the `.ci/run` of 97ba1a2 |

A 128-bit transistor run shows no low error rate. The bus margins are estimates at 1e-12 with 2 ps rms of clock jitter and 1.5 mV rms of input noise assumed (doc/model.md).

Figures that miss their limit or budget are listed in signoff/pending with their reasons and best figures, among them the DLL's static phase error, the master phase error and the lane's sampling edges at ff, the coarse step at every corner, and the sampling clocks' spacing at the top fine codes.

### Link budget

The model's read budget is reconciled with the transistors in doc/budget.md, with the tables in doc/budget_tables.md. The eye agrees within 1 %. In runs D and E the lane's sampling margins were 12 to 26 % below the model's, because its sampling edges lay 42 to 58 ps later than the strobe path bench predicted, and they came within 4 % of the model's once that offset was taken out. With the strobe path shared by the bench and the lane, the edges lie within 8.5 / 7.2 / 13.2 ps of the model's instants at tt / ss / ff (`.ci/run` of 76a85bf); the budget tables have not been regenerated from that run. The model's duty and offset allowances are bounds over every code and every trim test, and are larger than what the lane's own codes show.

### Energy per bit

The lane charges each supply's delivered charge to the bits of its window, with the strobe driver, the strobe receiver and the DLL charged one eighth to the bit (run D, pJ/bit).

| part | tt | ss | ff |
|---|---|---|---|
| ser8, pre-driver, driver and DQ line (write) | 1.12 | 1.00 | 1.26 |
| slicers and deserialisers (read) | 0.734 | 0.659 | 0.818 |
| VREF DAC in full (read) | 0.064 | 0.054 | 0.077 |
| strobe driver, strobe receiver and DLL, one eighth | 0.646 | 0.563 | 0.750 |
| host pads during read (ESD return) | 0.076 | 0.071 | 0.083 |
| total, write plus read | 2.64 | 2.35 | 2.99 |

## Plots

![read eye at the slicer input, tt](img/read_eye_tt.png) ![write eye at the memory pad, tt](img/write_eye_tt.png)

Read eye at the slicer input (DQ less VREF, DLL lines extracted, other blocks schematic) and write eye at the memory pad (schematic), tt, at the trained codes. Made by `python3 scripts/plot_eyes.py build/lane_tt/spec/lane/tt` from the waveforms of run D at tt.

![timing margin against fine code](img/margin_scan_tt.png)

Timing margin of line 0's two slicers against its fine code at both coarse settings, tt. The lines are the model at run D's parameters with the other lines at their trained codes, without allowances (distance to the worst-case eye) and at 1e-12. The dots are the transistor lane's smaller side at the trained code (run D, extracted lines and schematic). Made by `python3 scripts/plot_margin_scan.py build/lane_tt/spec/lane/tt`.

![training trace](img/training_tt.png)

Codes visited during bring-up at tt: the fine codes of the nine lines, line 0's coarse bit and the VREF code against time from reset release. The logic runs in Icarus on the model's tables of run D. Made by `python3 scripts/plot_training.py build/lane_tt/spec/lane/tt`.

![interposer loss](img/channel_loss.png)

Insertion loss of interposer_3mm, a line alone with 50 Ω ports, model of the channel. Made by `python3 scripts/fit_interposer.py`.

![dll_master_line](img/dll_master_line.png)

![dll_slave_line](img/dll_slave_line.png)

Layouts of dll_master_line (29.37 × 8.91 µm) and dll_slave_line (6.13 × 8.91 µm), rendered from the GDS that `make layout` draws by `make layout-png` (layout/render.py). DRC clean and LVS matched in run F.
