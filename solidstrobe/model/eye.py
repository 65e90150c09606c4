import itertools

import numpy as np

MAX_LOW = 4          # DBI: at most four of the nine lines low in any UI


class EyeError(ValueError):
    pass


def bytes_allowed(lines, max_low=None):
    """Every byte of `lines` bits (column 0 the victim), as rows of 0/1; at most max_low zeros if given."""
    rows = np.array(list(itertools.product((0, 1), repeat=lines)), dtype=float)
    if max_low is not None:
        rows = rows[(lines - rows.sum(axis=1)) <= max_low]
    return rows


def cursor_matrix(time, pulses, ui, tau):
    """Cursors p_i(tau + j UI) as [j, phase, line] with j = 0 first; zero outside the record."""
    time = np.asarray(time, dtype=float)
    tau = np.atleast_1d(np.asarray(tau, dtype=float))
    low = int(np.floor((time[0] - tau.max()) / ui)) - 1
    high = int(np.ceil((time[-1] - tau.min()) / ui)) + 1
    offsets = [0] + [j for j in range(low, high + 1) if j != 0]
    result = np.empty((len(offsets), tau.size, pulses.shape[0]))
    for n, j in enumerate(offsets):
        at = tau + j * ui
        for i, pulse in enumerate(pulses):
            result[n, :, i] = np.interp(at, time, pulse, left=0.0, right=0.0)
    return result


def worst_levels(time, pulses, ui, tau, zero=0.0, max_low=None):
    """Worst one and zero levels at sampling offsets tau from the launch of the sampled bit.

    pulses: rows, the victim's own pulse first, then the crosstalk pulse from each other line of the
    byte (zero rows for lines that do not couple). Cursor j of line i is p_i(tau + j UI). Each UI's
    byte is chosen on its own, so the worst one level is the sum over cursors of the smallest
    contribution of any allowed byte (the victim held at one in cursor 0), and the worst zero level
    likewise with the largest. max_low: DBI limit on the lines low in any UI, or None for every byte.
    """
    pulses = np.atleast_2d(np.asarray(pulses, dtype=float))
    cursors = cursor_matrix(time, pulses, ui, tau)
    allowed = bytes_allowed(pulses.shape[0], max_low)
    sums = cursors @ allowed.T                     # [j, phase, byte]
    victim = allowed[:, 0] == 1
    if not victim.any() or victim.all():
        raise EyeError("no allowed byte for one of the victim's levels")
    one = sums[0][:, victim].min(axis=1) + sums[1:].min(axis=2).sum(axis=0)
    nought = sums[0][:, ~victim].max(axis=1) + sums[1:].max(axis=2).sum(axis=0)
    return zero + one, zero + nought


class Eye:
    """Worst-case eye of one line over one UI of sampling offset, centred on its best phase."""

    def __init__(self, time, pulses, ui, zero=0.0, max_low=None):
        time = np.asarray(time, dtype=float)
        pulses = np.atleast_2d(np.asarray(pulses, dtype=float))
        if pulses.shape[1] != time.size:
            raise EyeError("pulses and time axis differ in length")
        self.ui, self.zero, self.max_low = ui, zero, max_low
        self.time, self.pulses = time, pulses
        step = float(np.mean(np.diff(time)))
        peak = time[np.argmax(pulses[0])]
        search = np.arange(peak - ui, peak + ui, step)
        one, nought = worst_levels(time, pulses, ui, search, zero, max_low)
        # The opening is flat over most of a short channel's bit, so the window is centred on the
        # middle of the open run at the mid level rather than on the largest opening.
        self.mid = zero + settled_one(time, pulses[0], ui) / 2
        run = open_run(search, np.minimum(one - self.mid, self.mid - nought), int(np.argmax(one - nought)))
        self.centre = float(search[np.argmax(one - nought)]) if run is None else (run[0] + run[1]) / 2
        count = int(round(ui / step))
        self.tau = self.centre - ui / 2 + np.arange(count + 1) * (ui / count)
        self.one, self.nought = worst_levels(time, pulses, ui, self.tau, zero, max_low)

    def fold(self, instant):
        """Offset from the launch of the bit whose centre lies nearest the sampling instant."""
        instant = np.asarray(instant, dtype=float)
        bit = np.round((instant - self.centre) / self.ui)
        return instant - bit * self.ui

    def levels(self, instant):
        tau = self.fold(instant)
        return np.interp(tau, self.tau, self.one), np.interp(tau, self.tau, self.nought)

    def height(self):
        """Largest worst-case opening and the offset where it lies."""
        opening = self.one - self.nought
        best = int(np.argmax(opening))
        return float(opening[best]), float(self.tau[best])

    def edges(self, vref, band=0.0):
        """Left and right offsets of the open run around the best phase at vref (open: one above
        vref + band and zero below vref - band), or None when the eye is shut there."""
        margin = np.minimum(self.one - (vref + band), (vref - band) - self.nought)
        return open_run(self.tau, margin, int(np.argmax(self.one - self.nought)))

    def width(self, vref, band=0.0):
        run = self.edges(vref, band)
        return 0.0 if run is None else (run[1] - run[0]) / self.ui


def open_run(tau, margin, start):
    """Edges, interpolated, of the run of positive margin that holds index start (or its best point)."""
    if margin[start] <= 0:
        start = int(np.argmax(margin))
        if margin[start] <= 0:
            return None
    left = start
    while left > 0 and margin[left - 1] > 0:
        left -= 1
    right = start
    while right < margin.size - 1 and margin[right + 1] > 0:
        right += 1
    low = tau[left] if left == 0 else _crossing(tau, margin, left - 1)
    high = tau[right] if right == margin.size - 1 else _crossing(tau, margin, right)
    return float(low), float(high)


def _crossing(tau, margin, n):
    """Zero crossing of margin between samples n and n + 1."""
    a, b = margin[n], margin[n + 1]
    return tau[n] + (tau[n + 1] - tau[n]) * a / (a - b)


# EYE OF A GIVEN PATTERN

def pattern_wave(time, pulses, ui, bits, zero=0.0):
    """Superposition of every line's bits through its pulse, on a grid of the pulses' step.

    bits: rows in the order of pulses (victim first), bit k launched at k UI. Returns (t, v)."""
    time = np.asarray(time, dtype=float)
    bits = np.atleast_2d(np.asarray(bits))
    if bits.shape[0] != np.atleast_2d(pulses).shape[0]:
        raise EyeError("one bit row is needed for every pulse row")
    step = float(np.mean(np.diff(time)))
    count = bits.shape[1]
    grid = np.arange(time[0], time[-1] + count * ui, step)
    wave = np.full(grid.size, float(zero))
    for row, pulse in zip(bits, np.atleast_2d(pulses)):
        for k in np.flatnonzero(row):
            wave += np.interp(grid - k * ui, time, pulse, left=0.0, right=0.0)
    return grid, wave


def pattern_eye(time, pulses, ui, bits, vref, zero=0.0, skip=None):
    """Eye of the victim on the given bit pattern: (height at the best phase, width at vref in UI).

    The first `skip` bits (default: as many as the pulse record is long) are left out, so that
    every compared bit has its full history."""
    bits = np.atleast_2d(np.asarray(bits))
    record = np.asarray(time, dtype=float)
    if skip is None:
        skip = int(np.ceil((record[-1] - record[0]) / ui))
    compared = np.arange(skip, bits.shape[1])
    if compared.size < 2 or not (bits[0, compared].any() and (1 - bits[0, compared]).any()):
        raise EyeError("the pattern needs ones and zeros on the victim after the first bits")
    grid, wave = pattern_wave(time, pulses, ui, bits, zero)
    step = float(np.mean(np.diff(record)))
    reference = Eye(time, pulses[:1], ui, zero)
    count = int(round(ui / step))
    tau = reference.centre - ui / 2 + np.arange(count + 1) * (ui / count)
    samples = np.interp(tau[None, :] + compared[:, None] * ui, grid, wave)
    victim = bits[0, compared].astype(bool)
    one, nought = samples[victim].min(axis=0), samples[~victim].max(axis=0)
    opening = one - nought
    best = int(np.argmax(opening))
    run = open_run(tau, np.minimum(one - vref, vref - nought), best)
    width = 0.0 if run is None else (run[1] - run[0]) / ui
    return float(opening[best]), width


# BUS

def neighbours(line, lines=9):
    """Lines beside `line` on the byte, taken as a ring: DQ0 to DQ7 in order, DBI between DQ7 and DQ0."""
    return ((line - 1) % lines, (line + 1) % lines)


def bus_pulses(victim, crosstalk, lines=9):
    """Rows for one line of the bus: own pulse, then every other line (crosstalk only from its two
    neighbours, the same pulses for every line)."""
    rows = np.zeros((lines, np.size(victim)))
    rows[0] = victim
    rows[1] = crosstalk[0]
    rows[2] = crosstalk[1]
    return rows


def settled_one(time, pulse, ui):
    """Level of a long run of ones above the settled zero: the sum of the pulse's cursors."""
    time = np.asarray(time, dtype=float)
    tau = time[0] + np.arange(int(round(ui / np.mean(np.diff(time))))) * np.mean(np.diff(time))
    sums = cursor_matrix(time, np.atleast_2d(pulse), ui, tau)[:, :, 0].sum(axis=0)
    return float(np.median(sums))
