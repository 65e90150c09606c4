import dataclasses
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from budget_tables import (BudgetError, budget_table, collect, difference_pct, energy_pj, figures,  # noqa: E402
                           half_spacing_error, largest_code_differences, main, model_figures, over_limit, read_table,
                           smaller_side, trimmed_residual)


# ARITHMETIC

def test_difference_is_relative_to_the_transistor_figure():
    assert difference_pct(266.2, 234.9) == pytest.approx(13.325, abs=1e-3)
    assert difference_pct(234.9, 266.2) == pytest.approx(-11.758, abs=1e-3)


def test_difference_of_a_factor_of_two():
    assert difference_pct(200.0, 100.0) == pytest.approx(100.0)
    assert difference_pct(50.0, 100.0) == pytest.approx(-50.0)


def test_difference_keeps_the_sign_against_a_negative_reference():
    assert difference_pct(-90.0, -100.0) == pytest.approx(10.0)
    assert difference_pct(-110.0, -100.0) == pytest.approx(-10.0)


def test_difference_against_zero():
    assert difference_pct(0.0, 0.0) == 0.0
    assert over_limit(difference_pct(1.0, 0.0))


def test_flag_is_strictly_over_ten_percent():
    assert not over_limit(10.0)
    assert over_limit(10.01)
    assert over_limit(-10.01)
    assert not over_limit(-9.99)


def test_smaller_side_in_both_orders():
    assert smaller_side(319.3, 234.9) == 234.9
    assert smaller_side(234.9, 319.3) == 234.9


def test_half_spacing_error_is_half_and_unsigned():
    assert half_spacing_error(2199.0, 2204.6) == pytest.approx(2.8)
    assert half_spacing_error(2204.6, 2199.0) == pytest.approx(2.8)


def test_trim_above_zero_raises_the_trip_point():
    # a slicer tripping 5 mV low needs codes above 32
    assert trimmed_residual(-5.0, 34, 2.16) == pytest.approx(0.68)
    assert trimmed_residual(5.0, 30, 2.16) == pytest.approx(0.68)
    assert trimmed_residual(-0.195, 32, 2.16) == pytest.approx(0.195)


def test_energy_of_a_supply_share():
    # 100 pC from 1.2 V, one eighth, over 100 bits
    assert energy_pj(-1e-10, 1.2, 1 / 8, 100) == pytest.approx(0.15)
    with pytest.raises(BudgetError):
        energy_pj(1e-10, 1.2, 1.0, 100)
    with pytest.raises(BudgetError):
        energy_pj(-1e-10, 1.2, 1.0, 0)


def test_code_differences_largest_first_in_both_orders():
    model = {"fine_4": 116, "fine_8": 66, "trim_2": 30}
    logic = {"fine_4": 66, "fine_8": 67, "trim_2": 30}
    assert largest_code_differences(model, logic, ["fine_8", "fine_4", "trim_2"])[0] == ("fine_4", 116, 66)
    assert largest_code_differences(model, logic, ["fine_4", "fine_8", "trim_2"])[0] == ("fine_4", 116, 66)
    assert len(largest_code_differences(model, logic, list(model))) == 2


# INPUT FILES

def test_missing_file_fails(tmp_path):
    with pytest.raises(BudgetError, match="no such file"):
        figures(tmp_path / "command.log")


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("corner tt\nread_errors = 0\ninfo_read_eye_height_mv = 1.1.88\n")
    with pytest.raises(BudgetError, match="info_read_eye_height_mv is not a number"):
        figures(log)


def test_prose_in_a_codes_file_fails(tmp_path):
    codes = tmp_path / "codes.txt"
    codes.write_text("vref = 72\nfine_0: 60\n")
    with pytest.raises(BudgetError, match="unreadable line"):
        figures(codes, numbers_only=True)


def test_main_fails_on_a_missing_run(tmp_path, capsys):
    assert main(["--root", str(tmp_path), "--out", str(tmp_path / "out.md"), "--corners", "tt"]) == 1
    assert "no such file" in capsys.readouterr().err
    assert not (tmp_path / "out.md").exists()


# A RUN FOLDER OF ITS OWN

LANE_LOG = """corner tt, vdd 1.2 V
lane codes, trained by the logic on the model: deskew 60, coarse 0, trim 32, vref 72; strobe path 2199.0 ps rise, \
2204.6 ps fall; start vctrl 0.5055 V
info_read_margin_r_before_ps = 319.3
info_read_margin_r_after_ps = 234.9
info_read_margin_f_before_ps = 322.2
info_read_margin_f_after_ps = 233.4
info_read_eye_height_mv = 1188
info_read_eye_width_ui = 0.8906
info_strobe_path_lane_offset_ps = 42.39
info_model_eye_height_mv = 1199
info_model_eye_width_ui = 0.8897
info_model_margin_r_ps = 266.2
info_model_margin_f_ps = 268.8
info_master_phase_error_ps = 2.42
write_eye_height_mv = 1199
write_eye_width_ui = 0.9688
energy_pj_per_bit = 2.644
info_read_energy_pj_per_bit = 1.038
info_write_energy_pj_per_bit = 1.606
"""


def codes_text():
    names = ["vref = 72"] + [f"coarse_{n} = 0" for n in range(9)] + [f"fine_{n} = 60" for n in range(9)]
    return "\n".join(names + [f"trim_{n} = 32" for n in range(18)]) + "\n"


def make_run(root, lane_log=LANE_LOG):
    lane = root / "build/lane_tt/spec/lane/tt"
    blocks = root / "build/blocks_tt/spec/blocks/tt"
    files = {
        lane / "command.log": lane_log,
        blocks / "command.log": "timing_margin_ui = 0.3545\nvoltage_margin_mv = 323\n",
        lane / "tables/tables.txt": "# model tables, corner tt\n" + codes_text(),
        lane / "logic/codes.txt": codes_text(),
        lane / "trip/trip.log": "trip_untrimmed_mv = -0.195312\n",
        lane / "dll_master_tb/dll_master_tb.log": "dll_static_phase_error_ps = 15.35\n",
        lane / "read_0/read_0.log": "".join(f"read_charge_{name} = {q}\n" for name, q in
                                            (("rx", -9.879e-11), ("vref", -8.66695e-12), ("dll", -1.32783e-10),
                                             ("strx", -4.37408e-11), ("io", -1.02766e-11))),
        lane / "read_0/read_0.sp": "meas tran q_rx integ i(vrx) from=2.0000e-08 to=1.2100e-07\n",
        lane / "write/write.log": "write_charge_tx = -1.4234E-10\nwrite_charge_stx = -4.88302E-10\n",
        lane / "write/write.sp": "meas tran q_tx integ i(vtx) from=8.8000e-09 to=1.0380e-07\n",
    }
    for path, text in files.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    shutil.copy(ROOT / "tests/cases/model_params_tt.json", lane / "model_params.json")


def rows_of(run):
    return {item: text for text, _, item in read_table(run, {"sides_ps": [(266.2, 275.6), (273.0, 268.8)]})}


def test_read_rows_of_a_run(tmp_path):
    make_run(tmp_path)
    run = collect("tt", tmp_path)
    rows = rows_of(run)
    assert "| +13.3 % | **yes** |" in rows["sampling margin, slicer R, smaller side (ps)"]
    assert "| +0.9 % | no |" in rows["eye height at the slicer input, compared bits (mV)"]
    assert "| 2.8 (rise" in rows["duty error, half the clocks' spacing error (ps)"]
    assert run["read_bits"] == pytest.approx(161.6)
    assert run["write_bits"] == pytest.approx(152.0)


def test_a_run_without_a_figure_fails(tmp_path):
    make_run(tmp_path, LANE_LOG.replace("info_model_margin_f_ps = 268.8\n", ""))
    run = collect("tt", tmp_path)
    with pytest.raises(BudgetError, match="info_model_margin_f_ps"):
        rows_of(run)


def test_a_run_without_the_codes_line_fails(tmp_path):
    make_run(tmp_path, "\n".join(line for line in LANE_LOG.splitlines() if "strobe path" not in line))
    with pytest.raises(BudgetError, match="strobe path"):
        collect("tt", tmp_path)


def test_a_codes_file_without_a_code_fails(tmp_path):
    make_run(tmp_path)
    codes = tmp_path / "build/lane_tt/spec/lane/tt/logic/codes.txt"
    codes.write_text(codes.read_text().replace("fine_3 = 60\n", ""))
    with pytest.raises(BudgetError, match="fine_3"):
        collect("tt", tmp_path)


def test_budget_table_carries_the_dll_term(tmp_path):
    # +12.5 ps of a 1250 ps period is 1 % of the tracked delay: 400 ps of slave and reference segments, 300 ps
    # of fine cells and the coarse segment at coarse 1, fine 54, 310.3 ps on the rise and 315.8 ps on the fall
    # (10.103 and 10.158 ps, printed to three digits)
    make_run(tmp_path)
    run = collect("tt", tmp_path)
    run["logic_codes"] |= {"coarse_0": 1, "fine_0": 54}
    assert not any("DLL term" in line for line in budget_table(run, model_figures(run)))
    run["params"] = dataclasses.replace(run["params"], dll_phase_error_s=12.5e-12, dll_tracked_s=400e-12,
                                        dll_fine_codes=[0, 127], dll_fine_cells_s=[300e-12, 300e-12])
    rows = [line for line in budget_table(run, model_figures(run)) if "DLL term" in line]
    assert len(rows) == 1
    rise, fall = (float(cell) for cell in rows[0].split("|")[2:4])
    assert rise == 10.1 and fall == 10.2
    # the lane run's dll_master_tb gave +15.35 ps: 12.5 ps is 18.6 % below it
    assert "| 12.5 | 15.3 | -18.6 % | **yes** |" in rows_of(run)["DLL static phase error at lock (ps)"]
