# ------------------------------------------------------------------------------
# bits.py   bit errors, edge counts and bus words
# ------------------------------------------------------------------------------

import numpy as np

from leeward import waveform
from leeward.waveform import WaveformError

EDGES = waveform.EDGES


def parse_bits(bits):
    if isinstance(bits, str):
        if not bits or set(bits) - {"0", "1"}:
            raise WaveformError(f"bit string must be non-empty 0/1: '{bits[:40]}'")
        return np.array([bit == "1" for bit in bits], dtype=bool)
    values = np.asarray(bits)
    if values.ndim != 1 or len(values) == 0 or not np.all((values == 0) | (values == 1)):
        raise WaveformError("bit list must be a non-empty sequence of 0 and 1")
    return values.astype(bool)


# ------------------------------------------------------------------------------
# Received bits
# ------------------------------------------------------------------------------

def latency(t, source, node, source_level, node_level, start=0.0, inverting=False):
    rises = waveform.crossings(t, source, source_level, "rise")
    falls = waveform.crossings(t, source, source_level, "fall")
    rises = rises[rises >= start]
    falls = falls[falls >= start]
    if len(rises) == 0 and len(falls) == 0:
        raise WaveformError(f"no source crossing after {start:g} s")
    rising = len(falls) == 0 or (len(rises) > 0 and rises[0] < falls[0])
    first = rises[0] if rising else falls[0]

    edge = "rise" if rising != inverting else "fall"
    outputs = waveform.crossings(t, node, node_level, edge)
    outputs = outputs[outputs >= first]
    if len(outputs) == 0:
        raise WaveformError(f"no node {edge} after the source edge at {first:g} s")
    return outputs[0] - first


def received(t, v, count, ui, first_start, latency, threshold):
    if not ui > 0 or count < 1:
        raise WaveformError(f"need a positive UI and bit count (ui={ui}, count={count})")
    centres = first_start + latency + (np.arange(count) + 0.5) * ui
    high = waveform.logic_at(t, v, centres, threshold)
    return "".join("1" if bit else "0" for bit in high)


def bit_errors(t, v, expected, ui, first_start, latency, threshold):
    expected = parse_bits(expected)
    got = parse_bits(received(t, v, len(expected), ui, first_start, latency, threshold))
    return int(np.count_nonzero(got != expected))


# ------------------------------------------------------------------------------
# Edges and bus words
# ------------------------------------------------------------------------------

def edge_count(t, v, low, high, start, stop, edge="both"):
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not '{edge}'")
    if not low < high:
        raise WaveformError(f"low level {low} must be below high level {high}")
    if not start < stop:
        raise WaveformError(f"window start {start:g} must precede stop {stop:g}")
    t, v = waveform.check_trace(t, v)
    ends = waveform.level_at(t, v, [start, stop])

    # An edge counts only when it leaves the band on the far side, and both
    # its ends must lie in the window.
    inside = (t > start) & (t < stop)
    levels = np.concatenate(([ends[0]], v[inside], [ends[1]]))
    state = np.where(levels < low, -1, np.where(levels > high, 1, 0))
    state = state[state != 0]
    steps = np.diff(state)
    if edge == "rise":
        return int(np.count_nonzero(steps > 0))
    if edge == "fall":
        return int(np.count_nonzero(steps < 0))
    return int(np.count_nonzero(steps))


def word_at(wave, nodes, time, threshold):
    if len(nodes) == 0:
        raise WaveformError("no bus nodes given")
    # nodes LSB first
    word = 0
    for index, node in enumerate(nodes):
        if waveform.logic_at(wave["time"], wave[node], time, threshold)[0]:
            word |= 1 << index
    return word
