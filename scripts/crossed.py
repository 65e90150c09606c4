import argparse
import json
import os
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from solidstrobe.spice import figures  # noqa: E402

CONFIG = "benches/crossed/crossed.toml"
OUT = ROOT / "build/crossed"
SIGNOFF = os.environ.get("SIGNOFF", "signoff")
PERIOD_PS = 1250.0
# open-loop bisection of vctrl; ff_hot locks near 0.40 V with the lines extracted
VCTRL_LOW, VCTRL_HIGH, VCTRL_STEPS = 0.30, 0.95, 11

# benches that bias their starved cells from a vctrl source, run at the corner's locked vctrl
BIASED = ("dqs_rx_tb", "dll_line_tb", "deskew_tb", "clk_fanout_tb")
# benches with a running master, started as the lane starts it: at dll_master_tb's closed-loop lock vctrl
MASTER_STARTED = ("strobe_path_tb",)
# longest first, so the two slots stay busy
FIRST = ("dll_master_tb", "vref_dac_tb", "slicer_tb", "ser8_tb", "deskew_tb")


def stamp():
    return datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def simulate(bench, corner, folder, vctrl=None):
    """One signoff sim run of one bench at one corner; returns exit code, CPU seconds and printed text."""
    folder.mkdir(parents=True, exist_ok=True)
    command = [SIGNOFF, "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(folder / "sim")]
    if vctrl is not None:
        command += ["--at", f"vc={vctrl:.4f}"]
    log = folder / "sim.log"
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        # wait4 gives this child's own CPU time, ngspice included, while the other slot runs
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime, log.read_text(errors="replace")


def run_logs(folder):
    return sorted((folder / "sim" / "spec").glob("*/*/run.log"))


# SOURCES

def cell_file(name):
    found = sorted(ROOT.glob(f"spice/*/{name}.sp"))
    return found[0] if found else None


def instances(path, cells):
    """Library cells that a file instantiates."""
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            found += [word for word in words[1:] if word in cells]
    return found


def sources(config, bench):
    """The deck, what it includes, and every library cell it reaches."""
    entry = next(item for item in config["bench"] if item["name"] == bench)
    deck = ROOT / entry["deck"]
    cells = config["library"]["cells"]
    files = {deck}
    todo = [entry["cell"]] if isinstance(entry["cell"], str) else list(entry["cell"])
    for line in deck.read_text().splitlines():
        if line.lower().startswith(".include"):
            included = ROOT / line.split()[1].strip("'\"")
            files.add(included)
            todo += instances(included, cells)
    seen = set()
    while todo:
        name = todo.pop()
        path = cell_file(name)
        if name in seen or path is None:
            continue
        seen.add(name)
        files.add(path)
        todo += instances(path, cells)
    return sorted(files)


def newest(config, bench):
    files = sources(config, bench) + (sources(config, "dll_line_tb") if bench in BIASED else [])
    files += sources(config, "dll_master_tb") if bench in MASTER_STARTED else []
    path = max(files, key=lambda item: item.stat().st_mtime)
    return path, path.stat().st_mtime


# LOCKED VCTRL

class Lock:
    """Open-loop bisection of the master line to one period, as the lane does, once per corner."""

    def __init__(self, config, corners):
        self.config = config
        self.guards = {corner: threading.Lock() for corner in corners}
        self.found = {}
        self.cpu = {}

    def vctrl(self, corner):
        with self.guards[corner]:
            if corner not in self.found:
                try:
                    self.found[corner] = self.recorded(corner) or self.bisect(corner)
                except RuntimeError as err:
                    self.found[corner] = err
            if isinstance(self.found[corner], RuntimeError):
                raise self.found[corner]
            return self.found[corner]

    def recorded(self, corner):
        """A bisection of an earlier run, kept while the line's deck and cells are older than it."""
        path = OUT / corner / "vctrl" / "vctrl.json"
        if not path.is_file():
            return None
        record = json.loads(path.read_text())
        _, mtime = newest(self.config, "dll_line_tb")
        if mtime > record["started_s"]:
            return None
        print(f"{corner}: locked vctrl {record['vctrl']:.4f} V from the bisection of {record['started']}", flush=True)
        return record["vctrl"]

    def bisect(self, corner):
        started, text = time.time(), stamp()
        low, high = VCTRL_LOW, VCTRL_HIGH
        notes = []
        cpu = 0.0
        for step in range(VCTRL_STEPS):
            middle = 0.5 * (low + high)
            folder = OUT / corner / "vctrl" / f"step_{step}"
            _, seconds, _ = simulate("dll_line_tb", corner, folder, middle)
            cpu += seconds
            logs = run_logs(folder)
            delay = figures(logs[0].read_text(errors="replace")).get("master_line_delay_ps") if logs else None
            if delay is None:
                # a line too slow to pass an edge inside the 12 ns run prints no delay
                notes.append(f"{middle:.4f} V: no delay")
                low = middle
            elif delay > PERIOD_PS:
                notes.append(f"{middle:.4f} V: {delay:.0f} ps")
                low = middle
            else:
                notes.append(f"{middle:.4f} V: {delay:.0f} ps")
                high = middle
        self.cpu[corner] = cpu
        vctrl = 0.5 * (low + high)
        print(f"{corner}: locked vctrl {vctrl:.4f} V by open-loop bisection ({'; '.join(notes)})", flush=True)
        if high >= VCTRL_HIGH or low <= VCTRL_LOW:
            raise RuntimeError(f"{corner}: the master line reaches one period nowhere in "
                               f"{VCTRL_LOW:.2f} to {VCTRL_HIGH:.2f} V")
        (OUT / corner / "vctrl" / "vctrl.json").write_text(json.dumps(
            {"vctrl": vctrl, "started_s": started, "started": text, "steps": notes}, indent=1) + "\n")
        return vctrl


class Master:
    """dll_master_tb's closed-loop lock vctrl, once per corner: from its recorded run while the master's deck and
    cells are older than that run, or from a run made here."""

    def __init__(self, config, corners, label):
        self.config = config
        self.label = label
        self.guards = {corner: threading.Lock() for corner in corners}
        self.records = {}

    def run(self, lock, corner):
        with self.guards[corner]:
            if corner not in self.records:
                self.records[corner] = self.recorded(corner) or run_bench(self.config, lock, self, corner,
                                                                          "dll_master_tb", self.label, True)
            return self.records[corner]

    def recorded(self, corner):
        path = OUT / corner / "dll_master_tb" / "result.json"
        if not path.is_file() or changed(self.config, "dll_master_tb", [corner]):
            return None
        record = json.loads(path.read_text())
        print(f"{corner}: dll_master_tb of {record['started']} is current", flush=True)
        return record

    def vctrl(self, lock, corner):
        record = self.run(lock, corner)
        value = next((row["value"] for row in record["rows"] if row["figure"] == "dll_vctrl_lock_v"), "")
        try:
            return float(value)
        except ValueError:
            raise RuntimeError(f"{corner}: dll_master_tb gave no closed-loop vctrl ({value or 'no figure'})") from None


# ONE BENCH AT ONE CORNER

def rows_of(config, bench):
    return [row for row in config["spec"] if row["figure"].split(".")[0] == bench]


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}"
    if "min" in row:
        return f"at least {row['min']}"
    if "max" in row:
        return f"at most {row['max']}"
    return "reported"


def read_rows(folder):
    """signoff's own judgement of each row: its 'row NAME, STATUS: ...' lines and spec/values.csv."""
    judged = {}
    log = folder / "sim.log"
    if log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            if line.startswith("row ") and ", " in line and ": " in line:
                name, _, rest = line[4:].partition(", ")
                status, _, detail = rest.partition(": ")
                judged[name] = {"status": status, "detail": detail, "value": ""}
    values = folder / "sim" / "spec" / "values.csv"
    if values.is_file():
        for line in values.read_text().splitlines()[1:]:
            cells = line.split(",")
            if len(cells) >= 3 and cells[0] in judged:
                judged[cells[0]]["value"] = cells[2]
    return judged


def verdict(row, judged):
    if judged is None:
        return "FAIL", "no result"
    status = judged["status"]
    if status.startswith("met"):
        return "pass", status
    if status.startswith("measured") and not ("min" in row or "max" in row):
        return "reported", status
    return "FAIL", f"{status}: {judged['detail']}"


def run_bench(config, lock, master, corner, bench, label, direct=False):
    if bench == "dll_master_tb" and not direct:
        return master.run(lock, corner)
    folder = OUT / corner / bench
    record = {"corner": corner, "bench": bench, "run": label, "started": stamp(), "started_s": time.time(),
              "rows": [], "cpu_s": None, "vctrl": None, "error": None}
    path, mtime = newest(config, bench)
    record["newest_source"] = f"{path.relative_to(ROOT)}, {datetime.fromtimestamp(mtime, timezone.utc):%H:%M:%S} UTC"
    try:
        vctrl = (lock.vctrl(corner) if bench in BIASED else master.vctrl(lock, corner) if bench in MASTER_STARTED
                 else None)
    except RuntimeError as err:
        record["error"] = str(err)
        vctrl = None
    else:
        record["vctrl"] = vctrl
        code, seconds, text = simulate(bench, corner, folder, vctrl)
        record["cpu_s"] = round(seconds, 1)
        record["exit"] = code
        record["printed"] = text.splitlines()[:3]
    judged = {} if record["error"] else read_rows(folder)
    corners = {row["name"]: row.get("corners") for row in config["spec"]}
    for row in rows_of(config, bench):
        if corners[row["name"]] and corner not in corners[row["name"]]:
            continue
        result, status = verdict(row, judged.get(row["name"]))
        if record["error"]:
            status = record["error"]
        record["rows"].append({"row": row["name"], "figure": row["figure"].split(".")[1],
                               "criterion": f"{limit_text(row)} {row.get('unit', '')}".strip(),
                               "value": judged.get(row["name"], {}).get("value", ""), "result": result,
                               "status": status})
    (folder / "result.json").parent.mkdir(parents=True, exist_ok=True)
    (folder / "result.json").write_text(json.dumps(record, indent=1) + "\n")
    failed = sum(row["result"] == "FAIL" for row in record["rows"])
    print(f"{corner} {bench}: {failed} of {len(record['rows'])} rows failed, "
          f"{record['cpu_s']} CPU s, {record['started']}", flush=True)
    return record


# TABLE

def describe(corner):
    return (f"{corner['process']}, {corner['vdd']} V, {corner['temp']} °C, res {corner['res']}, "
            f"cap {corner['cap']}, hbt {corner['hbt']}")


def table(config):
    lines = ["# Crossed corners", "",
             "Figures from `signoff sim` runs of the block benches, with the drawn lines extracted and every "
             f"other block schematic, judged by the rows of {CONFIG}. FAIL includes a figure that was not "
             "measured.", ""]
    for corner in config["corner"]:
        name = corner["name"]
        lines += [f"## {name}: {describe(corner)}", ""]
        lines += ["| bench | row | figure | criterion | value | result | CPU s | vctrl V | run |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for bench in config["bench"]:
            path = OUT / name / bench["name"] / "result.json"
            if not path.is_file():
                lines.append(f"| {bench['name']} | | | | | FAIL | | | not run |")
                continue
            record = json.loads(path.read_text())
            vctrl = f"{record['vctrl']:.4f}" if record.get("vctrl") else ""
            for row in record["rows"]:
                lines.append(f"| {bench['name']} | {row['row']} | {row['figure']} | {row['criterion']} | "
                             f"{row['value']} | {row['result']} | {record['cpu_s'] or ''} | {vctrl} | "
                             f"{record['run']}, {record['started']} |")
            recorded = {row["row"] for row in record["rows"]}
            for row in rows_of(config, bench["name"]):
                if row["name"] not in recorded and name in row.get("corners", [name]):
                    lines.append(f"| {bench['name']} | {row['name']} | {row['figure'].split('.')[1]} | "
                                 f"{limit_text(row)} | | FAIL | | | row added after this bench's last run |")
        lines.append("")
    text = "\n".join(lines)
    (OUT / "crossed.md").write_text(text)
    return text


def changed(config, bench, corners):
    _, mtime = newest(config, bench)
    for corner in corners:
        path = OUT / corner / bench / "result.json"
        if not path.is_file():
            return True
        record = json.loads(path.read_text())
        # runs without a start in seconds count from the minute they were stamped
        started = record.get("started_s") or datetime.strptime(
            record["started"], "%Y-%m-%d %H:%M UTC").replace(tzinfo=timezone.utc).timestamp()
        if mtime > started:
            return True
    return False


def main(argv):
    parser = argparse.ArgumentParser(prog="crossed.py")
    parser.add_argument("--bench", action="append", help="only this bench (repeatable)")
    parser.add_argument("--corner", action="append", help="only this corner (repeatable)")
    parser.add_argument("--label", default="make crossed", help="run name written beside each result")
    parser.add_argument("--slots", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--changed", action="store_true",
                        help="only benches whose deck or cells changed since their last recorded run")
    args = parser.parse_args(argv[1:])
    config = tomllib.loads((ROOT / CONFIG).read_text())
    benches = [bench["name"] for bench in config["bench"]]
    corners = [corner["name"] for corner in config["corner"]]
    for name, known in ((args.bench, benches), (args.corner, corners)):
        unknown = sorted(set(name or []) - set(known))
        if unknown:
            parser.error(f"unknown {', '.join(unknown)}")
    benches = [bench for bench in benches if not args.bench or bench in args.bench]
    corners = [corner for corner in corners if not args.corner or corner in args.corner]
    if args.changed:
        benches = [bench for bench in benches if changed(config, bench, corners)]
        print(f"changed since their last run: {', '.join(benches) or 'none'}", flush=True)
    order = sorted(benches, key=lambda bench: FIRST.index(bench) if bench in FIRST else len(FIRST))
    jobs = [(corner, bench) for bench in order for corner in corners]

    lock = Lock(config, corners)
    master = Master(config, corners, args.label)
    with ThreadPoolExecutor(max_workers=args.slots) as pool:
        records = list(pool.map(lambda job: run_bench(config, lock, master, job[0], job[1], args.label), jobs))
    for corner, seconds in lock.cpu.items():
        print(f"{corner}: vctrl bisection {seconds:.0f} CPU s", flush=True)
    print(table(config))
    failed = [f"{record['corner']} {record['bench']}" for record in records
              if any(row["result"] == "FAIL" for row in record["rows"]) or not record["rows"]]
    if failed:
        print(f"crossed corners: rows failed in {len(failed)} runs: {', '.join(failed)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
