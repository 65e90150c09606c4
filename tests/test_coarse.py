import numpy as np
import pytest

from solidstrobe import spice
from solidstrobe.coarse import coarse_steps
from solidstrobe.measure import MeasureError
from solidstrobe.model.bus import ModelError
from solidstrobe.model.centre import flip_margin
from solidstrobe.model.eye import Eye
from test_bench_decks import CASES
from test_block_measures import run

UI = 625e-12

# COARSE_PAIR_TB
# ideal square waves, so the bisection's vctrl and both steps are known

PAIR = CASES / "coarse_pair_tb_standin.sp"


@pytest.mark.parametrize("vknown, rise, fall", [(0.55, 300, 320), (0.48, 250, 180)])
def test_coarse_pair_known_steps(tmp_path, vknown, rise, fall):
    found, _ = run("coarse_pair_tb", PAIR, tmp_path,
                   known={"vknown": vknown, "step_rise": f"{rise}p", "step_fall": f"{fall}p"})
    vctrl, step_rise, step_fall = spice.need(found, ["coarse_vctrl_mv", "coarse_step_rise_ps", "coarse_step_fall_ps"],
                                             "stand-in")
    assert vctrl == pytest.approx(1e3 * vknown, abs=0.5)
    assert step_rise == pytest.approx(rise, abs=0.5)
    assert step_fall == pytest.approx(fall, abs=0.5)


def test_coarse_pair_stuck_mux_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run("coarse_pair_tb", PAIR, tmp_path, known={"f0_swing": 0})
    found = spice.figures((tmp_path / "coarse_pair_tb.log").read_text())
    assert "coarse_step_rise_ps" not in found and "coarse_step_fall_ps" not in found


def test_coarse_pair_missing_standin_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run("coarse_pair_tb", tmp_path / "absent.sp", tmp_path)


def test_coarse_steps_checked():
    assert coarse_steps({"coarse_step_rise_ps": 300.0, "coarse_step_fall_ps": 320.0}) == pytest.approx([300e-12, 320e-12])
    with pytest.raises(spice.SimulationError):
        coarse_steps({"coarse_step_rise_ps": 300.0})
    for bad in (-12.0, 700.0, float("nan")):
        with pytest.raises(MeasureError):
            coarse_steps({"coarse_step_rise_ps": 300.0, "coarse_step_fall_ps": bad})


# FLIP MARGIN
# One line, a pulse of 1 V with 50 ps ramps and a 500 ps top: at 0.5 V the eye is open from 25 to 525 ps,
# the failing band runs from 525 to 650 ps, and a flip of half a UI lands on 275 ps, the eye's middle.

def square_eye():
    time = np.arange(-100e-12, 2e-9, 1e-12)
    pulse = np.clip(np.minimum(time / 50e-12, (550e-12 - time) / 50e-12), 0.0, 1.0)
    return Eye(time, pulse[None, :], UI)


def test_flip_margin_known_points():
    eye = square_eye()
    assert flip_margin(eye, 0.5, [UI / 2], 0.0) == pytest.approx(250e-12, abs=1e-12)
    assert flip_margin(eye, 0.5, [UI / 2], 14e-12) == pytest.approx(236e-12, abs=1e-12)
    assert flip_margin(eye, 0.5, [UI / 2 - 50e-12], 0.0) == pytest.approx(200e-12, abs=1e-12)
    assert flip_margin(eye, 0.5, [UI / 2 + 100e-12], 0.0) == pytest.approx(150e-12, abs=1e-12)


def test_flip_margin_worst_step_either_order():
    eye = square_eye()
    steps = [UI / 2 - 50e-12, UI / 2 + 100e-12]
    assert flip_margin(eye, 0.5, steps, 0.0) == pytest.approx(150e-12, abs=1e-12)
    assert flip_margin(eye, 0.5, steps[::-1], 0.0) == pytest.approx(150e-12, abs=1e-12)


def test_flip_margin_short_step_lands_outside():
    assert flip_margin(square_eye(), 0.5, [UI / 2 - 300e-12], 0.0) < 0


@pytest.mark.parametrize("vref, steps", [(2.0, [UI / 2]), (0.5, []), (0.5, [float("nan")]), (0.5, [-1e-12]),
                                         (0.5, [UI])])
def test_flip_margin_bad_input_fails(vref, steps):
    with pytest.raises(ModelError):
        flip_margin(square_eye(), vref, steps, 0.0)
