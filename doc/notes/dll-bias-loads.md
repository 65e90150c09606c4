# dll_master: vbp lagged under the lane's bias loads

**Failed.** The master bench now carries the starving gates of the nine deskews as transistors (1.5/0.26 µm NMOS on vctrl and 3.5/0.26 µm PMOS on vbp, nine times the count of one deskew, with drain at source as an idle starved cell leaves them). The runs below used 84 a side per deskew, the count before the coarse segment was added; the deskew with its coarse port has 66, which the bench now uses. With the single dll_bias leg, vbp (one PMOS diode of about 0.3 mS against about 6.5 pF) trailed vctrl by about 15 mV when the PFD error first crossed zero, and the line overshot: the PFD input error went from +2 ps to +27.6 ps within 40 ns and then drifted down with the pump's correction loop. At lock the static phase error read +22.5 ps, and the PFD input error moved 7.8 ps over the 24 periods after lock (dll_master_tb at tt, 20 ps step; waveforms from a 700 ns scratch run of the same deck at a 50 ps step; schematic).

**Fix.** The master's bias is five dll_bias legs in parallel (m=5). Every leg runs at the same current density, so vbp keeps its level, and its pole moves near 4 ns, far inside the loop's own time constant. The bias draws five times the replica current (about 165 µA at tt). At tt the static phase error at lock fell from +22.5 to +8.8 ps and the movement after lock from 7.8 to 4.9 ps (same bench and step, with the lock detector as it then was, schematic).

## What is left

- The correction loop of dll_cp follows vctrl slowly. At lock the replica's sense node still sat 250 mV from vctrl (700 ns scratch run at tt, single bias leg), so the static phase error that the bench prints at lock includes the correction's lag (dll-static-phase-error.md).
- The error approaches its static value with the loop's own time constant, because the 2.4 pF or so of gates on vctrl add to the 3.3 pF filter. At tt and ff it moves less than 0.5 ps over the 24 periods after lock. At ss, where the loop is slowest, it still moves about 4.6 ps there, monotonically (dll_master_tb, 84 starving devices a side, 20 ps step, schematic). That is a settling tail rather than ringing, but it is more than the 2 ps allowed after lock.
