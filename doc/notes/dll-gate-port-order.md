# dll_pfd, dll_lockdet: inverter port order

**Failed.** The local inverter subcircuits were declared input first while every instance was written output first. Each inverter drove its own input net, the operating point did not converge (gmin and source stepping failed) and the PFD's nodes sat at 0.5 to 0.8 V (scratch PFD bench, tt, schematic).

**Fix.** The local inverters and delay stages are declared output first (`y a vdd vss`), as instanced; gates with two inputs stay inputs first (`a b y vdd vss`). The counter's feedback inverters were rechecked against the new order.
