import pytest

from solidstrobe.measure import MeasureError
from solidstrobe.receiver import deadline_ps, floor_mv, parse_decisions, parse_transfer, transfer_figures


def table(rows, deadline="614.57"):
    lines = ["Circuit: slicer decision time against vref and overdrive",
             f"slicer_decision_deadline_ps = {deadline}",
             "slicer_decision vref_mv od_mv decision_ps"]
    lines += [f"slicer_decision {vref} {od} {result}" for vref, od, result in rows]
    return "\n".join(lines) + "\n"


# DEADLINE

def test_deadline_takes_the_later_setup_in_both_orders():
    found = {"deser8_setup_rise_ps": 10.4, "deser8_setup_fall_ps": -91.2}
    assert deadline_ps(found) == pytest.approx(614.6)
    swapped = {"deser8_setup_rise_ps": -91.2, "deser8_setup_fall_ps": 10.4}
    assert deadline_ps(swapped) == pytest.approx(614.6)
    assert deadline_ps({"deser8_setup_rise_ps": -13.2, "deser8_setup_fall_ps": -76.8}) == pytest.approx(638.2)


@pytest.mark.parametrize("found", [{"deser8_setup_rise_ps": 10.4},
                                   {"deser8_setup_rise_ps": 10.4, "deser8_setup_fall_ps": float("nan")},
                                   {"deser8_setup_rise_ps": 700.0, "deser8_setup_fall_ps": 0.0}])
def test_deadline_rejects_missing_or_impossible_setup(found):
    with pytest.raises(MeasureError):
        deadline_ps(found)


# DECISION ROWS

def test_rows_parse_to_times_misses_and_rails():
    text = table([(300, -300, "miss"), (300, 5, "miss"), (500, -5, "613.4"), (500, 5, "536.2"),
                  (1090, 300, "rail"), (487.5, -5, "miss")])
    decisions, rails = parse_decisions(text, 614.57)
    assert decisions == {(300.0, -300.0): None, (300.0, 5.0): None, (500.0, -5.0): 613.4, (500.0, 5.0): 536.2,
                         (487.5, -5.0): None}
    assert rails == [(1090.0, 300.0)]


@pytest.mark.parametrize("row", [(500, 5, "fast"), (500, 5, "620.0"), (500, 5, "-3.0"), (500, 0, "200"),
                                 (500, 5, "nan")])
def test_rows_reject_garbled_or_late_values(row):
    with pytest.raises(MeasureError):
        parse_decisions(table([(600, 5, "397.0"), row]), 614.57)


def test_rows_reject_short_line_repeat_header_and_deadline_mismatch():
    with pytest.raises(MeasureError):
        parse_decisions(table([(600, 5, "397.0")]) + "slicer_decision 600 5\n", 614.57)
    with pytest.raises(MeasureError):
        parse_decisions(table([(600, 5, "397.0"), (600, 5, "397.0")]), 614.57)
    with pytest.raises(MeasureError):
        parse_decisions(table([(600, 5, "397.0")]).replace("slicer_decision vref_mv od_mv decision_ps\n", ""),
                        614.57)
    with pytest.raises(MeasureError):
        parse_decisions(table([(600, 5, "397.0")], deadline="638.20"), 614.57)
    with pytest.raises(MeasureError):
        parse_decisions(table([]), 614.57)


# FLOOR

def ready_table(miss_at_400):
    rows = {(300.0, 5.0): None, (300.0, -5.0): 601.0, (450.0, 5.0): 445.0, (450.0, -5.0): 494.0,
            (500.0, 5.0): 339.0, (500.0, -5.0): 380.0, (600.0, 5.0): 242.0, (600.0, -5.0): 277.0}
    rows[(400.0, 5.0)], rows[(400.0, -5.0)] = (None, 531.0) if miss_at_400 > 0 else (531.0, None)
    return rows


def test_floor_known_answer_with_either_sign_missing():
    assert floor_mv(ready_table(+1)) == (450.0, False)
    assert floor_mv(ready_table(-1)) == (450.0, False)


def test_floor_stops_at_the_highest_miss():
    rows = ready_table(+1)
    rows[(500.0, -5.0)] = None
    assert floor_mv(rows) == (600.0, False)


def test_floor_ignores_other_overdrives_and_flags_the_table_end():
    rows = {(400.0, 5.0): 531.0, (400.0, -5.0): 560.0, (400.0, 20.0): None, (600.0, 5.0): 242.0,
            (600.0, -5.0): 277.0, (600.0, -300.0): None}
    assert floor_mv(rows) == (400.0, True)


def test_floor_none_when_the_top_misses():
    assert floor_mv({(600.0, 5.0): 242.0, (600.0, -5.0): None, (500.0, 5.0): 300.0, (500.0, -5.0): 320.0}) == \
        (None, False)


def test_floor_rejects_one_sided_or_empty_tables():
    with pytest.raises(MeasureError):
        floor_mv({(600.0, 5.0): 242.0, (500.0, 5.0): 300.0, (500.0, -5.0): 320.0})
    with pytest.raises(MeasureError):
        floor_mv({(600.0, 20.0): 200.0})


# VREF TRANSFER

def transfer_text(volts):
    return "\n".join(f"vref_dc {code} {value:.6f}" for code, value in enumerate(volts)) + "\nvref_code0_v = 0.35\n"


def test_transfer_known_answer():
    volts = [0.352 + 0.0062 * code for code in range(128)]
    volts[64:] = [value + 0.0015 for value in volts[64:]]
    figures = transfer_figures(parse_transfer(transfer_text(volts)))
    assert figures["code0_v"] == pytest.approx(0.352)
    assert figures["code127_v"] == pytest.approx(0.352 + 0.0062 * 127 + 0.0015)
    assert figures["lsb_mv"] == pytest.approx((0.0062 * 127 + 0.0015) / 127 * 1e3)
    assert figures["step_max_mv"] == pytest.approx(7.7, abs=0.002)
    assert figures["step_min_mv"] == pytest.approx(6.2, abs=0.002)


def test_transfer_rejects_a_falling_step():
    volts = [0.352 + 0.0062 * code for code in range(128)]
    volts[10], volts[11] = volts[11], volts[10]
    with pytest.raises(MeasureError):
        transfer_figures(parse_transfer(transfer_text(volts)))


@pytest.mark.parametrize("edit", ["drop", "repeat", "garble", "code"])
def test_transfer_rejects_missing_or_garbled_rows(edit):
    lines = transfer_text([0.35 + 0.0065 * code for code in range(128)]).splitlines()
    if edit == "drop":
        del lines[40]
    elif edit == "repeat":
        lines[41] = lines[40]
    elif edit == "garble":
        lines[40] = "vref_dc 40 0.61x"
    else:
        lines[40] = "vref_dc 128 0.61"
    with pytest.raises(MeasureError):
        parse_transfer("\n".join(lines))
