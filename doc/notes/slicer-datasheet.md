# slicer: read slicer with capacitive offset trim

Two-stage dynamic slicer: NMOS-input integrator, latch with its own PMOS tail held by the integrator nodes, one inverter on each latch output, NAND SR latch. One per strobe edge per bit; the sixteen dummies on VREF are the same cell.

| port | dir | role |
|---|---|---|
| clk | in | low: precharge, q qb held; rising edge: decide. 17 to 19 fF (charge on the rising edge) |
| inp | in | DQ |
| inn | in | VREF; 5.0 fF at precharge, 2.5 to 4.2 fC drawn per decision at 0.6 V |
| trim5 ... trim0 | in | static offset code, 0 or vdd; each drives an inverter pair (up to 9.6/4.8 µm on trim5) |
| q, qb | out | decision, valid from the decision until the next one; q = 1 when inp − inn is above the trip point |
| vdd, vss | supply | 1.2 V ±5 % |

## Trim code

trim[5:0] is one offset-binary code: 100000 (32) is zero. A higher code moves the trip point positive (more inp − inn needed for q = 1); code 0 is the most negative, 63 the most positive. The code is monotonic, so bisection is safe: six steps MSB first with dq shorted to VREF, keeping a bit while the slicer still decides 1.

## Results (schematic, 0.6 V common mode unless stated)

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| decision at 5 mV, 0.4 V, ps (≤ 300 at ss) | none | none | none | blocks/slicer_tb |
| decision at 5 mV, 0.6 V, ps | 313 | 406 | 243 | blocks/slicer_tb |
| largest carry step, mV (≤ 3) | 2.64 | 2.58 | 2.72 | blocks/slicer_tb |
| trip at code 0 / 63, mV (≥ ±60) | −72.4 / +70.1 | −70.5 / +68.2 | −75.2 / +72.4 | blocks/slicer_tb |
| clk capacitance, fF | 17.9 | 16.8 | 19.0 | blocks/slicer_tb |
| inn capacitance at precharge, fF | 5.10 | 4.98 | 5.20 | blocks/slicer_tb |
| inn charge per decision, fC | 3.15 | 2.52 | 4.24 | blocks/slicer_tb |
| energy per decision, fJ | 345 | 269 | 428 | blocks/slicer_tb |
| residual after trim, +40 / −40 mV offset, mV | 1.09 / 2.03 | 2.03 / 0.78 | 2.34 / 1.09 | blocks/slicer_trim_tb |
| codes found, +40 / −40 mV | 49 / 12 | 49 / 12 | 48 / 13 | blocks/slicer_trim_tb |

The largest step is taken over the carry and end steps (0-1, 15-16, 31-32, 32-33, 47-48, 62-63), each trip point to 0.25 mV. The decision figure at 0.4 V is not printed: the slicer does not decide there (slicer-common-mode.md). Mismatch results are in the table below.

## Mismatch (benches/slicer.sp, 30 fixed seeds each, schematic)

| corner | untrimmed, worst mV | untrimmed trip, sigma mV | trimmed, worst mV (≤ 10, stretch 5) | codes found |
|---|---|---|---|---|
| tt | 42.0 | 13.3 | 2.03 | 12 to 43 |
| ss | 39.3 | 12.1 | 2.03 | 13 to 41 |
| ff | 49.0 | 16.1 | 2.66 | 10 to 45 |

Each sample: trip point at code 32 by bisection (0.39 mV), six-step trim bisection at zero input with rx_cal_sw on, residual by bisection (0.31 mV); about 5.5 CPU s. In a sample the configuration's header loads the kit's mismatch libraries (mos_tt_mismatch and its ss/ff twins, res and cap mismatch) with a fixed seed, and the mismatch holds across alter and reset.

## Bench conditions

Clock: ideal pulse, 30 ps edges, 100 Ω, then an inverter of 2/1 µm. Inputs: 200 Ω each. Trim pins: 1 kΩ. Outputs: one inverter (1/0.5 µm) and 1 fF of wire each, about 4 fF, for a deser8 input.
