import time

import pytest

from solidstrobe import spice

DECK = """stop test
V1 a 0 1
R1 a 0 1k
C1 a 0 1p
.control
echo "marker before the long run"
tran 1p 20u
echo "value = 1"
.endc
.end
"""


def test_run_stops_at_the_text_and_fails(tmp_path):
    start = time.monotonic()
    with pytest.raises(spice.SimulationError, match="marker before the long run"):
        spice.run(DECK, tmp_path / "stop", "stop", stop_on="marker before the long run")
    assert time.monotonic() - start < 60
    assert "stop" in spice.CPU_SECONDS


def test_run_without_the_text_finishes(tmp_path):
    short = DECK.replace("tran 1p 20u", "tran 1p 2n")
    found, _ = spice.run(short, tmp_path / "plain", "plain", stop_on="never printed")
    assert found["value"] == 1
