import argparse
import dataclasses
from pathlib import Path

import numpy as np

LINES = 9
SLICERS = 18
FINE_CODES = 128
VREF_CODES = 128
TRIM_CODES = 64
NEVER = 0xFFFFFFFF


# The eye of every line is a diamond in time and VREF code, open while the sampling point lies closer to
# the bit centre than the half width allowed at that VREF, and VREF lies above the slicer's floor.
@dataclasses.dataclass
class Eye:
    crossings_ps: tuple                 # crossing of each line from fine code 0 at coarse 0
    band_ps: float = 120.0              # failing band at the VREF centre
    ui_ps: float = 625.0
    coarse_ps: float = 312.5
    lsb_ps: float = 4.5
    duty_ps: tuple = (0.0, 6.0)         # R and F sampling offsets
    vref_centre: float = 64.0
    vref_half: float = 50.0             # codes from the centre to either voltage edge
    floor: int = 0                      # lowest VREF code at which a decision is ready
    flips: tuple = (31, 34, 29, 33, 32, 36, 30, 28, 35, 33, 31, 27, 37, 32, 30, 34, 29, 33)  # first trim code reading 0
    lock_cycles: int = 30
    corner: str = "generated"


def decide(eye):
    """Bit v of entry ((line*2 + edge)*2 + coarse)*128 + fine, as a bool array of shape (4608, 128)."""
    if len(eye.crossings_ps) != LINES:
        raise ValueError(f"need {LINES} crossings, got {len(eye.crossings_ps)}")
    half_width = (eye.ui_ps - eye.band_ps) / 2
    if half_width <= 0:
        raise ValueError("the band must be narrower than one UI")
    fine = np.arange(FINE_CODES)
    vref = np.arange(VREF_CODES)
    opening = 1 - np.abs(vref - eye.vref_centre) / eye.vref_half
    table = np.zeros((LINES, 2, 2, FINE_CODES, VREF_CODES), dtype=bool)
    for line, crossing in enumerate(eye.crossings_ps):
        for edge in range(2):
            for coarse in range(2):
                time = coarse * eye.coarse_ps + fine * eye.lsb_ps + eye.duty_ps[edge]
                phase = np.mod(time - crossing, eye.ui_ps)
                from_centre = np.abs(phase - eye.ui_ps / 2)
                open_ = from_centre[:, None] < half_width * opening[None, :]
                open_ &= vref[None, :] >= eye.floor
                table[line, edge, coarse] = open_
    return table.reshape(LINES * 2 * 2 * FINE_CODES, VREF_CODES)


def trim_rows(eye):
    if len(eye.flips) != SLICERS:
        raise ValueError(f"need {SLICERS} flip codes, got {len(eye.flips)}")
    codes = np.arange(TRIM_CODES)
    return np.array([codes < flip for flip in eye.flips])


def hex_rows(bits):
    """Rows of booleans, bit 0 first, as hex strings with bit 0 least significant."""
    digits = bits.shape[1] // 4
    weights = 1 << np.arange(4)
    nibbles = (bits.reshape(bits.shape[0], digits, 4) * weights).sum(axis=2)
    return ["".join("0123456789abcdef"[n] for n in row[::-1]) for row in nibbles]


def write(eye, directory):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    (directory / "decide.hex").write_text("\n".join(hex_rows(decide(eye))) + "\n")
    (directory / "trim.hex").write_text("\n".join(hex_rows(trim_rows(eye))) + "\n")
    if not 0 <= eye.lock_cycles <= NEVER:
        raise ValueError("lock time out of range")
    (directory / "timing.hex").write_text(f"{eye.lock_cycles:08x}\n")
    lines = [f"corner = {eye.corner}", f"lock_ns = {eye.lock_cycles * 10}"]
    (directory / "tables.txt").write_text("\n".join(lines) + "\n")


# CASES
# Coarse 0 spans 0 to 571 ps of fine range and coarse 1 spans 312.5 to 884 ps, so a 120 ps band is
# whole at coarse 0 for crossings of 60 to 511 ps and at coarse 1 for 372 to 823 ps (modulo one UI).
NOMINAL = (150.0, 200.0, 260.0, 330.0, 420.0, 100.0, 480.0, 230.0, 290.0)

CASES = {
    "nominal": Eye(crossings_ps=NOMINAL),
    # cut by fine code 0 or 127 at coarse 0, or at either end of coarse 1
    "range_end": Eye(crossings_ps=(10.0, 40.0, 545.0, 565.0, 590.0, 330.0, 350.0, 240.0, 255.0)),
    # bands on the coarse step (312.5 ps) and on the end of coarse 0 where coarse 1 continues
    "seam": Eye(crossings_ps=(312.0, 300.0, 325.0, 571.0, 580.0, 560.0, 318.0, 575.0, 306.0)),
    "floor": Eye(crossings_ps=NOMINAL, vref_half=60.0, floor=40),
    # 20 ps bands that fall between the scan's first points (multiples of 8) at both coarse settings on lines 0 to 3
    "narrow": Eye(crossings_ps=(276.0, 277.0, 588.0, 590.0, 150.0, 200.0, 420.0, 100.0, 480.0), band_ps=20.0),
    # 6 ps codes, a fine range of 762 ps, longer than one UI: every slicer sees two bands at coarse 0. On lines 0
    # and 4, F's first band is cut by code 0 and R's is whole; on line 1, R's second band is cut by code 127 and
    # F's is whole.
    "wide_range": Eye(crossings_ps=(63.0, 80.0, 150.0, 200.0, 63.0, 330.0, 420.0, 100.0, 480.0), lsb_ps=6.0),
    # slicer 5 reads 1 at every trim code
    "stuck_slicer": Eye(crossings_ps=NOMINAL,
                        flips=(31, 34, 29, 33, 32, 64, 30, 28, 35, 33, 31, 27, 37, 32, 30, 34, 29, 33)),
    "no_lock": Eye(crossings_ps=NOMINAL, lock_cycles=NEVER),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the logic bench's decision tables")
    parser.add_argument("directory", help="one folder per case is written under it")
    parser.add_argument("cases", nargs="*", help="cases to write (default: all)")
    args = parser.parse_args(argv)
    names = args.cases or list(CASES)
    for name in names:
        if name not in CASES:
            parser.error(f"unknown case {name}; known: {', '.join(CASES)}")
        write(CASES[name], Path(args.directory) / name)


if __name__ == "__main__":
    main()
