# ------------------------------------------------------------------------------
# plot_eye.py   eye diagram of a pad waveform for the README
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy as np  # noqa: E402

from leeward import eye, waveform  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot an eye diagram from a wrdata file")
    parser.add_argument("file")
    parser.add_argument("--node", default="pad")
    parser.add_argument("--pattern", default="prbs7_1g0", help="stimulus name in benches/patterns.py")
    parser.add_argument("--swing", type=float, default=3.3)
    parser.add_argument("--start", type=float, default=20e-9)
    parser.add_argument("--title", required=True, help="names the run that made the waveform")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    wave = waveform.read(arguments.file)
    t, v = wave.time, wave[arguments.node]
    bits, ui = eye.pattern(arguments.pattern)
    found = eye.measure(t, v, ui, arguments.swing, arguments.start, bits)

    # two UI around the mean crossing
    grid = np.arange(arguments.start, t[-1] - 2 * ui, ui / 200)
    level = np.interp(grid, t, v)
    phase = np.mod(grid - arguments.start - found.phase + ui / 2, ui)
    cycle = np.floor((grid - arguments.start - found.phase + ui / 2) / ui)

    figure, axes = plot.subplots(figsize=(5, 3.2), dpi=100)
    for index in np.unique(cycle):
        chosen = cycle == index
        for shift in (0, 1):
            axes.plot((phase[chosen] + shift * ui) * 1e12, level[chosen], color="tab:blue",
                      linewidth=0.4, alpha=0.5)
    axes.set_xlim(0, 2e12 * ui)
    axes.set_xlabel("time, ps")
    axes.set_ylabel(f"v({arguments.node}), V")
    axes.set_title(f"{arguments.title}\nwidth {found.width_ui:.3f} UI, height {found.height_pct:.1f}%", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
