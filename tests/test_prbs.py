# ------------------------------------------------------------------------------
# test_prbs.py   tests of the PRBS7 and PRBS15 strings
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from leeward import prbs

ROOT = Path(__file__).parent.parent


def galois(order, mask, length):
    # right-shifting Galois register, mask bit k-1 for each term x^k
    state = 2**order - 1
    bits = []
    for _ in range(length):
        out = state & 1
        state >>= 1
        if out:
            state ^= mask
        bits.append(str(out))
    return "".join(bits)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# Seed all ones and output from the last stage: the seed comes out first,
# then x(n) = x(n-6) xor x(n-7) gives six zeros and a one (PRBS7), and
# x(n) = x(n-14) xor x(n-15) gives fourteen zeros and a one (PRBS15).

def test_prbs7_first_bits():
    assert prbs.prbs(7, 16) == "1111111" + "000000" + "100"


def test_prbs15_first_bits():
    assert prbs.prbs(15, 30) == "1" * 15 + "0" * 14 + "1"


@pytest.mark.parametrize("order, ones", [(7, 64), (15, 16384)])
def test_period_and_balance(order, ones):
    period = 2**order - 1
    sequence = prbs.prbs(order)
    assert len(sequence) == period
    assert sequence.count("1") == ones
    assert prbs.prbs(order, 2 * period + 5) == sequence * 2 + sequence[:5]


def test_prbs7_every_window_once():
    sequence = prbs.prbs(7)
    loop = sequence + sequence[:6]
    windows = {loop[index:index + 7] for index in range(127)}
    assert len(windows) == 127 and "0000000" not in windows


# ------------------------------------------------------------------------------
# Second formulations
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order, tap", [(7, 6), (15, 14)])
def test_recurrence(order, tap):
    sequence = [int(bit) for bit in prbs.prbs(order)]
    period = len(sequence)
    for index in range(period):
        assert sequence[index] == sequence[index - tap] ^ sequence[index - order]


@pytest.mark.parametrize("order, mask", [(7, 0x60), (15, 0x6000)])
def test_galois_is_a_shift(order, mask):
    sequence = prbs.prbs(order)
    other = galois(order, mask, len(sequence))
    assert other != sequence
    assert other in sequence + sequence


# ------------------------------------------------------------------------------
# Bad input and command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order, length", [(9, None), (0, None), (7, 0), (7, -3)])
def test_bad_arguments(order, length):
    with pytest.raises(ValueError):
        prbs.prbs(order, length)


def test_cli(capsys):
    assert prbs.main(["7"]) == 0
    assert capsys.readouterr().out == prbs.prbs(7) + "\n"
    assert prbs.main(["15", "20"]) == 0
    assert capsys.readouterr().out == "1" * 15 + "00000\n"


@pytest.mark.parametrize("arguments, code", [([], 2), (["7", "8", "9"], 2), (["seven"], 1),
                                             (["9"], 1), (["7", "0"], 1)])
def test_cli_fails(capsys, arguments, code):
    assert prbs.main(arguments) == code
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err


def test_module_entry():
    done = subprocess.run([sys.executable, "-m", "leeward.prbs", "7"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0
    assert done.stdout.strip() == prbs.prbs(7)
