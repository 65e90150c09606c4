# deskew: wide single-finger devices are weak in the kit's model

The first deskew cells used starving devices drawn as one finger (PMOS w=24u, NMOS w=12u). The cells were far slower than their bias predicted: a delay step of 28 ps for a 4.1 fF unit, which is about 90 µA of effective current against 360 µA expected.

A DC check at tt (schematic, vbp from the replica leg at vctrl 0.6 V, drain at 0.6 V) showed the cause. One finger of w=24u carried 51 µA, while twelve fingers of w=2u (m=12) carried 229 µA at the same bias, and a single w=2u device 19 µA. The kit's PSP card for sg13_lv_pmos loses most of its current per micrometre on a very wide single finger.

Every device wider than 4 µm in spice/rx now uses ng so that no finger exceeds 4 µm, and the starving devices are m copies of the replica devices in dll_bias, which also makes vbp mirror vctrl's current exactly.
