# ------------------------------------------------------------------------------
# chain.py   self-loading sizing of the split-gate output stage
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sizing.tables import TableError, read_table

# loop and finger limits
TOLERANCE      = 1e-6
PASS_LIMIT     = 10000
STAGE_LIMIT    = 6
FINGER_MAX     = 5.0
FINGER_GRID    = 0.05
WIDTH_MIN      = 0.30

# chain targets
FIRST_LOAD     = 25e-15
GATE_EDGE      = 120e-12
PMOS_GATE_EDGE = 60e-12

# wire estimates, as in the netlist
WIRE_PAD       = 20e-15
WIRE_GATE      = 10e-15
WIRE_NODE      = 2e-15

# Untimed devices get half their own need. They only turn a final device off, and
# the shifter's skew starts them early. With the faster pMOS chain the half share
# cost 12% more VDDH current than full devices on a 0110 pattern at tt.
SHARE          = 0.5
PMOS_SHARE     = 0.5

# devices in netlist order
DEVICES        = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}
ORDER          = ("Xp1_n", "Xp1_p", "Xp2_n", "Xp2_p", "Xp3_n", "Xp3_p",
                  "Xn1_n", "Xn1_p", "Xn2_n", "Xn2_p", "Xf_p", "Xf_n")


class SizingError(RuntimeError):
    pass


def bandwidth(edge):
    # single pole, 20-80% in tau ln 4
    return math.log(4) / (2 * math.pi * edge)


# ------------------------------------------------------------------------------
# Device figures from the tables
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Figures:
    gm_per_um:     float
    cdd_on:        float
    cdd_on_fixed:  float = 0.0
    cdd_off:       float = 0.0
    cdd_off_fixed: float = 0.0
    cgg:           float = 0.0
    cgg_fixed:     float = 0.0
    length:        float = math.nan
    vdd:           float = math.nan


def figures_from(table, meta):
    vdd = meta["vdd_V"]
    vgs = table["vgs_V"]
    if abs(vgs[0]) > 1e-9 or abs(vgs[-1] - vdd) > 1e-6:
        raise SizingError(f"{meta['device']} table does not span 0 to {vdd} V")
    on, off = -1, 0
    if table["id_A_per_um"][on] <= 0 or table["gm_S_per_um"][on] <= 0:
        raise SizingError(f"no on-state drive in the {meta['device']} table")

    # gate charge over the full swing
    def mean(values):
        return float(np.trapezoid(values, vgs) / vdd)

    return Figures(
        gm_per_um=float(table["gm_S_per_um"][on]),
        cdd_on=float(table["cdd_F_per_um"][on]),
        cdd_on_fixed=max(0.0, float(table["cdd_fixed_F"][on])),
        cdd_off=float(table["cdd_F_per_um"][off]),
        cdd_off_fixed=max(0.0, float(table["cdd_fixed_F"][off])),
        cgg=mean(table["cgg_F_per_um"]),
        cgg_fixed=max(0.0, mean(table["cgg_fixed_F"])),
        length=meta["l_um"],
        vdd=vdd,
    )


def figures_pair(nmos, pmos):
    pair = {"n": figures_from(*nmos), "p": figures_from(*pmos)}
    if pair["n"].vdd != pair["p"].vdd:
        raise SizingError(f"tables disagree on vdd: {pair['n'].vdd} and {pair['p'].vdd}")
    return pair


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


def settle_stage(load, frequency, devices, shares, tolerance=TOLERANCE, limit=PASS_LIMIT):
    # own edge per device, partner off
    if len(devices) != len(shares) or not devices:
        raise SizingError("one share per device is needed")
    for figures, share in zip(devices, shares):
        values = (load, frequency, figures.gm_per_um, figures.cdd_on, figures.cdd_on_fixed,
                  figures.cdd_off, figures.cdd_off_fixed, share)
        if not all(math.isfinite(value) for value in values):
            raise SizingError(f"non-finite sizing input {values}")
        if (load < 0 or frequency <= 0 or figures.gm_per_um <= 0 or not share > 0
                or min(figures.cdd_on, figures.cdd_on_fixed, figures.cdd_off, figures.cdd_off_fixed) < 0):
            raise SizingError(f"sizing input out of range {values}")
    if limit < 1:
        raise SizingError(f"pass limit {limit} is below one")

    omega = 2 * math.pi * frequency
    count = len(devices)
    scale = np.array([share / figures.gm_per_um for figures, share in zip(devices, shares)])
    slope = np.array([[figures.cdd_on if row == column else figures.cdd_off
                       for column, figures in enumerate(devices)] for row in range(count)])
    fixed = np.array([sum(figures.cdd_on_fixed if row == column else figures.cdd_off_fixed
                          for column, figures in enumerate(devices)) for row in range(count)])
    gain = float(np.max(np.abs(np.linalg.eigvals(omega * slope * scale))))
    if gain >= 1:
        raise SizingError(f"self-loading cannot converge, loop gain 2 pi f Cdd/gm = {gain:.4f}")

    gm = np.full(count, omega * load)
    history = [gm]
    for passes in range(1, limit + 1):
        width = scale * gm
        cdd = fixed + slope @ width
        updated = omega * (load + cdd)
        residual = float(np.max(np.abs(updated - gm) / gm))
        gm = updated
        history.append(gm)
        if residual < tolerance:
            return [Settled(float(gm[index]), float(scale[index] * gm[index]), float(cdd[index]), passes,
                            residual, [float(step[index]) for step in history]) for index in range(count)]
    raise SizingError(f"no convergence in {limit} passes, residual {residual:.3e}")


def settle(load, frequency, gm_per_um, cdd_per_um, cdd_fixed=0.0, tolerance=TOLERANCE, limit=PASS_LIMIT):
    device = Figures(gm_per_um, cdd_per_um, cdd_fixed)
    return settle_stage(load, frequency, [device], [1.0], tolerance, limit)[0]


# ------------------------------------------------------------------------------
# Stages and chains
# ------------------------------------------------------------------------------

def fingers(width, finger_max=FINGER_MAX, grid=FINGER_GRID, minimum=WIDTH_MIN):
    # finger count and grid
    if not width > 0:
        raise SizingError(f"width {width} is not positive")
    width = max(width, minimum)
    count = 1 if width <= finger_max + 1e-9 else 2 * math.ceil(width / (2 * finger_max))
    finger = math.ceil(round(width / count / grid, 9)) * grid
    return round(count * finger, 6), count


@dataclass
class Stage:
    name:    str
    timed:   str
    load:    float
    shares:  dict
    settled: dict
    widths:  dict
    cin:     float


def size_stage(name, timed, load, frequency, figures, share):
    kinds = ("n", "p")
    shares = {kind: 1.0 if timed in (kind, "both") else share for kind in kinds}
    settled = settle_stage(load, frequency, [figures[kind] for kind in kinds], [shares[kind] for kind in kinds])
    settled = dict(zip(kinds, settled))
    widths = {kind: fingers(settled[kind].width) for kind in kinds}
    cin = sum(figures[kind].cgg_fixed + widths[kind][0] * figures[kind].cgg for kind in kinds)
    return Stage(name, timed, load, shares, settled, widths, cin)


def size_chain(prefix, final, load, frequency, figures, share, first_load, stage_limit=STAGE_LIMIT):
    # backwards from the final gate
    timed = "n" if final == "p" else "p"
    stages = []
    load += WIRE_GATE
    while True:
        stage = size_stage("", timed, load, frequency, figures, share)
        stages.append(stage)

        # End on an nMOS-timed stage, because the shifter output that drives it rises.
        if stage.cin <= first_load and timed == "n":
            break
        if stage.cin > first_load and stage.cin >= load:
            raise SizingError(f"{prefix} chain input {stage.cin * 1e15:.1f} fF is not below its load"
                              f" {load * 1e15:.1f} fF")
        if len(stages) >= stage_limit:
            raise SizingError(f"{prefix} chain still at {stage.cin * 1e15:.1f} fF after {stage_limit} stages")
        load = stage.cin + WIRE_NODE
        timed = "p" if timed == "n" else "n"

    stages.reverse()
    for number, stage in enumerate(stages, start=1):
        stage.name = f"X{prefix}{number}"
    return stages


def share_first(chains, frequency, figures, share, first_load):
    # shared first stage, heavier load
    load = max(chain[0].load for chain in chains)
    for chain in chains:
        first = chain[0]
        chain[0] = size_stage(first.name, first.timed, load, frequency, figures, share)
        if chain[0].cin > first_load:
            raise SizingError(f"shared first stage input {chain[0].cin * 1e15:.1f} fF is above"
                              f" {first_load * 1e15:g} fF")
    return chains


def size_output(figures, load=1e-12, edge=200e-12, first_load=FIRST_LOAD, share=SHARE, stage_limit=STAGE_LIMIT,
                gate_edge=GATE_EDGE, pmos_gate_edge=PMOS_GATE_EDGE, pmos_share=PMOS_SHARE):
    for label, value in (("pad load", load), ("edge target", edge), ("untimed share", share), ("pMOS chain share", pmos_share),
                         ("first stage load", first_load), ("gate edge target", gate_edge),
                         ("pMOS gate edge target", pmos_gate_edge)):
        if not (value > 0 and math.isfinite(value)):
            raise SizingError(f"{label} {value} is not a positive number")
    frequency = bandwidth(edge)

    final = size_stage("Xf", "both", load + WIRE_PAD, frequency, figures, share)
    gates = {kind: figures[kind].cgg_fixed + final.widths[kind][0] * figures[kind].cgg for kind in ("n", "p")}

    # Size the pMOS chain for a faster edge, because it has one stage more and a
    # slower final device. Both targets were set for equal pad delays at tt.
    nmos_chain = size_chain("n", "n", gates["n"], bandwidth(gate_edge), figures, share, first_load, stage_limit)
    pmos_chain = size_chain("p", "p", gates["p"], bandwidth(pmos_gate_edge), figures, pmos_share, first_load,
                            stage_limit)

    pmos_chain, nmos_chain = share_first([pmos_chain, nmos_chain], bandwidth(gate_edge), figures,
                                         max(share, pmos_share), first_load)
    return frequency, pmos_chain + nmos_chain + [final]


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def device_lines(stages, figures):
    lines = {}
    for stage in stages:
        for kind in ("n", "p"):
            settled = stage.settled[kind]
            width, count = stage.widths[kind]
            role = "timed" if stage.timed in (kind, "both") else "untimed"
            lines[f"{stage.name}_{kind}"] = (
                f"{stage.name}_{kind} w_um={width:.2f} ng={count} l_um={figures[kind].length:g} {role}"
                f" share={stage.shares[kind]:g} load_fF={stage.load * 1e15:.1f} cdd_fF={settled.cdd * 1e15:.2f}"
                f" need_mS={settled.gm * 1e3:.4f} first_mS={settled.history[0] * 1e3:.4f}"
                f" passes={settled.passes} cin_fF={stage.cin * 1e15:.1f}")
    extra, missing = sorted(set(lines) - set(ORDER)), sorted(set(ORDER) - set(lines))
    if extra or missing:
        raise SizingError(f"sized devices do not fit the netlist, extra {extra or 'none'},"
                          f" missing {missing or 'none'}")
    return [lines[name] for name in ORDER]


def report(figures, frequency, stages, meta, edge, first_load, share):
    lines = [
        "# generator: sizing/chain.py",
        f"# corner={meta.get('corner', '?')} temp_C={meta.get('temp_C', '?')} vdd_V={figures['n'].vdd:g}"
        f" edge_ps={edge * 1e12:g} f_GHz={frequency * 1e-9:.4f} first_fF={first_load * 1e15:g}"
        f" untimed_share={share:g}",
    ]
    for kind, device in DEVICES.items():
        item = figures[kind]
        lines.append(f"# {device} per um: gm_mS={item.gm_per_um * 1e3:.5f} cdd_on_fF={item.cdd_on * 1e15:.4f}"
                     f" cdd_off_fF={item.cdd_off * 1e15:.4f} cgg_fF={item.cgg * 1e15:.4f}")
    lines.append(f"# fingers: one up to {FINGER_MAX:g} um, else even, finger rounded up to {FINGER_GRID:g} um,"
                 f" at least {WIDTH_MIN:g} um")
    lines.extend(device_lines(stages, figures))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="size the split-gate output stage from the device tables")
    parser.add_argument("--tables", default="build/sizing")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--edge", type=float, default=200e-12, help="20-80%% edge target in s")
    parser.add_argument("--load", type=float, default=1e-12, help="pad load in F")
    parser.add_argument("--gate-edge", type=float, default=GATE_EDGE,
                        help="20-80%% edge target of the nMOS gate chain in s")
    parser.add_argument("--pmos-gate-edge", type=float, default=PMOS_GATE_EDGE,
                        help="20-80%% edge target of the pMOS gate chain in s")
    parser.add_argument("--first-load", type=float, default=FIRST_LOAD,
                        help="largest first stage input in F, the level shifter load")
    parser.add_argument("--share", type=float, default=SHARE, help="untimed device share of its own need")
    parser.add_argument("--pmos-share", type=float, default=PMOS_SHARE,
                        help="untimed device share in the pMOS gate chain")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)

    folder = Path(args.tables)
    try:
        nmos, pmos = (read_table(folder / f"{device}_{args.corner}.csv") for device in DEVICES.values())
        for (table, meta), device in zip((nmos, pmos), DEVICES.values()):
            if meta["device"] != device:
                raise TableError(f"table for {device} holds {meta['device']}")
        figures = figures_pair(nmos, pmos)
        frequency, stages = size_output(figures, args.load, args.edge, args.first_load, args.share,
                                       gate_edge=args.gate_edge, pmos_gate_edge=args.pmos_gate_edge,
                                       pmos_share=args.pmos_share)
        text = report(figures, frequency, stages, nmos[1], args.edge, args.first_load, args.share)
    except (TableError, SizingError) as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1

    print(text, end="")
    out = Path(args.out) if args.out else folder / "chain.txt"
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
