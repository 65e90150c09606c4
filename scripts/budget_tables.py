"""Read budget, write eye and energy of the model beside the transistors, from the lane and blocks runs."""
import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from solidstrobe.model.budget import Q_1E12, write_eye  # noqa: E402
from solidstrobe.model.bus import Bus  # noqa: E402
from solidstrobe.model.params import Params, ParamsError  # noqa: E402

CORNERS = ("tt", "ss", "ff")
LANE_RUN = "build/lane_{corner}/spec/lane/{corner}"
BLOCKS_RUN = "build/blocks_{corner}/spec/blocks/{corner}"
RUNS_LINE = ("run D (`signoff sim signoff/solidstrobe.toml lane --corner C`, 2026-12-20 15:52, build/lane_C) and "
             "run E (`... blocks --corner C`, 16:57, build/blocks_C)")
LIMIT_PCT = 10.0
LANE_LINE = 0
TRIM_ZERO = 32

# strobe driver, strobe receiver and DLL are charged one eighth to the bit
READ_SHARES = {"rx": 1.0, "vref": 1.0, "dll": 1 / 8, "strx": 1 / 8, "io": 1.0}
WRITE_SHARES = {"tx": 1.0, "stx": 1 / 8}

# energy estimate made before design, tt, pJ/bit
ENERGY_ESTIMATE = {"tx": 0.8, "rx": 0.3, "vref": 0.15, "strobe": 0.5, "io": None}


class BudgetError(Exception):
    pass


# ARITHMETIC

def difference_pct(model, reference):
    """Model less reference, in percent of the reference's size."""
    if reference == 0:
        if model == 0:
            return 0.0
        return math.copysign(math.inf, model)
    return 100.0 * (model - reference) / abs(reference)


def over_limit(pct, limit=LIMIT_PCT):
    return abs(pct) > limit


def smaller_side(before, after):
    return min(before, after)


def half_spacing_error(rise_ps, fall_ps):
    """Each slicer's share of the sampling clocks' spacing error, as the model's duty allowance counts it."""
    return abs(fall_ps - rise_ps) / 2


def trimmed_residual(trip_mv, trim_code, step_mv):
    return abs(trip_mv + (trim_code - TRIM_ZERO) * step_mv)


def energy_pj(charge_c, vdd, share, bits):
    if charge_c > 0 or not math.isfinite(charge_c):
        raise BudgetError(f"supply charge {charge_c:g} C is not a delivered charge")
    if bits <= 0:
        raise BudgetError("no bits to charge energy to")
    return -charge_c * vdd * share / bits * 1e12


def largest_code_differences(model, logic, names):
    """Codes that differ, largest difference first: (name, model, logic)."""
    differ = [(name, model[name], logic[name]) for name in names if model[name] != logic[name]]
    return sorted(differ, key=lambda item: (-abs(item[1] - item[2]), item[0]))


# READING THE RUNS

def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise BudgetError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise BudgetError(f"{path}: not text") from None


def figures(path, numbers_only=False):
    """`name = number` lines; a line of that form whose value is no number fails. With numbers_only,
    every non-blank line other than # comments must be one."""
    found = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if not match:
            if numbers_only and line.strip() and not line.lstrip().startswith("#"):
                raise BudgetError(f"{path}:{number}: unreadable line {line!r}")
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BudgetError(f"{path}:{number}: {match.group(1)} is not a number ({match.group(2)!r})") from None
        if not math.isfinite(value):
            raise BudgetError(f"{path}:{number}: {match.group(1)} is not finite")
        found[match.group(1)] = value
    return found


def need(found, names, source):
    missing = [name for name in names if name not in found]
    if missing:
        raise BudgetError(f"{source} lacks {', '.join(missing)}")
    return [found[name] for name in names]


def lane_codes_line(path):
    """Strobe path delays and trim of the transistor lane, from its codes line."""
    text = read_text(path)
    match = re.search(r"trim (\d+), vref (\d+); strobe path (-?[\d.]+) ps rise, (-?[\d.]+) ps fall", text)
    if not match:
        raise BudgetError(f"{path} has no 'lane codes ... strobe path R ps rise, F ps fall' line")
    return {"trim": int(match.group(1)), "vref": int(match.group(2)),
            "rise_ps": float(match.group(3)), "fall_ps": float(match.group(4))}


def meas_window(path, name):
    """from and to of the deck's `meas tran NAME integ ...` line, seconds."""
    match = re.search(rf"meas tran {name} integ \S+ from=(\S+) to=(\S+)", read_text(path))
    if not match:
        raise BudgetError(f"{path} has no 'meas tran {name} integ' line")
    return float(match.group(1)), float(match.group(2))


def load_params(path):
    try:
        return Params.load(path)
    except ParamsError as err:
        raise BudgetError(str(err)) from None


def collect(corner, root=ROOT):
    lane = root / LANE_RUN.format(corner=corner)
    blocks = root / BLOCKS_RUN.format(corner=corner)
    lane_log = figures(lane / "command.log")
    blocks_log = figures(blocks / "command.log")
    params = load_params(lane / "model_params.json")
    model_codes = figures(lane / "tables" / "tables.txt", numbers_only=True)
    logic_codes = figures(lane / "logic" / "codes.txt", numbers_only=True)
    code_names = (["vref"] + [f"coarse_{line}" for line in range(9)] + [f"fine_{line}" for line in range(9)]
                  + [f"trim_{slicer}" for slicer in range(18)])
    need(model_codes, code_names, lane / "tables" / "tables.txt")
    need(logic_codes, code_names, lane / "logic" / "codes.txt")
    trip_mv, = need(figures(lane / "trip" / "trip.log"), ["trip_untrimmed_mv"], lane / "trip" / "trip.log")
    static_ps, = need(figures(lane / "dll_master_tb" / "dll_master_tb.log"), ["dll_static_phase_error_ps"],
                      lane / "dll_master_tb" / "dll_master_tb.log")
    read_charges = dict(zip(READ_SHARES, need(figures(lane / "read_0" / "read_0.log"),
                                               [f"read_charge_{name}" for name in READ_SHARES],
                                               lane / "read_0" / "read_0.log")))
    write_charges = dict(zip(WRITE_SHARES, need(figures(lane / "write" / "write.log"),
                                                 [f"write_charge_{name}" for name in WRITE_SHARES],
                                                 lane / "write" / "write.log")))
    read_window = meas_window(lane / "read_0" / "read_0.sp", "q_rx")
    write_window = meas_window(lane / "write" / "write.sp", "q_tx")
    return {"corner": corner, "lane": lane_log, "blocks": blocks_log, "params": params,
            "model_codes": model_codes, "logic_codes": logic_codes, "code_names": code_names,
            "lane_codes": lane_codes_line(lane / "command.log"), "trip_mv": trip_mv, "static_ps": static_ps,
            "read_charges": read_charges, "write_charges": write_charges,
            "read_bits": (read_window[1] - read_window[0]) / params.ui_s,
            "write_bits": (write_window[1] - write_window[0]) / params.ui_s}


# MODEL FIGURES

def model_sides(bus, codes, line, edge):
    """Model's distances from the sampling instant back and forward to its worst-case eye at VREF, s."""
    instant = bus.instant(line, edge, codes["coarse"][line], codes["fine"][line])
    tau = float(bus.eye.fold(instant))
    run = bus.eye.edges(float(bus.vrefs[codes["vref"]]))
    if run is None or not run[0] < tau < run[1]:
        raise BudgetError(f"{bus.params.corner}: the model's sampling point of line {line} lies outside its eye")
    return tau - run[0], run[1] - tau


def model_figures(run):
    params, logic = run["params"], run["logic_codes"]
    codes = {"vref": int(logic["vref"]), "coarse": [int(logic[f"coarse_{n}"]) for n in range(9)],
             "fine": [int(logic[f"fine_{n}"]) for n in range(9)]}
    bus = Bus(params)
    timing, voltage = bus.margins(codes, Q_1E12, dll=params.has_dll_term())
    sides = [model_sides(bus, codes, LANE_LINE, edge) for edge in (0, 1)]
    shifts = None
    if params.has_dll_term() and params.adds_dll_term():
        shifts = [1e12 * float(params.dll_shift(edge, codes["coarse"][LANE_LINE], codes["fine"][LANE_LINE]))
                  for edge in (0, 1)]
    return {"write": write_eye(params), "timing_ps": [1e12 * timing[LANE_LINE, edge] for edge in (0, 1)],
            "dll_shift_ps": shifts,
            "voltage_mv": [1e3 * voltage[LANE_LINE, edge] for edge in (0, 1)],
            "sides_ps": [(1e12 * before, 1e12 * after) for before, after in sides],
            "worst_eye_mv": 1e3 * bus.eye.height()[0],
            "worst_width_ui": bus.eye.width(float(bus.vrefs[codes["vref"]]))}


# TABLES

def number(value, digits=3):
    if value is None:
        return "none"
    return f"{value:.{digits}g}" if abs(value) < 10 ** digits else f"{value:.0f}"


def pct_text(pct):
    if math.isinf(pct):
        return "no reference"
    return f"{pct:+.1f} %"


def row(item, model, transistors, source, note=""):
    pct = difference_pct(0.0 if model is None else model, transistors)
    flag = "**yes**" if over_limit(pct) else "no"
    shown = f"{number(transistors)}{f' ({note})' if note else ''}"
    return f"| {item} | {number(model)} | {shown} | {pct_text(pct)} | {flag} | {source} |", over_limit(pct), item


def read_table(run, model):
    lane, params, codes = run["lane"], run["params"], run["lane_codes"]
    rows = []
    height, width = need(lane, ["info_model_eye_height_mv", "info_model_eye_width_ui"], "lane command.log")
    t_height, t_width = need(lane, ["info_read_eye_height_mv", "info_read_eye_width_ui"], "lane command.log")
    rows.append(row("eye height at the slicer input, compared bits (mV)", height, t_height, "read_0, extracted lines"))
    rows.append(row("eye width at VREF, compared bits (UI)", width, t_width, "read_0, extracted lines"))
    for edge, side in enumerate("rf"):
        margin, = need(lane, [f"info_model_margin_{side}_ps"], "lane command.log")
        before, after = need(lane, [f"info_read_margin_{side}_before_ps", f"info_read_margin_{side}_after_ps"],
                             "lane command.log")
        model_before, model_after = model["sides_ps"][edge]
        rows.append(row(f"sampling margin, slicer {side.upper()}, smaller side (ps)", margin,
                        smaller_side(before, after), "read_0, extracted lines",
                        f"before {number(before, 4)} / after {number(after, 4)}, model "
                        f"{number(model_before, 4)} / {number(model_after, 4)}"))
    offset, = need(lane, ["info_strobe_path_lane_offset_ps"], "lane command.log")
    rows.append(row("sampling edge from the strobe path bench's delay (ps)", None, offset, "read_0 against path_*"))
    rows.append(row("duty error, half the clocks' spacing error (ps)", 1e12 * params.duty_error_s,
                    half_spacing_error(codes["rise_ps"], codes["fall_ps"]), "strobe path at the lane's codes",
                    f"rise {codes['rise_ps']:.1f} / fall {codes['fall_ps']:.1f} ps"))
    phase, = need(lane, ["info_master_phase_error_ps"], "lane command.log")
    rows.append(row("DLL phase error at the start of data (ps)", None, abs(phase), "read_0, extracted lines"))
    static = 1e12 * params.dll_phase_error_s if params.has_dll_term() else None
    rows.append(row("DLL static phase error at lock (ps)", static, run["static_ps"], "dll_master_tb, extracted lines"))
    step_mv = 1e3 * params.trim_step_v
    residual = trimmed_residual(run["trip_mv"], codes["trim"], step_mv)
    rows.append(row("residual offset after trim (mV)", 1e3 * params.slicer_offset_residual_v, residual,
                    "trip at the lane's trim, schematic", f"trim {codes['trim']}"))
    model_codes, logic_codes = run["model_codes"], run["logic_codes"]
    for name, label in (("vref", "VREF code"), ("coarse_0", "coarse bit, line 0"), ("fine_0", "fine code, line 0"),
                        ("trim_0", "trim code, slicer 0 (R)"), ("trim_1", "trim code, slicer 1 (F)")):
        rows.append(row(f"trained {label}", model_codes[name], logic_codes[name], "logic in Icarus, the lane's code"))
    return rows


def budget_table(run, model):
    params, blocks = run["params"], run["blocks"]
    timing_ui, voltage_mv = need(blocks, ["timing_margin_ui", "voltage_margin_mv"], "blocks command.log")
    lines = ["| term | slicer R | slicer F | source |", "|---|---|---|---|"]
    jitter = Q_1E12 * params.rj_clock_s * 1e12
    noise = Q_1E12 * params.noise_input_v * 1e3
    terms = [
        ("clock jitter at 1e-12 (ps)", jitter, jitter, "assumed, 2 ps rms"),
        ("half a fine step (ps)", 1e12 * params.fine_step_s / 2, 1e12 * params.fine_step_s / 2, "path_*, run D"),
        ("duty error (ps)", 1e12 * params.duty_error_s, 1e12 * params.duty_error_s, "path_*, run D"),
        ("input noise at 1e-12 (mV)", noise, noise, "assumed, 1.5 mV rms"),
        ("residual offset (mV)", 1e3 * params.slicer_offset_residual_v, 1e3 * params.slicer_offset_residual_v,
         "slicer_trim_tb, run D"),
        ("half a VREF step (mV)", 1e3 * params.vref_step_v / 2, 1e3 * params.vref_step_v / 2, "vref_dc, run D"),
        ("timing margin, line 0 (ps)", *model["timing_ps"], "model at the logic's codes, run D parameters"),
        ("voltage margin, line 0 (mV)", *model["voltage_mv"], "model at the logic's codes, run D parameters"),
    ]
    # Parameter files from before the DLL term have no phase error, and their margins are without it
    if model["dll_shift_ps"] is not None:
        terms.insert(3, ("DLL term, move of the sampling instant, line 0 (ps)", *model["dll_shift_ps"],
                         "dll_master_tb and deskew_step_tb, same run"))
    for name, r, f, source in terms:
        lines.append(f"| {name} | {number(r)} | {number(f)} | {source} |")
    lines.append(f"| timing margin, worst of the byte (UI) | {number(timing_ui)} | | `blocks`, run E |")
    lines.append(f"| voltage margin, worst of the byte (mV) | {number(voltage_mv)} | | `blocks`, run E |")
    lines.append(f"| worst-case DBI eye, height at the best phase / width at VREF | "
                 f"{number(model['worst_eye_mv'])} mV / {number(model['worst_width_ui'])} UI | | model, run D |")
    return lines


def write_rows(run, model):
    lane = run["lane"]
    height, width = need(lane, ["write_eye_height_mv", "write_eye_width_ui"], "lane command.log")
    return [row("write eye height at the memory pad (mV)", model["write"]["write_eye_height_mv"], height,
                "write, schematic"),
            row("write eye width at the memory pad (UI)", model["write"]["write_eye_width_ui"], width,
                "write, schematic")]


def energy_parts(run):
    vdd = run["params"].vdd_v
    read = {name: energy_pj(charge, vdd, READ_SHARES[name], run["read_bits"])
            for name, charge in run["read_charges"].items()}
    write = {name: energy_pj(charge, vdd, WRITE_SHARES[name], run["write_bits"])
             for name, charge in run["write_charges"].items()}
    parts = {"tx": write["tx"], "rx": read["rx"], "vref": read["vref"],
             "strobe": write["stx"] + read["dll"] + read["strx"], "io": read["io"]}
    total, read_total, write_total = need(run["lane"], ["energy_pj_per_bit", "info_read_energy_pj_per_bit",
                                                        "info_write_energy_pj_per_bit"], "lane command.log")
    for name, ours, theirs in (("read", sum(read.values()), read_total), ("write", sum(write.values()), write_total),
                               ("total", sum(parts.values()), total)):
        if abs(difference_pct(ours, theirs)) > 0.5:
            raise BudgetError(f"{run['corner']}: the {name} energy parts add up to {ours:.4g} pJ/bit, "
                              f"the lane printed {theirs:.4g}")
    return parts, total


ENERGY_LABELS = {"tx": "ser8, pre-driver, driver and DQ line (write)", "rx": "slicers and deserialisers (read)",
                 "vref": "VREF DAC in full (read)", "strobe": "strobe driver, receiver and DLL, one eighth",
                 "io": "host pads during read (ESD return)"}


def energy_table(runs):
    parts = {run["corner"]: energy_parts(run) for run in runs}
    head = "| part (pJ/bit) | estimate, tt | " + " | ".join(parts) + " | tt against estimate | over 10 % |"
    lines = [head, "|---|---|" + "---|" * len(parts) + "---|---|"]
    flagged = []
    total_estimate = sum(value for value in ENERGY_ESTIMATE.values() if value)
    for name, label in ENERGY_LABELS.items():
        estimate = ENERGY_ESTIMATE[name]
        values = " | ".join(number(parts[corner][0][name]) for corner in parts)
        tt = parts["tt"][0][name] if "tt" in parts else None
        pct = difference_pct(tt, estimate if estimate is not None else 0.0) if tt is not None else None
        flag = pct is not None and over_limit(pct)
        if flag:
            flagged.append(f"energy: {label}")
        lines.append(f"| {label} | {number(estimate)} | {values} | {pct_text(pct) if pct is not None else ''} | "
                     f"{'**yes**' if flag else 'no'} |")
    totals = " | ".join(number(parts[corner][1]) for corner in parts)
    pct = difference_pct(parts["tt"][1], total_estimate) if "tt" in parts else None
    flag = pct is not None and over_limit(pct)
    if flag:
        flagged.append("energy: total")
    lines.append(f"| total, write plus read | {number(total_estimate)} | {totals} | "
                 f"{pct_text(pct) if pct is not None else ''} | {'**yes**' if flag else 'no'} |")
    return lines, flagged


TABLE_HEAD = ["| item | model | transistors or logic | model against it | over 10 % | source, run D |",
              "|---|---|---|---|---|---|"]


def render(runs):
    out = [f"Generated by `python3 scripts/budget_tables.py` from {RUNS_LINE}; edit the script, not this file.", ""]
    flagged = []
    for run in runs:
        model = model_figures(run)
        corner = run["corner"]
        out += [f"## {corner}", "", f"Read at {corner}, vdd {run['params'].vdd_v:g} V.", "", *TABLE_HEAD]
        for text, flag, item in read_table(run, model):
            out.append(text)
            if flag:
                flagged.append(f"{corner}: {item}")
        others = largest_code_differences(run["model_codes"], run["logic_codes"],
                                          [name for name in run["code_names"]
                                           if name not in ("vref", "coarse_0", "fine_0", "trim_0", "trim_1")])
        out.append("")
        if others:
            listed = ", ".join(f"{name} {int(a)} against {int(b)}" for name, a, b in others)
            out.append(f"Other codes where the model's own training and the logic differ (model against logic): "
                       f"{listed}.")
        else:
            out.append("The model's own training and the logic agree on every other code.")
        out += ["", f"Model budget at 1e-12 at {corner}, lane's line at the logic's codes.", "",
                *budget_table(run, model), "", f"Write at {corner}.", "", *TABLE_HEAD]
        for text, flag, item in write_rows(run, model):
            out.append(text)
            if flag:
                flagged.append(f"{corner}: {item}")
        out.append("")
    lines, energy_flags = energy_table(runs)
    out += ["## Energy per bit", "", *lines, ""]
    flagged += energy_flags
    out += ["## Differences over 10 %", ""] + [f"- {item}" for item in flagged] + [""]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=Path, default=ROOT, help="folder that holds build/")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/budget_tables.md")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    args = parser.parse_args(argv)
    try:
        runs = [collect(corner, args.root) for corner in args.corners]
        text = render(runs)
    except BudgetError as err:
        print(f"budget_tables: {err}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
