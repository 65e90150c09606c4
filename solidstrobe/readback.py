import numpy as np

from .measure import MeasureError, align_and_count, to_bits


def crossings(time, volts, threshold, rising=True):
    """Times where the waveform crosses threshold in one direction."""
    above = volts > threshold
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    t0, t1, v0, v1 = time[index], time[index + 1], volts[index], volts[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def words_to_bits(wave, sample_times, threshold, first="r"):
    """Interleave the two deserialisers' words, oldest bit first, into one bit stream."""
    if len(sample_times) == 0:
        raise MeasureError("no word clock edges to sample at")
    stream = []
    order = ("r", "f") if first == "r" else ("f", "r")
    for t in sample_times:
        words = {side: to_bits([np.interp(t, wave["time"], wave[f"v({side}{bit})"]) for bit in range(8)], threshold)
                 for side in "rf"}
        for bit in range(8):
            stream += [words[order[0]][bit], words[order[1]][bit]]
    return np.array(stream, dtype=np.int8)


def read_errors(wave, sent, sample_times, threshold, max_shift):
    """Best of the two interleavings; returns (errors, bits, shift, order)."""
    results = []
    for first in ("r", "f"):
        received = words_to_bits(wave, sample_times, threshold, first)
        shift, errors, bits = align_and_count(sent, received, max_shift)
        results.append((errors, -bits, shift, first))
    errors, negative_bits, shift, first = min(results)
    return errors, -negative_bits, shift, first


def read_after_settle(wave, sent, samples, threshold, words, first_sent, unit_interval, settle):
    """Compare the first `words` words whose bits all left the memory at or after the settle; a word
    holding an earlier bit is passed over. first_sent: when bit 0 of sent left the memory.
    Returns (errors, bits, shift, order) as read_errors."""
    samples = np.asarray(samples)
    for skip in range(len(samples) - words + 1):
        errors, bits, shift, first = read_errors(wave, sent, samples[skip:skip + words], threshold,
                                                 len(sent) - 16 * words)
        if first_sent + shift * unit_interval >= settle:
            return errors, bits, shift, first
    raise MeasureError(f"{len(samples)} word clock edges hold fewer than {words} words sent after the settle")


def combine_parts(parts):
    """Read runs taken together: errors and bits add up, energy per bit is their mean, and the master
    phase error is the one of largest size, sign kept."""
    if not parts:
        raise MeasureError("no read runs to combine")
    return {"read_errors": sum(part["errors"] for part in parts),
            "read_bits": sum(part["bits"] for part in parts),
            "master_phase_error": max((part["phase_error"] for part in parts), key=abs),
            "read_energy": sum(part["energy"] for part in parts) / len(parts)}


def prbs7_positions(parts, period=127):
    """How many places of the PRBS7 period the read runs compared, each run from its offset plus shift."""
    if not parts:
        raise MeasureError("no read runs to cover the period")
    seen = set()
    for part in parts:
        if part["bits"] <= 0:
            raise MeasureError("a read run compared no bits")
        start = part["offset"] + part["shift"]
        seen.update((start + n) % period for n in range(part["bits"]))
    return len(seen)
