# eye_train: per-slicer registers behind an index cost more cells than the rest of the logic

**Failed.** The first rebuild of eye_train kept each slicer's band middle at both coarse settings and its band search in registers of their own, and selected them by the serial engine's index and the walker's line number. Yosys mapped it to 448 flip-flops and 5,119 cells of the kit's typical Liberty, and with the other modules the logic came to 14,844 cells against the budget of 12,000 (`yosys` with read_slang, `synth`, `dfflibmap` and `abc` to sg13g2_stdcell_typ_1p20V_25C.lib, 2026-12-21). Most of it was the selections (nine lines of 28 bits, once for the engine and once for the walker) and the write enables of 252 middle bits, each with a start clear, a sweep clear and the engine's write.

**Fix.** The nine lines' slots now rotate through a store by one slot every cycle, and the engine and the walker both work on the slot at its head. A slot returns after nine cycles, which is also the walker's turn, so the store needs no read multiplexer and no write decoder, and its flip-flops have no enable. The engine takes one line a cycle (both slicers), so a scan point is processed in nine cycles instead of eighteen. The slot is read through the line's own coarse bit ("here" and "away"), so every engine operation writes fixed fields. The band search state shrank to one flag per slicer beside whether its register is 0, and the VREF search moves from the last passing code in steps of 8, 4, 2 and 1 instead of bisecting between two 8-bit bounds. eye_train is now 417 flip-flops and about 2,540 cells in the whole-logic run. The VREF search takes 300 to 500 cycles more than the bisection did: reset to trained on the model's tt tables went from 4,748 to 5,065 cycles, on the nominal tables from 4,576 to 5,060 (logic testbench, 2026-12-21).
