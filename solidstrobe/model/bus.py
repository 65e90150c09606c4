import numpy as np

from .eye import MAX_LOW, Eye, bus_pulses, open_run
from .params import CODES, LINES


class ModelError(RuntimeError):
    pass


class Bus:
    """The nine lines of the byte at one corner: their eyes, sampling instants and slicer decisions."""

    def __init__(self, params):
        self.params = params
        self.ui = params.ui_s
        time, rows = params.read_pulses()
        pulses = bus_pulses(rows[0], rows[1:], LINES)
        self.eye = Eye(time, pulses, self.ui, params.read_zero_v, MAX_LOW)
        self.eye_free = Eye(time, pulses, self.ui, params.read_zero_v, None)
        self.vrefs = params.vref(np.arange(CODES))
        table = np.array([[np.inf if x is None else x for x in row] for row in params.decision_time_s], dtype=float)
        self.decision = DecisionTable(params.decision_vref_v, params.decision_overdrive_v, table)

    # SAMPLING

    def instant(self, line, edge, coarse, fine):
        """Sampling instant against the launch of the bit at the rising strobe edge."""
        p = self.params
        return edge * self.ui + p.strobe_delay(edge) + p.clock_delay(edge, coarse, fine) + p.line_skew_s[line]

    def correct(self, line, edge, coarse, fine, vref_codes=None):
        """True where the slicer decides right for every DBI byte, for each VREF code."""
        vrefs = self.vrefs if vref_codes is None else self.vrefs[np.asarray(vref_codes)]
        one, nought = self.eye.levels(self.instant(line, edge, coarse, np.asarray(fine)[..., None]))
        offset = self.params.slicer_offset_residual_v
        levels = (one - offset > vrefs) & (nought + offset < vrefs)
        deadline = self.params.deser_deadline_s
        in_time = (self.decision(vrefs, one - vrefs) <= deadline) & (self.decision(vrefs, nought - vrefs) <= deadline)
        return levels & in_time

    def table(self):
        """decide[line, edge, coarse, fine, vref] as booleans."""
        fine = np.arange(CODES)
        result = np.empty((LINES, 2, 2, CODES, CODES), dtype=bool)
        for line in range(LINES):
            for edge in range(2):
                for coarse in range(2):
                    result[line, edge, coarse] = self.correct(line, edge, coarse, fine)
        return result

    # TRIM

    def trim_outputs(self):
        """Output of each slicer with both inputs at VREF, at every trim code: [slicer, code].

        Each code adds one trim step to the slicer's trip point, so q stays 1 at equal inputs while the
        trip point is still below zero."""
        p = self.params
        codes = np.arange(64)
        trips = np.asarray(p.slicer_offset_untrimmed_v)[:, None] + (codes[None, :] - 32) * p.trim_step_v
        return (trips < 0).astype(int)

    def trim_codes(self):
        p = self.params
        codes = np.round(32 - np.asarray(p.slicer_offset_untrimmed_v) / p.trim_step_v)
        return np.clip(codes, 0, 63).astype(int)

    # TRAINING AS THE LOGIC DOES IT

    def train(self, decide=None):
        """Codes from the model's own training: failing band at mid VREF, its middle with the coarse
        bit flipped, VREF centred over every slicer, then the band again at that VREF."""
        decide = self.table() if decide is None else decide
        vref = CODES // 2
        points = [self._centre(decide, line, vref) for line in range(LINES)]
        vref = self._vref_centre(decide, points)
        points = [self._centre(decide, line, vref) for line in range(LINES)]
        return {"vref": vref, "coarse": [c for c, _ in points], "fine": [f for _, f in points],
                "trim": list(self.trim_codes())}

    def _centre(self, decide, line, vref):
        """One fine code serves both slicers of a line, so it goes midway between their band middles,
        at the coarse setting where those middles lie closer together (less duty error)."""
        found = []
        for coarse in range(2):
            bands = [whole_band(~decide[line, edge, coarse, :, vref]) for edge in range(2)]
            if None not in bands:
                middles = [(band[0] + band[1]) / 2 for band in bands]
                found.append((abs(middles[0] - middles[1]), 1 - coarse, int(np.floor(sum(middles) / 2))))
        if not found:
            raise ModelError(f"line {line}: no whole failing band for both slicers at VREF code {vref}")
        _, coarse, fine = min(found)
        return coarse, fine

    def _vref_centre(self, decide, points):
        passing = np.ones(CODES, dtype=bool)
        for line, (coarse, fine) in enumerate(points):
            for edge in range(2):
                passing &= decide[line, edge, coarse, fine]
        runs = true_runs(passing)
        if not runs:
            raise ModelError("no VREF code passes at every line's centred point")
        low, high = max(runs, key=lambda run: run[1] - run[0])
        return (low + high) // 2

    # MARGINS

    def margins(self, codes, q, allowances=True, dll=True):
        """Timing (s) and voltage (V) margin of every slicer at the given codes: [line, edge].

        Without allowances the figures are the bare distances to the worst-case eye at VREF. With dll,
        each instant is moved by the master's static phase error where the clock delays do not hold it
        already (Params.added_shift)."""
        p = self.params
        vref = float(self.vrefs[codes["vref"]])
        spread = q * p.rj_clock_s + (p.fine_step_s / 2 + p.duty_error_s if allowances else 0.0)
        band = q * p.noise_input_v + (p.slicer_offset_residual_v + p.vref_step_v / 2 if allowances else 0.0)
        timing = np.empty((LINES, 2))
        voltage = np.empty((LINES, 2))
        for line in range(LINES):
            for edge in range(2):
                coarse, fine = codes["coarse"][line], codes["fine"][line]
                shift = float(p.added_shift(edge, coarse, fine)) if dll else 0.0
                tau = float(self.eye.fold(self.instant(line, edge, coarse, fine) + shift))
                margin = np.minimum(self.eye.one - (vref + band), (vref - band) - self.eye.nought)
                start = int(np.argmin(np.abs(self.eye.tau - tau)))
                run = open_run(self.eye.tau, margin, start) if margin[start] > 0 else None
                timing[line, edge] = -spread if run is None else min(tau - run[0], run[1] - tau) - spread
                near = np.linspace(tau - spread, tau + spread, 21)
                one, nought = self.eye.levels(near)
                voltage[line, edge] = np.min(np.minimum(one - vref, vref - nought)) - band
        return timing, voltage


class DecisionTable:
    """Slicer decision time against VREF and signed overdrive.

    Bilinear in VREF and in the log of the overdrive's size, within the columns of the same sign;
    below the smallest tabulated overdrive it extrapolates on the log (the regenerative law), above
    the largest and outside the VREF grid it holds the edge value. An infinite entry (no decision)
    makes every point that leans on it infinite."""

    def __init__(self, vrefs, overdrives, times):
        self.vrefs = np.asarray(vrefs, dtype=float)
        overdrives = np.asarray(overdrives, dtype=float)
        times = np.asarray(times, dtype=float)
        self.sides = {}
        for sign in (1, -1):
            columns = np.flatnonzero(np.sign(overdrives) == sign)
            order = columns[np.argsort(np.abs(overdrives[columns]))]
            self.sides[sign] = (np.log(np.abs(overdrives[order])), times[:, order])

    def __call__(self, vref, overdrive):
        vref, overdrive = np.broadcast_arrays(np.asarray(vref, dtype=float), np.asarray(overdrive, dtype=float))
        result = np.full(vref.shape, np.inf)
        row, row_weight = _bracket(self.vrefs, vref, extrapolate=False)
        for sign, (logs, times) in self.sides.items():
            chosen = np.sign(overdrive) == sign
            if not chosen.any():
                continue
            size = np.log(np.maximum(np.abs(overdrive[chosen]), 1e-9))
            if logs.size == 1:
                column, column_weight = np.zeros(size.shape, dtype=int), np.zeros(size.shape)
                times = np.hstack([times, times])
            else:
                column, column_weight = _bracket(logs, size, extrapolate=True)
            r, rw = row[chosen], row_weight[chosen]
            corners = [(r, column, (1 - rw) * (1 - column_weight)), (r, column + 1, (1 - rw) * column_weight),
                       (r + 1, column, rw * (1 - column_weight)), (r + 1, column + 1, rw * column_weight)]
            total = np.zeros(size.shape)
            blocked = np.zeros(size.shape, dtype=bool)
            for i, j, weight in corners:
                value = times[np.minimum(i, times.shape[0] - 1), j]
                used = weight != 0
                blocked |= used & np.isinf(value)
                total += np.where(used & np.isfinite(value), weight * np.where(np.isfinite(value), value, 0), 0)
            result[chosen] = np.where(blocked, np.inf, np.maximum(total, 0.0))
        return result


def _bracket(grid, x, extrapolate):
    """Index of the lower grid point and the weight of the upper one."""
    if grid.size == 1:
        return np.zeros(x.shape, dtype=int), np.zeros(x.shape)
    index = np.clip(np.searchsorted(grid, x, side="right") - 1, 0, grid.size - 2)
    weight = (x - grid[index]) / (grid[index + 1] - grid[index])
    high = 1.0
    low = -np.inf if extrapolate else 0.0
    return index, np.clip(weight, low, high)


def true_runs(flags):
    """(first, last) index of every run of True."""
    flags = np.asarray(flags, dtype=bool)
    runs, start = [], None
    for n, flag in enumerate(flags):
        if flag and start is None:
            start = n
        if not flag and start is not None:
            runs.append((start, n - 1))
            start = None
    if start is not None:
        runs.append((start, flags.size - 1))
    return runs


def whole_band(failing):
    """The widest run of failing codes that touches neither end of the range, or None."""
    inside = [run for run in true_runs(failing) if run[0] > 0 and run[1] < len(failing) - 1]
    return max(inside, key=lambda run: run[1] - run[0]) if inside else None
