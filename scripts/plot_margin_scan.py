"""Timing margin of the lane's two slicers against the fine code, from the model at a run's parameters."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from solidstrobe.logic import LogicError, read_codes  # noqa: E402
from solidstrobe.model.budget import Q_1E12  # noqa: E402
from solidstrobe.model.bus import Bus  # noqa: E402
from solidstrobe.model.params import CODES, LINES, Params, ParamsError  # noqa: E402
from solidstrobe.spice import SimulationError  # noqa: E402

LINE = 0
COLOURS = ("tab:blue", "tab:orange")


def scan(bus, codes, coarse, q, allowances):
    """Margin of slicers R and F of LINE at every fine code, others at their trained codes (ps)."""
    result = np.empty((2, CODES))
    for fine in range(CODES):
        trial = {"vref": codes["vref"], "coarse": list(codes["coarse"]), "fine": list(codes["fine"])}
        trial["coarse"][LINE], trial["fine"][LINE] = coarse, fine
        timing, _ = bus.margins(trial, q, allowances)
        result[:, fine] = 1e12 * timing[LINE]
    return result


def transistor_margins(log):
    found = {}
    for line in Path(log).read_text().splitlines():
        name, _, value = line.partition(" = ")
        if name.startswith("info_read_margin_"):
            found[name] = float(value)
    names = [f"info_read_margin_{side}_{end}_ps" for side in "rf" for end in ("before", "after")]
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{log} lacks {', '.join(missing)}")
    return [min(found[f"info_read_margin_{side}_before_ps"], found[f"info_read_margin_{side}_after_ps"])
            for side in "rf"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a lane run folder, e.g. build/lane_tt/spec/lane/tt")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/img/margin_scan_tt.png")
    parser.add_argument("--title",
                        default="line 0 timing margin against fine code, tt, run D (lines: model, dots: transistors)")
    args = parser.parse_args()
    try:
        params = Params.load(args.run / "model_params.json")
        logic = read_codes(args.run / "logic" / "codes.txt")
        measured = transistor_margins(args.run / "command.log")
        codes = {"vref": logic["vref"], "coarse": [logic[f"coarse_{n}"] for n in range(LINES)],
                 "fine": [logic[f"fine_{n}"] for n in range(LINES)]}
    except (ParamsError, LogicError, SimulationError, OSError, KeyError, ValueError) as err:
        sys.exit(f"plot_margin_scan: {err}")
    bus = Bus(params)
    trained_coarse, trained_fine = codes["coarse"][LINE], codes["fine"][LINE]

    fig, axes = plt.subplots(1, 2, figsize=(7.2, 3.0), dpi=90, sharey=True)
    fine = np.arange(CODES)
    for coarse, axis in enumerate(axes):
        bare = scan(bus, codes, coarse, 0.0, False)
        budget = scan(bus, codes, coarse, Q_1E12, True)
        for edge, side in enumerate("RF"):
            axis.plot(fine, np.maximum(bare[edge], 0), color=COLOURS[edge], lw=1.2, label=f"{side}, distance to eye")
            axis.plot(fine, budget[edge], color=COLOURS[edge], lw=0.8, ls="--", label=f"{side}, at 1e-12")
            if coarse == trained_coarse:
                axis.plot(trained_fine, measured[edge], "o", color=COLOURS[edge], ms=4,
                          label=f"{side}, transistors" if edge == 0 else "F, transistors")
        if coarse == trained_coarse:
            axis.axvline(trained_fine, color="0.4", lw=0.6, ls=":")
        axis.axhline(0.2 * params.ui_s * 1e12, color="tab:red", lw=0.6, label="0.2 UI" if coarse == 0 else None)
        axis.set_title(f"coarse {coarse}", fontsize=8)
        axis.set_xlabel("fine code, line 0")
        axis.set_xlim(0, CODES - 1)
        axis.set_ylim(-50, 330)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("timing margin (ps)")
    legend = {}
    for axis in axes:
        for handle, label in zip(*axis.get_legend_handles_labels()):
            legend.setdefault(label, handle)
    fig.legend(list(legend.values()), list(legend), fontsize=7, loc="center right")
    fig.suptitle(args.title, fontsize=9)
    fig.tight_layout(rect=(0, 0, 0.78, 1))
    fig.savefig(args.out, metadata={"Software": None})
    plt.close(fig)


if __name__ == "__main__":
    main()
