import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from solidstrobe.spice import figures  # noqa: E402

DIFFERENCES = {
    "deskew": ("deskew_range_ps", "deskew_max_ps", "deskew_min_ps"),
    "strobe_path": ("strobe_path_rise_fall_ps", "strobe_path_rise_ps", "strobe_path_fall_ps"),
}


def difference(text, kind):
    """One printed figure less another, from a run's log."""
    name, first, second = DIFFERENCES[kind]
    found = figures(text)
    missing = [figure for figure in (first, second) if figure not in found]
    if missing:
        raise ValueError(f"no figure {', '.join(missing)} in the run's log")
    return name, found[first] - found[second]


def main(argv):
    if len(argv) != 2 or argv[1] not in DIFFERENCES:
        sys.stderr.write(f"usage: derived.py {'|'.join(DIFFERENCES)}\n")
        return 2
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        name, value = difference(log.read_text(errors="replace"), argv[1])
    except (OSError, ValueError) as err:
        sys.stderr.write(f"derived.py: {err}\n")
        return 1
    print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
