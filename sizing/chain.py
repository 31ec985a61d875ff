# ------------------------------------------------------------------------------
# chain.py   self-loading sizing of the hv output chain
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sizing.tables import TableError, read_table

TOLERANCE    = 1e-6
PASS_LIMIT   = 10000
STAGE_LIMIT  = 6
FINGER_MAX   = 5.0
FINGER_GRID  = 0.05
DEVICES      = ("sg13_hv_nmos", "sg13_hv_pmos")


class SizingError(RuntimeError):
    pass


def bandwidth(edge):
    # a single pole's 20-80% time is tau ln 4
    return math.log(4) / (2 * math.pi * edge)


# ------------------------------------------------------------------------------
# Self-loading loop
# ------------------------------------------------------------------------------

@dataclass
class Settled:
    gm:       float
    width:    float
    cdd:      float
    passes:   int
    residual: float
    history:  list = field(repr=False)


def settle(load, frequency, gm_per_um, cdd_per_um, cdd_fixed=0.0, tolerance=TOLERANCE, limit=PASS_LIMIT):
    figures = (load, frequency, gm_per_um, cdd_per_um, cdd_fixed)
    if not all(math.isfinite(value) for value in figures):
        raise SizingError(f"non-finite sizing input {figures}")
    if load < 0 or frequency <= 0 or gm_per_um <= 0 or cdd_per_um < 0 or cdd_fixed < 0:
        raise SizingError(f"sizing input out of range {figures}")

    omega = 2 * math.pi * frequency
    gain = omega * cdd_per_um / gm_per_um
    if gain >= 1:
        raise SizingError(f"self-loading cannot converge, 2 pi f Cdd/gm = {gain:.4f}")
    if limit < 1:
        raise SizingError(f"pass limit {limit} is below one")

    cdd = 0.0
    gm = omega * (load + cdd)
    history = [gm]
    for passes in range(1, limit + 1):
        width = gm / gm_per_um
        cdd = cdd_fixed + width * cdd_per_um
        updated = omega * (load + cdd)
        residual = abs(updated - gm) / gm
        gm = updated
        history.append(gm)
        if residual < tolerance:
            return Settled(gm, gm / gm_per_um, cdd, passes, residual, history)
    raise SizingError(f"no convergence in {limit} passes, residual {residual:.3e}")


# ------------------------------------------------------------------------------
# Stage figures from the tables
# ------------------------------------------------------------------------------

@dataclass
class Figures:
    vdd:        float
    ratio:      float
    gm_per_um:  float
    cdd_per_um: float
    cdd_fixed:  float
    cgg_n:      float
    cgg_p:      float
    cgg_fixed:  float
    heavier:    str


def worst_edge(fall, rise):
    # edges as (per um of wn, fixed), heavier slope wins
    return ("fall", *fall) if fall[0] >= rise[0] else ("rise", *rise)


def figures_from(nmos, pmos):
    (n, n_meta), (p, p_meta) = nmos, pmos
    vdd = n_meta["vdd_V"]
    if p_meta["vdd_V"] != vdd:
        raise SizingError(f"tables disagree on vdd: {vdd} and {p_meta['vdd_V']}")
    for table in (n, p):
        if abs(table["vgs_V"][0]) > 1e-9 or abs(table["vgs_V"][-1] - vdd) > 1e-6:
            raise SizingError(f"table does not span 0 to {vdd} V")
    if len(n["vgs_V"]) != len(p["vgs_V"]) or np.any(np.abs(n["vgs_V"] - p["vgs_V"]) > 1e-9):
        raise SizingError("nMOS and pMOS tables are on different grids")

    on, off = -1, 0
    if n["id_A_per_um"][on] <= 0 or p["id_A_per_um"][on] <= 0:
        raise SizingError("no on-state current in the tables")
    # pMOS matched for on-current, weaker gm sets the drive
    ratio = n["id_A_per_um"][on] / p["id_A_per_um"][on]
    gm_per_um = min(n["gm_S_per_um"][on], ratio * p["gm_S_per_um"][on])

    fall = (n["cdd_F_per_um"][on] + ratio * p["cdd_F_per_um"][off], n["cdd_fixed_F"][on] + p["cdd_fixed_F"][off])
    rise = (n["cdd_F_per_um"][off] + ratio * p["cdd_F_per_um"][on], n["cdd_fixed_F"][off] + p["cdd_fixed_F"][on])
    heavier, cdd_per_um, cdd_fixed = worst_edge(fall, rise)

    # gate charge over the full swing
    def mean(values):
        return float(np.trapezoid(values, n["vgs_V"]) / vdd)

    cgg_fixed = max(0.0, mean(n["cgg_fixed_F"]) + mean(p["cgg_fixed_F"]))
    return Figures(vdd, ratio, gm_per_um, cdd_per_um, max(0.0, cdd_fixed),
                   mean(n["cgg_F_per_um"]), mean(p["cgg_F_per_um"]), cgg_fixed, heavier)


# ------------------------------------------------------------------------------
# Chain
# ------------------------------------------------------------------------------

def fingers(width, finger_max=FINGER_MAX, grid=FINGER_GRID):
    # even finger count, finger width rounded up to the grid
    if not width > 0:
        raise SizingError(f"width {width} is not positive")
    count = 2 * math.ceil(width / (2 * finger_max))
    finger = math.ceil(round(width / count / grid, 9)) * grid
    return round(count * finger, 6), count


@dataclass
class Stage:
    load:    float
    settled: Settled
    wn:      float
    ng_n:    int
    wp:      float
    ng_p:    int
    cin:     float


def size_chain(figures, load=1e-12, edge=200e-12, shifter_load=100e-15, stage_limit=STAGE_LIMIT):
    frequency = bandwidth(edge)
    stages = []
    while True:
        settled = settle(load, frequency, figures.gm_per_um, figures.cdd_per_um, figures.cdd_fixed)
        wn, ng_n = fingers(settled.width)
        wp, ng_p = fingers(settled.width * figures.ratio)
        cin = figures.cgg_fixed + wn * figures.cgg_n + wp * figures.cgg_p
        stages.append(Stage(load, settled, wn, ng_n, wp, ng_p, cin))
        if cin <= shifter_load:
            break
        if cin >= load:
            raise SizingError(f"stage input {cin * 1e15:.1f} fF is not below its load {load * 1e15:.1f} fF")
        if len(stages) >= stage_limit:
            raise SizingError(f"load still {cin * 1e15:.1f} fF after {stage_limit} stages")
        load = cin
    stages.reverse()
    return frequency, stages


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(figures, frequency, stages, meta, edge, shifter_load):
    lines = [
        "# generator: sizing/chain.py",
        f"# corner={meta.get('corner', '?')} temp_C={meta.get('temp_C', '?')} vdd_V={figures.vdd:g}"
        f" edge_ps={edge * 1e12:g} f_GHz={frequency * 1e-9:.4f} shifter_fF={shifter_load * 1e15:g}",
        f"# wp/wn={figures.ratio:.3f} for equal ID at |VGS|=VDD |VDS|=VDD/2",
        f"# per um of wn: gm_mS={figures.gm_per_um * 1e3:.5f} cdd_fF={figures.cdd_per_um * 1e15:.4f}"
        f" ({figures.heavier} edge) cdd_fixed_fF={figures.cdd_fixed * 1e15:.3f}",
        f"# fingers: even count, at most {FINGER_MAX:g} um, {FINGER_GRID:g} um grid, l_um={meta.get('l_um', '?')}",
    ]
    for number, stage in enumerate(stages, start=1):
        settled = stage.settled
        lines.append(
            f"stage{number} wn_um={stage.wn:.2f} ng_n={stage.ng_n} wp_um={stage.wp:.2f} ng_p={stage.ng_p}"
            f" load_fF={stage.load * 1e15:.1f} cdd_fF={settled.cdd * 1e15:.2f}"
            f" gm_mS={settled.gm * 1e3:.4f} first_mS={settled.history[0] * 1e3:.4f}"
            f" passes={settled.passes} cin_fF={stage.cin * 1e15:.1f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="size the hv output chain from the device tables")
    parser.add_argument("--tables", default="build/sizing")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--edge", type=float, default=200e-12, help="20-80%% edge target in s")
    parser.add_argument("--load", type=float, default=1e-12, help="pad load in F")
    parser.add_argument("--shifter-load", type=float, default=100e-15, help="level shifter load in F")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)

    folder = Path(args.tables)
    try:
        nmos, pmos = (read_table(folder / f"{device}_{args.corner}.csv") for device in DEVICES)
        for (table, meta), device in zip((nmos, pmos), DEVICES):
            if meta["device"] != device:
                raise TableError(f"table for {device} holds {meta['device']}")
        stage_figures = figures_from(nmos, pmos)
        frequency, stages = size_chain(stage_figures, args.load, args.edge, args.shifter_load)
    except (TableError, SizingError) as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1

    text = report(stage_figures, frequency, stages, nmos[1], args.edge, args.shifter_load)
    print(text, end="")
    out = Path(args.out) if args.out else folder / "chain.txt"
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
