# ------------------------------------------------------------------------------
# ring.py   test-ring period against the open-loop delays
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from leeward import bits, waveform
from leeward.eye import EyeError, number
from leeward.waveform import WaveformError


@dataclass
class Ring:
    cycles:           int
    period:           float
    high:             float
    low:              float
    rise_delay:       float
    fall_delay:       float
    period_error_pct: float


def oscillation(t, ret, threshold, start, stop):
    rises = waveform.crossings(t, ret, threshold, "rise")
    falls = waveform.crossings(t, ret, threshold, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    falls = falls[(falls >= start) & (falls <= stop)]
    if len(rises) < 3:
        return math.nan, math.nan, math.nan

    # whole periods between the first and last rise
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    highs = [falls[falls > rise][0] - rise for rise in rises[:-1] if np.any(falls > rise)]
    high = float(np.mean(highs))
    return period, high, period - high


def loop_delays(t, source, output, threshold, start):
    # ret falls, pad rises, ret rises: the rising loop delay starts on a falling input
    falls = waveform.crossings(t, source, threshold, "fall")
    falls = falls[falls >= start]
    if len(falls) == 0:
        raise WaveformError(f"open loop: no falling input after {start:g} s")
    rises = waveform.crossings(t, source, threshold, "rise")
    rises = rises[rises > falls[0]]
    if len(rises) == 0:
        raise WaveformError("open loop: no rising input after its fall")

    out_rises = waveform.crossings(t, output, threshold, "rise")
    out_falls = waveform.crossings(t, output, threshold, "fall")
    after_fall = out_rises[out_rises > falls[0]]
    after_rise = out_falls[out_falls > rises[0]]
    if len(after_fall) == 0 or len(after_rise) == 0:
        raise WaveformError("open loop: the output did not follow both input edges")
    if after_fall[0] > rises[0]:
        raise WaveformError("open loop: the input rose again before the output had risen")
    return after_fall[0] - falls[0], after_rise[0] - rises[0]


def measure(wave, vddl, vddh, start, stop, open_from):
    t = wave.time
    cycles = bits.edge_count(t, wave["pad"], 0.2 * vddh, 0.8 * vddh, start, stop, "rise")
    period, high, low = oscillation(t, wave["ret"], vddl / 2, start, stop)
    rise_delay, fall_delay = loop_delays(t, wave["lb_open"], wave["ret_open"], vddl / 2, open_from)
    loop = rise_delay + fall_delay
    error = 100 * abs(period - loop) / loop
    return Ring(cycles, period, high, low, rise_delay, fall_delay, error)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="leeward.ring", description="test-ring figures")
    parser.add_argument("file", help="ngspice wrdata file with pad, ret, lb_open and ret_open")
    parser.add_argument("--vddl", required=True, help="V or env:NAME")
    parser.add_argument("--vddh", required=True, help="V or env:NAME")
    parser.add_argument("--start", required=True, help="window start, s")
    parser.add_argument("--stop", required=True, help="window end, s")
    parser.add_argument("--open-from", required=True, help="first open-loop edge after, s")
    arguments = parser.parse_args(argv)

    try:
        wave = waveform.read(arguments.file)
        ring = measure(wave, number(arguments.vddl), number(arguments.vddh), number(arguments.start),
                       number(arguments.stop), number(arguments.open_from))
    except (WaveformError, EyeError) as error:
        print(f"leeward.ring: error: {error}", file=sys.stderr)
        return 1

    # a dead ring prints nan, which leaves its rows unmeasured
    print(f"cycles = {ring.cycles}")
    print(f"period_ps = {ring.period * 1e12:.3f}")
    print(f"high_ps = {ring.high * 1e12:.3f}")
    print(f"low_ps = {ring.low * 1e12:.3f}")
    print(f"loop_rise_ps = {ring.rise_delay * 1e12:.3f}")
    print(f"loop_fall_ps = {ring.fall_delay * 1e12:.3f}")
    print(f"period_error_pct = {ring.period_error_pct:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
