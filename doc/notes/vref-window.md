# VREF window

The VREF DAC must cover the receiver's voltage window with a step to spare at each end, at every corner, in steps of at most 7 mV. The window runs from the higher of the slicer's floor and the read eye's bottom up to the eye's top. The VREF search then finds both voltage edges of the eye.

## Window and DAC per corner

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| eye's bottom (highest zero at the eye centre), mV | 13.1 | 13.1 | 13.2 | pulse estimate |
| slicer floor, mV | 468.8 | 525.0 | 425.0 | slicer_decision_tb |
| eye's top (lowest one at the eye centre), V | 1.1860 | 1.1262 | 1.2459 | pulse estimate |
| eye's top below vdd, mV | 14.0 | 13.8 | 14.1 | pulse estimate |
| DAC code 0, V | 0.3705 | 0.3520 | 0.3891 | vref_dc_tb |
| DAC code 127, V | 1.2000 | 1.1400 | 1.2600 | vref_dc_tb |
| DAC largest step, mV (≤ 7) | 6.54 | 6.21 | 6.86 | vref_dc_tb |
| steps from code 0 up to the floor | 15.0 | 27.9 | 5.2 | |
| steps from the eye's top up to code 127 | 2.1 | 2.2 | 2.1 | |

The floor is the higher end at every corner, since the eye's bottom lies within 14 mV of vss. Both ends hold a step to spare at every corner, so the window is met. All figures are from schematic runs of 2026-12-20.

- Floor: `solidstrobe.receiver.slicer_table` (benches/blocks/slicer_decision_tb.sp, slicer-decision-table.md), the lowest VREF at which a 5 mV decision of either sign is ready before the deserialiser samples.
- DAC: `solidstrobe.receiver.vref_transfer` (benches/blocks/vref_dc_tb.sp), vref_dac-design.md.
- Eye: a scratch pulse-response run per corner. The memory's 40 Ω driver sends one UI of a one on the victim, and on each neighbour in turn, through its pad, interposer_3mm and the host pad into the lane's receiver load (write driver off, rx_cal_sw open, two slicers). This is the channel part of benches/blocks/pulse_read_tb.sp, copied to a scratch deck and run for 9 ns at 2.5 ps steps (44 to 68 CPU s a corner). The peak-distortion eye is taken at the eye's time centre, halfway between the 50 % crossings of the victim's pulse (374 ps after the source edge): the lowest one adds every negative cursor and crosstalk term, the highest zero every positive one. The single pulse already reaches within 0.5 mV of vdd, and 0.125 UI later the top lies only 5.1 mV below vdd. The read eye of the tt lane run (README) shows its lowest one near +590 mV over a VREF of about 0.6 V at the centre, about 1.19 V. The model's own pulse response is to replace this estimate.

## Failure: the first range

**Failed.** The first DAC spanned 0.150 to 1.040 V at tt, 0.143 to 0.988 V at ss and 0.158 to 1.091 V at ff, with a 7.35 mV mean step at ff (vref_dac_tb, runs of 2026-12-19, schematic). Its top code lay 139 to 155 mV under the eye's top, so the upper edge of the eye was out of reach at every corner. The lowest 37 codes at ff and 58 at ss lay under the slicer's floor, and the step broke 7 mV at ff.

**Cause.** The range was set for an eye of about 0.05 to 1.15 V and a slicer that decides down to the eye's bottom. The NMOS-input slicer makes no 5 mV decision below 425 to 525 mV, and the unterminated line puts the eye's top within 14 mV of vdd.

**Fix.** vref = vdd × (57 + code) / 184: tap 127 is vdd itself and the step is vdd / 184, 6.86 mV at ff. Code 0 then lies 5.2 steps under the ff floor, and code 126 a step over the eye's top. The ratio to vdd suits both ends: the eye's top follows the supply, and at the bottom the tightest corner is ff, where the floor is lowest and the ratio puts code 0 highest.

## Limits of the seven bits

Seven bits at 7 mV span at most 889 mV. With the top at vdd, the bottom can go no lower than about 0.37 V at ff. The NMOS slicer's floor (425 mV at ff) lies above that, so seven bits hold. A complementary PMOS integrator that brought the floor down to the eye's bottom would need a window of about 1.25 V at ff, 179 steps of 7 mV, which needs eight bits.
