# eye_train: an engine variable left unassigned outside its branch

**Failed.** `make synth` failed on the rebuilt eye_train with fourteen logic loops through the engine's bracket bounds (low and high). They are assigned only in the edge search's branch of the engine's always_comb, so read_slang kept their old values in every other branch through a multiplexer fed back on itself (doc/notes/synth-undriven-check.md). Icarus and the logic testbench did not show it, because nothing reads the bounds outside that branch.

**Fix.** Both bounds are set to 0 at the top of the block. `make synth` reports phy_logic clean since (no latch, undriven net or loop).
