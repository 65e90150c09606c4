import numpy as np

from .. import spice
from ..measure import MeasureError, read_wrdata
from ..spice import SimulationError, need
from .params import ParamsError, uniform_step

LAUNCH = 3e-9            # tlaunch of both pulse benches
BEFORE = 0.1e-9          # record kept from this long before the launch
AFTER = 3e-9             # and this long after it


def _record(path, names, zero):
    """Columns of a pulse bench's wrdata file on the launch's time axis, less the settled zero."""
    try:
        wave = read_wrdata(path, names)
    except MeasureError as err:
        raise SimulationError(str(err)) from None
    time = wave["time"] - LAUNCH
    keep = (time >= -BEFORE - 1e-15) & (time <= AFTER + 1e-15)
    try:
        uniform_step(time[keep], str(path))
    except ParamsError as err:
        raise SimulationError(str(err)) from None
    return np.round(time[keep], 16), [np.round(wave[name][keep] - zero, 7) for name in names]


def _figures(folder, name):
    log = folder / name / f"{name}.log"
    if not log.is_file():
        raise SimulationError(f"{log} missing")
    return spice.figures(log.read_text(errors="replace"))


def read_fields(folder):
    """Read pulses at the slicer input and the strobe's channel delay from a pulse_read_tb run folder."""
    rise, fall, zero = need(_figures(folder, "pulse_read_tb"),
                            ["pulse_strobe_delay_rise_ps", "pulse_strobe_delay_fall_ps", "pulse_read_zero_v"],
                            "pulse_read_tb")
    time, (victim, from_a, from_b) = _record(folder / "pulse_read_tb" / "pulse_read.txt",
                                             ["v(dq_v)", "v(dq_a)", "v(dq_b)"], zero)
    return {"read_time_s": time.tolist(), "read_zero_v": zero, "read_victim_v": victim.tolist(),
            "read_crosstalk_v": [from_a.tolist(), from_b.tolist()],
            "strobe_delay_rise_s": 1e-12 * rise, "strobe_delay_fall_s": 1e-12 * fall}


def write_fields(folder):
    """Write pulses at the memory pad from a pulse_write_tb run folder."""
    zero, = need(_figures(folder, "pulse_write_tb"), ["pulse_write_zero_v"], "pulse_write_tb")
    time, (victim, from_a, from_b) = _record(folder / "pulse_write_tb" / "pulse_write.txt",
                                             ["v(mv_v)", "v(mv_a)", "v(mv_b)"], zero)
    return {"write_time_s": time.tolist(), "write_zero_v": zero, "write_victim_v": victim.tolist(),
            "write_crosstalk_v": [from_a.tolist(), from_b.tolist()]}


def read_pulses(corner):
    """Run pulse_read_tb at the corner; read pulses and strobe delay as params fields."""
    corner.bench("pulse_read_tb")
    return read_fields(corner.folder)


def write_pulses(corner):
    """Run pulse_write_tb at the corner; write pulses as params fields."""
    corner.bench("pulse_write_tb")
    return write_fields(corner.folder)


# SLICER DECISION BENCH

def decision_log_fields(text):
    """Params fields from benches/blocks/slicer_decision_tb.sp in mode 0.

    Its grid lines read 'slicer_decision VREF_mV OD_mV PS', with 'miss' for a decision later than the
    deadline (no decision) and 'rail' where DQ would leave the supply; a rail point takes the value at
    the next smaller overdrive of its row and sign, which is never faster. Points off the grid (the
    floor bisection) are left out."""
    points, deadline = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["slicer_decision_deadline_ps"] and len(words) == 3:
            deadline = float(words[2])
        if words[:1] != ["slicer_decision"] or words[1:2] == ["vref_mv"] or len(words) == 1:
            continue
        if len(words) != 4:
            raise SimulationError(f"slicer_decision_tb: unreadable line '{line.strip()}'")
        try:
            vref, drive = round(float(words[1]) * 1e-3, 7), round(float(words[2]) * 1e-3, 7)
        except ValueError:
            raise SimulationError(f"slicer_decision_tb: unreadable line '{line.strip()}'") from None
        if words[3] in ("miss", "rail"):
            points[(vref, drive)] = words[3]
        else:
            try:
                points[(vref, drive)] = 1e-12 * float(words[3])
            except ValueError:
                raise SimulationError(f"slicer_decision_tb: unreadable line '{line.strip()}'") from None
    if deadline is None or not points:
        raise SimulationError("slicer_decision_tb: no deadline or no decision lines")
    drives = sorted({drive for _, drive in points})
    counts = {}
    for vref, _ in points:
        counts[vref] = counts.get(vref, 0) + 1
    vrefs = sorted(vref for vref, count in counts.items() if count == len(drives))
    if len(vrefs) < 2:
        raise SimulationError("slicer_decision_tb: fewer than two whole rows in the table")
    table = []
    for vref in vrefs:
        row = {}
        for sign in (-1, 1):
            side = sorted((drive for drive in drives if np.sign(drive) == sign), key=abs)
            last = None
            for drive in side:
                value = points[(vref, drive)]
                if value == "rail":
                    value = last
                elif value == "miss":
                    value = None
                row[drive] = value
                last = value
        table.append([row[drive] for drive in drives])
    return {"decision_vref_v": vrefs, "decision_overdrive_v": drives, "decision_time_s": table,
            "deser_deadline_s": 1e-12 * deadline}


def decision_bench(corner, ui_s=625e-12):
    """The deserialiser's setup (mode 1), then the decision table at the deadline it sets (mode 0).

    The slicer's q is taken by the deserialiser on the other clock, one UI after the slicer's own
    edge, so the deadline is one UI less the worse of the two setup figures."""
    setup = corner.bench("slicer_decision_tb", {"mode": 1}, tag="slicer_setup")
    rise, fall = need(setup, ["deser8_setup_rise_ps", "deser8_setup_fall_ps"], "slicer_decision_tb, mode 1")
    deadline = 1e12 * ui_s - max(rise, fall)
    corner.bench("slicer_decision_tb", {"mode": 0, "deadline_ps": f"{deadline:.1f}"}, tag="slicer_decision_tb")
    log = corner.folder / "slicer_decision_tb" / "slicer_decision_tb.log"
    return decision_log_fields(log.read_text(errors="replace"))
