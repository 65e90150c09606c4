# dll_cp: error amplifier output swing

**Failed.** The first error amplifier was two five-transistor OTAs, one with an NMOS pair and one with a PMOS pair, outputs tied at ncor. At vctrl = 0.85 V only the NMOS half works, and its output cannot go below its tail node, about vctrl − Vgs = 0.45 V. The correction device needed about 0.44 V there, so the amplifier clipped, the sense node stuck near 0.70 V and the replica no longer matched the main pump: mismatch after correction rose to 1.38 % at 0.85 V (scratch dc sweep of vctrl with up on, then dn on, tt, schematic), against 0.03 % at mid range.

**Fix.** A folded cascode sums both input pairs into one wide-swing output (estimated 0.3 to 0.85 V from the cascode headroom), and the correction devices were made weaker (1.6/12.5 µm) so that ncor sits at 0.52 to 0.62 V at tt, ss, ff and vctrl 0.35 to 0.85 V. Nominal mismatch after correction is now at most 0.009 % (benches/cp.sp, tt, ss, ff, schematic).
