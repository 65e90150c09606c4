import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches/crossed"))

from derived import difference  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "benches/crossed/derived.py"


def test_deskew_range():
    log = "code 0: line 250 ps\ndeskew_min_ps = 443.0\ndeskew_max_ps = 1017.5\n"
    assert difference(log, "deskew") == ("deskew_range_ps", pytest.approx(574.5))


def test_strobe_rise_fall_sign():
    late_fall = "strobe_path_rise_ps = 1100\nstrobe_path_fall_ps = 1178\n"
    late_rise = "strobe_path_rise_ps = 1178\nstrobe_path_fall_ps = 1100\n"
    assert difference(late_fall, "strobe_path")[1] == pytest.approx(-78)
    assert difference(late_rise, "strobe_path")[1] == pytest.approx(78)


def test_missing_or_garbled_figure_fails():
    with pytest.raises(ValueError):
        difference("deskew_min_ps = 443.0\n", "deskew")
    with pytest.raises(ValueError):
        difference("deskew_min_ps = 443.0\ndeskew_max_ps = nan\n", "deskew")


def test_script_prints_and_fails(tmp_path):
    (tmp_path / "run.log").write_text("strobe_path_rise_ps = 1082\nstrobe_path_fall_ps = 1080\n")
    env = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(SCRIPT), "strobe_path"], env=env, capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.strip() == "strobe_path_rise_fall_ps = 2"
    (tmp_path / "run.log").write_text("strobe_path_rise_ps = 1082\n")
    done = subprocess.run([sys.executable, str(SCRIPT), "strobe_path"], env=env, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
