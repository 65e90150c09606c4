import re

import numpy as np
import pytest

from solidstrobe import logic, logic_tables


def test_train_returns_codes_inside_the_passing_region(tmp_path):
    eye = logic_tables.CASES["nominal"]
    logic_tables.write(eye, tmp_path / "tables")
    codes = logic.train(tmp_path / "tables", tmp_path / "out")

    assert codes["status"] == 1
    assert 0 < codes["cycles"] < 8000
    table = logic_tables.decide(eye).reshape(9, 2, 2, 128, 128)
    vref = codes["vref"]
    for line in range(9):
        coarse, fine = codes[f"coarse_{line}"], codes[f"fine_{line}"]
        for edge in range(2):
            assert table[line, edge, coarse, fine - 3:fine + 4, vref].all(), line
            assert table[line, edge, coarse, fine, vref - 3:vref + 4].all(), line
    for slicer, flip in enumerate(eye.flips):
        assert abs(codes[f"trim_{slicer}"] - flip) <= 1


def test_train_refuses_a_missing_tables_folder(tmp_path):
    with pytest.raises(logic.LogicError, match="lacks decide.hex"):
        logic.train(tmp_path / "absent", tmp_path / "out")


def test_train_refuses_a_failed_bring_up(tmp_path):
    logic_tables.write(logic_tables.CASES["stuck_slicer"], tmp_path / "tables")
    with pytest.raises(logic.LogicError, match="status 3"):
        logic.train(tmp_path / "tables", tmp_path / "out")


# TABLES
def test_band_sits_where_the_crossing_puts_it():
    # 150 ps crossing, 120 ps band, 4.5 ps a code: 90 to 210 ps, codes 20 to 46, fail at the VREF centre.
    eye = logic_tables.Eye(crossings_ps=(150.0,) * 9, duty_ps=(0.0, 0.0))
    row = logic_tables.decide(eye).reshape(9, 2, 2, 128, 128)[0, 0, 0, :, 64]
    failing = np.flatnonzero(~row[:64])
    assert failing[0] == 20 and failing[-1] == 46
    assert row[19] and row[47]


def test_floor_and_voltage_edges():
    # Fine code 100 is 12.5 ps from the bit centre, so VREF may stray 50 * (1 - 12.5 / 252.5) codes from 64.
    eye = logic_tables.Eye(crossings_ps=(150.0,) * 9, vref_half=50.0, floor=40)
    column = logic_tables.decide(eye).reshape(9, 2, 2, 128, 128)[0, 0, 0, 100]
    passing = np.flatnonzero(column)
    assert passing[0] == 40 and passing[-1] == 111


def test_hex_rows_put_bit_zero_last():
    assert logic_tables.hex_rows(logic_tables.trim_rows(logic_tables.CASES["nominal"]))[0] == "000000007fffffff"
    bits = np.zeros((1, 8), dtype=bool)
    bits[0, 0] = True
    assert logic_tables.hex_rows(bits) == ["01"]


def test_tables_refuse_a_wrong_line_count():
    with pytest.raises(ValueError, match="9 crossings"):
        logic_tables.decide(logic_tables.Eye(crossings_ps=(150.0, 200.0)))


# READING THE BENCH
def test_codes_file_with_a_garbled_line_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("vref = 64\nfine_0 = forty\n")
    with pytest.raises(logic.LogicError, match="unreadable"):
        logic.read_codes(path)


def test_missing_figure_line_fails():
    with pytest.raises(logic.LogicError, match="reset_x_outputs"):
        logic.figures_of("failures = 0\ncases = 1\n", "case bringup")
    assert logic.figures_of("failures = 2\ncases = 1\nreset_x_outputs = 3\n", "x") == {
        "failures": 2, "cases": 1, "reset_x_outputs": 3}


# CASE LIST AND LISTED MISSES
def test_case_list_names_known_tables():
    for name, tables in logic.CASES.items():
        assert tables == "model" or tables in logic_tables.CASES, name
    assert set(logic.MISSES) <= set(logic.CASES)


def test_listed_miss_is_printed_and_not_counted():
    found = {"failures": 2, "cases": 1, "reset_x_outputs": 0}
    counted, line = logic.judge("skip_x", found, "case skip_x: fail (2 of 9 checks failed)", {"skip_x": "the reason"})
    assert counted == 0
    assert line == "case skip_x: listed miss, not counted: fail (2 of 9 checks failed); the reason"


def test_listed_miss_that_passes_counts_as_a_failure():
    found = {"failures": 0, "cases": 1, "reset_x_outputs": 0}
    counted, line = logic.judge("skip_x", found, "case skip_x: pass (0 of 9 checks failed)", {"skip_x": "reason"})
    assert counted == 1
    assert "take it off the list" in line


def test_unlisted_case_counts_its_own_failures():
    for failures in (3, 0):
        found = {"failures": failures, "cases": 1, "reset_x_outputs": 0}
        counted, line = logic.judge("bringup", found, "case bringup: verdict", {"skip_x": "reason"})
        assert counted == failures
        assert line == "case bringup: verdict"


def test_bench_refuses_a_miss_that_names_no_case(monkeypatch, tmp_path):
    monkeypatch.setitem(logic.MISSES, "no_such_case", "reason")
    with pytest.raises(logic.LogicError, match="no_such_case"):
        logic.bench(tmp_path)


def test_every_bench_case_is_run():
    source = (logic.ROOT / "tb" / "logic_tb.sv").read_text()
    named = set(re.findall(r'case_name == "(\w+)"', source))
    assert named - {"lane"} == set(logic.CASES)
