# dll_cp: correction loop stability

**Failed.** The correction loop has two high-impedance nodes, the sense node and the amplifier output ncor. With a 1.35 pF Miller capacitor from ncor to sense and 3 µA amplifier tails, the capacitor's feed-forward (a right-half-plane zero at gm_corr/C, below crossover) made the loop run away: after a 5 mV step of vctrl, ncor went to the rail (scratch transient, tt, schematic). Moving the capacitor to the PMOS cascode source (no feed-forward) left only 3 to 19° of phase margin (scratch ac of the loop opened at the amplifier input, tt, schematic), because the input pairs' gm was close to the correction devices' gm and the cascode node pole sat near crossover.

**Fix.** Amplifier tails cut to about 1 µA (gm well below gm_corr), fold sources raised to 2.5 µA (more cascode gm), capacitor 2.4 pF into the cascode source, correction devices shrunk to 20 µm² (less gate load on ncor), input pairs halved. Now 72 to 82° phase margin and at least 8.8 dB gain margin at tt, ss, ff and vctrl 0.35, 0.6, 0.85 V (same scratch ac, schematic). The cost is speed: the sense node follows a 0.4 V move of vctrl in 0.56 to 1.4 µs.
