#!/usr/bin/env python3
"""Draw the OTA core (cell ota_core, IHP SG13G2) as build/netlist/ota_core.spice has it.

Usage: $PYTHON_EXE scripts/ota_core_layout.py [GDS] [--png PNG]
(default GDS build/gds/ota_core.gds; --png also renders the layout, for doc/img/ota_core_layout.png)

The kit's PCells (library SG13_dev) are placed one at a time; the wiring is drawn here, no router:
Metal1 in the devices (strips up to the drain/source buses, gate pads down to the gate buses), Metal2
horizontal buses, Metal3 vertical tracks. The cell is mirror symmetric about x = 0: every left-side
device (net x1, outp, z1, lp) has its mirror image on the right (x2, outn, z2, ln); the arrays that
straddle the centre are ordered so that the mirror maps side 1 onto side 2, except the input pair,
which is common centroid (ABBA ABBA). Rows, bottom to top:
  A  Miller caps CC1/CC2 as four MIM halves 25u x 12.5u, A B / B A (A = CC1: top left, bottom right),
     top plate (the PCell's first pin) to the Rz side; MRZ1/MRZ2 (seven 5u x 2u fingers) beside them; the
     crossings of z1, z2, outp, outn and vrz below them.
  C  MLC1/MLC2, two 26u x 1u fingers each, one a PCell, A B A B, a dummy at each end, a tie column beside.
  F  the NMOS mirror family, gate ib, L=8u, every unit one 4u finger as in the schematic: MB0 4, MT 18,
     ML1/ML2 13 each, in five rows of five two-finger units around a shared drain (sources vss), mirrored
     unit for unit (MT, MB0 onto themselves, ML1 onto ML2), a dummy at each end; 13 being odd, the middle
     row holds three units and ends in one ML1 finger on the left and one ML2 finger on the right, with
     separate end dummies. The rows pair up about the middle one, so that every device is centred in y.
  D  input pair M1/M2, four 12u x 4u fingers each in one row ABBA ABBA, a dummy at each end.
  E  PMOS in one NWell ringed by its ntap: M3 | MC1/MC2, five 6u x 4u fingers each (the DDA diode MA's
     finger) in one row A B B A A B B A A B | M4, and above it MF1/MF2, three 2u x 4u fingers each (MPB's
     finger) in one row A B B A A B; drains x1 x2 x1 ... on the even strips, a dummy at each end of both
     rows, an ntap row above each.
A substrate tie (ptap row) lies between every two NMOS rows and under row A, so that every N+ area
outside the well is within 10 um of one (LU.b asks 20 um). Dummies have gate, drain and source on the
supply of their row, so LVS drops them. Every port is a labelled Metal2 or Metal3 shape in the top
cell; x1 and x2 are labelled too, for probes.
"""
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "TopMetal1": (126, 0),
          "Metal4": (50, 0), "Metal5": (67, 0), "pSD": (14, 0), "Metal2.text": (10, 25), "Metal3.text": (30, 25)}
W = 0.3      # width of every Metal1 riser and Metal2/Metal3 track
PITCH = 0.8  # bus pitch
TAP = 1.0    # height of a ptap row and width of the ntap ring

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("ota_core")
layer = {name: ly.layer(*number) for name, number in LAYERS.items()}


def nm(value):
    return int(round(value * 1000))


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def label(name, text, x, y):
    top.shapes(layer[name + ".text"]).insert(db.Text(text, db.Trans(nm(x), nm(y))))


_cells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _cells:
        _cells[key] = ly.create_cell(name, "SG13_dev", params)
    return _cells[key]


def place(cell, x, y, mirror=False):
    """Place a PCell with its origin at (x, y); mirror flips it about its own x = 0 (so it extends to -x)."""
    trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, nm(x), nm(y))
    top.insert(db.CellInstArray(cell.cell_index(), trans))


def via(lower, x, y):
    """A Via1 (lower Metal1) or Via2 (lower Metal2) with 0.3 um square pads on both metals."""
    names = {1: ("Metal1", "Via1", "Metal2"), 2: ("Metal2", "Via2", "Metal3")}[lower]
    rect(names[0], x - W / 2, y - W / 2, x + W / 2, y + W / 2)
    rect(names[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(names[2], x - W / 2, y - W / 2, x + W / 2, y + W / 2)


def hbus(y, x1, x2):
    """A Metal2 bus, at least 0.6 um long (Metal2's least area)."""
    middle, half = (x1 + x2) / 2, max(abs(x2 - x1) / 2, 0.15)
    rect("Metal2", middle - half - W / 2, y - W / 2, middle + half + W / 2, y + W / 2)


def vtrack(x, y1, y2):
    rect("Metal3", x - W / 2, min(y1, y2) - W / 2, x + W / 2, max(y1, y2) + W / 2)


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def stack(x, y, bottom, top_layer):
    """The kit's via stack from bottom to top_layer, with the metals in between grown to their least area."""
    place(pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=1, vn_rows=1), x, y)
    for metal in METALS[METALS.index(bottom) + 1:METALS.index(top_layer)]:
        rect(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


class Mos:
    """One PCell of ng fingers (ws wide, l long) with its Activ from (x0, y0); mirrored, it spans -x0 - width..-x0."""

    def __init__(self, kind, ws, l, ng, x0, y0, mirror=False):
        self.ws, self.l, self.ng, self.y0, self.sign = ws, l, ng, y0, -1 if mirror else 1
        self.x0, self.pitch = x0, l + 0.38
        self.width = ng * self.pitch + 0.3
        place(pcell(kind, w=f"{ws * ng:.3f}u", l=f"{l:g}u", ng=ng), self.sign * x0, y0, mirror)

    def strip(self, i):
        """Centre x of source/drain strip i (0..ng), counted from the PCell's origin outward."""
        return self.sign * (self.x0 + 0.15 + i * self.pitch)

    def gate(self, j):
        """Centre x of finger j."""
        return self.sign * (self.x0 + 0.34 + j * self.pitch + self.l / 2)

    @property
    def top(self):
        return self.y0 + self.ws

    def up(self, i, y, bus=True):
        """Metal1 from strip i up to y; a Via1 onto the Metal2 bus there unless bus is False (a tap's Metal1)."""
        x = self.strip(i)
        rect("Metal1", x - W / 2, self.top - 0.5, x + W / 2, y + W / 2)
        if bus:
            via(1, x, y)

    def down(self, i, y):
        """Metal1 from strip i down to the Metal2 bus at y (below the row)."""
        x = self.strip(i)
        rect("Metal1", x - W / 2, y - W / 2, x + W / 2, self.y0 + 0.5)
        via(1, x, y)

    def tap(self, i, y):
        """A Via1 and pad on strip i at y, inside the Activ (a bus that runs across the device)."""
        via(1, self.strip(i), y)

    def gate_down(self, j, y, bus=True):
        """Poly of finger j extended below the Activ, contacted, and Metal1 down to y (a bus, or a tap row)."""
        x, half = self.gate(j), self.l / 2
        rect("GatPoly", x - half, self.y0 - 0.6, x + half, self.y0 - 0.1)
        span = max(self.l - 0.6, 0.16)
        count = max(1, int((span + 0.18 + 1e-6) // 0.34))
        first = x - (count * 0.34 - 0.18) / 2
        for k in range(count):
            rect("Cont", first + k * 0.34, self.y0 - 0.46, first + k * 0.34 + 0.16, self.y0 - 0.30)
        pad = max(count * 0.34 - 0.18 + 0.1, W) / 2
        rect("Metal1", x - pad, self.y0 - 0.51, x + pad, self.y0 - 0.25)
        rect("Metal1", x - W / 2, y - W / 2, x + W / 2, self.y0 - 0.25)
        if bus:
            via(1, x, y)


def ptap_row(x1, x2, y):
    """A substrate tie row (ptap1) from x1 to x2 with its bottom at y and Metal1 over it (the vss trunks tie it)."""
    place(pcell("ptap1", w=f"{x2 - x1:.3f}u", l=f"{TAP:g}u"), x1, y)
    rect("Metal1", x1 + 0.1, y + 0.1, x2 - 0.1, y + TAP - 0.1)


def ntap(x1, y1, x2, y2):
    place(pcell("ntap1", w=f"{x2 - x1:.3f}u", l=f"{y2 - y1:.3f}u"), x1, y1)
    rect("Metal1", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)


def channel(row_top, n_up, m_down):
    """Above a row of height row_top with n_up source/drain buses: (the bus ys, the ptap's y, the next row's y0
    and its m_down gate bus ys, nearest first)."""
    ups = [row_top + 0.6 + k * PITCH for k in range(n_up)]
    ptap = (ups[-1] + 0.45) if ups else row_top + 0.5
    y0 = ptap + TAP + 0.25 + 1.15 + (m_down - 1) * PITCH
    downs = [y0 - 1.0 - k * PITCH for k in range(m_down)]
    return ups, ptap, y0, downs


# ---- x positions of the long vertical tracks (left side; the right side is their mirror)
X_X1, X_OUT, X_VSS = 50.0, 51.0, 53.0      # x1 / outp and x2 / outn trunks, vss trunk (at -x and +x)
X_IB, X_LP, X_TAIL = 0.0, 4.19, 12.5       # ib at the centre; lp at -X_LP, ln at +X_LP; tail at both +-X_TAIL
EDGE = X_VSS + 0.5                         # the ptap rows run to the vss trunks
taps = []                                  # ptap rows that reach the vss trunks

# ======== Row A: crossings, MRZ1/MRZ2, the MIM halves ========================================
ptap_row(-EDGE, EDGE, 0.0), taps.append(0.0)
Y_Z1, Y_Z2, Y_OUTP, Y_OUTN, Y_VRZ = (2.0 + k * PITCH for k in range(5))
MW, MH, GAP, YB = 25.0, 56.18, 2.4, 7.2    # half: 25u x 56.18u (LVS sums the halves' area); gap; bottom
MHD = 13.1                                 # CD1/CD2 (differential output load): one 25u x 13.1u half a side
X_CAP = GAP / 2 + MW + 2.6                 # the via stacks that take each half down to Metal2
X_ZA, X_ON, X_ZB = X_CAP + 1.5, X_CAP + 2.5, X_CAP + 3.5   # tracks (left at -x): lower half's top plate,
                                           # its bottom plate, upper half's top plate
cmim = pcell("cmim", w=f"{MW:g}u", l=f"{MH:g}u")
cmim_d = pcell("cmim", w=f"{MW:g}u", l=f"{MHD:g}u")
Y_CD = YB + 2 * (MH + GAP)                 # the CD halves' bottom, above the Miller halves
for sx in (-1, 1):
    for row in (0, 1, 2):
        x0 = GAP / 2 if sx > 0 else -GAP / 2 - MW
        y0 = YB + row * (MH + GAP)
        place(cmim_d if row == 2 else cmim, x0, y0)
        xo, xs = sx * (GAP / 2 + MW), sx * X_CAP  # outer edge of the MIM, via stacks
        yz, yo = y0 + (MHD if row == 2 else MH) - 2.5, y0 + 2.5   # top-plate strap, bottom-plate tab
        rect("TopMetal1", xo - sx * 2.0, yz - 1.0, xs + sx * 0.9, yz + 1.0)
        stack(xs, yz, "Metal2", "TopMetal1")
        rect("Metal5", xo + sx * 0.6, yo - 1.0, xs + sx * 0.7, yo + 1.0)
        stack(xs, yo, "Metal2", "Metal5")
        if row == 2:   # CD: top plate (outp left, outn right) to the trunk, bottom plate (outn/outp) to ON
            hbus(yz, xs, sx * X_OUT), via(2, sx * X_OUT, yz)
            hbus(yo, xs, sx * X_ON), via(2, sx * X_ON, yo)
        elif row == 1:   # upper halves: top plate (z1 left, z2 right) to track ZB, bottom plate (outp/outn) to the trunk
            hbus(yz, xs, sx * X_ZB), via(2, sx * X_ZB, yz)
            hbus(yo, xs, sx * X_OUT), via(2, sx * X_OUT, yo)
        else:          # lower halves: top plate (z2 left, z1 right) to track ZA, bottom plate (outn/outp) to ON
            hbus(yz, xs, sx * X_ZA), via(2, sx * X_ZA, yz)
            hbus(yo, xs, sx * X_ON), via(2, sx * X_ON, yo)
# tracks down to the crossings: left ZB = z1, ZA = z2, ON = outn; right ZB = z2, ZA = z1, ON = outp
# (ON starts at the CD half's bottom plate and takes the lower Miller half's on its way)
Y_UPPER_Z, Y_LOWER_Z, Y_LOWER_O = YB + 2 * MH + GAP - 2.5, YB + MH - 2.5, Y_CD + 2.5
for x, y1, y2 in ((-X_ZB, Y_UPPER_Z, Y_Z1), (X_ZB, Y_UPPER_Z, Y_Z2), (-X_ZA, Y_LOWER_Z, Y_Z2), (X_ZA, Y_LOWER_Z, Y_Z1),
                  (-X_ON, Y_LOWER_O, Y_OUTN), (X_ON, Y_LOWER_O, Y_OUTP)):
    vtrack(x, y1, y2), via(2, x, y2)
hbus(Y_Z1, -X_ZB, X_ZA)
hbus(Y_Z2, -X_ZA, X_ZB)
hbus(Y_OUTP, -X_OUT, X_ON), via(2, -X_OUT, Y_OUTP)
hbus(Y_OUTN, -X_ON, X_OUT), via(2, X_OUT, Y_OUTN)

# MRZ1 (left, mirrored) and MRZ2: seven fingers 5u x 2u (the bias cell's replica finger), strips z x z x z x z x,
# gate vrz
MRZ_NG = 7
mrz_ups, mrz_tap, _, _ = channel(YB + 5.0, 2, 1)
for sx in (-1, 1):
    m = Mos("nmos", 5.0, 2.0, MRZ_NG, X_ZB + 1.7, YB, mirror=sx < 0)
    yz, yx = mrz_ups
    for i in range(MRZ_NG + 1):
        m.up(i, yz if i % 2 == 0 else yx)
    hbus(yz, sx * X_ZB, m.strip(MRZ_NG - 1)), via(2, sx * X_ZB, yz)
    hbus(yx, m.strip(1), m.strip(MRZ_NG)), via(2, sx * X_X1, yx)
    for j in range(MRZ_NG):
        m.gate_down(j, YB - 1.0)
    hbus(YB - 1.0, m.gate(0), m.gate(MRZ_NG - 1))
    vtrack(m.gate(0), YB - 1.0, Y_VRZ)
    via(2, m.gate(0), YB - 1.0), via(2, m.gate(0), Y_VRZ)
    ptap_row(*sorted((sx * EDGE, sx * (X_ZB + 1.2))), mrz_tap)
    x_vrz = abs(m.gate(0))
taps.append(mrz_tap)
hbus(Y_VRZ, -x_vrz, x_vrz)
label("Metal2", "vrz", 0.0, Y_VRZ)

# ======== Row C: MLC1/MLC2, one 26u x 1u finger a PCell (strips lp outp / ln outn), gate vcn =========
Y_TAP_AC = Y_CD + MHD + 1.6
ptap_row(-EDGE, EDGE, Y_TAP_AC), taps.append(Y_TAP_AC)
YC0 = Y_TAP_AC + TAP + 0.25 + 1.15
Y_VCN = YC0 - 1.0
WC, LC = 26.0, 1.0                          # MLC finger width and length; two fingers a device
ONE, GAP_C = LC + 0.38 + 0.3, 0.6           # a one-finger PCell's width; the space between two
# slots from the left: dummy, A, B | A, B, dummy (A = MLC1): the left three drawn, the right three their
# mirror images (the mirror maps MLC1 onto MLC2); strip 0 is the source (lp, ln), strip 1 the drain
x_slots = [-(6 * ONE + 5 * GAP_C) / 2 + j * (ONE + GAP_C) for j in range(3)]
dummies_c, c_fingers = [], []               # c_fingers: (finger, is MLC1)
for j, what in enumerate(["dummy", "A", "B"]):
    for mirror in (False, True):
        finger = Mos("nmos", WC, LC, 1, x_slots[j], YC0, mirror=mirror)
        if what == "dummy":
            dummies_c.append(finger)
        else:
            c_fingers.append((finger, (what == "A") != mirror))
(Y_LP_C, Y_LN_C, Y_OUTP_C, Y_OUTN_C), tap_c, Y_NEXT, _ = channel(YC0 + WC, 4, 1)
for finger, one in c_fingers:
    finger.up(0, Y_LP_C if one else Y_LN_C)
    finger.up(1, Y_OUTP_C if one else Y_OUTN_C)
    finger.gate_down(0, Y_VCN)
for d in dummies_c:
    d.up(0, tap_c + TAP / 2, bus=False), d.up(1, tap_c + TAP / 2, bus=False)
    d.gate_down(0, Y_TAP_AC + TAP / 2, bus=False)
gates_c = sorted(finger.gate(0) for finger, _ in c_fingers)
hbus(Y_VCN, gates_c[0], gates_c[-1])
label("Metal2", "vcn", gates_c[0], Y_VCN)
for one, y, track in ((True, Y_LP_C, -X_LP), (False, Y_LN_C, X_LP), (True, Y_OUTP_C, -X_OUT), (False, Y_OUTN_C, X_OUT)):
    xs = [finger.strip(0 if y in (Y_LP_C, Y_LN_C) else 1) for finger, side in c_fingers if side == one] + [track]
    hbus(y, min(xs), max(xs)), via(2, track, y)
ptap_row(-EDGE, EDGE, tap_c), taps.append(tap_c)
X_TIE_C = -x_slots[0] + 1.0                 # a tie column each side of the row: the 26u fingers' middles lie
for sx in (-1, 1):                          # 14 um from the tie rows above and below
    x1, x2 = sorted((sx * X_TIE_C, sx * (X_TIE_C + TAP)))
    place(pcell("ptap1", w=f"{TAP:g}u", l=f"{tap_c - Y_TAP_AC - TAP - 0.6:.3f}u"), x1, Y_TAP_AC + TAP + 0.3)
    rect("Activ", x1, Y_TAP_AC, x2, tap_c + TAP)                  # its diffusion joins the rows' (no contacts
    rect("pSD", x1 - 0.03, Y_TAP_AC - 0.03, x2 + 0.03, tap_c + TAP + 0.03)   # in the joins: no pSD notch)
    rect("Metal1", x1 + 0.1, Y_TAP_AC + 0.1, x2 - 0.1, tap_c + TAP - 0.1)

# ======== Rows F: the NMOS mirror family (MB0 4, MT 18, ML1 13, ML2 13 fingers of 4u x 8u, gate ib) ===
# Each unit is two fingers around one drain; sources are vss. Five rows of five units (the middle row three,
# with one ML1 finger on its left drain end and one ML2 finger on its right, 13 being odd, and separate end
# dummies); the other rows have a dummy finger at each end. Units mirror onto units of the same device (MT,
# MB0) or of its partner (ML1 <-> ML2); rows 1 and 5, 2 and 4 mirror each other's ML1/ML2 too, so every
# device has its centroid at the array's centre in y, and MT, MB0 and ML1 against ML2 also in x.
VERT = {"lp": [-X_LP], "ln": [X_LP], "ib": [X_IB], "tail": [-X_TAIL, X_TAIL]}
FAMILY = [(["lp", "ln", "tail", "lp", "ln"], False),      # from the bottom: ML1 ML2 MT ML1 ML2
          (["lp", "tail", "ib", "tail", "ln"], False),    # ML1 MT MB0 MT ML2
          (["tail"] * 3, True),                           # (ML1) MT MT MT (ML2)
          (["ln", "tail", "ib", "tail", "lp"], False),    # ML2 MT MB0 MT ML1
          (["ln", "lp", "tail", "ln", "lp"], False)]      # ML2 ML1 MT ML2 ML1
y0 = Y_NEXT
bus_ys = {}                                       # net -> ys of its buses, for the vertical tracks
gate_ys = []
for n, (units, ends) in enumerate(FAMILY):
    ng = 2 * len(units) + 2
    row = Mos("nmos", 4.0, 8.0, ng, -(ng * 8.38 + 0.3) / 2, y0)
    nets = {2 + 2 * u: net for u, net in enumerate(units)}
    if ends:
        nets[0], nets[ng] = "lp", "ln"
    order = [net for net in ("lp", "ln", "ib", "tail") if net in nets.values()]
    last = n == len(FAMILY) - 1
    ups, tap_y, y_next, downs = channel(row.top, len(order), 3 if last else 1)
    y_bus = dict(zip(order, ups))
    below = taps[-1] + TAP / 2
    for i in range(ng + 1):
        if i in nets:
            row.up(i, y_bus[nets[i]])
        else:
            row.up(i, tap_y + TAP / 2, bus=False)
    for j in range(ng):
        if not ends and j in (0, ng - 1):
            row.gate_down(j, below, bus=False)
        else:
            row.gate_down(j, y0 - 1.0)
    first = 0 if ends else 1
    hbus(y0 - 1.0, row.gate(first), row.gate(ng - 1 - first))
    gate_ys.append(y0 - 1.0)
    for net, y in y_bus.items():
        xs = [row.strip(i) for i, one in nets.items() if one == net] + VERT[net]
        hbus(y, min(xs), max(xs))
        for x in VERT[net]:
            via(2, x, y)
        bus_ys.setdefault(net, []).append(y)
    if ends:
        for sx in (-1, 1):
            dummy = Mos("nmos", 4.0, 8.0, 1, row.width / 2 + 0.5, y0, mirror=sx < 0)
            dummy.up(0, tap_y + TAP / 2, bus=False), dummy.up(1, tap_y + TAP / 2, bus=False)
            dummy.gate_down(0, below, bus=False)
    ptap_row(-EDGE, EDGE, tap_y), taps.append(tap_y)
    y0 = y_next
YD0, (_, Y_INP, Y_INN) = y0, downs  # the nearest slot stays free
for x in VERT["ib"]:
    vtrack(x, min(gate_ys), max(gate_ys + bus_ys["ib"]))
    for y in gate_ys:
        via(2, x, y)
label("Metal3", "ib", X_IB, (gate_ys[0] + gate_ys[1]) / 2)
for net in ("lp", "ln"):
    x = VERT[net][0]
    vtrack(x, Y_LP_C if net == "lp" else Y_LN_C, max(bus_ys[net]))

# ======== Row D: input pair ABBA ABBA (strips x1 t x2 t x1 t x2 t x1), 12u fingers, a dummy at each end
pair = Mos("nmos", 12.0, 4.0, 8, -17.67, YD0)
(Y_TAIL, Y_X1_D, Y_X2_D), tap_d, _, _ = channel(pair.top, 3, 1)
for i, net in enumerate(["x1", "t", "x2", "t", "x1", "t", "x2", "t", "x1"]):
    pair.up(i, {"x1": Y_X1_D, "x2": Y_X2_D, "t": Y_TAIL}[net])
for j, gate in enumerate("ABBAABBA"):
    pair.gate_down(j, Y_INP if gate == "A" else Y_INN)
hbus(Y_INP, pair.gate(0) - 3.0, pair.gate(7))
hbus(Y_INN, pair.gate(0), pair.gate(7) + 3.0)
label("Metal2", "inp", pair.gate(0) - 3.0, Y_INP)
label("Metal2", "inn", pair.gate(7) + 3.0, Y_INN)
hbus(Y_TAIL, pair.strip(1), pair.strip(7))
for x in VERT["tail"]:
    via(2, x, Y_TAIL)
    vtrack(x, min(bus_ys["tail"]), Y_TAIL)
hbus(Y_X1_D, -X_X1, X_X1), hbus(Y_X2_D, -X_X1, X_X1)
via(2, -X_X1, Y_X1_D), via(2, X_X1, Y_X2_D)
for sx in (-1, 1):
    dummy = Mos("nmos", 12.0, 4.0, 1, 18.17, YD0, mirror=sx < 0)
    dummy.up(0, tap_d + TAP / 2, bus=False), dummy.up(1, tap_d + TAP / 2, bus=False)
    dummy.gate_down(0, taps[-1] + TAP / 2, bus=False)
ptap_row(-EDGE, EDGE, tap_d), taps.append(tap_d)

# ======== Row E: PMOS in one NWell with an ntap ring; the loads in two rows =====================
# Row E0: MC1/MC2, ten 6u x 4u fingers (the DDA diode MA's finger) in one PCell, drains on the even strips 0..10
# x1 x2 x1 x2 x1 x2 (the end strips serve one finger each): fingers A B B A A B B A A B (A = MC1), five each,
# the mirror maps A onto B. Row E1: MF1/MF2, six 2u x 4u fingers (MPB's finger), drains x1 x2 x1 x2:
# A B B A A B, three each. A separate dummy finger at each end of both rows (0.7 um off: pSD spacing); an ntap
# row above each row takes its sources (vdd); M3/M4 lie beside row E0.
Y_NW = tap_d + TAP + 1.5
RING_X = 47.0
ring_bottom = Y_NW + 0.5
YE0 = ring_bottom + TAP + 0.25 + 1.15 + PITCH
Y_XG = YE0 - 1.0
LOADS = [(6.0, ["x1", "x2"] * 3, "cma"), (2.0, ["x1", "x2"] * 2, "pb")]   # finger width, drains, gate
y0, below = YE0, ring_bottom
for k, (ws, drains, gate) in enumerate(LOADS):
    ng = 2 * (len(drains) - 1)
    array = Mos("pmos", ws, 4.0, ng, -(ng * 4.38 + 0.3) / 2, y0)
    ys = {"x1": array.top + 0.6, "x2": array.top + 0.6 + PITCH}
    if k == 0:
        Y_OUT_E = array.top + 0.6 + 2 * PITCH
    ntap_y = array.top + 0.6 + (2 if k == 0 else 1) * PITCH + W / 2 + 0.45
    y_gate = y0 - 1.0 - (k == 0) * PITCH                          # row E0: below M3/M4's gate bus
    for i in range(ng + 1):
        if i % 2 == 0:
            array.up(i, ys[drains[i // 2]])
        else:
            array.up(i, ntap_y + TAP / 2, bus=False)
    for j in range(ng):
        array.gate_down(j, y_gate)
    hbus(y_gate, array.gate(0), array.gate(ng - 1))
    label("Metal2", gate, array.gate(0), y_gate)
    for sx in (-1, 1):
        dummy = Mos("pmos", ws, 4.0, 1, array.width / 2 + 0.7, y0, mirror=sx < 0)
        dummy.up(0, ntap_y + TAP / 2, bus=False), dummy.up(1, ntap_y + TAP / 2, bus=False)
        dummy.gate_down(0, below + TAP / 2, bus=False)
    hbus(ys["x1"], -X_X1, X_X1), hbus(ys["x2"], -X_X1, X_X1)
    via(2, -X_X1, ys["x1"]), via(2, X_X1, ys["x2"])
    if k < len(LOADS) - 1:              # the ntap row between two rows (the ring's sides hold its ends)
        ntap(-RING_X + TAP + 0.3, ntap_y, RING_X - TAP - 0.3, ntap_y + TAP)
        rect("Metal1", -RING_X + 0.1, ntap_y + 0.1, RING_X - 0.1, ntap_y + TAP - 0.1)
    if k == 0:
        row0_ntap = ntap_y
    below = ntap_y
    y0 = ntap_y + TAP + 0.25 + 1.15
ring_top, Y_X2_TOP = ntap_y, ys["x2"]
for sx in (-1, 1):                      # M3 (left, mirrored) and M4: 13 fingers 1u x 0.5u, beside array row 0
    m = Mos("pmos", 1.0, 0.5, 13, 32.31, YE0, mirror=sx < 0)
    for i in range(14):
        if i % 2:
            m.up(i, Y_OUT_E)
        else:
            m.up(i, row0_ntap + TAP / 2, bus=False)
    for j in range(13):
        m.gate_down(j, Y_XG)
    hbus(Y_XG, m.gate(0), sx * X_X1), via(2, sx * X_X1, Y_XG)
    hbus(Y_OUT_E, m.strip(1), sx * X_OUT), via(2, sx * X_OUT, Y_OUT_E)
# the ring: bottom and top rows, and the sides between them
ntap(-RING_X, ring_bottom, RING_X, ring_bottom + TAP)
ntap(-RING_X, ring_top, RING_X, ring_top + TAP)
for sx in (-1, 1):
    x1, x2 = sorted((sx * RING_X, sx * (RING_X - TAP)))
    ntap(x1, ring_bottom + TAP + 0.3, x2, ring_top - 0.3)
    rect("Metal1", x1 + 0.1, ring_bottom + 0.1, x2 - 0.1, ring_top + TAP - 0.1)
rect("NWell", -RING_X - 0.5, Y_NW, RING_X + 0.5, ring_top + TAP + 0.5)
via(1, 0.0, ring_top + TAP / 2)
hbus(ring_top + TAP / 2, -1.0, 1.0)
label("Metal2", "vdd", 0.0, ring_top + TAP / 2)

# ======== Long tracks: x1/x2 and outp/outn trunks, vss trunks with a tie at every ptap row ===
for sx in (-1, 1):
    vtrack(sx * X_X1, mrz_ups[1], Y_X2_TOP)
    vtrack(sx * X_OUT, Y_OUTP, Y_OUT_E)
    vtrack(sx * X_VSS, TAP / 2, taps[-1] + TAP / 2)
    for y in taps:
        stack(sx * X_VSS, y + TAP / 2, "Metal1", "Metal3")
    ymid = (taps[3] + taps[4]) / 2
    label("Metal3", "x1" if sx < 0 else "x2", sx * X_X1, ymid)
    label("Metal3", "outp" if sx < 0 else "outn", sx * X_OUT, ymid)
label("Metal3", "vss", -X_VSS, ymid)


def main(argv):
    png = None
    if "--png" in argv:
        k = argv.index("--png")
        png = argv[k + 1]
        argv = argv[:k] + argv[k + 2:]
    gds = argv[0] if argv else "build/gds/ota_core.gds"
    os.makedirs(os.path.dirname(gds) or ".", exist_ok=True)
    ly.write(gds)
    box = top.dbbox()
    print(f"ota_core: {box.width():.2f} x {box.height():.2f} um -> {gds}")
    if png:
        import klayout.lay as lay
        view = lay.LayoutView()
        view.load_layout(gds, True)
        view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
        view.max_hier()
        view.zoom_fit()
        view.save_image(png, 640, 640)
        print(f"ota_core: picture -> {png}")


if __name__ == "__main__":
    main(sys.argv[1:])
