# deser8 bench: bit comparison never failed

**Failed.** The first deser8_tb compared bits with `if got != want`. ngspice's control language has no `!=`: every comparison printed "vector ! is not available" and was false, so the bench would have reported 0 word errors whatever the deserialiser did. The first run's 0 errors (tt, schematic) meant nothing.

**Fix.** The comparison uses `ne`. Checked in a scratch copy of the ff deck: expected bits shifted by one edge gave 7 of 7 words wrong, d tied low gave 7 of 7 words wrong; the deck as committed gives 0 at tt, ss and ff. These two broken copies are not yet project tests.
