# deskew: settling of the fine step at a carry

The model's fine step is the largest step over the seven major carries of the fine code (15 to 16 up to 111 to 112). We measure it with deskew_step_tb at the vctrl that the blocks run finds, with the deskew driven through the drawn slave segment. Two ways of running the codes were tried. The first read a carry wrongly by up to 6 ps.

## Codes stepped in one transient

The first version held each of the codes 0, 15, 16, 31, 32, ... 112, 127 for three cycles in one transient and read the delay in to clk (rise) and in to clkb (fall) one cycle after each change. It cost 90 CPU s and gave carry steps of 9.3 to 14.2 ps at tt (blocks run at tt of 2026-12-21, 10:59, on a working copy that was not committed). Those are 1.5 to 6 ps above the settled steps below.

The delay does not settle within three cycles of a code change. Holding each code for six cycles at tt shows it still moving by 0.4 to 2 ps a cycle after the change, with a time constant of about 4.5 ns, and in either direction depending on the code before. Code 15 reached from code 0 read 1358.2 ps and rose, and reached from code 64 it read 1367.1 ps and fell. A stiff vctrl (1 Ω in place of the bench's 1 kΩ) left the drift as it was, so the slow node is inside the deskew or its bias, not vctrl's filter. We did not look further for it.

## Each code from its own operating point

The bench now runs every code of a carry as its own transient from the operating point, as deskew_tb and strobe_path_tb do. From there the delays take about 20 cycles to settle and rise by 10 to 46 ps after the first cycle, but both codes of a carry drift alike. The table compares the step read on the fifth falling edge of in with the step after 30 cycles.

| carry, tt | fifth cycle, rise / fall | 30 cycles, rise / fall |
|---|---|---|
| 15 to 16 | 8.53 / 7.67 ps | 8.46 / 7.87 ps |
| 63 to 64 | 8.43 / 7.03 ps | 8.33 / 7.28 ps |

The fifth cycle reads within 0.1 ps of the settled step on the rising edge and 0.2 to 0.25 ps low on the falling edge. Reading three cycles later halves that error and costs about 40 % more CPU. The step in one transient read 12.0 / 14.2 ps and 10.5 / 10.5 ps on the same two carries.

A 5 ps maximum time step, as in strobe_path_tb, moved the delays by at most 0.13 ps and the steps by at most 0.02 ps against a 2 ps step, and took 70 CPU s for the 14 codes against 197 CPU s. The bench uses 5 ps. The blocks run no longer runs strobe_path_tb at code 63 at both coarse settings, which saves about 60 CPU s, so the carries add about 10 CPU s to a blocks run at tt.

## Runs

Scratch runs of 2026-12-21 at tt, vctrl 0.50554 V, with dll_slave_line extracted and the deskew from its schematic. The decks were deskew_step_tb as signoff composed it for the blocks run at tt, with the control block changed, run alone in ngspice.

| run | what | CPU s |
|---|---|---|
| walk_hold | codes 0, 15, 16, 63, 64, 15, 16 held ten cycles each in one transient | 114 |
| walk_stiff | the same with vctrl through 1 Ω | 95 |
| walk_static | codes 15, 16, 63 and 64 from their operating points, 11 ns | 54 |
| static_long | the same, 40 ns | 224 |
| carries_tt, carries_tt5 | the bench's carries at a 2 ps and a 5 ps maximum step | 197, 70 |
