import argparse
import sys

from .budget import assumptions, budget
from .bus import ModelError
from .csvfile import CsvError, read_pulse_csv
from .decide import write_tables
from .eye import MAX_LOW, Eye, EyeError
from .params import LINES, SLICERS, Params, ParamsError

UI = 625e-12


def say(name, value):
    print(f"{name} = {value}")


def eye_command(args):
    time, pulses = read_pulse_csv(args.file)
    eye = Eye(time, pulses, args.ui, 0.0, MAX_LOW)
    free = Eye(time, pulses, args.ui, 0.0, None)
    vref = eye.mid if args.vref is None else args.vref
    print(f"# worst-case eye (peak distortion, model), VREF {vref:.4f} V, UI {args.ui:g} s")
    say("eye_height_mv", f"{1e3 * free.height()[0]:.2f}")
    say("eye_width_ui", f"{free.width(vref):.4f}")
    say("eye_height_dbi_mv", f"{1e3 * eye.height()[0]:.2f}")
    say("eye_width_dbi_ui", f"{eye.width(vref):.4f}")


def budget_command(args):
    params = Params.load(args.params)
    result = budget(params)
    for line in assumptions(params, result["q"]):
        print(f"# {line}")
    say("timing_margin_ui", f"{result['timing_margin_ui']:.4f}")
    say("voltage_margin_mv", f"{result['voltage_margin_mv']:.1f}")
    say("write_eye_height_mv", f"{result['write_eye_height_mv']:.1f}")
    say("write_eye_width_ui", f"{result['write_eye_width_ui']:.4f}")
    codes = result["codes"]
    say("vref", codes["vref"])
    for line in range(LINES):
        say(f"coarse_{line}", codes["coarse"][line])
    for line in range(LINES):
        say(f"fine_{line}", codes["fine"][line])
    for slicer in range(SLICERS):
        say(f"trim_{slicer}", codes["trim"][slicer])


def tables_command(args):
    params = Params.load(args.params)
    codes = write_tables(params, args.folder)
    print(f"model tables for corner {params.corner} in {args.folder}: vref {codes['vref']}, "
          f"coarse {codes['coarse']}, fine {codes['fine']}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m solidstrobe.model")
    commands = parser.add_subparsers(dest="command", required=True)
    tables = commands.add_parser("tables", help="decision tables for the logic bench")
    tables.add_argument("params")
    tables.add_argument("folder")
    tables.set_defaults(run=tables_command)
    eye = commands.add_parser("eye", help="worst-case eye of pulse responses in a CSV file")
    eye.add_argument("file")
    eye.add_argument("--vref", type=float, help="V; default half the victim's settled one level")
    eye.add_argument("--ui", type=float, default=UI, help="s")
    eye.set_defaults(run=eye_command)
    margins = commands.add_parser("budget", help="timing and voltage margin at the model's trained codes")
    margins.add_argument("params")
    margins.set_defaults(run=budget_command)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (ParamsError, CsvError, EyeError, ModelError, OSError, ValueError) as err:
        print(f"solidstrobe.model: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
