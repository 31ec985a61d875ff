# ------------------------------------------------------------------------------
# test_controller.py   directed Icarus check of the leeward_test controller
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
RTL   = ROOT / "rtl"
BENCH = ROOT / "tests" / "cases" / "controller_tb.sv"

# cases the bench must report
CASES = {
    "reset_no_x_clocks_stopped":     "outputs known at once in reset, no clock running",
    "reset_no_x_ring_stopped":       "outputs and Gray count known after reset, ring_clk stopped",
    "ring_held_low":                 "dead ring held low: count 0, pass 0, done 1",
    "ring_held_high":                "dead ring held high: count 0, pass 0, done 1",
    "limits_inclusive_at_zero":      "limit_lo = count = limit_hi passes",
    "window_len_0":                  "window_len 0: count 0 and done",
    "window_len_1":                  "window_len 1: count within 1",
    "ring_625mhz_count":             "625 MHz ring, 31 % duty, 500 ns window: count within 1",
    "ring_1g25_count":               "1.25 GHz ring: count within 1",
    "ring_290mhz_tester_1mhz_count": "290 MHz ring, 1 MHz tester, window 255: count within 1",
    "pass_count_below_lo":           "count below limit_lo fails",
    "pass_count_above_hi":           "count above limit_hi fails",
    "pass_count_inside":             "count inside the limits passes",
    "count_wraps_mod_2_16":          "count is the difference mod 2^16",
    "ring_stopped_in_window":        "ring stopped in the window: done in time",
    "test_en_dropped_mid_window":    "test_en dropped mid-window: done in time",
    "start_soon_after_test_en":      "start soon after test_en: done in time",
    "no_x_on_outputs_after_reset":   "no unknown output at any tester edge after reset",
}

LINE = re.compile(r"^CHECK (\S+) (PASS|FAIL)\s*(.*)$")


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} not found on PATH: Icarus Verilog is needed for this test"
    return path


@pytest.fixture(scope="module")
def bench_run(tmp_path_factory):
    work = tmp_path_factory.mktemp("controller")
    vvp_file = work / "controller_tb.vvp"
    sources = sorted(RTL.glob("*.sv"))
    assert sources, "no RTL sources in rtl/"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-s", "controller_tb",
         "-o", str(vvp_file), str(BENCH), *map(str, sources)],
        capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    ran = subprocess.run([tool("vvp"), "-n", str(vvp_file)], cwd=work,
                         capture_output=True, text=True, timeout=120)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    results = {}
    for line in ran.stdout.splitlines():
        match = LINE.match(line.strip())
        if match:
            results[match.group(1)] = (match.group(2), match.group(3))
    return {"compile": compiled.stdout + compiled.stderr, "results": results,
            "stdout": ran.stdout}


def test_rtl_compiles_clean(bench_run):
    # no warnings on rtl/
    rtl_lines = [line for line in bench_run["compile"].splitlines()
                 if "rtl/" in line or "rtl\\" in line]
    assert not rtl_lines, "\n".join(rtl_lines)


def test_bench_finished(bench_run):
    out = bench_run["stdout"]
    assert "controller_tb:" in out and "timeout" not in out, out
    unknown = set(bench_run["results"]) - set(CASES)
    assert not unknown, f"bench reports cases this test does not know: {unknown}"


@pytest.mark.parametrize("case", sorted(CASES))
def test_case(bench_run, case):
    results = bench_run["results"]
    assert case in results, f"{case} ({CASES[case]}) was not reported"
    verdict, detail = results[case]
    assert verdict == "PASS", f"{case} ({CASES[case]}): {detail}"
