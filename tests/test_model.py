import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from solidstrobe.model.budget import budget, dll_line, sampling_margins
from solidstrobe.model.bus import Bus, DecisionTable
from solidstrobe.model.csvfile import CsvError, read_pulse_csv
from solidstrobe.model.decide import lock_cycles, read_decide, reset_to_trained_us, write_tables
from solidstrobe.model.eye import Eye, pattern_eye, worst_levels
from solidstrobe.model.params import Params, ParamsError

ROOT = Path(__file__).resolve().parent.parent
UI = 625e-12
STEP = 5e-12

# HAND CASES

# Cursors at one sampling offset tau0 = 100 ps, the victim first and then lines 1..8:
#   cursor -1 (the next bit):      victim 0.05, others 0
#   cursor  0 (the sampled bit):   victim 1.0,  others -0.01, -0.02, ..., -0.08
#   cursor +1 (the bit before):    victim 0.2,  others +0.01, +0.02, ..., +0.08
# Every byte: one level = 1.0 - 0.36 (all others high at cursor 0) + 0 (all low at +1, -1) = 0.64;
#   zero level = 0 (all low at cursor 0) + 0.2 + 0.36 (all high at +1) + 0.05 = 0.61.
# DBI, at most four of nine lines low: the one level may still put all others high at cursor 0
#   (-0.36) but at +1 needs five lines high, the five smallest: 0.01 + ... + 0.05 = 0.15, so
#   1.0 - 0.36 + 0.15 = 0.79; the zero level at cursor 0 holds the victim and at most three
#   others low, so the five least negative go high: -0.15, giving -0.15 + 0.56 + 0.05 = 0.46.
TAU0 = 100e-12
CURSORS = {-1: [0.05] + [0.0] * 8,
           0: [1.0] + [-0.01 * k for k in range(1, 9)],
           1: [0.2] + [0.01 * k for k in range(1, 9)]}


def cursor_pulses(cursors, order=None):
    """Pulses that hold the given cursors at TAU0 + j UI and are zero at every other sample."""
    time = np.arange(0, 4 * UI, STEP)
    pulses = np.zeros((9, time.size))
    for j, values in cursors.items():
        n = int(round((TAU0 + (j + 1) * UI) / STEP))
        pulses[:, n] = values
    if order is not None:
        pulses = pulses[order]
    return time - UI, pulses


@pytest.mark.parametrize("order", [None, [0, 8, 7, 6, 5, 4, 3, 2, 1]])
def test_worst_levels_by_hand(order):
    time, pulses = cursor_pulses(CURSORS, order)
    one, nought = worst_levels(time, pulses, UI, [TAU0])
    assert one[0] == pytest.approx(0.64, abs=1e-9)
    assert nought[0] == pytest.approx(0.61, abs=1e-9)
    one, nought = worst_levels(time, pulses, UI, [TAU0], max_low=4)
    assert one[0] == pytest.approx(0.79, abs=1e-9)
    assert nought[0] == pytest.approx(0.46, abs=1e-9)


def test_worst_levels_zero_offset():
    time, pulses = cursor_pulses(CURSORS)
    one, nought = worst_levels(time, pulses, UI, [TAU0], zero=0.1, max_low=4)
    assert (one[0], nought[0]) == pytest.approx((0.89, 0.56), abs=1e-9)


def test_dbi_leaves_three_coupled_lines_alone():
    # with only two neighbours coupling, six quiet lines always make up the five lines high
    time, pulses = cursor_pulses(CURSORS)
    pulses[3:] = 0
    free = worst_levels(time, pulses, UI, [TAU0])
    dbi = worst_levels(time, pulses, UI, [TAU0], max_low=4)
    assert free[0][0] == pytest.approx(dbi[0][0]) and free[1][0] == pytest.approx(dbi[1][0])
    assert free[0][0] == pytest.approx(1.0 - 0.03, abs=1e-9)
    assert free[1][0] == pytest.approx(0.2 + 0.03 + 0.05, abs=1e-9)


def trapezoid(time):
    """0 to 1 V in 100 ps from 0, held to 625 ps, back to 0 V by 725 ps."""
    return np.interp(time, [0, 100e-12, 625e-12, 725e-12], [0, 1, 1, 0], left=0, right=0)


def test_eye_of_trapezoid():
    # one level tau / 100 ps on the rise and 1 - (tau - 625 ps) / 100 ps on the fall; zero level the
    # previous bit's fall and the next bit's rise: at 0.749 V the eye is open from 74.9 to 650.1 ps
    time = np.arange(-100e-12, 3e-9, STEP)
    eye = Eye(time, trapezoid(time)[None, :], UI)
    assert eye.centre == pytest.approx(362.5e-12, abs=0.1e-12)
    low, high = eye.edges(0.749)
    assert low == pytest.approx(74.9e-12, abs=0.01e-12)
    assert high == pytest.approx(650.1e-12, abs=0.01e-12)
    assert eye.width(0.749) == pytest.approx(575.2 / 625, abs=1e-4)
    assert eye.height()[0] == pytest.approx(1.0, abs=1e-9)


def test_pattern_eye_matches_worst_case_without_crosstalk():
    time = np.arange(-100e-12, 3e-9, STEP)
    bits = np.array([[0, 1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0]])
    height, width = pattern_eye(time, trapezoid(time)[None, :], UI, bits, 0.749, skip=2)
    assert height == pytest.approx(1.0, abs=1e-9)
    assert width == pytest.approx(575.2 / 625, abs=1e-4)


def test_pattern_eye_sees_neighbour_sign():
    # a neighbour that couples +50 mV at the victim's rise: a victim one on a rising neighbour is
    # lifted, so the pattern with the neighbour high on every victim one opens the eye's top
    time = np.arange(-100e-12, 3e-9, STEP)
    victim = trapezoid(time)
    coupled = 0.05 * np.interp(time, [0, 100e-12, 200e-12], [0, 1, 0], left=0, right=0)
    pulses = np.vstack([victim, coupled])
    bits = np.array([[0, 1, 0, 1, 0, 1, 0, 1, 0, 1], [0, 1, 0, 1, 0, 1, 0, 1, 0, 1]])
    with_aid = pattern_eye(time, pulses, UI, bits, 0.5, skip=2)
    against = pattern_eye(time, pulses, UI, np.array([bits[0], 1 - bits[1]]), 0.5, skip=2)
    assert with_aid[1] > against[1]


# DECISION TIME

def test_decision_table_interpolation():
    table = DecisionTable([0.4, 0.8], [-0.1, -0.01, 0.01, 0.1],
                          [[400e-12, 300e-12, 200e-12, 100e-12], [np.inf, 300e-12, 200e-12, 50e-12]])
    # positive side, VREF 0.4: 200 ps at 10 mV, 100 ps at 100 mV, linear in log overdrive
    assert table(0.4, np.sqrt(0.01 * 0.1)) == pytest.approx(150e-12)
    # VREF halfway: mean of the rows
    assert table(0.6, 0.1) == pytest.approx(75e-12)
    # negative side uses its own columns; the infinite entry blocks only points that lean on it
    assert table(0.4, -0.01) == pytest.approx(300e-12)
    assert np.isinf(table(0.6, -0.1))
    assert table(0.8, -0.01) == pytest.approx(300e-12)
    # below the smallest overdrive the log law goes on: 1 mV is one decade past 10 mV
    assert table(0.4, 0.001) == pytest.approx(300e-12)
    # outside the VREF grid the edge row holds
    assert table(1.2, 0.1) == pytest.approx(50e-12)


# PARAMETER FILES

def hand_params(**changes):
    """A corner where every figure is known: the trapezoid pulse, no crosstalk, 1 ps a fine code."""
    time = np.arange(-100e-12, 3e-9, STEP)
    fine = [0, 127]
    rise = [0.0, 127e-12]
    data = {
        "corner": "hand", "vdd_v": 1.2, "ui_s": UI, "source": "tests/test_model.py",
        "read_time_s": time.tolist(), "read_zero_v": 0.0, "read_victim_v": trapezoid(time).tolist(),
        "read_crosstalk_v": [[0.0] * time.size, [0.0] * time.size],
        "write_time_s": time.tolist(), "write_zero_v": 0.0, "write_victim_v": trapezoid(time).tolist(),
        "write_crosstalk_v": [[0.0] * time.size, [0.0] * time.size],
        "strobe_delay_rise_s": 0.0, "strobe_delay_fall_s": 0.0,
        "clock_fine_codes": fine,
        "clock_delay_s": [[rise, [r + 312.5e-12 for r in rise]], [rise, [r + 312.5e-12 for r in rise]]],
        "duty_error_s": 3e-12, "fine_step_s": 4e-12, "line_skew_s": [0.0] * 9,
        "vref_codes": [0, 127], "vref_v": [0.0, 127 * 7e-3], "vref_step_v": 7e-3,
        "slicer_offset_untrimmed_v": [0.0, 10e-3, -10e-3] + [0.0] * 15,
        "slicer_offset_residual_v": 2e-3, "trim_step_v": 2e-3,
        "decision_vref_v": [0.25, 0.35, 1.3], "decision_overdrive_v": [-0.1, 0.1],
        "decision_time_s": [[None, None], [100e-12, 100e-12], [100e-12, 100e-12]],
        "deser_deadline_s": 500e-12, "dll_lock_ns": 247.0,
        "dll_phase_error_s": 0.0, "dll_tracked_s": 400e-12, "dll_fine_codes": [0, 127],
        "dll_fine_cells_s": [200e-12, 700e-12],
    }
    data.update(changes)
    return data


def test_params_round_trip(tmp_path):
    params = Params(**hand_params())
    params.save(tmp_path / "p.json")
    again = Params.load(tmp_path / "p.json")
    assert again == params


@pytest.mark.parametrize("change, message", [
    ({"read_time_s": None}, "read_time_s"),
    ({"line_skew_s": [0.0] * 8}, "line_skew_s: expected shape 9"),
    ({"vref_v": [0.0, float("nan")]}, "NaN"),
    ({"clock_fine_codes": [0, 64]}, "0 to 127"),
    ({"decision_overdrive_v": [0.01, 0.1]}, "both signs"),
])
def test_params_rejects(change, message):
    data = hand_params(**change)
    with pytest.raises(ParamsError, match=message):
        Params(**data)


def test_params_rejects_uneven_time():
    data = hand_params()
    data["read_time_s"][10] += 1e-12
    with pytest.raises(ParamsError, match="not uniform"):
        Params(**data)


def test_params_missing_field_and_file(tmp_path):
    data = hand_params()
    del data["dll_lock_ns"]
    (tmp_path / "p.json").write_text(json.dumps(data))
    with pytest.raises(ParamsError, match="missing field dll_lock_ns"):
        Params.load(tmp_path / "p.json")
    with pytest.raises(ParamsError, match="no such file"):
        Params.load(tmp_path / "none.json")
    (tmp_path / "nan.json").write_text(json.dumps(hand_params()).replace("247.0", "NaN"))
    with pytest.raises(ParamsError, match="NaN"):
        Params.load(tmp_path / "nan.json")


# DECISION TABLES

def test_decide_by_hand():
    # Sampling instant = fine code in ps (coarse 0). The eye's centre is 362.5 ps, so codes below
    # 50 sample the previous bit at 625 ps + code, where the one level is 1 - code / 100 ps. At
    # VREF code 107 (0.749 V) with 2 mV of residual offset: open while the one level exceeds
    # 0.751 V, codes 0..24 and 76..127; codes 25..75 fail. VREF code 49 (0.343 V) leans on the
    # row with no decision, so it fails everywhere; code 50 (0.35 V) does not.
    bus = Bus(Params(**hand_params()))
    table = bus.table()
    expect = np.ones(128, dtype=bool)
    expect[25:76] = False
    for line in (0, 8):
        for edge in (0, 1):
            assert np.array_equal(table[line, edge, 0, :, 107], expect)
    assert not table[:, :, :, :, 49].any()
    assert table[0, 0, 0, 100, 50]
    assert table[0, 0, 1, 0, 107]        # 312.5 ps, the eye's middle


def test_decide_skew_moves_band():
    bus = Bus(Params(**hand_params(line_skew_s=[0.0, 10e-12] + [0.0] * 7)))
    table = bus.table()
    assert np.flatnonzero(~table[1, 0, 0, :, 107]).tolist() == list(range(15, 66))


def test_decide_deadline():
    late = hand_params(decision_time_s=[[None, None], [100e-12, 600e-12], [100e-12, 600e-12]])
    table = Bus(Params(**late)).table()
    assert not table[..., 107].any()


def test_tables_files(tmp_path):
    params = Params(**hand_params())
    codes = write_tables(params, tmp_path)
    lines = (tmp_path / "decide.hex").read_text().split()
    assert len(lines) == 4608 and all(len(line) == 32 for line in lines)
    decide = read_decide(tmp_path / "decide.hex")
    assert np.array_equal(decide, Bus(params).table())
    # line index ((line*2 + edge)*2 + coarse)*128 + fine, bit v for VREF code v
    # line 8, edge F, coarse 0, fine 20: one level 0.8 V, so VREF code 107 passes and 120 (0.84 V) fails
    value = int(lines[((8 * 2 + 1) * 2 + 0) * 128 + 20], 16)
    assert value >> 107 & 1 == 1 and value >> 120 & 1 == 0 and value >> 49 & 1 == 0
    trim = (tmp_path / "trim.hex").read_text().split()
    assert len(trim) == 18 and all(len(line) == 16 for line in trim)
    assert (tmp_path / "timing.hex").read_text() == "00000019\n"
    text = (tmp_path / "tables.txt").read_text()
    assert "lock_ns = 247" in text and f"vref = {codes['vref']}" in text


def test_trim_monotonic_and_flip():
    # trip points 0, +10 and -10 mV at 2 mV a code: 1 below codes 32, 27 and 37, 0 from them
    bus = Bus(Params(**hand_params()))
    outputs = bus.trim_outputs()
    for row in outputs:
        assert np.all(np.diff(row) <= 0)
    assert [int(np.argmin(row)) for row in outputs[:3]] == [32, 27, 37]
    assert outputs[2, 36] == 1 and outputs[2, 37] == 0
    assert list(bus.trim_codes()[:3]) == [32, 27, 37]


def test_trim_follows_slicer_trim_tb():
    # slicer_trim_tb at tt puts +40 mV in series with inp (a trip point of -40 mV) and bisects to code 49,
    # and 12 for -40 mV. The linear model at 2.27 mV a code reads 1 up to codes 49 and 14.
    bus = Bus(Params(**hand_params(slicer_offset_untrimmed_v=[-40e-3, 40e-3] + [0.0] * 16, trim_step_v=2.27e-3)))
    outputs = bus.trim_outputs()
    last_one = [int(np.flatnonzero(row)[-1]) for row in outputs[:2]]
    assert last_one == [49, 14]
    assert list(bus.trim_codes()[:2]) == [50, 14]


def test_training_finds_band_and_flips():
    # band 25..75 at coarse 0, middle 50, so the model trains coarse 1, fine 50
    codes = Bus(Params(**hand_params())).train()
    assert codes["coarse"] == [1] * 9
    assert codes["fine"] == [50] * 9


def test_lock_and_reset_to_trained():
    assert lock_cycles(247.0) == 25
    assert lock_cycles(250.0) == 25
    assert reset_to_trained_us(247.0, 3000) == pytest.approx(30.0)
    with pytest.raises(ValueError):
        reset_to_trained_us(247.0, 20)


# BUDGET

def test_budget_by_hand():
    # Trained at coarse 1, fine 40: 352.5 ps. Voltage allowance 7.03 x 1.5 mV + 2 mV + 3.5 mV
    # = 16.045 mV, so at VREF 0.749 V the one level must reach 0.765045 V: open from 76.5045 to
    # 648.4955 ps. Sides 275.9955 and 295.9955 ps; timing allowance 7.03 x 2 ps + 2 ps + 3 ps
    # = 19.06 ps, margin 256.9355 ps = 0.4110968 UI. Voltage: 1 - 0.749 = 0.251 V less 16.045 mV.
    codes = {"vref": 107, "coarse": [1] * 9, "fine": [40] * 9, "trim": [32] * 18}
    result = budget(Params(**hand_params()), codes)
    assert result["timing_margin_ui"] == pytest.approx(0.4110968, abs=2e-6)
    assert result["voltage_margin_mv"] == pytest.approx(234.955, abs=1e-3)
    # bare distance to the eye edge at 0.749 V: 352.5 - 74.9 ps on every slicer
    bare = sampling_margins(Params(**hand_params()), codes)
    assert bare.shape == (9, 2) and np.allclose(bare, 277.6e-12, atol=0.01e-12)
    # the write pulse is the same trapezoid: 1 V high, a whole UI wide at 0.5 V
    assert result["write_eye_height_mv"] == pytest.approx(1000.0, abs=0.01)
    assert result["write_eye_width_ui"] == pytest.approx(1.0, abs=1e-3)


def test_budget_smaller_side_either_way():
    # fine 60 (372.5 ps) puts the trained point right of centre: the right side is now smaller
    codes = {"vref": 107, "coarse": [1] * 9, "fine": [60] * 9, "trim": [32] * 18}
    result = budget(Params(**hand_params()), codes)
    assert result["timing_margin_ui"] == pytest.approx((648.4955 - 372.5 - 19.06) / 625, abs=2e-6)


def test_dll_shift_known_answer():
    # +25 ps of a 1250 ps period is 2 %: slave and reference segments 400 ps, fine cells 200 ps at code 0
    # and 700 ps at 127, coarse segment 312.5 ps (coarse 1 less coarse 0 in hand_params)
    params = Params(**hand_params(dll_phase_error_s=25e-12))
    assert params.dll_shift(0, 0, 0) == pytest.approx(12e-12, abs=1e-16)
    assert params.dll_shift(1, 1, 127) == pytest.approx(28.25e-12, abs=1e-16)
    assert params.dll_shift(0, 0, 63.5) == pytest.approx(0.02 * 850e-12, abs=1e-16)
    early = Params(**hand_params(dll_phase_error_s=-25e-12))
    assert early.dll_shift(1, 1, 127) == pytest.approx(-28.25e-12, abs=1e-16)


def test_fine_cells_beyond_the_measured_codes():
    # 6 ps a code from 250 ps, except 16 and 111, 2 ps off the line: the extension runs along 15 to 31 and
    # 96 to 112, not along the one-code pairs
    codes = [15, 16, 31, 96, 111, 112]
    delays = [1e-12 * (250 + 6 * code + (2 if code in (16, 111) else 0)) for code in codes]
    params = Params(**hand_params(dll_fine_codes=codes, dll_fine_cells_s=delays))
    assert params.fine_cells(0) == pytest.approx(250e-12, abs=1e-16)
    assert params.fine_cells(127) == pytest.approx(1012e-12, abs=1e-16)
    assert params.fine_cells(16) == pytest.approx(348e-12, abs=1e-16)
    assert params.fine_cells(64) == pytest.approx(634e-12, abs=1e-16)


# margins less the 19.06 ps timing allowance
@pytest.mark.parametrize("error, margin", [(12.5e-12, 266.9355e-12), (-12.5e-12, 246.9355e-12)])
def test_budget_dll_term_moves_the_instant_by_its_sign(error, margin):
    # Tracked delay 400 + 312.5 + 287.5 ps = 1000 ps at coarse 1, so +12.5 ps (1 %) moves the point of
    # test_budget_by_hand (352.5 ps, sides 275.9955 and 295.9955 ps) 10 ps later, to the middle of the
    # eye, and -12.5 ps 10 ps earlier. Twice the move, or the wrong sign, gives another margin.
    codes = {"vref": 107, "coarse": [1] * 9, "fine": [40] * 9, "trim": [32] * 18}
    params = Params(**hand_params(dll_phase_error_s=error, dll_fine_cells_s=[287.5e-12, 287.5e-12]))
    result = budget(params, codes)
    assert result["timing_margin_ui"] == pytest.approx(margin / UI, abs=2e-6)
    assert result["dll_shift_worst_ps"] == pytest.approx(1e12 * error * 0.8, abs=1e-9)
    assert sampling_margins(params, codes) == pytest.approx(sampling_margins(Params(**hand_params()), codes))


@pytest.mark.parametrize("error", [12.5e-12, -12.5e-12])
def test_budget_closed_loop_delays_take_no_dll_term(error):
    # The same point as above with the clock delays measured behind a running master: the margin is the
    # bare 275.9955 ps side less the 19.06 ps allowance whatever the error's sign, and the shifts are zero.
    codes = {"vref": 107, "coarse": [1] * 9, "fine": [40] * 9, "trim": [32] * 18}
    params = Params(**hand_params(dll_phase_error_s=error, dll_fine_cells_s=[287.5e-12, 287.5e-12],
                                  clock_delay_closed_loop=True))
    result = budget(params, codes)
    assert result["timing_margin_ui"] == pytest.approx(256.9355e-12 / UI, abs=2e-6)
    assert result["dll_shift_ps"] == [0.0] * 18
    assert "no DLL term" in dll_line(params)


def test_budget_closed_loop_without_dll_fields():
    bare = {key: value for key, value in hand_params().items() if not key.startswith("dll_") or key == "dll_lock_ns"}
    params = Params(**bare, clock_delay_closed_loop=True)
    codes = {"vref": 107, "coarse": [1] * 9, "fine": [40] * 9, "trim": [32] * 18}
    assert budget(params, codes)["timing_margin_ui"] == pytest.approx(256.9355e-12 / UI, abs=2e-6)


@pytest.mark.parametrize("value", [1, "true", None])
def test_params_closed_loop_flag_must_be_true_or_false(value):
    with pytest.raises(ParamsError, match="clock_delay_closed_loop"):
        Params(**hand_params(clock_delay_closed_loop=value))


def test_budget_command_without_dll_term_fails():
    # the typical parameter file predates the DLL fields
    result = run_model("budget", str(ROOT / "tests/cases/model_params_tt.json"))
    assert result.returncode == 1 and "no DLL term" in result.stderr and "timing_margin_ui" not in result.stdout


def test_budget_without_dll_term_fails():
    bare = {key: value for key, value in hand_params().items() if not key.startswith("dll_") or key == "dll_lock_ns"}
    params = Params(**bare)
    with pytest.raises(ParamsError, match="no DLL term"):
        budget(params, {"vref": 107, "coarse": [1] * 9, "fine": [40] * 9, "trim": [32] * 18})


@pytest.mark.parametrize("change, message", [
    ({"dll_tracked_s": None}, "dll_tracked_s: missing"),
    ({"dll_fine_codes": [0, 128]}, "within 0 to 127"),
    ({"dll_fine_codes": [64], "dll_fine_cells_s": [400e-12]}, "two or more"),
    ({"dll_fine_cells_s": [200e-12, float("nan")]}, "NaN"),
    ({"fine_carry_codes": [15, 63], "fine_carry_step_s": [[3e-12, 4e-12], [-2e-12, 3e-12]]}, None),
    ({"fine_carry_codes": [15, 63], "fine_carry_step_s": [[3e-12, 4e-12], [-5e-12, 3e-12]]}, "not the largest"),
    ({"fine_carry_codes": [15, 63]}, "fine_carry_step_s: missing"),
    ({"fine_carry_codes": [15, 63], "fine_carry_step_s": [[4e-12], [3e-12]]}, "expected shape"),
])
def test_params_dll_and_carry_fields(change, message):
    if message is None:
        assert Params(**hand_params(**change)).fine_carry_step_s[0] == [3e-12, 4e-12]
        return
    with pytest.raises(ParamsError, match=message):
        Params(**hand_params(**change))


# CSV AND COMMAND LINE

def write_csv(path, time, pulses, header=True):
    names = "time_s,victim," + ",".join(f"line{k}" for k in range(1, 9))
    rows = [names] if header else []
    rows += [",".join(f"{x:.9g}" for x in (t, *column)) for t, column in zip(time, pulses.T)]
    path.write_text("\n".join(rows) + "\n")


def run_model(*args):
    return subprocess.run([sys.executable, "-m", "solidstrobe.model", *args], cwd=ROOT, capture_output=True,
                          text=True)


def figures(text):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in text.splitlines()
                                             if "=" in line and not line.startswith("#"))}


def test_eye_command_hand_case(tmp_path):
    time = np.arange(-100e-12, 3e-9, STEP)
    pulses = np.zeros((9, time.size))
    pulses[0] = trapezoid(time)
    write_csv(tmp_path / "p.csv", time, pulses)
    result = run_model("eye", str(tmp_path / "p.csv"), "--vref", "0.749")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["eye_height_mv"] == pytest.approx(1000.0, abs=0.01)
    assert found["eye_width_ui"] == pytest.approx(575.2 / 625, abs=1e-4)
    assert found["eye_width_dbi_ui"] == pytest.approx(575.2 / 625, abs=1e-4)
    # default VREF is half the settled one level, 0.5 V: the eye is open over the whole UI
    found = figures(run_model("eye", str(tmp_path / "p.csv")).stdout)
    assert found["eye_width_ui"] == pytest.approx(1.0, abs=1e-3)


def test_eye_command_dbi_case(tmp_path):
    time, pulses = cursor_pulses(CURSORS)
    write_csv(tmp_path / "c.csv", time, pulses)
    found = figures(run_model("eye", str(tmp_path / "c.csv")).stdout)
    assert found["eye_height_dbi_mv"] > found["eye_height_mv"]


@pytest.mark.parametrize("damage", ["garbled", "text", "uneven", "columns", "nan", "missing", "noheader"])
def test_eye_command_rejects(tmp_path, damage):
    time = np.arange(-100e-12, 3e-9, STEP)
    pulses = np.zeros((9, time.size))
    pulses[0] = trapezoid(time)
    path = tmp_path / "p.csv"
    write_csv(path, time, pulses, header=damage != "noheader")
    lines = path.read_text().splitlines()
    if damage == "garbled":
        lines[40] = lines[40].replace(",", ";", 3)
    elif damage == "text":
        lines[35] = lines[35].replace(lines[35].split(",")[2], "1.2x", 1)
    elif damage == "uneven":
        time[50] += 1e-12
        write_csv(path, time, pulses)
        lines = path.read_text().splitlines()
    elif damage == "columns":
        lines = [",".join(line.split(",")[:-1]) for line in lines]
    elif damage == "nan":
        lines[30] = lines[30].replace(lines[30].split(",")[1], "nan", 1)
    elif damage == "missing":
        path = tmp_path / "none.csv"
    if damage != "missing":
        path.write_text("\n".join(lines) + "\n")
    result = run_model("eye", str(path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    if damage != "missing":
        with pytest.raises(CsvError):
            read_pulse_csv(path)


def test_tables_and_budget_commands(tmp_path):
    Params(**hand_params()).save(tmp_path / "p.json")
    result = run_model("tables", str(tmp_path / "p.json"), str(tmp_path / "out"))
    assert result.returncode == 0, result.stderr
    assert sorted(p.name for p in (tmp_path / "out").iterdir()) == ["decide.hex", "tables.txt", "timing.hex",
                                                                    "trim.hex"]
    result = run_model("budget", str(tmp_path / "p.json"))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert {"timing_margin_ui", "voltage_margin_mv", "vref", "fine_0", "coarse_8", "trim_17"} <= set(found)
    assert "estimate" in result.stdout


def test_commands_write_nothing_on_bad_params(tmp_path):
    data = hand_params()
    data["vref_v"] = [0.0]
    (tmp_path / "bad.json").write_text(json.dumps(data))
    result = run_model("tables", str(tmp_path / "bad.json"), str(tmp_path / "out"))
    assert result.returncode != 0 and len(result.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "out").exists()
    assert run_model("budget", str(tmp_path / "none.json")).returncode != 0
    assert run_model("tables").returncode != 0


# TOUCHSTONE

LADDER = """\
ladder pulse, 50 ohm ports
.include {netlist}
Vsrc src 0 pulse(0 1 {start} {edge} {edge} {top} 100n)
Rsrc src v_in 50
Ra_in a_in 0 50
Rb_in b_in 0 50
Ra_out a_out 0 50
Rb_out b_out 0 50
Rload v_out 0 50
Xline a_in v_in b_in a_out v_out b_out 0 interposer_3mm
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 4n 0 1p
wrdata tran.txt v(v_out)
.endc
.end
"""


def test_touchstone_pulse_against_ladder(tmp_path):
    # the generated Touchstone file through scikit-rf and an FFT, against a transient of the ladder
    # netlist itself; agreement within 1 % of the peak everywhere in the first 4 ns (0.46 % when written)
    from solidstrobe.model.touchstone import pulse_response, read_s21

    start, edge = 100e-12, 50e-12
    freq, s21 = read_s21(ROOT / "tests/cases/channel_interposer_3mm.s2p")
    time, wave = pulse_response(freq, s21, UI, edge, start)
    deck = LADDER.format(netlist=ROOT / "spice/io/interposer_3mm.sp", start=start - edge / 2, edge=edge,
                         top=UI - edge)
    (tmp_path / "ladder.cir").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "ladder.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:]
    simulated = np.loadtxt(tmp_path / "tran.txt", skiprows=1)
    window = time <= 4e-9
    ladder = np.interp(time[window], simulated[:, 0], simulated[:, 1])
    peak = np.max(ladder)
    assert peak == pytest.approx(0.5 * abs(s21[15]), rel=0.05)      # 800 MHz, about 0.4 V
    assert np.max(np.abs(wave[window] - ladder)) < 0.01 * peak


def test_touchstone_rejects(tmp_path):
    from solidstrobe.model.touchstone import TouchstoneError, read_s21

    with pytest.raises(TouchstoneError, match="no such file"):
        read_s21(tmp_path / "none.s2p")
    lines = (ROOT / "tests/cases/channel_interposer_3mm.s2p").read_text().splitlines()
    lines[10] = "50000000 0.2 garbled"
    (tmp_path / "bad.s2p").write_text("\n".join(lines) + "\n")
    with pytest.raises(TouchstoneError):
        read_s21(tmp_path / "bad.s2p")


def test_touchstone_file_matches_generator(tmp_path):
    subprocess.run([sys.executable, "tests/cases/channel_interposer_3mm.py", str(tmp_path / "s.s2p")], cwd=ROOT,
                   check=True, capture_output=True)
    assert (tmp_path / "s.s2p").read_text() == (ROOT / "tests/cases/channel_interposer_3mm.s2p").read_text()


# TYPICAL PARAMETER FILE

def test_tt_params_give_whole_bands():
    # the logic bench's bring-up case: at mid VREF every line has a whole failing band for both
    # slicers at one coarse setting, and the codes half a UI away pass
    from solidstrobe.model.bus import whole_band

    params = Params.load(ROOT / "tests/cases/model_params_tt.json")
    assert params.source.startswith("generated by tests/cases/model_params_tt.py")
    bus = Bus(params)
    table = bus.table()
    codes = bus.train(table)
    for line in range(9):
        coarse = 1 - codes["coarse"][line]
        for edge in (0, 1):
            assert whole_band(~table[line, edge, coarse, :, 64]) is not None
            assert table[line, edge, codes["coarse"][line], codes["fine"][line], 64]


def test_clock_fields_coarse_and_duty():
    from solidstrobe.model.corner import clock_fields

    # rise and fall differ by 40 ps at code 0 and 10 ps at code 127: duty error 20 ps
    delays = {(0, 0): (1000e-12, 960e-12), (0, 127): (1500e-12, 1510e-12)}
    fields = clock_fields(delays)
    table = np.array(fields["clock_delay_s"])
    assert fields["clock_fine_codes"] == [0, 127]
    assert fields["duty_error_s"] == pytest.approx(20e-12)
    assert table[0, 1, 0] == pytest.approx(1312.5e-12) and table[1, 1, 1] == pytest.approx(1822.5e-12)
    # measured at coarse 1 only: coarse 0 is a quarter period earlier
    table = np.array(clock_fields({(1, 0): (1300e-12, 1300e-12), (1, 127): (1800e-12, 1790e-12)})["clock_delay_s"])
    assert table[0, 0, 0] == pytest.approx(987.5e-12)
    with pytest.raises(ValueError):
        clock_fields({(0, 0): (1e-9, 1e-9), (0, 64): (1e-9, 1e-9)})


# PULSE BENCH OUTPUT

def pulse_folder(tmp_path, uneven=False):
    folder = tmp_path / "pulse_read_tb"
    folder.mkdir()
    (folder / "pulse_read_tb.log").write_text("pulse_strobe_delay_rise_ps = 62.5\npulse_strobe_delay_fall_ps = 61.5\n"
                                              "pulse_read_zero_v = 0.01\n")
    time = np.arange(0, 8e-9, 2.5e-12)
    if uneven:
        time[1500] += 0.5e-12
    pulse = trapezoid(time - 3e-9)
    rows = ["time v(dq_v) v(dq_a) v(dq_b)"]
    rows += [f"{t:.6e} {0.01 + v:.9f} {0.01 - v / 100:.9f} {0.01 + v / 50:.9f}" for t, v in zip(time, pulse)]
    (folder / "pulse_read.txt").write_text("\n".join(rows) + "\n")
    return tmp_path


def test_read_fields_shift_and_zero(tmp_path):
    # the launch at 3 ns becomes time 0, the 10 mV settled zero comes off every column
    from solidstrobe.model.pulses import read_fields

    fields = read_fields(pulse_folder(tmp_path))
    time = np.array(fields["read_time_s"])
    assert time[0] == pytest.approx(-100e-12) and time[-1] == pytest.approx(3e-9)
    victim = np.array(fields["read_victim_v"])
    assert victim[np.argmin(np.abs(time - 300e-12))] == pytest.approx(1.0, abs=1e-6)
    assert np.max(np.array(fields["read_crosstalk_v"][0])) == pytest.approx(0.0, abs=1e-6)
    assert np.min(np.array(fields["read_crosstalk_v"][0])) == pytest.approx(-0.01, abs=1e-6)
    assert np.max(np.array(fields["read_crosstalk_v"][1])) == pytest.approx(0.02, abs=1e-6)
    assert fields["strobe_delay_rise_s"] == pytest.approx(62.5e-12)
    assert fields["strobe_delay_fall_s"] == pytest.approx(61.5e-12)


def test_read_fields_rejects(tmp_path):
    from solidstrobe.model.pulses import read_fields
    from solidstrobe.spice import SimulationError

    (tmp_path / "uneven").mkdir()
    with pytest.raises(SimulationError, match="not uniform"):
        read_fields(pulse_folder(tmp_path / "uneven", uneven=True))
    with pytest.raises(SimulationError, match="missing"):
        read_fields(tmp_path / "none")
