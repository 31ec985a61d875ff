# ------------------------------------------------------------------------------
# rules.py   latch-up tie distance and wide-metal spacing
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers and limits
# ------------------------------------------------------------------------------

GDS_HEADER = b"\x00\x06\x00\x02"
KIT_LAYERS = Path("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# names as in the kit's layer properties
LAYERS = ("Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block",
          "DigiSub.drawing", "Metal1.drawing", "Metal2.drawing", "Metal3.drawing",
          "Metal4.drawing", "Metal5.drawing", "TopMetal2.drawing", "IND.drawing")

# SG13G2 Layout Rules, 7.2 Latch-up, LU.b
TIE_REACH_UM = 20.0


@dataclass(frozen=True)
class WideRule:
    name:    str
    layer:   str
    width:   float
    run:     float
    space:   float
    exclude: str = ""

    @property
    def key(self):
        return self.name.lower().replace(".", "")


# SG13G2 Layout Rules, 5.16 Metal1 (M1.e, M1.f), 5.17 Metal(n) (Mn.e, Mn.f) and
# 5.25 TopMetal2 (TM2.bR, not checked inside IND). A line counts as wide when it is
# wider than the width, and a pair counts when its parallel run is longer than the run.
WIDE_RULES = (
    WideRule("M1.e", "Metal1.drawing", 0.30, 1.0, 0.22),
    WideRule("M1.f", "Metal1.drawing", 10.0, 10.0, 0.60),
    *(rule for n in range(2, 6) for rule in (
        WideRule(f"M{n}.e", f"Metal{n}.drawing", 0.39, 1.0, 0.24),
        WideRule(f"M{n}.f", f"Metal{n}.drawing", 10.0, 10.0, 0.60))),
    WideRule("TM2.bR", "TopMetal2.drawing", 5.0, 50.0, 5.0, exclude="IND.drawing"),
)


class RuleError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def kit_layers(path):
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the layer table {path}: {error}")

    table = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source:
            continue
        layer, _, datatype = source.split("@")[0].partition("/")
        try:
            table[name.strip()] = (int(layer), int(datatype))
        except ValueError:
            raise RuleError(f"{path}: {name} has an unreadable source '{source}'")

    missing = [name for name in LAYERS if name not in table]
    if missing:
        raise RuleError(f"{path}: no definition of {', '.join(missing)}")
    return {name: table[name] for name in LAYERS}


def default_layer_table():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's layer table cannot be found")
    return Path(root) / KIT_LAYERS


def top_cell(path):
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RuleError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot be read ({error})")

    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    if tops[0].bbox().empty():
        raise RuleError(f"{path}: top cell {tops[0].name} is empty")
    return layout, tops[0]


class Shapes:
    def __init__(self, layout, cell, layers):
        self.layout, self.cell, self.layers = layout, cell, layers

    def __getitem__(self, name):
        index = self.layout.find_layer(*self.layers[name])
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def substrate(shapes):
    activ, psd = shapes["Activ.drawing"], shapes["pSD.drawing"]
    digisub = shapes["DigiSub.drawing"]

    # PWell is everything outside NWell, PWell block and the DigiSub outline
    chip = db.Region(shapes.cell.bbox())
    pwell = chip - shapes["PWell.block"] - shapes["NWell.drawing"] - (digisub - digisub.sized(-1))

    nactive = (activ - (psd + shapes["nSD.block"])) & pwell
    ties = (activ & psd) & pwell
    return nactive.merged(), ties.merged()


def disk(radius):
    # Vertices lie on the circle, with enough of them that no chord sags by half a unit.
    count = 64
    if radius > 1:
        count = max(count, math.ceil(math.pi / math.acos(1 - 0.5 / radius)))
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / count)),
                                round(radius * math.sin(2 * math.pi * k / count)))
                       for k in range(count)])


def beyond(nactive, ties, radius):
    if radius <= 0:
        return nactive.dup()
    return nactive - ties.minkowski_sum(disk(radius))


def worst_distance(nactive, ties):
    box = (nactive + ties).bbox()
    high = math.ceil(math.hypot(box.width(), box.height())) + 2
    if not beyond(nactive, ties, high).is_empty():
        raise RuleError("LU.b search did not bracket the worst distance")

    # smallest radius, in database units, that covers every N+ area
    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(nactive, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def latchup(shapes, dbu):
    nactive, ties = substrate(shapes)
    figures = {"lub_nactive_areas": nactive.count(), "lub_tie_areas": ties.count()}
    if nactive.is_empty():
        figures["lub_violations"] = 0
        return figures, 0, "no N+ active outside NWell, LU.b has nothing to measure"
    if ties.is_empty():
        figures["lub_violations"] = nactive.count()
        return figures, nactive.count(), "no substrate tie, every N+ area fails LU.b"

    figures["lub_worst_um"] = f"{worst_distance(nactive, ties) * dbu:.3f}"

    # The rule covers every portion of an N+ area, so an area that reaches a tie
    # with only part of itself still fails.
    far = beyond(nactive, ties, round(TIE_REACH_UM / dbu))
    figures["lub_violations"] = nactive.interacting(far).count()
    return figures, figures["lub_violations"], ""


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def wide_violations(shapes, rule, dbu):
    metal = shapes[rule.layer]
    candidates = metal - shapes[rule.exclude] if rule.exclude else metal
    half = round(rule.width / 2 / dbu)
    wide = candidates.sized(-half).sized(half)

    # Shielding is off, because the wide parts' own edges lie on the metal edges and
    # would otherwise hide the gap between two wide lines.
    pairs = metal.separation_check(wide, round(rule.space / dbu),
                                   metrics=db.Metrics.Projection,
                                   min_projection=round(rule.run / dbu) + 1,
                                   shielded=False)
    return pairs.polygons().merged().count()


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def measure(path, layers):
    layout, cell = top_cell(path)
    shapes, dbu = Shapes(layout, cell, layers), layout.dbu
    figures, failures, note = latchup(shapes, dbu)

    total = 0
    for rule in WIDE_RULES:
        count = wide_violations(shapes, rule, dbu)
        figures[f"{rule.key}_violations"] = count
        total += count
    figures["wide_space_violations"] = total
    return cell.name, figures, failures + total, note


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b tie distance and wide-metal spacing of GDS top cells")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--layers", type=Path, help="layer properties file, the kit's by default")
    arguments = parser.parse_args(argv)

    try:
        layers = kit_layers(arguments.layers or default_layer_table())
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    status = 0
    for path in arguments.gds:
        try:
            name, figures, failures, note = measure(path, layers)
        except RuleError as error:
            print(f"rules: {error}", file=sys.stderr)
            status = 2
            continue
        if note:
            print(f"# {name}: {note}")
        for key, value in figures.items():
            print(f"{name}_{key} = {value}")
        if failures and not status:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
