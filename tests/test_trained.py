import pytest

from solidstrobe.measure import MeasureError
from solidstrobe.trained import decision_fields, lane_codes, largest_step, slicer_offsets


# STROBE TABLE

def table(carry_high):
    delays = {}
    for coarse in (0, 1):
        for code, (rise, fall) in {0: (1000.0, 1004.0), 63: (1315.0, 1318.0), 64: (carry_high, carry_high + 2),
                                   127: (1640.0, 1645.0)}.items():
            delays[coarse, code] = (rise + 312.5 * coarse, fall + 312.5 * coarse)
    return {"delays": delays, "codes": [0, 63, 64, 127]}


def test_largest_step_finds_the_major_carry():
    # 1315 -> 1327 ps over one code is 12 ps, against about 5 ps a code elsewhere
    assert largest_step(table(1327.0)) == pytest.approx(12.0, abs=1e-9)


def test_largest_step_takes_the_size_of_a_backward_carry():
    # fall: 1318 -> 1308 ps
    assert largest_step(table(1306.0)) == pytest.approx(10.0, abs=1e-9)


def test_largest_step_without_a_carry_is_the_mean_step():
    # 64 -> 127, fall: 1322 -> 1645 ps over 63 codes
    assert largest_step(table(1320.0)) == pytest.approx(323 / 63, abs=1e-9)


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
