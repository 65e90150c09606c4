import os
from pathlib import Path

import pytest

from solidstrobe import spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CAL_SW = ROOT / "spice" / "rx" / "rx_cal_sw.sp"
SLICER_FIGURES = ["offset_untrimmed_mv", "offset_trimmed_mv", "trip_untrimmed_mv", "trip_trimmed_mv", "trim_code"]


def header(folder):
    """The .lib lines signoff writes at tt, with 27 C and 1.2 V."""
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    models = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    assert (models / "cornerMOSlv.lib").is_file(), f"no kit models under {models}"
    lines = [
        "* tt",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerMOShv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_tt",
        f".include {models}/sg13g2_bondpad.lib",
        ".temp 27",
        ".param vdd=1.2",
        f'.include "{models}/sg13g2_esd.lib"',
    ]
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def bench(name, cell, folder, extra=()):
    """One bench deck around one cell file, composed as the runner does."""
    deck = (ROOT / "benches" / f"{name}.sp").read_text()
    return spice.run(spice.compose(deck, header(folder), cell, extra), folder, name)


# SLICER
# stand-ins: trip = offset + (code - 32) * step; bisection steps 0.39 mV untrimmed,
# 0.31 mV trimmed, so each trip point is read within 0.2 mV

@pytest.mark.parametrize("case, offset, step, code", [
    ("slicer_standin_p23.sp", 23.0, 2.5, 22),
    ("slicer_standin_m37.sp", -37.0, 2.2, 48),
])
def test_slicer_known_offset(tmp_path, case, offset, step, code):
    found, _ = bench("slicer", CASES / case, tmp_path, [CAL_SW])
    untrimmed, trimmed, trip0, trip1, trim = spice.need(found, SLICER_FIGURES, case)
    # last code whose trip point is below zero
    residual = offset + (code - 32) * step
    assert -step < residual < 0 < residual + step
    assert trip0 == pytest.approx(offset, abs=0.3)
    assert untrimmed == pytest.approx(abs(offset), abs=0.3)
    assert trim == code
    assert trip1 == pytest.approx(residual, abs=0.2)
    assert trimmed == pytest.approx(abs(residual), abs=0.2)
    assert trimmed < step


@pytest.mark.parametrize("case", ["slicer_standin_stuck.sp", "slicer_standin_trim_reversed.sp"])
def test_slicer_garbled_cell_prints_no_figure(tmp_path, case):
    found, log = bench("slicer", CASES / case, tmp_path, [CAL_SW])
    assert "search failed: no figure" in log
    assert not set(SLICER_FIGURES) & set(found)


def test_slicer_missing_cell_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        bench("slicer", tmp_path / "absent.sp", tmp_path, [CAL_SW])


# CHARGE PUMP
# stand-ins are ideal B sources, so the figure is exact to print precision

@pytest.mark.parametrize("case, mismatch", [
    ("cp_standin_up20_dn20p4.sp", 2.0),
    ("cp_standin_up20p4_dn20.sp", 2.0),
    ("cp_standin_up30_dn30p6.sp", 3.0),
    ("cp_standin_ramp_high.sp", 3.0),
    ("cp_standin_ramp_low.sp", 4.0),
    ("cp_standin_outside.sp", 1.0),
])
def test_cp_known_mismatch(tmp_path, case, mismatch):
    found, _ = bench("cp", CASES / case, tmp_path)
    assert spice.need(found, ["mismatch_pct"], case)[0] == pytest.approx(mismatch, abs=0.01)


@pytest.mark.parametrize("case", [
    "cp_standin_up5.sp",
    "cp_standin_dn45.sp",
    "cp_standin_up_reversed.sp",
    "cp_standin_dead.sp",
])
def test_cp_current_out_of_window_prints_no_figure(tmp_path, case):
    found, log = bench("cp", CASES / case, tmp_path)
    assert "no figure" in log
    assert "mismatch_pct" not in found


def test_cp_missing_cell_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        bench("cp", tmp_path / "absent.sp", tmp_path)


# BYTE LOADS
# the eight other deskews in deskew_loads.sp against the deskew itself

def starving_count(lines, cells):
    """Starving devices a side: PMOS gated by vbp, each m counted, plus one for each starved cell."""
    count = 0
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and "sg13_lv_pmos" in fields and fields[2] == "vbp":
            multiple = [field for field in fields if field.startswith("m=")]
            count += int(multiple[0][2:]) if multiple else 1
    return count + cells


def test_byte_loads_copy_eight_deskew_inputs_and_their_starving_gates():
    deskew = [line.split("$")[0] for line in (ROOT / "spice" / "rx" / "deskew.sp").read_text().splitlines()]
    loads = [line.split("$")[0] for line in (ROOT / "spice" / "rx" / "deskew_loads.sp").read_text().splitlines()]
    inverter = {line.split()[0][:3]: line.split()[-2:] for line in deskew if line.split()[:1] in (["Xpr0"], ["Xnr0"])}
    assert inverter == {"Xpr": ["w=2u", "l=0.13u"], "Xnr": ["w=1.4u", "l=0.13u"]}
    inputs = [line.split() for line in loads if line.split()[:1] and line.split()[0][:3] in ("Xpi", "Xni")]
    assert len(inputs) == 16
    assert all(fields[2] == "in" and fields[-2:] == inverter["Xpr" if fields[0].startswith("Xpi") else "Xnr"]
               for fields in inputs)
    # the deskew's coarse segment is a dll_slave_line of two cells; each load input drives two cells
    one = starving_count(deskew, 2 * sum(" dll_slave_line" in line for line in deskew))
    assert one == 66
    assert starving_count(loads, sum(line.rstrip().endswith(" dll_cell") for line in loads)) == 8 * one


def test_benches_and_lane_share_the_byte_loads():
    for name in ("strobe_path_tb", "dll_master_tb"):
        text = (ROOT / "benches" / "blocks" / f"{name}.sp").read_text()
        assert ".include spice/rx/deskew_loads.sp" in text.splitlines()
        assert sum(line.split()[-1:] == ["deskew_loads"] for line in text.splitlines()) == 1
