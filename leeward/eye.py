# ------------------------------------------------------------------------------
# eye.py   eye width and height of an NRZ waveform
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

from leeward import waveform

MIN_CROSSINGS = 16


class EyeError(ValueError):
    pass


@dataclass
class Eye:
    width_ui:   float
    height_pct: float
    phase:      float
    crossings:  int
    high_min:   float
    low_max:    float


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def measure(t, v, ui, swing, start, threshold=None, min_crossings=MIN_CROSSINGS):
    t, v = waveform.check_trace(t, v)
    if not ui > 0 or not swing > 0:
        raise EyeError(f"UI and swing must be positive (ui={ui}, swing={swing})")
    if min_crossings < 2:
        raise EyeError(f"minimum crossing count {min_crossings} is below 2")
    if threshold is None:
        threshold = swing / 2
    if not t[0] <= start < t[-1]:
        raise EyeError(f"start {start:g} outside the record {t[0]:g} .. {t[-1]:g}")

    # crossings after start
    times = waveform.crossings(t, v, threshold, "both")
    times = times[times >= start]
    if len(times) < min_crossings:
        raise EyeError(f"{len(times)} crossings after {start:g} s, "
                       f"need at least {min_crossings}")

    # Fold on the circle so that crossings either side of a UI boundary
    # average to the boundary and not to mid-UI.
    angle = 2 * np.pi * times / ui
    phase = (np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) % 1.0) * ui
    offset = (times - phase + ui / 2) % ui - ui / 2
    width_ui = 1.0 - (offset.max() - offset.min()) / ui

    # samples at the eye centre
    first = np.ceil((start - phase - ui / 2) / ui)
    last = np.floor((t[-1] - phase - ui / 2) / ui)
    centres = phase + ui / 2 + np.arange(first, last + 1) * ui
    levels = waveform.level_at(t, v, centres)
    high = levels[levels > threshold]
    low = levels[levels <= threshold]
    if len(high) == 0 or len(low) == 0:
        raise EyeError(f"{len(high)} high and {len(low)} low bits at the eye "
                       "centre, need both")
    height_pct = 100.0 * (high.min() - low.max()) / swing

    return Eye(width_ui, height_pct, phase, len(times), high.min(), low.max())


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def number(text):
    if text.startswith("env:"):
        name = text[4:]
        if name not in os.environ:
            raise EyeError(f"environment variable {name} is not set")
        text = os.environ[name]
    try:
        value = float(text)
    except ValueError:
        raise EyeError(f"not a number: '{text}'") from None
    if not np.isfinite(value):
        raise EyeError(f"not a finite number: '{text}'")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="leeward.eye",
                                     description="eye width and height")
    parser.add_argument("file", help="ngspice wrdata file")
    parser.add_argument("--node", required=True)
    parser.add_argument("--ui", required=True, help="unit interval, s")
    parser.add_argument("--swing", required=True, help="V or env:NAME")
    parser.add_argument("--start", required=True, help="first time measured, s")
    parser.add_argument("--threshold", help="V or env:NAME, default swing/2")
    parser.add_argument("--min-crossings", type=int, default=MIN_CROSSINGS)
    arguments = parser.parse_args(argv)

    try:
        wave = waveform.read(arguments.file)
        threshold = None
        if arguments.threshold is not None:
            threshold = number(arguments.threshold)
        eye = measure(wave.time, wave[arguments.node],
                      ui=number(arguments.ui),
                      swing=number(arguments.swing),
                      start=number(arguments.start),
                      threshold=threshold,
                      min_crossings=arguments.min_crossings)
    except (waveform.WaveformError, EyeError) as error:
        print(f"leeward.eye: error: {error}", file=sys.stderr)
        return 1

    print(f"width_ui = {eye.width_ui:.6f}")
    print(f"height_pct = {eye.height_pct:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
