# slicer: decision time against VREF and overdrive

At a marginal decision DQ sits near VREF, so VREF is the common mode that sets the slicer's speed. We tabulate the decision time of the slicer against VREF and overdrive at each corner. The model reads the table and counts a decision as an error when it misses the deserialiser's sampling edge. The table's floor is the lowest VREF at which a 5 mV decision of either sign is ready in time.

## Bench

benches/blocks/slicer_decision_tb.sp runs twice a corner, both through `solidstrobe.receiver.slicer_table`.

| run | circuit | result |
|---|---|---|
| mode 1 | deser8 clocked by a buffered 800 MHz clkb, d stepping once before each clkb rise with a lead that changes from edge to edge | setup at the d pin for a rising and a falling d (`deser8_setup_rise_ps`, `deser8_setup_fall_ps`), about 10 ps resolution |
| mode 0 | slicer at trim code 32, DQ on inp and VREF on inn through 200 Ω each, clk through the slicer clock buffer inverter, q loaded by deser8's input inverter and 1 fF | one row a point: `slicer_decision VREF_MV OD_MV RESULT`, where RESULT is ps, `miss` or `rail` |

Deadline. Slicer R's deser8 is clocked by clkb, so it samples half a period (625 ps) after the slicer's clock edge. The deadline is 625 ps less the later of the two setups, so a q crossing after it is not taken. It assumes clk and clkb exactly half a period apart, and the model takes the strobe path's measured duty error off it.

Decision. Each point starts with a decision at 0.8 V common mode and 50 mV the other way, so q must change. The inputs then move to DQ = VREF + overdrive during the 625 ps precharge. The decision time runs from clk rising through half supply to q crossing half supply. A crossing later than the deadline, or none, is a miss. Points with DQ outside 0 to vdd are printed as `rail` and not run.

Grid. VREF from 0.3 V in 0.1 V steps up to vdd − 0.1 V and at vdd − 0.05 V, overdrive ±5, ±20, ±100 and ±300 mV. After the grid the 5 mV decisions are bisected in VREF for five steps (3 mV) between the lowest grid VREF from which every point up is ready and the grid VREF below it.

## Results (schematic)

Runs of 2026-12-20 through `solidstrobe.receiver.slicer_table` on the corner headers that `signoff sim` writes, schematic of slicer and deser8. Times in ps.

| corner | deser8 setup rise / fall, ps | deadline, ps | floor, mV | CPU s (both runs) |
|---|---|---|---|---|
| tt | 23.7 / 3.6 | 601.3 | 468.8 | 60.5 |
| ss | 60.5 / −31.4 | 564.5 | 525.0 | 55.1 |
| ff | 28.5 / 18.1 | 596.5 | 425.0 | 62.8 |

tt, deadline 601.3 ps:

| VREF, mV | −300 | −100 | −20 | −5 | +5 | +20 | +100 | +300 |
|---|---|---|---|---|---|---|---|---|
| 300 | miss | miss | miss | miss | miss | miss | miss | 241 |
| 400 | miss | miss | miss | miss | miss | miss | 378 | 195 |
| 500 | 414 | 423 | 465 | 504 | 447 | 380 | 253 | 174 |
| 600 | 284 | 297 | 328 | 358 | 310 | 271 | 205 | 164 |
| 700 | 238 | 249 | 277 | 307 | 262 | 227 | 184 | 160 |
| 800 | 217 | 227 | 256 | 289 | 244 | 210 | 176 | 159 |
| 900 | 207 | 219 | 248 | 284 | 239 | 203 | 171 | 158 |
| 1000 | 203 | 214 | 246 | 283 | 239 | 202 | 169 | rail |
| 1100 | 201 | 213 | 247 | 284 | 240 | 203 | 169 | rail |
| 1150 | 201 | 212 | 248 | 285 | 240 | 203 | rail | rail |

ss, deadline 564.5 ps:

| VREF, mV | −300 | −100 | −20 | −5 | +5 | +20 | +100 | +300 |
|---|---|---|---|---|---|---|---|---|
| 300 | miss | miss | miss | miss | miss | miss | miss | 302 |
| 400 | miss | miss | miss | miss | miss | miss | 449 | 251 |
| 500 | 503 | 514 | miss | miss | 543 | 458 | 316 | 230 |
| 600 | 366 | 380 | 422 | 469 | 401 | 343 | 266 | 222 |
| 700 | 315 | 330 | 370 | 424 | 357 | 301 | 245 | 219 |
| 800 | 293 | 308 | 352 | 411 | 346 | 287 | 237 | 217 |
| 900 | 286 | 301 | 350 | 411 | 346 | 286 | 233 | rail |
| 1000 | 283 | 297 | 351 | 414 | 349 | 287 | 233 | rail |
| 1090 | 281 | 297 | 353 | 416 | 351 | 289 | rail | rail |

ff, deadline 596.5 ps:

| VREF, mV | −300 | −100 | −20 | −5 | +5 | +20 | +100 | +300 |
|---|---|---|---|---|---|---|---|---|
| 300 | miss | miss | miss | miss | miss | miss | miss | 186 |
| 400 | miss | miss | miss | miss | miss | 531 | 280 | 150 |
| 500 | 306 | 314 | 349 | 380 | 339 | 288 | 196 | 134 |
| 600 | 219 | 230 | 255 | 278 | 242 | 210 | 162 | 127 |
| 700 | 184 | 194 | 215 | 235 | 202 | 177 | 144 | 123 |
| 800 | 168 | 176 | 196 | 217 | 183 | 161 | 134 | 120 |
| 900 | 159 | 168 | 188 | 209 | 173 | 152 | 129 | 119 |
| 1000 | 154 | 163 | 183 | 205 | 170 | 149 | 127 | rail |
| 1100 | 152 | 160 | 181 | 203 | 168 | 148 | 126 | rail |
| 1210 | 151 | 159 | 181 | 203 | 168 | 147 | rail | rail |

At the floor the −5 mV decision is the one that runs out: 601 ps at 468.8 mV (tt), 564 ps at 525.0 mV (ss) and 590 ps at 425.0 mV (ff), each against its deadline. The bisection rows are in the run logs and in the table that `slicer_table` returns.

- A negative decision is slower than a positive one at the same VREF, by 65 to 68 ps at 5 mV on the ss rows from 0.6 V up.
- A large negative overdrive decides where a small one misses (ss at 500 mV: −100 and −300 mV ready, −5 and −20 mV missed), because the VREF-side device alone pulls its node down. A settled zero at mid VREF is therefore decided in time, which a floor applied to the common mode would miss.
- In these tables the decision time falls with the size of the overdrive wherever both are ready. The table gives no figure beyond ±300 mV, and reading a larger overdrive as ±300 mV is the cautious choice.
- The decision at 5 mV and 0.4 V common mode (≤ 300 ps at ss) stays unmet: at VREF 0.4 V no 5 mV decision is made at any corner (slicer-common-mode.md).
