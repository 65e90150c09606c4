import numpy as np

from .bus import Bus
from .eye import MAX_LOW, Eye, bus_pulses
from .params import LINES

Q_1E12 = 7.03


def budget(params, codes=None, q=Q_1E12):
    """Timing and voltage margin of the byte at the trained codes (the model's own if none given).

    The worst slicer sets each figure. Timing: the smaller side of the trained point to the edge of
    the worst-case DBI eye, taken at VREF widened by q times the input noise, the residual offset and
    half a VREF step, less q times the clock's random jitter, half a fine step and the duty error, with
    each sampling instant moved by the DLL's static phase error where the clock delays do not hold it.
    Voltage: the smaller opening at VREF over the trained point moved by that timing allowance,
    less the same voltage allowance."""
    bus = Bus(params)
    codes = bus.train() if codes is None else codes
    timing, voltage = bus.margins(codes, q)
    worst_t = np.unravel_index(np.argmin(timing), timing.shape)
    worst_v = np.unravel_index(np.argmin(voltage), voltage.shape)
    shifts = [1e12 * float(params.added_shift(edge, codes["coarse"][line], codes["fine"][line]))
              for line in range(LINES) for edge in range(2)]
    return {
        "timing_margin_ui": float(timing[worst_t] / params.ui_s),
        "voltage_margin_mv": float(1e3 * voltage[worst_v]),
        "timing_worst_slicer": int(2 * worst_t[0] + worst_t[1]),
        "dll_shift_ps": shifts,
        "dll_shift_worst_ps": shifts[2 * worst_t[0] + worst_t[1]],
        "voltage_worst_slicer": int(2 * worst_v[0] + worst_v[1]),
        "codes": codes,
        "q": q,
    } | write_eye(params)


def write_eye(params):
    """Worst-case DBI eye at the memory pad, at half the settled one level."""
    time, rows = params.write_pulses()
    eye = Eye(time, bus_pulses(rows[0], rows[1:]), params.ui_s, params.write_zero_v, MAX_LOW)
    return {"write_eye_height_mv": 1e3 * eye.height()[0], "write_eye_width_ui": eye.width(eye.mid)}


def sampling_margins(params, codes):
    """Each slicer's smaller side to the worst-case DBI eye at VREF, with no noise, allowance or DLL term:
    seconds, [line, edge]. The lane prints these beside the transistor sampling margins; its read runs its
    own master, as strobe_path_tb does, so both already hold the master's static phase error."""
    timing, _ = Bus(params).margins(codes, 0.0, allowances=False, dll=False)
    return timing


def assumptions(params, q=Q_1E12):
    return [
        f"estimate at 1e-12 (Q = {q}), peak-distortion eye over the bytes DBI allows, model",
        f"random jitter {params.rj_clock_s * 1e12:g} ps rms on the sampling clock, noise "
        f"{params.noise_input_v * 1e3:g} mV rms at the slicer input, both assumed",
        f"residual offset {params.slicer_offset_residual_v * 1e3:g} mV, VREF step {params.vref_step_v * 1e3:g} mV, "
        f"fine step {params.fine_step_s * 1e12:g} ps, duty error {params.duty_error_s * 1e12:g} ps",
        dll_line(params),
        "crosstalk from the two adjacent lines of a ring DQ0..DQ7, DBI; per-line skew assumed "
        f"({', '.join(f'{s * 1e12:+g}' for s in params.line_skew_s)} ps)",
    ]


def dll_line(params):
    if not params.adds_dll_term():
        return ("no DLL term: the sampling-clock delays come from strobe_path_tb behind its own running master, so "
                "they already hold the master's static phase error")
    if not params.has_dll_term():
        return "no DLL term: this parameter file holds no static phase error"
    return (f"DLL static phase error {params.dll_phase_error_s * 1e12:+g} ps of the {2 * params.ui_s * 1e12:g} ps "
            f"period moves each sampling instant by that fraction of its tracked delay (slave and reference "
            f"segments {params.dll_tracked_s * 1e12:g} ps, the coarse segment when in, the fine cells)")
