# DLL start from the logic: arm held through the release

**Failed, fixed.** phy_seq held dll_start for 16 core cycles, raised dll_arm for the last two and dropped both on one clock edge. From that start dll_master never locked at tt or ff, so the bring-up would have ended in status 2 (DLL lock time-out) and read no data. No run joined the two. dll_master_tb's closed-loop start left arm low, the lane and strobe_path_tb start near lock with arm alone, and the logic bench's model raised dll_lock a table's count of cycles after dll_start fell, whatever arm did.

## Cause

At the start clamp the master line is shorter than half a period at tt and ff (0.37 T at ff). The start mask is right only if each edge detector's phase flip-flops leave reset just after its own masked reference edge, so that the next fb edge is paired with the next reference edge. arm defeats this in two ways. It sets the armed latch, which lifts the mask when start falls while arm is still high, and its own flip-flops release each detector only on the opposite reference edge after arm falls. One of the two detectors is therefore released half a period after its masked edge, whatever the phase. With the line under T/2 its fb edge has already passed, so it pairs ref(k) with fb(k) and pumps up. With one detector pumping up and the other down, the loop stays away from lock. In the runs below neither tt nor ff locked by 1 µs, and the slave was 143 to 178 ps off. At ss the line at the clamp is 0.74 T, the fb edge has not yet passed, and the loop locks.

## Fix

The logic no longer drives arm. phy_logic holds dll_arm low, and start alone releases the PFD from the clamp. dll_pfd, dll_cp and dll_master are unchanged, so arm still behaves near lock as the lane's start uses it (dll-pfd-arm.md). The logic bench's model (tb/afe_model.sv) now withholds dll_lock for good when dll_arm is high in the last cycle of start or rises before lock. With the old phy_seq and that model the logic bench counts 256 failures in 25 of its 29 cases (run of 2026-12-23 on a copy).

## Bench

`python3 -m solidstrobe.lane start` (bench `start`, rows dll_logic_start_lock and dll_logic_start_slave_error) traces phy_logic's dll_start and dll_arm from reset release in Icarus (tb/dll_start_trace.sv) and runs dll_master_tb from the clamp with that start and arm. The operating point already sits at the clamp, so the bench keeps the last 3 ns of the start and places every later edge of the trace on the 10 ns core clock from the release. The release is run at 3.0 and 3.625 ns. ck800 rises at 3.0 ns, so a rising reference edge comes first at the PFD in one run and a falling one in the other, and the bench prints which (dll_next_ref_edge_rising). With settle = 0 the slave is read 24 periods after lock, or at 1 µs without lock.

## Runs

`signoff sim signoff/solidstrobe.toml start --corner C`, 2026-12-23, lines extracted, every other block schematic. The release is at 3.0 / 3.625 ns.

| corner | old phy_seq: lock, lock time | old: slave error | new: lock time | new: slave error | CPU s, old / new |
|---|---|---|---|---|---|
| tt | none by 1 µs / none | 177.9 / 142.9 ps | 589.5 / 588.9 ns | 0.6 / 0.6 ps | 3007 / 1743 |
| ss | 726.5 / 725.9 ns | 5.8 / 5.8 ps | 726.5 / 725.9 ns | 5.8 / 5.8 ps | 2071 / 1967 |
| ff | none by 1 µs / none | 177.2 / 142.5 ps | 478.9 / 479.5 ns | 6.6 / 6.6 ps | 3099 / 1491 |

The new start is dll_master_tb's own closed-loop start, so the lane's lock times (589 / 727 / 479 ns) did not move. The `.ci/run` of 73f35c4 printed every lane and coarse figure of the README's results as the `.ci/run` of 97ba1a2 gave them, at the digits shown there, and its start bench gave the figures of the table above.

The crossed corners were run with the new start only, by `signoff sim benches/crossed/crossed.toml dll_master_tb --corner C --at settle=0 --at trel=T` (2026-12-23, lines extracted). That is the start bench's deck with arm low, as the trace now gives it, but without the trace itself. Every run locked.

| corner | lock time, release 3.0 / 3.625 ns | slave error |
|---|---|---|
| ss_cold (ss, 1.14 V, −20 °C) | 744.0 / 743.4 ns | 5.1 / 5.1 ps |
| ff_hot (ff, 1.14 V, 105 °C) | 500.5 / 501.1 ns | 11.3 / 11.3 ps |
| ss_rc_bcs | 560.3 / 559.7 ns | 5.2 / 5.2 ps |
| ff_rc_wcs | 618.9 / 618.3 ns | 6.0 / 6.2 ps |

