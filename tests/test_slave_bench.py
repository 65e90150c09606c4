import pytest

from solidstrobe import spice
from test_bench_decks import CASES, ROOT, header

DECK = ROOT / "benches" / "dll_lines" / "slave.sp"
LEAVES = [ROOT / "spice" / "dll" / "dll_cell.sp", ROOT / "spice" / "dll" / "dll_bias.sp"]
MASTER = CASES / "dll_lines_standin_master.sp"
SEGMENT = CASES / "dll_lines_standin_segment.sp"
FIGURES = ["master_line_delay_ps", "master_lock_error_ps", "slave_delay_ps", "slave_error_ps", "vctrl_lock_mv"]

# STAND-IN LINES
# a segment takes k/(vctrl - V0) per edge; the master's four of 200 ps V lock to one period at 0.74 V
PERIOD_PS = 1250.0
V0 = 0.1
MASTER_SEGMENT_PS_V = 200.0
LOCK_V = V0 + 4 * MASTER_SEGMENT_PS_V / PERIOD_PS


def slave_bench(folder, slave, master=MASTER):
    """The slave deck around the two lines, with the leaf cells signoff includes."""
    text = spice.compose(DECK.read_text(), header(folder), master, [slave, SEGMENT] + LEAVES)
    return spice.run(text, folder, "slave")


# KNOWN DELAYS
# rise and fall are the slave segment's k for an input rise and an input fall, in ps V

@pytest.mark.parametrize("case, rise, fall", [
    ("dll_lines_standin_slave_quarter.sp", 200.0, 200.0),
    ("dll_lines_standin_slave_long.sp", 220.0, 220.0),
    ("dll_lines_standin_slave_short.sp", 180.0, 180.0),
    ("dll_lines_standin_slave_rise_fall.sp", 220.0, 194.4),
])
def test_slave_known_delay(tmp_path, case, rise, fall):
    found, _ = slave_bench(tmp_path, CASES / case)
    master, lock_error, slave, error, vctrl = spice.need(found, FIGURES, case)
    expected = (rise + fall) / 2 / (LOCK_V - V0)
    assert vctrl == pytest.approx(LOCK_V * 1000, abs=2)
    assert master == pytest.approx(PERIOD_PS, abs=1)
    assert lock_error == pytest.approx(master - PERIOD_PS, abs=0.01)
    assert slave == pytest.approx(expected, abs=0.5)
    assert error == pytest.approx(abs(expected - PERIOD_PS / 4), abs=0.5)


# GARBLED AND MISSING LINES

def test_slave_that_never_switches_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        slave_bench(tmp_path, CASES / "dll_lines_standin_slave_stuck.sp")
    log = (tmp_path / "slave.log").read_text()
    assert "a master or slave edge was not found" in log
    assert "slave_error_ps" not in log


@pytest.mark.parametrize("master, slave", [
    (None, "dll_lines_standin_slave_quarter.sp"),
    ("dll_lines_standin_master.sp", None),
])
def test_missing_line_fails(tmp_path, master, slave):
    absent = tmp_path / "absent.sp"
    with pytest.raises(spice.SimulationError):
        slave_bench(tmp_path, CASES / slave if slave else absent, CASES / master if master else absent)
