from concurrent.futures import ThreadPoolExecutor

from . import logic, receiver
from .measure import MeasureError
from .model import pulses
from .model.budget import budget
from .model.corner import LINE_SKEW_S, assumed_offsets, clock_fields
from .model.decide import reset_to_trained_us, write_tables
from .model.params import CODES, Params
from .spice import need
from .strobe import strobe_table

PERIOD_PS = 1250.0
UI_S = 625e-12
FINE_CODES = (0, 63, 64, 127)    # 63 to 64 is the major carry, the largest step of a binary load
LANE_LINE = 0
TRIM_TEST_MV = 40        # slicer_trim_tb's offsets, +40 and -40 mV


# DLL

def locked_vctrl(corner):
    """vctrl where the master settles in closed loop under the lane's bias loads (dll_master_tb, locked from
    its start voltage), so that strobe_path_tb and the read lane start in the loop's steady state."""
    lock, vctrl = need(corner.bench("dll_master_tb"), ["dll_lock", "dll_vctrl_lock_v"], "dll_master_tb")
    if lock != 1:
        raise MeasureError("dll_master_tb: the master did not lock, so it gives no closed-loop vctrl")
    return vctrl


# STROBE PATH

def largest_step(table):
    """Largest mean step (ps a code) between neighbouring measured codes, either edge and coarse setting."""
    delays, codes = table["delays"], table["codes"]
    return max(abs(delays[coarse, high][edge] - delays[coarse, low][edge]) / (high - low)
               for coarse in (0, 1) for edge in (0, 1) for low, high in zip(codes, codes[1:]))


def clock_delays(table):
    """strobe_table's delays in seconds, for the model."""
    return {point: (1e-12 * rise, 1e-12 * fall) for point, (rise, fall) in table["delays"].items()}


# RECEIVER

def decision_fields(table):
    """Params fields from receiver.slicer_table, on the VREF rows that hold every overdrive (the floor
    search adds rows of 5 mV alone). Points with DQ beyond a rail were not run; each takes the time of the
    largest overdrive of its sign that was run at that VREF, which is slower, so safe."""
    points = set(table["decision_ps"]) | set(table["rail"])
    drives = sorted({od for _, od in points})
    vrefs = sorted(vref for vref in {vref for vref, _ in points} if all((vref, od) in points for od in drives))
    if len(vrefs) < 2:
        raise MeasureError(f"slicer table: {len(vrefs)} VREF rows hold every overdrive, expected two or more")
    times = []
    for vref in vrefs:
        row = []
        for drive in drives:
            key = (vref, drive)
            if key in table["rail"]:
                same = [od for od in drives if od * drive > 0 and (vref, od) in table["decision_ps"]]
                if not same:
                    raise MeasureError(f"slicer table: no decision of that sign at VREF {vref} mV")
                key = (vref, max(same, key=abs))
            time = table["decision_ps"][key]
            row.append(None if time is None else 1e-12 * time)
        times.append(row)
    return {"decision_vref_v": [1e-3 * v for v in vrefs], "decision_overdrive_v": [1e-3 * od for od in drives],
            "decision_time_s": times, "deser_deadline_s": 1e-12 * table["deadline_ps"]}


def slicer_offsets(trip_mv):
    """The lane's two slicers take the transistor slicer's own trip point; the other sixteen a fixed draw."""
    offsets = assumed_offsets()
    offsets[2 * LANE_LINE] = offsets[2 * LANE_LINE + 1] = 1e-3 * trip_mv
    return offsets


# ONE CORNER

def block_figures(corner):
    """Every block bench that the model and the lane need, at one corner."""
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {
            "master": pool.submit(corner.bench, "dll_master_tb"),
            "read": pool.submit(pulses.read_pulses, corner),
            "write": pool.submit(pulses.write_pulses, corner),
            "slicer": pool.submit(receiver.slicer_table, corner),
            "vref": pool.submit(receiver.vref_transfer, corner),
            "trip": pool.submit(corner.bench, "slicer.sp", tag="trip"),
            "trim": pool.submit(corner.bench, "slicer_trim_tb"),
        }
        vctrl = locked_vctrl(corner)
        strobe = strobe_table(corner, vctrl, FINE_CODES)
        found = {name: job.result() for name, job in jobs.items()}
    found["vctrl"] = vctrl
    found["strobe"] = strobe
    return found


def corner_params(corner, found):
    lock_ns, = need(found["master"], ["dll_lock_time_ns"], "dll_master_tb")
    trip_mv, = need(found["trip"], ["trip_untrimmed_mv"], "slicer.sp")
    residual_pos, residual_neg, code_pos, code_neg = need(
        found["trim"], ["slicer_trim_residual_pos_mv", "slicer_trim_residual_neg_mv", "slicer_trim_code_pos",
                        "slicer_trim_code_neg"], "slicer_trim_tb")
    if code_pos <= code_neg:
        raise MeasureError(f"slicer_trim_tb: code {code_pos:g} for +{TRIM_TEST_MV} mV is not above {code_neg:g}")
    fine_step_ps = largest_step(found["strobe"])
    fields = {"corner": corner.name, "vdd_v": corner.vdd, "ui_s": UI_S,
              "source": f"blocks benches at {corner.name} in this run (schematic); line skews and the untrimmed "
                        "offsets of slicers 2 to 17 are model assumptions"}
    fields |= found["read"] | found["write"] | decision_fields(found["slicer"])
    fields |= clock_fields(clock_delays(found["strobe"]))
    fields |= {"line_skew_s": list(LINE_SKEW_S), "fine_step_s": 1e-12 * fine_step_ps,
               "vref_codes": list(range(CODES)), "vref_v": found["vref"]["volts"],
               "vref_step_v": 1e-3 * found["vref"]["step_max_mv"],
               "slicer_offset_untrimmed_v": slicer_offsets(trip_mv),
               "slicer_offset_residual_v": 1e-3 * max(abs(residual_pos), abs(residual_neg)),
               "trim_step_v": 1e-3 * 2 * TRIM_TEST_MV / (code_pos - code_neg), "dll_lock_ns": lock_ns}
    return Params(**fields)


def train(corner):
    """Blocks, model and logic at one corner: the trained codes and every figure that goes with them."""
    found = block_figures(corner)
    params = corner_params(corner, found)
    params.save(corner.folder / "model_params.json")
    model_codes = {name: int(value) if name == "vref" else [int(code) for code in value]
                   for name, value in write_tables(params, corner.folder / "tables").items()}
    result = logic.train(corner.folder / "tables", corner.folder / "logic")
    codes = {"vref": int(result["vref"]),
             "coarse": [int(result[f"coarse_{line}"]) for line in range(9)],
             "fine": [int(result[f"fine_{line}"]) for line in range(9)],
             "trim": [int(result[f"trim_{slicer}"]) for slicer in range(18)]}
    margins = budget(params, codes)
    cycles = int(result["cycles"])
    return {"found": found, "params": params, "codes": codes, "model_codes": model_codes, "budget": margins,
            "cycles": cycles, "reset_to_trained_us": reset_to_trained_us(params.dll_lock_ns, cycles)}


def lane_codes(trained):
    """The transistor lane's codes: its own line's deskew and its slicers' trim. The deck has one trim bus
    for both slicers, which share a trip point in the model, so their trims must agree."""
    codes = trained["codes"]
    trims = codes["trim"][2 * LANE_LINE:2 * LANE_LINE + 2]
    if trims[0] != trims[1]:
        raise MeasureError(f"the lane's two slicers trained to trims {trims}; the read deck has one trim bus")
    return {"vref": codes["vref"], "coarse": codes["coarse"][LANE_LINE], "deskew": codes["fine"][LANE_LINE],
            "trim": trims[0]}
