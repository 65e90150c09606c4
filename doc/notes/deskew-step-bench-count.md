# deskew_step bench: a clock that never switches

**Failed.** deskew_step_tb counts the rising edges of the deskew's input and output and prints their difference as deskew_step_lost_edges, the figure of the row review_deskew_steps (limit 0). When neither node switched, both counts were 0, so the bench printed 0 lost edges and the row passed. When only the output was stuck it printed 72 lost edges and a narrowest pulse of 1e12 ps, because the narrowest pulse starts at 1 s and no pair of crossings replaced it. Both were found with the stand-in signals of tests/test_block_measures.py (ideal sources in place of the deskew, no transistors).

**Fix.** The bench prints its four figures only when the input shows the 72 rising edges its source sends and the output crosses mid-supply at least twice. Otherwise it prints a `deskew_step_tb error` line and no figure, so the row fails. The measurement lines alone were changed.

With the fix, the bench at tt gave 72 input edges, 72 output edges, 0 lost and a narrowest pulse of 564.6 ps (schematic slave segment, a plain ngspice run of 199 CPU s outside signoff). The printed figures come from the same arithmetic as before the fix. The last signoff run, with the drawn segment, gave 0 lost and 566 ps (doc/notes/dll-lines-extracted.md). The stand-in tests now cover the normal count, an added edge with a known narrow pulse early and late in the run, and a stuck input and a stuck output.
