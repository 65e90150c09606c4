# Touchstone generator: last digit by numpy version

**Failed.** In the `.ci/run` of 2026-12-20 (commit 594a220, clean clone), test_touchstone_file_matches_generator found one value of the regenerated tests/cases/channel_interposer_3mm.s2p different from the committed file in its tenth significant digit (8.615621238e-07 against 8.615621239e-07). CI's fresh virtual environment runs Python 3.13 with numpy 2.5.5. The file had been written under Python 3.11 with numpy 2.4.6, and the generator reproduces it there. numpy 2.5.5 has no build for Python 3.11, so pinning it would break the 3.11 environment.

**Fix.** The generator writes nine significant digits instead of ten. Under both environments its output is now the same, byte for byte, and the committed file was rewritten from it. Nine digits are far finer than the model's use of the file needs.
