import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_deser8_bench_pattern_is_generated():
    out = subprocess.run([sys.executable, "scripts/deser8_tb_pattern.py"], cwd=ROOT, check=True,
                         capture_output=True, text=True).stdout
    deck = (ROOT / "benches/blocks/deser8_tb.sp").read_text()
    source = re.search(r"Vd dsrc 0 pwl\(.*?\)\n", deck, re.S).group(0)
    sent = re.search(r"compose sent values .*", deck).group(0)
    assert source.strip() == re.search(r"Vd dsrc 0 pwl\(.*?\)\n", out, re.S).group(0).strip()
    assert sent.strip() == out.strip().splitlines()[-1].strip()
