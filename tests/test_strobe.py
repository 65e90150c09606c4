import pytest

from solidstrobe.spice import SimulationError
from solidstrobe.strobe import QUARTER_PS, derive

CODES = (0, 32, 64, 96, 127)


def table(rise0, fall0, slope=4.5, step=QUARTER_PS):
    """Delays that grow by slope per code, coarse 1 a step later, fall a fixed amount after rise."""
    return {(coarse, code): (rise0 + slope * code + coarse * step, fall0 + slope * code + coarse * step)
            for coarse in (0, 1) for code in CODES}


def test_known_table():
    figures = derive(table(1000.0, 1012.0))
    assert figures["fine_range_ps"] == {0: pytest.approx(571.5), 1: pytest.approx(571.5)}
    assert figures["coarse_step_ps"] == pytest.approx(312.5)
    assert figures["duty_error_ps"] == pytest.approx(12.0)
    assert figures["monotonic"]


def test_duty_sign_follows_the_edges():
    assert derive(table(1012.0, 1000.0))["duty_error_ps"] == pytest.approx(-12.0)


def test_fine_range_takes_the_shorter_edge():
    delays = table(1000.0, 1000.0)
    delays[0, 127] = (delays[0, 127][0] - 40.0, delays[0, 127][1])
    assert derive(delays)["fine_range_ps"][0] == pytest.approx(531.5)
    delays = table(1000.0, 1000.0)
    delays[0, 127] = (delays[0, 127][0], delays[0, 127][1] - 40.0)
    assert derive(delays)["fine_range_ps"][0] == pytest.approx(531.5)


@pytest.mark.parametrize("late, early", [((1, 64), (1, 96)), ((1, 96), (1, 64))])
def test_coarse_step_worst_in_either_order(late, early):
    delays = table(1000.0, 1000.0)
    delays[late] = (delays[late][0] + 9.0, delays[late][1])
    delays[early] = (delays[early][0] - 14.0, delays[early][1])
    assert derive(delays)["coarse_step_ps"] == pytest.approx(312.5 - 14.0)


@pytest.mark.parametrize("first, second", [((0, 0), (1, 127)), ((1, 127), (0, 0))])
def test_duty_worst_in_either_order(first, second):
    delays = table(1000.0, 1000.0)
    delays[first] = (delays[first][0], delays[first][1] + 7.0)
    delays[second] = (delays[second][0], delays[second][1] - 11.0)
    assert derive(delays)["duty_error_ps"] == pytest.approx(-11.0)


def test_duty_only_at_its_codes():
    delays = table(1000.0, 1000.0)
    delays[0, 32] = (delays[0, 32][0], delays[0, 32][1] + 30.0)
    assert derive(delays)["duty_error_ps"] == pytest.approx(0.0)


def test_non_monotonic_step_found():
    delays = table(1000.0, 1000.0)
    delays[1, 96] = (delays[1, 64][0] - 1.0, delays[1, 96][1])
    assert not derive(delays)["monotonic"]


def test_missing_point_fails():
    delays = table(1000.0, 1000.0)
    del delays[1, 32]
    with pytest.raises(SimulationError):
        derive(delays)


def test_missing_duty_code_fails():
    delays = {key: value for key, value in table(1000.0, 1000.0).items() if key[1] != 64}
    with pytest.raises(SimulationError):
        derive(delays)


@pytest.mark.parametrize("bad", [(1000.0,), (1000.0, float("nan")), ("1000", 1000.0), None])
def test_garbled_point_fails(bad):
    delays = table(1000.0, 1000.0)
    delays[0, 64] = bad
    with pytest.raises(SimulationError):
        derive(delays)
