import pytest

from solidstrobe import spice
from test_bench_decks import CASES, ROOT

DECK = ROOT / "benches" / "blocks" / "deskew_tb.sp"
CELLS = [CASES / "deskew_standin_core.sp", CASES / "deskew_standin_pulse.sp", CASES / "deskew_standin_slave.sp",
         CASES / "deskew_standin_bias.sp"]
SKEW = ["deskew_split_skew_ps", "deskew_split_skew_signed_ps", "deskew_split_skew_code"]
DUTY = ["deskew_duty_error_ps", "deskew_duty_error_signed_ps", "deskew_duty_error_code"]
COARSE = ["deskew_coarse_step_min_ps", "deskew_coarse_step_max_ps"]


def deskew_bench(folder, deskew):
    """deskew_tb around stand-in cells, which need no kit models, at 1.2 V."""
    header = folder / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    return spice.run(spice.compose(DECK.read_text(), header, deskew, CELLS), folder, "deskew_tb")


# KNOWN SKEWS
# Each case has a larger skew and duty error in size against a smaller one of the other sign, first or
# last in the code sweep and on either edge. Where the larger is negative, a pick of the largest signed
# value reads the wrong code.

@pytest.mark.parametrize("case, skew, skew_code, duty, duty_code", [
    ("deskew_standin_skew_neg_first.sp", -7.0, 16, -3.0, 64),
    ("deskew_standin_skew_neg_last.sp", -7.0, 96, -6.0, 112),
    ("deskew_standin_skew_pos_first.sp", 6.0, 8, 5.0, 4),
    ("deskew_standin_skew_pos_last.sp", 6.0, 80, 5.0, 111),
])
def test_deskew_known_skew(tmp_path, case, skew, skew_code, duty, duty_code):
    found, _ = deskew_bench(tmp_path, CASES / case)
    size, signed, code = spice.need(found, SKEW, case)
    assert signed == pytest.approx(skew, abs=0.5)
    assert size == pytest.approx(abs(skew), abs=0.5)
    assert code == skew_code
    size, signed, code = spice.need(found, DUTY, case)
    assert signed == pytest.approx(duty, abs=0.5)
    assert size == pytest.approx(abs(duty), abs=0.5)
    assert code == duty_code
    low, high = spice.need(found, COARSE, case)
    assert low == pytest.approx(312.5, abs=0.5)
    assert high == pytest.approx(312.5, abs=0.5)


# STUCK AND MISSING CELLS

def test_deskew_that_never_switches_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        deskew_bench(tmp_path, CASES / "deskew_standin_clkb_stuck.sp")
    log = (tmp_path / "deskew_tb.log").read_text()
    assert "an edge was not found" in log
    assert "deskew_split_skew_ps" not in log


def test_deskew_missing_cell_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        deskew_bench(tmp_path, tmp_path / "absent.sp")
