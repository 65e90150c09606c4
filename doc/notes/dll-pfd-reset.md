# dll_pfd: reset path too slow

**Failed.** In the first PFD the flip-flops took an active-high reset made from nand(up, dn), a chain of inverters and two gates that merged arm and the mask. With the gates sized at minimum the up and dn pulses were 690 ps wide at zero phase error (tt), longer than half a period, so the next edge fell inside the reset and was lost (scratch PFD bench, schematic).

**Fix.** The reset is now one gate deep: nand(bothb, gate), where bothb = nand(up, dn) and gate = nor(arm, mask) is static and off the timing path. The flip-flop's slave output gate takes the reset directly and its master node has its own reset pull-down, so the master is cleared within the shorter pulse. Up and dn are now 128 and 131 ps wide at zero error (tt), 94 ps and more at ff (scratch PFD bench, schematic).

# dll_pfd: reference input loaded twice

**Failed.** refi clocked both the phase flip-flop and the arm flip-flop, fbi only the phase flip-flop. fbi was faster, and the dn pulse came out 20 ps wider than up at zero error (tt), a standing phase error of the same size.

**Fix.** A dummy flip-flop held in reset loads fbi as the arm flip-flop loads refi. The up and dn pulses now differ by 2.4 ps at zero error (tt, scratch PFD bench, schematic).

The pulse widths above were measured on the first output drivers. The drivers were replaced since to match the up and dn switching windows (dll-static-phase-error.md); the new pulses are about 87 ps at ff.
