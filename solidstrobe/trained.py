from concurrent.futures import ThreadPoolExecutor

from . import logic, receiver
from .measure import MeasureError
from .model import pulses
from .model.budget import budget
from .model.corner import LINE_SKEW_S, assumed_offsets, clock_fields
from .model.decide import reset_to_trained_us, write_tables
from .model.params import CODES, Params
from .spice import CPU_SECONDS, figure, need, say
from .strobe import strobe_table

PERIOD_PS = 1250.0
UI_S = 625e-12
FINE_CODES = (0, 64, 127)
CARRIES = (15, 31, 47, 63, 79, 95, 111)    # low code of each carry into bit 4 or above
CARRY_CODES = tuple(code + side for code in CARRIES for side in (0, 1))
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


# DESKEW CARRIES

def deskew_carries(corner, vctrl):
    """deskew_step_tb at the run's vctrl: delays at both codes of every major carry."""
    found = corner.bench("deskew_step_tb", {"vc": f"{vctrl:.5f}", "carries": 1}, tag="deskew_carries")
    return carry_table(found)


def carry_table(found):
    """deskew_step_tb's carry figures (ps) as {"delays": {code: (rise, fall)}, "fine": {code: fine cells},
    "reference": reference segment, "steps": {low code: (rise step, fall step)}}."""
    def delay(name, low, high):
        value = found.get(name)
        if value is None:
            raise MeasureError(f"deskew_step_tb: no figure {name}")
        if not (isinstance(value, (int, float)) and low < value < high):
            raise MeasureError(f"deskew_step_tb: {name} = {value!r} is not a delay between {low} and {high} ps")
        return float(value)

    delays = {code: (delay(f"deskew_carry_rise_ps_c{code}", 0, 4 * PERIOD_PS),
                     delay(f"deskew_carry_fall_ps_c{code}", 0, 4 * PERIOD_PS)) for code in CARRY_CODES}
    fine = {code: delay(f"deskew_carry_fine_ps_c{code}", 0, 2 * PERIOD_PS) for code in CARRY_CODES}
    steps = {low: tuple(delays[low + 1][edge] - delays[low][edge] for edge in (0, 1)) for low in CARRIES}
    return {"delays": delays, "fine": fine, "reference": delay("deskew_carry_reference_ps", 0, PERIOD_PS),
            "steps": steps}


def largest_step(steps):
    """The carry step largest in size, either edge: (size ps, low code, edge)."""
    if set(steps) != set(CARRIES):
        raise MeasureError(f"carry table: carries {sorted(steps)}, expected {list(CARRIES)}")
    return max((abs(step), low, edge) for low, pair in steps.items() for edge, step in enumerate(pair))


# STROBE PATH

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
        jobs["carries"] = pool.submit(deskew_carries, corner, vctrl)
        jobs["drivers"] = pool.submit(corner.bench, "dll_pfd_drv_tb", {"vch": f"{vctrl:.5f}"})
        strobe = strobe_table(corner, vctrl, FINE_CODES)
        found = {name: job.result() for name, job in jobs.items()}
    found["vctrl"] = vctrl
    found["strobe"] = strobe
    return found


def corner_params(corner, found):
    lock_ns, phase_ps, slave_ps = need(found["master"], ["dll_lock_time_ns", "dll_static_phase_error_ps",
                                                         "slave_delay_ps"], "dll_master_tb")
    trip_mv, = need(found["trip"], ["trip_untrimmed_mv"], "slicer.sp")
    residual_pos, residual_neg, code_pos, code_neg = need(
        found["trim"], ["slicer_trim_residual_pos_mv", "slicer_trim_residual_neg_mv", "slicer_trim_code_pos",
                        "slicer_trim_code_neg"], "slicer_trim_tb")
    if code_pos <= code_neg:
        raise MeasureError(f"slicer_trim_tb: code {code_pos:g} for +{TRIM_TEST_MV} mV is not above {code_neg:g}")
    carries = found["carries"]
    fine_step_ps, _, _ = largest_step(carries["steps"])
    fields = {"corner": corner.name, "vdd_v": corner.vdd, "ui_s": UI_S,
              "source": f"blocks benches at {corner.name} in this run (schematic); line skews and the untrimmed "
                        "offsets of slicers 2 to 17 are model assumptions"}
    fields |= found["read"] | found["write"] | decision_fields(found["slicer"])
    fields |= clock_fields(clock_delays(found["strobe"]))
    # strobe_path_tb runs its own master, so its delays hold the master's static phase error already
    fields["clock_delay_closed_loop"] = True
    fields |= {"line_skew_s": list(LINE_SKEW_S), "fine_step_s": 1e-12 * fine_step_ps,
               "fine_carry_codes": list(CARRIES),
               "fine_carry_step_s": [[1e-12 * step for step in carries["steps"][low]] for low in CARRIES],
               "dll_phase_error_s": 1e-12 * phase_ps, "dll_tracked_s": 1e-12 * (slave_ps + carries["reference"]),
               "dll_fine_codes": list(CARRY_CODES),
               "dll_fine_cells_s": [1e-12 * carries["fine"][code] for code in CARRY_CODES],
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
    report_carries(found["carries"])
    figure("info_dll_shift_worst_ps", margins["dll_shift_worst_ps"])
    figure("info_dll_shift_min_ps", min(margins["dll_shift_ps"]))
    figure("info_dll_shift_max_ps", max(margins["dll_shift_ps"]))
    cycles = int(result["cycles"])
    return {"found": found, "params": params, "codes": codes, "model_codes": model_codes, "budget": margins,
            "cycles": cycles, "reset_to_trained_us": reset_to_trained_us(params.dll_lock_ns, cycles)}


def report_carries(carries):
    """Each carry's step, the edge larger in size with its sign, the largest, and the bench's CPU."""
    for low in CARRIES:
        figure(f"info_fine_step_{low}_{low + 1}_ps", max(carries["steps"][low], key=abs))
    size, low, edge = largest_step(carries["steps"])
    figure("info_fine_step_max_ps", size)
    say(f"largest fine step {size:.2f} ps at the {low} to {low + 1} carry, {'fall' if edge else 'rise'} edge "
        "(deskew_step_tb, carries)")
    figure("info_deskew_carries_cpu_s", CPU_SECONDS["deskew_carries"])


def lane_codes(trained):
    """The transistor lane's codes: its own line's deskew and its slicers' trim. The deck has one trim bus
    for both slicers, which share a trip point in the model, so their trims must agree."""
    codes = trained["codes"]
    trims = codes["trim"][2 * LANE_LINE:2 * LANE_LINE + 2]
    if trims[0] != trims[1]:
        raise MeasureError(f"the lane's two slicers trained to trims {trims}; the read deck has one trim bus")
    return {"vref": codes["vref"], "coarse": codes["coarse"][LANE_LINE], "deskew": codes["fine"][LANE_LINE],
            "trim": trims[0]}
