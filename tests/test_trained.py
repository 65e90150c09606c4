import pytest

from solidstrobe import spice
from solidstrobe.measure import MeasureError
from solidstrobe.trained import CARRY_CODES, decision_fields, lane_codes, largest_step, slicer_offsets, carry_table


# CARRY TABLE

def carry_figures(steps=None, skip=None):
    """deskew_step_tb's carry figures: 6 ps a code on both edges, the fall 10 ps behind the rise, and the
    given extra step (ps) at a (low code, edge); skip leaves one figure out."""
    found = {"deskew_carry_reference_ps": 330.0}
    for code in CARRY_CODES:
        extra = [sum(step for (low, side), step in (steps or {}).items() if code > low and side == edge)
                 for edge in (0, 1)]
        found[f"deskew_carry_rise_ps_c{code}"] = 1000.0 + 6 * code + extra[0]
        found[f"deskew_carry_fall_ps_c{code}"] = 1010.0 + 6 * code + extra[1]
        found[f"deskew_carry_fine_ps_c{code}"] = 250.0 + 6 * code
    found.pop(skip, None)
    return found


@pytest.mark.parametrize("steps, largest", [
    ({(31, 0): 3.0, (95, 1): 5.0}, (11.0, 95, 1)),
    ({(31, 1): 5.0, (95, 0): 3.0}, (11.0, 31, 1)),
    ({(63, 0): -20.0, (111, 1): 4.0}, (14.0, 63, 0)),
    ({(63, 0): 4.0, (111, 1): -20.0}, (14.0, 111, 1)),
])
def test_carry_table_picks_the_largest_step(steps, largest):
    # 6 ps a code plus the extra step, so -20 ps gives a backward step of 14 ps, larger in size than 6 + 4 ps
    table = carry_table(carry_figures(steps))
    assert largest_step(table["steps"]) == pytest.approx(largest)
    assert table["steps"][15] == pytest.approx((6.0, 6.0))
    assert table["delays"][112] == pytest.approx(tuple(1000.0 + 10 * edge + 672 + sum(
        step for (_, side), step in steps.items() if side == edge) for edge in (0, 1)))
    assert table["fine"][64] == pytest.approx(634.0) and table["reference"] == pytest.approx(330.0)


@pytest.mark.parametrize("skip", ["deskew_carry_rise_ps_c64", "deskew_carry_fall_ps_c111", "deskew_carry_fine_ps_c15",
                                  "deskew_carry_reference_ps"])
def test_carry_table_fails_on_a_missing_figure(skip):
    with pytest.raises(MeasureError, match="no figure"):
        carry_table(carry_figures(skip=skip))


def test_carry_table_fails_on_a_garbled_figure():
    found = carry_figures()
    found["deskew_carry_fall_ps_c48"] = float("nan")
    with pytest.raises(MeasureError, match="deskew_carry_fall_ps_c48"):
        carry_table(found)
    found["deskew_carry_fall_ps_c48"] = -3.0
    with pytest.raises(MeasureError, match="deskew_carry_fall_ps_c48"):
        carry_table(found)
    # a log line that does not parse leaves the figure out
    log = "deskew_carry_rise_ps_c32 = 1.19.2e3\n" + "\n".join(f"{name} = {value}" for name, value in carry_figures().items()
                                                           if name != "deskew_carry_rise_ps_c32")
    with pytest.raises(MeasureError, match="deskew_carry_rise_ps_c32"):
        carry_table(spice.figures(log))


def test_largest_step_needs_every_carry():
    steps = carry_table(carry_figures())["steps"]
    del steps[79]
    with pytest.raises(MeasureError, match="carries"):
        largest_step(steps)


# SLICER TABLE

def slicer(points, rails=(), deadline=600.0):
    return {"decision_ps": dict(points), "rail": list(rails), "deadline_ps": deadline}


GRID = {(500.0, -20.0): 400.0, (500.0, 20.0): None, (500.0, 5.0): None, (500.0, -5.0): 450.0,
        (1100.0, -20.0): 210.0, (1100.0, -5.0): 250.0, (1100.0, 5.0): 240.0,
        (520.0, 5.0): 300.0, (520.0, -5.0): 310.0}


def test_decision_fields_fill_rails_from_the_largest_run_overdrive():
    fields = decision_fields(slicer(GRID, rails=[(1100.0, 20.0)]))
    assert fields["decision_vref_v"] == pytest.approx([0.5, 1.1])          # 520 mV holds 5 mV alone
    assert fields["decision_overdrive_v"] == pytest.approx([-0.02, -0.005, 0.005, 0.02])
    assert fields["decision_time_s"][0] == [pytest.approx(400e-12), pytest.approx(450e-12), None, None]
    assert fields["decision_time_s"][1][3] == pytest.approx(240e-12)        # rail takes +5 mV's time
    assert fields["deser_deadline_s"] == pytest.approx(600e-12)


def test_decision_fields_fail_without_two_whole_rows():
    points = {key: value for key, value in GRID.items() if key[0] != 1100.0}
    with pytest.raises(MeasureError):
        decision_fields(slicer(points))


def test_decision_fields_fail_on_a_rail_with_no_decision_of_its_sign():
    points = {key: value for key, value in GRID.items() if not (key[0] == 1100.0 and key[1] > 0)}
    with pytest.raises(MeasureError):
        decision_fields(slicer(points, rails=[(1100.0, 5.0), (1100.0, 20.0)]))


# LANE CODES

def test_lane_slicers_take_the_transistor_trip_point():
    offsets = slicer_offsets(-7.5)
    assert offsets[0] == offsets[1] == pytest.approx(-7.5e-3)
    assert len(offsets) == 18 and offsets[2] != offsets[0]


def trained(trims):
    return {"codes": {"vref": 72, "coarse": [1, 0] + [1] * 7, "fine": [54, 9] + [50] * 7,
                      "trim": list(trims) + [32] * 16}}


def test_lane_codes_take_line_zero():
    assert lane_codes(trained((30, 30))) == {"vref": 72, "coarse": 1, "deskew": 54, "trim": 30}


def test_lane_codes_fail_when_the_lane_slicers_differ():
    with pytest.raises(MeasureError):
        lane_codes(trained((30, 31)))
    with pytest.raises(MeasureError):
        lane_codes(trained((31, 30)))
