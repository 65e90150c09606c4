"""Codes that the logic visits during bring-up, from the Icarus bench on a run's model tables."""
import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from solidstrobe.logic import BENCH_SOURCES, LogicError, read_codes, rtl_sources  # noqa: E402

LINES = 9
SIGNALS = {"vref_code": 7, "fine": 63, "coarse": 9, "status": 4, "cal_en": 1}

# A second top module dumps the bench's wires, so the bench itself is compiled unchanged.
DUMP_MODULE = """`timescale 1ns/1ps
module training_dump;
    string path;
    initial begin
        if (!$value$plusargs("vcd=%s", path)) $fatal(1, "no +vcd=FILE");
        $dumpfile(path);
        $dumpvars(1, {signals});
    end
endmodule
"""


class TraceError(RuntimeError):
    pass


def run_bench(tables, folder):
    dump = folder / "training_dump.sv"
    dump.write_text(DUMP_MODULE.format(signals=", ".join(f"logic_tb.{name}" for name in SIGNALS)))
    vvp = folder / "training.vvp"
    compile_command = ["iverilog", "-g2012", "-I", "tb", "-o", str(vvp), "-s", "logic_tb", "-s", "training_dump",
                       *BENCH_SOURCES, *rtl_sources(), str(dump)]
    codes = folder / "codes.txt"
    run_command = ["vvp", "-n", str(vvp), "+case=lane", f"+tables={Path(tables).resolve()}", f"+out={codes}",
                   f"+vcd={folder / 'training.vcd'}"]
    for command in (compile_command, run_command):
        try:
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        except FileNotFoundError as err:
            raise TraceError(f"{command[0]} is not installed: {err}") from None
        if result.returncode != 0:
            raise TraceError(f"{command[0]} failed:\n{result.stdout}{result.stderr}")
    if not codes.is_file():
        raise TraceError(f"the bring-up wrote no codes:\n{result.stdout}")
    return folder / "training.vcd", read_codes(codes)


def read_vcd(path, names):
    """Changes of each named wire as (time in ns, integer value); an x or z bit makes the value None."""
    text = Path(path).read_text()
    ids = {}
    for match in re.finditer(r"\$var\s+\w+\s+\d+\s+(\S+)\s+(\w+)(?:\s+\[[^\]]*\])?\s+\$end", text):
        if match.group(2) in names:
            ids[match.group(1)] = match.group(2)
    missing = set(names) - set(ids.values())
    if missing:
        raise TraceError(f"{path}: no wire {', '.join(sorted(missing))}")
    scale = re.search(r"\$timescale\s+(\d+)\s*(\w+)\s+\$end", text)
    if not scale:
        raise TraceError(f"{path}: no $timescale")
    unit = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}[scale.group(2)] * int(scale.group(1))
    changes = {name: [] for name in names}
    now = 0.0
    body = text[text.index("$enddefinitions"):]
    for token in body.split("\n"):
        token = token.strip()
        if token.startswith("#"):
            now = int(token[1:]) * unit
        elif token.startswith("b"):
            bits, ident = token[1:].split()
            if ident in ids:
                changes[ids[ident]].append((now, None if re.search("[xz]", bits) else int(bits, 2)))
        elif token[:1] in "01xz" and token[1:] in ids:
            changes[ids[token[1:]]].append((now, None if token[0] in "xz" else int(token[0])))
    return changes


def steps(changes, end, pick=lambda value: value):
    times, values = [], []
    for time, value in changes:
        if value is not None:
            times.append(time / 1e3)
            values.append(pick(value))
    times.append(end / 1e3)
    values.append(values[-1])
    return times, values


def plot(changes, codes, title, path):
    end = max(time for series in changes.values() for time, _ in series)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.2), dpi=100, sharex=True,
                                      gridspec_kw={"height_ratios": [2, 1]})
    for line in reversed(range(LINES)):
        x, y = steps(changes["fine"], end, lambda value, line=line: (value >> (7 * line)) & 0x7F)
        top.step(x, y, where="post", lw=1.4 if line == 0 else 0.6, color="tab:blue" if line == 0 else "0.6",
                 label="line 0 (the lane)" if line == 0 else ("lines 1 to 8" if line == 8 else None))
    x, y = steps(changes["coarse"], end, lambda value: value & 1)
    top.step(x, [127 * value for value in y], where="post", color="tab:orange", lw=0.8, ls="--",
             label="coarse, line 0 (1 at top)")
    top.set_ylabel("fine code")
    top.set_ylim(-4, 131)
    top.legend(fontsize=7, loc="lower left", bbox_to_anchor=(0.0, 1.0), ncol=3, frameon=False)
    fig.suptitle(title, fontsize=9)
    x, y = steps(changes["vref_code"], end)
    bottom.step(x, y, where="post", color="tab:green", lw=1.0)
    x, y = steps(changes["cal_en"], end)
    bottom.fill_between(x, 0, [127 * value for value in y], step="post", color="tab:red", alpha=0.15,
                        label="offset calibration")
    bottom.set_ylabel("VREF code")
    bottom.set_ylim(0, 127)
    bottom.set_xlabel("time from reset release (µs)")
    bottom.legend(fontsize=7, loc="lower right")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    bottom.text(0.01, 0.05, f"trained: vref {codes['vref']}, line 0 coarse {codes['coarse_0']} fine {codes['fine_0']}",
                transform=bottom.transAxes, fontsize=7)
    fig.tight_layout()
    fig.savefig(path, metadata={"Software": None})
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a lane or blocks run folder, e.g. build/lane_tt/spec/lane/tt")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/img/training_tt.png")
    parser.add_argument("--title", default="training in Icarus on the model's tables, tt, run D")
    args = parser.parse_args()
    try:
        with tempfile.TemporaryDirectory() as folder:
            vcd, codes = run_bench(args.run / "tables", Path(folder))
            changes = read_vcd(vcd, list(SIGNALS))
        if codes.get("status") != 1:
            raise TraceError(f"bring-up ended with status {codes.get('status')}, not 1 (trained)")
        plot(changes, codes, args.title, args.out)
    except (TraceError, LogicError, OSError) as err:
        sys.exit(f"plot_training: {err}")


if __name__ == "__main__":
    main()
