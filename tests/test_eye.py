# ------------------------------------------------------------------------------
# test_eye.py   tests of the eye width and height
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from leeward import eye
from leeward.eye import EyeError
from leeward.prbs import prbs

UI    = 1e-9
SWING = 3.3
RAMP  = 100e-12
LEAD  = 2e-9
START = 20e-9
BITS  = prbs(7)
ROOT  = Path(__file__).parent.parent


# ------------------------------------------------------------------------------
# Synthetic NRZ
# ------------------------------------------------------------------------------
# Bit k starts at lead + k UI plus its shift and ramps linearly over RAMP.
# A full ramp crosses mid-swing RAMP/2 after its start.

def nrz(bits, lead=LEAD, shifts=None, levels=None, step=5e-12):
    levels = [SWING * int(bit) for bit in bits] if levels is None else levels
    shifts = shifts or {}
    times, values = [0.0], [0.0]
    for index, level in enumerate(levels):
        if level != values[-1]:
            edge = lead + index * UI + shifts.get(index, 0.0)
            times += [edge, edge + RAMP]
            values += [values[-1], level]
    times.append(lead + len(levels) * UI)
    values.append(values[-1])
    t = np.arange(0.0, times[-1], step)
    return t, np.interp(t, times, values)


def edges(bits, after=START):
    previous = "0"
    found = []
    for index, bit in enumerate(bits):
        if bit != previous and LEAD + index * UI > after:
            found.append(index)
        previous = bit
    return found


def write(path, t, v):
    lines = [" time            v(pad)          "]
    lines += [f" {time:.8e}  {value:.8e} " for time, value in zip(t, v)]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Width
# ------------------------------------------------------------------------------

def test_clean_eye():
    result = eye.measure(*nrz(BITS), UI, SWING, START)
    assert result.width_ui == pytest.approx(1.0, abs=1e-9)
    assert result.height_pct == pytest.approx(100.0, abs=1e-9)
    assert result.phase == pytest.approx(RAMP / 2, abs=1e-15)
    assert result.crossings == len(edges(BITS))


@pytest.mark.parametrize("early_first", [True, False])
def test_jitter_both_orders(early_first):
    first, last = edges(BITS)[3], edges(BITS)[-3]
    early, late = (first, last) if early_first else (last, first)
    shifts = {early: -50e-12, late: 30e-12}
    result = eye.measure(*nrz(BITS, shifts=shifts), UI, SWING, START)
    assert result.width_ui == pytest.approx(0.92, abs=1e-6)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_duty_cycle_offset(edge):
    rising = {index for index in edges(BITS, 0) if BITS[index] == "1"}
    moved = rising if edge == "rise" else set(edges(BITS, 0)) - rising
    shifts = {index: 40e-12 for index in moved}
    result = eye.measure(*nrz(BITS, shifts=shifts), UI, SWING, START)
    assert result.width_ui == pytest.approx(0.96, abs=1e-6)
    assert result.height_pct == pytest.approx(100.0, abs=1e-9)


def test_threshold_off_centre():
    # rise crosses 1.0 V 1.0/3.3 into its ramp, fall 2.3/3.3 into it
    result = eye.measure(*nrz(BITS), UI, SWING, START, threshold=1.0)
    assert result.width_ui == pytest.approx(1 - RAMP / UI * 1.3 / 3.3, abs=1e-6)


def test_phase_follows_delay():
    result = eye.measure(*nrz(BITS, lead=LEAD + 300e-12), UI, SWING, START)
    assert result.phase == pytest.approx(300e-12 + RAMP / 2, abs=1e-15)
    assert result.height_pct == pytest.approx(100.0, abs=1e-9)


def test_jitter_across_the_ui_boundary():
    # crossings at phase 0 so the jittered ones fold to either end of the UI
    first, last = edges(BITS)[3], edges(BITS)[-3]
    shifts = {first: -20e-12, last: 20e-12}
    result = eye.measure(*nrz(BITS, lead=LEAD - RAMP / 2, shifts=shifts), UI, SWING, START)
    assert result.width_ui == pytest.approx(0.96, abs=1e-6)
    assert min(result.phase, UI - result.phase) < 1e-12


def test_start_up_skipped():
    shifts = {edges(BITS, 0)[1]: 300e-12}
    result = eye.measure(*nrz(BITS, shifts=shifts), UI, SWING, START)
    assert result.width_ui == pytest.approx(1.0, abs=1e-9)


# ------------------------------------------------------------------------------
# Height
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("high_first", [True, False])
@pytest.mark.parametrize("high_level, low_level", [(3.0, 0.2), (3.2, 0.4)])
def test_height_both_orders(high_first, high_level, low_level):
    ones = [index for index in range(30, 120) if BITS[index] == "1"]
    zeros = [index for index in range(30, 120) if BITS[index] == "0"]
    high_bit, low_bit = (ones[0], zeros[-1]) if high_first else (ones[-1], zeros[0])
    levels = [SWING * int(bit) for bit in BITS]
    levels[high_bit] = high_level
    levels[low_bit] = low_level
    result = eye.measure(*nrz(BITS, levels=levels), UI, SWING, START)
    assert result.height_pct == pytest.approx(100 * (high_level - low_level) / SWING, abs=1e-6)
    assert result.high_min == pytest.approx(high_level)
    assert result.low_max == pytest.approx(low_level)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_too_few_crossings():
    t, v = nrz("0101010101")
    with pytest.raises(EyeError, match="need at least 16"):
        eye.measure(t, v, UI, SWING, 1e-9)
    assert eye.measure(t, v, UI, SWING, 1e-9, min_crossings=8).width_ui == pytest.approx(1.0)


@pytest.mark.parametrize("arguments", [
    dict(ui=0.0, swing=SWING, start=START),
    dict(ui=UI, swing=-1.0, start=START),
    dict(ui=UI, swing=SWING, start=1.0),
    dict(ui=UI, swing=SWING, start=START, min_crossings=0),
])
def test_bad_arguments(arguments):
    with pytest.raises(EyeError):
        eye.measure(*nrz(BITS), **arguments)


def test_stuck_output():
    t, v = nrz(BITS)
    with pytest.raises(EyeError):
        eye.measure(t, np.zeros_like(v), UI, SWING, START)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run(capsys, *arguments):
    code = eye.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    return code, output.out, output.err


def figures(text):
    pairs = [line.split(" = ") for line in text.splitlines()]
    return {name: float(value) for name, value in pairs}


def test_cli(tmp_path, capsys, monkeypatch):
    path = tmp_path / "eye.txt"
    shifts = {edges(BITS)[5]: 25e-12}
    write(path, *nrz(BITS, shifts=shifts))
    monkeypatch.setenv("SIGNOFF_VDDH", "3.3")
    for swing in ("3.3", "env:SIGNOFF_VDDH"):
        code, out, err = run(capsys, path, "--node", "pad", "--ui", UI,
                             "--swing", swing, "--start", START)
        assert code == 0, err
        assert figures(out) == pytest.approx({"width_ui": 0.975, "height_pct": 100.0}, abs=1e-5)


@pytest.mark.parametrize("change, message", [
    ({"file": "absent.txt"}, "no such file"),
    ({"--node": "ret"}, "no column 'ret'"),
    ({"--swing": "env:LEEWARD_UNSET"}, "LEEWARD_UNSET is not set"),
    ({"--swing": "3.3V"}, "not a number"),
    ({"--start": "120e-9"}, "crossings after"),
    ({"--start": "130e-9"}, "outside the record"),
    ({"--threshold": "4.0"}, "crossings after"),
])
def test_cli_fails(tmp_path, capsys, monkeypatch, change, message):
    monkeypatch.delenv("LEEWARD_UNSET", raising=False)
    write(tmp_path / "eye.txt", *nrz(BITS))
    options = {"file": "eye.txt", "--node": "pad", "--ui": UI, "--swing": "3.3", "--start": START}
    options.update(change)
    path = tmp_path / options.pop("file")
    code, out, err = run(capsys, path, *[item for pair in options.items() for item in pair])
    assert code != 0 and out == ""
    assert message in err


def test_cli_garbled(tmp_path, capsys):
    path = tmp_path / "eye.txt"
    write(path, *nrz(BITS))
    lines = path.read_text().splitlines()
    lines[500] = lines[500][:12]
    path.write_text("\n".join(lines) + "\n")
    code, out, err = run(capsys, path, "--node", "pad", "--ui", UI, "--swing", 3.3, "--start", START)
    assert code == 1 and out == "" and ":501: 1 fields" in err


def test_module_entry(tmp_path):
    path = tmp_path / "eye.txt"
    write(path, *nrz(BITS))
    command = [sys.executable, "-m", "leeward.eye", str(path), "--node", "pad",
               "--ui", "1e-9", "--swing", "3.3", "--start", "20e-9"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == pytest.approx({"width_ui": 1.0, "height_pct": 100.0})
    done = subprocess.run(command[:3] + [str(tmp_path / "absent.txt")] + command[4:],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and done.stdout == ""
