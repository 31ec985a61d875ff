# ------------------------------------------------------------------------------
# test_function.py   tests of the whole-circuit verdict
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from leeward import function
from leeward.prbs import prbs
from leeward.waveform import Waveform, WaveformError

VDDL    = 1.2
VDDH    = 3.3
UI      = 1e-9
STEP    = 10e-12
STOP    = 470e-9
EDGE    = 40e-12
PATTERN = prbs(7)
RING    = 2.0e-9
TESTER  = 10e-9
WINDOW  = 25


def nrz(t, bits, swing, delay):
    levels = np.array([int(bit) for bit in bits], dtype=float) * swing
    index = np.floor((t - delay) / UI).astype(int)
    inside = (index >= 0) & (index < len(bits))
    wave = np.where(inside, levels[np.clip(index, 0, len(bits) - 1)], 0.0)
    # finite edges
    kernel = np.ones(int(EDGE / STEP)) / int(EDGE / STEP)
    return np.convolve(wave, kernel, mode="same")


def clock(t, period, swing, start=0.0, stop=None):
    wave = swing * (np.mod(t - start, period) < period / 2)
    wave[t < start] = 0.0
    if stop is not None:
        wave[t > stop] = 0.0
    return wave


def build(count=None, done=1, passed=1, flip=None, ring_period=RING, ring_stop=None):
    t = np.arange(0, STOP, STEP)
    bits = PATTERN
    if flip is not None:
        bits = bits[:flip] + ("1" if bits[flip] == "0" else "0") + bits[flip + 1:]
    columns = {"time": t, "v(din)": nrz(t, PATTERN, VDDL, 0.0)}
    columns["v(pad)"] = nrz(t, bits, VDDH, 0.8e-9)
    data_ret = nrz(t, bits, VDDL, 0.9e-9)
    ring = clock(t, ring_period, VDDL, start=135e-9, stop=ring_stop)
    columns["v(ret)"] = np.where(t < 135e-9, data_ret, ring)
    columns["v(tester_clk)"] = clock(t, TESTER, VDDL)
    columns["v(start)"] = VDDL * ((t > 158e-9) & (t < 178e-9))
    if count is None:
        count = round(WINDOW * TESTER / ring_period / 8)
    for index in range(16):
        columns[f"v(c{index})"] = np.full_like(t, VDDL * ((count >> index) & 1))
    columns["v(done)"] = np.full_like(t, VDDL * done)
    columns["v(pass)"] = np.full_like(t, VDDL * passed)
    return Waveform(columns)


def measure(data, limit_lo=8, limit_hi=40):
    return function.measure(data, PATTERN, UI, VDDL, VDDH, WINDOW, limit_lo, limit_hi)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_clean_run():
    verdict = measure(build())
    assert verdict.errors == 0
    assert verdict.expected == pytest.approx(WINDOW * TESTER / RING / 8, abs=0.2)


@pytest.mark.parametrize("flip", [3, 100])
def test_flipped_bit(flip):
    verdict = measure(build(flip=flip))
    assert verdict.pad_errors == 1
    assert verdict.ret_errors == 1
    assert verdict.errors == 2


def test_count_two_off_fails():
    expected = measure(build()).expected
    assert measure(build(count=int(np.ceil(expected)) + 2)).controller_errors == 1
    assert measure(build(count=int(np.floor(expected)) - 2)).controller_errors == 1
    assert measure(build(count=int(np.ceil(expected)))).controller_errors == 0
    assert measure(build(count=int(np.floor(expected)))).controller_errors == 0


def test_count_of_a_twice_fast_ring_fails():
    # the controller reports what a ring at half the period would give
    exact = round(WINDOW * TESTER / RING / 8)
    assert measure(build(count=2 * exact)).controller_errors == 1


@pytest.mark.parametrize("done, passed", [(0, 1), (1, 0), (0, 0)])
def test_done_and_pass(done, passed):
    assert measure(build(done=done, passed=passed)).controller_errors == 2 - done - passed


def test_ring_outside_limits():
    # limits that the measured ring misses count as a miss
    assert measure(build(), limit_lo=30, limit_hi=40).controller_errors == 1
    assert measure(build(), limit_lo=1, limit_hi=10).controller_errors == 1


def test_stopped_ring_expects_zero():
    verdict = measure(build(count=0, passed=0, ring_stop=150e-9))
    assert verdict.expected == 0
    assert verdict.controller_errors == 2


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_count_bit():
    data = build()
    del data.columns["v(c7)"]
    with pytest.raises(WaveformError):
        measure(data)


def test_start_never_seen():
    data = build()
    data.columns["v(start)"] = np.zeros_like(data.time)
    with pytest.raises(WaveformError):
        measure(data)


def test_cli_garbled(tmp_path, capsys):
    path = tmp_path / "function.txt"
    path.write_text("time v(din)\n0 0\nnan 1\n")
    code = function.main([str(path), "--vddl", "1.2", "--vddh", "3.3", "--ui", "1e-9",
                          "--window-len", "25", "--limit-lo", "8", "--limit-hi", "40"])
    assert code == 1
    assert "error" in capsys.readouterr().err
