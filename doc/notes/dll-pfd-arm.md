# dll_pfd: arm masked a reference edge near lock

**Failed.** dll_master fed the PFD one clear input, armx = arm or start, and the PFD masked the first reference edge after armx fell. That mask is right after start, where the line is between 0.3 and 0.8 of a period and the first feedback edge must be paired with the next reference edge. The lane, however, starts at the locked vctrl and pulses arm. There the feedback edge lies a few ps from the masked reference edge, so it was paired with the next period's reference and the pump saw a whole period of error. The line moved by about 60 to 125 ps and took 40 to 70 cycles to come back, which left 4.5 / 3.1 / 7.8 ps (tt / ss / ff) at the start of data (lane, whole run of 2026-12-20, schematic).

**Fix.** dll_pfd now takes start and arm as separate ports (`ref fb start arm up up_b dn dn_b vdd vss`).

| input | effect |
|---|---|
| start high | both flip-flops held in reset; the first reference edge after start falls is masked |
| arm high | both flip-flops held in reset; they leave it on the first falling reference edge after arm falls, with no mask; lifts a pending start mask |
| both low | three-state PFD |

The mask flip-flop is reset by start alone. A latch of two NOR gates, set by arm and cleared by start, lifts the mask, so a PFD cleared by arm never loses an edge, whatever state the operating point left in the mask flip-flop. A second flip-flop, clocked by the inverted reference and reset by arm, releases both phase flip-flops half a period from the reference edge. Near lock the feedback edge is then also half a period away, so the first pair after arm is a true pair for any timing of arm's falling edge. A dummy flip-flop on the inverted feedback input matches that clock load. dll_lockdet still clears on arm or start.

arm without a mask is only correct near lock (line within half a period of one period). From any other vctrl, start must be used.

The open-loop start of dll_master_tb (`vstart` set to the vctrl at which dll_line_tb's line is one period long, start low, arm pulsed from 0.25 to 1.25 ns as in the lane) now shows no excursion. The error at the PFD inputs starts near the loop's own static error and moves towards it:

| ns after the start | 5 | 10 | 20 | 35 |
|---|---|---|---|---|
| tt, vctrl 0.54797 V | +8.8 ps | +8.2 ps | +7.7 ps | +7.1 ps |
| ff, vctrl 0.48996 V | +13.0 ps | +11.4 ps | +9.6 ps | +7.6 ps |

Runs of dll_master_tb with the fixed PFD, five bias legs and 84 starving devices a side per deskew, 20 ps step, schematic; the vctrl values come from a bisection of dll_line_tb as the lane makes it. What is left at the start of data is the static phase error (dll-static-phase-error.md), so the lane's 2 ps budget is still not met.
