import math

import numpy as np
import pytest

from solidstrobe import spice
from solidstrobe.lane import set_param
from solidstrobe.measure import MeasureError
from solidstrobe.model import pulses
from solidstrobe.strobe import master_phase
from solidstrobe.receiver import floor_mv, parse_decisions, parse_transfer, transfer_figures
from test_bench_decks import CASES, ROOT

BENCHES = ROOT / "benches" / "blocks"


def measurement(bench, standin, params=None):
    """A block bench's own .param, .csparam and .meas lines and its .control block, as the bench file holds
    them, around a stand-in circuit in place of the bench's. The stand-in drives every node the measurement
    reads and names every source it alters as the bench does."""
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    kept, inside = [], False
    for line in lines[1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            inside = True
        if inside or word in (".param", ".csparam", ".meas", ".measure"):
            kept.append(line)
        if word == ".endc":
            inside = False
    assert ".control" in kept and ".endc" in kept, f"{bench}: no .control block"
    text = "\n".join([lines[0], ".param vdd=1.2", f".include {standin}"] + kept + [".end"]) + "\n"
    for name, value in (params or {}).items():
        text = set_param(text, name, value, bench)
    return text


def run(bench, standin, folder, params=None, known=None):
    """The measurement on a copy of the stand-in with its known answers (its .param lines) set; params go
    to the bench's own .param lines."""
    if standin.is_file():
        text = standin.read_text()
        for key, value in (known or {}).items():
            text = set_param(text, key, value, standin.name)
        folder.mkdir(parents=True, exist_ok=True)
        standin = folder / standin.name
        standin.write_text(text)
    return spice.run(measurement(bench, standin, params), folder, bench)


# DLL_MASTER_TB, CLOSED LOOP
# Edges are ideal ramps with corners on breakpoints, so every figure is exact to print precision.

MASTER = CASES / "dll_master_tb_standin.sp"
MASTER_FIGURES = ["dll_lock_time_ns", "dll_vctrl_lock_v", "dll_static_phase_error_ps", "dll_pfd_input_error_ps",
                  "dll_error_spread_after_lock_ps", "slave_delay_rise_input_ps", "slave_delay_fall_input_ps",
                  "slave_delay_ps", "slave_error_ps"]


@pytest.mark.parametrize("tap_rise, tap_fall, first, second, slave_rise, slave_fall, spread, error", [
    (14, 6, 9, -5, 320, 309, 14, 7.5),
    (-6, 2, -7, 11, 310, 323, 18, 10.5),
])
def test_master_known_figures(tmp_path, tap_rise, tap_fall, first, second, slave_rise, slave_fall, spread, error):
    known = {"tap_rise": f"{tap_rise}p", "tap_fall": f"{tap_fall}p", "fb_first": f"{first}p",
             "fb_second": f"{second}p", "slave_rise": f"{slave_rise}p", "slave_fall": f"{slave_fall}p"}
    found, _ = run("dll_master_tb", MASTER, tmp_path, known=known)
    lock, vctrl, static, pfd, ring, rise, fall, slave, slave_error = spice.need(found, MASTER_FIGURES, "stand-in")
    assert found["dll_lock"] == 1
    assert lock == pytest.approx(40.0, abs=1e-3)
    assert vctrl == pytest.approx(0.52, abs=1e-4)
    assert static == pytest.approx((tap_rise + tap_fall) / 2, abs=0.05)
    assert pfd == pytest.approx(3.0, abs=0.05)
    assert ring == pytest.approx(spread, abs=0.05)
    assert rise == pytest.approx(slave_rise, abs=0.05)
    assert fall == pytest.approx(slave_fall, abs=0.05)
    assert slave == pytest.approx((slave_rise + slave_fall) / 2, abs=0.05)
    assert slave_error == pytest.approx(error, abs=0.05)
    assert found["dll_settle_time_ns"] == pytest.approx(38.7833, abs=0.01)


# ncor leaves the 0.5 mV band for the last time on the falling side of its triangle, or on its ramp at
# 29.8333 ns when the triangle stays inside; start is released at 3.05 ns
@pytest.mark.parametrize("bump, at, settle", [
    ("3m", "40n", 38.7833),
    ("-3m", "40n", 38.7833),
    ("1m", "40n", 38.45),
    ("0.4m", "40n", 26.7833),
    ("3m", "55n", 53.7833),
])
def test_master_settle_known_time(tmp_path, bump, at, settle):
    found, _ = run("dll_master_tb", MASTER, tmp_path, known={"ncor_bump": bump, "ncor_at": at})
    assert found["dll_settle_time_ns"] == pytest.approx(settle, abs=0.01)
    assert found["dll_static_phase_error_ps"] == pytest.approx(10.0, abs=0.05)


def test_master_late_excursion_extends_the_run(tmp_path):
    # a triangle inside the 64 periods before the end moves the read on, 24 periods at a time
    found, log = run("dll_master_tb", MASTER, tmp_path, known={"ncor_at": "70n"})
    assert found["dll_settle_time_ns"] == pytest.approx(68.7833, abs=0.01)
    assert found["dll_pfd_input_error_ps"] == pytest.approx(3.0, abs=0.05)
    assert found["dll_lock_time_ns"] == pytest.approx(40.0, abs=1e-3)


def test_master_unsettled_correction_prints_no_phase(tmp_path):
    found, log = run("dll_master_tb", MASTER, tmp_path, known={"ncor_wobble": "3m"})
    assert "had not settled" in log
    assert found["dll_lock"] == 1
    for name in ("dll_settle_time_ns", "dll_static_phase_error_ps", "dll_vctrl_lock_v", "slave_error_ps"):
        assert name not in found


@pytest.mark.parametrize("early", [-30, 45])
def test_master_open_loop_start_known_phase(tmp_path, early):
    found, _ = run("dll_master_tb", MASTER, tmp_path, {"vstart": 0.6}, known={"fb_early": f"{early}p"})
    phases = spice.need(found, [f"dll_arm_phase_error_ps_t{at}" for at in range(5, 40, 5)], "stand-in")
    assert phases == pytest.approx([early] * 7, abs=0.05)
    assert "slave_error_ps" not in found


def test_master_without_lock_prints_no_lock_time(tmp_path):
    found, log = run("dll_master_tb", MASTER, tmp_path, known={"lock_swing": "0.5"})
    assert found["dll_lock"] == 0
    assert "lock did not rise" in log
    assert "dll_lock_time_ns" not in found
    assert "dll_error_spread_after_lock_ps" not in found


@pytest.mark.parametrize("stuck", ["slave_swing", "fb_swing"])
def test_master_stuck_edge_fails(tmp_path, stuck):
    with pytest.raises(spice.SimulationError):
        run("dll_master_tb", MASTER, tmp_path, known={stuck: "0"})


def test_master_missing_standin_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run("dll_master_tb", tmp_path / "absent.sp", tmp_path)


# VREF_DC_TB
# tap c of the stand-in string is vdd (57 + c)/184.5, half a unit higher from code 78 on

VREF_DC = CASES / "vref_dc_tb_standin.sp"


def test_vref_dc_known_transfer(tmp_path):
    found, log = run("vref_dc_tb", VREF_DC, tmp_path)
    volts = parse_transfer(log)
    expected = [1.2 * (57 + code + (0.5 if code >= 78 else 0)) / 184.5 for code in range(127)] + [1.2]
    # echo prints six digits
    assert volts == pytest.approx(expected, abs=1e-5)
    assert spice.need(found, ["vref_code0_v", "vref_code127_v"], "stand-in") == pytest.approx([expected[0], 1.2])
    figures = transfer_figures(volts)
    assert figures["step_max_mv"] == pytest.approx(1.5 * 1200 / 184.5, abs=0.02)
    assert max(range(127), key=lambda code: volts[code + 1] - volts[code]) == 77


def test_vref_dc_misdecoded_end_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run("vref_dc_tb", VREF_DC, tmp_path, known={"end_error": "2m"})
    log = (tmp_path / "vref_dc_tb.log").read_text()
    assert "decodes to" in log
    assert "vref_code0_v" not in log


def test_vref_dc_missing_standin_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run("vref_dc_tb", tmp_path / "absent.sp", tmp_path)


# STROBE_PATH_TB
# ideal edges on the pad strobe and the sampling clocks; the measured cycle, 90 ns after the first edge,
# is one of the late ones

STROBE = CASES / "strobe_path_tb_standin.sp"
STROBE_FIGURES = ["strobe_path_rise_ps", "strobe_path_fall_ps", "strobe_path_first_rise_ps", "strobe_split_skew_ps",
                  "strobe_clk_rises_on_dqs_rise", "strobe_path_vctrl_v"]


@pytest.mark.parametrize("first, rise, fall, clkb_rise, vctrl",
                         [(900, 780, 764, 770, 0.55), (640, 705, 721, 712, 0.48)])
def test_strobe_path_known_delays(tmp_path, first, rise, fall, clkb_rise, vctrl):
    known = {"first": f"{first}p", "rise": f"{rise}p", "fall": f"{fall}p", "clkb_rise": f"{clkb_rise}p",
             "vctrl": vctrl}
    found, _ = run("strobe_path_tb", STROBE, tmp_path, known=known)
    measured_rise, measured_fall, measured_first, skew, rises, measured_vctrl = spice.need(found, STROBE_FIGURES,
                                                                                          "stand-in")
    assert measured_rise == pytest.approx(rise, abs=0.05)
    assert measured_fall == pytest.approx(clkb_rise, abs=0.05)
    assert measured_first == pytest.approx(first, abs=0.05)
    assert skew == pytest.approx(abs(clkb_rise - fall), abs=0.05)
    assert rises == 1
    assert measured_vctrl == pytest.approx(vctrl, abs=1e-6)


def test_strobe_path_measures_the_cycle_asked(tmp_path):
    # the fifteenth cycle still has the early edges: clk 790 ps after the strobe, clkb 740 ps
    found, _ = run("strobe_path_tb", STROBE, tmp_path, params={"cycle": 15})
    assert found["strobe_path_rise_ps"] == pytest.approx(790, abs=0.05)
    assert found["strobe_path_fall_ps"] == pytest.approx(740, abs=0.05)


def test_strobe_path_clock_high_at_rest(tmp_path):
    found, _ = run("strobe_path_tb", STROBE, tmp_path, known={"rest": "1.2"})
    assert found["strobe_path_rise_ps"] == pytest.approx(780, abs=0.05)
    assert found["strobe_clk_rises_on_dqs_rise"] == 0


def test_strobe_path_stuck_clock_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run("strobe_path_tb", STROBE, tmp_path, known={"swing": "0"})
    assert "strobe_path_rise_ps" not in spice.figures((tmp_path / "strobe_path_tb.log").read_text())


@pytest.mark.parametrize("lag0, lag1", [(-6.0, -2.0), (9.0, 3.0)])
def test_strobe_path_master_phase_known_answer(tmp_path, lag0, lag1):
    # fb less ref at each reference edge t after the strobe's first crossing (tedge), to 0.1 ps; twice the
    # lag or ref and fb swapped miss by 2 ps or more at every edge, since the lag keeps its sign
    run("strobe_path_tb", STROBE, tmp_path, known={"lag0": f"{lag0}p", "lag1": f"{lag1}p"})
    offsets, errors = master_phase(tmp_path / "strobe_master.txt", 0.6)
    edges = 0.5e-9 + 1.25e-9 * np.arange(1, 80)
    edges = edges[(edges > 2e-9) & (edges < 2e-9 + 92.5e-9)]
    lags = 1e-12 * (lag1 + (lag0 - lag1) * np.exp(-edges / 18e-9))
    assert offsets[:edges.size] == pytest.approx(edges - 2e-9, abs=1e-13)
    assert errors[:edges.size] == pytest.approx(lags, abs=0.1e-12)
    assert offsets.size >= 73


def test_strobe_path_master_phase_missing_wave_fails(tmp_path):
    with pytest.raises(MeasureError):
        master_phase(tmp_path / "strobe_master.txt", 0.6)
    (tmp_path / "strobe_master.txt").write_text("time v(xdll.refp) v(xdll.fb) v(dqst) v(dqsc)\n1e-9 0 0 0 nan\n")
    with pytest.raises(MeasureError):
        master_phase(tmp_path / "strobe_master.txt", 0.6)


def test_strobe_path_missing_standin_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run("strobe_path_tb", tmp_path / "absent.sp", tmp_path)


# DLL_LINE_TB
# segment k takes rise_k from a rising input and fall_k from a falling one

LINE = CASES / "dll_line_tb_standin.sp"


@pytest.mark.parametrize("rises, falls", [
    ((300, 318, 296, 322), (306, 290, 331, 309)),
    ((306, 290, 331, 309), (300, 318, 296, 322)),
])
def test_dll_line_known_delays(tmp_path, rises, falls):
    known = {f"rise{k}": f"{rises[k]}p" for k in range(4)} | {f"fall{k}": f"{falls[k]}p" for k in range(4)}
    found, _ = run("dll_line_tb", LINE, tmp_path, known=known)
    line_rise = rises[0] + falls[1] + rises[2] + falls[3]
    line_fall = falls[0] + rises[1] + falls[2] + rises[3]
    names = ["master_line_delay_ps", "master_line_rise_ps", "master_line_fall_ps", "master_pfd_input_delay_ps"]
    delay, rise, fall, pfd = spice.need(found, names, "stand-in")
    assert rise == pytest.approx(line_rise, abs=0.05)
    assert fall == pytest.approx(line_fall, abs=0.05)
    assert delay == pytest.approx((line_rise + line_fall) / 2, abs=0.05)
    assert pfd == pytest.approx(1262, abs=0.05)
    for k in range(4):
        assert found[f"master_segment{k}_ps"] == pytest.approx((rises[k] + falls[k]) / 2, abs=0.05)


def test_dll_line_stuck_tap_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run("dll_line_tb", LINE, tmp_path, known={"swing": "0"})
    assert "master_line_delay_ps" not in spice.figures((tmp_path / "dll_line_tb.log").read_text())


def test_dll_line_missing_standin_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run("dll_line_tb", tmp_path / "absent.sp", tmp_path)


# SLICER_TRIM_TB
# ideal slicer with its trip point at offset + (code - 32) step; the bench adds +40 mV, then -40 mV

TRIM = CASES / "slicer_trim_tb_standin.sp"
TRIM_FIGURES = ["slicer_trim_residual_pos_mv", "slicer_trim_residual_neg_mv", "slicer_trim_code_pos",
                "slicer_trim_code_neg"]


@pytest.mark.parametrize("offset, step", [(0.7, 2.2), (-3.1, 3.0)])
def test_slicer_trim_known_codes(tmp_path, offset, step):
    found, _ = run("slicer_trim_tb", TRIM, tmp_path, known={"offset": f"{offset}m", "step": f"{step}m"})
    residual_pos, residual_neg, code_pos, code_neg = spice.need(found, TRIM_FIGURES, "stand-in")
    # highest code whose trip point is below the known offset, and the trip point left there
    for added, code, residual in ((40, code_pos, residual_pos), (-40, code_neg, residual_neg)):
        expected = 32 + math.ceil((added - offset) / step) - 1
        assert code == expected
        # eight halvings of 80 mV
        assert residual == pytest.approx(abs(offset + (expected - 32) * step - added), abs=0.16)


@pytest.mark.parametrize("known", [{"step": "-2.2m"}, {"swing": "0"}])
def test_slicer_trim_garbled_slicer_prints_no_figure(tmp_path, known):
    found, log = run("slicer_trim_tb", TRIM, tmp_path, known=known)
    assert "search failed: no figure" in log
    assert not set(TRIM_FIGURES) & set(found)


def test_slicer_trim_missing_standin_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run("slicer_trim_tb", tmp_path / "absent.sp", tmp_path)


# PULSE_READ_TB AND PULSE_WRITE_TB
# read through the model's own readers of the run folder

def at(fields, time_name, column, seconds):
    time = np.asarray(fields[time_name])
    return np.asarray(column)[np.argmin(np.abs(time - seconds))]


@pytest.mark.parametrize("rise, fall", [(62.5, 71.0), (88.0, 54.5)])
def test_pulse_read_known_pulses(tmp_path, rise, fall):
    known = {"strobe_rise": f"{rise}p", "strobe_fall": f"{fall}p"}
    run("pulse_read_tb", CASES / "pulse_read_tb_standin.sp", tmp_path / "pulse_read_tb", known=known)
    fields = pulses.read_fields(tmp_path)
    assert fields["strobe_delay_rise_s"] == pytest.approx(rise * 1e-12, abs=0.05e-12)
    assert fields["strobe_delay_fall_s"] == pytest.approx(fall * 1e-12, abs=0.05e-12)
    assert fields["read_zero_v"] == pytest.approx(0.137, abs=1e-6)
    time = np.asarray(fields["read_time_s"])
    assert time[0] == pytest.approx(-100e-12, abs=1e-15) and time[-1] == pytest.approx(3e-9, abs=1e-15)
    victim = np.asarray(fields["read_victim_v"])
    assert victim.max() == pytest.approx(0.8, abs=1e-6)
    assert at(fields, "read_time_s", victim, 125e-12) == pytest.approx(0.4, abs=1e-6)
    assert at(fields, "read_time_s", victim, 0.0) == pytest.approx(0.0, abs=1e-6)
    from_a, from_b = (np.asarray(column) for column in fields["read_crosstalk_v"])
    assert at(fields, "read_time_s", from_a, 300e-12) == pytest.approx(0.03, abs=1e-6)
    assert at(fields, "read_time_s", from_b, 400e-12) == pytest.approx(-0.02, abs=1e-6)


def test_pulse_read_stuck_strobe_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run("pulse_read_tb", CASES / "pulse_read_tb_standin.sp", tmp_path / "pulse_read_tb", known={"swing": "0"})


def test_pulse_write_known_pulses(tmp_path):
    run("pulse_write_tb", CASES / "pulse_write_tb_standin.sp", tmp_path / "pulse_write_tb")
    fields = pulses.write_fields(tmp_path)
    assert fields["write_zero_v"] == pytest.approx(0.041, abs=1e-6)
    victim = np.asarray(fields["write_victim_v"])
    assert victim.max() == pytest.approx(1.1, abs=1e-6)
    assert at(fields, "write_time_s", victim, 375e-12) == pytest.approx(0.55, abs=1e-6)
    from_a, from_b = (np.asarray(column) for column in fields["write_crosstalk_v"])
    assert at(fields, "write_time_s", from_a, 600e-12) == pytest.approx(-0.025, abs=1e-6)
    assert at(fields, "write_time_s", from_b, 700e-12) == pytest.approx(0.015, abs=1e-6)


@pytest.mark.parametrize("bench", ["pulse_read_tb", "pulse_write_tb"])
def test_pulse_missing_standin_fails(tmp_path, bench):
    with pytest.raises(spice.SimulationError):
        run(bench, tmp_path / "absent.sp", tmp_path / bench)


# SLICER_DECISION_TB
# mode 1 against an ideal deserialiser stage with known setups, mode 0 against an ideal slicer with a
# known decision time at every VREF and overdrive

DECISION = CASES / "slicer_decision_tb_standin.sp"
DESER = CASES / "slicer_decision_tb_standin_deser.sp"
DEADLINE_PS = 614.57


@pytest.mark.parametrize("rise, fall", [(55, -25), (-35, 72)])
def test_deser_setup_known(tmp_path, rise, fall):
    found, _ = run("slicer_decision_tb", DESER, tmp_path, {"mode": 1},
                   known={"setup_rise": f"{rise}p", "setup_fall": f"{fall}p"})
    names = ["deser8_setup_rise_ps", "deser8_setup_fall_ps", "deser8_setup_rise_resolution_ps",
             "deser8_setup_fall_resolution_ps"]
    setup_rise, setup_fall, resolution_rise, resolution_fall = spice.need(found, names, "stand-in")
    # the least lead taken, one resolution step above a lead missed
    for setup, resolution, true in ((setup_rise, resolution_rise, rise), (setup_fall, resolution_fall, fall)):
        assert resolution == pytest.approx(10, abs=0.01)
        assert setup - resolution < true <= setup


@pytest.mark.parametrize("known", [{"swing": "0"}, {"setup_rise": "200p"}])
def test_deser_setup_garbled_stage_fails(tmp_path, known):
    with pytest.raises(spice.SimulationError):
        run("slicer_decision_tb", DESER, tmp_path, {"mode": 1}, known=known)
    log = (tmp_path / "slicer_decision_tb.log").read_text()
    assert "no deserialiser setup figure" in log
    assert "deser8_setup_rise_ps" not in spice.figures(log)


def decision_ps(vref_mv, od_mv, rising, falling):
    return 80 + (rising if od_mv > 0 else falling) / abs(od_mv) + 3 * max(0.0, 550 - vref_mv)


@pytest.mark.parametrize("rising, falling", [(1000, 1300), (1300, 1000)])
def test_decision_table_known(tmp_path, rising, falling):
    _, log = run("slicer_decision_tb", DECISION, tmp_path, {"mode": 0, "deadline_ps": DEADLINE_PS},
                 known={"rising": rising, "falling": falling})
    decisions, rails = parse_decisions(log, DEADLINE_PS)
    grid = [300, 400, 500, 600, 700, 800, 900, 1000, 1100, 1150]
    drives = [-300, -100, -20, -5, 5, 20, 100, 300]
    assert sorted(rails) == [(1000, 300), (1100, 300), (1150, 100), (1150, 300)]
    for vref in grid:
        for od in drives:
            assert (vref, od) in decisions or (vref, od) in rails
    for (vref, od), measured in decisions.items():
        expected = decision_ps(vref, od, rising, falling)
        if expected > DEADLINE_PS:
            assert measured is None, (vref, od)
        else:
            # bisection rows print VREF to 0.1 mV
            assert measured == pytest.approx(expected, abs=0.2), (vref, od)

    # floor: 5 mV at the slower sign is ready from 458.5 mV; five halvings of 100 mV
    floor, at_end = floor_mv(decisions)
    assert not at_end
    assert 458.5 <= floor < 458.5 + 3.2
    assert len(decisions) + len(rails) > len(grid) * len(drives)


def test_decision_table_stuck_slicer_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run("slicer_decision_tb", DECISION, tmp_path, {"mode": 0, "deadline_ps": DEADLINE_PS},
            known={"swing": "0"})
    assert "preset decision failed" in (tmp_path / "slicer_decision_tb.log").read_text()


def test_decision_table_without_deadline_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run("slicer_decision_tb", DECISION, tmp_path, {"mode": 0})


@pytest.mark.parametrize("mode", [0, 1])
def test_slicer_decision_missing_standin_fails(tmp_path, mode):
    with pytest.raises(spice.SimulationError):
        run("slicer_decision_tb", tmp_path / "absent.sp", tmp_path, {"mode": mode, "deadline_ps": DEADLINE_PS})


# DQS_RX_TB
# the worst over common mode comes from 0.3 V in one case and 0.9 V in the other, and the largest duty
# error is positive in one case and negative in the other

DQS_RX = CASES / "dqs_rx_tb_standin.sp"


@pytest.mark.parametrize("edges, currents", [
    ({"03": (120, 131), "06": (104, 95), "09": (98, 110)}, {"03": 80, "06": 95, "09": 110}),
    ({"03": (90, 96), "06": (101, 108), "09": (140, 126)}, {"03": 130, "06": 95, "09": 70}),
])
def test_dqs_rx_known_delays(tmp_path, edges, currents):
    known = {}
    for common, (rise, fall) in edges.items():
        known |= {f"rise_{common}": f"{rise}p", f"fall_{common}": f"{fall}p",
                  f"current_{common}": f"{currents[common]}u"}
    found, _ = run("dqs_rx_tb", DQS_RX, tmp_path, known=known)
    for common, (rise, fall) in edges.items():
        delay, skew, duty, current = spice.need(
            found, [f"dqs_rx_{name}_cm{common}_{unit}" for name, unit in
                    (("delay", "ps"), ("rise_fall_skew", "ps"), ("duty_error", "ps"), ("current", "ua"))], common)
        assert delay == pytest.approx((rise + fall) / 2, abs=0.05)
        assert skew == pytest.approx(rise - fall, abs=0.05)
        assert duty == pytest.approx(fall - rise, abs=0.05)
        assert current == pytest.approx(currents[common], abs=0.01)
    assert found["dqs_rx_delay_ps"] == pytest.approx(max(sum(pair) / 2 for pair in edges.values()), abs=0.05)
    assert found["dqs_rx_duty_error_ps"] == pytest.approx(max(abs(fall - rise) for rise, fall in edges.values()),
                                                          abs=0.05)
    assert found["dqs_rx_current_ua"] == pytest.approx(max(currents.values()), abs=0.01)


def test_dqs_rx_stuck_output_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run("dqs_rx_tb", DQS_RX, tmp_path, known={"swing_out": "0"})
    assert "dqs_rx_delay_ps" not in spice.figures((tmp_path / "dqs_rx_tb.log").read_text())


def test_dqs_rx_missing_standin_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run("dqs_rx_tb", tmp_path / "absent.sp", tmp_path)


# DESKEW_STEP_TB
# clk follows in 400 ps later; a cut inside one high pulse adds an edge and a known narrow pulse

STEP = CASES / "deskew_step_tb_standin.sp"
STEP_FIGURES = ["deskew_step_in_edges", "deskew_step_clk_edges", "deskew_step_lost_edges",
                "deskew_step_min_pulse_ps"]


@pytest.mark.parametrize("cut_at, cut_width, lost, narrowest", [
    ("100n", "150p", 0, 625),
    ("13.425n", "150p", 1, 150),
    ("63.565n", "140p", 1, 45),
])
def test_deskew_step_known_edges(tmp_path, cut_at, cut_width, lost, narrowest):
    found, _ = run("deskew_step_tb", STEP, tmp_path, known={"cut_at": cut_at, "cut_width": cut_width})
    edges_in, edges_clk, measured_lost, pulse = spice.need(found, STEP_FIGURES, "stand-in")
    assert edges_in == 72
    assert edges_clk == 72 + lost
    assert measured_lost == lost
    assert pulse == pytest.approx(narrowest, abs=0.05)


@pytest.mark.parametrize("stuck", ["in_swing", "clk_swing"])
def test_deskew_step_stuck_clock_fails(tmp_path, stuck):
    with pytest.raises(spice.SimulationError):
        run("deskew_step_tb", STEP, tmp_path, known={stuck: "0"})
    found = spice.figures((tmp_path / "deskew_step_tb.log").read_text())
    assert "deskew_step_lost_edges" not in found and "deskew_step_min_pulse_ps" not in found


def test_deskew_step_missing_standin_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run("deskew_step_tb", tmp_path / "absent.sp", tmp_path)


# DLL_CP_TB AND DLL_PFD_CP_TB
# vctrl and the pump current are sources, so the figures are exact

@pytest.mark.parametrize("before, after, down_after, up, down", [
    (0.610, 0.6105, 0.6098, 23, 19),
    (0.610, 0.6093, 0.6112, 17, 31),
])
def test_cp_known_steps(tmp_path, before, after, down_after, up, down):
    known = {"up_before": before, "up_after": after, "dn_after": down_after, "up_current": f"{up}u",
             "dn_current": f"{down}u"}
    found, _ = run("dll_cp_tb", CASES / "dll_cp_tb_standin.sp", tmp_path, known=known)
    names = ["cp_step_up_mv", "cp_step_dn_mv", "cp_reset_pulse_offset_uv", "cp_quiet_drift_uv", "cp_current_ua",
             "cp_current_dn_ua", "cp_supply_ua"]
    step_up, step_down, reset, quiet, current_up, current_down, supply = spice.need(found, names, "stand-in")
    assert step_up == pytest.approx(1e3 * (after - before), abs=1e-4)
    assert step_down == pytest.approx(1e3 * (down_after - 0.6105), abs=1e-4)
    assert reset == pytest.approx(-5, abs=0.01)
    assert quiet == pytest.approx(3, abs=0.01)
    assert current_up == pytest.approx(up, abs=0.01)
    assert current_down == pytest.approx(down, abs=0.01)
    assert supply == pytest.approx(100, abs=0.01)


def test_cp_missing_standin_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run("dll_cp_tb", tmp_path / "absent.sp", tmp_path)


@pytest.mark.parametrize("charge, gain", [(-30, 15), (42, 8)])
def test_pfd_cp_known_zero(tmp_path, charge, gain):
    found, _ = run("dll_pfd_cp_tb", CASES / "dll_pfd_cp_tb_standin.sp", tmp_path,
                   known={"charge": charge, "gain": gain})
    names = ["pfd_cp_charge_ac_m10", "pfd_cp_charge_ac_0", "pfd_cp_charge_ac_p10", "pfd_cp_zero_offset_ps",
             "pfd_cp_gain_ac_per_ps"]
    early, centre, late, zero, slope = spice.need(found, names, "stand-in")
    assert [early, centre, late] == pytest.approx([charge - 10 * gain, charge, charge + 10 * gain], abs=0.01)
    assert slope == pytest.approx(gain, abs=1e-3)
    assert zero == pytest.approx(-charge / gain, abs=1e-3)


@pytest.mark.parametrize("gain", [-15, 600])
def test_pfd_cp_slope_out_of_range_prints_no_figure(tmp_path, gain):
    found, log = run("dll_pfd_cp_tb", CASES / "dll_pfd_cp_tb_standin.sp", tmp_path, known={"gain": gain})
    assert "no figure" in log
    assert not [name for name in found if name.startswith("pfd_cp_")]


def test_pfd_cp_missing_standin_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run("dll_pfd_cp_tb", tmp_path / "absent.sp", tmp_path)


# DLL_PFD_DRV_TB
# The stand-in's ramps are straight, so each crossing is exact to print precision

DRIVERS = CASES / "dll_pfd_drv_tb_standin.sp"
DRIVER_FIGURES = ["pfd_drv_up_on_v", "pfd_drv_up_off_v", "pfd_drv_dn_on_v", "pfd_drv_dn_off_v", "pfd_drv_up_worst_v",
                  "pfd_drv_dn_worst_v"]


@pytest.mark.parametrize("up_on, up_off, dn_on, dn_off", [
    (0.12, 0.27, 1.05, 0.9),
    (0.28, 0.1, 0.88, 1.1),
])
def test_pfd_drv_known_crossings(tmp_path, up_on, up_off, dn_on, dn_off):
    known = {"up_on": up_on, "up_off": up_off, "dn_on": dn_on, "dn_off": dn_off}
    found, _ = run("dll_pfd_drv_tb", DRIVERS, tmp_path, known=known)
    first_up, last_up, first_down, last_down, worst_up, worst_down = spice.need(found, DRIVER_FIGURES, "stand-in")
    assert [first_up, last_up, first_down, last_down] == pytest.approx([up_on, up_off, dn_on, dn_off], abs=1e-3)
    assert worst_up == pytest.approx(max(up_on, up_off), abs=1e-3)
    assert worst_down == pytest.approx(min(dn_on, dn_off), abs=1e-3)


def test_pfd_drv_stuck_gate_prints_no_figure(tmp_path):
    found, log = run("dll_pfd_drv_tb", DRIVERS, tmp_path, known={"stuck": 1})
    assert "no figure" in log
    assert not [name for name in found if name.startswith("pfd_drv_")]


def test_pfd_drv_missing_standin_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run("dll_pfd_drv_tb", tmp_path / "absent.sp", tmp_path)


# PAD_ESD_TB AND CHANNEL_TB

@pytest.mark.parametrize("cap, leak", [(310, "2k"), (155, "1meg")])
def test_pad_known_capacitance(tmp_path, cap, leak):
    found, _ = run("pad_esd_tb", CASES / "pad_esd_tb_standin.sp", tmp_path, known={"cap": f"{cap}f", "leak": leak})
    assert spice.need(found, ["pad_cap_ff"], "stand-in")[0] == pytest.approx(cap, abs=0.01)


@pytest.mark.parametrize("loss, delay, near, far", [(2.0, 23, 12, -7), (3.5, 41, -9, 15)])
def test_channel_known_loss(tmp_path, loss, delay, near, far):
    known = {"loss": loss, "delay": f"{delay}p", "next_mv": near, "fext_mv": far}
    found, _ = run("channel_tb", CASES / "channel_tb_standin.sp", tmp_path, known=known)
    names = ["chan_loss_800mhz_db", "chan_delay_ps", "chan_next_peak_mv", "chan_fext_peak_mv"]
    measured_loss, measured_delay, next_peak, fext_peak = spice.need(found, names, "stand-in")
    assert measured_loss == pytest.approx(loss, abs=1e-3)
    assert measured_delay == pytest.approx(delay, abs=0.1)
    assert next_peak == pytest.approx(abs(near), abs=1e-3)
    assert fext_peak == pytest.approx(abs(far), abs=1e-3)


@pytest.mark.parametrize("bench", ["pad_esd_tb", "channel_tb"])
def test_passive_missing_standin_fails(tmp_path, bench):
    with pytest.raises(spice.SimulationError):
        run(bench, tmp_path / "absent.sp", tmp_path)


# SLICER_TB
# trip points offset + step (code - 32), one step larger by extra at code carry; the decision 200 ps at
# a 0.6 V common mode and 400 ps at 0.4 V

SLICER = CASES / "slicer_tb_standin.sp"
SLICER_FIGURES = ["slicer_decision_ps", "slicer_decision_cm06_ps", "slicer_trim_lsb_mv", "slicer_trim_step_min_mv",
                  "slicer_trim_range_neg_mv", "slicer_trim_range_pos_mv", "slicer_clk_cap_ff",
                  "slicer_input_cap_ff", "slicer_inn_kick_fc", "slicer_energy_fj_per_decision",
                  "rx_cal_sw_settle_ns", "rx_cal_sw_off_cap_ff", "rx_cal_sw_off_leak_na"]


@pytest.mark.parametrize("carry, step, extra", [(32, 2.5, 1.5), (1, 2.0, 2.2), (63, 3.1, -1.2)])
def test_slicer_bench_known_figures(tmp_path, carry, step, extra):
    known = {"carry": carry, "step": f"{step}m", "extra": f"{extra}m"}
    found, _ = run("slicer_tb", SLICER, tmp_path, known=known)
    (decision04, decision06, largest, smallest, negative, positive, clock, inputs, kick, energy, settle, off,
     leak) = spice.need(found, SLICER_FIGURES, "stand-in")
    assert decision04 == pytest.approx(400, abs=0.05)
    assert decision06 == pytest.approx(200, abs=0.05)
    # trip points to 0.25 mV inside, 0.47 mV at the ends
    assert largest == pytest.approx(max(step, step + extra), abs=0.4)
    assert smallest == pytest.approx(min(step, step + extra), abs=0.4)
    assert negative == pytest.approx(1.3 - 32 * step, abs=0.25)
    assert positive == pytest.approx(1.3 + 31 * step + extra, abs=0.25)
    assert clock == pytest.approx(2.5, abs=1e-3)
    assert inputs == pytest.approx(3.7, abs=1e-3)
    assert kick == pytest.approx(1.0, abs=1e-3)
    assert energy == pytest.approx(10.8, abs=1e-3)
    # last 10 ps sample still more than 1 mV off
    assert 2.385 < settle <= 2.401
    assert off == pytest.approx(1.9, abs=1e-3)
    assert leak == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("known, message", [
    ({"swing": "0"}, "q did not rise"),
    ({"settle": "9n"}, "still more than 1 mV"),
])
def test_slicer_bench_garbled_prints_no_figure(tmp_path, known, message):
    found, log = run("slicer_tb", SLICER, tmp_path, known=known)
    assert message in log
    assert "slicer bench failed" in log
    assert not {"slicer_trim_lsb_mv", "slicer_energy_fj_per_decision", "rx_cal_sw_settle_ns"} & set(found)


def test_slicer_bench_missing_standin_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run("slicer_tb", tmp_path / "absent.sp", tmp_path)


# TX_DRV_TB
# the smallest break-before-make gap comes first in one case and last in another, and one case overlaps

TX = CASES / "tx_drv_tb_standin.sp"


@pytest.mark.parametrize("rises, falls", [
    ((35, 28, 41, 30), (22, 45, 33, 39)),
    ((35, 28, 41, 30), (45, 33, 39, 26)),
    ((35, -12, 41, 30), (22, 45, 33, 39)),
])
def test_tx_drv_known_figures(tmp_path, rises, falls):
    known = {f"rise{k + 1}": f"{rises[k]}p" for k in range(4)} | {f"fall{k + 1}": f"{falls[k]}p" for k in range(4)}
    found, _ = run("tx_drv_tb", TX, tmp_path, known=known)
    names = ["tx_ron_pu_ohm", "tx_ron_pd_ohm", "tx_hiz_leak_ua", "tx_drv_vt_n_mv", "tx_drv_vt_p_mv",
             "tx_predrv_bbm_ps"]
    pull_up, pull_down, leak, threshold_n, threshold_p, gap = spice.need(found, names, "stand-in")
    assert pull_up == pytest.approx(40, abs=1e-3)
    assert pull_down == pytest.approx(38, abs=1e-3)
    assert leak == pytest.approx(0.5, abs=1e-4)
    assert threshold_n == pytest.approx(408, abs=0.01)
    assert threshold_p == pytest.approx(841.5, abs=0.01)
    assert gap == pytest.approx(min(rises + falls), abs=0.05)


def test_tx_drv_stuck_predriver_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run("tx_drv_tb", TX, tmp_path, known={"swing": "0"})


def test_tx_drv_missing_standin_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run("tx_drv_tb", tmp_path / "absent.sp", tmp_path)


# VREF_DAC_TB
# tap vdd (57 + code)/184 with code 77 raised by bump LSB; first-order settling; the tree grows with the code

VREF_DAC = CASES / "vref_dac_tb_standin.sp"


@pytest.mark.parametrize("rising, falling, bump, slope", [(10, 12, 0.3, 10), (12, 10, -0.45, -6)])
def test_vref_dac_known_figures(tmp_path, rising, falling, bump, slope):
    known = {"rising": f"{rising}n", "falling": f"{falling}n", "bump": bump, "tree_slope": slope}
    found, _ = run("vref_dac_tb", VREF_DAC, tmp_path, known=known)
    codes = np.arange(128)
    taps = 1.2 * (57 + codes + bump * (codes == 77)) / 184
    string_ua = 1.2 / 18.4e3 * 1e6
    tree = 1000 + slope * codes
    thevenin = taps * (1.2 - taps) / (1.2 * string_ua * 1e-6)
    assert found["vref_code0_v"] == pytest.approx(taps[0], abs=1e-5)
    assert found["vref_code127_v"] == pytest.approx(1.2, abs=1e-5)
    assert found["vref_lsb_mv"] == pytest.approx(1200 / 184, abs=1e-3)
    assert found["vref_inl_lsb"] == pytest.approx(abs(bump), abs=1e-3)
    assert found["vref_dnl_lsb"] == pytest.approx(abs(bump), abs=1e-3)
    # rout is the switch tree alone, rth the whole output resistance
    assert found["vref_rout_max_ohm"] == pytest.approx(max(tree), abs=0.5)
    assert found["vref_rth_max_ohm"] == pytest.approx(max(tree + thevenin), abs=0.5)
    assert found["vref_current_ua"] == pytest.approx(string_ua, abs=1e-3)
    # the last step's tail adds a few microvolts
    assert found["vref_ripple_mv"] == pytest.approx(0.8, abs=0.01)

    # from each step to the first 1.25 ns sample within half an LSB of the window's last sample, which
    # lies a little short of the final value
    steps = {"0_127": rising * math.log(254), "127_0": falling * math.log(254), "0_64": rising * math.log(128),
             "64_63": falling * math.log(2), "63_64": rising * math.log(2)}
    for name, settle in steps.items():
        assert found[f"vref_settle_{name}_ns"] == pytest.approx(settle, abs=1.35), name
    assert found["vref_settle_ns"] == max(found[f"vref_settle_{name}_ns"] for name in steps)


def test_vref_dac_missing_standin_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run("vref_dac_tb", tmp_path / "absent.sp", tmp_path)


@pytest.mark.parametrize("falling", [20, 30])
def test_vref_dac_unsettled_step_prints_no_figure(tmp_path, falling):
    found, log = run("vref_dac_tb", VREF_DAC, tmp_path, known={"falling": f"{falling}n"})
    # 127 to 0 needs falling x ln 254, beyond its 98.75 ns window
    assert "vref_settle_127_0_ns: vref still moving at the end of its window" in log
    assert "vref_settle_127_0_ns" not in found and "vref_settle_ns" not in found
    assert found["vref_settle_0_127_ns"] == pytest.approx(56.25)


# DESER8_TB
# the words carry the bench's own sent list; rdclk and q0 follow their clk edges by known delays

DESER8 = CASES / "deser8_tb_standin.sp"


@pytest.mark.parametrize("q_delay, rdclk_delay", [(180, 240), (310, 95)])
def test_deser8_known_words_and_delays(tmp_path, q_delay, rdclk_delay):
    known = {"q_delay": f"{q_delay}p", "rdclk_delay": f"{rdclk_delay}p"}
    found, _ = run("deser8_tb", DESER8, tmp_path, known=known)
    names = ["deser8_words", "deser8_word_errors", "deser8_bit_errors", "deser8_rdclk_delay_ps", "deser8_q_delay_ps",
             "deser8_setup_ps", "deser8_hold_ps", "deser8_energy_fj_per_bit"]
    words, word_errors, bit_errors, rdclk, q, setup, hold, energy = spice.need(found, names, "stand-in")
    assert (words, word_errors, bit_errors) == (7, 0, 0)
    assert rdclk == pytest.approx(rdclk_delay, abs=0.05)
    assert q == pytest.approx(q_delay, abs=0.05)
    # four clock periods from the word load to the rdclk edge that takes it, four from there to the next load
    assert setup == pytest.approx(5000 + rdclk_delay - q_delay, abs=0.1)
    assert hold == pytest.approx(5000 + q_delay - rdclk_delay, abs=0.1)
    # 100 uA for 50 ns at 1.2 V over 40 bits
    assert energy == pytest.approx(150, abs=0.01)


def test_deser8_wrong_bit_counted(tmp_path):
    found, _ = run("deser8_tb", DESER8, tmp_path, known={"flip": 1})
    assert spice.need(found, ["deser8_word_errors", "deser8_bit_errors"], "stand-in") == [1, 1]


def test_deser8_stuck_rdclk_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run("deser8_tb", DESER8, tmp_path, known={"swing": "0"})


def test_deser8_missing_standin_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run("deser8_tb", tmp_path / "absent.sp", tmp_path)


# SER8_TB
# each rising edge of dout is dcd early and each falling edge dcd late, so its high pulses are 4 dcd longer
# than its low ones and the bench reports 2 dcd; the worse pair of words is first in one case and second
# in the other

SER8 = CASES / "ser8_tb_standin.sp"
SER8_WORDS = [0x55, 0x55, 0xAA, 0xAA, 0xB4, 0x2D, 0xF7, 0x08, 0x00]


@pytest.mark.parametrize("first, second, pad_first, pad_second", [(6, 9, 11, 4), (9, 6, 4, 11)])
def test_ser8_known_figures(tmp_path, first, second, pad_first, pad_second):
    known = {"dcd_first": f"{first}p", "dcd_second": f"{second}p", "pad_dcd_first": f"{pad_first}p",
             "pad_dcd_second": f"{pad_second}p"}
    found, _ = run("ser8_tb", SER8, tmp_path, known=known)
    names = ["ser8_ck200_edge", "ser8_ck200_delay_ps", "ser8_latency_ps", "tx_pad_delay_ps", "ser8_bit_errors",
             "ser8_bits", "tx_pad_bit_errors", "ser8_dcd_ps", "tx_pad_dcd_ps", "tx_energy_pj_per_bit"]
    edge, ck200, latency, pad, errors, bits, pad_errors, dcd, pad_dcd, energy = spice.need(found, names, "stand-in")
    assert (edge, errors, bits, pad_errors) == (2, 0, 64, 0)
    assert ck200 == pytest.approx(60, abs=0.05)
    assert latency == pytest.approx(825 - first, abs=0.05)
    assert pad == pytest.approx(140 - pad_first + first, abs=0.05)
    assert dcd == pytest.approx(2 * max(first, second), abs=0.05)
    assert pad_dcd == pytest.approx(2 * max(pad_first, pad_second), abs=0.05)
    # 2 mA from 1.2 V for 64 bits of 625 ps
    assert energy == pytest.approx(1.5, abs=1e-4)


def test_ser8_late_stream_counts_errors(tmp_path):
    found, _ = run("ser8_tb", SER8, tmp_path, known={"latency": "1450p"})
    stream = [(word >> bit) & 1 for word in SER8_WORDS for bit in range(8)]
    # compared one UI late, so each bit is judged against the one before it
    expected = sum(stream[n] != (stream[n - 1] if n else 0) for n in range(64))
    assert spice.need(found, ["ser8_bit_errors", "tx_pad_bit_errors"], "stand-in") == [expected, expected]


def test_ser8_stuck_output_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run("ser8_tb", SER8, tmp_path, known={"swing": "0"})


def test_ser8_missing_standin_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run("ser8_tb", tmp_path / "absent.sp", tmp_path)
