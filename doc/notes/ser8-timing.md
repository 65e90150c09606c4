# ser8 design and timing

ser8 takes one 8-bit word every 5 ns and sends it at 1.6 Gb/s, d0 first. Every flop runs on ck800. A two-bit synchronous counter gives the divide-by-2 (b0, 400 MHz) and the divide-by-4 (b1, 200 MHz), and b1 leaves through two inverters as ck200. When the counter is at 11, the next rising ck800 edge loads the word into two 4-bit shift registers, even bits (d0 d2 d4 d6) and odd bits (d1 d3 d5 d7). On the other three edges both registers shift towards the mux and take in zeros. The odd register's output is retimed by a falling-edge flop. The DDR mux is a pair of clocked inverters followed by an output inverter. It passes the even bit while ck800 is low and the odd bit while ck800 is high.

The flops are static transmission-gate master-slave flops. Each data bit changes at least 110 ps (ff) after the mux has deselected it and has settled long before it is selected again, so each dout edge is timed by the mux select alone. The mux and the flops have separate, equally sized buffer chains from ck800 and ck800_b. A dout edge therefore passes two clock inverters, the mux and the output inverter, and the rise and fall of that path were balanced by sizing.

## Ports

| port | direction | function |
|---|---|---|
| d7 ... d0 | in | word, d0 sent first |
| ck800, ck800_b | in | complementary 800 MHz clock, CMOS levels |
| rst_b | in | synchronous reset, active low |
| dout | out | 1.6 Gb/s serial data, drives tx_predrv's din |
| ck200 | out | word clock to the logic, 50 % duty |
| vdd, vss | supply | |

## Timing for the lane bench

All times are at 50 % of vdd. R(k) is a rising ck800 edge and F(k) the falling edge that follows it, at the bench sources (50 ohm, 40 ps edges, both clock phases exactly complementary). ck200 was loaded with 10 fF.

Reset and the first ck200 edge:

- While rst_b is low, the counter is held at 00 on every rising edge and ck200 stays low. After four rising edges with rst_b low, both shift registers hold zeros and dout is low.
- rst_b must rise between R(k) + 100 ps and R(k+1) − 250 ps. The middle of the low phase, R(k) + 937.5 ps, is what ser8_tb uses.
- R(k+1) is then the first counting edge, and **ck200 first rises on R(k+2)**. It rises again every fourth rising ck800 edge (R(k+6), R(k+10), ...) and falls on R(k+4), R(k+8), ...
- rst_b was swept against the edges. A release at R(k+1) − 120 ps (ss), − 80 ps (tt) or − 40 ps (ff), or later, was taken one period late, and ck200 then rose on R(k+3).

For each ck200 rising edge, on R(m), the word is taken on R(m+2), half a word period later. Then:

| quantity | tt | ss | ff |
|---|---|---|---|
| R(m) to ck200 rising | 311 ps | 438 ps | 228 ps |
| same with 30 fF on ck200 | 334 ps | 470 ps | 244 ps |
| input sampling point (see below) | R(m+2) − 65 ps | R(m+2) − 95 ps | R(m+2) − 45 ps |
| R(m+2) to d0 at dout | 794 ps | 861 ps | 753 ps |
| R(m) to d0 at dout | 3294 ps | 3361 ps | 3253 ps |
| ck200 rising to d0 at dout | 2983 ps | 2923 ps | 3025 ps |
| dout to pad (tx_predrv, tx_drv, 200 fF and line) | 312 ps | 426 ps | 236 ps |

- d[7:0] must be stable from R(m+2) − 200 ps to R(m+2) + 50 ps. That leaves at least 95 ps on each side of the sampling point at every corner. The sampling point was found by moving every bit of one word in 10 ps steps across R(m+2).
- In terms of ck200 at its pin (10 fF), the word must be stable from ck200 rising + 1860 ps to ck200 rising + 2330 ps at all three corners. Logic that launches on ck200 rising therefore meets it with any clock-to-output delay below 1.86 ns. ser8_tb changes each word 400 ps after R(m).
- d0 starts at dout just after F(m+2), the falling edge that follows the load. The mux delay after F(m+2) is 169 ps (tt), 236 ps (ss) and 128 ps (ff). Each further bit follows one UI (625 ps) later, so even bits occupy the low phases of ck800 and odd bits the high phases. d0 of the next word follows d7 without a gap.

## Bench and results

benches/blocks/ser8_tb.sp drives ser8, tx_predrv and tx_drv into 200 fF of pad and a pi of 1 pF, 25 ohm and 200 fF for the line and the far pad. The clocks, rst_b and the words come from sources through 50 ohm with 40 ps edges. Eight words (55 55 AA AA B4 2D F7 08), 64 bits, are sent after the reset above. The deck has no models or cells of its own, so the corner header and the three cells must come ahead of it. One run takes about 75 s.

- The expected bit is each input sampled at its capture edge. dout is sampled at mid UI, assuming a latency of 1 UI + 200 ps after the capture edge. The pad is sampled at the same point plus the measured dout-to-pad delay.
- The duty error is |mean high − mean low| / 2 over six high and six low pulses of the 1010 run (words 0 and 1) and of the 0101 run (words 2 and 3). The larger of the two is printed.
- The energy is the charge from the TX supply (ser8, tx_predrv, tx_drv) over the 64 bit times, shifted by the pad delay, times vdd, divided by 64.
- A failed measurement adds to the bit error counts and adds 10^6 to the duty errors.

| figure | tt | ss | ff |
|---|---|---|---|
| ser8_bit_errors / ser8_bits | 0 / 64 | 0 / 64 | 0 / 64 |
| tx_pad_bit_errors | 0 | 0 | 0 |
| ser8_ck200_edge (ck800 edges from rst_b rising to ck200 rising) | 2 | 2 | 2 |
| ser8_dcd_ps | 3.2 | 2.7 | 1.6 |
| tx_pad_dcd_ps | 5.7 | 11.1 | 5.3 |
| tx_energy_pj_per_bit | 1.66 | 1.49 | 1.85 |

The bench pattern has 0.375 rising edges per bit, more than the 0.25 of random data. With separate supplies at tt, ser8 takes 0.22 pJ/bit on this pattern. tx_predrv takes 1.38 pJ and tx_drv with its load 2.43 pJ per rising pad edge. At 0.25 rising edges per bit that gives about 0.57 pJ/bit for ser8 and the predriver, above the 0.4 pJ/bit planned, and about 0.61 pJ/bit for the line. The line figure includes about 0.4 pJ per edge for the driver's own drain and rppd capacitance. From the net capacitances, about half of ser8's share is its clock buffers and the clock load of its eleven flops.

The measurement was checked against three deliberate faults in scratch copies that were not kept. With d0 and d1 swapped at the ser8 input, ser8_bit_errors was 10. With the output inverter's PMOS halved, ser8_dcd_ps rose to 13.7 ps. With the predriver skew removed, tx_predrv_bbm_ps went negative.

## Not covered

- No mismatch run. The duty error is from the corners alone.
- 64 bits at each of tt, ss and ff. The corners are ss at 1.14 V and 105 °C, and ff at 1.26 V and −20 °C. Cross corners were not run.
- The pad is a plain 200 fF rather than pad_esd, and the line is a lumped pi rather than interposer_3mm.
- Wire loads are estimates (cparasitic) on the clock, load, mux and output nets only.
