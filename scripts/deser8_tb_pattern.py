"""Data source and expected bits of benches/blocks/deser8_tb.sp (paste its output into the deck)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from solidstrobe.prbs import prbs7  # noqa: E402

FIRST = 7
BITS = 66
FALL_NS = 1.65
PERIOD_NS = 1.25
LEAD_NS = 0.2


def main():
    sent = [int(b) for b in prbs7(FIRST + BITS)[FIRST:]]
    points = ["0 0"]
    level = sent[0]
    for k in range(1, BITS):
        if sent[k] != level:
            t = FALL_NS + (k - 1) * PERIOD_NS + LEAD_NS
            old, new = ("{vdd}" if level else "0"), ("{vdd}" if sent[k] else "0")
            points.append(f"{t - 0.025:.3f}n {old} {t + 0.025:.3f}n {new}")
            level = sent[k]
    words, lines, line = " ".join(points).split(" "), [], "Vd dsrc 0 pwl("
    for word in words:
        if len(line) + len(word) > 95:
            lines.append(line)
            line = "+"
        line += ("" if line.endswith("(") else " ") + word
    lines.append(line + ")")
    print("\n".join(lines))
    print("compose sent values " + " ".join(map(str, sent)))


if __name__ == "__main__":
    main()
