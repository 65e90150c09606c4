# dll_pfd: both edges compared

**Fixed.** dll_pfd compared only the rising edges of refp and fb. With the pump's correction settled, the master at ff held the line's falling edge at −2.2 ps and left its rising edge +15.9 ps long, so the rise and fall average that dll_master_tb reads as the static phase error stayed about +7 ps off. The notes had put this down to the drawn line's own rise and fall difference. The line's two segments are extracted identically, so that could not be the whole cause.

## Cause

The line's input lin runs at 47 % duty, and the delay of each edge through the starved cells depends on the half-period before it. We ran the master's reference buffer, reference path and line at held vctrl under the lane's bias loads, at ff, with the lines extracted, and read each edge over four periods after 30 ns (scratch deck, `signoff sim` on a scratch configuration, runs of 2026-12-22):

| ff, vctrl held at 0.457 V | tap3 − lin, rising | tap3 − lin, falling | lin high | ripple on vbp | CPU s |
|---|---|---|---|---|---|
| as in dll_master | +21.97 ps | +2.36 ps | 586.3 ps | 0.81 mV | 20.7 |
| vbp held by an ideal source | +21.78 | +2.91 | 587.0 | 0.13 | 17.2 |
| lin from an ideal 50 % source | +9.14 | +15.19 | 626.4 | 0.76 | 12.6 |
| both | +9.16 | +15.25 | 626.4 | 0.13 | 13.9 |

Each figure is the edge's delay through the line less one period. Holding vbp moves the edges by at most 0.6 ps, so ripple on vbp is not the cause. Driving lin at 50 % moves the rising edge by −12.8 ps and the falling edge by +12.8 ps. lin's 40 ps of duty error therefore makes about 26 ps of the 20 ps rise and fall difference, and the line alone leaves about 6 ps the other way. refp comes through the same kind of buffer and segment, so fb − refp shows the same split (+3.6 ps on fb's rising edges, +22.5 ps on its falling ones, first row). A PFD on one edge pair locks that pair and leaves half the difference in the average.

## Fix

dll_pfd now holds a second phase detector on the falling edges. It is a copy of the rising-edge detector on refn and fbn, which rise on the falling edges of ref and fb, and each detector's up and down outputs are ORed before the shared drivers. Its reset flops and dummy loads are the same as the first detector's, so refb and fbb, and refn and fbn, carry equal loads. The two detectors pump half a period apart, and the loop settles where the rising and falling errors cancel.

The start and arm rules are kept for each detector on its own edge:

- Each detector masks its own first reference edge after start falls. The falling detector's en flop is clocked by refn, so a line shorter than half a period at ff (0.37 T at the start voltage) cannot pair a falling fb edge from before the mask with the next falling ref edge, which would pump up and hold the line at T/2.
- arm holds all four phase flops in reset. The rising detector leaves reset on the falling ref edge after arm falls and the falling detector on the rising ref edge, so each starts half a period from its own edges. The armed latch lifts both masks, so the lane and strobe_path_tb can still start the master at a given vctrl with start low and pulse arm.

The second detector adds 200 transistors to dll_pfd (436 against 236). The loop gain per period doubles, which is still well below 1, and the lock time from the start voltage shortens because both detectors pump down during the slew.
