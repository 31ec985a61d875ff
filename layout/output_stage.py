# ------------------------------------------------------------------------------
# output_stage.py   layout of the split-gate pad driver
# ------------------------------------------------------------------------------

import math

from kit import Drawing, boxes, finger_width, fit, mos_shapes, snap

# ------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------
# Sizes in um, as in the schematic. w / ng must be a multiple of 10 nm and at
# least 0.3 um. The final devices need an even ng, because they are cut into
# segments of whole finger pairs with a tie strip between segments.

DEVICES = {
    #  name     pcell     w      l     ng
    "Xp1_n": ("nmosHV",  3.1,  0.45,  1),
    "Xp1_p": ("pmosHV",  6.0,  0.40,  2),
    "Xp2_n": ("nmosHV",  7.7,  0.45,  2),
    "Xp2_p": ("pmosHV", 13.4,  0.40,  4),
    "Xp3_n": ("nmosHV", 17.0,  0.45,  4),
    "Xp3_p": ("pmosHV", 27.6,  0.40,  8),
    "Xn1_n": ("nmosHV",  2.2,  0.45,  1),
    "Xn1_p": ("pmosHV",  6.0,  0.40,  2),
    "Xn2_n": ("nmosHV",  8.0,  0.45,  2),
    "Xn2_p": ("pmosHV", 10.6,  0.40,  4),
    "Xf_p":  ("pmosHV", 80.0,  0.40, 16),
    "Xf_n":  ("nmosHV", 36.4,  0.45,  8),
}

# inverter stages, input first
GATE_CHAINS = {
    "gp": (("Xp1_n", "Xp1_p"), ("Xp2_n", "Xp2_p"), ("Xp3_n", "Xp3_p")),
    "gn": (("Xn1_n", "Xn1_p"), ("Xn2_n", "Xn2_p")),
}

# most fingers between two tie strips of a final device
SEGMENT = {"Xf_p": 4, "Xf_n": 2}

# ------------------------------------------------------------------------------
# Floorplan clearances
# ------------------------------------------------------------------------------

RAIL       = 2.0    # chain supply rail height, Metal1 and Metal3
TAP        = 1.0    # tap diffusion width, 1 um for NBL.a
TAP_INSET  = 0.70   # rail tap end to cell edge, for NW.e1 and TGO.a
GAP        = 0.30   # metal to metal
STRAP      = 1.00   # chain drain strap height, Metal2
TRACK      = 0.40   # stage-to-stage track width, Metal2
RISER      = 0.40   # chain drain riser width, Metal2
LAST_RISER = 1.00   # drain riser of the stage that drives a final gate
STUB       = 0.30   # chain gate stub width, Metal1
STAGE_GAP  = 0.80   # active gap between chain stages
ROW_GAP    = 0.40   # chain active to rail
TIE_GAP    = 0.60   # final active to tie strip
GATE_ZONE  = 0.80   # final active bottom to bottom ring
GATE_BAR   = 1.00   # final gate bar height, Metal2
TOP_GAP    = 0.60   # final active top to top ring, at least
PAD_BAND   = 2.00   # pad strap above the rings, Metal2 and Metal3
BAND       = 1.40   # gp and gn riser width, Metal2, under two drain pitches
PLATE_GAP  = 0.80   # between wide plates of one metal
WELL_GAP   = 0.70   # NWell to substrate tie, NW.f1
WELL_OVER  = 0.70   # NWell beyond the final pMOS ring, NW.e1
NBL_GAP    = 1.60   # between the nBuLay of two NWell ties, NBL.b with a margin
NBL_OVER   = 0.24   # nBuLay beyond an ntap1
MARGIN     = 0.70   # device extent to cell edge, NW.e1 at the ring
LANDING    = 0.15   # Metal2 area in a Metal1 to Metal3 stack, M2.d with a margin

draw = Drawing("output_stage")
rect, label, pcell, place = draw.rect, draw.label, draw.pcell, draw.place

ACTIV, GATPOLY, CONT = draw.layers("Activ", "GatPoly", "Cont")
METAL1, VIA1, METAL2 = draw.layers("Metal1", "Via1", "Metal2")
METAL3, METAL4 = draw.layers("Metal3", "Metal4")
METAL1_PIN, METAL2_PIN, METAL3_PIN = draw.layers("Metal1.pin", "Metal2.pin", "Metal3.pin")
NWELL, THICK_OX = draw.layers("NWell", "ThickGateOx")


def vias(bottom, top_layer, x0, y0, x1, y1, columns=None):
    """A via_stack array centred in a box, as many vias as fit."""
    # Arrays over 3 x 3 get the wider spacing of Vn.b1, so the count is cut
    # until the drawn array fits.
    width, height = abs(x1 - x0), abs(y1 - y0)
    columns, rows = columns or fit(width), fit(height)
    while True:
        box = pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=rows).dbbox()
        wide, tall = box.width() > max(width, 0.3) + 1e-6, box.height() > max(height, 0.3) + 1e-6
        if not (wide and columns > 1 or tall and rows > 1):
            break
        columns -= wide and columns > 1
        rows -= tall and rows > 1
    stack = pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=rows)
    x, y = (x0 + x1) / 2, (y0 + y1) / 2
    place(stack, x, y)

    # A stack of one or two vias has less Metal2 than M2.d's 0.144 um2, so its
    # Metal2 is drawn taller.
    if (bottom, top_layer) == ("Metal1", "Metal3"):
        landing = boxes(stack, METAL2)[0]
        if landing.area() < LANDING:
            half = LANDING / landing.width() / 2
            rect(METAL2, x + landing.left, y - half, x + landing.right, y + half)


def via_column(x, y0, y1, top_layer="Metal2"):
    vias("Metal1", top_layer, x, y0, x, y1, columns=1)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# A frame maps u, measured from a chain's input end, to x. Devices keep R0, so a
# mirrored frame moves them and their wires but not their shapes.


class Frame:
    def __init__(self, origin, direction):
        self.origin, self.direction = origin, direction

    def x(self, u):
        return self.origin + self.direction * u

    def rect(self, target, u0, y0, u1, y1):
        rect(target, self.x(u0), y0, self.x(u1), y1)


PLAIN = Frame(0.0, 1)


class Device:
    def __init__(self, name, fingers=None):
        kind, width, length, total = DEVICES[name]
        finger = finger_width(width, total)
        if finger is None:
            draw.fail(f"{name} needs fingers of at least 0.3 um on a 10 nm grid")
        fingers = fingers or total
        self.name, self.fingers, self.finger = name, fingers, finger
        self.cell = pcell(kind, w=f"{round(finger * fingers, 3)}u", l=f"{length}u", ng=fingers)
        self.active, self.strips, self.gates = mos_shapes(self.cell, ACTIV, METAL1, GATPOLY, finger)
        self.width = self.active.width()
        self.height = self.active.height()
        self.gate_half = self.gates[0].width() / 2
        self.gate_local = [box.center().x - self.active.left for box in self.gates]
        self.drain_local = [box.center().x - self.active.left for box in self.strips][1::2]

    def put(self, frame, u, y):
        """Active's input-side edge at u, bottom at y; strip and gate centres in u, ascending."""
        x = frame.x(u) if frame.direction > 0 else frame.x(u) - self.width
        place(self.cell, x, y)
        self.frame, self.u, self.y = frame, u, y
        self.strip_u = sorted(frame.direction * (x + box.center().x - frame.origin) for box in self.strips)
        self.gate_u = sorted(frame.direction * (x + box.center().x - frame.origin) for box in self.gates)
        self.sources, self.drains = self.strip_u[0::2], self.strip_u[1::2]
        return self

    def gate_bar(self, below):
        """Join the fingers with a poly bar, one contact each, under a Metal1 bar."""
        frame, half = self.frame, self.gates[0].width() / 2
        first, last = self.gate_u[0] - half, self.gate_u[-1] + half
        if below:
            edge = self.y + min(gate.bottom for gate in self.gates)
            poly = (edge - 0.36, edge)
        else:
            edge = self.y + max(gate.top for gate in self.gates)
            poly = (edge, edge + 0.36)
        frame.rect(GATPOLY, first, poly[0], last, poly[1])
        for middle in self.gate_u:
            frame.rect(CONT, middle - 0.08, poly[0] + 0.10, middle + 0.08, poly[0] + 0.26)
        metal = (poly[0] + 0.06, poly[0] + 0.30)
        frame.rect(METAL1, first, metal[0], last, metal[1])
        return first, last, metal


chain_devices = {name: Device(name) for stages in GATE_CHAINS.values() for stage in stages for name in stage}


def segments(name):
    """Even finger counts, as equal as they come, that add up to the device."""
    total, most = DEVICES[name][3], SEGMENT[name]
    if total % 2 or most % 2:
        draw.fail(f"{name} and its segments need an even ng")
    pairs = total // 2
    count = math.ceil(pairs / (most // 2))
    return [2 * (pairs // count + (index < pairs % count)) for index in range(count)]


finals = {name: [Device(name, fingers) for fingers in segments(name)] for name in SEGMENT}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

# bottom to top: vss rail, chain NMOS, gate bars and track, chain pMOS, vddh rail,
# final devices in their rings, pad strap
nmos_height = max(device.height for name, device in chain_devices.items() if DEVICES[name][0] == "nmosHV")
pmos_height = max(device.height for name, device in chain_devices.items() if DEVICES[name][0] == "pmosHV")
final_height = max(segment.height for parts in finals.values() for segment in parts)
if min(segment.height for parts in finals.values() for segment in parts) < 2.0:
    draw.fail("final fingers under 2 um leave no room for the source and drain vias")

nmos_bottom  = RAIL + ROW_GAP
nmos_top     = nmos_bottom + nmos_height
track        = nmos_top + 0.48 + GAP + TRACK / 2
pmos_bottom  = track + TRACK / 2 + GAP + 0.48
pmos_top     = pmos_bottom + pmos_height
vddh_bottom  = pmos_top + ROW_GAP
vddh_top     = vddh_bottom + RAIL
well_top     = vddh_top + 0.2
rail_tap_top = vddh_bottom + (RAIL + TAP) / 2
ring_bottom  = max(well_top + WELL_GAP, rail_tap_top + 2 * NBL_OVER + NBL_GAP)
final_bottom = ring_bottom + TAP + GATE_ZONE
final_top    = final_bottom + final_height


def end_contact(tie, length):
    """Active end to the first contact of a tie TAP wide."""
    cell = pcell(tie, w=f"{TAP}u", l=f"{snap(length)}u")
    return boxes(cell, CONT)[0].bottom - boxes(cell, ACTIV)[0].bottom


# The tie strips abut the ring bars, and the PCell centres its contacts, so the
# strip's end margin follows its length. The strip grows until the contacts on
# either side of the joint keep Cnt.b's 0.18 um.
strip_height = GATE_ZONE + final_height + TOP_GAP
while any(end_contact(tie, strip_height) + end_contact(tie, TAP) < 0.18 - 1e-6 for tie in ("ntap1", "ptap1")):
    strip_height = snap(strip_height + 0.01)
ring_top     = ring_bottom + TAP + strip_height
cell_top     = ring_top + TAP + PAD_BAND

# NWell 0.72 under the chain pMOS active, as in the level shifter
nwell_bottom = pmos_bottom - 0.72

# ------------------------------------------------------------------------------
# Gate chains
# ------------------------------------------------------------------------------
# Each stage is an NMOS under a pMOS, aligned at its input side. The gates are
# joined by a Metal1 stub at the input side and the drains by a Metal2 riser at
# the output side, and a Metal2 track takes the output to the next stub.


def stage_plan(names, last):
    """Stub, riser and width of a stage in u from its input side."""
    nmos, pmos = (chain_devices[name] for name in names)
    stub = max(device.gate_local[0] - device.gate_half for device in (nmos, pmos)) + STUB / 2
    riser_width = LAST_RISER if last else RISER
    riser = max(nmos.drain_local[-1], pmos.drain_local[-1], stub + 0.105 + GAP + riser_width / 2)
    return stub, riser, riser_width, max(nmos.width, pmos.width, riser + riser_width / 2 + 0.1)


def chain_extent(stages):
    """Length of a chain in u, and each stage's start and plan."""
    plans, u = [], 0.0
    for index, names in enumerate(stages):
        plan = stage_plan(names, index == len(stages) - 1)
        plans.append((u, plan))
        u += plan[3] + STAGE_GAP
    return u - STAGE_GAP, plans


def draw_chain(stages, frame):
    """Returns the input stub's u, the last pMOS, whose drain strap is the output, and the stage risers."""
    _, plans = chain_extent(stages)
    previous, first_stub = None, None
    risers = []
    for (start, (stub, riser, riser_width, _)), (nmos_name, pmos_name) in zip(plans, stages):
        nmos = chain_devices[nmos_name].put(frame, start, nmos_bottom)
        pmos = chain_devices[pmos_name].put(frame, start, pmos_bottom)
        stub, riser = start + stub, start + riser

        # sources to the rails
        for u in nmos.sources:
            frame.rect(METAL1, u - 0.08, RAIL, u + 0.08, nmos_bottom)
        for u in pmos.sources:
            frame.rect(METAL1, u - 0.08, pmos_bottom + pmos.height, u + 0.08, vddh_bottom)

        # gates
        n_bar = nmos.gate_bar(below=False)[2]
        p_bar = pmos.gate_bar(below=True)[2]
        frame.rect(METAL1, stub - STUB / 2, n_bar[0], stub + STUB / 2, p_bar[1])

        # drains, riser clear of the incoming track's via
        n_strap = (nmos.y + nmos.height - 0.1 - STRAP, nmos.y + nmos.height - 0.1)
        p_strap = (pmos.y + 0.1, pmos.y + 0.1 + STRAP)
        for device, strap in ((nmos, n_strap), (pmos, p_strap)):
            for u in device.drains:
                via_column(frame.x(u), device.y, device.y + device.height)
            low = min(device.drains[0], riser - riser_width / 2) - 0.1
            high = max(device.drains[-1], riser + riser_width / 2) + 0.1
            frame.rect(METAL2, low, strap[0], high, strap[1])
        frame.rect(METAL2, riser - riser_width / 2, n_strap[0], riser + riser_width / 2, p_strap[1])
        ends = sorted((frame.x(riser - riser_width / 2), frame.x(riser + riser_width / 2)))
        risers.append((ends[0], n_strap[0], ends[1], p_strap[1]))

        # track from the previous riser
        if previous is None:
            first_stub = stub
        else:
            frame.rect(METAL2, previous - RISER / 2, track - TRACK / 2, stub + 0.1, track + TRACK / 2)
            via_column(frame.x(stub), track - 0.1, track + 0.1)
        previous = riser
    return first_stub, pmos, risers


chains = {net: chain_extent(stages)[0] for net, stages in GATE_CHAINS.items()}

# ------------------------------------------------------------------------------
# Final devices
# ------------------------------------------------------------------------------
# Segments of whole finger pairs alternate with tie strips, and the outer strips
# with a top and a bottom bar close the guard ring. The ring is of the device's
# own body tie, so the pMOS ring is an NWell ring on vddh. Sources reach Metal3
# through the lower half of each strip and drains reach Metal2 through the upper.
# The halves are those of the device's own fingers: both devices sit on the
# same bottom edge, so the one with shorter fingers ends below final_top.


def ring_width(parts):
    return (len(parts) + 1) * TAP + 2 * len(parts) * TIE_GAP + sum(segment.width for segment in parts)


def draw_final(name, x0):
    """Ring's left edge at x0. Returns the gate bar's x range and the source-drain split."""
    parts = finals[name]
    split = final_bottom + parts[0].height / 2
    device_top = final_bottom + parts[0].height
    tie = "ntap1" if DEVICES[name][0] == "pmosHV" else "ptap1"
    width = ring_width(parts)

    # ring bars and tie strips, abutting without overlap
    bar = pcell(tie, w=f"{snap(width)}u", l=f"{TAP}u")
    place(bar, x0, ring_bottom)
    place(bar, x0, ring_top)
    strip = pcell(tie, w=f"{TAP}u", l=f"{snap(strip_height)}u")
    x, gate_ranges = x0, []
    for index in range(len(parts) + 1):
        place(strip, x, ring_bottom + TAP)
        rect(METAL1, x + 0.08, ring_bottom + 0.5, x + TAP - 0.08, ring_top + 0.5)
        vias("Metal1", "Metal3", x + 0.08, final_bottom + 0.1, x + TAP - 0.08, split - 0.2)
        x += TAP + TIE_GAP
        if index == len(parts):
            break

        # segment, gates joined below on Metal1 then Metal2
        segment = parts[index].put(PLAIN, x, final_bottom)
        first, last, metal = segment.gate_bar(below=True)
        vias("Metal1", "Metal2", first, metal[0], last, metal[1])
        gate_ranges.append((first, last))
        for u in segment.sources:
            via_column(u, final_bottom, split - 0.2, "Metal3")
        for u in segment.drains:
            via_column(u, split + 0.2, device_top)
        x += segment.width + TIE_GAP

    gate_left, gate_right = gate_ranges[0][0], gate_ranges[-1][1]
    rect(METAL2, gate_left, final_bottom - 0.25, gate_right, final_bottom - 0.25 - GATE_BAR)

    # drain plate up to the pad strap, on Metal2 and Metal3
    rect(METAL2, x0, split + 0.15, x0 + width, cell_top)
    rect(METAL3, x0, split - 0.15 + PLATE_GAP, x0 + width, cell_top)
    vias("Metal2", "Metal3", x0, split - 0.1 + PLATE_GAP, x0 + width, final_top)
    vias("Metal2", "Metal3", x0, ring_top, x0 + width, cell_top - 0.1)

    # source plate on Metal3
    rect(METAL3, x0, ring_bottom, x0 + width, split - 0.15)
    return (gate_left, gate_right), split


# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------
# The final pMOS with the gp chain under it on the left, the final NMOS with the
# gn chain on the right. Each chain ends at the centre line, under its final
# device, so the gate wires run straight up.

p_width = max(ring_width(finals["Xf_p"]), chains["gp"])
n_width = max(ring_width(finals["Xf_n"]), chains["gn"])
p_inner = MARGIN + p_width
n_inner = p_inner + WELL_OVER + WELL_GAP
cell_width = n_inner + n_width + MARGIN

p_ring = p_inner - ring_width(finals["Xf_p"])
n_ring = n_inner
p_gate, _ = draw_final("Xf_p", p_ring)
n_gate, n_split = draw_final("Xf_n", n_ring)

p_frame = Frame(p_inner - chains["gp"], 1)
n_frame = Frame(n_inner + chains["gn"], -1)
p_stub, p_last, p_risers = draw_chain(GATE_CHAINS["gp"], p_frame)
n_stub, n_last, n_risers = draw_chain(GATE_CHAINS["gn"], n_frame)

# ------------------------------------------------------------------------------
# Gate wires
# ------------------------------------------------------------------------------
# Straight up from the last pMOS drain strap, across the vddh rail and the
# bottom ring, into the final gate bar.

# The wire is centred on a drain strip of that pMOS, so that it covers the strip's
# via column instead of leaving a notch beside it.

bands = []
for device, (gate_left, gate_right) in ((p_last, p_gate), (n_last, n_gate)):
    frame = device.frame
    drains = sorted(frame.x(u) for u in device.drains)
    centre = min(max((drains[0] + drains[-1]) / 2, gate_left + BAND / 2), gate_right - BAND / 2)
    middle = min(drains, key=lambda x: abs(x - centre))
    if not gate_left <= middle <= gate_right:
        draw.fail(f"no drain of {device.name} lies under the final gate bar")
    rect(METAL2, middle - BAND / 2, device.y + 0.1, middle + BAND / 2, final_bottom - 0.25)
    rect(METAL2, min(drains[0], middle - BAND / 2) - 0.1, device.y + 0.1,
         max(drains[-1], middle + BAND / 2) + 0.1, device.y + 0.1 + STRAP)
    bands.append((middle - BAND / 2 - GAP - 0.2, middle + BAND / 2 + GAP + 0.2))

# ------------------------------------------------------------------------------
# Supplies and wells
# ------------------------------------------------------------------------------

tap = snap(cell_width - 2 * TAP_INSET)
place(pcell("ptap1", w=f"{tap}u", l=f"{TAP}u"), TAP_INSET, (RAIL - TAP) / 2)
place(pcell("ntap1", w=f"{tap}u", l=f"{TAP}u"), TAP_INSET, vddh_bottom + (RAIL - TAP) / 2)
columns = int((cell_width - 1.2) / 0.82) + 1
for bottom, name in ((0.0, "vss"), (vddh_bottom, "vddh")):
    rect(METAL1, 0, bottom, cell_width, bottom + RAIL)
    rect(METAL3, 0, bottom, cell_width, bottom + RAIL)
    for column in range(columns):
        x = 0.6 + column * 0.82
        if not any(low < x < high for low, high in bands):
            via_column(x, bottom + 0.2, bottom + RAIL - 0.2, "Metal3")

# final pMOS source plate down to the vddh rail
rect(METAL3, p_ring, vddh_bottom, p_inner, ring_bottom)

# final NMOS source plate down to the vss rail on Metal4, over the chain
rect(METAL4, n_ring, 0, n_inner + n_width, n_split - 0.15)
vias("Metal3", "Metal4", n_ring, ring_bottom + 0.1, n_inner + n_width, n_split - 0.25)
vias("Metal3", "Metal4", n_ring, 0.1, n_inner + n_width, RAIL - 0.1)

# pad strap across both columns
rect(METAL2, p_ring, ring_top + TAP + 0.3, n_inner + n_width, cell_top)
rect(METAL3, p_ring, ring_top + TAP + 0.3, n_inner + n_width, cell_top)

# The pMOS well keeps the cell's left edge, because a step in the well outline
# gives a notch in the nBuLay that the deck derives from wide NWell (NBL.b).
rect(NWELL, 0, nwell_bottom, cell_width, well_top)
rect(NWELL, 0, vddh_top, p_inner + WELL_OVER, ring_top + TAP + WELL_OVER)
rect(THICK_OX, 0, 0, cell_width, cell_top)

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

for frame, stub, name, edge in ((p_frame, p_stub, "in_p", 0.0), (n_frame, n_stub, "in_n", cell_width)):
    rect(METAL1, frame.x(stub), track - 0.15, edge, track + 0.15)
    label(METAL1_PIN, name, edge, track - 0.15, edge + (0.3 if edge == 0 else -0.3), track + 0.15)

# chain taps of the pre-emphasis tap, on the stage risers
for name, (x0, y0, x1, y1) in (("p1", p_risers[0]), ("n1", n_risers[0]), ("gp", p_risers[-1])):
    label(METAL2_PIN, name, x0, y0, x1, y1)

label(METAL3_PIN, "pad", p_ring, cell_top - PAD_BAND + 0.3, n_inner + n_width, cell_top)
label(METAL3_PIN, "vddh", 0, vddh_bottom, cell_width, vddh_top)
label(METAL3_PIN, "vss", 0, 0, cell_width, RAIL)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

draw.write()
