import math
import tempfile
from pathlib import Path

import numpy as np

from .bus import Bus
from .params import CODES, LINES, SLICERS

CORE_MHZ = 100.0


def decide_index(line, edge, coarse, fine):
    return ((line * 2 + edge) * 2 + coarse) * CODES + fine


def decide_lines(decide):
    """decide[line, edge, coarse, fine, vref] as 4608 lines of 32 hex digits, bit v for VREF code v."""
    lines = [None] * (LINES * 2 * 2 * CODES)
    weights = [1 << v for v in range(CODES)]
    for line in range(LINES):
        for edge in range(2):
            for coarse in range(2):
                for fine in range(CODES):
                    bits = decide[line, edge, coarse, fine]
                    value = sum(w for w, bit in zip(weights, bits) if bit)
                    lines[decide_index(line, edge, coarse, fine)] = f"{value:032x}"
    return lines


def trim_lines(outputs):
    """outputs[slicer, code] as 18 lines of 16 hex digits, bit t for trim code t."""
    return [f"{sum(int(bit) << t for t, bit in enumerate(row)):016x}" for row in outputs]


def lock_cycles(lock_ns, core_mhz=CORE_MHZ):
    return math.ceil(lock_ns * core_mhz / 1000.0 - 1e-9)


def reset_to_trained_us(lock_ns, logic_cycles, core_mhz=CORE_MHZ):
    """Reset release to ready. The logic bench's cycle count already holds the wait for dll_lock,
    which the bench raises timing.hex cycles after dll_start falls, so a count shorter than the lock
    time means the logic did not wait for lock."""
    if logic_cycles < lock_cycles(lock_ns, core_mhz):
        raise ValueError(f"{logic_cycles} core cycles is shorter than the DLL lock time of {lock_ns:g} ns")
    return logic_cycles / core_mhz


def write_tables(params, folder):
    """decide.hex, trim.hex, timing.hex and tables.txt for one corner; returns the model's codes.

    Every file is written to a temporary name first and moved in place only when all four are
    ready, so a failure leaves no partial set."""
    bus = Bus(params)
    decide = bus.table()
    codes = bus.train(decide)
    cycles = lock_cycles(params.dll_lock_ns)
    texts = {
        "decide.hex": "\n".join(decide_lines(decide)) + "\n",
        "trim.hex": "\n".join(trim_lines(bus.trim_outputs())) + "\n",
        "timing.hex": f"{cycles:08x}\n",
        "tables.txt": summary(params, codes, cycles),
    }
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    staged = []
    with tempfile.TemporaryDirectory(dir=folder) as scratch:
        for name, text in texts.items():
            path = Path(scratch) / name
            path.write_text(text)
            staged.append(path)
        for path in staged:
            path.replace(folder / path.name)
    return codes


def summary(params, codes, cycles):
    lines = [f"# model tables, corner {params.corner}", f"vdd = {params.vdd_v:g}", f"vref = {codes['vref']}"]
    lines += [f"coarse_{line} = {codes['coarse'][line]}" for line in range(LINES)]
    lines += [f"fine_{line} = {codes['fine'][line]}" for line in range(LINES)]
    lines += [f"trim_{s} = {codes['trim'][s]}" for s in range(SLICERS)]
    lines += [f"lock_ns = {params.dll_lock_ns:g}", f"lock_cycles = {cycles}"]
    return "\n".join(lines) + "\n"


def read_decide(path):
    """decide.hex back as booleans [line, edge, coarse, fine, vref]."""
    rows = Path(path).read_text().split()
    if len(rows) != LINES * 4 * CODES or any(len(row) != 32 for row in rows):
        raise ValueError(f"{path}: expected {LINES * 4 * CODES} lines of 32 hex digits")
    values = [int(row, 16) for row in rows]
    bits = np.array([[value >> v & 1 for v in range(CODES)] for value in values], dtype=bool)
    return bits.reshape(LINES, 2, 2, CODES, CODES)
