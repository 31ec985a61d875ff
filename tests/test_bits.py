# ------------------------------------------------------------------------------
# test_bits.py   tests of bit errors, edge counts and bus words
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from leeward import bits
from leeward.prbs import prbs
from leeward.waveform import ColumnError, Waveform, WaveformError

UI      = 1e-9
RAMP    = 100e-12
LEAD    = 2e-9
VDDL    = 1.2
VDDH    = 3.3
DELAY   = 700e-12
PATTERN = prbs(7)


# ------------------------------------------------------------------------------
# Synthetic NRZ
# ------------------------------------------------------------------------------

def nrz(pattern, swing, lead=LEAD, step=5e-12, stop=None):
    times, values = [0.0], [0.0]
    for index, bit in enumerate(pattern):
        level = swing * int(bit)
        if level != values[-1]:
            edge = lead + index * UI
            times += [edge, edge + RAMP]
            values += [values[-1], level]
    stop = lead + (len(pattern) + 1) * UI if stop is None else stop
    times.append(stop)
    values.append(values[-1])
    t = np.arange(0.0, stop, step)
    return t, np.interp(t, times, values)


def pair(pattern=PATTERN, delay=DELAY, inverted=False):
    t, source = nrz(pattern, VDDL)
    _, node = nrz(pattern, VDDH, lead=LEAD + delay, stop=t[-1] + 5e-12)
    if inverted:
        node = VDDH - node
    return t, source, node


def flip(pattern, *indices):
    chars = list(pattern)
    for index in indices:
        chars[index] = "1" if chars[index] == "0" else "0"
    return "".join(chars)


# ------------------------------------------------------------------------------
# Latency and bit errors
# ------------------------------------------------------------------------------

def test_latency_from_first_edge():
    t, source, node = pair()
    assert bits.latency(t, source, node, VDDL / 2, VDDH / 2) == pytest.approx(DELAY, abs=1e-15)


@pytest.mark.parametrize("inverted", [False, True])
@pytest.mark.parametrize("start", [0.0, LEAD + 1.5 * UI])
def test_latency_first_edge_either_way(inverted, start):
    # first input edge after start 0 rises, after LEAD + 1.5 UI falls
    t, source, node = pair("1100" * 8, delay=300e-12, inverted=inverted)
    found = bits.latency(t, source, node, VDDL / 2, VDDH / 2, start=start, inverting=inverted)
    assert found == pytest.approx(300e-12, abs=1e-15)


def test_latency_wrong_polarity():
    # an inverted output read as plain pairs each edge with the next one
    t, source, node = pair("1100" * 8, delay=300e-12, inverted=True)
    found = bits.latency(t, source, node, VDDL / 2, VDDH / 2)
    assert found == pytest.approx(300e-12 + 2 * UI, abs=1e-15)


def test_latency_after_start():
    t, source, node = pair(delay=250e-12)
    found = bits.latency(t, source, node, VDDL / 2, VDDH / 2, start=40e-9)
    assert found == pytest.approx(250e-12, abs=1e-15)


def test_latency_without_output():
    t, source, node = pair()
    with pytest.raises(WaveformError, match="no node"):
        bits.latency(t, source, np.zeros_like(node), VDDL / 2, VDDH / 2)
    with pytest.raises(WaveformError, match="no source"):
        bits.latency(t, np.zeros_like(source), node, VDDL / 2, VDDH / 2)


def test_received_bits():
    t, _, node = pair()
    got = bits.received(t, node, len(PATTERN), UI, LEAD, DELAY, VDDH / 2)
    assert got == PATTERN


def test_bit_errors():
    t, _, node = pair()
    assert bits.bit_errors(t, node, PATTERN, UI, LEAD, DELAY, VDDH / 2) == 0
    assert bits.bit_errors(t, node, flip(PATTERN, 3, 90), UI, LEAD, DELAY, VDDH / 2) == 2
    assert bits.bit_errors(t, node, [int(bit) for bit in PATTERN], UI, LEAD, DELAY, VDDH / 2) == 0


def test_latency_sign():
    # centre minus the latency samples 1.4 UI early
    t, _, node = pair()
    assert bits.bit_errors(t, node, PATTERN, UI, LEAD + 2 * DELAY, -DELAY, VDDH / 2) == 0
    assert bits.bit_errors(t, node, PATTERN, UI, LEAD, -DELAY, VDDH / 2) > 30


@pytest.mark.parametrize("expected, error", [
    ("", "non-empty"),
    ("0120", "0/1"),
    ([0, 1, 2], "0 and 1"),
    (PATTERN + "0" * 5, "outside the record"),
])
def test_bit_errors_bad_input(expected, error):
    t, _, node = pair()
    with pytest.raises(WaveformError, match=error):
        bits.bit_errors(t, node, expected, UI, LEAD, DELAY, VDDH / 2)


# ------------------------------------------------------------------------------
# Edge count
# ------------------------------------------------------------------------------
# Five full pulses and three runts to 60 % between 10 ns and 30 ns.

def pulses():
    times, values = [0.0], [0.0]
    for index in range(8):
        edge = 10e-9 + index * 2.5e-9
        top = 0.6 * VDDH if index in (1, 4, 6) else VDDH
        times += [edge, edge + RAMP, edge + 1e-9, edge + 1e-9 + RAMP]
        values += [0.0, top, top, 0.0]
    times.append(40e-9)
    values.append(0.0)
    t = np.arange(0.0, 40e-9, 10e-12)
    return t, np.interp(t, times, values)


@pytest.mark.parametrize("edge, count", [("both", 10), ("rise", 5), ("fall", 5)])
def test_edge_count(edge, count):
    t, v = pulses()
    assert bits.edge_count(t, v, 0.2 * VDDH, 0.8 * VDDH, 5e-9, 35e-9, edge) == count


def test_edge_count_window():
    t, v = pulses()
    # window opens mid-rise of the first pulse, so that rise is not counted
    assert bits.edge_count(t, v, 0.2 * VDDH, 0.8 * VDDH, 10.05e-9, 35e-9, "rise") == 4
    assert bits.edge_count(t, v, 0.2 * VDDH, 0.8 * VDDH, 10.05e-9, 35e-9, "fall") == 5
    assert bits.edge_count(t, v, 0.2 * VDDH, 0.8 * VDDH, 31e-9, 35e-9) == 0


@pytest.mark.parametrize("low, high, start, stop, edge, error", [
    (2.6, 0.6, 5e-9, 35e-9, "both", WaveformError),
    (0.6, 2.6, 35e-9, 5e-9, "both", WaveformError),
    (0.6, 2.6, 5e-9, 45e-9, "both", WaveformError),
    (0.6, 2.6, 5e-9, 35e-9, "any", ValueError),
])
def test_edge_count_bad_input(low, high, start, stop, edge, error):
    t, v = pulses()
    with pytest.raises(error):
        bits.edge_count(t, v, low, high, start, stop, edge)


# ------------------------------------------------------------------------------
# Bus word
# ------------------------------------------------------------------------------

def bus(first, second, switch=10e-9):
    t = np.linspace(0.0, 20e-9, 401)
    columns = {"time": t}
    for index in range(16):
        before = VDDL * ((first >> index) & 1)
        after = VDDL * ((second >> index) & 1)
        columns[f"v(c{index})"] = np.interp(t, [0, switch, switch + RAMP, 20e-9],
                                            [before, before, after, after])
    return Waveform(columns)


@pytest.mark.parametrize("first, second", [(0xA5C3, 0x0001), (0x0001, 0xA5C3)])
def test_word_at(first, second):
    wave = bus(first, second)
    nodes = [f"c{index}" for index in range(16)]
    assert bits.word_at(wave, nodes, 5e-9, VDDL / 2) == first
    assert bits.word_at(wave, nodes, 15e-9, VDDL / 2) == second


def test_word_at_bad_input():
    wave = bus(0xA5C3, 0x0001)
    with pytest.raises(ColumnError, match="no column 'c16'"):
        bits.word_at(wave, [f"c{index}" for index in range(17)], 5e-9, VDDL / 2)
    with pytest.raises(WaveformError, match="outside the record"):
        bits.word_at(wave, ["c0"], 25e-9, VDDL / 2)
    with pytest.raises(WaveformError, match="no bus nodes"):
        bits.word_at(wave, [], 5e-9, VDDL / 2)
