import math

from . import spice
from .measure import MeasureError

HALF_PERIOD_PS = 625.0
FLOOR_OVERDRIVE_MV = 5.0
CODES = 128


# SLICER DECISION TABLE

def deadline_ps(found):
    """Latest q crossing the deserialiser still takes: its sampling edge, half a period after the slicer's
    clock edge, less the worse of its rising and falling setup at the d pin."""
    names = ("deser8_setup_rise_ps", "deser8_setup_fall_ps")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"slicer_decision_tb: no figure {', '.join(missing)}")
    setups = [found[name] for name in names]
    if not all(math.isfinite(value) and abs(value) < HALF_PERIOD_PS for value in setups):
        raise MeasureError(f"slicer_decision_tb: setup {setups} ps out of range")
    return HALF_PERIOD_PS - max(setups)


def parse_decisions(text, deadline):
    """The 'slicer_decision VREF_MV OD_MV RESULT' rows of a table run.

    RESULT is a time in ps, 'miss' or 'rail' (DQ outside the supply, not run). Returns
    ({(vref_mv, od_mv): ps or None}, [rail points]).
    """
    header = ["slicer_decision", "vref_mv", "od_mv", "decision_ps"]
    decisions, rails, headers, stated = {}, [], 0, None
    for line in text.splitlines():
        words = line.split()
        if line.startswith("slicer_decision_deadline_ps"):
            stated = _number(line.partition("=")[2], line)
            continue
        if not words or words[0] != "slicer_decision":
            continue
        if words == header:
            headers += 1
            continue
        if len(words) != 4:
            raise MeasureError(f"slicer decision row not understood: {line!r}")
        vref, overdrive = _number(words[1], line), _number(words[2], line)
        if overdrive == 0 or vref <= 0:
            raise MeasureError(f"slicer decision row out of range: {line!r}")
        key = (vref, overdrive)
        if key in decisions or key in rails:
            raise MeasureError(f"slicer decision row repeated: {line!r}")
        if words[3] == "rail":
            rails.append(key)
        elif words[3] == "miss":
            decisions[key] = None
        else:
            time = _number(words[3], line)
            if not 0 < time <= deadline:
                raise MeasureError(f"slicer decision {time} ps outside 0 to the {deadline:.1f} ps deadline: {line!r}")
            decisions[key] = time
    if headers != 1:
        raise MeasureError(f"slicer decision table: {headers} header lines, expected 1")
    if stated is None or abs(stated - deadline) > 0.01:
        raise MeasureError(f"slicer decision table ran to a {stated} ps deadline, not {deadline:.2f} ps")
    if not decisions:
        raise MeasureError("slicer decision table has no rows")
    return decisions, rails


def _number(word, line):
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"not a number {word!r} in {line!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"not a finite number {word!r} in {line!r}")
    return value


def floor_mv(decisions, overdrive=FLOOR_OVERDRIVE_MV):
    """Lowest VREF from which, at every tabulated VREF up to the top, a decision at +overdrive and at
    -overdrive is ready. Returns (floor in mV, True when that is the lowest VREF tabulated, so that the
    real floor may lie lower); (None, False) when the top VREF itself misses."""
    levels = sorted({vref for vref, od in decisions if abs(abs(od) - overdrive) < 1e-6}, reverse=True)
    if not levels:
        raise MeasureError(f"no {overdrive} mV decisions in the table")
    floor = None
    for vref in levels:
        keys = [(vref, sign * overdrive) for sign in (1, -1)]
        times = [decisions.get(key) for key in keys]
        if any(key in decisions and time is None for key, time in zip(keys, times)):
            break
        if any(key not in decisions for key in keys):
            raise MeasureError(f"VREF {vref} mV has a {overdrive} mV decision of one sign only")
        floor = vref
    if floor is None:
        return None, False
    return floor, floor == levels[-1]


def slicer_table(corner):
    """Decision time of the slicer against VREF and overdrive at one corner, from two runs of
    slicer_decision_tb: the deserialiser's setup (the deadline), then the table and its floor search."""
    # deferred, so that lane can import this module
    from .lane import set_param

    deck = (spice.ROOT / "benches/blocks/slicer_decision_tb.sp").read_text()
    found, _ = spice.run(spice.compose(set_param(deck, "mode", 1, "slicer_decision_tb"), corner.header,
                                       corner.netlist), corner.folder / "slicer_deadline", "slicer_deadline")
    deadline = round(deadline_ps(found), 2)
    text = set_param(set_param(deck, "mode", 0, "slicer_decision_tb"), "deadline_ps", f"{deadline:.2f}",
                     "slicer_decision_tb")
    _, log = spice.run(spice.compose(text, corner.header, corner.netlist), corner.folder / "slicer_decision",
                       "slicer_decision")
    decisions, rails = parse_decisions(log, deadline)
    floor, bounded = floor_mv(decisions)
    return {"corner": corner.name, "deadline_ps": deadline,
            "setup_ps": {"rise": found["deser8_setup_rise_ps"], "fall": found["deser8_setup_fall_ps"]},
            "vref_mv": sorted({vref for vref, _ in decisions}), "overdrive_mv": sorted({od for _, od in decisions}),
            "decision_ps": decisions, "rail": rails, "floor_mv": floor, "floor_at_table_end": bounded}


# VREF DAC TRANSFER

def parse_transfer(text):
    """The 'vref_dc CODE VOLTS' rows of vref_dc_tb: every code once, in order."""
    volts = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "vref_dc":
            continue
        if len(words) != 3:
            raise MeasureError(f"vref_dc row not understood: {line!r}")
        code, value = _number(words[1], line), _number(words[2], line)
        if code != int(code) or not 0 <= code < CODES or int(code) in volts:
            raise MeasureError(f"vref_dc code out of range or repeated: {line!r}")
        volts[int(code)] = value
    if len(volts) != CODES:
        raise MeasureError(f"vref_dc_tb gave {len(volts)} codes, expected {CODES}")
    return [volts[code] for code in range(CODES)]


def transfer_figures(volts):
    steps = [1e3 * (high - low) for low, high in zip(volts, volts[1:])]
    if min(steps) <= 0:
        code = steps.index(min(steps))
        raise MeasureError(f"VREF not monotonic: code {code} to {code + 1} steps {min(steps):.3f} mV")
    return {"code0_v": volts[0], "code127_v": volts[-1], "lsb_mv": 1e3 * (volts[-1] - volts[0]) / (CODES - 1),
            "step_max_mv": max(steps), "step_min_mv": min(steps), "volts": list(volts)}


def vref_transfer(corner):
    """VREF at all 128 codes from one dc sweep of vref_dc_tb: ends, mean step and the largest and smallest step."""
    deck = (spice.ROOT / "benches/blocks/vref_dc_tb.sp").read_text()
    _, log = spice.run(spice.compose(deck, corner.header, corner.netlist), corner.folder / "vref_dc", "vref_dc")
    return {"corner": corner.name} | transfer_figures(parse_transfer(log))
