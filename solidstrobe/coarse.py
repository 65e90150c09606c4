from concurrent.futures import ThreadPoolExecutor

from .decks import UI
from .measure import MeasureError
from .model import pulses
from .model.budget import Q_1E12
from .model.centre import flip_margin
from .model.eye import MAX_LOW, Eye, bus_pulses
from .model.params import Params
from .spice import CPU_SECONDS, figure, need, say


def coarse_steps(found):
    """coarse_pair_tb's steps (s), rising and falling input edge, each checked to be a delay under one UI."""
    steps = []
    for name in ("coarse_step_rise_ps", "coarse_step_fall_ps"):
        value, = need(found, [name], "coarse_pair_tb")
        if not 0 < value < 1e12 * UI:
            raise MeasureError(f"coarse_pair_tb: {name} = {value:g} ps is not between 0 and one UI")
        steps.append(1e-12 * value)
    return steps


def read_eye(fields):
    """Worst-case DBI eye of a line of the byte from pulse_read_tb's fields."""
    rows = bus_pulses(fields["read_victim_v"], fields["read_crosstalk_v"])
    return Eye(fields["read_time_s"], rows, UI, fields["read_zero_v"], MAX_LOW)


def coarse(corner):
    """The coarse pair on transistors and the model's centring on it: the margin that training's flip of
    the coarse bit leaves at the eye's mid level, less the clock's random jitter at 1e-12."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        pair = pool.submit(corner.bench, "coarse_pair_tb")
        fields = pulses.read_pulses(corner)
        found = pair.result()
    steps = coarse_steps(found)
    eye = read_eye(fields)
    spread = Q_1E12 * Params.rj_clock_s
    margin = flip_margin(eye, eye.mid, steps, spread)
    figure("coarse_flip_margin_ui", margin / UI)
    figure("info_coarse_step_rise_ps", 1e12 * steps[0])
    figure("info_coarse_step_fall_ps", 1e12 * steps[1])
    figure("info_coarse_vctrl_v", 1e-3 * need(found, ["coarse_vctrl_mv"], "coarse_pair_tb")[0])
    figure("info_coarse_eye_width_ui", eye.width(eye.mid))
    figure("info_coarse_cpu_s", sum(CPU_SECONDS.values()))
    say(f"model: coarse flip margin at VREF {eye.mid:.3f} V (the eye's mid level), less {1e12 * spread:.1f} ps "
        f"of clock jitter at Q = {Q_1E12}; worst-case DBI eye from pulse_read_tb, steps from coarse_pair_tb")
