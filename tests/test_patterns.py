# ------------------------------------------------------------------------------
# test_patterns.py   tests of the PRBS stimulus includes
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import patterns  # noqa: E402
from leeward.prbs import prbs  # noqa: E402


def levels(name):
    # the PWL points of a committed include, as (time in s, high)
    text = (ROOT / "benches" / f"{name}.inc").read_text()
    pairs = re.findall(r"^\+ ([\d.]+)p (\{vdd\}|0)$", text, re.M)
    return [(float(time) * 1e-12, value == "{vdd}") for time, value in pairs]


def test_committed_includes_are_current():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "patterns.py"), "--check"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


@pytest.mark.parametrize("name, ui", [("prbs7_1g0", 1e-9), ("prbs7_1g5", 1 / 1.5e9),
                                      ("prbs7_2g0", 0.5e-9)])
def test_stimulus_is_inverted_prbs7(name, ui):
    points = levels(name)
    bits = prbs(7, patterns.PATTERNS[name][2])
    times = [time for time, _ in points]
    assert times == sorted(times)
    for index, bit in enumerate(bits):
        centre = (index + 0.5) * ui
        before = [high for time, high in points if time <= centre][-1]
        assert before == (bit == "0"), f"bit {index} at {centre:g} s"


def test_edges_centred_on_bit_boundaries():
    points = levels("prbs7_1g0")
    for (first, _), (second, _) in zip(points[1:-1:2], points[2:-1:2]):
        assert second - first == pytest.approx(patterns.EDGE, abs=1e-15)
        assert (first + second) / 2 == pytest.approx(round((first + second) / 2 / 1e-9) * 1e-9, abs=1e-15)


def test_check_fails_on_a_stale_include(tmp_path):
    (tmp_path / "prbs7_1g0.inc").write_text("* stale\n")
    assert patterns.main(["--out", str(tmp_path), "--check"]) == 1
