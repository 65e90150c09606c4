# vref_dac bench: settling judged against a moving end value

**Failed.** vref_dac_tb times each code step to the first 1.25 ns sample after which vref stays within half an LSB of the last sample of the step's window (97.5 ns for the first step, 98.75 ns for the others). That last sample stands for the final value, but a slow step is still moving there, so the time came out short, and a step that never settled in its window still printed a time just under the window. With stand-in signals of known first-order settling (tests/test_block_measures.py, no transistors), a 127 → 0 step that needs 111 ns printed 91.25 ns and one that needs 166 ns printed 96.25 ns. The figure of 98.8 ns at ss_cold in doc/notes/crossed-corners.md is the longest time the bench can print for a step after the first, and the 96.3 and 87.5 ns at ss in doc/notes/vref_dac-settling.md were measured the same way, so they are lower bounds.

**Fix.** A step is timed only when the 16 samples (20 ns) before the last one lie within half the tolerance of it. For first-order settling the last sample is then within about a tenth of the tolerance of the final value, and the time within about one sample of the true one. Otherwise the bench prints that vref was still moving at the end of that step's window, and prints neither that step's time nor vref_settle_ns. The measurement lines alone were changed.

| step | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| 0 → 127 | 7.5 ns | 7.5 ns | 11.25 ns | 11.25 ns |
| 127 → 0 | 91.25 ns | still moving | 96.25 ns | still moving |
| 0 → 64 | 80.0 ns | still moving | 87.5 ns | still moving |
| 64 → 63 | 21.25 ns | 21.25 ns | 21.25 ns | 21.25 ns |
| 63 → 64 | 25.0 ns | 25.0 ns | 28.75 ns | 28.75 ns |
| vref_settle_ns | 91.25 ns | no figure | 96.25 ns | no figure |

Every column is a plain ngspice run of the bench on the schematic DAC (outside signoff, 340 to 365 CPU s each), before columns with the bench as it was and after columns with the fix. At ss the header was written by hand on the pattern of signoff's tt header, with mos_ss, res, cap and hbt wcs, dio_ss, 105 °C and 1.14 V. The before column at ss repeats the figures of doc/notes/vref_dac-settling.md, and the static figures of each pair are the same. The large steps fail the 50 ns limit either way. Their true settling time is not known from this bench, because its windows are fixed by the code source.
