# ------------------------------------------------------------------------------
# logic.py   controller logic bench and reset test in Icarus
# ------------------------------------------------------------------------------

import argparse
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
RTL     = ROOT / "rtl"
BENCHES = ROOT / "benches" / "logic"
MODEL   = BENCHES / "ring_model.sv"

# ------------------------------------------------------------------------------
# Cases the benches must report
# ------------------------------------------------------------------------------

CASES = {
    "reset_no_x_clocks_stopped":      "outputs known and cleared in reset, no clock running",
    "reset_no_x_ring_stopped":        "outputs known after reset with ring_clk stopped",
    "ring_held_low":                  "dead ring held low: count 0, pass 0, done on time",
    "limits_inclusive_at_zero":       "limit_lo = count = limit_hi = 0 passes",
    "ring_held_high":                 "dead ring held high: count 0, pass 0, done on time",
    "window_len_0":                   "window_len 0: count 0, done at E0 + 4",
    "ring_625mhz_count":              "625 MHz, 31 % duty, window 50",
    "window_len_1":                   "625 MHz, window 1",
    "pass_count_below_lo":            "count 5 below limit_lo fails",
    "pass_count_above_hi":            "count 5 above limit_hi fails",
    "pass_count_inside":              "count inside the limits passes",
    "ring_800mhz_count":              "800 MHz, exactly 50 in a window of 50",
    "limit_lo_equal_passes":          "count equal to limit_lo passes",
    "limit_hi_equal_passes":          "count equal to limit_hi passes",
    "limit_lo_one_above_fails":       "limit_lo one above the count fails",
    "limit_hi_one_below_fails":       "limit_hi one below the count fails",
    "ring_tt_count":                  "typical ring, window 50",
    "window_len_255":                 "typical ring, window 255 at 100 MHz",
    "ring_slowest_count":             "slowest ring, window 50",
    "ring_slowest_window_len_1":      "slowest ring, window 1",
    "ring_fastest_count":             "fastest ring of the ff crossing, window 50",
    "ring_fastest_window_len_1":      "fastest ring of the ff crossing, window 1",
    "ring_1g25_count":                "1.25 GHz closure clock, window 100",
    "ring_1_20_window_len_1":         "ring at 1/20 of the slowest rate, window 1",
    "ring_1_20_count":                "ring at 1/20 of the slowest rate, window 50",
    "ring_1_20_window_len_255":       "ring at 1/20 of the slowest rate, window 255",
    "ring_stopped_in_window":         "ring stops high in the window",
    "ring_stopped_low_in_window":     "fastest ring stops low in the window",
    "test_en_dropped_mid_window":     "test_en dropped in the window: count to 0, done on time",
    "start_soon_after_test_en":       "start two tester cycles after test_en",
    "start_with_test_en":             "start on the same edge as test_en",
    "start_ignored_in_window":        "a second start in the window is ignored",
    "count_wraps_mod_2_16":           "window across the Gray counter's wrap",
    "ring_290mhz_tester_1mhz_count":  "290 MHz ring, 1 MHz tester, window 255",
    "ring_slowest_tester_1mhz_count": "slowest ring, 1 MHz tester, window 255",
    "ring_fastest_tester_1mhz_count": "fastest ring, 1 MHz tester, window 255",
    "no_x_on_outputs_after_reset":    "no unknown output at any tester edge of the bench",
}

PHASES = {
    "power_on_clocks_stopped": "reset low from time 0, no clock",
    "power_on_tester_running": "tester clock in reset, release with a dead ring",
    "reset_clocks_running":    "reset in the window, both clocks running",
    "reset_clocks_stopped":    "reset in the window, both clocks stopped through release",
    "reset_tester_stopped":    "reset with the tester clock stopped, ring running",
    "reset_ring_stopped":      "reset in the window, ring dead",
    "reset_with_test_en":      "reset together with test_en, ring running",
}

CHECK_LINE   = re.compile(r"^CHECK (\w+) (PASS|FAIL)(?: (.*))?$")
BENCH_END    = re.compile(r"^SUMMARY logic_tb checks=(\d+) failures=(\d+)$")
PHASE_LINE   = re.compile(r"^PHASE (\w+) samples=(\d+) unknown=(\d+)$")
UNKNOWN_LINE = re.compile(r"^UNKNOWN (\w+) time=\d+ count=[01xz]{16} pass=[01xz] done=[01xz]$")
RESET_END    = re.compile(r"^SUMMARY reset_tb phases=(\d+) samples=(\d+) unknown_outputs=(\d+)$")
FINISH_LINE  = re.compile(r"^\S+:\d+: \$finish called at \d+ \(1ps\)$")


class LogicError(Exception):
    pass


@dataclass
class BenchResult:
    verdicts: dict   # case: (PASS or FAIL, detail)

    @property
    def failed(self):
        return [name for name, (verdict, _) in self.verdicts.items() if verdict == "FAIL"]


@dataclass
class ResetResult:
    phases: dict     # phase: (samples, unknown outputs)

    @property
    def unknown_outputs(self):
        return sum(unknown for _, unknown in self.phases.values())


# ------------------------------------------------------------------------------
# Log parsers
# ------------------------------------------------------------------------------

def finished(lines, bench):
    if not lines or not FINISH_LINE.match(lines[-1]):
        raise LogicError(f"{bench}: the log does not end in $finish")
    return lines[:-1]


def parse_bench(text, cases=CASES):
    lines = finished(text.splitlines(), "logic_tb")
    verdicts = {}
    summary = None
    for number, line in enumerate(lines, 1):
        if summary is not None:
            raise LogicError(f"logic_tb: line {number} after the summary: {line!r}")
        check = CHECK_LINE.match(line)
        end = BENCH_END.match(line)
        if check:
            name, verdict, detail = check.group(1), check.group(2), check.group(3) or ""
            if name not in cases:
                raise LogicError(f"logic_tb: line {number} names an unknown case {name}")
            if name in verdicts:
                raise LogicError(f"logic_tb: case {name} reported twice")
            verdicts[name] = (verdict, detail)
        elif end:
            summary = int(end.group(1)), int(end.group(2))
        else:
            raise LogicError(f"logic_tb: line {number} not understood: {line!r}")

    if summary is None:
        raise LogicError("logic_tb: no summary line")
    missing = [name for name in cases if name not in verdicts]
    if missing:
        raise LogicError(f"logic_tb: cases not reported: {', '.join(missing)}")
    result = BenchResult(verdicts)
    if summary != (len(verdicts), len(result.failed)):
        raise LogicError(f"logic_tb: summary gives {summary[0]} checks and {summary[1]} failures, "
                         f"the log {len(verdicts)} and {len(result.failed)}")
    return result


def parse_reset(text, phases=PHASES):
    lines = finished(text.splitlines(), "reset_tb")
    found = {}
    summary = None
    for number, line in enumerate(lines, 1):
        if summary is not None:
            raise LogicError(f"reset_tb: line {number} after the summary: {line!r}")
        phase = PHASE_LINE.match(line)
        unknown = UNKNOWN_LINE.match(line)
        end = RESET_END.match(line)
        if phase:
            name = phase.group(1)
            if name not in phases:
                raise LogicError(f"reset_tb: line {number} names an unknown phase {name}")
            if name in found:
                raise LogicError(f"reset_tb: phase {name} reported twice")
            samples = int(phase.group(2))
            if samples == 0:
                raise LogicError(f"reset_tb: phase {name} took no sample")
            found[name] = (samples, int(phase.group(3)))
        elif unknown:
            if unknown.group(1) not in phases:
                raise LogicError(f"reset_tb: line {number} names an unknown phase {unknown.group(1)}")
        elif end:
            summary = tuple(int(value) for value in end.groups())
        else:
            raise LogicError(f"reset_tb: line {number} not understood: {line!r}")

    if summary is None:
        raise LogicError("reset_tb: no summary line")
    missing = [name for name in phases if name not in found]
    if missing:
        raise LogicError(f"reset_tb: phases not reported: {', '.join(missing)}")
    result = ResetResult(found)
    totals = (len(found), sum(samples for samples, _ in found.values()), result.unknown_outputs)
    if summary != totals:
        raise LogicError(f"reset_tb: summary gives {summary}, the phases add up to {totals}")
    return result


# ------------------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if not path:
        raise LogicError(f"{name} not found on PATH, Icarus Verilog is needed")
    return path


def simulate(top, work):
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise LogicError(f"no RTL sources in {RTL}")
    image = work / f"{top}.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(image),
         str(BENCHES / f"{top}.sv"), str(MODEL), *map(str, sources)],
        capture_output=True, text=True)
    (work / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicError(f"{top}: compile failed\n{compiled.stdout}{compiled.stderr}")

    ran = subprocess.run([tool("vvp"), "-n", str(image)], cwd=work, capture_output=True, text=True)
    (work / f"{top}.log").write_text(ran.stdout)
    if ran.returncode != 0 or ran.stderr.strip():
        raise LogicError(f"{top}: vvp exited with {ran.returncode}\n{ran.stderr}")
    return ran.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="leeward.logic", description="controller logic bench")
    parser.add_argument("--work", default="build/logic", help="folder for images and logs")
    arguments = parser.parse_args(argv)

    work = Path(arguments.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        bench = parse_bench(simulate("logic_tb", work))
        reset = parse_reset(simulate("reset_tb", work))
    except (LogicError, OSError) as error:
        print(f"leeward.logic: error: {error}", file=sys.stderr)
        return 1

    for name in bench.failed:
        print(f"leeward.logic: {name} failed ({CASES[name]}): {bench.verdicts[name][1]}", file=sys.stderr)
    for name, (samples, unknown) in reset.phases.items():
        if unknown:
            print(f"leeward.logic: {name}: {unknown} unknown outputs in {samples} samples", file=sys.stderr)

    print(f"checks = {len(bench.verdicts)}")
    print(f"failures = {len(bench.failed)}")
    print(f"reset_samples = {sum(samples for samples, _ in reset.phases.values())}")
    print(f"unknown_outputs = {reset.unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
