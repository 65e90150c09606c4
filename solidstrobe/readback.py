import numpy as np

from .measure import (MeasureError, edge_phase, eye, height_at_instants, sampling_margin, threshold_crossings,
                      to_bits)


PRBS7_PERIOD = 127


def crossings(time, volts, threshold, rising=True):
    """Times where the waveform crosses threshold in one direction."""
    above = volts > threshold
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    t0, t1, v0, v1 = time[index], time[index + 1], volts[index], volts[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def slicer_lags(rise, fall, unit_interval):
    """Which sent bit each slicer takes, from the strobe path's delays (host pads to the sampling clocks).

    Slicer R decides on clk rising after strobe edge j (j even, a rising edge) and takes the bit sent
    with edge j + floor(rise / UI); slicer F decides on clkb rising after the falling edge j + 1 and
    takes bit j + 1 + floor(fall / UI). DQ and the strobe leave the memory edge-aligned and cross equal
    channels.
    """
    for name, delay in (("rise", rise), ("fall", fall)):
        if not np.isfinite(delay) or delay <= 0:
            raise MeasureError(f"strobe path {name} delay {delay} is not a delay")
    if not unit_interval > 0:
        raise MeasureError("unit interval must be positive")
    return {"r": int(rise // unit_interval), "f": int(fall // unit_interval)}


def deserialiser_bits(wave, sample_times, threshold):
    """Each deserialiser's words, read at the word clock edges, as one bit stream per slicer, oldest first."""
    if len(sample_times) == 0:
        raise MeasureError("no word clock edges to sample at")
    missing = [f"v({side}{bit})" for side in "rf" for bit in range(8) if f"v({side}{bit})" not in wave]
    if "time" not in wave or missing:
        raise MeasureError(f"deserialiser outputs missing: {', '.join(missing) or 'time'}")
    streams = {}
    for side in "rf":
        bits = []
        for t in sample_times:
            bits += list(to_bits([np.interp(t, wave["time"], wave[f"v({side}{bit})"]) for bit in range(8)],
                                 threshold))
        streams[side] = np.array(bits, dtype=np.int8)
    return streams


def read_errors(wave, sent, sample_times, threshold, max_shift, lags, earliest=0):
    """Compare the deserialisers' words with the sent bits at the alignment the strobe path implies.

    lags: slicer_lags of the codes in use. Slicer R's bits are sent[s], sent[s + 2], ... with s of the
    parity lags give, and slicer F's follow each of them by 1 + lags f - lags r bits, or come one clock
    period before that. Only s and that one period, the deserialisers' word boundaries, are searched, so a
    sampling clock on the wrong bit or swapped slicers count as errors. s runs from earliest over max_shift
    + 1 places.
    Returns (errors, bits, first, order): first is the earliest sent bit compared, order the slicer that
    holds the earlier bit of each pair.
    """
    # PRBS7 repeats after an odd number of bits, so alignments a period apart hold bits of the other
    # parity; the search must stay inside one period to keep the slicers' bits fixed.
    if max_shift >= PRBS7_PERIOD - 1:
        raise MeasureError(f"alignment search over {max_shift + 1} places reaches a whole PRBS7 period")
    sent = np.asarray(sent)
    if sent.size == 0 or not np.all((sent == 0) | (sent == 1)):
        raise MeasureError("sent bits missing or not all 0 or 1")
    streams = deserialiser_bits(wave, sample_times, threshold)
    count = streams["r"].size
    span = 2 * (count - 1)
    step = 1 + lags["f"] - lags["r"]
    best = None
    if earliest < 0:
        raise MeasureError(f"alignment search from sent bit {earliest}")
    for start in range(earliest + (lags["r"] - earliest) % 2, earliest + max_shift + 1, 2):
        for lead in (0, 2):
            other = start + step - lead
            if min(start, other) < 0 or max(start, other) + span >= sent.size:
                continue
            errors = int(np.count_nonzero(streams["r"] != sent[start:start + span + 1:2])
                         + np.count_nonzero(streams["f"] != sent[other:other + span + 1:2]))
            key = (errors, min(start, other))
            if best is None or key < best[0]:
                best = (key, "r" if start < other else "f")
    if best is None:
        raise MeasureError("received bits longer than any alignment allows")
    (errors, first), order = best
    return errors, 2 * count, first, order


# A word sampled at time t holds bits sent at most this many UI before t (strobe path, deserialiser
# latency and the word itself take about 20 to 40 UI), which places the alignment search.
LOOKBACK_UI = 100


def read_after_settle(wave, sent, samples, threshold, words, first_sent, unit_interval, settle, lags):
    """Compare the first `words` words whose bits all left the memory at or after the settle; a word
    holding an earlier bit is passed over. first_sent: when bit 0 of sent left the memory. The search for
    each word boundary starts LOOKBACK_UI before the first word's sampling time, because a search from
    bit 0 holds only one PRBS7 period and the settle may lie beyond it.
    Returns (errors, bits, first, order) as read_errors."""
    samples = np.asarray(samples)
    for skip in range(len(samples) - words + 1):
        earliest = max(0, int((samples[skip] - first_sent) / unit_interval) - LOOKBACK_UI)
        errors, bits, first, order = read_errors(wave, sent, samples[skip:skip + words], threshold,
                                                 min(len(sent) - 16 * words, PRBS7_PERIOD - 2), lags, earliest)
        if first_sent + first * unit_interval >= settle:
            return errors, bits, first, order
    raise MeasureError(f"{len(samples)} word clock edges hold fewer than {words} words sent after the settle")


def sampling_instants(strobe_edges, clock_edges, first, bits, lag, parity, delay):
    """Clock edges that sampled sent bits first .. first + bits - 1 of one slicer.

    strobe_edges: the strobe's crossings at the host pads, edge j launched with bit j; the slicer takes
    bit j + lag from edge j of the given parity, and its clock edge is the one nearest edge j + delay.
    Returns the edges and each one's signed offset from where the delay puts it (positive when late).
    """
    strobe_edges = np.asarray(strobe_edges)
    clock_edges = np.asarray(clock_edges)
    if clock_edges.size == 0:
        raise MeasureError("no sampling clock edges")
    instants, offsets = [], []
    for n in range(first, first + bits):
        edge = n - lag
        if edge % 2 != parity:
            continue
        if not 0 <= edge < strobe_edges.size:
            raise MeasureError(f"no strobe edge {edge} for sent bit {n}")
        expected = strobe_edges[edge] + delay
        nearest = clock_edges[np.argmin(np.abs(clock_edges - expected))]
        instants.append(nearest)
        offsets.append(nearest - expected)
    if not instants:
        raise MeasureError("no compared bit for this slicer")
    return np.array(instants), np.array(offsets)


def largest(values):
    """The value of largest size, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to take the largest of")
    return float(values[np.argmax(np.abs(values))])


def read_timing(wave, sent, first, bits, lags, delays, first_sent, unit_interval, threshold):
    """Where the compared bits sent[first:first + bits] were sampled: each slicer's margin to the crossings
    of DQ through VREF before and after its sampling edges, the eye at DQ at those instants, its width at
    VREF, and each sampling edge's signed offset from where the strobe path's delays (rise, fall) put it
    (edge_offsets_r and _f, in the order sampled). first_sent: when the first strobe edge left the memory."""
    time, dq, vref = wave["time"], wave["v(dq)"], wave["v(vref)"]
    strobe = threshold_crossings(time, wave["v(dqst)"], wave["v(dqsc)"])
    if strobe.size == 0 or not first_sent < strobe[0] < first_sent + unit_interval:
        raise MeasureError("the first strobe crossing at the host pads is not the first strobe edge")
    result, instants, values = {}, [], []
    for side, clock, parity, delay in (("r", "v(clk)", 0, delays[0]), ("f", "v(clkb)", 1, delays[1])):
        edges, offsets = sampling_instants(strobe, crossings(time, wave[clock], threshold), first, bits, lags[side],
                                           parity, delay)
        before, after = sampling_margin(time, dq, vref, edges)
        result |= {f"margin_{side}_before": before, f"margin_{side}_after": after, f"edge_offsets_{side}": offsets}
        instants += list(edges)
        values += [sent[n] for n in range(first, first + bits) if (n - lags[side]) % 2 == parity]

    # eye at DQ on the compared bits, bit boundaries at the mean phase of its VREF crossings
    inside = (time >= min(instants) - 2 * unit_interval) & (time <= max(instants) + 2 * unit_interval)
    level = float(np.mean(vref[inside]))
    phase = edge_phase(time[inside], dq[inside], level, unit_interval)
    start = phase + unit_interval * round((strobe[first] - phase) / unit_interval)
    _, width, _ = eye(time, dq, sent[first:first + bits], start, unit_interval, level)
    result["eye_height"] = height_at_instants(time, dq, values, instants)
    result["eye_width"] = width
    return result


def master_phase_errors(time, ref, fb, threshold, start):
    """fb less ref at the master's PFD inputs, rising edges: at the first ref edge after start and at the
    last ref edge whose whole period the wave holds, each paired with the nearest fb edge."""
    refs = crossings(time, ref, threshold)
    fbs = crossings(time, fb, threshold)
    refs = refs[refs > start]
    if refs.size < 2 or fbs.size == 0:
        raise MeasureError(f"master: {refs.size} ref and {fbs.size} fb edges after {start:.3e} s")
    period = float(np.median(np.diff(refs)))
    last = refs[refs <= time[-1] - period]
    if last.size == 0:
        raise MeasureError("master: no ref edge a whole period before the end of the wave")
    errors = []
    for edge in (refs[0], last[-1]):
        nearest = fbs[np.argmin(np.abs(fbs - edge))]
        if abs(nearest - edge) > period / 2:
            raise MeasureError(f"master: no fb edge within half a period of the ref edge at {edge:.4e} s")
        errors.append(float(nearest - edge))
    return errors[0], errors[1]


def master_phase_by_cycle(time, ref, fb, threshold, first_edge):
    """fb less ref at the master's PFD inputs, rising edges, at every ref edge after the strobe's first edge
    whose whole period the wave holds, each paired with the nearest fb edge.
    Returns (ref edge times less first_edge, errors), both in seconds."""
    time, ref, fb = (np.asarray(values, dtype=float) for values in (time, ref, fb))
    if time.size < 2 or ref.shape != time.shape or fb.shape != time.shape:
        raise MeasureError("master: time, ref and fb missing or of unequal length")
    if not (np.all(np.isfinite(ref)) and np.all(np.isfinite(fb)) and np.isfinite(first_edge)):
        raise MeasureError("master: ref, fb or the first strobe edge not finite")
    refs = crossings(time, ref, threshold)
    fbs = crossings(time, fb, threshold)
    if refs.size < 3 or fbs.size == 0:
        raise MeasureError(f"master: {refs.size} ref and {fbs.size} fb edges")
    period = float(np.median(np.diff(refs)))
    refs = refs[(refs > first_edge) & (refs <= time[-1] - period)]
    if refs.size == 0:
        raise MeasureError(f"master: no ref edge a whole period inside the wave after {first_edge:.4e} s")
    nearest = fbs[np.argmin(np.abs(fbs[None, :] - refs[:, None]), axis=1)]
    errors = nearest - refs
    if np.any(np.abs(errors) > period / 2):
        far = refs[np.abs(errors) > period / 2][0]
        raise MeasureError(f"master: no fb edge within half a period of the ref edge at {far:.4e} s")
    return refs - first_edge, errors


def settling_figures(offsets, errors, settle, start=0.0):
    """From master_phase_by_cycle: the kick, the error largest in size from start to settle (seconds after
    the strobe's first edge), sign kept, and the drift, largest less smallest error from settle on."""
    offsets, errors = np.asarray(offsets, dtype=float), np.asarray(errors, dtype=float)
    if offsets.shape != errors.shape or not np.all(np.isfinite(errors)):
        raise MeasureError("master: cycle times and errors missing, unequal or not finite")
    before, after = errors[(offsets >= start) & (offsets < settle)], errors[offsets >= settle]
    if before.size == 0 or after.size == 0:
        raise MeasureError(f"master: {before.size} cycles before the settle and {after.size} after it")
    return largest(before), float(np.max(after) - np.min(after))


def phase_line(offsets, errors):
    """Each cycle's error after the strobe's first edge as 'ns:ps' pairs, for a say() line."""
    return " ".join(f"{1e9 * offset:.2f}:{1e12 * error:+.2f}" for offset, error in zip(offsets, errors))


def combine_parts(parts):
    """Read runs taken together: errors and bits add up, energy per bit is their mean, and the master
    phase errors at the start and the end of the data and the sampling edges' offsets are each the one of
    largest size, sign kept."""
    if not parts:
        raise MeasureError("no read runs to combine")
    return {"read_errors": sum(part["errors"] for part in parts),
            "read_bits": sum(part["bits"] for part in parts),
            "master_phase_error": largest([part["phase_error"] for part in parts]),
            "master_phase_error_end": largest([part["phase_error_end"] for part in parts]),
            "edge_offset": largest(np.concatenate([part[f"edge_offsets_{side}"] for part in parts for side in "rf"])),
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
