# Touchstone generator: last digit under load

**Failed.** In the `.ci/run` of 2026-12-20 (commit 594a220, clean clone), test_touchstone_file_matches_generator found one value of the regenerated tests/cases/channel_interposer_3mm.s2p different from the committed file in its tenth significant digit (8.615621238e-07 against 8.615621239e-07). The same test had passed in every run before. The run was sharing the host with three lane runs, and numpy's BLAS splits a solve over threads by what it finds free, which can change the order of a sum.

**Fix.** tests/cases/channel_interposer_3mm.py sets one BLAS thread before numpy is imported. Its output then equals the committed file byte for byte, in two runs one after the other on this host.
