import numpy as np
import pytest

from solidstrobe.measure import (MeasureError, align_and_count, charge_energy, edge_phase, energy_per_bit, eye,
                                 height_at_instants, read_wrdata, sampling_margin, supply_energy, threshold_crossings,
                                 to_bits)
from solidstrobe.prbs import prbs7

UI = 625e-12


def nrz(bits, rise, amplitude=1.2, late=None, step=5e-12, droop=0.0):
    """Trapezoid NRZ; late maps bit index to an edge shift; droop lowers a one that follows a zero."""
    late = late or {}
    time = np.arange(-UI, (len(bits) + 1) * UI, step)
    volts = np.zeros_like(time)
    level = 0.0
    for k, bit in enumerate(bits):
        target = amplitude * bit
        if bit == 1 and k > 0 and bits[k - 1] == 0:
            target -= droop
        edge = k * UI + late.get(k, 0.0)
        ramp = np.clip((time - edge) / rise, 0, 1)
        volts = np.where(time >= edge, level + (target - level) * ramp, volts)
        level = target
    return time, volts


# PRBS

def test_prbs7_period_and_weight():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert not np.array_equal(prbs7(20, seed=0x7F), prbs7(20, seed=0x35))


def test_prbs7_bad_seed():
    with pytest.raises(ValueError):
        prbs7(10, seed=0)


# BITS

def test_align_finds_shift_and_errors():
    sent = prbs7(200)
    received = sent[5:165].copy()
    received[[10, 40, 90]] ^= 1
    assert align_and_count(sent, received, 20) == (5, 3, 160)


def test_align_picks_fewer_errors_in_both_orders():
    sent = np.array([0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0, 1, 1] * 4)
    received = sent[3:40].copy()
    assert align_and_count(sent, received, 10)[0] == 3
    assert align_and_count(sent[::-1], received[::-1], 30)[1] < len(received) // 4


def test_align_rejects_garbled():
    with pytest.raises(MeasureError):
        align_and_count(prbs7(50), np.array([]), 4)
    with pytest.raises(MeasureError):
        align_and_count(prbs7(50), np.array([0, 1, 2]), 4)


def test_to_bits_threshold_and_nan():
    assert list(to_bits([0.1, 0.9, 0.59, 0.61], 0.6)) == [0, 1, 0, 1]
    with pytest.raises(MeasureError):
        to_bits([0.1, np.nan], 0.6)


# EYE

def test_eye_clean_trapezoid():
    bits = prbs7(64)
    time, volts = nrz(bits, rise=100e-12)
    height, width, _ = eye(time, volts, bits, 0.0, UI, 0.6)
    assert height == pytest.approx(1.2, rel=0.02)
    assert width > 0.95


def test_eye_width_from_jitter_both_signs():
    bits = prbs7(64)
    edges = [k for k in range(1, 64) if bits[k] != bits[k - 1]]
    late = {edges[3]: 0.1 * UI, edges[7]: -0.1 * UI}
    time, volts = nrz(bits, rise=20e-12, late=late)
    _, width, _ = eye(time, volts, bits, 0.0, UI, 0.6, steps=200)
    assert width == pytest.approx(0.8, abs=0.02)
    time, volts = nrz(bits, rise=20e-12, late={edges[3]: -0.1 * UI, edges[7]: 0.1 * UI})
    assert eye(time, volts, bits, 0.0, UI, 0.6, steps=200)[1] == pytest.approx(0.8, abs=0.02)


def test_eye_height_droop():
    bits = prbs7(64)
    time, volts = nrz(bits, rise=20e-12, droop=0.3)
    height, _, _ = eye(time, volts, bits, 0.0, UI, 0.6)
    assert height == pytest.approx(0.9, rel=0.02)


def test_eye_swapped_bits_closed():
    bits = prbs7(64)
    time, volts = nrz(bits, rise=20e-12)
    height, width, _ = eye(time, volts, 1 - bits, 0.0, UI, 0.6)
    assert height == 0.0 and width == 0.0


def test_eye_short_waveform_fails():
    bits = prbs7(64)
    time, volts = nrz(bits[:32], rise=20e-12)
    with pytest.raises(MeasureError):
        eye(time, volts, bits, 0.0, UI, 0.6)


def test_edge_phase():
    bits = prbs7(64)
    time, volts = nrz(bits, rise=20e-12)
    assert edge_phase(time + 100e-12, volts, 0.6, UI) == pytest.approx(110e-12, abs=2e-12)
    with pytest.raises(MeasureError):
        edge_phase(time, np.zeros_like(time), 0.6, UI)


# ENERGY

def test_supply_energy_known_answer_and_sign():
    time = np.linspace(0, 100e-9, 1001)
    current = np.full_like(time, -1e-3)
    assert supply_energy(time, current, 1.2, 10e-9, 90e-9) == pytest.approx(96e-12, rel=1e-6)
    with pytest.raises(MeasureError):
        supply_energy(time, -current, 1.2, 10e-9, 90e-9)
    with pytest.raises(MeasureError):
        supply_energy(time, current, 1.2, 10e-9, 200e-9)


def test_charge_energy_sign():
    assert charge_energy(-2e-12, 1.2) == pytest.approx(2.4e-12)
    with pytest.raises(MeasureError):
        charge_energy(2e-12, 1.2)
    with pytest.raises(MeasureError):
        charge_energy(float("nan"), 1.2)


def test_energy_per_bit_shares():
    assert energy_per_bit([(80e-12, 1.0), (80e-12, 0.125)], 10) == pytest.approx(9e-12)
    assert energy_per_bit([(80e-12, 0.125), (80e-12, 1.0)], 10) == pytest.approx(9e-12)
    with pytest.raises(MeasureError):
        energy_per_bit([(1e-12, 1.0)], 0)


# FILES

def test_read_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(a) v(b)\n 0 0.1 0.2\n 1e-12 0.3 0.4\n 2e-12 0.5 0.6\n")
    data = read_wrdata(path, ["v(b)"])
    assert list(data["v(b)"]) == [0.2, 0.4, 0.6]


def test_read_wrdata_garbled_and_missing(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.txt", ["v(a)"])
    with pytest.raises(MeasureError):
        read_wrdata("tests/cases/garbled_wrdata.txt", ["v(a)"])
    good = tmp_path / "g.txt"
    good.write_text(" time v(a)\n 0 0.1\n 1e-12 0.3\n")
    with pytest.raises(MeasureError):
        read_wrdata(good, ["v(zz)"])


# SAMPLING MARGIN

def test_threshold_crossings_against_waveform_reference():
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1])
    time, volts = nrz(bits, rise=20e-12)
    found = threshold_crossings(time, volts, np.full_like(time, 0.6))
    assert np.allclose(found, np.array([1, 3, 4, 5, 7]) * UI + 10e-12, atol=1e-12)
    assert np.allclose(threshold_crossings(time, volts, 0.6), found)
    with pytest.raises(MeasureError):
        threshold_crossings(time, volts[:-5], 0.6)


def test_sampling_margin_known_answer_both_orders():
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1, 0, 1])
    time, volts = nrz(bits, rise=20e-12)
    # DQ crosses at 1, 3, 4, 5, 7, 8 and 9 UI, 10 ps into the ramp
    early = 1 * UI + 10e-12 + 200e-12
    late = 4 * UI + 10e-12 + 450e-12
    for edges in ([early, late], [late, early]):
        before, after = sampling_margin(time, volts, 0.6, edges)
        assert before == pytest.approx(200e-12, abs=1e-12)
        assert after == pytest.approx(175e-12, abs=1e-12)
    before, after = sampling_margin(time, volts, 0.6, [early])
    assert (before, after) == (pytest.approx(200e-12, abs=1e-12), pytest.approx(1050e-12, abs=1e-12))


def test_sampling_margin_missing_and_garbled():
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1])
    time, volts = nrz(bits, rise=20e-12)
    with pytest.raises(MeasureError):
        sampling_margin(time, volts, 0.6, [])
    with pytest.raises(MeasureError):
        sampling_margin(time, volts, 0.6, [0.5 * UI])
    with pytest.raises(MeasureError):
        sampling_margin(time, volts, 0.6, [7.5 * UI])
    with pytest.raises(MeasureError):
        sampling_margin(time, np.where(time > 3e-9, np.nan, volts), 0.6, [2 * UI])


def test_height_at_instants():
    bits = prbs7(64)
    time, volts = nrz(bits, rise=20e-12, droop=0.3)
    centres = (np.arange(64) + 0.5) * UI
    assert height_at_instants(time, volts, bits, centres) == pytest.approx(0.9, abs=1e-6)
    assert height_at_instants(time, volts, bits[::-1], centres[::-1]) == pytest.approx(0.9, abs=1e-6)
    assert height_at_instants(time, volts, 1 - bits, centres) == 0.0
    with pytest.raises(MeasureError):
        height_at_instants(time, volts, bits, centres[:-1])
    with pytest.raises(MeasureError):
        height_at_instants(time, volts, np.ones(64), centres)
    with pytest.raises(MeasureError):
        height_at_instants(time, volts, bits, centres + 10e-9)
