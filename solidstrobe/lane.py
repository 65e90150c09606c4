import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spice
from .spice import ROOT, SimulationError, need

PERIOD_PS = 1250.0
QUARTER_PS = PERIOD_PS / 4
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
        """A block bench deck from benches/blocks, with .param lines overridden."""
        text = (ROOT / "benches/blocks" / f"{deck}.sp").read_text()
        for name, value in (params or {}).items():
            text = set_param(text, name, value, deck)
        name = tag or deck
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
    low, high = 0.30, 1.00
    for step in range(10):
        middle = 0.5 * (low + high)
        delay, = need(corner.bench("dll_line_tb", {"vc": f"{middle:.5f}"}, tag=f"vctrl_{step}"),
                      ["master_line_delay_ps"], "dll_line_tb")
        if delay > PERIOD_PS:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def main(argv):
    if len(argv) != 2 or argv[1] not in ("blocks", "lane"):
        sys.stderr.write("usage: python3 -m solidstrobe.lane blocks|lane\n")
        return 2
    try:
        corner = Corner(os.environ)
        say(f"corner {corner.name}, vdd {corner.vdd} V; figures from schematic simulations of this run")
        vctrl = locked_vctrl(corner)
        figure("dll_vctrl_start_v", vctrl)
    except (SimulationError, OSError, ValueError) as err:
        sys.stderr.write(f"lane: {err}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
