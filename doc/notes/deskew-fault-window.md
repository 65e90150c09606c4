# Deskew fault: the strobe bench lost a cycle

**Failed.** When the deskew's coarse segment became the drawn segment, its planted fault moved to the wire estimates of the two cells ahead of it (rp1 and rp2, 4 fF in place of 1 fF). That lengthens only the coarse path: at ss the coarse step at code 0 grew from 316.5 to 453.7 ps. At ss, coarse 1 and fine code 127 (3.21 ns before), strobe_path_tb then measured one whole period more (4587 ps at ss, in a `signoff run signoff/solidstrobe.toml --only faults` of 2026-12-20). The bench counts edges from the start of its run and reads the third cycle, so the later falling edges fell past its 10.6 ns window. The blocks bench then stopped on a failed measure, and a fault that stops a bench is no catch. A 60 fF estimate on the coarse segment's output stopped the bench in the same place.

**Fix.** The fault now sits on the direct path's two cells (rq1 and rq2, 4 fF in place of 1 fF), which shortens the coarse step instead, so every path stays inside the window. In a blocks run at ss on a copy with the patch (2026-12-20, lines extracted), the coarse step farthest from T/4 was 132.5 ps and the model's timing margin fell from 0.335 to 0.087 UI against its 0.2 UI row.

The bench itself still assumes that a path is shorter than about 4.4 ns at code 127. In the blocks runs of 2026-12-20 the longest path, 3.21 ns at ss, leaves about 1.2 ns of that.
