from pathlib import Path

import numpy as np
import pytest

from solidstrobe.measure import MeasureError
from solidstrobe.prbs import prbs7
from solidstrobe.readback import (combine_parts, crossings, deserialiser_bits, largest, master_phase_by_cycle,
                                  master_phase_errors, phase_line, prbs7_positions, read_after_settle, read_errors,
                                  read_timing, sampling_instants, settling_figures, slicer_lags)

UI = 625e-12
ROOT = Path(__file__).resolve().parent.parent


def lane_words(sent, rise, fall, words, boundary=3, lead=0, unit=625):
    """Ideal slicers and deserialisers: strobe edge j at j UI, slicer R samples at j UI + rise (j even) and
    slicer F at j UI + fall (j odd); each deserialiser groups 8 of its slicer's samples into a word from
    sample `boundary` on, F `lead` samples earlier. Word w is held from w to w + 1 ns."""
    edges = 2 * (boundary + 8 * words + 2)
    r = [sent[(j * unit + rise) // unit] for j in range(0, edges, 2)]
    f = [sent[(j * unit + fall) // unit] for j in range(1, edges, 2)]
    time = np.arange(0, words + 1, 0.01) * 1e-9
    slot = np.minimum((time * 1e9).astype(int), words - 1)
    wave = {"time": time}
    for side, samples, start in (("r", r, boundary), ("f", f, boundary - lead)):
        for bit in range(8):
            levels = np.array([samples[start + 8 * w + bit] for w in range(words)], dtype=float)
            wave[f"v({side}{bit})"] = 1.2 * levels[slot]
    return wave, (np.arange(words) + 0.5) * 1e-9


# WHICH BIT EACH SLICER TAKES

def test_slicer_lags_known_answers():
    assert slicer_lags(1600, 1590, 625) == {"r": 2, "f": 2}
    assert slicer_lags(937, 1300, 625) == {"r": 1, "f": 2}
    assert slicer_lags(1600, 1590, 1250) == {"r": 1, "f": 1}
    for rise, fall in ((0, 600), (600, -5), (float("nan"), 600)):
        with pytest.raises(MeasureError):
            slicer_lags(rise, fall, 625)


# BIT CHECK AT ONE ALIGNMENT

def test_right_alignment_no_errors():
    sent = prbs7(300)
    wave, samples = lane_words(sent, 1600, 1590, 8)
    lags = slicer_lags(1600, 1590, 625)
    # R's first word starts at sample 3, strobe edge 6, which takes bit 8
    assert read_errors(wave, sent, samples, 0.6, 100, lags) == (0, 128, 8, "r")
    wave, samples = lane_words(sent, 1600, 1590, 8, lead=1)
    assert read_errors(wave, sent, samples, 0.6, 100, lags) == (0, 128, 7, "f")


def test_wrong_sampling_delay_counts_errors():
    sent = prbs7(300)
    lags = slicer_lags(1600, 1590, 625)
    for rise, fall in ((1600 + 625, 1590 + 625), (1600 + 625, 1590), (1600, 1590 - 625)):
        wave, samples = lane_words(sent, rise, fall, 8)
        errors, bits, _, _ = read_errors(wave, sent, samples, 0.6, 100, lags)
        assert bits == 128 and errors >= 20


def test_swapped_slicers_count_errors():
    sent = prbs7(300)
    wave, samples = lane_words(sent, 1600, 1590, 8)
    swapped = {"time": wave["time"]} | {f"v({a}{bit})": wave[f"v({b}{bit})"]
                                        for a, b in (("r", "f"), ("f", "r")) for bit in range(8)}
    errors, _, _, _ = read_errors(swapped, sent, samples, 0.6, 100, slicer_lags(1600, 1590, 625))
    assert errors >= 20


def test_single_bit_error_counted():
    sent = prbs7(300)
    wave, samples = lane_words(sent, 1600, 1590, 8)
    flipped = dict(wave)
    flipped["v(f4)"] = np.where(np.abs(wave["time"] - 2.5e-9) < 0.5e-9, 1.2 - wave["v(f4)"], wave["v(f4)"])
    assert read_errors(flipped, sent, samples, 0.6, 100, slicer_lags(1600, 1590, 625))[:3] == (1, 128, 8)


def test_read_garbled_and_missing():
    sent = prbs7(300)
    wave, samples = lane_words(sent, 1600, 1590, 8)
    lags = slicer_lags(1600, 1590, 625)
    with pytest.raises(MeasureError):
        read_errors(wave, sent, [], 0.6, 100, lags)
    short = {key: value for key, value in wave.items() if key != "v(f7)"}
    with pytest.raises(MeasureError):
        read_errors(short, sent, samples, 0.6, 100, lags)
    garbled = dict(wave)
    garbled["v(r2)"] = np.where(wave["time"] > 3e-9, np.nan, wave["v(r2)"])
    with pytest.raises(MeasureError):
        read_errors(garbled, sent, samples, 0.6, 100, lags)
    with pytest.raises(MeasureError):
        read_errors(wave, np.array([0, 1, 2] * 100), samples, 0.6, 100, lags)
    with pytest.raises(MeasureError):
        read_errors(wave, sent[:100], samples, 0.6, 100, lags)
    with pytest.raises(MeasureError):
        read_errors(wave, sent, samples, 0.6, 126, lags)


def test_deserialiser_bits_order():
    sent = prbs7(300)
    wave, samples = lane_words(sent, 1600, 1590, 2)
    streams = deserialiser_bits(wave, samples, 0.6)
    assert list(streams["r"]) == [int(b) for b in sent[8:40:2]]
    assert list(streams["f"]) == [int(b) for b in sent[9:41:2]]


def test_read_after_settle_passes_over_early_words():
    sent = prbs7(300)
    wave, samples = lane_words(sent, 1600, 1590, 10)
    lags = slicer_lags(1600, 1590, 625)
    # bit k of sent leaves at k ns: word 0 starts with bit 8, word 1 with bit 24
    assert read_after_settle(wave, sent, samples, 0.6, 4, 0.0, 1e-9, 8e-9, lags) == (0, 64, 8, "r")
    assert read_after_settle(wave, sent, samples, 0.6, 4, 0.0, 1e-9, 9e-9, lags) == (0, 64, 24, "r")
    assert read_after_settle(wave, sent, samples, 0.6, 4, 0.0, 1e-9, 25e-9, lags)[2] == 40
    with pytest.raises(MeasureError):
        read_after_settle(wave, sent, samples, 0.6, 4, 0.0, 1e-9, 120e-9, lags)
    with pytest.raises(MeasureError):
        read_after_settle(wave, sent, samples[:3], 0.6, 4, 0.0, 1e-9, 0.0, lags)


def test_read_after_settle_beyond_one_prbs7_period():
    # The words of lane_words sampled 200 ns later, so the first one (bit 162, left at 162 ns) is read at
    # 200.5 ns: its boundary lies past one PRBS7 period from bit 0, where a search from bit 0 finds
    # only the alignment one period early, of the other parity.
    sent = prbs7(400)
    wave, samples = lane_words(sent, 1600, 1590, 12, boundary=80)
    wave["time"] = wave["time"] + 200e-9
    samples = samples + 200e-9
    lags = slicer_lags(1600, 1590, 625)
    assert read_after_settle(wave, sent, samples, 0.6, 4, 0.0, 1e-9, 150e-9, lags) == (0, 64, 162, "r")
    assert read_after_settle(wave, sent, samples, 0.6, 4, 0.0, 1e-9, 170e-9, lags) == (0, 64, 178, "r")
    assert read_errors(wave, sent, samples[:4], 0.6, 125, lags)[0] >= 20
    with pytest.raises(MeasureError):
        read_errors(wave, sent, samples[:4], 0.6, 125, lags, earliest=-2)


# SAMPLING INSTANTS AND TIMING

def test_sampling_instants_picks_edges_by_parity():
    strobe = 50e-12 + np.arange(40) * UI
    rise = 1600e-12
    clock = strobe[::2] + rise + 3e-12
    clock[4] += 7e-12
    edges, offsets = sampling_instants(strobe, clock, 10, 8, 2, 0, rise)
    assert np.allclose(edges, strobe[[8, 10, 12, 14]] + rise + np.array([10e-12, 3e-12, 3e-12, 3e-12]))
    assert np.allclose(offsets, [10e-12, 3e-12, 3e-12, 3e-12], atol=1e-15)
    with pytest.raises(MeasureError):
        sampling_instants(strobe, clock, 60, 8, 2, 0, rise)
    with pytest.raises(MeasureError):
        sampling_instants(strobe, [], 10, 8, 2, 0, rise)


def test_sampling_instants_early_edges_are_negative():
    strobe = 50e-12 + np.arange(40) * UI
    fall = 1500e-12
    clock = strobe[1::2] + fall - 6e-12
    clock[5] -= 12e-12
    edges, offsets = sampling_instants(strobe, clock, 10, 8, 3, 1, fall)
    # F takes bit j + 3 from odd edge j: bits 10, 12, 14, 16 from edges 7, 9, 11, 13
    assert np.allclose(edges, strobe[[7, 9, 11, 13]] + fall + np.array([-6e-12, -6e-12, -18e-12, -6e-12]))
    assert np.allclose(offsets, [-6e-12, -6e-12, -18e-12, -6e-12], atol=1e-15)


def test_largest_keeps_sign_both_orders():
    assert largest([3e-12, -8e-12, 5e-12]) == -8e-12
    assert largest([5e-12, -8e-12, 3e-12][::-1]) == -8e-12
    assert largest([-2.0, 7.0]) == 7.0
    assert largest([7.0, -2.0]) == 7.0
    with pytest.raises(MeasureError):
        largest([])
    with pytest.raises(MeasureError):
        largest([1.0, float("nan")])


def square(time, rising, falling, high=1.2, ramp=20e-12):
    """A clock with linear ramps centred on the given rising and falling crossings, low before the first."""
    volts = np.zeros_like(time)
    for t in sorted([(t, 1) for t in rising] + [(t, 0) for t in falling]):
        fraction = np.clip((time - t[0]) / ramp + 0.5, 0, 1)
        volts = np.where(time > t[0] - ramp / 2, high * (fraction if t[1] else 1 - fraction), volts)
    return volts


def timing_wave(sent, rise, fall, count=60, first_sent=2e-9, channel=40e-12, late=None):
    """DQ and the strobe at the host pads, a channel delay after they leave the memory, and sampling clocks
    rise and fall after the strobe's rising and falling edges; late maps a DQ edge to a delay."""
    late = late or {}
    time = np.arange(0, first_sent + (count + 4) * UI, 1e-12)
    edges = first_sent + channel + np.arange(count) * UI
    moved = edges + np.array([late.get(k, 0.0) for k in range(count)])
    rising = [moved[k] for k in range(1, count) if sent[k] > sent[k - 1]]
    falling = [moved[k] for k in range(1, count) if sent[k] < sent[k - 1]]
    dq = square(time, rising, falling)
    if sent[0]:
        dq = np.where(time < edges[0] + UI / 2, 1.2, dq)
    return {"time": time, "v(dq)": dq, "v(vref)": np.full_like(time, 0.6),
            "v(dqst)": square(time, edges[::2], edges[1::2]), "v(dqsc)": 1.2 - square(time, edges[::2], edges[1::2]),
            "v(clk)": square(time, edges[::2] + rise, edges[1::2] + rise),
            "v(clkb)": square(time, edges[1::2] + fall, edges[2::2] + fall)}


def test_read_timing_known_margins():
    sent = prbs7(60)
    rise, fall = 1600e-12, 1500e-12
    wave = timing_wave(sent, rise, fall)
    lags = slicer_lags(1600, 1500, 625)
    result = read_timing(wave, sent, 10, 40, lags, (rise, fall), 2e-9, UI, 0.6)
    # R samples 350 ps into its bit and F 250 ps; DQ crosses VREF at each bit boundary
    assert result["margin_r_before"] == pytest.approx(350e-12, abs=2e-12)
    assert result["margin_r_after"] == pytest.approx(275e-12, abs=2e-12)
    assert result["margin_f_before"] == pytest.approx(250e-12, abs=2e-12)
    assert result["margin_f_after"] == pytest.approx(375e-12, abs=2e-12)
    assert np.allclose(result["edge_offsets_r"], 0, atol=2e-12)
    assert np.allclose(result["edge_offsets_f"], 0, atol=2e-12)
    assert len(result["edge_offsets_r"]) == len(result["edge_offsets_f"]) == 20
    assert result["eye_height"] == pytest.approx(1.2, abs=0.01)
    assert result["eye_width"] == pytest.approx(1.0, abs=0.02)


def test_read_timing_late_edge():
    sent = prbs7(60)
    rise, fall = 1600e-12, 1500e-12
    # DQ's edge into bit 28, which slicer R takes, comes 100 ps late
    wave = timing_wave(sent, rise, fall, late={28: 100e-12})
    result = read_timing(wave, sent, 10, 40, slicer_lags(1600, 1500, 625), (rise, fall), 2e-9, UI, 0.6)
    assert result["margin_r_before"] == pytest.approx(250e-12, abs=2e-12)
    assert result["margin_r_after"] == pytest.approx(275e-12, abs=2e-12)
    assert result["margin_f_before"] == pytest.approx(250e-12, abs=2e-12)
    assert result["margin_f_after"] == pytest.approx(375e-12, abs=2e-12)
    assert result["eye_width"] == pytest.approx(0.84, abs=0.02)


def test_read_timing_offsets_signed_per_slicer():
    sent = prbs7(60)
    # the lane's clocks run 40 ps late on clk and 15 ps early on clkb against the delays it is given
    wave = timing_wave(sent, 1640e-12, 1485e-12)
    result = read_timing(wave, sent, 10, 40, slicer_lags(1600, 1500, 625), (1600e-12, 1500e-12), 2e-9, UI, 0.6)
    assert np.allclose(result["edge_offsets_r"], 40e-12, atol=2e-12)
    assert np.allclose(result["edge_offsets_f"], -15e-12, atol=2e-12)


def test_read_timing_missing_strobe_fails():
    sent = prbs7(60)
    wave = timing_wave(sent, 1600e-12, 1500e-12)
    wave["v(dqst)"] = np.zeros_like(wave["time"])
    wave["v(dqsc)"] = np.full_like(wave["time"], 1.2)
    with pytest.raises(MeasureError):
        read_timing(wave, sent, 10, 40, slicer_lags(1600, 1500, 625), (1600e-12, 1500e-12), 2e-9, UI, 0.6)


# RUNS TAKEN TOGETHER

def test_crossings_direction():
    time = np.linspace(0, 4e-9, 4001)
    volts = 0.6 + 0.6 * np.sin(2 * np.pi * time / 1e-9)
    rising = crossings(time, volts, 0.6, rising=True)
    falling = crossings(time, volts, 0.6, rising=False)
    assert rising[1] - rising[0] == pytest.approx(1e-9, rel=1e-3)
    assert falling[0] == pytest.approx(0.5e-9, abs=2e-12)


def test_combine_parts_sums_and_worst_phase_both_orders():
    a = {"errors": 0, "bits": 80, "phase_error": -9e-12, "phase_error_end": 1e-12, "energy": 2e-12,
         "edge_offsets_r": np.array([2e-12, -7e-12]), "edge_offsets_f": np.array([1e-12])}
    b = {"errors": 2, "bits": 80, "phase_error": 4e-12, "phase_error_end": -3e-12, "energy": 4e-12,
         "edge_offsets_r": np.array([5e-12]), "edge_offsets_f": np.array([6e-12, -1e-12])}
    for parts in ([a, b], [b, a]):
        total = combine_parts(parts)
        assert total["read_errors"] == 2 and total["read_bits"] == 160
        assert total["master_phase_error"] == -9e-12
        assert total["master_phase_error_end"] == -3e-12
        assert total["edge_offset"] == -7e-12
        assert total["read_energy"] == pytest.approx(3e-12)
    with pytest.raises(MeasureError):
        combine_parts([])


# MASTER PHASE ERROR

def pfd_inputs(errors, period=1250e-12, first=0.3e-9):
    """ref rising every period from first, fb rising errors[k] after ref edge k; 60 ps ramps."""
    count = len(errors)
    time = np.arange(0, first + (count + 0.5) * period, 1e-12)
    refs = first + np.arange(count) * period
    ref = square(time, refs, refs + period / 2, ramp=60e-12)
    fb = square(time, refs + np.array(errors), refs + np.array(errors) + period / 2, ramp=60e-12)
    return time, ref, fb


def test_master_phase_errors_start_and_end():
    errors = [30e-12] * 5 + [12e-12] * 10 + [-4e-12] * 5
    time, ref, fb = pfd_inputs(errors)
    # the first ref edge after 6 ns is edge 5; the last with a whole period after it is edge 19
    start, end = master_phase_errors(time, ref, fb, 0.6, 6e-9)
    assert start == pytest.approx(12e-12, abs=0.5e-12)
    assert end == pytest.approx(-4e-12, abs=0.5e-12)
    start, end = master_phase_errors(time, fb, ref, 0.6, 6e-9)
    assert start == pytest.approx(-12e-12, abs=0.5e-12)
    assert end == pytest.approx(4e-12, abs=0.5e-12)


def test_master_phase_errors_missing_edges_fail():
    time, ref, fb = pfd_inputs([5e-12] * 10)
    with pytest.raises(MeasureError):
        master_phase_errors(time, ref, np.zeros_like(time), 0.6, 1e-9)
    with pytest.raises(MeasureError):
        master_phase_errors(time, ref, fb, 0.6, 20e-9)
    # fb edges only in the first half: the last ref edges have no fb edge near them
    cut = np.where(time < 6e-9, fb, 0.0)
    with pytest.raises(MeasureError):
        master_phase_errors(time, ref, cut, 0.6, 1e-9)


def test_master_phase_by_cycle_known_answer():
    # a kick of -9 ps recovering towards +3 ps; the strobe's first edge at 2.0 ns leaves ref edges 2 to 23
    errors = [3e-12, 3e-12] + [3e-12 - 12e-12 * np.exp(-k / 4) for k in range(22)]
    time, ref, fb = pfd_inputs(errors)
    offsets, found = master_phase_by_cycle(time, ref, fb, 0.6, 2.0e-9)
    assert offsets == pytest.approx(0.3e-9 + 1.25e-9 * np.arange(2, 24) - 2.0e-9, abs=0.1e-12)
    assert found == pytest.approx(errors[2:], abs=0.5e-12)
    swapped = master_phase_by_cycle(time, fb, ref, 0.6, 2.0e-9)[1]
    assert swapped == pytest.approx(-np.array(errors[2:]), abs=0.5e-12)
    assert phase_line(offsets[:2], found[:2]) == "0.80:-9.00 2.05:-6.35"


def test_master_phase_by_cycle_missing_or_garbled_input_fails():
    time, ref, fb = pfd_inputs([5e-12] * 10)
    for bad in (np.zeros_like(time), fb[:-1], np.where(time > 4e-9, np.nan, fb)):
        with pytest.raises(MeasureError):
            master_phase_by_cycle(time, ref, bad, 0.6, 1e-9)
    with pytest.raises(MeasureError):
        master_phase_by_cycle(time, ref, fb, 0.6, 20e-9)
    # fb a whole period late from edge 6 on, so those ref edges have no fb edge within half a period
    late = pfd_inputs([5e-12] * 6 + [700e-12] * 4)[2]
    with pytest.raises(MeasureError):
        master_phase_by_cycle(time, ref, late, 0.6, 1e-9)


@pytest.mark.parametrize("kick, other", [(-9e-12, 4e-12), (9e-12, -4e-12)])
def test_settling_figures(kick, other):
    offsets = 1e-9 * np.arange(10)
    errors = np.array([other, kick, other / 2, 0.0, 1e-12, 2e-12, 1.5e-12, 3e-12, 2.5e-12, 2e-12])
    assert settling_figures(offsets, errors, 4.5e-9) == (kick, pytest.approx(2e-12))
    assert settling_figures(offsets, errors, 3.5e-9)[1] == pytest.approx(3e-12)
    # from 1.5 ns on the kick is the larger of the cycles at 2 and 3 ns
    assert settling_figures(offsets, errors, 4.5e-9, 1.5e-9)[0] == pytest.approx(other / 2)


def test_settling_figures_need_cycles_on_both_sides():
    offsets = 1e-9 * np.arange(5)
    with pytest.raises(MeasureError):
        settling_figures(offsets, np.zeros(5), 10e-9)
    with pytest.raises(MeasureError):
        settling_figures(offsets, np.zeros(5), -1e-9)
    with pytest.raises(MeasureError):
        settling_figures(offsets, np.zeros(4), 2e-9)


def test_prbs7_positions():
    a = {"offset": 0, "shift": 42, "bits": 64}
    b = {"offset": 64, "shift": 42, "bits": 64}
    assert prbs7_positions([a, b]) == 127
    assert prbs7_positions([b, a]) == 127
    assert prbs7_positions([a]) == 64
    assert prbs7_positions([{"offset": 0, "shift": 43, "bits": 128}]) == 127
    late = {"offset": 64, "shift": 58, "bits": 64}
    assert prbs7_positions([a, late]) == 111
    with pytest.raises(MeasureError):
        prbs7_positions([])
    with pytest.raises(MeasureError):
        prbs7_positions([{"offset": 0, "shift": 0, "bits": 0}])


# READ DECK SOURCES

def source_wave(deck, name):
    """The value of a tanh B-source of the deck, as a function of time."""
    import math
    text = deck.replace("\n+ ", "")
    line = next(line for line in text.splitlines() if line.startswith(f"B{name} "))
    expression = line.split("V=", 1)[1]
    return lambda time: eval(expression, {"tanh": math.tanh, "time": time})


def test_read_deck_sources_send_the_compared_pattern():
    from solidstrobe.lanedecks import READ_START, read_deck, read_pattern
    deck = read_deck(1.2, 0.55, {"deskew": 64, "coarse": 0, "trim": 32, "vref": 64}, 300e-12, 30e-9,
                     (20e-9, 30e-9), offset=5)
    dq, strobe, complement = (source_wave(deck, name) for name in ("dq", "st", "sc"))
    sent = read_pattern(40, 5)
    for k in range(40):
        centre = READ_START + (k + 0.5) * UI
        assert dq(centre) == pytest.approx(1.2 * sent[k], abs=1e-6)
        assert strobe(centre) == pytest.approx(1.2 * (k % 2 == 0), abs=1e-6)
        assert complement(centre) == pytest.approx(1.2 * (k % 2 == 1), abs=1e-6)
    # 40 ps from 10 to 90 %, the same as the 50 ps linear ramp it replaces
    assert strobe(READ_START - 20e-12) == pytest.approx(0.12, abs=0.005)
    assert strobe(READ_START + 20e-12) == pytest.approx(1.08, abs=0.005)
    with pytest.raises(ValueError):
        read_deck(1.2, 0.55, {"deskew": 64, "trim": 32, "vref": 64}, 300e-12, 30e-9, (20e-9, 30e-9))


def test_read_deck_loads_the_fanout_with_the_byte_subcircuit():
    from solidstrobe.lanedecks import read_deck
    deck = read_deck(1.2, 0.55, {"deskew": 64, "coarse": 0, "trim": 32, "vref": 64}, 300e-12, 30e-9, (20e-9, 30e-9))
    lines = deck.splitlines()
    assert ".include spice/rx/deskew_loads.sp" in lines
    assert [line for line in lines if line.split()[:1] == ["Xbyte"]] == ["Xbyte fan_o vctrl vbp vdd_dum 0 deskew_loads"]
    assert ".ic v(vctrl)=0.55000" in lines


def test_read_deck_and_strobe_bench_share_one_maximum_step():
    from solidstrobe.lanedecks import MAX_STEP, read_deck
    deck = read_deck(1.2, 0.55, {"deskew": 64, "coarse": 0, "trim": 32, "vref": 64}, 300e-12, 30e-9, (20e-9, 30e-9))
    bench = (ROOT / "benches" / "blocks" / "strobe_path_tb.sp").read_text()
    steps = [line.split()[-1] for text in (deck, bench) for line in text.splitlines() if line.startswith("tran ")]
    assert steps == [MAX_STEP, MAX_STEP]
    assert ".options klu" not in deck.splitlines()
    assert ".options klu" in read_deck(1.2, 0.55, {"deskew": 64, "coarse": 0, "trim": 32, "vref": 64}, 300e-12,
                                       30e-9, (20e-9, 30e-9), klu=True).splitlines()
