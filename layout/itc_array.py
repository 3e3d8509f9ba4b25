# ---------------------------------------------------------------------------
# itc_array.py    drawn eight-channel converter array
# ---------------------------------------------------------------------------
"""$PYTHON_EXE layout/itc_array.py [GDS]

Writes the converter array (default build/gds/itc_array.gds) from the
device table below. Rule values come from the kit's KLayout deck
(sky130A_mr.drc) and Magic's technology file (sky130A.tech).
"""

import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db

# ---------------------------------------------------------------------------
# Channel devices
# ---------------------------------------------------------------------------
# Sizes as in circuit/itc_mirror.spice, itc_integrator.spice and
# itc_detector.spice. One copier's devices serve A and B alike.

DEVICES = {
    # name     model        W      L
    "XM":     ("pfet",      40.0,  2.0),
    "XC":     ("pfet_lvt",  4.0,   0.5),
    "XSI":    ("nfet",      2.0,   0.5),
    "XSD":    ("nfet",      0.84,  0.15),
    "XSDD":   ("nfet",      0.42,  0.15),
    "XSO":    ("nfet_lvt",  1.0,   0.5),
    "XMRST":  ("nfet",      0.6,   0.15),
    "XMN1":   ("nfet",      2.0,   3.0),
    "XMP1":   ("pfet",      0.42,  4.0),
    "XMN2":   ("nfet",      0.65,  0.15),
    "XMP2":   ("pfet",      1.3,   0.15),
}
RAMP_CAP = 8.5          # cap_mim_m3_1, W = L

# Copier row, left to right: both copiers' XM as fingers of one diffusion,
# gate-tied dummies at the ends. A finger's gate is contacted above the row
# (hold node of A) or below it (hold node of B).
FINGERS = [
    # copier   gate contact
    ("dummy",  "both"),
    ("A",      "top"),
    ("A",      "top"),
    ("B",      "bottom"),
    ("B",      "bottom"),
    ("B",      "bottom"),
    ("B",      "bottom"),
    ("A",      "top"),
    ("A",      "top"),
    ("dummy",  "both"),
]

# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------

CHANNELS = 8
# Buses on met3, left to right. The supplies lie beside the IIN spine, so
# that A's and B's phase lines couple to the pin alike.
BUS_NETS = ["SIA", "SIB", "SOA", "SOB", "SDA", "SDB", "SDAN", "SDBN",
            "RST", "VBPC", "VDD", "VSS"]
# Tracks above copier A's switches (below B's, mirrored), nearest first.
# The first slot shields the switches' outputs from the phase lines.
TRACKS = [
    # A        B        reaches
    ("VSS",    "VSS",   "end"),
    ("SOA",    "SOB",   "XSO"),
    ("SIA",    "SIB",   "XSI"),
    ("SDA",    "SDB",   "XSD"),
    ("SDAN",   "SDBN",  "XSDD"),
    ("RST",    "VSS",   "XMRST"),
]

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
TEXT_LAYERS = {"met2": (69, 5), "met3": (70, 5)}

# ---------------------------------------------------------------------------
# Dimensions in um
# ---------------------------------------------------------------------------

CONTACT = 0.17          # licon and mcon
CONTACT_PITCH = 0.34    # licon.2
MCON_PITCH = 0.36       # ct.2
SD = 0.29               # diffusion beyond the gate: 0.055 + licon + 0.065
LICON_GATE = 0.055      # licon.11
POLY_END = 0.13         # poly.8
HEAD = 0.30             # gate contact from the diffusion edge, over licon.9 and li.3
GATE_BAR = 0.80         # copier gate bar from the row's diffusion, beyond the VDD line
LID = 3.00              # VDD m1 over each edge of the copier row, into the row
SLOT = 0.45             # half width of a slot in it, over m1.3ab
DEVICE_GAP = 0.90       # diffusion to diffusion beside a gate contact
STRIP = 0.34            # shared diffusion between copier fingers
OUTER = 0.29            # diffusion beyond the outer fingers
COLUMN = 0.26           # met1 over a strip, wide enough for via.4a
STUB = 0.29             # m1 stub width
TRACK = 0.32            # m2 track width
TRACK_PITCH = 0.50
BUS = 0.60
BUS_PITCH = 1.20
BUS_X0 = 0.90           # first bus centre; IIN labels sit left of it
TAP = 0.41              # licon plus 0.12 on both sides (licon.7)
WELL_MARGIN = 0.30
PLATE_MARGIN = 0.35     # bottom plate beyond the capm
LANDING = 0.60          # met3 under the ramp's via3
RAMP_GAP = 2.25         # ramp spine beyond the copier row's well, away from A's outer fingers

# centre lines of the met2 lines over the copier row
Y_VDD = 1.00
Y_VBPC = 1.60


def dbu(value):
    return int(round(value * 200)) * 5


def snap(value):
    return round(value * 200) / 200


# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(
            db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2))))

    def text(self, layer, x, y, name):
        index = self.layout.layer(*TEXT_LAYERS[layer])
        self.cell.shapes(index).insert(db.Text(name, db.Trans(dbu(x), dbu(y))))


class Half:
    """A channel's half, drawn upwards; sign -1 mirrors it below the centre."""

    def __init__(self, canvas, sign):
        self.canvas = canvas
        self.sign = sign

    def box(self, layer, x1, y1, x2, y2):
        self.canvas.box(layer, x1, self.sign * y1, x2, self.sign * y2)


def square(canvas, layer, x, y, size):
    canvas.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(canvas, x, y):
    """via with m1 and m2 pads."""
    square(canvas, "via", x, y, 0.15)
    canvas.box("met1", x - STUB / 2, y - 0.16, x + STUB / 2, y + 0.16)
    canvas.box("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(canvas, x, y):
    square(canvas, "via2", x, y, 0.20)


def stack(canvas, x, y, top):
    """Vias from m1 up to met3 or met4 at one point."""
    via1(canvas, x, y)
    canvas.box("met2", x - 0.25, y - 0.16, x + 0.25, y + 0.16)
    via2(canvas, x, y)
    if top == "met4":
        square(canvas, "met3", x, y, LANDING)
        square(canvas, "via3", x, y, 0.20)
        square(canvas, "met4", x, y, 0.40)


def tie(canvas, x, y):
    """mcon and m1 pad on li."""
    square(canvas, "mcon", x, y, CONTACT)
    canvas.box("met1", x - STUB / 2, y - 0.145, x + STUB / 2, y + 0.145)


def stub(canvas, x, y1, y2):
    canvas.box("met1", x - STUB / 2, min(y1, y2), x + STUB / 2, max(y1, y2))


def track(canvas, x1, x2, y):
    canvas.box("met2", min(x1, x2), y - TRACK / 2, max(x1, x2), y + TRACK / 2)


def contact_row(canvas, x1, x2, y, metal=True):
    """licon and li along [x1, x2] at licon bottom y, with mcon and m1 if metal."""
    count = max(1, int((x2 - x1 - CONTACT) / CONTACT_PITCH + 1e-6) + 1)
    span = (count - 1) * CONTACT_PITCH + CONTACT
    start = snap(0.5 * (x1 + x2 - span))
    for index in range(count):
        x = start + index * CONTACT_PITCH
        canvas.box("licon", x, y, x + CONTACT, y + CONTACT)
    canvas.box("li", start - 0.085, y, start + span + 0.085, y + CONTACT)
    if not metal:
        return

    mcons = max(1, int((span - CONTACT) / MCON_PITCH + 1e-6) + 1)
    mspan = (mcons - 1) * MCON_PITCH + CONTACT
    mstart = snap(start + 0.5 * (span - mspan))
    for index in range(mcons):
        x = mstart + index * MCON_PITCH
        canvas.box("mcon", x, y, x + CONTACT, y + CONTACT)
    canvas.box("met1", mstart - 0.06, y - 0.03, mstart + mspan + 0.06, y + CONTACT + 0.03)


def contact_column(canvas, x, y1, y2):
    """licon, li, mcon and m1 down a strip centred on x, from y1 to y2."""
    count = max(1, int((y2 - y1 - CONTACT) / CONTACT_PITCH + 1e-6) + 1)
    span = (count - 1) * CONTACT_PITCH + CONTACT
    start = snap(0.5 * (y1 + y2 - span))
    for index in range(count):
        y = start + index * CONTACT_PITCH
        canvas.box("licon", x - CONTACT / 2, y, x + CONTACT / 2, y + CONTACT)
    canvas.box("li", x - CONTACT / 2, start - 0.08, x + CONTACT / 2, start + span + 0.08)

    mcons = max(1, int((span - CONTACT) / MCON_PITCH + 1e-6) + 1)
    mspan = (mcons - 1) * MCON_PITCH + CONTACT
    mstart = snap(start + 0.5 * (span - mspan))
    for index in range(mcons):
        y = mstart + index * MCON_PITCH
        canvas.box("mcon", x - CONTACT / 2, y, x + CONTACT / 2, y + CONTACT)
    canvas.box("met1", x - COLUMN / 2, mstart - 0.06, x + COLUMN / 2, mstart + mspan + 0.06)


def mos(canvas, name, x0, y0, head="right", metal=(True, True)):
    """One device of the table, W along x, current running upwards.

    Returns the centres of its bottom row, top row and gate contact.
    """
    model, w, l = DEVICES[name]
    height = 2 * SD + l
    canvas.box("diff", x0, y0, x0 + w, y0 + height)

    # gate and its contact head
    yc = snap(y0 + SD + l / 2)
    if head == "right":
        hx = x0 + w + HEAD
        canvas.box("poly", x0 - POLY_END, y0 + SD, hx + CONTACT + 0.08, y0 + SD + l)
    else:
        hx = x0 - HEAD - CONTACT
        canvas.box("poly", hx - 0.08, y0 + SD, x0 + w + POLY_END, y0 + SD + l)
    canvas.box("poly", hx - 0.08, yc - 0.135, hx + CONTACT + 0.08, yc + 0.135)
    canvas.box("licon", hx, yc - 0.085, hx + CONTACT, yc + 0.085)
    canvas.box("npc", hx - 0.10, yc - 0.185, hx + CONTACT + 0.10, yc + 0.185)
    canvas.box("li", hx - 0.085, yc - 0.085, hx + CONTACT + 0.085, yc + 0.085)
    canvas.box("mcon", hx, yc - 0.085, hx + CONTACT, yc + 0.085)
    canvas.box("met1", hx - 0.06, yc - 0.115, hx + CONTACT + 0.06, yc + 0.115)

    # source and drain rows
    bottom = y0 + SD - LICON_GATE - CONTACT
    top = y0 + SD + l + LICON_GATE
    contact_row(canvas, x0 + 0.06, x0 + w - 0.06, bottom, metal[0])
    contact_row(canvas, x0 + 0.06, x0 + w - 0.06, top, metal[1])

    if model.endswith("_lvt"):
        canvas.box("lvtn", x0 - 0.18, y0 - 0.18, x0 + w + 0.18, y0 + height + 0.18)

    centre = snap(x0 + w / 2)
    return ((centre, bottom + CONTACT / 2), (centre, top + CONTACT / 2),
            (hx + CONTACT / 2, yc))


def implant(canvas, kind, x1, y1, x2, y2):
    canvas.box("nsdm" if kind == "n" else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)


def device_implant(canvas, kind, name, x0, y0):
    """Implant around one device of the table drawn at x0, y0."""
    implant(canvas, kind, x0, y0, x0 + DEVICES[name][1], y0 + device_height(name))


def tap_strip(canvas, x1, x2, y, kind):
    """Tap row from x1 to x2 at bottom y; kind 'n' (in a well) or 'p'. Returns li centre."""
    canvas.box("tap", x1, y, x2, y + TAP)
    count = int((x2 - x1 - 0.24 - CONTACT) / 0.51) + 1
    for index in range(count):
        x = x1 + 0.12 + index * 0.51
        canvas.box("licon", x, y + 0.12, x + CONTACT, y + 0.12 + CONTACT)
    centre = y + TAP / 2
    canvas.box("li", x1, centre - 0.125, x2, centre + 0.125)
    implant(canvas, kind, x1, y, x2, y + TAP)
    return centre


def tap_column(canvas, x1, y1, y2):
    """ntap column at left edge x1 from y1 to y2, with m1 down its length."""
    canvas.box("tap", x1, y1, x1 + TAP, y2)
    contact_column(canvas, x1 + TAP / 2, y1 + 0.12 - 0.05, y2 - 0.12 + 0.05)
    implant(canvas, "n", x1, y1, x1 + TAP, y2)


# ---------------------------------------------------------------------------
# Copier row
# ---------------------------------------------------------------------------

def finger_width():
    per_copier = [sum(1 for copier, _ in FINGERS if copier == name) for name in "AB"]
    if per_copier[0] != per_copier[1] or not per_copier[0]:
        raise SystemExit(f"copier row holds {per_copier[0]} A and {per_copier[1]} B fingers")
    return snap(DEVICES["XM"][1] / per_copier[0])


def strip_nets():
    """Net of each diffusion strip, left to right: 'VDD', 'A' or 'B' (a copier's drain).

    Neighbouring fingers of one copier share their drain, and fingers of
    different copiers share a VDD strip.
    """
    strips = ["VDD"]
    for index, (copier, _) in enumerate(FINGERS):
        left = strips[-1]
        if copier == "dummy":
            if left != "VDD":
                raise SystemExit(f"dummy finger {index} sits on a drain strip")
            strips.append("VDD")
        elif left == "VDD":
            strips.append(copier)
        elif left == copier:
            strips.append("VDD")
        else:
            raise SystemExit(f"finger {index} of copier {copier} meets the drain of {left}")
    if strips[-1] != "VDD":
        raise SystemExit("the copier row ends on a drain strip")
    return strips


def copier_row(canvas, plan, dummy):
    """Fingers, gate bars, strip columns and their vias. Returns each strip's centre and net."""
    l = DEVICES["XM"][2]
    half = plan.wf / 2
    x0, x1 = plan.x_row, plan.x_row_end
    canvas.box("diff", x0, -half, x1, half)
    implant(canvas, "p", x0, -half, x1, half)

    pitch = l + STRIP
    gates = [x0 + OUTER + index * pitch for index in range(len(FINGERS))]
    strips = [x0 + OUTER / 2 + 0.005] + [x + l + STRIP / 2 for x in gates[:-1]] + [x1 - OUTER / 2 - 0.005]

    # fingers and gate contacts, above the row for A and below it for B. A
    # VDD li line along each edge ties the dummies' gates and lies between
    # the gate bar and the other copier's poly ends.
    shield_y = half + HEAD
    bar_y = half + GATE_BAR
    heads = {1: [], -1: []}
    for index, ((copier, contact), x) in enumerate(zip(FINGERS, gates)):
        sides = {"top": [1], "bottom": [-1], "both": [1, -1]}[contact]
        licon_y = shield_y if copier == "dummy" else bar_y
        y_hi = licon_y + CONTACT + 0.08 if 1 in sides else half + POLY_END
        y_lo = -(licon_y + CONTACT + 0.08) if -1 in sides else -half - POLY_END
        canvas.box("poly", x, y_lo, x + l, y_hi)
        count = max(1, int((l - 0.13 - CONTACT) / CONTACT_PITCH + 1e-6) + 1)
        span = (count - 1) * CONTACT_PITCH + CONTACT
        start = snap(x + 0.5 * (l - span))
        for sign in sides:
            side = Half(canvas, sign)
            for k in range(count):
                xl = start + k * CONTACT_PITCH
                side.box("licon", xl, licon_y, xl + CONTACT, licon_y + CONTACT)
            heads[sign].append((copier, start - 0.08, start + span + 0.08))

    # both gate bars span every live head, so that A and B are drawn alike
    live = [h for sign in (1, -1) for h in heads[sign] if h[0] != "dummy"]
    bar = (min(h[1] for h in live), max(h[2] for h in live))
    edge = (strips[0] - CONTACT / 2, strips[-1] + CONTACT / 2)
    for sign in (1, -1):
        side = Half(canvas, sign)
        side.box("npc", x0 + OUTER - 0.05, shield_y - 0.10, x1 - OUTER + 0.05, bar_y + CONTACT + 0.10)
        side.box("li", edge[0], shield_y, edge[1], shield_y + CONTACT)
        # the end cells tie their gate bars to VDD as well
        top = bar_y + CONTACT if dummy else shield_y + CONTACT
        for strip in (strips[0], strips[-1]):
            side.box("li", strip - CONTACT / 2, 0, strip + CONTACT / 2, top)
        x_bar = edge if dummy else bar
        side.box("li", x_bar[0], bar_y, x_bar[1], bar_y + CONTACT)

    # VDD m1 lid over each edge of the row, slotted for the drain columns.
    # One copier's drain line crosses the other's fingers, and without the
    # lid its fringe reaches their gates up to 3 um into the row.
    nets = strip_nets()
    lid = min(LID, half - Y_VDD - 0.6)
    for copier, sign in (("A", 1), ("B", -1)):
        side = Half(canvas, sign)
        slots = [x for x, net in zip(strips, nets) if net == copier and not dummy]
        left = strips[0] - COLUMN / 2
        for x in slots + [strips[-1] + COLUMN / 2 + SLOT]:
            side.box("met1", left, half - lid, x - SLOT, bar_y + CONTACT + 0.10)
            left = x + SLOT

    # strip contacts and their vias to the lines over the row
    for x, net in zip(strips, nets):
        # a drain column stops short of the lid on the far edge
        low, high = -half + 0.12, half - 0.12
        if net == "A" and not dummy:
            low += lid + 0.4
        elif net == "B" and not dummy:
            high -= lid + 0.4
        contact_column(canvas, x, low, high)
        if net == "VDD" or dummy:
            via1(canvas, x, Y_VDD)
            via1(canvas, x, -Y_VDD)
        else:
            side = Half(canvas, 1 if net == "A" else -1)
            side.box("met1", x - COLUMN / 2, 0, x + COLUMN / 2, plan.y_m)
            via1(side, x, plan.y_m)
    return dict(zip(strips, nets))


# ---------------------------------------------------------------------------
# Channel plan
# ---------------------------------------------------------------------------

def device_height(name):
    return 2 * SD + DEVICES[name][2]


def head_reach(name):
    """Right end of a right-hand gate head, from the diffusion's left edge."""
    return DEVICES[name][1] + HEAD + CONTACT + 0.08


def make_plan():
    plan = SimpleNamespace()
    plan.wf = finger_width()
    plan.yb = plan.wf / 2
    l = DEVICES["XM"][2]
    fingers = len(FINGERS)

    # columns, left to right
    plan.bus_x = {net: BUS_X0 + index * BUS_PITCH for index, net in enumerate(BUS_NETS)}
    plan.x_iin = snap(max(plan.bus_x.values()) + BUS / 2 + 1.0)
    plan.x_left = snap(plan.x_iin + 1.2)
    plan.x_source = snap(plan.x_left + DEVICES["XC"][1] / 2 + 1.0)
    plan.x_vbpc = snap(plan.x_left + DEVICES["XC"][1] + HEAD + CONTACT / 2)
    plan.x_tap_left = snap(plan.x_left + head_reach("XC") + 0.55)
    plan.x_row = snap(plan.x_tap_left + TAP + 0.50)
    plan.x_row_end = snap(plan.x_row + 2 * OUTER + fingers * l + (fingers - 1) * STRIP)
    plan.x_tap_right = snap(plan.x_row_end + 0.50)
    plan.well = (snap(plan.x_left - WELL_MARGIN), snap(plan.x_tap_right + TAP + WELL_MARGIN))
    plan.x_ramp = snap(plan.well[1] + RAMP_GAP)
    plan.x_mrst = snap(plan.x_ramp + 1.0)
    plan.x_so = snap(plan.x_row_end - 2.0)
    plan.x_detector = snap(plan.x_ramp + 2.8)
    plan.x_inverter = snap(plan.x_detector + max(DEVICES["XMN1"][1], DEVICES["XMP1"][1]) + 1.5)
    plan.x_detector_end = snap(plan.x_inverter + max(DEVICES["XMP2"][1], DEVICES["XMN2"][1]))
    plan.x_detector_vdd = snap(plan.x_detector_end + 0.8)
    plan.x_cap = snap(plan.x_ramp + 2.6)
    plan.plate = (snap(plan.x_cap - PLATE_MARGIN), snap(plan.x_cap + RAMP_CAP + PLATE_MARGIN))
    plan.width = snap(plan.plate[1] + 0.6)

    # hold switches, centred on the row
    w_sdd, w_sd = DEVICES["XSDD"][1], DEVICES["XSD"][1]
    span = 0.35 + w_sdd + DEVICE_GAP + head_reach("XSD")
    plan.x_sdd = snap(0.5 * (plan.x_row + plan.x_row_end) - 0.5 * span + 0.35)
    plan.x_sd = snap(plan.x_sdd + w_sdd + DEVICE_GAP)

    # levels of the upper half, from the centre line up. A copier's drain
    # line runs just outside the row, over the VDD line.
    plan.y_source = 2.15
    plan.y_xc = snap(plan.y_source - 0.15)
    plan.y_m = snap(plan.yb + HEAD + CONTACT / 2)
    plan.y_well = snap(plan.yb + 0.30)
    plan.y_hold = snap(plan.yb + GATE_BAR + 0.60)
    plan.y_shield = snap(plan.y_hold + max(device_height("XSD"), device_height("XSDD")) + 0.47)
    plan.y_dline = snap(plan.y_shield + TAP + 0.39)
    plan.y_row = snap(plan.y_dline + 0.30)
    row_top = plan.y_row + max(device_height("XSI"), device_height("XSO"))
    plan.y_tracks = [snap(row_top + 0.52 + index * TRACK_PITCH) for index in range(len(TRACKS))]
    plan.y_edge = snap(plan.y_tracks[-1] + 0.605)
    plan.pitch = 2 * plan.y_edge
    if plan.y_xc + device_height("XC") + 0.18 > plan.yb:
        raise SystemExit("the cascodes do not fit beside the copier row")
    return plan


# ---------------------------------------------------------------------------
# Channel cell
# ---------------------------------------------------------------------------

def draw_supplies(canvas, plan, dummy):
    """Well, taps, VDD lines and the bottom plate column."""
    canvas.box("nwell", plan.well[0], -plan.y_well, plan.well[1], plan.y_well)
    tap_y = plan.yb - 0.4
    for x in (plan.x_tap_left, plan.x_tap_right):
        tap_column(canvas, x, -tap_y, tap_y)
        for y in (Y_VDD, -Y_VDD):
            via1(canvas, x + TAP / 2, y)
    for sign in (1, -1):
        reach = plan.x_detector_vdd if sign > 0 and not dummy else plan.x_tap_right + TAP
        track(canvas, plan.bus_x["VDD"] - 0.3, reach + 0.3, sign * Y_VDD)
        via2(canvas, plan.bus_x["VDD"], sign * Y_VDD)
    # the column runs on into the next cell, past the edge track's vias
    canvas.box("met3", plan.plate[0], -plan.y_edge - 0.3, plan.plate[1], plan.y_edge + 0.3)


def draw_half(canvas, plan, sign, dummy):
    """Tracks, taps and, in a live channel, one copier's cascode and switches."""
    half = Half(canvas, sign)
    slot = 0 if sign > 0 else 1
    ends = {}

    # shield and edge taps
    x_tap = plan.x_left - 0.6
    tap_strip(half, x_tap, plan.width - 0.1, plan.y_shield, "p")
    shield = plan.y_shield + TAP / 2
    track(half, x_tap, plan.width - 0.1, shield)
    tie(half, plan.x_detector + 1.0, shield)
    stack(half, plan.x_detector + 1.0, shield, "met3")
    edge = tap_strip(half, 0.2, plan.width - 0.2, plan.y_edge - TAP / 2, "p")
    half.box("met1", 0.3, edge - 0.145, plan.width - 0.3, edge + 0.145)
    x = 0.5
    while x < plan.width - 0.4:
        square(half, "mcon", x, edge, CONTACT)
        square(half, "via", x, edge, 0.15)
        x = snap(x + 0.72)
    track(half, 0.2, plan.width, edge)
    via2(half, plan.bus_x["VSS"], edge)
    via2(half, plan.plate[0] + 1.0, edge)
    via2(half, plan.plate[1] - 1.0, edge)

    if not dummy:
        ends = draw_switches(half, plan, sign)

    # phase tracks from their buses
    for index, row in enumerate(TRACKS):
        net, reach = row[slot], row[2]
        y = plan.y_tracks[index]
        if net == "VSS":
            x2 = plan.width
        else:
            x2 = track_end(plan, reach) + 0.3
            if reach in ends:
                via1(half, ends[reach], y)
        track(half, plan.bus_x[net] - 0.3, x2, y)
        via2(half, plan.bus_x[net], y)
        if net == "VSS":
            via2(half, plan.plate[0] + 1.0, y)
    return ends


def track_end(plan, name):
    """Gate contact of a switch, where its phase track ends in every cell."""
    return {
        "XSO": plan.x_so - HEAD - CONTACT / 2,
        "XSI": plan.x_left + DEVICES["XSI"][1] + HEAD + CONTACT / 2,
        "XSD": plan.x_sd + DEVICES["XSD"][1] + HEAD + CONTACT / 2,
        "XSDD": plan.x_sdd + DEVICES["XSDD"][1] + HEAD + CONTACT / 2,
        "XMRST": plan.x_mrst + DEVICES["XMRST"][1] + HEAD + CONTACT / 2,
    }[name]


def draw_switches(half, plan, sign):
    """Cascode, hold switches and input and output switches of one copier.

    Returns the x of each gate contact that a phase track reaches.
    """
    heads = {}
    yb = plan.yb

    # cascode: source on the copier's drain line, drain up to the switches
    source, drain, gate = mos(half, "XC", plan.x_left, plan.y_xc)
    device_implant(half, "p", "XC", plan.x_left, plan.y_xc)
    via1(half, plan.x_source, source[1])
    stub(half, plan.x_vbpc, gate[1], 0)

    # hold switches, wired in li; the dummy loops its drain back to the hold node
    y0 = plan.y_hold
    sdd_bottom, sdd_top, sdd_gate = mos(half, "XSDD", plan.x_sdd, y0, metal=(False, False))
    sd_bottom, sd_top, sd_gate = mos(half, "XSD", plan.x_sd, y0, metal=(False, False))
    implant(half, "n", plan.x_sdd - 0.4, y0, plan.x_sd + head_reach("XSD"), y0 + device_height("XSD"))
    loop = plan.x_sdd - 0.35
    half.box("li", loop, sdd_bottom[1] - 0.085, plan.x_sdd + 0.1, sdd_bottom[1] + 0.085)
    half.box("li", loop, sdd_top[1] - 0.085, plan.x_sdd + 0.1, sdd_top[1] + 0.085)
    half.box("li", loop, sdd_bottom[1] - 0.085, loop + CONTACT, sdd_top[1] + 0.085)
    heads["XSDD"], heads["XSD"] = sdd_gate[0], sd_gate[0]

    # hold node: li only, from the gate bar to both switches. Node D leaves
    # the diode switch in li as well and meets m1 only past the gap, because
    # D follows the ramp while this copier delivers.
    bar = yb + GATE_BAR + CONTACT / 2
    for x, y in (sdd_bottom, sd_bottom):
        half.box("li", x - CONTACT / 2, bar, x + CONTACT / 2, y)
    riser = snap(plan.y_shield - 0.25 - CONTACT / 2)
    half.box("li", sd_top[0] - CONTACT / 2, sd_top[1], sd_top[0] + CONTACT / 2, riser + CONTACT / 2)
    tie(half, sd_top[0], riser)
    sd_top = (sd_top[0], riser)

    # switch outputs, above the shield tap
    xi_bottom, xi_top, xi_gate = mos(half, "XSI", plan.x_left, plan.y_row)
    xo_bottom, xo_top, xo_gate = mos(half, "XSO", plan.x_so, plan.y_row, head="left")
    device_implant(half, "n", "XSI", plan.x_left, plan.y_row)
    device_implant(half, "n", "XSO", plan.x_so, plan.y_row)
    heads["XSI"], heads["XSO"] = xi_gate[0], xo_gate[0]

    # node D: cascode drain, input switch, diode switch, output switch
    stub(half, xi_bottom[0], drain[1], xi_bottom[1])
    for x, y in (sd_top, xo_bottom):
        stub(half, x, y, plan.y_dline)
    for x in (xi_bottom[0], sd_top[0], xo_bottom[0]):
        via1(half, x, plan.y_dline)
    track(half, xi_bottom[0] - 0.3, xo_bottom[0] + 0.3, plan.y_dline)

    # input to the IIN spine, output to the ramp spine
    half.box("met1", plan.x_iin - COLUMN / 2, xi_top[1] - 0.115, xi_top[0], xi_top[1] + 0.115)
    half.box("met1", xo_top[0], xo_top[1] - 0.115, plan.x_ramp + COLUMN / 2, xo_top[1] + 0.115)
    half.box("met1", plan.x_iin - COLUMN / 2, 0, plan.x_iin + COLUMN / 2, xi_top[1] + 0.115)
    half.box("met1", plan.x_ramp - COLUMN / 2, 0, plan.x_ramp + COLUMN / 2, xo_top[1] + 0.115)

    # reset switch beside the ramp spine, in the upper half only
    if sign > 0:
        y_rst = snap(plan.y_row + DEVICES["XSO"][2] - DEVICES["XMRST"][2])
        rst_bottom, rst_top, rst_gate = mos(half, "XMRST", plan.x_mrst, y_rst)
        device_implant(half, "n", "XMRST", plan.x_mrst, y_rst)
        half.box("met1", plan.x_ramp, rst_top[1] - 0.115, rst_top[0], rst_top[1] + 0.115)
        shield = plan.y_shield + TAP / 2
        stub(half, rst_bottom[0], rst_bottom[1], shield)
        tie(half, rst_bottom[0], shield)
        heads["XMRST"] = rst_gate[0]

    # gate stubs up to the phase tracks
    y_gates = {"XSI": xi_gate[1], "XSO": xo_gate[1], "XSD": sd_gate[1], "XSDD": sdd_gate[1]}
    if "XMRST" in heads:
        y_gates["XMRST"] = rst_gate[1]
    for index, row in enumerate(TRACKS):
        name = row[2]
        if name in heads:
            stub(half, heads[name], y_gates[name], plan.y_tracks[index])

    return heads


def draw_copier_lines(canvas, plan, strips):
    """Drain lines of both copiers to their cascodes, VBPC and the IIN pin track."""
    x = plan.x_source
    for copier, sign in (("A", 1), ("B", -1)):
        xs = [strip for strip, net in strips.items() if net == copier]
        track(canvas, x - TRACK / 2, max(xs) + 0.3, sign * plan.y_m)
        canvas.box("met2", x - TRACK / 2, sign * plan.y_source, x + TRACK / 2, sign * plan.y_m)
    track(canvas, plan.bus_x["VBPC"] - 0.3, plan.x_vbpc + 0.3, Y_VBPC)
    via2(canvas, plan.bus_x["VBPC"], Y_VBPC)
    via1(canvas, plan.x_vbpc, Y_VBPC)
    track(canvas, 0.0, plan.x_iin + 0.3, 0.0)
    via1(canvas, plan.x_iin, 0.0)


def draw_detector(canvas, plan):
    """Two inverters under the ramp capacitor, FLAG out to the right edge."""
    x1, x2 = plan.x_detector, plan.x_inverter
    y_p1, y_n1 = 0.6, -0.6 - device_height("XMN1")
    y_p2, y_n2 = 0.5, -0.5 - device_height("XMN2")

    p1_bottom, p1_top, p1_gate = mos(canvas, "XMP1", x1, y_p1, head="left")
    n1_bottom, n1_top, n1_gate = mos(canvas, "XMN1", x1, y_n1, head="left")
    p2_bottom, p2_top, p2_gate = mos(canvas, "XMP2", x2, y_p2, head="left")
    n2_bottom, n2_top, n2_gate = mos(canvas, "XMN2", x2, y_n2, head="left")
    right = plan.x_detector_end

    # wells and taps
    ntap_y = snap(y_p1 + device_height("XMP1") + 0.42)
    canvas.box("nwell", x1 - 0.6, 0.2, right + 1.7, ntap_y + TAP + 0.4)
    device_implant(canvas, "p", "XMP1", x1, y_p1)
    device_implant(canvas, "p", "XMP2", x2, y_p2)
    device_implant(canvas, "n", "XMN1", x1, y_n1)
    device_implant(canvas, "n", "XMN2", x2, y_n2)
    ntap = tap_strip(canvas, x1 - 0.1, right + 1.2, ntap_y, "n")
    ptap = tap_strip(canvas, x1 - 0.1, right + 1.2, snap(y_n1 - 0.72 - TAP), "p")
    canvas.box("met1", x1 - 0.1, ntap - 0.145, right + 1.2, ntap + 0.145)
    canvas.box("met1", x1 - 0.1, ptap - 0.145, right + 1.2, ptap + 0.145)

    # supplies
    x_vdd = plan.x_detector_vdd
    for x, y in ((p1_top[0], p1_top[1]), (p2_top[0], p2_top[1])):
        stub(canvas, x, y, ntap)
    for x, y in ((n1_bottom[0], n1_bottom[1]), (n2_bottom[0], n2_bottom[1])):
        stub(canvas, x, y, ptap)
    for x in (p1_top[0], p2_top[0], x_vdd):
        square(canvas, "mcon", x, ntap, CONTACT)
    for x in (n1_bottom[0], n2_bottom[0], x_vdd):
        square(canvas, "mcon", x, ptap, CONTACT)
    stub(canvas, x_vdd, Y_VDD, ntap)
    via1(canvas, x_vdd, Y_VDD)
    shield = -(plan.y_shield + TAP / 2)
    stub(canvas, x_vdd, ptap, shield)
    tie(canvas, x_vdd, shield)

    # first inverter: ramp in, trip node out
    stub(canvas, p1_gate[0], n1_gate[1], p1_gate[1])
    canvas.box("met1", plan.x_ramp, -0.115, p1_gate[0], 0.115)
    stub(canvas, p1_bottom[0], n1_top[1], p1_bottom[1])

    # second inverter: trip node in, flag out
    canvas.box("met1", p1_bottom[0], -0.115, p2_gate[0], 0.115)
    stub(canvas, p2_gate[0], n2_gate[1], p2_gate[1])
    canvas.box("met1", n2_top[0] - STUB / 2, n2_top[1], p2_bottom[0] + STUB / 2, p2_bottom[1])
    via1(canvas, n2_top[0], 0.0)
    track(canvas, n2_top[0] - 0.3, plan.width, 0.0)


def draw_capacitor(canvas, plan, dummy):
    """Ramp capacitor over the detector; the end channels short theirs to VSS."""
    x1, x2 = plan.x_cap, plan.x_cap + RAMP_CAP
    y1, y2 = -RAMP_CAP / 2, RAMP_CAP / 2
    canvas.box("capm", x1, y1, x2, y2)
    canvas.box("met4", x1, y1, x2, y2)
    count = int((RAMP_CAP - 0.28 - 0.2) / 0.8) + 1
    offset = 0.5 * (RAMP_CAP - (count - 1) * 0.8)
    for i in range(count):
        for j in range(count):
            square(canvas, "via3", x1 + offset + i * 0.8, y1 + offset + j * 0.8, 0.2)
    if dummy:
        centre = 0.5 * (x1 + x2)
        canvas.box("met4", centre - 0.5, y1 - 0.8, centre + 0.5, y1)
        square(canvas, "via3", centre, y1 - 0.55, 0.2)
    else:
        canvas.box("met4", plan.x_ramp - 0.3, -0.5, x1 + 0.5, 0.5)
        stack(canvas, plan.x_ramp, 0.0, "met4")


def draw_channel(layout, name, plan, dummy=False):
    """One channel, or with dummy set the end cell: copier row tied to VDD,
    capacitor to VSS, and the same tracks on their buses."""
    canvas = Canvas(layout, name)
    strips = copier_row(canvas, plan, dummy)
    draw_supplies(canvas, plan, dummy)
    for sign in (1, -1):
        draw_half(canvas, plan, sign, dummy)
    draw_capacitor(canvas, plan, dummy)
    if not dummy:
        draw_copier_lines(canvas, plan, strips)
        draw_detector(canvas, plan)
    return canvas.cell


# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------

def build():
    layout = db.Layout()
    layout.dbu = 0.001
    plan = make_plan()
    channel = draw_channel(layout, "itc_array_channel", plan)
    dummy = draw_channel(layout, "itc_array_end", plan, dummy=True)

    top = Canvas(layout, "itc_array")
    pitch = plan.pitch
    for index, cell in enumerate([dummy] + [channel] * CHANNELS + [dummy]):
        centre = (index + 0.5) * pitch
        top.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, dbu(centre))))

    height = (CHANNELS + 2) * pitch
    for net, x in plan.bus_x.items():
        top.box("met3", x - BUS / 2, -0.3, x + BUS / 2, height + 0.3)
        top.text("met3", x, height - 1.0, net)
    for k in range(CHANNELS):
        centre = (k + 1.5) * pitch
        top.text("met2", 0.15, centre, f"IIN{k}")
        top.text("met2", plan.width - 0.15, centre, f"FLAG{k}")
    return layout


def main(argv):
    path = Path(argv[0] if argv else "build/gds/itc_array.gds")
    path.parent.mkdir(parents=True, exist_ok=True)
    layout = build()
    layout.write(str(path))
    top = layout.cell("itc_array")
    box = top.dbbox()
    print(f"wrote {path}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main(sys.argv[1:])
