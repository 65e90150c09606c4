import pytest

from solidstrobe import dllstart, spice
from solidstrobe.measure import MeasureError
from test_block_measures import MASTER, run


def trace_text(start_cycles, arm_cycles, total=200):
    return "\n".join(f"cycle {n} dll_start {int(n < start_cycles)} dll_arm {int(n in arm_cycles)}"
                     for n in range(total)) + "\n"


# TRACE
def test_trace_reads_start_and_arm():
    trace = dllstart.parse_trace("VCD info: none\n" + trace_text(18, {16, 17}))
    assert len(trace) == 200
    assert trace[15] == (1, 0) and trace[16] == (1, 1) and trace[18] == (0, 0)
    assert dllstart.release_cycle(trace) == 18


@pytest.mark.parametrize("text, words", [
    ("", "no cycle"),
    ("cycle 0 dll_start 1 dll_arm x\n", "not 0 or 1"),
    ("cycle 0 dll_start 1 dll_arm 0\ncycle 2 dll_start 1 dll_arm 0\n", "where 1 was due"),
    ("cycle 0 dll_start 1\n", "unreadable"),
])
def test_garbled_trace_fails(text, words):
    with pytest.raises(MeasureError, match=words):
        dllstart.parse_trace(text)


@pytest.mark.parametrize("trace, words", [
    ([(0, 0)] * 200, "low at reset release"),
    ([(1, 0)] * 200, "0 times"),
    ([(1, 0)] * 10 + [(0, 0)] * 10 + [(1, 0)] * 5 + [(0, 0)] * 175, "2 times"),
    ([(1, 0)] * 10 + [(0, 0)] * 100, "do not cover"),
])
def test_release_needs_one_fall_for_good(trace, words):
    with pytest.raises(MeasureError, match=words):
        dllstart.release_cycle(trace)


# ARM ON THE BENCH'S TIME
def test_arm_falling_with_start_ends_at_the_release():
    # two cycles of arm before the release begin before the bench does, so they start at 0.2 ns
    trace = dllstart.parse_trace(trace_text(18, {16, 17}))
    assert dllstart.deck_params(trace, 0.0) == {"settle": "0", "trel": "3000.0p", "armlevel": "{vdd}",
                                                "armrise": "200.0p", "armfall": "3000.0p"}
    assert dllstart.arm_params(trace, 625e-12)["armfall"] == "3625.0p"


def test_arm_a_cycle_before_the_release_leaves_no_pulse():
    trace = dllstart.parse_trace(trace_text(18, {15, 16}))
    assert dllstart.deck_params(trace, 0.0) == {"settle": "0", "trel": "3000.0p", "armlevel": "0"}


def test_arm_after_the_release_lands_on_the_core_clock():
    trace = dllstart.parse_trace(trace_text(18, {20, 21, 22}))
    assert dllstart.arm_params(trace, 0.0) == {"armlevel": "{vdd}", "armrise": "23000.0p", "armfall": "53000.0p"}


def test_no_arm_gives_a_low_arm():
    trace = dllstart.parse_trace(trace_text(16, set()))
    assert dllstart.arm_params(trace, 625e-12) == {"armlevel": "0"}


@pytest.mark.parametrize("arm, words", [({17, 30}, "2 arm pulses"), (set(range(100, 200)), "still high")])
def test_arm_the_bench_cannot_drive_fails(arm, words):
    trace = dllstart.parse_trace(trace_text(18, arm))
    with pytest.raises(MeasureError, match=words):
        dllstart.arm_params(trace, 0.0)


# WORST OF THE PHASES
def phase(lock, rising, error, lock_time=None):
    found = {"dll_lock": lock, "dll_next_ref_edge_rising": rising, "slave_error_ps": error}
    if lock_time is not None:
        found["dll_lock_time_ns"] = lock_time
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_worst_phase_takes_the_larger_error_and_later_lock(order):
    results = [phase(1, 1, 3.5, 590.0), phase(1, 0, 11.0, 612.5)][::order]
    assert dllstart.worst_of_phases(results) == (1, 11.0, 612.5)


@pytest.mark.parametrize("order", [1, -1])
def test_one_phase_without_lock_fails_the_lock(order):
    results = [phase(1, 1, 2.0, 590.0), phase(0, 0, 177.2)][::order]
    assert dllstart.worst_of_phases(results) == (0, 177.2, None)


def test_phases_with_one_reference_edge_first_fail():
    with pytest.raises(MeasureError, match="both a rising and a falling"):
        dllstart.worst_of_phases([phase(1, 1, 2.0, 590.0), phase(1, 1, 3.0, 600.0)])


@pytest.mark.parametrize("results", [
    [phase(1, 1, 2.0, 590.0), {"dll_lock": 1, "dll_next_ref_edge_rising": 0}],
    [phase(1, 1, 2.0, 590.0), phase(1, 0, 3.0)],
    [phase(1, 1, 2.0, 590.0), phase(0.5, 0, 3.0)],
])
def test_missing_or_garbled_phase_fails(results):
    with pytest.raises((MeasureError, spice.SimulationError)):
        dllstart.worst_of_phases(results)


# THE DECK'S OWN FIGURES ON THE STAND-IN
# refp crosses 0.6 V rising at 0.71 ns + k 1.25 ns and falling at 1.335 ns + k 1.25 ns
@pytest.mark.parametrize("release, rising", [("3n", 1), ("3625p", 0), ("3.3n", 0), ("3.9n", 1)])
def test_master_next_reference_edge(tmp_path, release, rising):
    found, _ = run("dll_master_tb", MASTER, tmp_path, {"trel": release, "settle": 0})
    assert found["dll_next_ref_edge_rising"] == rising


def test_master_fixed_read_takes_the_slave_without_settling(tmp_path):
    found, _ = run("dll_master_tb", MASTER, tmp_path, {"settle": 0},
                   known={"slave_rise": "330p", "slave_fall": "301p", "ncor_wobble": "3m"})
    assert found["dll_lock"] == 1
    assert found["dll_lock_time_ns"] == pytest.approx(40.0, abs=1e-3)
    assert found["slave_error_ps"] == pytest.approx(17.5, abs=0.05)
    assert found["slave_delay_ps"] == pytest.approx(315.5, abs=0.05)
    for name in ("dll_settle_time_ns", "dll_static_phase_error_ps", "dll_vctrl_lock_v"):
        assert name not in found


def test_master_fixed_read_without_lock_still_reads_the_slave(tmp_path):
    found, log = run("dll_master_tb", MASTER, tmp_path, {"settle": 0, "trel": "3625p"},
                     known={"lock_swing": "0.5", "slave_rise": "150p", "slave_fall": "160p"})
    assert found["dll_lock"] == 0
    assert "dll_lock_time_ns" not in found
    assert found["slave_error_ps"] == pytest.approx(162.5, abs=0.05)


def test_master_release_moves_the_lock_time(tmp_path):
    found, _ = run("dll_master_tb", MASTER, tmp_path, {"trel": "3625p", "settle": 0})
    assert found["dll_lock_time_ns"] == pytest.approx(39.375, abs=1e-3)


# THE LOGIC'S OWN TRACE
def test_logic_trace_releases_start_alone(tmp_path):
    trace = dllstart.logic_trace(tmp_path)
    release = dllstart.release_cycle(trace)
    assert release >= 16
    assert all(start for start, _ in trace[:release])
    assert not any(arm for _, arm in trace)
