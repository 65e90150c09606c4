# dqs_rx: series complementary stack dead at low common mode

The first cut of dqs_rx was the classic self-biased complementary amplifier, in which each branch stacks a PMOS input over an NMOS input between the two self-biased tails. With the strobe pair at 0.3 V common mode and ±0.15 V on each leg, the output never toggled (dqs_rx_tb, tt, schematic: every measure of the 0.3 V receiver found no edge), and at 0.6 V the delay was 249 ps with 48 ps of duty error.

The cause is the NMOS threshold. An sg13_lv_nmos of 1 µm by 0.13 µm carries 0.22 µA at Vgs = 0.3 V and 5.3 µA at 0.45 V (DC sweep at tt, schematic), so at 0.3 V common mode the NMOS inputs starve every branch, and the PMOS inputs above them cannot conduct either. The mirror case holds for the PMOS inputs at 0.9 V.

We replaced the stack by two mirror-loaded pairs in parallel, an NMOS pair for the upper common modes and a PMOS pair for the lower ones, whose outputs are summed on one node. Each tail takes its gate from its own load diode, so each pair still biases itself without a reference: more tail current pulls the diode node towards the tail's off level. Both pairs pull the output the same way, so a common mode at which one pair is off only costs gain. With the parallel pairs the receiver toggles at 0.3, 0.6 and 0.9 V (figures in the datasheet rows of dqs_rx_tb).
