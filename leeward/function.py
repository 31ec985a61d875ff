# ------------------------------------------------------------------------------
# function.py   data errors and the controller's verdict
# ------------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from leeward import bits, waveform
from leeward.eye import EyeError, number
from leeward.prbs import prbs
from leeward.waveform import WaveformError

COUNT_NODES = [f"c{index}" for index in range(16)]


@dataclass
class Verdict:
    din_errors:        int
    pad_errors:        int
    ret_errors:        int
    count:             int
    expected:          float
    done:              bool
    passed:            bool
    controller_errors: int

    @property
    def errors(self):
        return self.din_errors + self.pad_errors + self.ret_errors + self.controller_errors


def data_errors(wave, pattern, ui, vddl, vddh):
    t = wave.time
    din, pad, ret = wave["din"], wave["pad"], wave["ret"]
    din_errors = bits.bit_errors(t, din, pattern, ui, 0.0, 0.0, vddl / 2)
    pad_latency = bits.latency(t, din, pad, vddl / 2, vddh / 2)
    ret_latency = bits.latency(t, din, ret, vddl / 2, vddl / 2)
    pad_errors = bits.bit_errors(t, pad, pattern, ui, 0.0, pad_latency, vddh / 2)
    ret_errors = bits.bit_errors(t, ret, pattern, ui, 0.0, ret_latency, vddl / 2)
    return din_errors, pad_errors, ret_errors


def window(wave, window_len, vddl):
    t = wave.time
    clocks = waveform.crossings(t, wave["tester_clk"], vddl / 2, "rise")
    started = waveform.logic_at(t, wave["start"], clocks, vddl / 2)
    if not np.any(started):
        raise WaveformError("start is never high at a tester clock edge")
    first = int(np.argmax(started))
    if first + window_len >= len(clocks):
        raise WaveformError("the run ends before the window closes")
    return clocks[first], clocks[first + window_len]


def controller(wave, window_len, limit_lo, limit_hi, vddl):
    t = wave.time
    end = t[-1]
    opened, closed = window(wave, window_len, vddl)
    ring = waveform.crossings(t, wave["ret"], vddl / 2, "rise")
    expected = np.count_nonzero((ring > opened) & (ring <= closed)) / 8
    count = bits.word_at(wave, COUNT_NODES, end, vddl / 2)
    done = bool(waveform.logic_at(t, wave["done"], [end], vddl / 2)[0])
    passed = bool(waveform.logic_at(t, wave["pass"], [end], vddl / 2)[0])

    # the limits are set so that the ring measured in this run passes
    misses = 0
    misses += not done
    misses += not passed
    misses += abs(count - expected) >= 2
    misses += not limit_lo <= expected <= limit_hi
    return count, expected, done, passed, misses


def measure(wave, pattern, ui, vddl, vddh, window_len, limit_lo, limit_hi):
    din_errors, pad_errors, ret_errors = data_errors(wave, pattern, ui, vddl, vddh)
    count, expected, done, passed, misses = controller(wave, window_len, limit_lo, limit_hi, vddl)
    return Verdict(din_errors, pad_errors, ret_errors, count, expected, done, passed, misses)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="leeward.function", description="whole-circuit verdict")
    parser.add_argument("file", help="ngspice wrdata file")
    parser.add_argument("--vddl", required=True, help="V or env:NAME")
    parser.add_argument("--vddh", required=True, help="V or env:NAME")
    parser.add_argument("--ui", required=True, help="unit interval of the data phase, s")
    parser.add_argument("--prbs", type=int, default=7, help="PRBS order of the data phase")
    parser.add_argument("--window-len", type=int, required=True)
    parser.add_argument("--limit-lo", type=int, required=True)
    parser.add_argument("--limit-hi", type=int, required=True)
    arguments = parser.parse_args(argv)

    try:
        wave = waveform.read(arguments.file)
        verdict = measure(wave, prbs(arguments.prbs), number(arguments.ui), number(arguments.vddl),
                          number(arguments.vddh), arguments.window_len, arguments.limit_lo, arguments.limit_hi)
    except (WaveformError, EyeError, ValueError) as error:
        print(f"leeward.function: error: {error}", file=sys.stderr)
        return 1

    print(f"din_errors = {verdict.din_errors}")
    print(f"pad_errors = {verdict.pad_errors}")
    print(f"ret_errors = {verdict.ret_errors}")
    print(f"count = {verdict.count}")
    print(f"expected_count = {verdict.expected:.3f}")
    print(f"done = {int(verdict.done)}")
    print(f"pass = {int(verdict.passed)}")
    print(f"errors = {verdict.errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
