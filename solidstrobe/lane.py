import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import spice
from .decks import UI
from .lanedecks import READ_START, first_write_bit, read_deck, read_pattern, write_deck
from .measure import (MeasureError, align_and_count, charge_energy, edge_phase, energy_per_bit, eye,
                      read_wrdata, to_bits)
from .prbs import prbs7
from .readback import combine_parts, crossings, prbs7_positions, read_after_settle
from .spice import ROOT, SimulationError, need

PERIOD_PS = 1250.0
PATH_TARGET_PS = 0.75 * PERIOD_PS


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

    def bench(self, deck, params=None, tag=None):
        """A bench deck (benches/blocks/NAME, or a path under benches/), with .param lines overridden."""
        path = ROOT / "benches" / deck if deck.endswith(".sp") else ROOT / "benches/blocks" / f"{deck}.sp"
        text = path.read_text()
        for name, value in (params or {}).items():
            text = set_param(text, name, value, deck)
        name = tag or Path(deck).stem
        found, _ = spice.run(spice.compose(text, self.header, self.netlist), self.folder / name, name)
        return found


def set_param(text, name, value, deck):
    """Rewrite the deck's one '.param NAME=' line."""
    lines = text.splitlines()
    hits = [n for n, line in enumerate(lines) if line.replace(" ", "").lower().startswith(f".param{name.lower()}=")]
    if len(hits) != 1:
        raise SimulationError(f"{deck}: expected one '.param {name}=' line, found {len(hits)}")
    lines[hits[0]] = f".param {name}={value}"
    return "\n".join(lines) + "\n"


def say(text):
    print(text, flush=True)


def figure(name, value, digits=4):
    say(f"{name} = {value:.{digits}g}")


# STROBE PATH AND DLL

def locked_vctrl(corner):
    """Bisect the open-loop master line delay to one period."""
    low, high = 0.40, 0.95
    for step in range(10):
        middle = 0.5 * (low + high)
        delay, = need(corner.bench("dll_line_tb", {"vc": f"{middle:.5f}"}, tag=f"vctrl_{step}"),
                      ["master_line_delay_ps"], "dll_line_tb")
        if delay > PERIOD_PS:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def strobe_path(corner, vctrl, code):
    found = corner.bench("strobe_path_tb", {"vc": f"{vctrl:.5f}", "code": code}, tag=f"path_{code}")
    rise, fall, rises = need(found, ["strobe_path_rise_ps", "strobe_path_fall_ps", "strobe_clk_rises_on_dqs_rise"],
                             "strobe_path_tb")
    if rises != 1:
        raise SimulationError("strobe_path_tb: clk does not rise on a rising strobe edge")
    return rise, fall


def deskew_code(corner, vctrl):
    """Deskew code that puts the sampling clock at a bit centre: 3T/4 where the path reaches it, else the
    next bit centre, T/2 later, sampled with the other edge."""
    ends = {code: sum(strobe_path(corner, vctrl, code)) / 2 for code in (0, 127)}
    targets = [PATH_TARGET_PS + m * PERIOD_PS / 2 for m in range(4)]
    reachable = [t for t in targets if ends[0] + 20 <= t <= ends[127] - 20]
    if not reachable:
        raise SimulationError(f"strobe path spans {ends[0]:.0f} to {ends[127]:.0f} ps and reaches no bit centre")
    target = reachable[0]
    slope = (ends[127] - ends[0]) / 127
    code = int(round((target - ends[0]) / slope))
    rise, fall = strobe_path(corner, vctrl, code)
    for _ in range(2):
        step = int(round((target - (rise + fall) / 2) / slope))
        if step == 0:
            break
        code = min(127, max(0, code + step))
        rise, fall = strobe_path(corner, vctrl, code)
    return {"code": code, "target": target, "rise": rise, "fall": fall, "span": ends}


def trim_code(corner):
    """The slicer's own trim search, run on the nominal slicer."""
    code, = need(corner.bench("slicer.sp", tag="trim"), ["trim_code"], "slicer trim search")
    return int(round(code))


def vref_code(corner):
    """VREF at mid eye: the unterminated line settles to the rails, so mid eye is vdd/2."""
    low, high = need(corner.bench("vref_dc_tb"), ["vref_code0_v", "vref_code127_v"], "vref_dc_tb")
    return int(round((corner.vdd / 2 - low) / ((high - low) / 127)))


def derive_codes(corner):
    vctrl = locked_vctrl(corner)
    path = deskew_code(corner, vctrl)
    codes = {"deskew": path["code"], "trim": trim_code(corner), "vref": vref_code(corner)}
    say(f"codes from the block benches, no training logic yet: deskew {codes['deskew']} "
        f"(strobe path {path['rise']:.0f} ps rise, {path['fall']:.0f} ps fall, target {path['target']:.1f} ps, "
        f"span {path['span'][0]:.0f} to {path['span'][127]:.0f} ps), trim {codes['trim']}, vref {codes['vref']}, "
        f"start vctrl {vctrl:.4f} V")
    return vctrl, codes, path


# READ

READ_WORDS = 4
READ_PARTS = (0, 64)
SETTLE = 20e-9


def read_part(corner, vctrl, codes, path, offset):
    """One read run: DQ starts at offset in the PRBS7 sequence, words after the settle are compared."""
    # a word sampled this early may still hold bits sent inside the settle; those words are passed over,
    # so the run holds one word more than is compared
    first_sample = SETTLE + 5e-9
    stop = first_sample + (READ_WORDS + 1.6) * 8 * PERIOD_PS * 1e-12
    window = (SETTLE, stop)
    clock_delay = 1e-12 * (path["rise"] % PERIOD_PS)
    deck = read_deck(corner.vdd, vctrl, codes, clock_delay, stop, window, offset)
    name = f"read_{offset}"
    found, _ = spice.run(spice.compose(deck, corner.header, corner.netlist), corner.folder / name, name)
    names = ["rx", "vref", "dll", "strx", "io"]
    charges = need(found, [f"read_charge_{supply}" for supply in names], name)
    wave = read_wrdata(corner.folder / name / "read_wave.txt",
                       ["v(dq)", "v(vref)", "v(rdclk)", "v(xdll.refp)", "v(xdll.fb)"]
                       + [f"v({side}{bit})" for side in "rf" for bit in range(8)])
    time = wave["time"]
    threshold = corner.vdd / 2
    samples = crossings(time, wave["v(rdclk)"], threshold)
    samples = samples[samples > first_sample]
    sent = read_pattern(int((stop - READ_START) / UI) + 1, offset)
    try:
        errors, bits, shift, first = read_after_settle(wave, sent, samples, threshold, READ_WORDS, READ_START, UI,
                                                       SETTLE)
    except MeasureError as err:
        raise MeasureError(f"{name}: {err}") from None
    refs = crossings(time, wave["v(xdll.refp)"], threshold)
    fbs = crossings(time, wave["v(xdll.fb)"], threshold)
    ref = refs[refs > SETTLE][0]
    phase_error = fbs[np.argmin(np.abs(fbs - ref))] - ref
    shares = {"rx": 1.0, "vref": 1.0, "io": 1.0, "dll": 1 / 8, "strx": 1 / 8}
    energy = energy_per_bit([(charge_energy(q, corner.vdd), shares[supply]) for supply, q in zip(names, charges)],
                            (window[1] - window[0]) / UI)
    say(f"{name}: {errors} errors in {bits} bits, the first sent at {1e9 * (READ_START + shift * UI):.2f} ns, "
        f"deserialiser {first.upper()} holding the earlier bit of each pair")
    return {"errors": errors, "bits": bits, "phase_error": phase_error, "energy": energy, "offset": offset,
            "shift": shift}


def read_lane(corner, vctrl, codes, path):
    """PRBS7 through pads, channel and the transistor read path, in two runs that start half a period
    apart in the sequence; how many places of the period they compared between them is printed."""
    with ThreadPoolExecutor(max_workers=len(READ_PARTS)) as pool:
        parts = list(pool.map(lambda offset: read_part(corner, vctrl, codes, path, offset), READ_PARTS))
    total = combine_parts(parts)
    return {"read_errors": total["read_errors"], "read_bits": total["read_bits"],
            "read_prbs7_positions": prbs7_positions(parts),
            "master_phase_error_ps": 1e12 * total["master_phase_error"],
            "read_energy_pj_per_bit": 1e12 * total["read_energy"]}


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


def blocks(corner):
    with ThreadPoolExecutor(max_workers=1) as pool:
        master = pool.submit(corner.bench, "dll_master_tb")
        vctrl, codes, path = derive_codes(corner)
        found = master.result()
    error, = need(found, ["slave_error_ps"], "dll_master_tb")
    figure("slave_error_ps", error)
    for name in ("dll_lock_time_ns", "dll_static_phase_error_ps", "dll_vctrl_lock_v", "slave_delay_ps"):
        if name in found:
            figure(f"info_{name}", found[name])
    figure("info_strobe_path_min_ps", path["span"][0])
    figure("info_strobe_path_max_ps", path["span"][127])
    figure("info_strobe_duty_error_ps", abs(path["rise"] - path["fall"]) / 2)


def lane(corner):
    with ThreadPoolExecutor(max_workers=1) as pool:
        write = pool.submit(write_lane, corner)
        vctrl, codes, path = derive_codes(corner)
        read = read_lane(corner, vctrl, codes, path)
        write = write.result()
    for name in ("read_errors", "read_bits", "write_eye_height_mv", "write_eye_width_ui"):
        figure(name, (read | write)[name])
    figure("energy_pj_per_bit", read["read_energy_pj_per_bit"] + write["write_energy_pj_per_bit"])
    figure("info_read_prbs7_positions", read["read_prbs7_positions"])
    figure("info_master_phase_error_ps", read["master_phase_error_ps"])
    figure("info_read_energy_pj_per_bit", read["read_energy_pj_per_bit"])
    figure("info_write_energy_pj_per_bit", write["write_energy_pj_per_bit"])
    figure("info_write_errors", write["write_errors"])
    figure("info_write_bits", write["write_bits"])


def main(argv):
    if len(argv) != 2 or argv[1] not in ("blocks", "lane"):
        sys.stderr.write("usage: python3 -m solidstrobe.lane blocks|lane\n")
        return 2
    try:
        corner = Corner(os.environ)
        say(f"corner {corner.name}, vdd {corner.vdd} V; every figure comes from schematic simulations of this run")
        blocks(corner) if argv[1] == "blocks" else lane(corner)
    except (SimulationError, MeasureError, OSError, ValueError) as err:
        sys.stderr.write(f"lane: {err}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
