"""One corner's block figures for the bus model.

Times are in seconds and voltages in volts unless the name says otherwise. The time origin of the
read pulses is the memory's source edge that launches the bit, and the strobe's source edge that
goes with it (edge-aligned read) is launched at the same instant.

| field | unit | meaning | bench |
|---|---|---|---|
| corner | | corner name | signoff |
| vdd_v | V | supply | signoff |
| ui_s | s | unit interval | 625 ps at 1.6 Gb/s |
| source | | how the file was made (runs, scripts) | |
| read_time_s | s | sample times of the read pulses, uniform step | pulse_read_tb |
| read_zero_v | V | settled zero at the slicer input | pulse_read_tb |
| read_victim_v | V | slicer input for one UI of a one from the memory's 40 ohm driver, above the settled zero | pulse_read_tb |
| read_crosstalk_v | V | victim's slicer input for one UI of a one on each neighbour, two rows | pulse_read_tb |
| write_time_s | s | sample times of the write pulses | pulse_write_tb |
| write_zero_v | V | settled zero at the memory pad | pulse_write_tb |
| write_victim_v | V | memory pad for one UI of a one into tx_predrv | pulse_write_tb |
| write_crosstalk_v | V | victim's memory pad for one UI of a one on each neighbour, two rows | pulse_write_tb |
| strobe_delay_rise_s | s | strobe source edge to the rising dqst - dqsc crossing at the host pad | pulse_read_tb |
| strobe_delay_fall_s | s | the same for the falling strobe edge | pulse_read_tb |
| clock_fine_codes | | fine deskew codes at which the sampling clock was measured, rising, 0 and 127 included | strobe_path_tb |
| clock_delay_s | s | host pad strobe crossing to sampling clock, [edge R, F][coarse 0, 1][code] | strobe_path_tb |
| duty_error_s | s | sampling clock duty error, worst over the measured codes | strobe_path_tb |
| fine_step_s | s | largest fine deskew step in size, the largest of fine_carry_step_s where that is given | deskew_step_tb |
| fine_carry_codes | | low code of each major carry measured, 15, 31, ... 111 (optional) | deskew_step_tb |
| fine_carry_step_s | s | delay step from each low code to the next, [carry][edge R, F] (optional) | deskew_step_tb |
| line_skew_s | s | sampling instant of each of the nine lines against line 0 (model assumption) | none |
| vref_codes | | VREF DAC codes measured, rising, 0 and 127 included | vref_dc_tb, vref_dac_tb |
| vref_v | V | VREF at those codes | vref_dc_tb, vref_dac_tb |
| vref_step_v | V | largest VREF step | vref_dac_tb |
| slicer_offset_untrimmed_v | V | each slicer's trip point at trim code 32, 18 values (model assumption) | slicer.sp spread |
| slicer_offset_residual_v | V | worst trip point left after trim | slicer.sp |
| trim_step_v | V | mean trim step, (trip at 63 - trip at 0) / 63 | slicer_tb |
| decision_vref_v | V | VREF grid of the decision-time table, rising | slicer_decision_tb |
| decision_overdrive_v | V | signed overdrive (DQ - VREF) grid, rising, no zero | slicer_decision_tb |
| decision_time_s | s | clock edge to q at [vref][overdrive]; null where it misses the deadline | slicer_decision_tb |
| deser_deadline_s | s | latest decision after the slicer's clock edge that deser8 still takes: UI less its setup | slicer_decision_tb, mode 1 |
| dll_lock_ns | ns | master DLL lock time from the start voltage | dll_master_tb |
| clock_delay_closed_loop | | true where clock_delay_s was measured behind a running master, so it already holds the master's static phase error and the DLL term is not added (optional, false) | strobe_path_tb |
| dll_phase_error_s | s | master's static phase error, signed, positive when the line is longer than the period (optional) | dll_master_tb |
| dll_tracked_s | s | starved cells ahead of the sampling clock at every code: the slave segment and the deskew's reference segment (optional) | dll_master_tb, deskew_step_tb |
| dll_fine_codes | | fine codes at which the deskew's fine cells were measured, rising, two or more (optional) | deskew_step_tb |
| dll_fine_cells_s | s | delay of the deskew's fine cells at those codes, linear between them and beyond (optional) | deskew_step_tb |
| rj_clock_s | s | random jitter of the sampling clock, rms (assumption, 2 ps) | none |
| noise_input_v | V | random noise at the slicer input, rms (assumption, 1.5 mV) | none |
"""

import json
import math
from dataclasses import MISSING, asdict, dataclass, fields
from pathlib import Path

import numpy as np

LINES = 9
SLICERS = 2 * LINES
CODES = 128


class ParamsError(ValueError):
    pass


@dataclass
class Params:
    corner: str
    vdd_v: float
    ui_s: float
    source: str
    read_time_s: list
    read_zero_v: float
    read_victim_v: list
    read_crosstalk_v: list
    write_time_s: list
    write_zero_v: float
    write_victim_v: list
    write_crosstalk_v: list
    strobe_delay_rise_s: float
    strobe_delay_fall_s: float
    clock_fine_codes: list
    clock_delay_s: list
    duty_error_s: float
    fine_step_s: float
    line_skew_s: list
    vref_codes: list
    vref_v: list
    vref_step_v: float
    slicer_offset_untrimmed_v: list
    slicer_offset_residual_v: float
    trim_step_v: float
    decision_vref_v: list
    decision_overdrive_v: list
    decision_time_s: list
    deser_deadline_s: float
    dll_lock_ns: float
    rj_clock_s: float = 2e-12
    noise_input_v: float = 1.5e-3
    fine_carry_codes: list = None
    fine_carry_step_s: list = None
    clock_delay_closed_loop: bool = False
    dll_phase_error_s: float = None
    dll_tracked_s: float = None
    dll_fine_codes: list = None
    dll_fine_cells_s: list = None

    def __post_init__(self):
        validate(self)

    # DERIVED FIGURES

    def vref(self, code):
        """VREF in volts at one code or an array of codes, linear between the measured codes."""
        return np.interp(code, self.vref_codes, self.vref_v)

    def clock_delay(self, edge, coarse, fine):
        """Host pad strobe crossing to sampling clock at (edge, coarse, fine), linear between measured codes."""
        return np.interp(fine, self.clock_fine_codes, np.asarray(self.clock_delay_s)[edge, coarse])

    def has_dll_term(self):
        return self.dll_phase_error_s is not None

    def adds_dll_term(self):
        """Whether the sampling instants still need the master's static phase error added."""
        return not self.clock_delay_closed_loop

    def dll_shift(self, edge, coarse, fine):
        """Move of the sampling instant by the master's static phase error: the error as a fraction of the
        period times every starved cell's delay on the way to the slicer (slave and reference segments,
        the coarse segment when in, the fine cells at the code). Positive is later."""
        if not self.has_dll_term():
            raise ParamsError("no DLL term: dll_phase_error_s and the tracked delays are not in this parameter file")
        coarse_segment = self.clock_delay(edge, 1, fine) - self.clock_delay(edge, 0, fine)
        tracked = self.dll_tracked_s + coarse * coarse_segment + self.fine_cells(fine)
        return self.dll_phase_error_s / (2 * self.ui_s) * tracked

    def added_shift(self, edge, coarse, fine):
        """The part of dll_shift that the sampling instants still need: none where the clock delays were
        measured behind a running master."""
        return self.dll_shift(edge, coarse, fine) if self.adds_dll_term() else 0.0

    def fine_cells(self, fine):
        """Delay of the deskew's fine cells, linear between the measured codes. Beyond them it goes on along
        the line to the first code at least 8 codes in, because the two codes of a carry lie one apart."""
        codes, delays = np.asarray(self.dll_fine_codes, dtype=float), np.asarray(self.dll_fine_cells_s)
        low = min(int(np.searchsorted(codes, codes[0] + 8)), codes.size - 1)
        high = max(int(np.searchsorted(codes, codes[-1] - 8, side="right")) - 1, 0)
        fine = np.asarray(fine, dtype=float)
        below = delays[0] + (fine - codes[0]) * (delays[low] - delays[0]) / (codes[low] - codes[0])
        above = delays[-1] + (fine - codes[-1]) * (delays[-1] - delays[high]) / (codes[-1] - codes[high])
        return np.where(fine < codes[0], below, np.where(fine > codes[-1], above, np.interp(fine, codes, delays)))

    def strobe_delay(self, edge):
        return self.strobe_delay_fall_s if edge else self.strobe_delay_rise_s

    def read_pulses(self):
        """Time axis and the rows victim, neighbour, neighbour at the slicer input."""
        return np.asarray(self.read_time_s), np.vstack([self.read_victim_v, *self.read_crosstalk_v])

    def write_pulses(self):
        return np.asarray(self.write_time_s), np.vstack([self.write_victim_v, *self.write_crosstalk_v])

    # FILES

    def save(self, path):
        text = json.dumps(asdict(self), indent=1, allow_nan=False)
        Path(path).write_text(text + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text(), parse_constant=_reject_constant)
        except FileNotFoundError:
            raise ParamsError(f"{path}: no such file") from None
        except (json.JSONDecodeError, UnicodeDecodeError) as err:
            raise ParamsError(f"{path}: not JSON ({err})") from None
        if not isinstance(data, dict):
            raise ParamsError(f"{path}: expected one JSON object")
        try:
            return cls.from_dict(data)
        except ParamsError as err:
            raise ParamsError(f"{path}: {err}") from None

    @classmethod
    def from_dict(cls, data):
        known = {field.name for field in fields(cls)}
        required = {field.name for field in fields(cls) if field.default is MISSING}
        missing = sorted(required - set(data))
        if missing:
            raise ParamsError(f"missing field {', '.join(missing)}")
        unknown = sorted(set(data) - known)
        if unknown:
            raise ParamsError(f"unknown field {', '.join(unknown)}")
        return cls(**data)


def _reject_constant(name):
    raise ParamsError(f"{name} is not a number")


# VALIDATION

def _array(params, name, shape=None, allow_none=False):
    value = getattr(params, name)
    try:
        if allow_none:
            value = [[math.inf if x is None else x for x in row] for row in value]
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ParamsError(f"{name}: not an array of numbers") from None
    if np.any(np.isnan(array)) or (not allow_none and np.any(np.isinf(array))):
        raise ParamsError(f"{name}: NaN or infinite value")
    if shape is not None:
        if array.ndim != len(shape) or any(want is not None and got != want for got, want in zip(array.shape, shape)):
            want = " x ".join("n" if s is None else str(s) for s in shape)
            raise ParamsError(f"{name}: expected shape {want}, got {' x '.join(map(str, array.shape)) or 'a scalar'}")
    return array


def _number(params, name, low=None, high=None):
    value = getattr(params, name)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamsError(f"{name}: expected a number, got {value!r}")
    if math.isnan(value) or math.isinf(value):
        raise ParamsError(f"{name}: NaN or infinite value")
    if (low is not None and value < low) or (high is not None and value > high):
        raise ParamsError(f"{name}: {value:g} outside {low:g} to {high:g}")
    return float(value)


def uniform_step(time, name):
    """The step of a uniform time axis; raises ParamsError otherwise."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 3:
        raise ParamsError(f"{name}: needs at least three samples")
    steps = np.diff(time)
    step = float(np.mean(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-3 * step:
        raise ParamsError(f"{name}: time step not uniform ({np.min(steps):.4g} to {np.max(steps):.4g} s)")
    return step


def _together(params, names):
    given = [name for name in names if getattr(params, name) is not None]
    if given and len(given) != len(names):
        missing = [name for name in names if name not in given]
        raise ParamsError(f"{', '.join(missing)}: missing beside {', '.join(given)}")


def _rising(array, name):
    if np.any(np.diff(array) <= 0):
        raise ParamsError(f"{name}: not strictly rising")


def validate(params):
    if not isinstance(params.corner, str) or not params.corner:
        raise ParamsError("corner: expected a name")
    if not isinstance(params.source, str):
        raise ParamsError("source: expected text")
    _number(params, "vdd_v", 0.5, 2.0)
    ui = _number(params, "ui_s", 1e-12, 1e-8)

    # pulses
    for side in ("read", "write"):
        time = _array(params, f"{side}_time_s", (None,))
        step = uniform_step(time, f"{side}_time_s")
        if time[-1] - time[0] < 4 * ui:
            raise ParamsError(f"{side}_time_s: record shorter than 4 UI")
        if step > ui / 10:
            raise ParamsError(f"{side}_time_s: step {step:g} s coarser than UI/10")
        _number(params, f"{side}_zero_v", -2.0, 2.0)
        _array(params, f"{side}_victim_v", (time.size,))
        _array(params, f"{side}_crosstalk_v", (2, time.size))

    # strobe and sampling clock
    _number(params, "strobe_delay_rise_s", 0, 1e-8)
    _number(params, "strobe_delay_fall_s", 0, 1e-8)
    codes = _array(params, "clock_fine_codes", (None,))
    _rising(codes, "clock_fine_codes")
    if codes[0] != 0 or codes[-1] != CODES - 1 or np.any(codes != np.round(codes)):
        raise ParamsError("clock_fine_codes: whole codes from 0 to 127")
    _array(params, "clock_delay_s", (2, 2, codes.size))
    if not isinstance(params.clock_delay_closed_loop, bool):
        raise ParamsError(f"clock_delay_closed_loop: expected true or false, got {params.clock_delay_closed_loop!r}")
    _number(params, "duty_error_s", 0, ui)
    _number(params, "fine_step_s", 0, ui)
    _array(params, "line_skew_s", (LINES,))
    _together(params, ("fine_carry_codes", "fine_carry_step_s"))
    if params.fine_carry_codes is not None:
        carries = _array(params, "fine_carry_codes", (None,))
        _rising(carries, "fine_carry_codes")
        if np.any(carries != np.round(carries)) or carries[0] < 0 or carries[-1] > CODES - 2:
            raise ParamsError("fine_carry_codes: whole codes from 0 to 126")
        steps = _array(params, "fine_carry_step_s", (carries.size, 2))
        if np.any(np.abs(steps) > ui):
            raise ParamsError("fine_carry_step_s: a step larger than a UI")
        if abs(np.max(np.abs(steps)) - params.fine_step_s) > 1e-15:
            raise ParamsError(f"fine_step_s: {params.fine_step_s:g} s is not the largest carry step "
                              f"({np.max(np.abs(steps)):g} s)")

    # VREF and slicer
    vcodes = _array(params, "vref_codes", (None,))
    _rising(vcodes, "vref_codes")
    if vcodes[0] != 0 or vcodes[-1] != CODES - 1 or np.any(vcodes != np.round(vcodes)):
        raise ParamsError("vref_codes: whole codes from 0 to 127")
    volts = _array(params, "vref_v", (vcodes.size,))
    _rising(volts, "vref_v")
    _number(params, "vref_step_v", 0, 0.1)
    _array(params, "slicer_offset_untrimmed_v", (SLICERS,))
    _number(params, "slicer_offset_residual_v", 0, 0.1)
    _number(params, "trim_step_v", 1e-5, 0.05)
    grid_vref = _array(params, "decision_vref_v", (None,))
    _rising(grid_vref, "decision_vref_v")
    grid_drive = _array(params, "decision_overdrive_v", (None,))
    _rising(grid_drive, "decision_overdrive_v")
    if np.any(grid_drive == 0):
        raise ParamsError("decision_overdrive_v: zero overdrive has no decision time")
    if not (np.any(grid_drive > 0) and np.any(grid_drive < 0)):
        raise ParamsError("decision_overdrive_v: needs both signs")
    table = _array(params, "decision_time_s", (grid_vref.size, grid_drive.size), allow_none=True)
    if np.any(table <= 0):
        raise ParamsError("decision_time_s: times must be positive")
    _number(params, "deser_deadline_s", 0, 2 * ui)

    # DLL and noise
    _number(params, "dll_lock_ns", 0, 1e6)
    _together(params, ("dll_phase_error_s", "dll_tracked_s", "dll_fine_codes", "dll_fine_cells_s"))
    if params.dll_phase_error_s is not None:
        _number(params, "dll_phase_error_s", -ui, ui)
        _number(params, "dll_tracked_s", 0, 4 * ui)
        fine = _array(params, "dll_fine_codes", (None,))
        _rising(fine, "dll_fine_codes")
        if fine.size < 2 or fine[0] < 0 or fine[-1] > CODES - 1 or np.any(fine != np.round(fine)):
            raise ParamsError("dll_fine_codes: two or more whole codes within 0 to 127")
        cells = _array(params, "dll_fine_cells_s", (fine.size,))
        if np.any(cells <= 0) or np.any(cells > 4 * ui):
            raise ParamsError("dll_fine_cells_s: delays must lie between 0 and 4 UI")
    _number(params, "rj_clock_s", 0, ui)
    _number(params, "noise_input_v", 0, 0.1)
