# offset_cal: trim sense reversed

**What failed.** A higher trim code raises the slicer's trip point (slicer-datasheet.md, "Trim code"), so with both inputs at VREF the slicer reads 1 below its flip code and 0 from it. The calibration logic, the logic testbench's tables and the bus model's trim table had all been built to the opposite sense, in which the output rises to 1 at the flip code. Because the three agreed with each other, the logic bench passed. Run against tables of the slicer's real sense, the old offset_cal left every slicer at code 0 or 63 and failed 11 checks (`make -s logic-bench` in a scratch copy with only offset_cal.sv reverted, 2026-12-20).

**Cause.** The interface numbering that the logic, the testbench and the model share stated the wrong sense for trim.hex, and every part followed it.

**Fix.**

- offset_cal keeps a trial bit when the majority vote reads 1, so the result is the highest code that reads 1, one below the flip code. The six-step MSB-first bisection from 32 and the votes are unchanged.
- The end check now asks for 1 at code 0 and 0 at code 63. A slicer stuck at either value, or one that flips the wrong way, sets its CAL_FAIL bit. Before, only equal readings at both ends were flagged, so a reversed slicer would have passed.
- trim.hex rows are 1 below the flip code in the generated tables (logic_tables.trim_rows) and in the model (Bus.trim_outputs). afe_model's flip() returns the first code that reads 0. The stuck_slicer case reads 1 at every code.
- The model's slicer_offset_untrimmed_v is the trip point at code 32, as in params.py and in slicer.sp's trip_untrimmed_mv. Its trim code is now 32 − trip / step (it was 32 + trip / step). slicer_trim_tb's +40 mV in series with inp is a trip point of −40 mV. The model reads 1 up to code 49 at 2.27 mV a code, and the schematic run found 49 at tt (test_trim_follows_slicer_trim_tb).

**Runs.** All on 2026-12-20.

| run | result |
|---|---|
| `make -s logic-bench` | failures = 0, cases = 1052, the same 14 cases and 7 unit testbenches as before the change, all passing |
| `python3 -m pytest -q tests/test_logic.py tests/test_model.py` | 57 passed |
| model tables from tests/cases/model_params_tt.json, then `python3 -m solidstrobe.logic train` | status 1 after 3677 cycles; every one of the 18 trims one below its flip code, and 7 equal to Bus.trim_codes, 11 one below |
| tests/faults/logic_band_edge.patch on a scratch copy | applies unchanged, logic bench failures = 73 |

The bench has no case with a slicer stuck at 0 or a reversed slicer, so those two branches of the end check are not exercised.
