from .bus import ModelError


def flip_margin(eye, vref, steps, spread):
    """Smaller side of the point that training's coarse flip reaches, less spread (s).

    Training centres the fine code on the failing band between two eyes at vref and flips the coarse
    bit, so the sampling point lands one coarse step after the band's middle. The band runs from the
    eye's right edge to the next eye's left edge; a step of half a UI lands on the eye's middle. steps
    holds the measured coarse steps (each edge), and the worst of them sets the figure."""
    if not steps:
        raise ModelError("no coarse step to place")
    run = eye.edges(vref)
    if run is None:
        raise ModelError(f"the worst-case eye is shut at VREF {vref:.3f} V")
    left, right = run
    middle = (right + left + eye.ui) / 2
    margins = []
    for step in steps:
        if not (isinstance(step, (int, float)) and 0 < step < eye.ui):
            raise ModelError(f"coarse step {step!r} s is not between 0 and one UI")
        point = float(eye.fold(middle + step))
        margins.append(min(point - left, right - point) - spread)
    return min(margins)
