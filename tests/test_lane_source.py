import time
from concurrent.futures import ThreadPoolExecutor

import pytest

from solidstrobe.lane import Corner, extracted_cells
from solidstrobe.measure import MeasureError
from solidstrobe.spice import SimulationError
from solidstrobe.trained import locked_vctrl

NETLIST = """* The cells of bench lane
* dll_master_line, extracted by Magic
.subckt dll_master_line in out tap3 tap2 tap1 tap0 vctrl vbp vdd vss
.ends
* dll_slave_line, extracted by Magic
.subckt dll_slave_line in out vctrl vbp vdd vss
.ends
* dll_cell
.subckt dll_cell in out vctrl vbp vdd vss
.ends
"""


def test_extracted_cells_in_netlist_order():
    assert extracted_cells(NETLIST) == ["dll_master_line", "dll_slave_line"]


def test_schematic_only_netlist_has_no_extracted_cell():
    text = NETLIST.replace(", extracted by Magic", "")
    assert extracted_cells(text) == []


# ONE RUN OF EACH DECK A CORNER

def corner_counting(tmp_path, results):
    """A Corner on empty header and netlist files whose simulations return results[deck] and are counted."""
    header, netlist = tmp_path / "header.sp", tmp_path / "netlist.sp"
    header.write_text("")
    netlist.write_text("")
    corner = Corner({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
                     "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2"})
    calls = []

    def simulate(deck, params, tag):
        calls.append((deck, params, tag))
        time.sleep(0.2)
        found = results[deck]
        if isinstance(found, Exception):
            raise found
        return found

    corner.simulate = simulate
    return corner, calls


def test_bench_runs_a_deck_once_for_callers_at_once(tmp_path):
    corner, calls = corner_counting(tmp_path, {"dll_master_tb": {"dll_vctrl_lock_v": 0.5}})
    with ThreadPoolExecutor(max_workers=3) as pool:
        found = list(pool.map(lambda _: corner.bench("dll_master_tb"), range(3)))
    assert calls == [("dll_master_tb", None, None)]
    assert found == [{"dll_vctrl_lock_v": 0.5}] * 3
    found[0]["dll_vctrl_lock_v"] = 9
    assert corner.bench("dll_master_tb") == {"dll_vctrl_lock_v": 0.5}


def test_bench_runs_again_with_other_parameters_or_tag(tmp_path):
    corner, calls = corner_counting(tmp_path, {"strobe_path_tb": {"strobe_path_rise_ps": 1500.0}})
    corner.bench("strobe_path_tb", {"code": 64, "coarse": 0}, tag="a")
    corner.bench("strobe_path_tb", {"coarse": 0, "code": 64}, tag="a")
    corner.bench("strobe_path_tb", {"code": 63, "coarse": 0}, tag="a")
    corner.bench("strobe_path_tb", {"code": 64, "coarse": 0}, tag="b")
    assert len(calls) == 3


def test_bench_failure_reaches_every_caller(tmp_path):
    corner, calls = corner_counting(tmp_path, {"dll_master_tb": SimulationError("no operating point")})
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(corner.bench, "dll_master_tb") for _ in range(2)]
        for job in jobs:
            with pytest.raises(SimulationError):
                job.result()
    assert len(calls) == 1


# START VOLTAGE

class MasterCorner:
    def __init__(self, found):
        self.found = found

    def bench(self, deck, params=None, tag=None):
        assert deck == "dll_master_tb" and not params
        return dict(self.found)


def test_locked_vctrl_is_the_closed_loop_lock_voltage():
    assert locked_vctrl(MasterCorner({"dll_lock": 1, "dll_vctrl_lock_v": 0.50454})) == 0.50454
    assert locked_vctrl(MasterCorner({"dll_lock": 1, "dll_vctrl_lock_v": 0.55631})) == 0.55631


def test_locked_vctrl_fails_without_lock_or_figure():
    with pytest.raises(MeasureError):
        locked_vctrl(MasterCorner({"dll_lock": 0, "dll_vctrl_lock_v": 0.5}))
    with pytest.raises(SimulationError):
        locked_vctrl(MasterCorner({"dll_lock": 1}))
