# slicer decision bench: first runs

Two failures of benches/blocks/slicer_decision_tb.sp in its first runs, both found in scratch runs of 2026-12-20 (schematic).

## Overdrives summed by compose

**Failed.** The first tables had five overdrive columns, the first of them −425 mV, and no negative overdrive of 5, 20, 100 or 300 mV (ss and ff).

**Cause.** `compose ods values -0.3 -0.1 -0.02 -0.005 0.005 ...` reads the list as an expression, so the leading negative values were subtracted into one element.

**Fix.** The overdrive vector is set element by element.

## Deserialiser setup at twice the rate

**Failed.** To halve the transient, the first setup runs clocked deser8 at 1.6 GHz. At ss the shift register's first stage then never changed state, so every rising d read as taken and every falling d as missed, and the run stopped with no setup figure.

**Cause.** The deserialiser ran at twice its lane rate. At 800 MHz, its rate in the lane, the same stage follows d at ss (scratch run with a 1.25 ns clkb period). We did not look further into the 1.6 GHz failure.

**Fix.** clkb runs at the lane's 800 MHz. Each run steps the lead from edge to edge in one uic transient, because the deserialiser's operating point (gmin stepping) costs more than 10 ns of its transient. One earlier run (ss, an earlier deser8 netlist, 20 ps maximum step) missed a lead 10 ps above one that it took, whether from the data the register held or from the step. The setup is therefore the least lead taken above every lead missed, not the least lead taken.
