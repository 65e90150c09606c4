"""Eye plots from the waveforms a lane run leaves behind (make lane)."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from solidstrobe.decks import UI  # noqa: E402
from solidstrobe.measure import MeasureError, edge_phase, read_wrdata  # noqa: E402


def fold(time, volts, threshold, start, stop):
    inside = (time > start) & (time < stop)
    time, volts = time[inside], volts[inside]
    phase = edge_phase(time, volts, threshold, UI)
    x = ((time - phase) % (2 * UI)) - 0.5 * UI
    return x / UI, volts


def plot(x, y, title, ylabel, path):
    fig, ax = plt.subplots(figsize=(4.5, 3.2), dpi=100)
    ax.plot(x, y, ",", color="tab:blue", alpha=0.5)
    ax.set_xlim(-0.5, 1.5)
    ax.set_xlabel("time (UI of 625 ps)")
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the lane's run folder, e.g. build/signoff/solidstrobe.sim.lane/spec/lane/tt")
    parser.add_argument("--out", type=Path, default=Path("doc/img"))
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--read-source", default="DLL lines extracted, other blocks schematic",
                        help="what the read path was built from, for the title")
    args = parser.parse_args()
    try:
        read = read_wrdata(args.run / "read_0" / "read_wave.txt", ["v(dq)", "v(vref)"])
        write = read_wrdata(args.run / "write" / "write_wave.txt", ["v(m_dq)"])
    except MeasureError as err:
        sys.exit(f"plot_eyes: {err}")
    diff = read["v(dq)"] - read["v(vref)"]
    x, y = fold(read["time"], diff, 0.0, 32e-9, read["time"][-1] - 1e-9)
    plot(x, 1e3 * y, f"read eye at the slicer input (DQ - VREF), tt\n{args.read_source}", "mV", args.out / "read_eye_tt.png")
    x, y = fold(write["time"], write["v(m_dq)"], args.vdd / 2, 10e-9, write["time"][-1] - 3e-9)
    plot(x, y, "write eye at the memory pad, tt, schematic", "V", args.out / "write_eye_tt.png")


if __name__ == "__main__":
    main()
