# ------------------------------------------------------------------------------
# test_eye.py   tests of the eye width and height
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from leeward import eye, waveform
from leeward.eye import EyeError
from leeward.prbs import prbs

UI    = 1e-9
SWING = 3.3
RAMP  = 100e-12
LEAD  = 2e-9
START = 20e-9
BITS  = prbs(7)
ROOT  = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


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
    result = eye.measure(*nrz(BITS), UI, SWING, START, BITS)
    assert result.width_ui == pytest.approx(1.0, abs=1e-9)
    assert result.height_pct == pytest.approx(100.0, abs=1e-9)
    assert result.phase == pytest.approx(RAMP / 2, abs=1e-15)
    assert result.crossings == len(edges(BITS))
    assert result.latency == pytest.approx(LEAD + RAMP / 2, abs=1e-15)
    assert result.wrong_bits == 0
    assert result.bits == len(BITS) - 18


@pytest.mark.parametrize("early_first", [True, False])
def test_jitter_both_orders(early_first):
    first, last = edges(BITS)[3], edges(BITS)[-3]
    early, late = (first, last) if early_first else (last, first)
    shifts = {early: -50e-12, late: 30e-12}
    result = eye.measure(*nrz(BITS, shifts=shifts), UI, SWING, START, BITS)
    assert result.width_ui == pytest.approx(0.92, abs=1e-6)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_duty_cycle_offset(edge):
    rising = {index for index in edges(BITS, 0) if BITS[index] == "1"}
    moved = rising if edge == "rise" else set(edges(BITS, 0)) - rising
    shifts = {index: 40e-12 for index in moved}
    result = eye.measure(*nrz(BITS, shifts=shifts), UI, SWING, START, BITS)
    assert result.width_ui == pytest.approx(0.96, abs=1e-6)
    assert result.height_pct == pytest.approx(100.0, abs=1e-9)


def test_threshold_off_centre():
    # rise crosses 1.0 V 1.0/3.3 into its ramp, fall 2.3/3.3 into it
    result = eye.measure(*nrz(BITS), UI, SWING, START, BITS, threshold=1.0)
    assert result.width_ui == pytest.approx(1 - RAMP / UI * 1.3 / 3.3, abs=1e-6)


def test_phase_follows_delay():
    result = eye.measure(*nrz(BITS, lead=LEAD + 300e-12), UI, SWING, START, BITS)
    assert result.phase == pytest.approx(300e-12 + RAMP / 2, abs=1e-15)
    assert result.latency == pytest.approx(LEAD + 300e-12 + RAMP / 2, abs=1e-15)
    assert result.height_pct == pytest.approx(100.0, abs=1e-9)


def test_jitter_across_the_ui_boundary():
    # crossings at phase 0 so the jittered ones fold to either end of the UI
    first, last = edges(BITS)[3], edges(BITS)[-3]
    shifts = {first: -20e-12, last: 20e-12}
    result = eye.measure(*nrz(BITS, lead=LEAD - RAMP / 2, shifts=shifts), UI, SWING, START,
                         BITS)
    assert result.width_ui == pytest.approx(0.96, abs=1e-6)
    assert min(result.phase, UI - result.phase) < 1e-12


def test_start_up_skipped():
    shifts = {edges(BITS, 0)[1]: 300e-12}
    result = eye.measure(*nrz(BITS, shifts=shifts), UI, SWING, START, BITS)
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
    result = eye.measure(*nrz(BITS, levels=levels), UI, SWING, START, BITS)
    assert result.height_pct == pytest.approx(100 * (high_level - low_level) / SWING, abs=1e-6)
    assert result.high_min == pytest.approx(high_level)
    assert result.low_max == pytest.approx(low_level)


# ------------------------------------------------------------------------------
# Bits sent
# ------------------------------------------------------------------------------
# Bit 41 is a lone 1 and bit 42 a lone 0, both well after START.

@pytest.mark.parametrize("bit, level", [(41, 0.0), (42, SWING)])
def test_dropped_bit(bit, level):
    levels = [SWING * int(value) for value in BITS]
    levels[bit] = level
    result = eye.measure(*nrz(BITS, levels=levels), UI, SWING, START, BITS)
    assert result.wrong_bits == 1
    assert result.latency == pytest.approx(LEAD + RAMP / 2, abs=1e-15)
    assert result.height_pct == pytest.approx(-50.0, abs=1e-6)


def test_wrong_bit_inside_the_opening():
    # The lone 1 reaches 1.5 V, above every 0 but under the threshold.
    levels = [SWING * int(value) for value in BITS]
    levels[41] = 1.5
    result = eye.measure(*nrz(BITS, levels=levels), UI, SWING, START, BITS)
    assert result.wrong_bits == 1
    assert result.height_pct == pytest.approx(100 * (1.5 - 1.65) / SWING, abs=1e-6)


@pytest.mark.parametrize("deeper_first", [True, False])
def test_two_wrong_bits_both_orders(deeper_first):
    # lone 1s at bits 41 and 103, the lower one sets the height
    levels = [SWING * int(value) for value in BITS]
    levels[41], levels[103] = (0.4, 1.0) if deeper_first else (1.0, 0.4)
    result = eye.measure(*nrz(BITS, levels=levels), UI, SWING, START, BITS)
    assert result.wrong_bits == 2
    assert result.high_min == pytest.approx(0.4)
    assert result.height_pct == pytest.approx(100 * (0.4 - 1.65) / SWING, abs=1e-6)


@pytest.mark.parametrize("one_first", [True, False])
def test_wrong_one_and_zero_both_orders(one_first):
    # a 1 at 1.2 V and a 0 at 2.4 V, so the ones end below the zeros
    levels = [SWING * int(value) for value in BITS]
    one, zero = (41, 102) if one_first else (103, 42)
    levels[one], levels[zero] = 1.2, 2.4
    result = eye.measure(*nrz(BITS, levels=levels), UI, SWING, START, BITS)
    assert result.wrong_bits == 2
    assert (result.high_min, result.low_max) == pytest.approx((1.2, 2.4))
    assert result.height_pct == pytest.approx(100 * (1.2 - 2.4) / SWING, abs=1e-6)


@pytest.mark.parametrize("delay", [0.0, 700e-12, 1.3e-9, 1.9e-9])
def test_latency_over_whole_ui(delay):
    result = eye.measure(*nrz(BITS, lead=LEAD + delay), UI, SWING, START, BITS)
    assert result.latency == pytest.approx(LEAD + delay + RAMP / 2, abs=1e-15)
    assert result.wrong_bits == 0


def test_latency_beyond_the_bound():
    t, v = nrz(BITS, lead=LEAD + 2.5e-9)
    with pytest.raises(EyeError, match="no plausible alignment"):
        eye.measure(t, v, UI, SWING, START, BITS)
    result = eye.measure(t, v, UI, SWING, START, BITS, max_latency=6e-9)
    assert result.latency == pytest.approx(LEAD + 2.5e-9 + RAMP / 2, abs=1e-15)
    assert result.wrong_bits == 0


@pytest.mark.parametrize("sent, message", [
    ("".join("1" if bit == "0" else "0" for bit in BITS), "no plausible alignment"),
    (prbs(15, 127), "no plausible alignment"),
    ("01x" + BITS[3:], "pattern sent"),
    ("", "pattern sent"),
])
def test_wrong_pattern(sent, message):
    with pytest.raises(EyeError, match=message):
        eye.measure(*nrz(BITS), UI, SWING, START, sent)


def test_periodic_pattern_is_ambiguous():
    # A period of 4 UI aligns as well at 2 and 6 UI of latency.
    sent = "1100" * 32
    t, v = nrz(sent)
    assert eye.measure(t, v, UI, SWING, START, sent).wrong_bits == 0
    with pytest.raises(EyeError, match="alignment ambiguous"):
        eye.measure(t, v, UI, SWING, START, sent, max_latency=8e-9)


def test_too_few_bits_compared():
    t, v = nrz(BITS)
    with pytest.raises(EyeError, match="fewer than 32 bits"):
        eye.measure(t, v, UI, SWING, 100e-9, BITS)
    assert eye.measure(t, v, UI, SWING, 90e-9, BITS).bits == 39


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_too_few_crossings():
    t, v = nrz(BITS)
    count = len(edges(BITS))
    with pytest.raises(EyeError, match=f"need at least {count + 1}"):
        eye.measure(t, v, UI, SWING, START, BITS, min_crossings=count + 1)
    assert eye.measure(t, v, UI, SWING, START, BITS, min_crossings=count).crossings == count


@pytest.mark.parametrize("arguments", [
    dict(ui=0.0, swing=SWING, start=START),
    dict(ui=UI, swing=-1.0, start=START),
    dict(ui=UI, swing=SWING, start=1.0),
    dict(ui=UI, swing=SWING, start=START, min_crossings=0),
    dict(ui=UI, swing=SWING, start=START, max_latency=0.0),
    dict(ui=UI, swing=SWING, start=START, max_latency=20e-12),
])
def test_bad_arguments(arguments):
    with pytest.raises(EyeError):
        eye.measure(*nrz(BITS), bits=BITS, **arguments)


def test_stuck_output():
    t, v = nrz(BITS)
    with pytest.raises(EyeError):
        eye.measure(t, np.zeros_like(v), UI, SWING, START, BITS)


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


# The synthetic records carry the first 127 bits of prbs7_1g0.

def test_cli(tmp_path, capsys, monkeypatch):
    path = tmp_path / "eye.txt"
    shifts = {edges(BITS)[5]: 25e-12}
    write(path, *nrz(BITS, shifts=shifts))
    monkeypatch.setenv("SIGNOFF_VDDH", "3.3")
    for swing in ("3.3", "env:SIGNOFF_VDDH"):
        code, out, err = run(capsys, path, "--node", "pad", "--pattern", "prbs7_1g0", "--ui", UI,
                             "--swing", swing, "--start", START)
        assert code == 0, err
        found = figures(out)
        assert found.pop("latency_ps") == pytest.approx(2050 + 25 / len(edges(BITS)), abs=0.06)
        assert found == pytest.approx({"width_ui": 0.975, "height_pct": 100.0, "wrong_bits": 0},
                                      abs=1e-5)


def test_cli_dropped_bit(tmp_path, capsys):
    path = tmp_path / "eye.txt"
    levels = [SWING * int(value) for value in BITS]
    levels[41] = 0.0
    write(path, *nrz(BITS, levels=levels))
    code, out, err = run(capsys, path, "--node", "pad", "--pattern", "prbs7_1g0", "--ui", UI,
                         "--swing", "3.3", "--start", START)
    assert code == 0, err
    assert figures(out)["wrong_bits"] == 1
    assert figures(out)["height_pct"] == pytest.approx(-50.0, abs=1e-5)


@pytest.mark.parametrize("change, message", [
    ({"file": "absent.txt"}, "no such file"),
    ({"--pattern": "prbs9_1g0"}, "no pattern 'prbs9_1g0'"),
    ({"--pattern": "prbs7_1g5"}, "differs from the 6.66667e-10 s of pattern prbs7_1g5"),
    ({"--max-latency": "1e-9"}, "no plausible alignment"),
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
    options = {"file": "eye.txt", "--node": "pad", "--pattern": "prbs7_1g0", "--ui": UI,
               "--swing": "3.3", "--start": START}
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
    code, out, err = run(capsys, path, "--node", "pad", "--pattern", "prbs7_1g0", "--ui", UI,
                         "--swing", 3.3, "--start", START)
    assert code == 1 and out == "" and ":501: 1 fields" in err


def test_module_entry(tmp_path):
    path = tmp_path / "eye.txt"
    write(path, *nrz(BITS))
    command = [sys.executable, "-m", "leeward.eye", str(path), "--node", "pad",
               "--pattern", "prbs7_1g0", "--ui", "1e-9", "--swing", "3.3", "--start", "20e-9"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == pytest.approx({"width_ui": 1.0, "height_pct": 100.0,
                                                  "wrong_bits": 0, "latency_ps": 2050.0})
    done = subprocess.run(command[:3] + [str(tmp_path / "absent.txt")] + command[4:],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and done.stdout == ""


# ------------------------------------------------------------------------------
# Pattern sent
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, ui", [("prbs7_1g0", 1e-9), ("prbs7_1g5", 1 / 1.5e9),
                                      ("prbs7_2g0", 0.5e-9)])
def test_pattern_of_the_bench(name, ui):
    bits, found = eye.pattern(name)
    assert bits == prbs(7, 2 * 127 + 8)
    assert found == pytest.approx(ui, rel=1e-12)


@pytest.mark.parametrize("damage, message", [
    ("stale", "stale include"),
    ("no include", "prbs7_1g0.inc: no such file"),
    ("no script", "patterns.py: no such file"),
])
def test_pattern_fails(tmp_path, damage, message):
    for name in ("patterns.py", "prbs7_1g0.inc"):
        (tmp_path / name).write_text((ROOT / "benches" / name).read_text())
    if damage == "stale":
        include = tmp_path / "prbs7_1g0.inc"
        include.write_text(include.read_text().replace("+ 6980.0p 0", "+ 6990.0p 0"))
    elif damage == "no include":
        (tmp_path / "prbs7_1g0.inc").unlink()
    else:
        (tmp_path / "patterns.py").unlink()
    with pytest.raises(EyeError, match=message):
        eye.pattern("prbs7_1g0", benches=tmp_path)


# ------------------------------------------------------------------------------
# Recorded waveform
# ------------------------------------------------------------------------------
# 20 to 80 ns of the pad at 2 Gb/s and ss_hot (VDDH 3.0 V), where lone bits are
# lost; tests/cases/README.md says how it was cut.

RECORDED = CASES / "eye_2g_ss_hot.txt"


def test_recorded_lost_bits():
    wave = waveform.read(RECORDED)
    bits, ui = eye.pattern("prbs7_2g0")
    result = eye.measure(wave.time, wave["pad"], ui, 3.0, 20e-9, bits)
    assert result.bits == 120
    assert result.wrong_bits == 20
    assert result.height_pct <= 0
    assert result.latency == pytest.approx(1121e-12, abs=5e-12)


def test_recorded_lost_bits_cli(capsys):
    code, out, err = run(capsys, RECORDED, "--node", "pad", "--pattern", "prbs7_2g0",
                         "--ui", "0.5e-9", "--swing", "3.0", "--start", "20e-9")
    assert code == 0, err
    found = figures(out)
    assert found["wrong_bits"] == 20
    assert found["height_pct"] <= 0
