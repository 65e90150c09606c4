from concurrent.futures import ThreadPoolExecutor

from .measure import MeasureError, read_wrdata, threshold_crossings
from .readback import master_phase_by_cycle, phase_line
from .spice import SimulationError, need, say

PERIOD_PS = 1250.0
QUARTER_PS = PERIOD_PS / 4
DUTY_CODES = (0, 64, 127)


def strobe_path(corner, vctrl, code, coarse):
    """Host pad strobe crossing to the sampling clocks on a settled cycle: rise is the rising strobe edge to
    clk rising, fall is the falling strobe edge to clkb rising."""
    found = corner.bench("strobe_path_tb", {"vc": f"{vctrl:.5f}", "code": code, "coarse": coarse},
                         tag=f"path_c{coarse}_{code}")
    rise, fall, rises = need(found, ["strobe_path_rise_ps", "strobe_path_fall_ps", "strobe_clk_rises_on_dqs_rise"],
                             "strobe_path_tb")
    if rises != 1:
        raise SimulationError("strobe_path_tb: clk does not rise on a rising strobe edge")
    name = f"path_c{coarse}_{code}"
    offsets, errors = master_phase(corner.folder / name / "strobe_master.txt", corner.vdd / 2)
    say(f"{name}: master phase error at each reference edge after the strobe's first edge (ns after it: ps): "
        + phase_line(offsets, errors))
    return rise, fall


def master_phase(path, threshold):
    """strobe_path_tb's master phase error at each reference edge after the strobe's first edge at the host
    pads, from the waveforms it writes."""
    wave = read_wrdata(path, ["v(xdll.refp)", "v(xdll.fb)", "v(dqst)", "v(dqsc)"])
    strobe = threshold_crossings(wave["time"], wave["v(dqst)"], wave["v(dqsc)"])
    if strobe.size == 0:
        raise MeasureError(f"{path}: the strobe never crosses at the host pads")
    return master_phase_by_cycle(wave["time"], wave["v(xdll.refp)"], wave["v(xdll.fb)"], threshold, strobe[0])


def strobe_table(corner, vctrl, codes=(0, 32, 64, 96, 127)):
    """Rise and fall delays at both coarse settings and the given fine codes, with the derived figures."""
    points = [(coarse, code) for coarse in (0, 1) for code in codes]
    with ThreadPoolExecutor(max_workers=3) as pool:
        results = list(pool.map(lambda point: strobe_path(corner, vctrl, point[1], point[0]), points))
    return derive(dict(zip(points, results)))


def derive(delays):
    """Figures of a table {(coarse, code): (rise_ps, fall_ps)} that holds codes 0, 64 and 127 at both settings.

    fine_range_ps[coarse]: code 127 less code 0, the smaller of the rise and fall spans.
    coarse_step_ps: coarse 1 less coarse 0 at one code and edge, the one farthest from T/4.
    duty_error_ps: the clkb rise's distance from half a period after the clk rise, fall less rise (the strobe's
    own edges are half a period apart at the pad), the largest in size at codes 0, 64 and 127 of both settings.
    monotonic: every delay grows with the code at both settings and edges.
    """
    codes = sorted({code for _, code in delays})
    for coarse in (0, 1):
        for code in codes:
            pair = delays.get((coarse, code))
            if pair is None or len(pair) != 2:
                raise SimulationError(f"strobe table: no rise and fall at coarse {coarse}, code {code}")
            if not all(isinstance(value, (int, float)) and value == value for value in pair):
                raise SimulationError(f"strobe table: {pair!r} at coarse {coarse}, code {code} is not two numbers")
    missing = [code for code in DUTY_CODES if code not in codes]
    if missing:
        raise SimulationError(f"strobe table: codes {missing} not measured")

    table = {"delays": dict(delays), "codes": codes}
    table["fine_range_ps"] = {coarse: min(delays[coarse, 127][edge] - delays[coarse, 0][edge] for edge in (0, 1))
                              for coarse in (0, 1)}
    steps = [delays[1, code][edge] - delays[0, code][edge] for code in codes for edge in (0, 1)]
    table["coarse_step_ps"] = max(steps, key=lambda step: abs(step - QUARTER_PS))
    duty = [delays[coarse, code][1] - delays[coarse, code][0] for coarse in (0, 1) for code in DUTY_CODES]
    table["duty_error_ps"] = max(duty, key=abs)
    table["monotonic"] = all(delays[coarse, high][edge] > delays[coarse, low][edge]
                             for coarse in (0, 1) for edge in (0, 1) for low, high in zip(codes, codes[1:]))
    return table
