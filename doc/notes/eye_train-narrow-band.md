# eye_train: a band narrower than the scan step

**Failed.** The scan at mid VREF steps the fine code by fine_step, 8 codes at reset. On the model's tables at tt the failing band at VREF code 64 is only 6 codes wide (line 0, coarse 0: R fails at codes 25 to 30, F at 40 to 45), and R's band lay between the scan points 24 and 32, so the scan saw no band for line 0 at coarse 0. That line trained on its band at coarse 1, which one point did hit. A band of w codes is missed with a chance of (8 - w) / 8 at each coarse setting, and a line that misses at both ends in status 4 with its eye wide open. This was found by reading the bringup_model case of `make -s logic-bench` of 2026-12-20 against the model's tt tables.

**Fix.** While any line lacks a whole band in both slicers at one coarse setting, the scan runs again from an offset within the step (4, then 2, 6, 1, 5, 3, 7), both coarse settings each time. The first pass costs what it did; each further pass costs about 1700 cycles. The narrow_band case of the logic testbench places 20 ps bands (4 to 5 codes) on lines 0 to 3 where the first pass misses them at both coarse settings. With the second pass every line is trained in 5437 cycles (54.4 µs), and without it the case ends in status 4 (generated tables, same day).
