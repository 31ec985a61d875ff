# ------------------------------------------------------------------------------
# level_shifter.py   layout of the cross-coupled level shifter
# ------------------------------------------------------------------------------

from kit import Drawing, finger_width, mos_shapes, snap

# ------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------
# One row per mirror pair, in um. ng must stay even, so that both outer strips
# of a device are its source and the device is symmetric about its centre.

DEVICES = {
    #  role        pcell     w      l     ng
    "pulldown": ("nmosHV", 40.0,  0.45, 10),  # Xn_out, Xn_outn
    "pullup":   ("pmosHV",  6.0,  0.40,  2),  # Xp_out, Xp_outn
    "limiter":  ("pmosHV",  6.0,  0.40,  2),  # Xl_out, Xl_outn
}

# The keepers are a mirror pair, on either side of the centre line between the
# pull-downs. ng = 1, so each keeper has one source and one drain strip.
KEEPER = ("nmosHV", 0.3, 0.45, 1)  # Xk_out, Xk_outn

# The two MIM capacitors differ in size. Each is centred on its mirror
# position, and only its plate edges leave the mirror.
CAPS = {
    #  side  bottom   w = l
    -1: ("inn_b", 1.4),  # Xc_out, top plate on out
    1:  ("inp_b", 1.7),  # Xc_outn, top plate on out_n
}

# ------------------------------------------------------------------------------
# Floorplan clearances
# ------------------------------------------------------------------------------

RAIL      = 2.0    # supply strap height, Metal1 and Metal2
TAP       = 1.0    # tap diffusion height, 1 um for NBL.a
TAP_INSET = 0.70   # tap end to cell edge, for NW.e1 and TGO.a
GAP       = 0.30   # metal to metal
STRAP     = 1.00   # drain strap height, short to keep load off out
TRACK     = 0.40   # cross-coupling track width, Metal2
RISER     = 0.60   # drain riser width, Metal2
STUB      = 0.30   # gate stub width, Metal1
PAIR_GAP  = 0.80   # active gap at the centre line, pMOS
KEEP_GAP  = 4.10   # active gap at the centre line, NMOS, holds the keepers
STACK_GAP = 0.80   # active gap between pull-up and limiter
MARGIN    = 0.60   # device extent to cell edge
CAP_EDGE  = 3.25   # MIM centre to cell edge, room for the input stack
CAP_RISE  = 0.55   # pull-down active to the larger bottom plate
PLATE     = 0.60   # Metal5 beyond the MIM, MIM.c
TOP_STRAP = 1.64   # TopMetal1 width, TM1.a
LINK      = 0.70   # Metal5 link from plate to input stack
PIN_STACK = 0.90   # input stack centre to cell edge

draw = Drawing("level_shifter")
rect, label, pcell, place, via_column = draw.rect, draw.label, draw.pcell, draw.place, draw.via_column

ACTIV, GATPOLY, CONT = draw.layers("Activ", "GatPoly", "Cont")
METAL1, VIA1, METAL2 = draw.layers("Metal1", "Via1", "Metal2")
METAL3, METAL5, TOP_METAL1 = draw.layers("Metal3", "Metal5", "TopMetal1")
METAL1_PIN, METAL2_PIN, METAL3_PIN = draw.layers("Metal1.pin", "Metal2.pin", "Metal3.pin")
NWELL, THICK_OX = draw.layers("NWell", "ThickGateOx")

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------


class Device:
    def __init__(self, role, paired=True):
        kind, width, length, fingers = DEVICES[role] if paired else KEEPER
        finger = finger_width(width, fingers)
        if (paired and fingers % 2) or finger is None:
            draw.fail(f"{role} needs even ng (pairs) and fingers of at least 0.3 um on a 10 nm grid")
        self.cell = pcell(kind, w=f"{width}u", l=f"{length}u", ng=fingers)
        self.active, self.strips, self.gates = mos_shapes(self.cell, ACTIV, METAL1, GATPOLY, finger)
        self.width = self.active.width()
        self.height = self.active.height()

    def put(self, x, y):
        """Place with the active's lower left at (x, y) and return the strip centres."""
        place(self.cell, x, y)
        self.x, self.y = x, y
        return [x + box.center().x for box in self.strips]

    def gate_bar(self, below):
        """Join the fingers with a poly bar, one contact each, under a Metal1 bar."""
        left = self.x + self.gates[0].left
        right = self.x + self.gates[-1].right
        if below:
            edge = self.y + min(gate.bottom for gate in self.gates)
            poly = (edge - 0.36, edge)
        else:
            edge = self.y + max(gate.top for gate in self.gates)
            poly = (edge, edge + 0.36)
        rect(GATPOLY, left, poly[0], right, poly[1])
        for gate in self.gates:
            middle = self.x + gate.center().x
            rect(CONT, middle - 0.08, poly[0] + 0.10, middle + 0.08, poly[0] + 0.26)
        metal = (poly[0] + 0.06, poly[0] + 0.30)
        rect(METAL1, left, metal[0], right, metal[1])
        return metal


pulldown = Device("pulldown")
pullup = Device("pullup")
limiter = Device("limiter")
keeper = Device("keeper", paired=False)

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

# bottom to top: vss strap, pull-downs, gate bar, two tracks, gate bars, pull-ups
nmos_bottom  = RAIL + 0.4
nmos_top     = nmos_bottom + pulldown.height
nmos_bar_top = nmos_top + 0.18 + 0.30
track_low    = nmos_bar_top + GAP + 0.2 + 0.15
track_high   = track_low + TRACK + GAP
pmos_bottom  = track_high + TRACK / 2 + GAP + 0.48
pmos_top     = pmos_bottom + max(pullup.height, limiter.height)
vddh_bottom  = pmos_top + 0.4
cell_top     = vddh_bottom + RAIL + 0.2

# NWell 0.72 under the pMOS active, 0.62 for NW.c1 and a margin
nwell_bottom = pmos_bottom - 0.72

# inner active edges, distance from the centre line
pullup_inner  = PAIR_GAP / 2
limiter_inner = pullup_inner + pullup.width + STACK_GAP
half          = max(KEEP_GAP / 2 + pulldown.width, limiter_inner + limiter.width) + MARGIN

# ------------------------------------------------------------------------------
# Halves
# ------------------------------------------------------------------------------
# The out side is drawn at x < 0 and the out_n side as its mirror image. Every
# device keeps R0, so only positions and wires are mirrored.

riser_x = {}
stub_x = {}
strap_inner = {}
for side, (drain, gate) in ((-1, ("out", "inn")), (1, ("out_n", "inp"))):

    def origin(inner, device):
        return inner if side > 0 else -inner - device.width

    # pull-down, sources to vss, drains to the Metal2 strap
    strips = pulldown.put(origin(KEEP_GAP / 2, pulldown), nmos_bottom)
    for x in strips[0::2]:
        rect(METAL1, x - 0.08, RAIL, x + 0.08, nmos_bottom)
    for x in strips[1::2]:
        via_column(x, nmos_bottom, nmos_top)
    strap = (nmos_top - 0.1 - min(STRAP, pulldown.height - 0.2), nmos_top - 0.1)
    rect(METAL2, strips[1] - 0.1, strap[0], strips[-2] + 0.1, strap[1])
    strap_inner[side] = strips[-2] if side < 0 else strips[1]
    label(METAL2_PIN, drain, strips[1] - 0.1, strap[0], strips[-2] + 0.1, strap[1])
    bar = pulldown.gate_bar(below=False)
    rect(METAL1, side * half, bar[0], side * (KEEP_GAP / 2 + pulldown.width / 2), bar[1])
    label(METAL1_PIN, gate, side * half, bar[0], side * (half - 0.3), bar[1])

    # pull-up, sources to vddh, drain to mid
    up = pullup.put(origin(pullup_inner, pullup), pmos_bottom)
    for x in up[0::2]:
        rect(METAL1, x - 0.08, pmos_bottom + pullup.height, x + 0.08, vddh_bottom)
    stub_x[side] = up[len(up) // 2]
    pullup.gate_bar(below=True)

    # limiter, drain to out, source to mid
    lim = limiter.put(origin(limiter_inner, limiter), pmos_bottom)
    short = min(limiter.height, pullup.height)
    split = pmos_bottom + short / 2
    for x in lim[1::2]:
        via_column(x, pmos_bottom, split - 0.2)
    for x in lim[0::2]:
        via_column(x, split + 0.2, pmos_bottom + limiter.height)
    for x in up[1::2]:
        via_column(x, split + 0.2, pmos_bottom + pullup.height)
    mid = lim[0::2] + up[1::2]
    rect(METAL2, min(mid) - 0.1, split + 0.3, max(mid) + 0.1, pmos_bottom + short - 0.1)
    lim_bar = limiter.gate_bar(below=True)

    # drain riser from the strap to the limiter
    riser_x[side] = lim[len(lim) // 2]
    rect(METAL2, riser_x[side] - RISER / 2, strap[0], riser_x[side] + RISER / 2, split - 0.3)

    # gate riser at the limiter's outer edge, clear of the drain riser
    gate_x = side * (limiter_inner + limiter.width)
    rect(METAL1, gate_x - STUB / 2, bar[0], gate_x + STUB / 2, lim_bar[1])
    rect(METAL1, gate_x, lim_bar[0], riser_x[side], lim_bar[1])

# ------------------------------------------------------------------------------
# Cross-coupling
# ------------------------------------------------------------------------------
# Out crosses on the lower track and out_n on the upper one, each from its own
# riser to the far pull-up's gate stub. Besides the capacitor sizes, this is
# the one departure from the mirror.

for side, track in ((-1, track_low), (1, track_high)):
    far = -side
    rect(METAL2, riser_x[side] + side * RISER / 2, track - TRACK / 2, stub_x[far] + far * 0.2, track + TRACK / 2)
    via_column(stub_x[far], track - 0.1, track + 0.1)
    rect(METAL1, stub_x[far] - STUB / 2, track - 0.15, stub_x[far] + STUB / 2, pmos_bottom - 0.24)

# ------------------------------------------------------------------------------
# Keeper
# ------------------------------------------------------------------------------
# Each keeper's outer strip is its drain, on its side's strap, and its inner
# strip its source, down to vss. Its gate rises to the other side's track.

KEEPER_X = 0.20
for side, track in ((-1, track_high), (1, track_low)):
    strips = keeper.put(KEEPER_X if side > 0 else -KEEPER_X - keeper.width, nmos_top - keeper.height)
    drain, source = (strips[0], strips[1]) if side < 0 else (strips[1], strips[0])
    via_column(drain, nmos_top - keeper.height, nmos_top)
    rect(METAL1, drain - 0.1, nmos_top - 0.7, drain + 0.1, nmos_top)
    rect(METAL2, strap_inner[side], strap[0], drain - side * 0.15, strap[1])
    rect(METAL1, source - 0.08, RAIL, source + 0.08, nmos_top - keeper.height)
    gate_x = keeper.x + keeper.gates[0].center().x
    keeper.gate_bar(below=False)
    rect(METAL1, gate_x - STUB / 2, nmos_top + 0.24, gate_x + STUB / 2, track + 0.15)
    via_column(gate_x, track - 0.1, track + 0.1)

# ------------------------------------------------------------------------------
# Neutralizing capacitors
# ------------------------------------------------------------------------------
# Each MIM sits in the empty corner above its own side's pull-down, beside the
# pull-ups. Its input line stays on that side, several microns from the other
# output, because coupling of an input to the wrong output works against the
# neutralization. The top plate reaches the drain riser on TopMetal1, and the
# bottom plate drops to a Metal3 pin just above the gate pin.

largest = max(size for _, size in CAPS.values())
cap_y = nmos_top + CAP_RISE + largest / 2 + PLATE
cap_x = half - CAP_EDGE
pin_y = cap_y - largest / 2 - PLATE + LINK / 2
for side, (net, size) in CAPS.items():
    x = side * cap_x
    place(pcell("cmim", w=f"{size}u", l=f"{size}u"), x - size / 2, cap_y - size / 2)

    # top plate over to the drain riser
    stack = pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
    place(stack, riser_x[side], cap_y)
    reach = x + side * TOP_STRAP / 2
    rect(TOP_METAL1, riser_x[side] - side * TOP_STRAP / 2, cap_y - TOP_STRAP / 2, reach, cap_y + TOP_STRAP / 2)

    # bottom plate out to the pin beside the gate pin
    stack_x = side * (half - PIN_STACK)
    place(pcell("via_stack", b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2), stack_x, pin_y)
    rect(METAL5, x, pin_y - LINK / 2, stack_x + side * LINK / 2, pin_y + LINK / 2)
    rect(METAL3, stack_x, pin_y - 0.15, side * half, pin_y + 0.15)
    label(METAL3_PIN, net, side * (half - 0.3), pin_y - 0.15, side * half, pin_y + 0.15)

# ------------------------------------------------------------------------------
# Supplies and wells
# ------------------------------------------------------------------------------

width = 2 * half
tap = snap(width - 2 * TAP_INSET)
place(pcell("ptap1", w=f"{tap}u", l=f"{TAP}u"), -tap / 2, (RAIL - TAP) / 2)
place(pcell("ntap1", w=f"{tap}u", l=f"{TAP}u"), -tap / 2, vddh_bottom + (RAIL - TAP) / 2)
for bottom, name in ((0.0, "vss"), (vddh_bottom, "vddh")):
    rect(METAL1, -half, bottom, half, bottom + RAIL)
    rect(METAL2, -half, bottom, half, bottom + RAIL)
    columns = int((width - 0.8) / 0.82) + 1
    for column in range(columns):
        via_column((column - (columns - 1) / 2) * 0.82, bottom + 0.2, bottom + RAIL - 0.2)
    label(METAL2_PIN, name, -half, bottom, half, bottom + RAIL)

rect(NWELL, -half, nwell_bottom, half, cell_top)
rect(THICK_OX, -half, 0, half, cell_top)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

draw.write()
