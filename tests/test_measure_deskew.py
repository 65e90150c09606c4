import pytest

from solidstrobe import spice
from test_bench_decks import CASES, ROOT

DECK = ROOT / "benches" / "blocks" / "deskew_tb.sp"
CELLS = [CASES / "deskew_standin_core.sp", CASES / "deskew_standin_pulse.sp", CASES / "deskew_standin_slave.sp",
         CASES / "deskew_standin_bias.sp"]
SKEW = ["deskew_split_skew_ps", "deskew_split_skew_signed_ps", "deskew_split_skew_code"]
DUTY = ["deskew_duty_error_ps", "deskew_duty_error_signed_ps", "deskew_duty_error_code"]
COARSE = ["deskew_coarse_step_min_ps", "deskew_coarse_step_max_ps"]


def deskew_bench(folder, deskew):
    """deskew_tb around stand-in cells, which need no kit models, at 1.2 V."""
    header = folder / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    return spice.run(spice.compose(DECK.read_text(), header, deskew, CELLS), folder, "deskew_tb")


# KNOWN SKEWS
# Each case has a larger skew and duty error in size against a smaller one of the other sign, first or
# last in the code sweep and on either edge. Where the larger is negative, a pick of the largest signed
# value reads the wrong code.

@pytest.mark.parametrize("case, skew, skew_code, duty, duty_code", [
    ("deskew_standin_skew_neg_first.sp", -7.0, 16, -3.0, 64),
    ("deskew_standin_skew_neg_last.sp", -7.0, 96, -6.0, 112),
    ("deskew_standin_skew_pos_first.sp", 6.0, 8, 5.0, 4),
    ("deskew_standin_skew_pos_last.sp", 6.0, 80, 5.0, 111),
])
def test_deskew_known_skew(tmp_path, case, skew, skew_code, duty, duty_code):
    found, _ = deskew_bench(tmp_path, CASES / case)
    size, signed, code = spice.need(found, SKEW, case)
    assert signed == pytest.approx(skew, abs=0.5)
    assert size == pytest.approx(abs(skew), abs=0.5)
    assert code == skew_code
    size, signed, code = spice.need(found, DUTY, case)
    assert signed == pytest.approx(duty, abs=0.5)
    assert size == pytest.approx(abs(duty), abs=0.5)
    assert code == duty_code
    low, high = spice.need(found, COARSE, case)
    assert low == pytest.approx(312.5, abs=0.5)
    assert high == pytest.approx(312.5, abs=0.5)


# STUCK AND MISSING CELLS

def test_deskew_that_never_switches_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        deskew_bench(tmp_path, CASES / "deskew_standin_clkb_stuck.sp")
    log = (tmp_path / "deskew_tb.log").read_text()
    assert "an edge was not found" in log
    assert "deskew_split_skew_ps" not in log


def test_deskew_missing_cell_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        deskew_bench(tmp_path, tmp_path / "absent.sp")


# CARRIES OF DESKEW_STEP_TB
# Each code's run replays ideal edges at the delays that code is given, so the figures are exact to
# print precision

CARRY_CODES = [15, 16, 31, 32, 47, 48, 63, 64, 79, 80, 95, 96, 111, 112]


def carry_standin(folder, rise, fall, fine, reference, stuck=None):
    """in falls at 535 ps + n T and rises 625 ps later. c0, rq2, f0 and lf follow each edge of in after
    20 ps, the reference delay, 50 ps and the fine delay, and clk (on in rising) and clkb (on in falling)
    rise after the rise and fall delays, all at the code that the bench's code sources hold. Delays in ps
    by code; stuck holds one node at 0 V."""
    def pwl(edges):
        edges = sorted(edges)
        points = [f"0 {1.2 * (1 - edges[0][1])}"]
        points += [f"{at - 10e-12:.6e} {1.2 * (1 - level)} {at + 10e-12:.6e} {1.2 * level}" for at, level in edges]
        return f"pwl({' '.join(points)})"

    lines = ["* KNOWN ANSWER", "* deskew_step_tb's carry runs replayed at known delays",
             "Bcode code 0 V = (64*v(c6) + 32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / 1.2"]
    lines += [f"Vc{bit} c{bit} 0 pwl(0 0 1n 0)" for bit in range(7)]
    falls = [0.535e-9 + cycle * 1.25e-9 for cycle in range(8)]
    rises = [at + 0.625e-9 for at in falls]
    lines.append(f"Vin in_s 0 {pwl([(at, 0) for at in falls] + [(at, 1) for at in rises])}")
    inner, outer = {name: [] for name in ("c0", "rq2", "f0", "lf")}, {"clk": [], "clkb": []}
    for code in CARRY_CODES:
        lines.append(f"Bat{code} at{code} 0 V = 0.5 * (tanh((v(code) - {code - 0.5})/0.05) - "
                     f"tanh((v(code) - {code + 0.5})/0.05))")
        nodes = {name: [] for name in ("c0", "rq2", "f0", "lf", "clk", "clkb")}
        for at, sense in [(at, 0) for at in falls] + [(at, 1) for at in rises]:
            c0 = at + 20e-12
            rq2 = c0 + 1e-12 * reference
            f0 = rq2 + 50e-12
            for name, time in (("c0", c0), ("rq2", rq2), ("f0", f0), ("lf", f0 + 1e-12 * fine[code])):
                nodes[name].append((time, 1 - sense))
            delay = 1e-12 * (rise[code] if sense else fall[code])
            nodes["clk"].append((at + delay, sense))
            nodes["clkb"].append((at + delay, 1 - sense))
        for name, edges in nodes.items():
            lines.append(f"V{name}_{code} {name}_{code} 0 {pwl(edges)}")
            (inner if name in inner else outer)[name].append(f"v(at{code})*v({name}_{code})")
    for name, parts in outer.items():
        swing = 0 if name == stuck else 1
        lines.append(f"B{name} {name} 0 V = {swing}*({' + '.join(parts)})")
    lines.append(f"Bin in 0 V = {0 if stuck == 'in' else 1}*v(in_s)")
    lines += [".subckt carry_standin " + " ".join(f"{name}_{code}" for name in inner for code in CARRY_CODES)
              + " " + " ".join(f"at{code}" for code in CARRY_CODES)]
    for name, parts in inner.items():
        swing = 0 if name == stuck else 1
        lines.append(f"B{name} {name} 0 V = {swing}*({' + '.join(parts)})")
    lines += [".ends", "Xdut " + " ".join(f"{name}_{code}" for name in inner for code in CARRY_CODES) + " "
              + " ".join(f"at{code}" for code in CARRY_CODES) + " carry_standin"]
    path = folder / "carry_standin.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def carry_bench(folder, **delays):
    from test_block_measures import run

    return run("deskew_step_tb", carry_standin(folder, **delays), folder, params={"carries": 1})


def carry_delays(top):
    """Rise from 1000 ps at code 0 to top ps more at code 112 plus 3 ps from the 63 to 64 carry on, fall
    6.5 ps a code from 1010 ps, fine cells from 250 ps to top ps more. With top 1000 ps the fine cells
    take a whole period at code 112, so lf's edge from the cycle before falls together with f0's."""
    rise = {code: 1000.0 + top / 112 * code + (3.0 if code >= 64 else 0.0) for code in CARRY_CODES}
    fall = {code: 1010.0 + 6.5 * code for code in CARRY_CODES}
    fine = {code: 250.0 + top / 112 * code for code in CARRY_CODES}
    return rise, fall, fine


@pytest.mark.parametrize("top", [672.0, 1000.0])
def test_carries_known_delays(tmp_path, top):
    rise, fall, fine = carry_delays(top)
    found, _ = carry_bench(tmp_path, rise=rise, fall=fall, fine=fine, reference=330.0)
    for code in CARRY_CODES:
        assert found[f"deskew_carry_rise_ps_c{code}"] == pytest.approx(rise[code], abs=0.05)
        assert found[f"deskew_carry_fall_ps_c{code}"] == pytest.approx(fall[code], abs=0.05)
        assert found[f"deskew_carry_fine_ps_c{code}"] == pytest.approx(fine[code], abs=0.05)
    assert found["deskew_carry_reference_ps"] == pytest.approx(330.0, abs=0.05)


@pytest.mark.parametrize("stuck", ["clkb", "lf"])
def test_carries_with_a_stuck_node_fail(tmp_path, stuck):
    rise, fall, fine = carry_delays(672.0)
    with pytest.raises(spice.SimulationError):
        carry_bench(tmp_path, rise=rise, fall=fall, fine=fine, reference=330.0, stuck=stuck)
    log = (tmp_path / "deskew_step_tb.log").read_text()
    assert "no figure" in log and "deskew_carry_rise_ps_c112" not in log
