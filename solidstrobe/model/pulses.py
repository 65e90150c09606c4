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
