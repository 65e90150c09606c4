import numpy as np
import pytest

from solidstrobe.measure import (MeasureError, align_and_count, charge_energy, edge_phase, energy_per_bit, eye,
                                 read_wrdata, supply_energy, to_bits)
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


# READBACK

def deser_wave(bits, first="r", times=None):
    """Deserialiser outputs holding each 16-bit group of bits from t = k to k + 1 ns."""
    groups = len(bits) // 16
    time = np.arange(0, groups + 1, 0.01) * 1e-9
    wave = {"time": time}
    for side, offset in (("r", 0 if first == "r" else 1), ("f", 1 if first == "r" else 0)):
        for bit in range(8):
            levels = [bits[16 * g + 2 * bit + offset] for g in range(groups)] + [0]
            wave[f"v({side}{bit})"] = 1.2 * np.array(levels, dtype=float)[np.minimum((time * 1e9).astype(int), groups)]
    return wave


def test_read_errors_both_interleavings():
    from solidstrobe.readback import read_errors
    sent = prbs7(300)
    bits = sent[7:7 + 160].copy()
    samples = (np.arange(10) + 0.5) * 1e-9
    for first in ("r", "f"):
        assert read_errors(deser_wave(bits, first), sent, samples, 0.6, 127) == (0, 160, 7, first)
    bits[33] ^= 1
    assert read_errors(deser_wave(bits, "f"), sent, samples, 0.6, 127)[:3] == (1, 160, 7)


def test_read_after_settle_passes_over_early_words():
    from solidstrobe.readback import read_after_settle
    sent = prbs7(300)
    bits = sent[7:7 + 160].copy()
    wave = deser_wave(bits)
    samples = (np.arange(10) + 0.5) * 1e-9
    # bit k of sent leaves at k ns: word 0 starts with bit 7, word 1 with bit 23
    assert read_after_settle(wave, sent, samples, 0.6, 4, 0.0, 1e-9, 7e-9) == (0, 64, 7, "r")
    assert read_after_settle(wave, sent, samples, 0.6, 4, 0.0, 1e-9, 8e-9) == (0, 64, 23, "r")
    assert read_after_settle(wave, sent, samples, 0.6, 4, 0.0, 1e-9, 24e-9)[2] == 39
    bits[20] ^= 1
    assert read_after_settle(deser_wave(bits), sent, samples, 0.6, 4, 0.0, 1e-9, 0.0)[:3] == (1, 64, 7)
    with pytest.raises(MeasureError):
        read_after_settle(wave, sent, samples, 0.6, 4, 0.0, 1e-9, 120e-9)
    with pytest.raises(MeasureError):
        read_after_settle(wave, sent, samples[:3], 0.6, 4, 0.0, 1e-9, 0.0)


def test_read_errors_no_samples():
    from solidstrobe.readback import read_errors
    sent = prbs7(300)
    with pytest.raises(MeasureError):
        read_errors(deser_wave(sent[:160]), sent, [], 0.6, 127)


def test_crossings_direction():
    from solidstrobe.readback import crossings
    time = np.linspace(0, 4e-9, 4001)
    volts = 0.6 + 0.6 * np.sin(2 * np.pi * time / 1e-9)
    rising = crossings(time, volts, 0.6, rising=True)
    falling = crossings(time, volts, 0.6, rising=False)
    assert rising[1] - rising[0] == pytest.approx(1e-9, rel=1e-3)
    assert falling[0] == pytest.approx(0.5e-9, abs=2e-12)


def test_combine_parts_sums_and_worst_phase_both_orders():
    from solidstrobe.readback import combine_parts
    a = {"errors": 0, "bits": 80, "phase_error": -9e-12, "energy": 2e-12}
    b = {"errors": 2, "bits": 80, "phase_error": 4e-12, "energy": 4e-12}
    for parts in ([a, b], [b, a]):
        total = combine_parts(parts)
        assert total["read_errors"] == 2 and total["read_bits"] == 160
        assert total["master_phase_error"] == -9e-12
        assert total["read_energy"] == pytest.approx(3e-12)
    with pytest.raises(MeasureError):
        combine_parts([])


def test_prbs7_positions():
    from solidstrobe.readback import prbs7_positions
    a = {"offset": 0, "shift": 42, "bits": 64}
    b = {"offset": 64, "shift": 42, "bits": 64}
    assert prbs7_positions([a, b]) == 127
    assert prbs7_positions([b, a]) == 127
    assert prbs7_positions([a]) == 64
    late = {"offset": 64, "shift": 58, "bits": 64}
    assert prbs7_positions([a, late]) == 111
    assert prbs7_positions([a, {"offset": 0, "shift": 42, "bits": 32}]) == 64
    with pytest.raises(MeasureError):
        prbs7_positions([])
    with pytest.raises(MeasureError):
        prbs7_positions([{"offset": 0, "shift": 0, "bits": 0}])
