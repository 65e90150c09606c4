# DLL charge pump

dll_cp (`up up_b dn dn_b start vctrl hold vdd vss`) is the master DLL's self-correcting steering charge pump, after the self-correcting charge pump of "A Design of DLL-based Low-Power CDR for 2nd-Generation AiPi+ Application" (section II.3.d, Figure 9): a replica pump finds the source/sink error and a mirror returns it to the weaker side. Here the returned error is a continuous current set by an error amplifier, and the main pump steers rather than switches.

| port | dir | role |
|---|---|---|
| up, up_b | in | up = 1 steers the source current into vctrl (vctrl rises, delay shortens); up_b is its complement |
| dn, dn_b | in | dn = 1 steers the sink current out of vctrl (vctrl falls, delay lengthens); dn_b is its complement |
| start | in | high while dll_master clamps vctrl to the start voltage; presets the correction (dll-correction-settling.md) |
| vctrl | inout | control voltage; the loop filter (3 to 6 pF cap_cmim) is in dll_master |
| hold | out | high from start until about 0.3 to 0.6 µs after it; the correction amplifier is off meanwhile |
| vdd, vss | supply | 1.2 V ±5 % |

## Circuit

| part | what it does |
|---|---|
| bias | rppd (139 µm) into an NMOS diode sets about 20 µA at tt; an NMOS leg copies it into the PMOS source diode. No external bias. |
| main pump | PMOS source (25/3.2 µm, 80 µm²) and NMOS sink (16/16 µm, 256 µm²) stay on. up/up_b steer the source current into vctrl or into dump; dn/dn_b do the same for the sink. The sink is 0.84 to 0.89 of the source before correction, at every corner and vctrl from 0.35 to 0.85 V, so the error always has the same sign. |
| dump buffer | unity-gain follower of two five-transistor halves, NMOS and PMOS input, outputs joined (25 µA tails; the PMOS tail gives less above vctrl 0.5 V) holds dump at vctrl, so the steered node ps/ns never moves. 340 fF on dump covers short single-sided pulses. |
| replica pump | a separate source and sink of the same size, both always on through on-switches of the main switch size, into sense (150 fF cap_cmim). |
| error amp | folded cascode with NMOS and PMOS input pairs, so it works from vctrl 0.35 V (PMOS pair only) to 0.85 V (NMOS pair only) at 1.14 V. Output ncor can swing about 0.3 to 0.85 V (estimate from the cascode headroom) and sits at 0.52 to 0.62 V. Its dominant pole is 0.6 pF on ncor, and sense returns to vctrl through 25 kΩ (dll-correction-settling.md). Its tails are off while hold is high. |
| correction | two matched NMOS (1.6/12.5 µm, 20 µm²) on ncor add the error current to the replica sink and to the main sink. Range 1.69 µA (ss, 0.85 V) to 4.03 µA (ff, 0.35 V), 11 to 16 % of the source (scratch dc sweeps, schematic). |

Switch widths (PMOS 2.5 µm, NMOS 0.8 µm, both 0.13 µm long) were chosen so that the charge of a both-on reset pulse nearly cancels; see cp-reset-charge.md.

## Results (schematic)

Runs of 2026-12-19 by `signoff sim` on the bench named, schematic of dll_cp. Mismatch samples are the 20 fixed seeds that signoff draws for the row cp_mismatch_samples.

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| mismatch_pct, nominal, worst over 0.35 to 0.85 V | 0.0014 | 0.0088 | 0.0007 | benches/cp.sp |
| mismatch_pct, worst of 20 samples | 1.14 | 0.96 | 1.43 | benches/cp.sp |
| mismatch_pct, range of 20 samples | 0.059 to 1.14 | 0.093 to 0.96 | 0.12 to 1.43 | benches/cp.sp |
| cp_step_up_mv, 200 ps up only into 4 pF | 0.961 | 0.702 | 1.318 | benches/blocks/dll_cp_tb.sp |
| cp_step_dn_mv, 200 ps dn only | −0.962 | −0.695 | −1.329 | benches/blocks/dll_cp_tb.sp |
| cp_reset_pulse_offset_uv, one 80 ps both-on pulse | −4.2 | +3.3 | −8.0 | benches/blocks/dll_cp_tb.sp |
| cp_current_ua, charge into the 4 pF filter over 200 ps | 19.2 | 15.5 | 23.7 | benches/blocks/dll_cp_tb.sp |
| cp_supply_ua, idle | 131.7 | 100.9 | 170.2 | benches/blocks/dll_cp_tb.sp |

With the sense return and preset (dll-correction-settling.md), `signoff sim signoff/solidstrobe.toml cp` gave 0.049 / 0.098 / 0.041 % nominal at tt / ss / ff, and 0.10 to 1.13 / 0.07 to 1.25 / 0.08 to 1.36 % over the 20 samples (runs of 2026-12-22, about 15 CPU s each). The nominal figure grew, most likely from the amplifier's systematic offset now driving 25 kΩ (not split further). tests/faults/pump_correction_on_replica.patch still applies to a copy and gives 15.2 % nominal and 14.4 to 16.1 % over the samples at tt. The other rows of the table are from the circuit before that change.

Mismatch breakdown at vctrl = 0.6 V, both sources on, 20 samples at tt, σ in % of 20 µA (scratch bench reading device currents, schematic; not a project bench):

| item | σ | budget |
|---|---|---|
| main vs replica source | 0.28 % | ≤ 0.35 % |
| main vs replica sink | 0.27 % | ≤ 0.35 % |
| correction mirror | 0.09 % | ≤ 0.2 % |
| error amp offset (sense − vctrl) | 0.53 mV | ≤ 1 mV |
| net current, both on | 0.41 % | ≤ 0.55 % |

At ss the same bench gave 0.21, 0.21, 0.07 %, 0.55 mV, 0.32 %; at ff 0.35, 0.33, 0.12 %, 0.50 mV, 0.49 % (ff runs 24 % more current, and the figures are in % of 20 µA).

## Mismatch in signoff

A sample's header loads the kit's mismatch sections (mos_tt_mismatch, res_typ_mismatch, cap_typ_mismatch, hbt_typ_mismatch) and sets `.option seed=N`, N = 1 to 20; the nominal run loads the plain sections with seed 1. In those sections each MOSFET draws delvto and factuo scaled by 1/sqrt(m·w·l) and dW, dL once per instance. One cp sample takes about 0.6 CPU s.

## In the lane

- up and dn are active high, DC-coupled gate loads: about 5 fF on up and up_b (PMOS switch 2.5/0.13 µm), about 2 fF on dn and dn_b (0.8/0.13 µm), estimates from gate area. up_b and dn_b must be true complements; the block takes no timing from its own edges.
- vctrl sees about 0.35 pF inside the block (error amp and buffer inputs, switch drains), from a 1 ns up pulse at tt (scratch run). That share of the pump charge never reaches the external filter, so cp_current_ua reads about 3 % low against the source's DC current (19.8 µA at tt). Count it as part of the loop filter.
- Pump current follows the rppd reference: about 19.8 µA tt, 15.7 µA ss, 24.8 µA ff (DC, source device).
- With the dominant pole on ncor and sense returned to vctrl, the correction loop crosses over at 0.44 to 2.5 MHz with 60 to 79° phase margin and 24 to 41 dB gain margin, and 41 to 56 dB of gain at 1 kHz (the same ac with the loop opened at the amplifier's sense input, scratch runs at tt, ss, ff and vctrl 0.35, 0.6, 0.85 V, 2026-12-22). The lowest margin is at vctrl 0.6 V, where both input pairs conduct. Its settling from the start voltage is in dll-correction-settling.md.
- Before the compensation moved to ncor, the correction loop crossed over at 0.63 to 2.5 MHz with 72 to 82° phase margin and 8.8 to 14.6 dB gain margin (ac of the error loop opened at the amplifier's sense input, scratch runs at tt, ss, ff and vctrl 0.35, 0.6, 0.85 V). It tracks vctrl slowly: a 10 mV step settles to 1 mV in 150 to 670 ns, and after vctrl jumps from 1.0 to 0.6 V the sense node is back within 3 mV after 0.88 µs (tt), 1.4 µs (ss), 0.56 µs (ff) (scratch transients). Until then the main sink is off by up to the whole correction range, so the DLL should release start only after the correction has followed the start voltage, and its lock figures should allow for this settling.
- The dump node droops about 30 mV in a 1 ns single-sided pulse and recovers over a few ns. At lock only both-on reset pulses occur, which leave dump's current unchanged.

## Not done

- No layout; estimated wire loads (5 fF) on ps, ns and dump only.
- The cp bench's measurement (worst |I_up − I_dn|, current guards) was checked on a stand-in cell of behavioural current sources in a scratch run (known 2 % in both orders, a mismatch that grows towards either end of the sweep, swapped sign, a quarter of the current); tests/test_bench_decks.py now runs the deck on such stand-ins (tests/cases/cp_standin_*.sp).
