# ------------------------------------------------------------------------------
# datasheet_tables.py   characteristics tables of the datasheet
# ------------------------------------------------------------------------------

import argparse
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "sf_cold", "ss_hot", "ff_hot", "fs_hot"]


def load_config(path):
    """The configuration with its included limits, rows in file order."""
    config = tomllib.loads(path.read_text())
    rows = []
    for name in [config.get("include")] if isinstance(config.get("include"), str) else config.get("include", []):
        rows += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return rows + config.get("spec", [])


def load_values(path):
    if not path.is_file():
        sys.exit(f"datasheet_tables.py: {path} is missing; run signoff run first")
    values = defaultdict(list)
    with path.open() as handle:
        for record in csv.DictReader(handle):
            if record["row"] == "row":
                continue
            try:
                number = float(record["value"])
            except ValueError:
                sys.exit(f"datasheet_tables.py: unreadable value {record['value']!r} in {path}")
            values[record["row"]].append((record["where"], number))
    return values


def source(figure):
    bench = figure.split(".")[0]
    if figure == "model.tpd_ps":
        return "model fitted to extracted core"
    if bench == "model":
        return "model against extracted core"
    if bench == "logic":
        return "RTL"
    if bench == "flow":
        return "routed logic"
    if bench in ("shifter", "stage"):
        return "extracted cell"
    return "extracted core"


def number(value):
    return f"{value:.4g}"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {number(row['min'])}")
    if "max" in row:
        parts.append(f"≤ {number(row['max'])}")
    return " and ".join(parts)


def worst(row, found):
    """Worst value and its point; the bound's side decides what is worse."""
    pick = min if "min" in row and "max" not in row else max
    return pick(found, key=lambda item: item[1])


def table(rows, values, title):
    header = ["Row", "Limit", "Unit"] + CORNERS + ["Worst point", "Source"]
    body = []
    for row in rows:
        found = values.get(row["name"], [])
        by_corner = defaultdict(list)
        for where, value in found:
            by_corner[where.split()[0]].append((where, value))
        cells = []
        for corner in CORNERS:
            cells.append(number(worst(row, by_corner[corner])[1]) if by_corner[corner] else "")
        point = worst(row, found)[0] if found else "not measured"
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        body.append([name, limit(row), row.get("unit", "")] + cells + [point, source(row["figure"])])
    widths = [max(len(line[index]) for line in [header] + body) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [f".. table:: {title}", "", "   " + rule]
    lines.append("   " + "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip())
    lines.append("   " + rule)
    for line in body:
        lines.append("   " + "  ".join((text or "..").ljust(width) for text, width in zip(line, widths)).rstrip())
    lines.append("   " + rule)
    return lines


def controller_table(rows, values, title):
    header = ["Row", "Limit", "Unit", "Value", "Source"]
    body = []
    for row in rows:
        found = values.get(row["name"], [])
        value = number(found[0][1]) if len(found) == 1 else "not measured"
        body.append([row["name"], limit(row), row.get("unit", ""), value, source(row["figure"])])
    widths = [max(len(line[index]) for line in [header] + body) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [f".. table:: {title}", "", "   " + rule]
    lines.append("   " + "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip())
    lines.append("   " + rule)
    for line in body:
        lines.append("   " + "  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip())
    lines.append("   " + rule)
    return lines


def no_corner(row):
    return row["figure"].split(".")[0] in ("logic", "flow")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the datasheet's characteristics tables")
    parser.add_argument("--run", required=True, help="names the sign-off run that wrote the values")
    parser.add_argument("--out", default=str(ROOT / "doc" / "characteristics.rst"))
    arguments = parser.parse_args(argv)

    leeward = load_config(ROOT / "signoff" / "leeward.toml")
    core = load_config(ROOT / "signoff" / "core.toml")
    leeward_values = load_values(ROOT / "build" / "signoff" / "leeward" / "spec" / "values.csv")
    core_values = load_values(ROOT / "build" / "signoff" / "core" / "spec" / "values.csv")

    locked = {row["name"] for row in tomllib.loads((ROOT / "signoff" / "leeward.limits.toml").read_text())["spec"]}
    lines = [
        ".. Generated by doc/datasheet_tables.py from the values of " + arguments.run + ".",
        ".. Do not edit by hand; rerun the script after a sign-off run.",
        "",
    ]
    lines += table([row for row in leeward if row["name"] in locked and not no_corner(row)],
                   leeward_values, "Specification rows of the driver, worst of each corner")
    lines += [""]
    lines += controller_table([row for row in leeward if row["name"] in locked and no_corner(row)],
                              leeward_values, "Specification rows of the controller")
    lines += [""]
    lines += table([row for row in leeward if row["name"] not in locked], leeward_values,
                   "Own rows of the driver, worst of each corner")
    lines += [""]
    lines += table(core, core_values, "Rows of the drawn core alone, worst of each corner")
    Path(arguments.out).write_text("\n".join(lines) + "\n")
    print(f"datasheet_tables.py: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
