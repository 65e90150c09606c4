import numpy as np

from .params import CODES, SLICERS

UI = 625e-12

# MODEL ASSUMPTIONS
LINE_SKEW_S = (0.0, 8e-12, -5e-12, 12e-12, -10e-12, 3e-12, -7e-12, 15e-12, -12e-12)
OFFSET_SIGMA_V = 13.3e-3         # slicer trip spread at tt, 30 fixed seeds of benches/slicer.sp
OFFSET_SEED = 1
COARSE_STEP_S = 312.5e-12        # T/4, only where no delay was measured at coarse 1


def assumed_offsets(sigma=OFFSET_SIGMA_V, seed=OFFSET_SEED):
    """Untrimmed trip points of the 18 slicers: a fixed-seed draw, not a simulation."""
    return [round(float(x), 6) for x in np.random.default_rng(seed).normal(0.0, sigma, SLICERS)]


def clock_fields(delays):
    """Params fields from strobe_path_tb delays: {(coarse, code): (rise_s, fall_s)}.

    Codes must be the same at both coarse settings; a coarse setting with no runs is taken as the
    other one plus T/4."""
    codes = sorted({code for _, code in delays})
    if codes[0] != 0 or codes[-1] != CODES - 1:
        raise ValueError("strobe path delays must include fine codes 0 and 127")
    table = np.empty((2, 2, len(codes)))
    measured = {coarse for coarse, _ in delays}
    for coarse in (0, 1):
        source, shift = (coarse, 0.0) if coarse in measured else (1 - coarse, COARSE_STEP_S if coarse else -COARSE_STEP_S)
        for n, code in enumerate(codes):
            rise, fall = delays[(source, code)]
            table[0, coarse, n] = rise + shift
            table[1, coarse, n] = fall + shift
    duty = float(np.max(np.abs(table[0] - table[1]))) / 2
    return {"clock_fine_codes": codes, "clock_delay_s": table.tolist(), "duty_error_s": duty}
