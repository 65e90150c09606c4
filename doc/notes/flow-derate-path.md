# Flow: derate measured on two different paths

**Failed.** report.tcl measured the derate in effect as the arrival time of the worst path from a register with the derate, against the arrival time of the worst such path after the derate was removed. On the whole logic the worst hold path changed when the derate was removed, and the early figure came out as 2.99 % with a 5 % derate set (flow run of 2026-12-21, 06:10), so derate_pct failed its row.

**Fix.** measured_derate keeps the worst path's launching clock pin and end point and times the same path without the derate. The same database then gave 5.00 % late and early. tests/test_flow_checks.py has a case in which a cell derate makes another path the worst: the same-path figure is 83.6 %, and the earlier code gave 220 %.
