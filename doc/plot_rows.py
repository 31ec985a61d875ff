# ------------------------------------------------------------------------------
# plot_rows.py   edge, delay and duty-cycle plots for the datasheet
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

from datasheet_tables import CORNERS, ROOT, load_config, load_values  # noqa: E402


def bounds():
    """Each row's bound, from the configuration and its locked limits."""
    found = {}
    for row in load_config(ROOT / "signoff" / "leeward.toml"):
        if "max" in row:
            found[row["name"]] = row["max"]
    return found


def point(where):
    """Corner, temperature and VDDH of a value's point, and its sample if any."""
    words = dict(word.split("=") for word in where.split()[1:] if "=" in word)
    sample = where.split("sample ")[1] if "sample " in where else None
    return where.split()[0], words.get("temp"), words.get("vddh"), sample


def edges(values, limits, run, out):
    figure, axes = plot.subplots(1, 3, figsize=(9, 3), dpi=100, sharey=False)
    for axis, (row, title) in zip(axes, [("rise_time", "rise 20-80 %"),
                                         ("fall_time", "fall 80-20 %"),
                                         ("propagation_delay", "delay din to pad")]):
        bound = limits[row]
        for offset, corner in enumerate(CORNERS):
            found = [(point(where), value) for where, value in values[row] if where.split()[0] == corner]
            found.sort(key=lambda item: (float(item[0][1]), float(item[0][2])))
            xs = [offset * 5 + index for index in range(len(found))]
            axis.plot(xs, [value for _, value in found], "o", markersize=3, label=corner)
        axis.axhline(bound, color="tab:red", linewidth=0.8)
        axis.set_xticks([offset * 5 + 1.5 for offset in range(len(CORNERS))], CORNERS, rotation=45, fontsize=7)
        axis.set_title(title, fontsize=9)
        axis.set_ylabel("ps", fontsize=8)
        axis.grid(True, linewidth=0.3)
    axes[1].legend(fontsize=6, ncol=2, loc="upper right", title="points: -20/3.0, -20/3.6, 85/3.0, 85/3.6", title_fontsize=6)
    figure.suptitle(f"pad edges and delay into 1 pF, limit in red ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def duty(values, limits, run, out):
    figure, axes = plot.subplots(1, 2, figsize=(9, 3), dpi=100)
    for axis, (row, title) in zip(axes, [("duty_cycle_distortion", "duty-cycle distortion"),
                                         ("pad_edge_skew", "|tpLH - tpHL|")]):
        bound = limits[row]
        for offset, corner in enumerate(CORNERS):
            found = [value for where, value in values[row] if where.split()[0] == corner]
            axis.plot([offset + (index % 10 - 4.5) * 0.03 for index in range(len(found))], found, ".",
                      markersize=3)
        axis.axhline(bound, color="tab:red", linewidth=0.8)
        axis.set_xticks(range(len(CORNERS)), CORNERS, fontsize=7)
        axis.set_title(f"{title}, 10 seeds at 20 points", fontsize=9)
        axis.set_ylabel("ps", fontsize=8)
        axis.grid(True, linewidth=0.3)
    figure.suptitle(f"1010 at 1 Gb/s with mismatch, limit in red ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the edge, delay and duty-cycle rows")
    parser.add_argument("--run", required=True, help="names the sign-off run that wrote the values")
    parser.add_argument("--values", default=str(ROOT / "build" / "signoff" / "leeward" / "spec" / "values.csv"))
    parser.add_argument("--edges", default=str(ROOT / "doc" / "edges.png"))
    parser.add_argument("--duty", default=str(ROOT / "doc" / "duty.png"))
    arguments = parser.parse_args(argv)

    values = load_values(Path(arguments.values))
    limits = bounds()
    for row in ("rise_time", "fall_time", "propagation_delay", "duty_cycle_distortion", "pad_edge_skew"):
        if not values[row]:
            sys.exit(f"plot_rows.py: no values of {row} in {arguments.values}")
        if row not in limits:
            sys.exit(f"plot_rows.py: row {row} has no upper bound in the configuration")
    edges(values, limits, arguments.run, arguments.edges)
    duty(values, limits, arguments.run, arguments.duty)
    return 0


if __name__ == "__main__":
    sys.exit(main())
