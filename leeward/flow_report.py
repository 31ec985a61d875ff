# ------------------------------------------------------------------------------
# flow_report.py   sign-off figures from the controller's flow reports
# ------------------------------------------------------------------------------

import argparse
import json
import re
import sys
from pathlib import Path

CORNERS  = ("slow", "fast")
SECTIONS = ("design", "setup", "hold", "recovery", "removal", "pulse_width", "setup_check")

# asynchronous inputs, false paths that need no input delay
ASYNC_INPUTS = {"rst_n", "test_en"}

MARK    = re.compile(r"^==== (\w+) ====$")
SLACK   = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
NUMBER  = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
CLOCK   = re.compile(r"^create_clock\s+-name\s+(\S+)\s+-period\s+" + NUMBER + r"\b")
DERATE  = re.compile(r"^set_timing_derate\s+(.*?)\s*" + NUMBER + r"\s*$")
NO_INPUT_DELAY = re.compile(r"^Warning: There (?:are|is) \d+ input ports? missing set_input_delay\.$")


class FlowReportError(Exception):
    pass


# ------------------------------------------------------------------------------
# Timing report
# ------------------------------------------------------------------------------

def sections(text):
    found = {}
    name = None
    for line in text.splitlines():
        mark = MARK.match(line.strip())
        if mark:
            name = mark.group(1)
            if name in found:
                raise FlowReportError(f"section {name} appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    missing = [name for name in SECTIONS if name not in found]
    if missing:
        raise FlowReportError(f"missing sections: {', '.join(missing)}")
    return found


def worst_slack(lines, name):
    slacks = []
    for line in lines:
        if "No paths found" in line:
            raise FlowReportError(f"{name}: no paths found")
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise FlowReportError(f"{name}: unparsed slack line: {line.strip()}")
        slacks.append(float(match.group(1)))
    if not slacks:
        raise FlowReportError(f"{name}: no slack in the section")
    return min(slacks)


def design_size(lines):
    die = cells = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "die_um" and len(words) == 3:
            die = (float(words[1]), float(words[2]))
        elif words[0] == "logic_cells" and len(words) == 2:
            cells = int(words[1])
        else:
            raise FlowReportError(f"design: unparsed line: {line.strip()}")
    if die is None or cells is None:
        raise FlowReportError("design: die size or cell count missing")
    return die, cells


def timing_setup(lines):
    # check_setup prints nothing for a clean design. Only the asynchronous
    # inputs may lack an input delay, and any other finding (an unclocked
    # register, an unconstrained endpoint, a loop) fails the run.
    listing = False
    for line in lines:
        text = line.strip()
        if not text:
            continue
        if NO_INPUT_DELAY.match(text):
            listing = True
        elif listing and line.startswith(" ") and text in ASYNC_INPUTS:
            continue
        else:
            raise FlowReportError(f"timing setup: {text}")


# ------------------------------------------------------------------------------
# Constraints written back by the timer
# ------------------------------------------------------------------------------

def clock_period(text, clock):
    periods = [float(m.group(2)) for m in map(CLOCK.match, text.splitlines())
               if m and m.group(1).strip("{}") == clock]
    if len(periods) != 1:
        raise FlowReportError(f"clock {clock}: {len(periods)} definitions in the constraints")
    return periods[0]


def derate_pct(text):
    early = []
    late = []
    for line in text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        match = DERATE.match(line)
        if not match:
            raise FlowReportError(f"unparsed derate line: {line}")
        options = match.group(1).split()
        factor = float(match.group(2))
        if "-early" in options:
            early.append(100 * (1 - factor))
        elif "-late" in options:
            late.append(100 * (factor - 1))
        else:
            raise FlowReportError(f"derate without -early or -late: {line}")
    if not early or not late:
        raise FlowReportError("the constraints lack an early or a late derate")
    return min(early + late)


# ------------------------------------------------------------------------------
# Detailed route
# ------------------------------------------------------------------------------

def route_violations(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"route metrics: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or isinstance(value, bool):
        raise FlowReportError("route metrics: detailedroute__route__drc_errors missing")
    return value


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: missing")
    return path.read_text()


def figures(corner_dirs, route_metrics, clock="ring_clk"):
    missing = [corner for corner in CORNERS if corner not in corner_dirs]
    if missing:
        raise FlowReportError(f"corners missing: {', '.join(missing)}")

    result = {}
    periods = []
    derates = []
    for corner in CORNERS:
        folder = Path(corner_dirs[corner])
        found = sections(read(folder / "timing.rpt"))
        constraints = read(folder / "constraints.sdc")
        periods.append(clock_period(constraints, clock))
        derates.append(derate_pct(constraints))

        result[f"setup_slack_{corner}_ns"] = worst_slack(found["setup"], f"{corner} setup")
        result[f"hold_slack_{corner}_ns"] = worst_slack(found["hold"], f"{corner} hold")
        result[f"pulse_width_slack_{corner}_ns"] = worst_slack(found["pulse_width"],
                                                               f"{corner} pulse width")
        result[f"reset_slack_{corner}_ns"] = min(
            worst_slack(found["recovery"], f"{corner} recovery"),
            worst_slack(found["removal"], f"{corner} removal"))
        (width, height), cells = design_size(found["design"])
        timing_setup(found["setup_check"])

    result["ring_period_ns"] = max(periods)
    result["derate_pct"] = min(derates)
    result["route_violations"] = route_violations(read(route_metrics))
    result["die_width_um"] = width
    result["die_height_um"] = height
    result["logic_cells"] = cells
    return result


def corner_dir(text):
    name, _, folder = text.partition("=")
    if not name or not folder:
        raise argparse.ArgumentTypeError(f"expected CORNER=FOLDER, got {text}")
    return name, folder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="leeward.flow_report",
                                     description="sign-off figures of the controller flow")
    parser.add_argument("--corner", type=corner_dir, action="append", required=True,
                        help="CORNER=FOLDER with timing.rpt and constraints.sdc")
    parser.add_argument("--route", required=True, help="metrics JSON of the detailed route")
    args = parser.parse_args(argv)

    try:
        result = figures(dict(args.corner), args.route)
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
