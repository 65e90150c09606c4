import argparse
import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

from solidstrobe import logic_tables

ROOT = Path(__file__).resolve().parents[1]
BENCH_SOURCES = ["tb/logic_tb.sv", "tb/afe_model.sv"]
FIGURES = ("failures", "cases", "reset_x_outputs")
LINES = 9
SLICERS = 18
MODEL_PARAMS = "tests/cases/model_params_tt.json"
WORKERS = 4

# Each case of the bench and the tables it runs on ("model" is the model's own tables at tt).
CASES = {
    "bringup": "nominal",
    "bringup_model": "model",
    "cal_fail": "stuck_slicer",
    "dll_timeout": "no_lock",
    "slip": "nominal",
    "band_range_end": "range_end",
    "band_seam": "seam",
    "floor": "floor",
    "narrow_band": "narrow",
    "wide_range": "wide_range",
    "fifo_stream": "nominal",
    "reset_mid_training": "nominal",
    "review_rules": "nominal",
    "align_timeout": "nominal",
    "reset_outputs": "nominal",
    "force_codes": "nominal",
    "skip_dll": "no_lock",
    "skip_cal": "nominal",
    "skip_align": "nominal",
    "skip_train": "nominal",
    "skip_train_align": "nominal",
    "cal_timeout": "nominal",
    "cal_timeout_resume": "nominal",
    "train_timeout": "nominal",
    "train_timeout_resume": "nominal",
    "train_slowest": "nominal",
    "reg_read_latency": "nominal",
    "slicer_stuck_low": "nominal",
    "slicer_reversed": "nominal",
}

# Cases in which the RTL falls short of doc/logic.md. They run and are printed, but their failures are not
# counted. A listed case that passes counts as one failure, so the list is kept up to date.
MISSES = {}


class LogicError(RuntimeError):
    pass


def rtl_sources():
    sources = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise LogicError("no SystemVerilog sources under rtl/")
    return sources


def compile_bench(top, sources, output):
    output.parent.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-I", "tb", "-o", str(output), "-s", top, *sources]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise LogicError(f"iverilog is not installed: {error}") from error
    if result.returncode != 0:
        raise LogicError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    return output


def simulate(vvp_file, plusargs, log):
    command = ["vvp", "-n", str(vvp_file), *plusargs]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise LogicError(f"vvp is not installed: {error}") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"vvp {' '.join(plusargs)} exited with {result.returncode}; see {log}")
    return result.stdout


def figures_of(text, source, names=FIGURES):
    found = {}
    for name in names:
        match = re.search(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
        if not match:
            raise LogicError(f"{source} printed no '{name} = N' line")
        found[name] = int(match.group(1))
    return found


def read_codes(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+) = (-?\d+)\s*", line)
        if not match:
            raise LogicError(f"{path}:{number}: unreadable line {line!r}")
        values[match.group(1)] = int(match.group(2))
    return values


def check_tables(tables_dir):
    tables_dir = Path(tables_dir)
    missing = [name for name in ("decide.hex", "trim.hex", "timing.hex") if not (tables_dir / name).is_file()]
    if missing:
        raise LogicError(f"tables folder {tables_dir} lacks {', '.join(missing)}")
    return tables_dir.resolve()


# LANE CODES
def train(tables_dir, out_dir):
    """Bring the logic up in Icarus on the model's tables; returns the trained codes, status and cycles."""
    tables = check_tables(tables_dir)
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    vvp_file = compile_bench("logic_tb", [*BENCH_SOURCES, *rtl_sources()], out_dir / "logic_tb.vvp")
    codes_file = out_dir / "codes.txt"
    codes_file.unlink(missing_ok=True)
    simulate(vvp_file, ["+case=lane", f"+tables={tables}", f"+out={codes_file}"], out_dir / "train.log")
    if not codes_file.is_file():
        raise LogicError(f"the bring-up wrote no codes; see {out_dir / 'train.log'}")
    codes = read_codes(codes_file)
    names = (["vref", "status", "cycles"] + [f"coarse_{line}" for line in range(LINES)]
             + [f"fine_{line}" for line in range(LINES)] + [f"trim_{slicer}" for slicer in range(SLICERS)])
    missing = [name for name in names if name not in codes]
    if missing:
        raise LogicError(f"{codes_file} lacks {', '.join(missing)}")
    if codes["status"] != 1:
        raise LogicError(f"bring-up ended with status {codes['status']}, not 1 (trained); see {out_dir / 'train.log'}")
    return codes


# BENCH
def judge(name, found, verdict, misses=MISSES):
    """Failures that a case adds to the total, and its report line."""
    if name not in misses:
        return found["failures"], verdict
    if found["failures"] == 0:
        return 1, f"case {name}: passes but is listed as a miss; take it off the list"
    return 0, f"case {name}: listed miss, not counted: {verdict.split(': ', 1)[-1]}; {misses[name]}"


def _run_case(vvp_file, name, tables, build):
    text = simulate(vvp_file, [f"+case={name}", f"+tables={tables}"], build / f"{name}.log")
    return figures_of(text, f"case {name}"), text


def _run_unit(path, build):
    top = path.stem
    vvp_file = compile_bench(top, [str(path.relative_to(ROOT)), *rtl_sources()], build / f"{top}.vvp")
    text = simulate(vvp_file, [], build / f"{top}.log")
    return figures_of(text, top, ("failures", "cases"))


def bench(build):
    unknown = sorted(set(MISSES) - set(CASES))
    if unknown:
        raise LogicError(f"listed misses name no case: {', '.join(unknown)}")
    build = Path(build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    tables_root = build / "tables"
    logic_tables.main([str(tables_root)])

    totals = {"failures": 0, "cases": 0, "reset_x_outputs": 0}
    report = []

    # The model's own tables; if it cannot write them the case fails and is counted.
    model_dir = tables_root / "model"
    model = subprocess.run([sys.executable, "-m", "solidstrobe.model", "tables", MODEL_PARAMS, str(model_dir)],
                           cwd=ROOT, capture_output=True, text=True)
    (build / "model_tables.log").write_text(model.stdout + model.stderr)
    model_ok = model.returncode == 0

    vvp_file = compile_bench("logic_tb", [*BENCH_SOURCES, *rtl_sources()], build / "logic_tb.vvp")
    units = sorted((ROOT / "tb").glob("unit_*.sv"))

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {}
        for name, tables in CASES.items():
            if tables == "model" and not model_ok:
                continue
            jobs[name] = pool.submit(_run_case, vvp_file, name, tables_root / tables, build)
        unit_jobs = {path.stem: pool.submit(_run_unit, path, build) for path in units}

        for name, tables in CASES.items():
            if name not in jobs:
                totals["failures"] += 1
                totals["cases"] += 1
                report.append(f"case {name}: fail (the model could not write its tables; see "
                              f"{build / 'model_tables.log'})")
                continue
            found, text = jobs[name].result()
            verdict = re.search(rf"^case {name}: .*$", text, re.MULTILINE)
            counted, line = judge(name, found, verdict.group(0) if verdict else f"case {name}: no verdict line")
            totals["failures"] += counted
            totals["cases"] += found["cases"]
            totals["reset_x_outputs"] = max(totals["reset_x_outputs"], found["reset_x_outputs"])
            report.append(line)
            cycles = re.search(r"reset to trained: .*$", text, re.MULTILINE)
            if cycles:
                report.append(f"    {cycles.group(0)}")
        for name, job in unit_jobs.items():
            found = job.result()
            totals["failures"] += found["failures"]
            totals["cases"] += found["cases"]
            report.append(f"unit {name}: {found['failures']} failures in {found['cases']} cases")

    (build / "summary.txt").write_text("\n".join(report) + "\n")
    return totals, report


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic bench in Icarus, or the lane's bring-up")
    commands = parser.add_subparsers(dest="command", required=True)
    run_bench = commands.add_parser("bench", help="run every case and unit testbench")
    run_bench.add_argument("build", help="folder for tables, logs and compiled benches")
    run_train = commands.add_parser("train", help="bring-up on a tables folder, codes as name = number")
    run_train.add_argument("tables")
    run_train.add_argument("out")
    args = parser.parse_args(argv)

    try:
        if args.command == "bench":
            totals, report = bench(args.build)
            for line in report:
                print(line, file=sys.stderr)
            for name in FIGURES:
                print(f"{name} = {totals[name]}")
        else:
            for name, value in train(args.tables, args.out).items():
                print(f"{name} = {value}")
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
