# Read lane: a word that straddles the settle

**Failed.** In the whole sign-off run of 2026-12-20 (before the fix), the ff lane stopped with "the first compared bit left the memory at 18.88 ns, inside the 20 ns settle". The lane compared the first four words sampled after 35 ns, and at ff the word clock rose at 35.18 ns.

**Cause.** A word holds bits sent about 16.3 to 16.5 ns before its word clock edge (tt, ss and ff, schematic), and the edge's phase follows the strobe path, which sets the deserialisers' reset. At tt and ss the edge fell at 34.72 and 34.88 ns, just before 35 ns, so the first word taken began at 28.25 ns; at ff it fell just after.

**Fix.** The lane takes every word clock edge after 25 ns, passes over each word that holds a bit sent before 20 ns, and compares the next four (`read_after_settle`, with its own test). The run length is unchanged, 81 ns, and holds five word clock edges after 25 ns. Taken again over the saved waveforms of the failed run, it compares 128 bits at each corner with 0 errors, the first sent at 28.25 ns at tt and ss and 28.88 ns at ff, covering all 127 places of the PRBS7 period.

The lane now compares eight words in one 121 ns run (lane-run-time.md), with the same rule for the first word.
