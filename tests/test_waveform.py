# ------------------------------------------------------------------------------
# test_waveform.py   tests of the wrdata reader and crossings
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from leeward import waveform
from leeward.waveform import ColumnError, WaveformError

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def test_read_ngspice_layout():
    wave = waveform.read(CASES / "meas_ngspice.txt")
    assert list(wave) == ["time", "v(pad)", "v(ret)"]
    assert np.allclose(wave.time, [0, 1e-10, 2e-10, 3e-10, 4e-10], rtol=0, atol=1e-22)
    assert np.array_equal(wave["v(pad)"], [0, 1.65, 3.3, 3.3, 0])
    assert np.array_equal(wave["pad"], wave["v(pad)"])
    assert np.array_equal(wave["RET"], [0, 0.6, 1.2, 1.2, 0])
    assert "ret" in wave and "nothere" not in wave


def test_missing_column():
    wave = waveform.read(CASES / "meas_ngspice.txt")
    with pytest.raises(ColumnError, match="no column 'out'"):
        wave["out"]


@pytest.mark.parametrize("name, message", [
    ("meas_garbled.txt", ":4: not a number"),
    ("meas_backwards.txt", "time not increasing at data row 3"),
    ("meas_short.txt", "1 data rows"),
    ("meas_absent.txt", "no such file"),
])
def test_bad_case_files(name, message):
    with pytest.raises(WaveformError, match=message):
        waveform.read(CASES / name)


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    (" v(pad) time\n 0 0\n 1 1\n", "not time"),
    (" time v(pad) time v(ret)\n 0 0 0 0\n 1 1 1 1\n", "repeated column"),
    (" time v(pad)\n 0 0\n 1 1 1\n", "3 fields, header has 2"),
    (" time v(pad)\n 0 0\n 1\n", "1 fields"),
    (" time v(pad)\n 0 0\n 1 nan\n", "not finite"),
    (" time v(pad)\n 0 0\n 0 1\n", "time not increasing"),
    (" time v(pad)\n", "0 data rows"),
    (" time v(pad)\n 0 0\n 1 1\n 2 3.3", "file cut off"),
    (" time v(pad)\n 0 0\n 1 1\n time v(pad)\n 2 0\n", ":4: not a number"),
])
def test_bad_text(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match=message):
        waveform.read(path)


# ------------------------------------------------------------------------------
# Crossings and levels
# ------------------------------------------------------------------------------

TRIANGLE_T = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
TRIANGLE_V = np.array([0.0, 4.0, 0.0, 2.0, 0.0])


def test_crossings_by_edge():
    rise = waveform.crossings(TRIANGLE_T, TRIANGLE_V, 1.0, "rise")
    fall = waveform.crossings(TRIANGLE_T, TRIANGLE_V, 1.0, "fall")
    both = waveform.crossings(TRIANGLE_T, TRIANGLE_V, 1.0)
    assert list(rise) == pytest.approx([0.25, 2.5])
    assert list(fall) == pytest.approx([1.75, 3.5])
    assert list(both) == pytest.approx([0.25, 1.75, 2.5, 3.5])


def test_crossing_on_a_sample():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 2.0, 0.0])
    assert list(waveform.crossings(t, v, 1.0, "rise")) == pytest.approx([1.0])
    assert list(waveform.crossings(t, v, 1.0, "fall")) == pytest.approx([2.5])
    touch = np.array([0.0, 1.0, 0.0, 0.0])
    assert list(waveform.crossings(t, touch, 1.0, "rise")) == pytest.approx([1.0])
    assert list(waveform.crossings(t, touch, 1.0, "fall")) == pytest.approx([1.0])


def test_no_crossing():
    assert len(waveform.crossings(TRIANGLE_T, TRIANGLE_V, 5.0)) == 0


@pytest.mark.parametrize("t, v, edge, error", [
    (TRIANGLE_T, TRIANGLE_V, "up", ValueError),
    (TRIANGLE_T, TRIANGLE_V[:-1], "both", WaveformError),
    (TRIANGLE_T[::-1], TRIANGLE_V, "both", WaveformError),
    (TRIANGLE_T[:1], TRIANGLE_V[:1], "both", WaveformError),
])
def test_crossings_bad_input(t, v, edge, error):
    with pytest.raises(error):
        waveform.crossings(t, v, 1.0, edge)


def test_levels():
    assert np.allclose(waveform.level_at(TRIANGLE_T, TRIANGLE_V, [0.5, 2.75]), [2.0, 1.5])
    high = waveform.logic_at(TRIANGLE_T, TRIANGLE_V, [0.1, 0.5, 1.9, 3.0], 1.0)
    assert list(high) == [False, True, False, True]
    with pytest.raises(WaveformError, match="outside the record"):
        waveform.level_at(TRIANGLE_T, TRIANGLE_V, [4.5])
