# dll_pfd: make-before-break drivers for the steering pump

**Fixed.** dll_cp steers each of its currents with a pair of switches, and the pair must make before it breaks. The PFD's drivers crossed up/up_b and dn/dn_b near mid-supply, so both switches of each pair were off at every edge. With equal up and down pulses the PFD and pump at held vctrl put zero net charge at +7.4 ps at tt (benches/blocks/dll_pfd_cp_tb.sp, schematic).

## Cause

At lock the PMOS sources' node ps sits about 0.14 V above vctrl and the NMOS sinks' node ns about 0.1 V below it (0.68 V and 0.43 V at tt, vctrl 0.54 V). With thresholds near 0.4 V, a PMOS switch there conducts only while its gate is below about 0.3 V, and an NMOS switch only while its gate is above about 0.85 V. The old drivers crossed at 0.46 to 0.64 V, so every edge left a gap in which neither switch of a pair conducted. The source or sink then charged its own node, and part of that charge went to the dump when the next switch opened. In the scratch run at tt, ps moved by 49 mV and ns by 53 mV in each pulse.

## Fix

The driver cell is now two cells. dll_pfd_split keeps the old front end (three inverters to a, two and a pass gate to b, a weak cross-coupled pair between them), so a and b still cross together. Behind it, each pair gets its own output stage:

- dll_pfd_drv_up (up, up_b): output inverters of 2.5 µm PMOS and 4 µm NMOS, so the outputs fall fast and rise slowly, and a pair of 0.6 µm NMOS that holds each output low until the other has fallen.
- dll_pfd_drv_dn (dn, dn_b): output inverters of 7 µm PMOS and 1.2 µm NMOS, so the outputs rise fast and fall slowly, and a pair of 2 µm PMOS that holds each output high until the other has risen.

The dummy gates on the outputs are unchanged, and dll_cp is unchanged. The sizes were chosen from scratch runs at tt, ss and ff so that the PFD and pump balance near zero offset while the crossings keep at least 0.076 V of margin at tt, ss and ff (0.049 V at the crossed corners). Larger skews crossed lower but left up to +205 aC a cycle at zero offset at ff, about 4 ps.

benches/blocks/dll_pfd_drv_tb.sp measures the crossings. It drives dll_pfd with coinciding ref and fb into dll_cp at held vctrl and prints the voltage at which the two gates of each pair cross, at the start and at the end of one pulse after 7 ns.

| corner | up/up_b, on / off, before | dn/dn_b, on / off, before | up/up_b, on / off, after | dn/dn_b, on / off, after |
|---|---|---|---|---|
| tt | 0.628 / 0.531 V | 0.615 / 0.523 V | 0.223 / 0.194 V | 0.985 / 0.972 V |
| ss | 0.587 / 0.486 | 0.574 / 0.480 | 0.201 / 0.171 | 0.931 / 0.929 |
| ff | 0.644 / 0.559 | 0.635 / 0.553 | 0.224 / 0.210 | 1.025 / 1.004 |
| ss, −20 °C | 0.617 / 0.467 | 0.598 / 0.457 | 0.244 / 0.163 | 0.942 / 0.899 |
| ff, 105 °C, 1.14 V | 0.564 / 0.508 | 0.559 / 0.504 | 0.170 / 0.177 | 0.922 / 0.925 |

The bench holds vctrl at 0.54 V (tt), 0.607 V (1.14 V supplies) and 0.485 V (ff). The "after" rows at tt, ss and ff are `signoff sim` runs of the bench (schematic of dll_pfd and dll_cp, runs of 2026-12-21, 14 to 16 CPU s each). The "before" rows and both crossed corners are plain ngspice runs of the same deck with the corner's model sections, the old dll_pfd for "before" (scratch, schematic, 13 to 15 CPU s each). At tt, ss and ff the plain runs of the new driver agree with the `signoff sim` runs to every printed digit. In the new scratch run at tt, ps still moves by 45 mV and ns by 31 mV in each pulse, because the current divides between the two switches while both conduct.

## Results

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| pfd_cp_zero_offset_ps, before | +7.42 | +5.2 | +7.5 | dll_pfd_cp_tb; tt run of 2026-12-21, ss and ff from dll-static-phase-error.md |
| pfd_cp_zero_offset_ps, after | +0.53 | +2.51 | −1.10 | dll_pfd_cp_tb, runs of 2026-12-21 (133 / 130 / 148 CPU s) |
| pfd_cp_gain_ac_per_ps, after | 39.2 | 30.2 | 46.9 | same runs (60.1 at tt before) |
| zero offset with vctrl at the master's lock voltage | +0.11 | +1.84 | −1.50 | scratch copy of dll_pfd_cp_tb at 0.505 / 0.556 / 0.456 V (131 / 136 / 112 CPU s) |

All of these are schematic runs of dll_pfd and dll_cp by `signoff sim`. The slope of charge against offset fell from three to two times the pump current, so the loop takes a little longer to lock (below).

In the master (dll_master_tb with both lines extracted, schematic for every other block, `signoff sim` on a scratch configuration holding the blocks bench's leaf cells, runs of 2026-12-21), the new drivers and the reference path's trim (dll-static-phase-error.md) give:

| figure | tt | ss | ff |
|---|---|---|---|
| dll_lock | 1 | 1 | 1 |
| dll_lock_time_ns | 454.26 (396 before) | 617.46 (480) | 373.76 (345) |
| dll_vctrl_lock_v | 0.505 | 0.558 | 0.457 |
| dll_static_phase_error_ps | +7.1 (+15.4) | +3.25 (+12.0) | +13.45 (+24.0) |
| dll_pfd_input_error_ps | +6.8 (+10.5) | +5.3 (+7.4) | +5.3 (+9.2) |
| dll_error_spread_after_lock_ps | 0.5 (0.5) | 3.7 (0.7) | 0.5 (1.0) |
| slave_error_ps | 2.8 (4.6) | 7.2 (9.3) | 10.0 (12.9) |
| CPU s | 755 | 929 | 649 |

The figures in parentheses are the earlier ones with the old drivers and equal loads on rin and lin: README's results table (run E) for lock time, static phase error and slave error, and dll-master-bench-time.md's runs with the pulse clock for the PFD input error and the spread.

Every corner locks within 1 µs with vctrl inside 0.45 to 0.80 V, and the slave error stays far inside 25 ps. The static phase error fell by 8 to 11 ps at every corner but meets its 3 ps budget at none (dll-static-phase-error.md, fifth look):

- The pump's correction loop has not followed vctrl from the start voltage when the bench reads. At tt the PFD input error is +6.8 ps although the pump alone balances at +0.1 ps at that vctrl. Runs of 900 ns (scratch) still show sense 16 mV (tt) and 67 mV (ss) above vctrl at the end.
- At ff the line's rising edges run 23 ps longer over a period than its falling ones, which adds about +11 ps to the rise and fall average that the static phase error takes. Most of that difference comes from lin's 47 % duty, not from the drawn line (dll-pfd-both-edges.md).
- At ss the new drivers cost the settling after lock. The loop locks at 617 ns against 480 ns before, and the PFD input error is still rising when lock is declared. It climbs from +1.6 to +5.3 ps over the 22 periods read, so the spread after lock is 3.7 ps against the 2 ps allowed. The likeliest reason is the lower charge slope (30 aC/ps at ss). That was not run further.

## Checks

- The bench's measurement has known-answer tests in tests/test_block_measures.py: a stand-in (tests/cases/dll_pfd_drv_tb_standin.sp) with straight ramps that cross at given voltages, two sets of four distinct crossings with the worst of each pair in either order, a stuck up gate that must print no figure, and a missing stand-in that must fail.
- dll_cp is unchanged, so benches/cp.sp, dll_cp_tb and the pump fault are as before. `signoff sim signoff/solidstrobe.toml cp` gave 0.0014 / 0.0088 / 0.0007 % nominal at tt / ss / ff and 0.059 to 1.14 % over the 20 samples at tt. dll_cp_tb gave the figures of cp-design.md again. tests/faults/pump_correction_on_replica.patch applies to a copy and makes cp_mismatch 15.2 / 12.2 / 20.1 % against 2 %.

## Both-edge PFD

With the falling-edge detector (dll-pfd-both-edges.md) the driver cells are fed from the OR of the two detectors' flops instead of a flop's output. The dn pair's crossing at the end of a pulse then fell to 0.849 V at ss, below 0.85 V (dll_pfd_drv_tb at vch 0.55876 V, run of 2026-12-22, 19 CPU s). It did not move with the falling-edge detector held in reset, nor with a buffer or a 0.6/0.3 µm inverter after the OR, while the old PFD gave 0.929 V on the same pump. The dn pair's output NMOS went from 1.2 to 1.0 µm, which gives:

| figure | tt | ss | ff |
|---|---|---|---|
| pfd_drv_up_worst_v | 0.225 V | 0.200 V | 0.222 V |
| pfd_drv_dn_worst_v | 0.957 V | 0.905 V | 1.006 V |

dll_pfd_drv_tb by `signoff sim` on a scratch configuration, vch 0.50653 / 0.55876 / 0.45825 V, runs of 2026-12-22, schematic, 16 to 20 CPU s each. pfd_cp_zero_offset_ps was not rerun with the new PFD.
