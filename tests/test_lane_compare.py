from pathlib import Path

import numpy as np
import pytest

from solidstrobe.lane import model_eye_errors, sent_rows
from solidstrobe.lanedecks import SEEDS, read_pattern
from solidstrobe.model.eye import EyeError
from solidstrobe.model.params import Params
from solidstrobe.prbs import prbs7

ROOT = Path(__file__).resolve().parents[1]


def test_sent_rows_put_the_neighbours_behind_the_victim():
    victim = read_pattern(60, 5)
    rows = sent_rows(victim)
    assert rows.shape == (3, 60)
    assert list(rows[0]) == list(victim)
    assert list(rows[1]) == list(prbs7(60, SEEDS["na"])) and list(rows[2]) == list(prbs7(60, SEEDS["nb"]))


@pytest.fixture(scope="module")
def compared():
    params = Params.load(ROOT / "tests/cases/model_params_tt.json")
    rows = sent_rows(read_pattern(43 + 128))
    trained = {"params": params, "codes": {"vref": 64}}
    base = {"patterns": [(rows, 43)], "read_eye_height_mv": 1.0, "read_eye_width_ui": 1.0}
    model = model_eye_errors(trained, base)
    # against a transistor eye of 1 mV and 1 UI the errors give back the model's own figures: its height is
    # far above 1 mV and its width below 1 UI
    height, width = 1 + model[0] / 100, 1 - model[1] / 100
    assert 500 < height < 1300 and 0.5 < width < 1
    return trained, rows, height, width


def test_errors_are_zero_on_the_model_eye(compared):
    trained, rows, height, width = compared
    read = {"patterns": [(rows, 43)], "read_eye_height_mv": height, "read_eye_width_ui": width}
    assert model_eye_errors(trained, read) == pytest.approx((0.0, 0.0), abs=1e-9)


def test_errors_are_taken_against_the_transistor_figure(compared):
    trained, rows, height, width = compared
    # transistors 20 % below the model in height and 20 % above in width: 25 % and 16.7 %
    read = {"patterns": [(rows, 43)], "read_eye_height_mv": 0.8 * height, "read_eye_width_ui": 1.2 * width}
    assert model_eye_errors(trained, read) == pytest.approx((25.0, 100 * 0.2 / 1.2), rel=1e-6)


def test_a_victim_row_alone_fails(compared):
    trained, rows, height, width = compared
    read = {"patterns": [(rows[:1], 43)], "read_eye_height_mv": height, "read_eye_width_ui": width}
    with pytest.raises((EyeError, ValueError)):
        model_eye_errors(trained, read)


def test_the_worst_run_is_compared(compared):
    trained, rows, height, width = compared
    quiet = rows.copy()
    quiet[1:] = 0
    read = {"patterns": [(rows, 43), (quiet, 43)], "read_eye_height_mv": height, "read_eye_width_ui": width}
    both = model_eye_errors(trained, read)
    read["patterns"] = [(quiet, 43), (rows, 43)]
    assert model_eye_errors(trained, read) == pytest.approx(both)
    assert both == pytest.approx((0.0, 0.0), abs=1e-9)
