import numpy as np


class MeasureError(RuntimeError):
    pass


# WAVEFORM FILES

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except FileNotFoundError:
        raise MeasureError(f"{path}: waveform file missing") from None
    except ValueError as err:
        raise MeasureError(f"{path}: unreadable waveform data ({err})") from None
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no 'time' header line")
    if rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} columns for {len(header)} names")
    lower = [h.lower() for h in header]
    columns = {"time": rows[:, 0]}
    for name in names:
        if name.lower() not in lower:
            raise MeasureError(f"{path}: no column {name} (has {', '.join(header)})")
        columns[name] = rows[:, lower.index(name.lower())]
    if np.any(np.diff(columns["time"]) < 0) or not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: time not monotonic or values not finite")
    return columns


# BIT COMPARISON

def to_bits(levels, threshold):
    levels = np.asarray(levels, dtype=float)
    if levels.size == 0 or not np.all(np.isfinite(levels)):
        raise MeasureError("no samples, or samples not finite")
    return (levels > threshold).astype(np.int8)


def align_and_count(sent, received, max_shift):
    """Align received bits to the sent pattern once, then count errors.

    Returns (shift, errors, bits): received[k] is compared with sent[k + shift]
    for every k where both exist; the shift with fewest errors is taken, the
    smaller shift on a tie.
    """
    sent = np.asarray(sent)
    received = np.asarray(received)
    for name, bits in (("sent", sent), ("received", received)):
        if bits.size == 0:
            raise MeasureError(f"no {name} bits")
        if not np.all((bits == 0) | (bits == 1)):
            raise MeasureError(f"{name} bits are not all 0 or 1")
    best = None
    for shift in range(0, max_shift + 1):
        length = min(received.size, sent.size - shift)
        if length <= 0:
            break
        errors = int(np.count_nonzero(received[:length] != sent[shift:shift + length]))
        if best is None or errors < best[1]:
            best = (shift, errors, length)
    if best is None:
        raise MeasureError("received bits longer than any alignment allows")
    return best


# EYE

def edge_phase(time, volts, threshold, unit_interval):
    """Mean phase of threshold crossings modulo one UI (circular mean)."""
    above = volts > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    if index.size < 2:
        raise MeasureError("fewer than two threshold crossings")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = volts[index], volts[index + 1]
    crossings = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
    angle = 2 * np.pi * crossings / unit_interval
    mean = np.angle(np.mean(np.exp(1j * angle)))
    return (mean % (2 * np.pi)) * unit_interval / (2 * np.pi)


def eye(time, volts, bits, first_bit_start, unit_interval, threshold, steps=64):
    """Inner eye of a waveform whose k-th UI, from first_bit_start, carries bits[k].

    Phases run from half a UI before each bit to half a UI after it, so an
    eye that straddles the nominal bit boundary is seen whole. Height is the
    largest (lowest one minus highest zero) over those phases. Width is the
    longest run of phases, in UI, where every one lies above the threshold
    and every zero below it.
    """
    bits = np.asarray(bits)
    if bits.size < 8 or np.all(bits == bits[0]):
        raise MeasureError("eye needs at least 8 bits with both values")
    if (time[0] > first_bit_start - 0.5 * unit_interval
            or time[-1] < first_bit_start + (bits.size + 0.5) * unit_interval):
        raise MeasureError("waveform does not cover every bit of the eye")
    phases = -0.5 + (np.arange(2 * steps) + 0.5) / steps
    ones = bits == 1
    heights = np.empty(phases.size)
    open_at = np.empty(phases.size, dtype=bool)
    starts = first_bit_start + np.arange(bits.size) * unit_interval
    for n, phase in enumerate(phases):
        samples = np.interp(starts + phase * unit_interval, time, volts)
        low_one, high_zero = samples[ones].min(), samples[~ones].max()
        heights[n] = low_one - high_zero
        open_at[n] = low_one > threshold and high_zero < threshold
    run = best = 0
    for value in open_at:
        run = run + 1 if value else 0
        best = max(best, run)
    width = min(best, steps) / steps
    return max(heights.max(), 0.0), width, phases[int(np.argmax(heights))]


# SAMPLING MARGIN

def threshold_crossings(time, volts, reference):
    """Times where volts crosses reference (a number or a waveform on the same time points), either way."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(volts, dtype=float) - reference
    if time.size < 2 or difference.shape != time.shape or not np.all(np.isfinite(difference)):
        raise MeasureError("waveform missing, of unequal length or not finite")
    above = difference > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    d0, d1 = difference[index], difference[index + 1]
    return time[index] - d0 * (time[index + 1] - time[index]) / (d1 - d0)


def sampling_margin(time, volts, reference, edges):
    """Worst distance from each sampling edge back to the last crossing of volts through reference before
    it, and forward to the first crossing after it. Returns (before, after)."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0 or not np.all(np.isfinite(edges)):
        raise MeasureError("no sampling edges, or edges not finite")
    crossings = threshold_crossings(time, volts, reference)
    later = np.searchsorted(crossings, edges)
    if np.any(later == 0) or np.any(later == crossings.size):
        raise MeasureError("a sampling edge has no crossing before or after it in the waveform")
    return float(np.min(edges - crossings[later - 1])), float(np.min(crossings[later] - edges))


def height_at_instants(time, volts, bits, instants):
    """Eye height at the instants where each bit was sampled: lowest one minus highest zero, 0 if closed."""
    bits = np.asarray(bits)
    instants = np.asarray(instants, dtype=float)
    if bits.size != instants.size or bits.size < 2 or np.all(bits == bits[0]):
        raise MeasureError("eye height needs one instant a bit and bits of both values")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("a sampling instant lies outside the waveform")
    samples = np.interp(instants, time, volts)
    return max(float(samples[bits == 1].min() - samples[bits == 0].max()), 0.0)


# ENERGY

def supply_energy(time, current, volts, start, stop):
    """Energy a supply delivers between start and stop; ngspice's source current
    is negative while the source delivers, so the sign is turned."""
    if not start < stop or time[0] > start or time[-1] < stop:
        raise MeasureError("energy window outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    i = np.interp(t, time, current)
    energy = -volts * float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))
    if energy < 0:
        raise MeasureError(f"supply absorbed {energy:.3e} J: current sign or wiring is wrong")
    return energy


def charge_energy(charge, volts):
    """Energy from a supply's integrated source current (negative while it delivers)."""
    energy = -charge * volts
    if not np.isfinite(energy) or energy < 0:
        raise MeasureError(f"supply charge {charge:.3e} C is not a delivered charge")
    return energy


def energy_per_bit(supplies, bits):
    """supplies: (energy in J, share charged to this bit) pairs."""
    if bits <= 0:
        raise MeasureError("no bits to charge energy to")
    total = 0.0
    for energy, share in supplies:
        if not 0 <= share <= 1:
            raise MeasureError(f"share {share} outside 0..1")
        total += energy * share
    return total / bits
