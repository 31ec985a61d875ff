# ------------------------------------------------------------------------------
# eye.py   eye width, height and bit errors of an NRZ waveform
# ------------------------------------------------------------------------------

import argparse
import importlib.util
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from leeward import waveform
from leeward.bits import parse_bits
from leeward.prbs import prbs

ROOT          = Path(__file__).resolve().parent.parent
BENCHES       = ROOT / "benches"
MIN_CROSSINGS = 16
MIN_BITS      = 32
MAX_LATENCY   = 4e-9
MAX_WRONG     = 0.25
MIN_MARGIN    = 0.125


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
    latency:    float
    bits:       int
    wrong_bits: int


# ------------------------------------------------------------------------------
# Pattern sent
# ------------------------------------------------------------------------------

def pattern(name, benches=BENCHES):
    # The table in the benches' pattern script is the one source of the bits.
    # Its include must be the one the script writes now, or the bench sent
    # other bits.
    script = Path(benches) / "patterns.py"
    if not script.is_file():
        raise EyeError(f"{script}: no such file")
    spec = importlib.util.spec_from_file_location("patterns", script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if name not in module.PATTERNS:
        raise EyeError(f"no pattern '{name}' in {script} "
                       f"(have {' '.join(sorted(module.PATTERNS))})")

    include = Path(benches) / f"{name}.inc"
    if not include.is_file():
        raise EyeError(f"{include}: no such file")
    if include.read_text() != module.text(name):
        raise EyeError(f"{include} differs from what {script.name} writes (stale include)")

    order, rate, count = module.PATTERNS[name]
    return prbs(order, count), 1.0 / rate


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def align(sampled, indices, sent, ui, phase, max_latency):
    # Every whole-UI latency up to the bound is tried. Off its true alignment
    # PRBS7 gets about half its bits wrong, so the best must stand clear of
    # the rest, or the waveform does not carry the pattern.
    last = int(np.floor((max_latency - phase) / ui))
    if last < 0:
        raise EyeError(f"latency bound {max_latency:g} s is below the crossing phase {phase:g} s")

    tried = []
    for shift in range(last + 1):
        position = indices - shift
        keep = (position >= 0) & (position < len(sent))
        compared = int(np.count_nonzero(keep))
        if compared < MIN_BITS:
            continue
        wrong = int(np.count_nonzero(sampled[keep] != sent[position[keep]]))
        tried.append((wrong / compared, shift, wrong, compared, keep))
    if not tried:
        raise EyeError(f"fewer than {MIN_BITS} bits of the pattern after the start "
                       f"at any latency up to {max_latency:g} s")

    tried.sort(key=lambda entry: (entry[0], entry[1]))
    fraction, shift, wrong, compared, keep = tried[0]
    latency = shift * ui + phase
    if fraction > MAX_WRONG:
        raise EyeError(f"no plausible alignment: the best latency, {latency:g} s, "
                       f"has {wrong} of {compared} bits wrong")
    for other in tried[1:]:
        if other[0] < fraction + MIN_MARGIN:
            raise EyeError(f"alignment ambiguous: latencies {latency:g} s and "
                           f"{other[1] * ui + phase:g} s have {wrong} of {compared} and "
                           f"{other[2]} of {other[3]} bits wrong")
    return shift, wrong, keep


def measure(t, v, ui, swing, start, bits, threshold=None,
            min_crossings=MIN_CROSSINGS, max_latency=MAX_LATENCY):
    t, v = waveform.check_trace(t, v)
    if not ui > 0 or not swing > 0:
        raise EyeError(f"UI and swing must be positive (ui={ui}, swing={swing})")
    if min_crossings < 2:
        raise EyeError(f"minimum crossing count {min_crossings} is below 2")
    if not max_latency > 0:
        raise EyeError(f"latency bound {max_latency:g} s must be positive")
    if threshold is None:
        threshold = swing / 2
    if not t[0] <= start < t[-1]:
        raise EyeError(f"start {start:g} outside the record {t[0]:g} .. {t[-1]:g}")
    try:
        sent = parse_bits(bits)
    except waveform.WaveformError as error:
        raise EyeError(f"pattern sent: {error}") from None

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
    indices = np.arange(first, last + 1).astype(int)
    levels = waveform.level_at(t, v, phase + ui / 2 + indices * ui)
    sampled = levels > threshold

    # bits sent against bits sampled
    shift, wrong, keep = align(sampled, indices, sent, ui, phase, max_latency)
    levels = levels[keep]
    ones = sent[indices[keep] - shift]
    if np.all(ones) or not np.any(ones):
        raise EyeError(f"the {len(levels)} bits compared are all {int(ones[0])}, need both")
    high_min = levels[ones].min()
    low_max = levels[~ones].max()

    # An opening that misses the threshold is closed where the bits are
    # decided, so a wrong bit gives its distance past the threshold, at most 0.
    height = high_min - low_max
    if wrong:
        height = min(height, high_min - threshold, threshold - low_max)

    return Eye(width_ui, 100.0 * height / swing, phase, len(times), high_min, low_max,
               shift * ui + phase, len(levels), wrong)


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
                                     description="eye width, height and bit errors")
    parser.add_argument("file", help="ngspice wrdata file")
    parser.add_argument("--node", required=True)
    parser.add_argument("--pattern", required=True, help="stimulus name in benches/patterns.py")
    parser.add_argument("--ui", required=True, help="unit interval, s")
    parser.add_argument("--swing", required=True, help="V or env:NAME")
    parser.add_argument("--start", required=True, help="first time measured, s")
    parser.add_argument("--threshold", help="V or env:NAME, default swing/2")
    parser.add_argument("--min-crossings", type=int, default=MIN_CROSSINGS)
    parser.add_argument("--max-latency", default=str(MAX_LATENCY), help="s, bound of the search")
    arguments = parser.parse_args(argv)

    try:
        bits, pattern_ui = pattern(arguments.pattern)
        ui = number(arguments.ui)
        if abs(ui - pattern_ui) > 1e-6 * pattern_ui:
            raise EyeError(f"UI {ui:g} s differs from the {pattern_ui:g} s "
                           f"of pattern {arguments.pattern}")
        wave = waveform.read(arguments.file)
        threshold = None
        if arguments.threshold is not None:
            threshold = number(arguments.threshold)
        eye = measure(wave.time, wave[arguments.node], ui=ui,
                      swing=number(arguments.swing),
                      start=number(arguments.start),
                      bits=bits,
                      threshold=threshold,
                      min_crossings=arguments.min_crossings,
                      max_latency=number(arguments.max_latency))
    except (waveform.WaveformError, EyeError) as error:
        print(f"leeward.eye: error: {error}", file=sys.stderr)
        return 1

    print(f"width_ui = {eye.width_ui:.6f}")
    print(f"height_pct = {eye.height_pct:.6f}")
    print(f"wrong_bits = {eye.wrong_bits}")
    print(f"latency_ps = {eye.latency * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
