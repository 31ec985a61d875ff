# ------------------------------------------------------------------------------
# predriver.py   layout of the data select and complementary drive
# ------------------------------------------------------------------------------

from kit import Drawing, boxes, fit, snap

# ------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------
# Sizes in um, as in the schematic. w / ng must be a multiple of 10 nm and at
# least 0.3 um.

DEVICES = {
    #  name      pcell    w      l     ng
    "Xlb_n": ("nmos",  1.0,  0.13, 1),
    "Xlb_p": ("pmos",  2.0,  0.13, 1),
    "Xte_n": ("nmos",  0.5,  0.13, 1),
    "Xte_p": ("pmos",  1.0,  0.13, 1),
    "Xa_n1": ("nmos",  7.2,  0.13, 2),
    "Xa_n2": ("nmos",  7.2,  0.13, 2),
    "Xa_p1": ("pmos",  7.2,  0.13, 2),
    "Xa_p2": ("pmos",  7.2,  0.13, 2),
    "Xb_n1": ("nmos",  3.0,  0.13, 1),
    "Xb_n2": ("nmos",  3.0,  0.13, 1),
    "Xb_p1": ("pmos",  3.0,  0.13, 1),
    "Xb_p2": ("pmos",  3.0,  0.13, 1),
    "Xc_n1": ("nmos", 14.6,  0.13, 4),
    "Xc_n2": ("nmos", 14.6,  0.13, 4),
    "Xc_p1": ("pmos", 14.6,  0.13, 4),
    "Xc_p2": ("pmos", 14.6,  0.13, 4),
    "Xs_n":  ("nmos",  4.0,  0.13, 1),
    "Xs_p":  ("pmos",  8.0,  0.13, 2),
    "Xt_n":  ("nmos",  4.0,  0.13, 1),
    "Xt_p":  ("pmos",  8.0,  0.13, 2),
    "Xp_n":  ("nmos",  2.4,  0.30, 1),
    "Xp_p":  ("pmos", 20.0,  0.13, 4),
    "Xi_n":  ("nmos",  2.4,  0.30, 1),
    "Xi_p":  ("pmos", 20.0,  0.13, 4),
}

# ------------------------------------------------------------------------------
# Floorplan clearances
# ------------------------------------------------------------------------------

RAIL      = 2.00   # supply strap height, Metal1 and Metal2
TAP       = 1.00   # tap diffusion height, 1 um for NBL.a
TAP_INSET = 0.60   # tap end to cell edge
ROW_GAP   = 0.40   # active to strap
PAIR_GAP  = 0.60   # active gap between the two devices of one gate
RISER_GAP = 0.50   # active to the riser centre after it
STAGE_GAP = 0.60   # riser centre to the next active
STRAP     = 1.00   # drain strap height, Metal2
TRACK     = 0.30   # gate-zone track width, Metal2
RISER     = 0.30   # drain riser width, Metal2
STUB      = 0.30   # gate stub width, Metal1
LINE      = 0.30   # cross-half line width, Metal3
TIE       = 0.16   # always-on gate tie width, Metal1
ZONE_GAP  = 0.50   # tallest pMOS to the inner track centre
TRACK_GAP = 0.70   # inner to outer track, clears a landing pad
NMOS_GAP  = 0.45   # outer track centre to the tallest NMOS
LANDING   = 0.50   # Metal2 pad height under a lone Metal1 to Metal3 via, M2.d
LEFT      = 1.60   # cell edge to the first active, holds the vss join
RIGHT     = 0.60   # output riser centre to cell edge
JOIN      = 0.80   # vss join width, Metal3

draw = Drawing("predriver")
rect, label, pcell, place = draw.rect, draw.label, draw.pcell, draw.place

ACTIV, GATPOLY, CONT = draw.layers("Activ", "GatPoly", "Cont")
METAL1, METAL2, METAL3 = draw.layers("Metal1", "Metal2", "Metal3")
METAL2_PIN, METAL3_PIN = draw.layers("Metal2.pin", "Metal3.pin")
PSD, NWELL = draw.layers("pSD", "NWell")


def vias(bottom, top_layer, x, y0, y1):
    """One column of a via_stack centred on x, as many vias as fit."""
    rows = fit(abs(y1 - y0))
    stack = pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=1, vn_rows=rows)
    y = (y0 + y1) / 2
    place(stack, x, y)

    # A stack of one or two vias has less Metal2 than M2.d's 0.144 um2, so its
    # Metal2 is drawn larger.
    if (bottom, top_layer) == ("Metal1", "Metal3") and rows < 3:
        rect(METAL2, x - 0.15, y - LANDING / 2, x + 0.15, y + LANDING / 2)


# ------------------------------------------------------------------------------
# Halves
# ------------------------------------------------------------------------------
# The mirror line is y = 0, the centre line of the vddl strap. The inp side is
# drawn at y > 0 and the inn side at y < 0 as its mirror image, so the splitter
# and driver of each side have equal wires. A half works in v, the distance
# from the mirror line, and places its devices mirrored about it.


class Half:
    def __init__(self, side):
        self.side = side

    def y(self, v):
        return self.side * v

    def rect(self, target, x0, v0, x1, v1):
        rect(target, x0, self.y(v0), x1, self.y(v1))

    def place(self, cell, x, v):
        """Local origin at (x, v); the lower half takes the mirrored cell."""
        place(cell, x, self.y(v), mirror=self.side < 0)

    def via_column(self, x, v0, v1, top_layer="Metal2"):
        vias("Metal1", top_layer, x, self.y(v0), self.y(v1))

    def track(self, x0, x1, v):
        self.rect(METAL2, x0, v - TRACK / 2, x1, v + TRACK / 2)

    def tap_in(self, x, v):
        """Metal2 track into a gate stub."""
        self.via_column(x, v - 0.1, v + 0.1)

    def land(self, x, v):
        """Metal3 line into a gate stub."""
        self.via_column(x, v - 0.1, v + 0.1, "Metal3")


UPPER, LOWER = Half(1), Half(-1)

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------


class Device:
    def __init__(self, name):
        kind, width, length, fingers = DEVICES[name]
        finger = round(width / fingers, 3)
        if finger < 0.3 or abs(finger * 100 - round(finger * 100)) > 1e-6:
            draw.fail(f"{name} needs fingers of at least 0.3 um on a 10 nm grid")
        self.name, self.nmos = name, kind == "nmos"
        self.cell = pcell(kind, w=f"{width}u", l=f"{length}u", ng=fingers)
        active = max(boxes(self.cell, ACTIV), key=lambda box: box.area())
        strips = [box for box in boxes(self.cell, METAL1) if box.height() >= finger - 1e-6]
        self.strip_local = sorted({round(box.center().x, 3) for box in strips})
        self.gate_local = sorted({round(box.center().x, 3) for box in boxes(self.cell, GATPOLY)})
        self.width = active.width()
        self.height = active.height()

    def put(self, half, x):
        """NMOS sit on the vss side of their row and pMOS on the vddl side."""
        self.half, self.x = half, x
        self.v0 = nmos_rail - self.height if self.nmos else pmos_rail
        self.v1 = self.v0 + self.height
        half.place(self.cell, x, self.v0)
        self.strips = [x + local for local in self.strip_local]
        self.gates = [x + local for local in self.gate_local]
        self.sources, self.drains = self.strips[0::2], self.strips[1::2]
        return self

    @property
    def zone_edge(self):
        return self.v0 if self.nmos else self.v1

    def band(self, which, split=True):
        """Strip span for vias, halved where two nets share the device."""
        middle = (self.v0 + self.v1) / 2
        if not split:
            return self.v0, self.v1
        if (which == "zone") == self.nmos:
            return self.v0, middle - 0.2
        return middle + 0.2, self.v1

    def strap(self, which):
        """Metal2 drain strap, kept inside a device shorter than the strap."""
        height = min(STRAP, self.height - 0.2)
        if (which == "zone") == self.nmos:
            return self.v0 + 0.1, self.v0 + 0.1 + height
        return self.v1 - 0.1 - height, self.v1 - 0.1

    def vias(self, strips, which="zone", split=True, top_layer="Metal2"):
        low, high = self.band(which, split)
        for x in strips:
            self.half.via_column(x, low, high, top_layer)

    def join(self, strips, which="zone", reach=None):
        """Metal2 strap over strips, out to a riser at reach."""
        xs = list(strips) + ([reach - RISER / 2, reach + RISER / 2] if reach is not None else [])
        low, high = self.strap(which)
        self.half.rect(METAL2, min(xs) - 0.1, low, max(xs) + 0.1, high)

    def to_rail(self, strips):
        for x in strips:
            if self.nmos:
                self.half.rect(METAL1, x - 0.08, self.v1, x + 0.08, nmos_rail + ROW_GAP)
            else:
                self.half.rect(METAL1, x - 0.08, RAIL / 2, x + 0.08, self.v0)

    def gate_bar(self, reach=None):
        """Poly bar with a contact per finger under a Metal1 bar, stretched to a tie at reach."""
        left, right = self.gates[0] - 0.15, self.gates[-1] + 0.15
        outward = -1 if self.nmos else 1
        edge = self.zone_edge + outward * 0.18
        self.half.rect(GATPOLY, left, edge, right, edge + outward * 0.36)
        for middle in self.gates:
            self.half.rect(CONT, middle - 0.08, edge + outward * 0.10, middle + 0.08, edge + outward * 0.26)
        metal = sorted((edge + outward * 0.06, edge + outward * 0.30))
        if reach is not None:
            left, right = min(left, reach - TIE / 2), max(right, reach + TIE / 2)
        self.half.rect(METAL1, left, metal[0], right, metal[1])
        return metal


devices = {name: Device(name) for name in DEVICES}
width_of = {name: device.width for name, device in devices.items()}


def stub(n, p, x):
    """Gate bars of an NMOS and a pMOS joined by a Metal1 stub at x."""
    n_bar = n.gate_bar()
    p_bar = p.gate_bar()
    n.half.rect(METAL1, x - STUB / 2, p_bar[0], x + STUB / 2, n_bar[1])


def implant(left, right):
    """One pSD over two neighbouring pMOS, whose own are closer than pSD.b."""
    low, high = pmos_rail - 0.3, max(left.v1, right.v1) + 0.3
    left.half.rect(PSD, left.x - 0.18, low, right.x + right.width + 0.18, high)


def riser(half, x, n, p):
    half.rect(METAL2, x - RISER / 2, p.strap("zone")[0], x + RISER / 2, n.strap("zone")[1])


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

# from the mirror line out: vddl strap, pMOS row, inner track, outer track,
# NMOS row, vss strap
pmos_tall = max(device.height for device in devices.values() if not device.nmos)
nmos_tall = max(device.height for device in devices.values() if device.nmos)
pmos_rail = RAIL / 2 + ROW_GAP
inner     = pmos_rail + pmos_tall + ZONE_GAP
outer     = inner + TRACK_GAP
nmos_rail = outer + NMOS_GAP + nmos_tall
vss_low   = nmos_rail + ROW_GAP
vss_high  = vss_low + RAIL

# NWell 0.6 um past the tallest pMOS, over NW.c and the gate bar
well_edge = pmos_rail + pmos_tall + 0.6

# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------
# Left to right in the upper half: data NAND, output NAND, splitter inverter,
# inp driver. In the lower half: test_en and loopback inverters, loopback NAND,
# the always-on gate under the splitter inverter and the inn driver under the
# inp driver.

a2 = LEFT
a1 = a2 + width_of["Xa_n2"] + PAIR_GAP
riser_a = a1 + width_of["Xa_n1"] + RISER_GAP
c2 = riser_a + STAGE_GAP
c1 = c2 + width_of["Xc_n2"] + PAIR_GAP
riser_c = c1 + width_of["Xc_n1"] + RISER_GAP
s0 = riser_c + STAGE_GAP
riser_s = s0 + max(width_of["Xs_n"], width_of["Xs_p"]) + RISER_GAP
p0 = riser_s + STAGE_GAP
riser_p = p0 + max(width_of["Xp_n"], width_of["Xp_p"]) + RISER_GAP
cell_width = riser_p + RIGHT

# ------------------------------------------------------------------------------
# Data NAND, n1 = !(din & ten_n)
# ------------------------------------------------------------------------------
# Xa_n1 sits on top of the stack, its sources on xa with the drain of Xa_n2.
# The drain vias of the stack use the half of each strip next to the gate zone
# and the xa vias the half next to vss.

xa_n2 = devices["Xa_n2"].put(UPPER, a2)
xa_n1 = devices["Xa_n1"].put(UPPER, a1)
xa_p2 = devices["Xa_p2"].put(UPPER, a2)
xa_p1 = devices["Xa_p1"].put(UPPER, a1)

xa_n2.to_rail(xa_n2.sources)
xa_n2.vias(xa_n2.drains, "rail")
xa_n1.vias(xa_n1.sources, "rail")
xa_n1.join(xa_n2.drains + xa_n1.sources, "rail")
xa_n1.vias(xa_n1.drains, "zone")
xa_n1.join(xa_n1.drains, "zone", riser_a)

implant(xa_p2, xa_p1)
for device in (xa_p2, xa_p1):
    device.to_rail(device.sources)
    device.vias(device.drains)
xa_p1.join(xa_p2.drains + xa_p1.drains, "zone", riser_a)
riser(UPPER, riser_a, xa_n1, xa_p1)

# ten_n lands from the lower half on the inner track, din comes in on the outer
ten_n_x = a2 + devices["Xte_n"].strip_local[1]
stub(xa_n2, xa_p2, ten_n_x)
UPPER.land(ten_n_x, inner)
din_x = xa_n1.gates[0]
stub(xa_n1, xa_p1, din_x)
UPPER.tap_in(din_x, outer)
UPPER.track(0, din_x + 0.1, outer)
label(METAL2_PIN, "din", 0, outer - TRACK / 2, 0.3, outer + TRACK / 2)

# ------------------------------------------------------------------------------
# Output NAND, sel = !(n1 & n2)
# ------------------------------------------------------------------------------

xc_n2 = devices["Xc_n2"].put(UPPER, c2)
xc_n1 = devices["Xc_n1"].put(UPPER, c1)
xc_p2 = devices["Xc_p2"].put(UPPER, c2)
xc_p1 = devices["Xc_p1"].put(UPPER, c1)

xc_n2.to_rail(xc_n2.sources)
xc_n2.vias(xc_n2.drains, "rail")
xc_n1.vias(xc_n1.sources, "rail")
xc_n1.join(xc_n2.drains + xc_n1.sources, "rail")
xc_n1.vias(xc_n1.drains, "zone")
xc_n1.join(xc_n1.drains, "zone", riser_c)

implant(xc_p2, xc_p1)
for device in (xc_p2, xc_p1):
    device.to_rail(device.sources)
    device.vias(device.drains)
xc_p1.join(xc_p2.drains + xc_p1.drains, "zone", riser_c)
riser(UPPER, riser_c, xc_n1, xc_p1)

# n2 lands from the lower half above the loopback NAND's riser
n2_x = xc_n2.gates[-1]
stub(xc_n2, xc_p2, n2_x)
UPPER.land(n2_x, inner)
n1_x = xc_n1.gates[0]
stub(xc_n1, xc_p1, n1_x)
UPPER.tap_in(n1_x, outer)
UPPER.track(riser_a - RISER / 2, n1_x + 0.1, outer)

# ------------------------------------------------------------------------------
# Phase splitter
# ------------------------------------------------------------------------------
# Xs and Xt have the same devices in mirrored places, and their drains are wired
# alike: full-height vias in the NMOS, vias on the gate-zone half in the pMOS.
# Only their gates and sources differ, sel going to the gate of Xs and to the
# sources of Xt.

xs_n = devices["Xs_n"].put(UPPER, s0)
xs_p = devices["Xs_p"].put(UPPER, s0)
xt_n = devices["Xt_n"].put(LOWER, s0)
xt_p = devices["Xt_p"].put(LOWER, s0)

for n, p in ((xs_n, xs_p), (xt_n, xt_p)):
    n.vias(n.drains, split=False)
    n.join(n.drains, "zone", riser_s)
    p.vias(p.drains, "zone")
    p.join(p.drains, "zone", riser_s)
    riser(n.half, riser_s, n, p)

# splitter inverter
xs_n.to_rail(xs_n.sources)
xs_p.to_rail(xs_p.sources)
sel_x = s0 + xs_n.strip_local[0]
stub(xs_n, xs_p, xs_n.gates[0])
UPPER.tap_in(xs_n.gates[0], outer)
UPPER.track(riser_c - RISER / 2, xs_n.gates[0] + 0.1, outer)

# sel down to the sources of Xt on Metal3
vias("Metal2", "Metal3", sel_x, UPPER.y(outer) - 0.1, UPPER.y(outer) + 0.1)
xt_p.vias([sel_x], "rail", top_layer="Metal3")
xt_p.vias(xt_p.sources[1:], "rail")
xt_p.join(xt_p.sources, "rail")
xt_n.vias([sel_x], "rail", top_layer="Metal3")
rect(METAL3, sel_x - LINE / 2, LOWER.y(xt_n.v1 - 0.1), sel_x + LINE / 2, UPPER.y(outer))

# The always-on gates tie off on Metal1 in the gaps beside Xt: Xt_p to vss on
# its left and Xt_n to vddl on its right, so the two ties never cross.
tie_vss = s0 - 0.35
tie_vddl = s0 + max(xt_n.width, xt_p.width) + 0.28
bar = xt_p.gate_bar(reach=tie_vss)
LOWER.rect(METAL1, tie_vss - TIE / 2, bar[0], tie_vss + TIE / 2, vss_low + 0.2)
bar = xt_n.gate_bar(reach=tie_vddl)
LOWER.rect(METAL1, tie_vddl - TIE / 2, RAIL / 2 - 0.2, tie_vddl + TIE / 2, bar[1])

# ------------------------------------------------------------------------------
# Drivers
# ------------------------------------------------------------------------------

for half, n_name, p_name, net in ((UPPER, "Xp_n", "Xp_p", "inp"), (LOWER, "Xi_n", "Xi_p", "inn")):
    n = devices[n_name].put(half, p0)
    p = devices[p_name].put(half, p0)
    n.to_rail(n.sources)
    p.to_rail(p.sources)
    n.vias(n.drains, split=False)
    p.vias(p.drains, split=False)
    n.join(n.drains, "zone", riser_p)
    p.join(p.drains, "zone", riser_p)
    riser(half, riser_p, n, p)
    stub(n, p, n.gates[0])
    half.tap_in(n.gates[0], outer)
    half.track(riser_s - RISER / 2, n.gates[0] + 0.1, outer)
    half.track(riser_p - RISER / 2, cell_width, outer)
    label(METAL2_PIN, net, cell_width - 0.3, half.y(outer - TRACK / 2), cell_width, half.y(outer + TRACK / 2))

    # splitter output to the edge
    vias("Metal2", "Metal3", riser_s, half.y(inner) - 0.1, half.y(inner) + 0.1)
    half.rect(METAL3, riser_s - LINE / 2, inner - LINE / 2, cell_width, inner + LINE / 2)
    label(METAL3_PIN, f"{net}_b", cell_width - 0.3, half.y(inner - LINE / 2), cell_width, half.y(inner + LINE / 2))

# ------------------------------------------------------------------------------
# Loopback and test_en inverters
# ------------------------------------------------------------------------------
# Their outputs rise on Metal3 from drain to drain, which leaves both tracks
# free for test_en and ret. The test_en inverter sits under the data NAND, so
# ten_n goes straight up to its stub.

te0 = a2
lb0 = te0 + max(width_of["Xte_n"], width_of["Xte_p"]) + 0.80
xte_n = devices["Xte_n"].put(LOWER, te0)
xte_p = devices["Xte_p"].put(LOWER, te0)
xlb_n = devices["Xlb_n"].put(LOWER, lb0)
xlb_p = devices["Xlb_p"].put(LOWER, lb0)

for n, p in ((xte_n, xte_p), (xlb_n, xlb_p)):
    n.to_rail(n.sources)
    p.to_rail(p.sources)
    n.vias(n.drains, split=False, top_layer="Metal3")
    p.vias(p.drains, split=False, top_layer="Metal3")
    stub(n, p, n.gates[0])

rect(METAL3, ten_n_x - LINE / 2, LOWER.y(xte_n.v1 - 0.1), ten_n_x + LINE / 2, UPPER.y(inner))

lb_n_x = xlb_n.drains[0]
LOWER.rect(METAL3, lb_n_x - LINE / 2, xlb_p.v0 + 0.1, lb_n_x + LINE / 2, xlb_n.v1 - 0.1)

# test_en on the outer track, ret on the inner
LOWER.tap_in(xte_n.gates[0], outer)
LOWER.tap_in(xlb_n.gates[0], inner)
LOWER.track(0, xlb_n.gates[0] + 0.1, inner)
label(METAL2_PIN, "ret", 0, LOWER.y(inner - TRACK / 2), 0.3, LOWER.y(inner + TRACK / 2))

# ------------------------------------------------------------------------------
# Loopback NAND, n2 = !(lb_n & test_en)
# ------------------------------------------------------------------------------
# Single fingers, so the stack node xb is a Metal1 bridge between neighbouring
# strips. Its riser sits under the output NAND's n2 stub, where n2 rises on
# Metal3.

b1 = n2_x - RISER_GAP - width_of["Xb_n1"]
b2 = b1 - PAIR_GAP - width_of["Xb_n2"]
if b2 < lb0 + width_of["Xlb_p"] + 0.8:
    draw.fail("the loopback NAND overlaps the loopback inverter")
xb_n2 = devices["Xb_n2"].put(LOWER, b2)
xb_n1 = devices["Xb_n1"].put(LOWER, b1)
xb_p2 = devices["Xb_p2"].put(LOWER, b2)
xb_p1 = devices["Xb_p1"].put(LOWER, b1)

xb_n2.to_rail(xb_n2.sources)
middle = (xb_n1.v0 + xb_n1.v1) / 2
LOWER.rect(METAL1, xb_n2.drains[0] - 0.08, middle + 0.3, xb_n1.sources[0] + 0.08, middle + 0.6)
xb_n1.vias(xb_n1.drains, split=False)
xb_n1.join(xb_n1.drains, "zone", n2_x)
implant(xb_p2, xb_p1)
for device in (xb_p2, xb_p1):
    device.to_rail(device.sources)
    device.vias(device.drains)
xb_p1.join(xb_p2.drains + xb_p1.drains, "zone", n2_x)
riser(LOWER, n2_x, xb_n1, xb_p1)

strap = xb_p1.strap("zone")
vias("Metal2", "Metal3", n2_x, LOWER.y(strap[0] + 0.1), LOWER.y(strap[1] - 0.1))
rect(METAL3, n2_x - LINE / 2, LOWER.y(strap[1] - 0.1), n2_x + LINE / 2, UPPER.y(inner))

test_en_x = xb_n2.gates[0]
stub(xb_n2, xb_p2, test_en_x)
LOWER.tap_in(test_en_x, outer)
LOWER.track(0, test_en_x + 0.1, outer)
label(METAL2_PIN, "test_en", 0, LOWER.y(outer - TRACK / 2), 0.3, LOWER.y(outer + TRACK / 2))

# lb_n crosses to its stub on Metal3 along the inner track
lb_n_stub = xb_n1.gates[0]
stub(xb_n1, xb_p1, lb_n_stub)
LOWER.land(lb_n_stub, inner)
LOWER.rect(METAL3, lb_n_x - LINE / 2, inner - LINE / 2, lb_n_stub + LINE / 2, inner + LINE / 2)

# ------------------------------------------------------------------------------
# Supplies and well
# ------------------------------------------------------------------------------

tap = snap(cell_width - 2 * TAP_INSET)
place(pcell("ntap1", w=f"{tap}u", l=f"{TAP}u"), TAP_INSET, -TAP / 2)
ptap = pcell("ptap1", w=f"{tap}u", l=f"{TAP}u")
columns = int((cell_width - 0.8) / 0.82) + 1
for half in (UPPER, LOWER):
    half.place(ptap, TAP_INSET, vss_low + (RAIL - TAP) / 2)
    for target in (METAL1, METAL2):
        half.rect(target, 0, vss_low, cell_width, vss_high)
    for column in range(columns):
        half.via_column(0.4 + column * 0.82, vss_low + 0.2, vss_high - 0.2)
    label(METAL2_PIN, "vss", 0, half.y(vss_low), cell_width, half.y(vss_high))

for target in (METAL1, METAL2):
    rect(target, 0, -RAIL / 2, cell_width, RAIL / 2)
for column in range(columns):
    vias("Metal1", "Metal2", 0.4 + column * 0.82, -RAIL / 2 + 0.2, RAIL / 2 - 0.2)
label(METAL2_PIN, "vddl", 0, -RAIL / 2, cell_width, RAIL / 2)

# The two vss straps are joined on Metal3 at the input edge, over the tracks.
join_x = (LEFT - 0.5) / 2
rect(METAL3, join_x - JOIN / 2, LOWER.y(vss_high), join_x + JOIN / 2, UPPER.y(vss_high))
for half in (UPPER, LOWER):
    for offset in (-0.21, 0.21):
        vias("Metal2", "Metal3", join_x + offset, half.y(vss_low + 0.2), half.y(vss_high - 0.2))

rect(NWELL, 0, -well_edge, cell_width, well_edge)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

draw.write()
