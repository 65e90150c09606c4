import os
import re
import subprocess
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SimulationError(RuntimeError):
    pass


# CPU seconds of every ngspice run of this process, by run name
CPU_SECONDS = {}
_CPU_LOCK = threading.Lock()


def spiceinit(folder):
    """The kit's compiled models and the repository on ngspice's source path."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = sorted(osdi.glob("*.osdi"))
    if not models:
        raise SimulationError(f"no compiled kit models under {osdi}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {model}" for model in models]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def compose(deck_text, header, netlist, extra=()):
    """Put the corner's header and the leaf cells behind a deck's title line."""
    title, _, body = deck_text.partition("\n")
    includes = [f".include {header}", f".include {netlist}"] + [f".include {path}" for path in extra]
    return "\n".join([title] + includes + [body])


def run(deck_text, folder, name, stop_on=None):
    """Run one deck in batch mode; returns its 'name = number' figures and its log. With stop_on, the run
    is ended as soon as that text appears in its log, and fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    stopped = False
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG if stop_on else 0)
            if pid:
                break
            if stop_on in log.read_text(errors="replace"):
                process.kill()
                _, status, usage = os.wait4(process.pid, 0)
                stopped = True
                break
            time.sleep(2)
        process.returncode = code = os.waitstatus_to_exitcode(status)
    with _CPU_LOCK:
        CPU_SECONDS[name] = CPU_SECONDS.get(name, 0.0) + usage.ru_utime + usage.ru_stime
    if stopped:
        raise SimulationError(f"{deck}: stopped at '{stop_on}'")
    text = log.read_text(errors="replace")
    fatal = [line for line in text.splitlines()
             if re.search(r"\b(error|fatal|aborted|timestep too small)\b", line, re.I)
             and "no error" not in line.lower()]
    if code != 0 or fatal:
        raise SimulationError(f"{deck}: ngspice exit {code}; {fatal[:3]}")
    return figures(text), text


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def need(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{where}: no figure {', '.join(missing)}")
    return [found[name] for name in names]


def say(text):
    print(text, flush=True)


def figure(name, value, digits=4):
    say(f"{name} = {value:.{digits}g}")
