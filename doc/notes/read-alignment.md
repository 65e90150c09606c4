# Read lane: bits compared at one alignment

The read lane compares the deserialisers' words with the sent PRBS7 bits at the one alignment that the strobe path's delays imply. DQ and the strobe leave the memory edge-aligned and cross equal channels, so strobe edge j reaches the host pads with the start of bit j. Slicer R decides on clk rising, `rise` after a rising strobe edge (j even), and takes bit j + floor(rise / UI). Slicer F decides on clkb rising, `fall` after a falling edge (j odd), and takes bit j + floor(fall / UI). The rise and fall delays are those of `strobe_path_tb` at the codes in use (host pads to the sampling clocks).

Only the deserialisers' word boundaries are searched: where slicer R's stream starts (in steps of two bits, so R keeps the parity its delay gives) and whether deserialiser F's word pairs each R bit with the F bit after it or the one before. A sampling clock on the wrong bit, or the two slicers swapped, therefore counts as errors and not as a better alignment.

## Why the earlier check was weak

The first lane took the best of every shift and both slicer orders. At tt about 104 of the 128 deskew codes sample inside some eye, so a wrong code, a slave 150 ps long or swapped slicers still gave 0 errors.

## Limits of the check

- A sampling point a whole strobe period (two bits) away from the predicted one is not distinguished from another word boundary. The deskew spans less than a period, so a code cannot move the sampling point that far.
- PRBS7 repeats after 127 bits, an odd number, so two alignments a period apart hold bits of opposite parity. The search therefore stays inside one period (at most 125 start places), and the check fails if asked to search more.
- A sampling edge within a few ps of a DQ crossing can fall either side of the predicted bit. The margins below show how close each slicer is.

## Sampling margins and eye

For the compared bits the lane also prints, from the same waveforms:

| figure | meaning |
|---|---|
| info_read_margin_r_before_ps, _after_ps | worst time from slicer R's sampling edges back to the last crossing of DQ through VREF, and forward to the next one |
| info_read_margin_f_before_ps, _after_ps | the same for slicer F |
| info_read_eye_height_mv | lowest one minus highest zero of DQ at the instants the slicers sampled, 0 when closed |
| info_read_eye_width_ui | longest run of phases at which DQ is on the right side of VREF for every compared bit, bit boundaries at the mean phase of DQ's VREF crossings |
| info_strobe_path_lane_offset_ps | largest distance between a sampling edge in the lane and where the bench's delays put it |

Each sampling edge is the clock edge nearest to the host-pad strobe edge plus the bench's delay. The tests in tests/test_readback.py and tests/test_measure.py cover these with waveforms of known answer.

## Results

From the plain `read_lane` run named verify in lane-run-time.md (tt, deskew 107, coarse 0, trim 32, vref 35, strobe path 2189.8 ps rise and 2199.0 ps fall, schematic, 260-transistor deserialisers since withdrawn): 0 errors in 128 bits, the first sent at 20.13 ns, both slicers three bits after their strobe edge, deserialiser R holding the earlier bit of each pair.

| figure | tt |
|---|---|
| info_read_margin_r_before_ps / _after_ps | 341.3 / 271.1 |
| info_read_margin_f_before_ps / _after_ps | 344.4 / 268.2 |
| info_read_eye_height_mv | 1185 |
| info_read_eye_width_ui | 0.969 |
| info_strobe_path_lane_offset_ps | 32.8 |

The run named verify2 there, with deser8 as committed, gave the same figures within 0.6 ps and 0 errors in 128 bits, the first sent at 28.88 ns. The lane's sampling edges lie about 33 ps from where strobe_path_tb's delays put them, so the bench and the lane's strobe path differ by about that much at these codes. The cause was not looked for.

The same saved waveforms, compared again with wrong delays (offline): both delays one UI short gave 57 errors, the rise delay alone one UI long 30 errors, and the slicers' outputs swapped 57 errors. Both delays one strobe period short gave 0 errors, as the limits above say.
