# ------------------------------------------------------------------------------
# test_logic.py   tests of the logic bench's log parser
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from leeward import logic
from leeward.logic import LogicError

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

BENCH_CASES = {
    "ring_held_low":               "dead ring held low",
    "window_len_0":                "window_len 0",
    "no_x_on_outputs_after_reset": "no unknown output",
}
RESET_PHASES = {
    "power_on_clocks_stopped": "reset low from time 0",
    "reset_clocks_running":    "reset in the window",
}


def bench_text():
    return (CASES / "logic_bench.log").read_text()


def reset_text():
    return (CASES / "logic_reset.log").read_text()


def without(text, start):
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith(start))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_bench_known_answer():
    result = logic.parse_bench(bench_text(), BENCH_CASES)
    assert result.failed == ["window_len_0"]
    assert len(result.verdicts) == 3
    assert result.verdicts["ring_held_low"][0] == "PASS"


def test_reset_known_answer():
    result = logic.parse_reset(reset_text(), RESET_PHASES)
    assert result.unknown_outputs == 2
    assert result.phases["reset_clocks_running"] == (112, 0)


# ------------------------------------------------------------------------------
# Missing and garbled lines
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("start", ["CHECK ring_held_low", "CHECK window_len_0", "SUMMARY", "benches/"])
def test_bench_missing_line(start):
    with pytest.raises(LogicError):
        logic.parse_bench(without(bench_text(), start), BENCH_CASES)


@pytest.mark.parametrize("old, new", [
    ("window_len_0 FAIL", "window_len_0 FALE"),
    ("CHECK ring_held_low", "CHEK ring_held_low"),
    ("checks=3", "checks=three"),
    ("failures=1", "failures=0"),
    ("CHECK window_len_0", "CHECK window_len_9"),
    ("SUMMARY", "warning: something\nSUMMARY"),
])
def test_bench_garbled_line(old, new):
    text = bench_text()
    assert old in text
    with pytest.raises(LogicError):
        logic.parse_bench(text.replace(old, new, 1), BENCH_CASES)


def test_bench_case_reported_twice():
    text = bench_text()
    first = text.splitlines(keepends=True)[0]
    with pytest.raises(LogicError):
        logic.parse_bench(first + text, BENCH_CASES)


def test_bench_empty_log():
    with pytest.raises(LogicError):
        logic.parse_bench("", BENCH_CASES)


@pytest.mark.parametrize("start", ["PHASE power_on_clocks_stopped", "PHASE reset_clocks_running", "SUMMARY",
                                   "benches/"])
def test_reset_missing_line(start):
    with pytest.raises(LogicError):
        logic.parse_reset(without(reset_text(), start), RESET_PHASES)


@pytest.mark.parametrize("old, new", [
    ("unknown=2\n", "unknown=\n"),
    ("unknown_outputs=2", "unknown_outputs=0"),
    ("samples=112", "samples=0"),
    ("pass=x", "pass=?"),
    ("PHASE reset_clocks_running", "PHASE reset_clocks_walking"),
])
def test_reset_garbled_line(old, new):
    text = reset_text()
    assert old in text
    with pytest.raises(LogicError):
        logic.parse_reset(text.replace(old, new, 1), RESET_PHASES)


# ------------------------------------------------------------------------------
# Case lists against the benches
# ------------------------------------------------------------------------------

def test_cases_match_bench():
    source = (logic.BENCHES / "logic_tb.sv").read_text()
    named = set(re.findall(r'(?:check|measure_case)\("(\w+)"', source))
    assert named == set(logic.CASES)


def test_phases_match_reset_test():
    source = (logic.BENCHES / "reset_tb.sv").read_text()
    named = set(re.findall(r'phase_begin\("(\w+)"\)', source))
    assert named == set(logic.PHASES)


# ------------------------------------------------------------------------------
# Runs that must not give figures
# ------------------------------------------------------------------------------

def run_main(tmp_path, capsys):
    code = logic.main(["--work", str(tmp_path)])
    return code, capsys.readouterr().out


def test_icarus_missing(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    code, out = run_main(tmp_path, capsys)
    assert code != 0
    assert "failures" not in out and "unknown_outputs" not in out


@pytest.mark.parametrize("folder", ["logic_broken", "logic_fatal"])
def test_compile_failure_and_crash(tmp_path, capsys, monkeypatch, folder):
    monkeypatch.setattr(logic, "BENCHES", CASES / folder)
    code, out = run_main(tmp_path, capsys)
    assert code != 0
    assert "failures" not in out and "unknown_outputs" not in out
