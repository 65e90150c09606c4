# phy_seq: skip_align ignored after a skipped training

**Failed.** With skip_train and skip_align both set, the bring-up still runs word alignment. In CAL_END phy_seq goes to ALIGN_SETTLE whenever skip_train is set, and it reads skip_align only in TRAIN, after eye_train is done. The register table gives each skip bit its own step, so software that sets both to reach ready on forced codes gets an alignment it asked to skip, and a status 5 where the forced point does not lock. Found by the skip_train_align case of the logic testbench (nominal tables, 2026-12-20), which reaches status 1 with every line checker aligned (CHK_LOCKED 0x1FF). skip_align alone works (case skip_align).

**Fix.** In CAL_END phy_seq now goes to READY when skip_train and skip_align are both set, as TRAIN does after training. skip_train_align passes since (logic bench of 2026-12-20, 22:20) and is no longer a listed miss.
