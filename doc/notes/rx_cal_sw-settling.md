# rx_cal_sw: first sizing too slow

**What failed.** With a 2 µm NMOS and 4 µm PMOS gate, 1.5 pF of DQ line from 0 V was still 29 mV from vref after 12 ns (benches/blocks/slicer_tb.sp, tt, schematic, vref then behind the DAC's 1.3 kΩ and 2 pF).

**Cause.** Near mid rail both devices have little overdrive; the gate was about 2 kΩ. The bench also mixed in the DAC's own recovery after the charge sharing.

**Fix.** 12 µm NMOS and 24 µm PMOS; the bench now holds vref with a 50 Ω source so the figure is the switch's own. Settling to 1 mV: 3.76 ns tt, 6.41 ns ss, 2.18 ns ff. Off capacitance on dq 18.4 fF, leakage ≤ 1.9 nA (same bench, schematic).

**Open for the lane.** Nine DQ lines shorted at once onto VREF (2 pF) share about 13 pF: VREF drops and recovers through the DAC in tens of ns. The calibration must wait for that, or VREF needs more capacitance.
