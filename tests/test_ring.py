# ------------------------------------------------------------------------------
# test_ring.py   tests of the test-ring figures
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from leeward import ring
from leeward.waveform import Waveform, WaveformError

VDDL = 1.2
VDDH = 3.3
STEP = 2e-12
STOP = 52e-9
EDGE = 60e-12


def square(t, period, high, swing, start=0.0):
    # a trapezoid that rises at start + k period and falls high later
    phase = np.mod(t - start, period)
    rise = np.clip(phase / EDGE, 0, 1)
    fall = np.clip((phase - high) / EDGE, 0, 1)
    wave = swing * (rise - fall)
    wave[t < start] = 0.0
    return wave


def step_pair(t, first, second, swing, high_first):
    # one level change at first and the way back at second
    up = np.clip((t - first) / EDGE, 0, 1)
    down = np.clip((t - second) / EDGE, 0, 1)
    change = up - down
    return swing * (1 - change) if high_first else swing * change


def wave(period=2.0e-9, high=1.1e-9, rise_delay=0.9e-9, fall_delay=1.1e-9, dead=False):
    t = np.arange(0, STOP, STEP)
    if dead:
        pad, ret = np.zeros_like(t), np.zeros_like(t)
    else:
        pad = square(t, period, high, VDDH, start=5e-9)
        ret = square(t, period, high, VDDL, start=5e-9 + 0.1e-9)
    lb_open = step_pair(t, 20e-9, 30e-9, VDDL, high_first=True)
    ret_open = step_pair(t, 20e-9 + rise_delay, 30e-9 + fall_delay, VDDL, high_first=False)
    return Waveform({"time": t, "v(pad)": pad, "v(ret)": ret, "v(lb_open)": lb_open, "v(ret_open)": ret_open})


def measure(data):
    return ring.measure(data, VDDL, VDDH, 10e-9, 50e-9, 15e-9)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_ring():
    found = measure(wave())
    assert found.period == pytest.approx(2.0e-9, rel=1e-3)
    assert found.high == pytest.approx(1.1e-9, rel=1e-3)
    assert found.low == pytest.approx(0.9e-9, rel=1e-3)
    assert found.rise_delay == pytest.approx(0.9e-9, rel=1e-3)
    assert found.fall_delay == pytest.approx(1.1e-9, rel=1e-3)
    assert found.period_error_pct == pytest.approx(0.0, abs=0.1)
    assert found.cycles == 20


def test_half_period_caught():
    # a ring twice as fast as its loop delays is 50% off, not within 10%
    found = measure(wave(period=1.0e-9, high=0.55e-9))
    assert found.period_error_pct == pytest.approx(50.0, abs=0.2)
    assert found.cycles == 40


@pytest.mark.parametrize("rise_delay, fall_delay", [(0.7e-9, 1.3e-9), (1.3e-9, 0.7e-9)])
def test_unequal_loop_delays_both_orders(rise_delay, fall_delay):
    found = measure(wave(rise_delay=rise_delay, fall_delay=fall_delay))
    assert found.rise_delay == pytest.approx(rise_delay, rel=1e-3)
    assert found.fall_delay == pytest.approx(fall_delay, rel=1e-3)
    assert found.period_error_pct == pytest.approx(0.0, abs=0.1)


@pytest.mark.parametrize("high", [0.8e-9, 1.2e-9])
def test_duty_both_ways(high):
    found = measure(wave(high=high))
    assert found.high == pytest.approx(high, rel=1e-3)
    assert found.low == pytest.approx(2.0e-9 - high, rel=1e-3)


def test_period_off_by_a_known_amount():
    found = measure(wave(period=2.2e-9, high=1.1e-9))
    assert found.period_error_pct == pytest.approx(10.0, abs=0.1)


def test_dead_ring():
    found = measure(wave(dead=True))
    assert found.cycles == 0
    assert math.isnan(found.period)
    assert math.isnan(found.period_error_pct)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_column():
    data = wave()
    del data.columns["v(ret_open)"]
    with pytest.raises(WaveformError):
        measure(data)


def test_open_loop_that_never_follows():
    data = wave()
    data.columns["v(ret_open)"] = np.zeros_like(data.time)
    with pytest.raises(WaveformError):
        measure(data)


def test_cli(tmp_path, capsys):
    data = wave()
    names = ["time", "v(pad)", "v(ret)", "v(lb_open)", "v(ret_open)"]
    rows = np.column_stack([data.columns[name] for name in names])
    path = tmp_path / "ring.txt"
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, rows, fmt="%.9e")
    code = ring.main([str(path), "--vddl", "1.2", "--vddh", "3.3", "--start", "10e-9",
                      "--stop", "50e-9", "--open-from", "15e-9"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert code == 0
    assert float(printed["period_ps"]) == pytest.approx(2000.0, rel=1e-3)
    assert int(printed["cycles"]) == 20


def test_cli_garbled(tmp_path, capsys):
    path = tmp_path / "ring.txt"
    path.write_text("time v(pad) v(ret)\n0 0 0\n1e-9 x 0\n")
    code = ring.main([str(path), "--vddl", "1.2", "--vddh", "3.3", "--start", "0",
                      "--stop", "1e-9", "--open-from", "0"])
    assert code == 1
    assert "error" in capsys.readouterr().err


def test_cli_missing_file(tmp_path):
    assert ring.main([str(tmp_path / "none.txt"), "--vddl", "1.2", "--vddh", "3.3", "--start", "0",
                      "--stop", "1e-9", "--open-from", "0"]) == 1
