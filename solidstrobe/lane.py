import os
import sys
import threading
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import spice
from .coarse import coarse
from .decks import UI
from .dllstart import dll_start
from .lanedecks import READ_START, SEEDS, first_write_bit, read_deck, read_pattern, write_deck
from .logic import LogicError
from .measure import (MeasureError, align_and_count, charge_energy, edge_phase, energy_per_bit, eye,
                      read_wrdata, threshold_crossings, to_bits)
from .prbs import prbs7
from .readback import (combine_parts, crossings, largest, master_phase_by_cycle, master_phase_errors,
                       phase_line, prbs7_positions, read_after_settle, read_timing, settling_figures, slicer_lags)
from .model.budget import assumptions, sampling_margins
from .model.bus import Bus, ModelError
from .model.eye import pattern_eye
from .spice import ROOT, SimulationError, figure, need, say
from .strobe import strobe_path
from .trained import LANE_LINE, lane_codes, train

PERIOD_PS = 1250.0


class Corner:
    """What signoff hands a command bench: the corner's header, the leaf cells and a run folder."""

    def __init__(self, environ):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                                   "SIGNOFF_VDD") if not environ.get(key)]
        if missing:
            raise SimulationError(f"run under signoff: {', '.join(missing)} not set")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.name = environ["SIGNOFF_CORNER"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} missing")
        self.extracted = extracted_cells(self.netlist.read_text())
        self.runs = {}
        self.runs_lock = threading.Lock()

    def source(self):
        """Which cells of this run are extracted layouts and which are schematics."""
        if not self.extracted:
            return "every block is simulated from its schematic"
        names = " and ".join(self.extracted)
        return f"{names} are simulated from their extracted layouts, every other block from its schematic"

    def bench(self, deck, params=None, tag=None):
        """A bench deck (benches/blocks/NAME, or a path under benches/), with .param lines overridden. A deck
        asked for again with the same parameters and tag in this run is simulated once, and a second
        caller waits for the first one's figures."""
        key = (deck, tuple(sorted((name, str(value)) for name, value in (params or {}).items())), tag)
        with self.runs_lock:
            run = self.runs.get(key)
            first = run is None
            if first:
                run = self.runs[key] = Future()
        if first:
            try:
                run.set_result(self.simulate(deck, params, tag))
            except BaseException as err:
                run.set_exception(err)
        return dict(run.result())

    def simulate(self, deck, params, tag):
        path = ROOT / "benches" / deck if deck.endswith(".sp") else ROOT / "benches/blocks" / f"{deck}.sp"
        text = path.read_text()
        for name, value in (params or {}).items():
            text = set_param(text, name, value, deck)
        name = tag or Path(deck).stem
        found, _ = spice.run(spice.compose(text, self.header, self.netlist), self.folder / name, name)
        return found


def extracted_cells(netlist):
    """Cells that signoff took from a layout: it heads each with '* NAME, extracted by ...'."""
    cells = []
    for line in netlist.splitlines():
        if line.startswith("* ") and ", extracted by " in line:
            cells.append(line[2:].split(",")[0].strip())
    return cells


def set_param(text, name, value, deck):
    """Rewrite the deck's one '.param NAME=' line."""
    lines = text.splitlines()
    hits = [n for n, line in enumerate(lines) if line.replace(" ", "").lower().startswith(f".param{name.lower()}=")]
    if len(hits) != 1:
        raise SimulationError(f"{deck}: expected one '.param {name}=' line, found {len(hits)}")
    lines[hits[0]] = f".param {name}={value}"
    return "\n".join(lines) + "\n"


# READ

READ_WORDS = 8
TRANSIENT_START = "Transient op started"
READ_PARTS = (0,)
# The strobe's start kicks vctrl and vbp, and the master recovers with a time constant of 15 to 18 ns, so
# the first compared bit leaves the memory 90 ns after the strobe's first edge, as strobe_path_tb measures.
SETTLE = 90e-9


def read_times():
    """When the settle ends, the first word clock edge that may be compared, and the end of the run (s)."""
    settled = READ_START + SETTLE
    # a word sampled this early may still hold bits sent inside the settle; those words are passed over,
    # so the run holds one word more than is compared
    first_sample = settled + 5e-9
    return settled, first_sample, first_sample + (READ_WORDS + 1.6) * 8 * PERIOD_PS * 1e-12


def read_part(corner, vctrl, codes, path, offset):
    """One read run: DQ starts at offset in the PRBS7 sequence, words after the settle are compared at the
    alignment the strobe path's delays (path rise and fall, ps, at the codes in use) imply."""
    settled, _, stop = read_times()
    window = (settled, stop)
    clock_delay = 1e-12 * (path["rise"] % PERIOD_PS)
    # KLU gave the same bits, edges, master phase error and energy as the default solver at tt, ss and ff
    # and took 12 to 21 % off the read (doc/notes/lane-run-time.md); it breaks .noise, which the deck has not.
    # A transient start drops the .ic on vctrl, so it counts as no operating point. With 1 Gohm shunts the
    # tt and ff decks converged and the ss deck did not, without them the other way round (2026-12-20),
    # so a deck that finds none with them is run again without.
    for shunts in (True, False):
        name = f"read_{offset}" if shunts else f"read_{offset}_plain"
        deck = read_deck(corner.vdd, vctrl, codes, clock_delay, stop, window, offset, shunts, klu=True)
        try:
            found, _ = spice.run(spice.compose(deck, corner.header, corner.netlist), corner.folder / name, name,
                                 stop_on=TRANSIENT_START)
            break
        except SimulationError as err:
            if not shunts or not any(sign in str(err) for sign in (TRANSIENT_START, "operating point")):
                raise
            say(f"{name}: no operating point with shunts, run again without them")
    return read_figures(corner, name, found, vctrl, path, offset)


def read_figures(corner, name, found, vctrl, path, offset):
    """Bits, timing, master phase error and energy of the read run in corner.folder / name."""
    settled, first_sample, stop = read_times()
    window = (settled, stop)
    lags = slicer_lags(path["rise"], path["fall"], UI * 1e12)
    names = ["rx", "vref", "dll", "strx", "io"]
    charges = need(found, [f"read_charge_{supply}" for supply in names], name)
    wave = read_wrdata(corner.folder / name / "read_wave.txt",
                       ["v(dq)", "v(vref)", "v(clk)", "v(clkb)", "v(dqst)", "v(dqsc)", "v(rdclk)", "v(vctrl)",
                        "v(xdll.refp)", "v(xdll.fb)"] + [f"v({side}{bit})" for side in "rf" for bit in range(8)])
    time = wave["time"]
    if abs(wave["v(vctrl)"][0] - vctrl) > 1e-3:
        raise SimulationError(f"{name}: vctrl starts at {wave['v(vctrl)'][0]:.4f} V, not at {vctrl:.4f} V")
    threshold = corner.vdd / 2
    samples = crossings(time, wave["v(rdclk)"], threshold)
    samples = samples[samples > first_sample]
    sent = read_pattern(int((stop - READ_START) / UI) + 1, offset)
    try:
        errors, bits, first, order = read_after_settle(wave, sent, samples, threshold, READ_WORDS, READ_START, UI,
                                                       settled, lags)
        timing = read_timing(wave, sent, first, bits, lags, (1e-12 * path["rise"], 1e-12 * path["fall"]),
                             READ_START, UI, threshold)
    except MeasureError as err:
        raise MeasureError(f"{name}: {err}") from None
    try:
        phase_error, phase_error_end = master_phase_errors(time, wave["v(xdll.refp)"], wave["v(xdll.fb)"], threshold,
                                                           settled)
        strobe_start = threshold_crossings(time, wave["v(dqst)"], wave["v(dqsc)"])[0]
        cycles = master_phase_by_cycle(time, wave["v(xdll.refp)"], wave["v(xdll.fb)"], threshold, strobe_start)
        # the reference edge just after the strobe's first edge comes before the strobe reaches the deskews
        # and still shows the master's own start after arm, so the kick is taken from one period on
        kick, drift = settling_figures(*cycles, settled - strobe_start, PERIOD_PS * 1e-12)
    except (MeasureError, IndexError) as err:
        raise MeasureError(f"{name}: {err or 'no strobe edge'}") from None
    shares = {"rx": 1.0, "vref": 1.0, "io": 1.0, "dll": 1 / 8, "strx": 1 / 8}
    energy = energy_per_bit([(charge_energy(q, corner.vdd), shares[supply]) for supply, q in zip(names, charges)],
                            (window[1] - window[0]) / UI)
    say(f"{name}: {errors} errors in {bits} bits, the first sent at {1e9 * (READ_START + first * UI):.2f} ns; "
        f"slicer R takes the bit of strobe edge j + {lags['r']}, F of edge j + {lags['f']}, "
        f"deserialiser {order.upper()} holding the earlier bit of each pair")
    for side in "rf":
        say(f"{name}: slicer {side.upper()} sampling edges from the model's instants, in order (ps): "
            + " ".join(f"{1e12 * value:+.1f}" for value in timing[f"edge_offsets_{side}"]))
    say(f"{name}: master phase error {1e12 * phase_error:+.2f} ps at the start of data, "
        f"{1e12 * phase_error_end:+.2f} ps at the end")
    say(f"{name}: master phase error at each reference edge after the strobe's first edge (ns after it: ps): "
        + phase_line(*cycles))
    return {"errors": errors, "bits": bits, "phase_error": phase_error, "phase_error_end": phase_error_end,
            "phase_kick": kick, "phase_drift": drift, "energy": energy, "offset": offset,
            "shift": first, "pattern": (sent_rows(sent[:first + bits]), first)} | timing


def sent_rows(victim):
    """What the memory sent on DQ and on the neighbours na and nb, bit k launched at READ_START + k UI, as
    the model's pulse rows are ordered (victim, then the pulses from a and b). The read deck starts the
    neighbours at the head of their sequences whatever DQ's offset."""
    count = len(victim)
    return np.vstack([victim, prbs7(count, SEEDS["na"]), prbs7(count, SEEDS["nb"])]).astype(int)


def read_lane(corner, vctrl, codes, path):
    """PRBS7 through pads, channel and the transistor read path; the run compares 128 bits, which cover
    every place of the PRBS7 period (the lane prints the count)."""
    with ThreadPoolExecutor(max_workers=len(READ_PARTS)) as pool:
        parts = list(pool.map(lambda offset: read_part(corner, vctrl, codes, path, offset), READ_PARTS))
    total = combine_parts(parts)
    worst = {name: min(part[name] for part in parts)
             for name in ("margin_r_before", "margin_r_after", "margin_f_before", "margin_f_after", "eye_height",
                          "eye_width")}
    cpu = sum(seconds for name, seconds in spice.CPU_SECONDS.items() if name.startswith("read_"))
    for side in "rf":
        for end in ("before", "after"):
            figure(f"info_read_margin_{side}_{end}_ps", 1e12 * worst[f"margin_{side}_{end}"])
    figure("info_read_eye_height_mv", 1e3 * worst["eye_height"])
    figure("info_read_eye_width_ui", worst["eye_width"])
    figure("strobe_path_lane_offset_ps", 1e12 * abs(total["edge_offset"]))
    figure("info_strobe_path_lane_offset_ps", 1e12 * total["edge_offset"])
    figure("info_master_phase_error_kick_ps", 1e12 * largest([part["phase_kick"] for part in parts]))
    figure("info_master_phase_error_read_drift_ps", 1e12 * max(part["phase_drift"] for part in parts))
    figure("info_read_cpu_s", cpu)
    figure("info_cpu_s_per_bit", cpu / total["read_bits"])
    return {"read_errors": total["read_errors"], "read_bits": total["read_bits"],
            "read_prbs7_positions": prbs7_positions(parts),
            "master_phase_error_ps": 1e12 * total["master_phase_error"],
            "master_phase_error_end_ps": 1e12 * total["master_phase_error_end"],
            "read_energy_pj_per_bit": 1e12 * total["read_energy"],
            "read_eye_height_mv": 1e3 * worst["eye_height"], "read_eye_width_ui": worst["eye_width"],
            "read_margin_ps": {key: 1e12 * value for key, value in worst.items() if key.startswith("margin")},
            "patterns": [part["pattern"] for part in parts], "cpu_s": cpu}


# WRITE

WRITE_WORDS = 20
WRITE_SEED = 0x2B


def write_lane(corner):
    """Words through ser8, driver, pads and channel; eye at the memory pad with neighbours switching."""
    sent = prbs7(8 * WRITE_WORDS, WRITE_SEED)
    words = [int(sum(int(b) << n for n, b in enumerate(sent[8 * w:8 * w + 8]))) for w in range(WRITE_WORDS)]
    first = first_write_bit()
    compared = 8 * (WRITE_WORDS - 1)
    window = (first, first + compared * UI)
    stop = window[1] + 3e-9
    found, _ = spice.run(spice.compose(write_deck(corner.vdd, words, stop, window), corner.header, corner.netlist),
                         corner.folder / "write", "write")
    charge_tx, charge_stx = need(found, ["write_charge_tx", "write_charge_stx"], "write lane")
    wave = read_wrdata(corner.folder / "write" / "write_wave.txt", ["v(m_dq)"])
    time, volts = wave["time"], wave["v(m_dq)"]
    threshold = corner.vdd / 2
    inside = (time > window[0]) & (time < window[1] + 1e-9)
    phase = edge_phase(time[inside], volts[inside], threshold, UI)
    start = window[0] + ((phase - window[0]) % UI)
    centres = start + (np.arange(compared - 2) + 0.5) * UI
    received = to_bits(np.interp(centres, time, volts), threshold)
    shift, errors, bits = align_and_count(sent, received, 8)
    height, width, _ = eye(time, volts, sent[shift:shift + bits], start, UI, threshold)
    energy = energy_per_bit([(charge_energy(charge_tx, corner.vdd), 1.0),
                             (charge_energy(charge_stx, corner.vdd), 1 / 8)], compared)
    return {"write_errors": errors, "write_bits": bits, "write_eye_height_mv": 1e3 * height,
            "write_eye_width_ui": width, "write_energy_pj_per_bit": 1e12 * energy}


def eye_levels(params):
    """Top and bottom of the model's worst-case read eye at its best phase (V)."""
    bus = Bus(params)
    _, tau = bus.eye.height()
    one, nought = bus.eye.levels(tau)
    return float(one), float(nought)


def blocks_report(corner, trained):
    found, params, codes = trained["found"], trained["params"], trained["codes"]
    error, = need(found["master"], ["slave_error_ps"], "dll_master_tb")
    figure("slave_error_ps", error)
    figure("timing_margin_ui", trained["budget"]["timing_margin_ui"])
    figure("voltage_margin_mv", trained["budget"]["voltage_margin_mv"])
    figure("reset_to_trained_us", trained["reset_to_trained_us"])
    for line in assumptions(params):
        say(f"model: {line}")

    # DLL
    for name in ("dll_lock_time_ns", "dll_settle_time_ns", "dll_static_phase_error_ps", "dll_vctrl_lock_v",
                 "slave_delay_ps"):
        if name in found["master"]:
            figure(f"info_{name}", found["master"][name])
    figure("info_start_vctrl_v", found["vctrl"])
    # the pump's switches conduct only below about 0.3 V (up pair) and above about 0.85 V (dn pair)
    up, down = need(found["drivers"], ["pfd_drv_up_worst_v", "pfd_drv_dn_worst_v"], "dll_pfd_drv_tb")
    figure("info_pfd_drv_up_cross_v", up)
    figure("info_pfd_drv_dn_cross_v", down)

    # STROBE PATH
    strobe = found["strobe"]
    for coarse in (0, 1):
        figure(f"info_fine_range_coarse{coarse}_ps", strobe["fine_range_ps"][coarse])
    figure("info_coarse_step_ps", strobe["coarse_step_ps"])
    figure("info_strobe_monotonic", int(strobe["monotonic"]))
    for code in (0, 64, 127):
        duty = [strobe["delays"][coarse, code][1] - strobe["delays"][coarse, code][0] for coarse in (0, 1)]
        figure(f"info_duty_error_code{code}_ps", max(duty, key=abs))
    rise, fall = strobe_path(corner, found["vctrl"], codes["fine"][LANE_LINE], codes["coarse"][LANE_LINE])
    figure("info_duty_error_trained_ps", fall - rise)

    # VREF WINDOW
    top, bottom = eye_levels(params)
    figure("info_vref_code0_v", found["vref"]["code0_v"])
    figure("info_vref_code127_v", found["vref"]["code127_v"])
    figure("info_vref_step_max_mv", found["vref"]["step_max_mv"])
    floor = found["slicer"]["floor_mv"]
    if floor is None:
        say("slicer floor: no VREF of the table decides 5 mV in time")
    else:
        figure("info_slicer_floor_v", 1e-3 * floor)
    figure("info_eye_top_v", top)
    figure("info_eye_bottom_v", bottom)

    # CODES
    figure("info_logic_cycles", trained["cycles"])
    say("trained codes from the logic on the model's tables: vref {vref}, coarse {coarse}, fine {fine}, trim {trim}"
        .format(**codes))
    say("the model's own codes: vref {vref}, coarse {coarse}, fine {fine}, trim {trim}"
        .format(**trained["model_codes"]))


def blocks(corner):
    blocks_report(corner, train(corner))
    figure("info_blocks_cpu_s", sum(spice.CPU_SECONDS.values()))


def model_eye_errors(trained, read):
    """Model against transistors on the read pattern the lane compared, victim and neighbours: eye height
    at the best phase and width at the trained VREF, each the worst over the read runs, as a percentage of
    the transistor figure."""
    params = trained["params"]
    time, rows = params.read_pulses()
    vref = float(params.vref(trained["codes"]["vref"]))
    eyes = [pattern_eye(time, rows, params.ui_s, bits, vref, params.read_zero_v, skip=first)
            for bits, first in read["patterns"]]
    height, width = min(eye[0] for eye in eyes), min(eye[1] for eye in eyes)
    figure("info_model_eye_height_mv", 1e3 * height)
    figure("info_model_eye_width_ui", width)
    return (100 * abs(1e3 * height - read["read_eye_height_mv"]) / read["read_eye_height_mv"],
            100 * abs(width - read["read_eye_width_ui"]) / read["read_eye_width_ui"])


def lane(corner):
    with ThreadPoolExecutor(max_workers=1) as pool:
        write = pool.submit(write_lane, corner)
        trained = train(corner)
        blocks_report(corner, trained)
        figure("info_lane_cpu_before_read_s", sum(spice.CPU_SECONDS.values()))
        codes = lane_codes(trained)
        vctrl = trained["found"]["vctrl"]
        rise, fall = strobe_path(corner, vctrl, codes["deskew"], codes["coarse"])
        say(f"lane codes, trained by the logic on the model: deskew {codes['deskew']}, coarse {codes['coarse']}, "
            f"trim {codes['trim']}, vref {codes['vref']}; strobe path {rise:.1f} ps rise, {fall:.1f} ps fall; "
            f"start vctrl {vctrl:.4f} V")
        read = read_lane(corner, vctrl, codes, {"rise": rise, "fall": fall})
        write = write.result()
    for name in ("read_errors", "read_bits", "write_eye_height_mv", "write_eye_width_ui"):
        figure(name, (read | write)[name])
    figure("energy_pj_per_bit", read["read_energy_pj_per_bit"] + write["write_energy_pj_per_bit"])
    height_error, width_error = model_eye_errors(trained, read)
    figure("eye_height_error_pct", height_error)
    figure("eye_width_error_pct", width_error)
    margins = sampling_margins(trained["params"], trained["codes"])
    for edge, side in enumerate("rf"):
        figure(f"info_model_margin_{side}_ps", 1e12 * margins[LANE_LINE, edge])
    figure("info_read_prbs7_positions", read["read_prbs7_positions"])
    figure("info_master_phase_error_ps", read["master_phase_error_ps"])
    figure("info_master_phase_error_end_ps", read["master_phase_error_end_ps"])
    figure("info_read_energy_pj_per_bit", read["read_energy_pj_per_bit"])
    figure("info_write_energy_pj_per_bit", write["write_energy_pj_per_bit"])
    figure("info_write_errors", write["write_errors"])
    figure("info_write_bits", write["write_bits"])
    figure("info_lane_cpu_s", sum(spice.CPU_SECONDS.values()))


def main(argv):
    modes = {"blocks": blocks, "lane": lane, "coarse": coarse, "start": dll_start}
    if len(argv) != 2 or argv[1] not in modes:
        sys.stderr.write("usage: python3 -m solidstrobe.lane blocks|lane|coarse|start\n")
        return 2
    try:
        corner = Corner(os.environ)
        say(f"corner {corner.name}, vdd {corner.vdd} V; every figure comes from simulations of this run, "
            f"where {corner.source()}")
        modes[argv[1]](corner)
    except (SimulationError, MeasureError, ModelError, LogicError, OSError, ValueError) as err:
        sys.stderr.write(f"lane: {err}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
