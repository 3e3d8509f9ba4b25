# ---------------------------------------------------------------------------
# itc_array.py    drawn eight-channel converter array
# ---------------------------------------------------------------------------
"""$PYTHON_EXE layout/itc_array.py [GDS]

Writes the converter array (default build/gds/itc_array.gds) from the
device table below. Rule values come from the kit's KLayout deck
(sky130A_mr.drc) and Magic's technology file (sky130A.tech).
"""

import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# ---------------------------------------------------------------------------
# Channel devices
# ---------------------------------------------------------------------------
# One row a device, in drawing order within its row. Models starting with
# p go to the PMOS row, with n to the NMOS row. A row's top terminal is the
# drain unless flip is set, which puts the source on top.

FINGER_W = 2.62         # matched pair, each of four fingers a side
FINGER_L = 10.5

DEVICES = [
    # name     model       W         L         drain     gate      source   flip
    # matched pair D A B B A A B B A D, dummies shorted to VDD
    ("DUM0",   "pfet",     FINGER_W, FINGER_L, "VDD",    "VDD",    "VDD",   False),
    ("MI0",    "pfet",     FINGER_W, FINGER_L, "SRCI",   "GATE",   "VDD",   False),
    ("MO0",    "pfet",     FINGER_W, FINGER_L, "SRCO",   "GATE",   "VDD",   False),
    ("MO1",    "pfet",     FINGER_W, FINGER_L, "SRCO",   "GATE",   "VDD",   False),
    ("MI1",    "pfet",     FINGER_W, FINGER_L, "SRCI",   "GATE",   "VDD",   False),
    ("MI2",    "pfet",     FINGER_W, FINGER_L, "SRCI",   "GATE",   "VDD",   False),
    ("MO2",    "pfet",     FINGER_W, FINGER_L, "SRCO",   "GATE",   "VDD",   False),
    ("MO3",    "pfet",     FINGER_W, FINGER_L, "SRCO",   "GATE",   "VDD",   False),
    ("MI3",    "pfet",     FINGER_W, FINGER_L, "SRCI",   "GATE",   "VDD",   False),
    ("DUM1",   "pfet",     FINGER_W, FINGER_L, "VDD",    "VDD",    "VDD",   False),
    # output cascode and detector beside the ramp capacitor, then the input side
    ("CO",     "pfet_lvt", 4.0,      1.0,      "RAMP",   "VBPC",   "SRCO",  True),
    ("MP1",    "pfet",     1.0,      4.0,      "TRIP_B", "RAMP",   "VDD",   True),
    ("MP2",    "pfet",     1.3,      0.15,     "FLAG",   "TRIP_B", "VDD",   True),
    ("CI",     "pfet_lvt", 4.0,      1.0,      "IIN",    "VBPC",   "SRCI",  True),
    ("CV",     "pfet_lvt", 8.0,      8.0,      "VDD",    "IIN",    "VDD",   False),
    # slew assist
    ("PD",     "pfet_lvt", 8.0,      2.0,      "DF",     "DF",     "VDD",   True),
    ("PS",     "pfet_lvt", 2.0,      2.0,      "SENSE",  "DF",     "VDD",   True),
    ("AP",     "pfet_lvt", 1.0,      0.35,     "PULL",   "SENSE",  "VDD",   True),
    # follower and sink, reset and detector, limiter, slew assist
    ("F",      "nfet",     16.0,     1.0,      "DF",     "IIN",    "GATE",  False),
    ("S",      "nfet",     13.5,     3.0,      "GATE",   "VBN",    "VSS",   False),
    ("MRST",   "nfet",     0.6,      0.15,     "RAMP",   "RST",    "VSS",   False),
    ("MN1",    "nfet",     2.0,      3.0,      "TRIP_B", "RAMP",   "VSS",   False),
    ("MN2",    "nfet",     0.65,     0.15,     "FLAG",   "TRIP_B", "VSS",   False),
    ("LM",     "nfet",     30.0,     0.5,      "LIM",    "VBN",    "VSS",   True),
    ("NR",     "nfet",     2.2,      3.0,      "SENSE",  "VBN",    "VSS",   False),
    ("AN",     "nfet",     0.42,     1.0,      "PULL",   "SENSE",  "VSS",   False),
    ("PN",     "nfet",     2.0,      0.15,     "GATE",   "PULL",   "LIM",   False),
]

# MIM capacitors over the matched row, bottom plates on VSS
CAPACITORS = [
    # name     W     L     top
    ("CC",     8.0,  8.0,  "IIN"),
    ("CRAMP",  8.5,  8.5,  "RAMP"),
]

# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------

CHANNELS = 8
# Bus order, left to right. VDD keeps the reset bus off the bias lines, and
# VSS lies beside the capacitors' bottom plate.
GLOBAL_NETS = ["RST", "VDD", "VBN", "VBPC", "VSS"]
PORT_NETS = {"IIN": "left", "FLAG": "right"}
# Track order within a band, bottom first. Bias lines lie between the
# analog nodes and the switching ones, and the supplies face the next cell.
NET_ORDER = ["VSS", "IIN", "GATE", "RAMP", "DF", "SRCI", "SRCO", "LIM", "VBN", "VBPC",
             "SENSE", "PULL", "RST", "TRIP_B", "FLAG", "VDD"]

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
DEVICE_GAP = 0.90       # diffusion to diffusion between devices
STUB = 0.29             # m1 stub width
TRACK = 0.32            # m2 track width
TRACK_PITCH = 0.50
RISER = 0.40            # m3 riser width
RISER_PITCH = 0.80
BUS = 0.60
BUS_PITCH = 1.60        # 1 um between buses keeps their coupling low
BUS_X0 = 1.40           # first bus centre; IIN labels sit left of it
DEVICE_X0 = 13.5
TAP_HEIGHT = 0.41       # licon plus 0.12 on both sides (licon.7)
TAP_GAP = 0.50          # tap to device diffusion; implants meet midway
WELL_MARGIN = 0.30
CAP_SPACING = 1.50
CAP_TOP_MARGIN = 0.30
CAP_END_MARGIN = 1.00
PLATE_MARGIN = 1.00     # bottom plate below the capm, for the dummy's via3


def dbu(value):
    return int(round(value * 200)) * 5


def snap(value):
    return round(value * 200) / 200


@dataclass
class Device:
    name: str
    model: str
    w: float
    l: float
    drain: str
    gate: str
    source: str
    flip: bool
    x: float = 0.0
    y: float = 0.0

    @property
    def pmos(self):
        return self.model.startswith("p")

    @property
    def lvt(self):
        return self.model.endswith("_lvt")

    @property
    def height(self):
        return 2 * SD + self.l

    @property
    def top_net(self):
        return self.source if self.flip else self.drain

    @property
    def bottom_net(self):
        return self.drain if self.flip else self.source


@dataclass
class Stub:
    net: str
    band: str
    x: float
    y: float            # where the stub leaves its device


@dataclass
class Plan:
    bands: dict = field(default_factory=dict)      # band name -> (y0, slots)
    y: dict = field(default_factory=dict)
    height: float = 0.0
    width: float = 0.0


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

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, x, y, name):
        index = self.layout.layer(*TEXT_LAYERS[layer])
        self.cell.shapes(index).insert(db.Text(name, db.Trans(dbu(x), dbu(y))))


def via1(canvas, x, y):
    canvas.square("via", x, y, 0.15)


def via2(canvas, x, y):
    canvas.square("via2", x, y, 0.20)


def via3(canvas, x, y):
    canvas.square("via3", x, y, 0.20)
    canvas.square("met4", x, y, 0.40)


def contact_row(canvas, x1, x2, y):
    """licon, li, mcon and m1 along [x1, x2] at licon bottom y."""
    count = max(1, int((x2 - x1 - CONTACT) / CONTACT_PITCH + 1e-6) + 1)
    span = (count - 1) * CONTACT_PITCH + CONTACT
    start = snap(0.5 * (x1 + x2 - span))
    for index in range(count):
        x = start + index * CONTACT_PITCH
        canvas.box("licon", x, y, x + CONTACT, y + CONTACT)
    canvas.box("li", start - 0.085, y, start + span + 0.085, y + CONTACT)

    mcons = max(1, int((span - CONTACT) / MCON_PITCH + 1e-6) + 1)
    mspan = (mcons - 1) * MCON_PITCH + CONTACT
    mstart = snap(start + 0.5 * (span - mspan))
    for index in range(mcons):
        x = mstart + index * MCON_PITCH
        canvas.box("mcon", x, y, x + CONTACT, y + CONTACT)
    canvas.box("met1", mstart - 0.06, y - 0.03, mstart + mspan + 0.06, y + CONTACT + 0.03)


def mos(canvas, device):
    """One device, current running upwards, gate contact on the right.

    Returns the stubs of its top terminal, bottom terminal and gate.
    """
    x0, y0, w, l = device.x, device.y, device.w, device.l
    canvas.box("diff", x0, y0, x0 + w, y0 + device.height)

    # gate and its contact head
    yc = snap(y0 + SD + l / 2)
    head = x0 + w + HEAD
    canvas.box("poly", x0 - POLY_END, y0 + SD, head + CONTACT + 0.08, y0 + SD + l)
    canvas.box("poly", head - 0.08, yc - 0.135, head + CONTACT + 0.08, yc + 0.135)
    canvas.box("licon", head, yc - 0.085, head + CONTACT, yc + 0.085)
    canvas.box("npc", head - 0.10, yc - 0.185, head + CONTACT + 0.10, yc + 0.185)
    canvas.box("li", head - 0.085, yc - 0.085, head + CONTACT + 0.085, yc + 0.085)
    canvas.box("mcon", head, yc - 0.085, head + CONTACT, yc + 0.085)
    canvas.box("met1", head - 0.06, yc - 0.115, head + CONTACT + 0.06, yc + 0.115)

    # source and drain rows
    margin = 0.06
    bottom = y0 + SD - LICON_GATE - CONTACT
    top = y0 + SD + l + LICON_GATE
    contact_row(canvas, x0 + margin, x0 + w - margin, bottom)
    contact_row(canvas, x0 + margin, x0 + w - margin, top)

    if device.lvt:
        canvas.box("lvtn", x0 - 0.18, y0 - 0.18, x0 + w + 0.18, y0 + device.height + 0.18)

    centre = snap(x0 + w / 2)
    gate_x = head + CONTACT / 2
    if device.pmos:
        top_band, bottom_band, gate_band = "A", "B1", "B1"
    else:
        top_band, bottom_band, gate_band = "B2", "C", "B2"
    return [
        Stub(device.top_net, top_band, centre, top + CONTACT / 2),
        Stub(device.bottom_net, bottom_band, centre, bottom + CONTACT / 2),
        Stub(device.gate, gate_band, gate_x, yc),
    ]


def tap_strip(canvas, x1, x2, y, kind):
    """Tap row at bottom y; kind 'n' (in the well) or 'p'. Returns li centre."""
    canvas.box("tap", x1, y, x2, y + TAP_HEIGHT)
    count = int((x2 - x1 - 0.24 - CONTACT) / 0.51) + 1
    for index in range(count):
        x = x1 + 0.12 + index * 0.51
        canvas.box("licon", x, y + 0.12, x + CONTACT, y + 0.12 + CONTACT)
    centre = y + TAP_HEIGHT / 2
    canvas.box("li", x1, centre - 0.125, x2, centre + 0.125)
    implant = "nsdm" if kind == "n" else "psdm"
    canvas.box(implant, x1 - 0.125, y - 0.125, x2 + 0.125, y + TAP_HEIGHT + TAP_GAP / 2)
    return centre


# ---------------------------------------------------------------------------
# Channel plan
# ---------------------------------------------------------------------------

def devices_from_table(table):
    return [Device(*row) for row in table]


def place_rows(devices):
    rows = {"p": [d for d in devices if d.pmos], "n": [d for d in devices if not d.pmos]}
    ends = {}
    for key, row in rows.items():
        x = DEVICE_X0
        for device in row:
            device.x = x
            x += device.w + DEVICE_GAP
        ends[key] = x
    return rows, ends


def band_nets(devices):
    nets = {"A": set(), "B1": set(), "B2": set(), "C": set()}
    for device in devices:
        band_top = "A" if device.pmos else "B2"
        band_bottom = "B1" if device.pmos else "C"
        nets[band_top].add(device.top_net)
        nets[band_bottom].add(device.bottom_net)
        nets["B1" if device.pmos else "B2"].add(device.gate)
    return nets


def net_key(net):
    return (NET_ORDER.index(net), net) if net in NET_ORDER else (len(NET_ORDER), net)


def make_plan(devices):
    """Heights of bands and rows, bottom to top: C, NMOS row, B2, B1, PMOS row, A."""
    nets = band_nets(devices)
    rows, ends = place_rows(devices)
    plan = Plan()
    y = 0.3
    for band in ("C",):
        plan.bands[band] = (y, len(nets[band]))
        y += len(nets[band]) * TRACK_PITCH
    plan.y["ptap"] = y + 0.4
    plan.y["nrow"] = plan.y["ptap"] + TAP_HEIGHT + TAP_GAP
    y = plan.y["nrow"] + max(d.height for d in rows["n"]) + 0.4
    for band in ("B2", "B1"):
        plan.bands[band] = (y, len(nets[band]))
        y += len(nets[band]) * TRACK_PITCH
    plan.y["landing"] = y + 0.3
    plan.y["ntap"] = y + 0.7
    plan.y["prow"] = plan.y["ntap"] + TAP_HEIGHT + TAP_GAP
    plan.y["ptop"] = plan.y["prow"] + max(d.height for d in rows["p"])
    y = plan.y["ptop"] + 0.4
    plan.bands["A"] = (y, len(nets["A"]))
    y += len(nets["A"]) * TRACK_PITCH
    plan.height = snap(y + 0.5)
    plan.width = snap(max(ends.values()) + 1.0)
    return plan


# ---------------------------------------------------------------------------
# Channel cell
# ---------------------------------------------------------------------------

def draw_channel(layout, name, table, capacitors, plan, positions=None):
    """One channel, or with positions given, devices at a channel's places."""
    canvas = Canvas(layout, name)
    devices = devices_from_table(table)
    rows, ends = place_rows(devices)
    if positions:
        for device in devices:
            device.x = positions[device.name]
        for key, row in rows.items():
            ends[key] = max((d.x + d.w + DEVICE_GAP for d in row), default=DEVICE_X0)
    for device in rows["p"]:
        device.y = plan.y["prow"]
    for device in rows["n"]:
        device.y = plan.y["nrow"]

    stubs = []
    for device in devices:
        stubs += mos(canvas, device)

    # wells, implants and taps
    p_lo, p_hi = min(d.x for d in rows["p"]) - 1.0, ends["p"]
    top = plan.y["ptop"]
    ntap_li = tap_strip(canvas, p_lo + 0.3, p_hi - 0.3, plan.y["ntap"], "n")
    canvas.box("nwell", p_lo, plan.y["ntap"] - WELL_MARGIN, p_hi, top + WELL_MARGIN)
    canvas.box("psdm", p_lo + 0.1, plan.y["prow"] - TAP_GAP / 2, p_hi - 0.1, top + 0.2)
    taps = [(ntap_li, "VDD")]
    if rows["n"]:
        n_lo, n_hi = min(d.x for d in rows["n"]) - 1.0, ends["n"]
        ptap_li = tap_strip(canvas, n_lo + 0.3, n_hi - 0.3, plan.y["ptap"], "p")
        ntop = plan.y["nrow"] + max(d.height for d in rows["n"])
        canvas.box("nsdm", n_lo + 0.1, plan.y["nrow"] - TAP_GAP / 2, n_hi - 0.1, ntop + 0.2)
        taps.append((ptap_li, "VSS"))

    # capacitors over the right end of the matched row, whose ten fingers lie
    # under one VSS plate that carries the bottom plates
    bus_x = bus_positions()
    matched = [d for d in devices if (d.w, d.l) == (FINGER_W, FINGER_L)]
    row_x1, row_x2 = matched[0].x, matched[-1].x + matched[-1].w
    caps_width = sum(c[1] for c in capacitors) + CAP_SPACING * (len(capacitors) - 1)
    cap_top = top - CAP_TOP_MARGIN
    x = snap(row_x2 - CAP_END_MARGIN - caps_width)
    risers = {}
    plate_x2 = x
    cap_bottom = cap_top
    for cap_name, w, l, net in capacitors:
        x1, y1, x2, y2 = x, cap_top - l, x + w, cap_top
        canvas.box("capm", x1, y1, x2, y2)
        canvas.box("met4", x1, y1, x2, y2)
        count = int((w - 0.28 - 0.2) / 0.8) + 1
        offset = 0.5 * (w - (count - 1) * 0.8)
        for i in range(count):
            for j in range(count):
                canvas.square("via3", x1 + offset + i * 0.8, y1 + offset + j * 0.8, 0.2)
        centre = snap(0.5 * (x1 + x2))
        if net == "VSS":
            # dummy: top plate onto the plate beside it
            canvas.box("met4", centre - 0.5, y1 - PLATE_MARGIN + 0.2, centre + 0.5, y1)
            via3(canvas, centre, y1 - PLATE_MARGIN + 0.45)
        else:
            canvas.box("met4", centre - 0.5, plan.y["landing"] - 0.2, centre + 0.5, y1)
            risers[net] = centre
        plate_x2 = x2
        cap_bottom = min(cap_bottom, y1)
        x = x2 + CAP_SPACING
    if capacitors:
        canvas.box("met3", bus_x["VSS"], cap_bottom - PLATE_MARGIN,
                   max(plate_x2 + 0.14, row_x2 + POLY_END + 0.5), cap_top + 0.14)

    # tracks: one per net and band
    connections = {}
    for stub in stubs:
        connections.setdefault((stub.band, stub.net), []).append(stub.x)
    bands = {}
    for band in plan.bands:
        # B2 runs the other way, so that its analog nodes meet those of B1
        nets = sorted({net for (b, net) in connections if b == band}, key=net_key,
                      reverse=(band == "B2"))
        y0, slots = plan.bands[band]
        if len(nets) > slots:
            raise SystemExit(f"band {band} holds {len(nets)} nets, {slots} planned")
        bands[band] = {net: y0 + (index + 0.5) * TRACK_PITCH for index, net in enumerate(nets)}
    track_y = {(band, net): y for band, table_ in bands.items() for net, y in table_.items()}

    # stubs to their tracks, with tap contacts where a supply stub crosses its tap
    for stub in stubs:
        y = track_y[stub.band, stub.net]
        canvas.box("met1", stub.x - STUB / 2, min(stub.y, y - 0.16),
                   stub.x + STUB / 2, max(stub.y, y + 0.16))
        via1(canvas, stub.x, y)
        for tap_y, tap_net in taps:
            if stub.net == tap_net and min(stub.y, y) < tap_y < max(stub.y, y):
                canvas.square("mcon", stub.x, tap_y, CONTACT)

    # risers for nets on more than one band, placed near their pins
    bands_of = {}
    for band, net in track_y:
        bands_of.setdefault(net, []).append(band)
    wanted = []
    for net, net_bands in bands_of.items():
        if net in GLOBAL_NETS or net in risers:
            continue
        if len(net_bands) > 1:
            xs = [x for (band, n), group in connections.items() if n == net for x in group]
            wanted.append((sum(xs) / len(xs), net))
    taken = list(risers.values())
    for desired, net in sorted(wanted):
        x = snap(desired)
        while any(abs(x - other) < RISER_PITCH for other in taken):
            x = snap(x + 0.05)
        if x > plan.width - 1.0:
            raise SystemExit(f"the riser of {net} falls outside the cell")
        risers[net] = x
        taken.append(x)

    for net, x in risers.items():
        ys = [track_y[band, net] for band in bands_of.get(net, [])]
        if net in [c[3] for c in capacitors]:
            ys.append(plan.y["landing"])
            via3(canvas, x, plan.y["landing"])
        if len(ys) < 2:
            raise SystemExit(f"net {net} has a riser with one end")
        canvas.box("met3", x - RISER / 2, min(ys) - 0.2, x + RISER / 2, max(ys) + 0.2)
        for band in bands_of.get(net, []):
            via2(canvas, x, track_y[band, net])

    # tracks, reaching the buses, the risers and, for a port, the cell edge
    ports = {}
    for (band, net), y in sorted(track_y.items()):
        if net in PORT_NETS and net not in ports:
            ports[net] = (band, y)
    for (band, net), y in track_y.items():
        xs = list(connections[band, net])
        if net in risers:
            xs.append(risers[net])
        if net in GLOBAL_NETS:
            xs.append(bus_x[net])
            via2(canvas, bus_x[net], y)
        x1, x2 = min(xs) - 0.3, max(xs) + 0.3
        if ports.get(net, (None,))[0] == band:
            if PORT_NETS[net] == "left":
                x1 = 0.0
            else:
                x2 = plan.width
        canvas.box("met2", x1, y - TRACK / 2, x2, y + TRACK / 2)
    return canvas.cell, {net: y for net, (band, y) in ports.items()}


# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------

def bus_positions():
    """Centre of each bus that the channel uses, VSS rightmost beside the plate."""
    used = {net for row in DEVICES for net in row[4:7]}
    nets = [net for net in GLOBAL_NETS if net in used or net in ("VDD", "VSS")]
    return {net: BUS_X0 + index * BUS_PITCH for index, net in enumerate(nets)}


def dummy_table():
    """The matched row alone, every finger shorted to VDD, for the array's ends."""
    return [(name, model, w, l, "VDD", "VDD", "VDD", False)
            for name, model, w, l, *_rest in DEVICES if (w, l) == (FINGER_W, FINGER_L)]


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    devices = devices_from_table(DEVICES)
    plan = make_plan(devices)
    positions = {device.name: device.x for device in devices}
    channel, ports = draw_channel(layout, "itc_array_channel", DEVICES, CAPACITORS, plan)
    dummy_caps = [(name, w, l, "VSS") for name, w, l, _ in CAPACITORS]
    dummy, _ = draw_channel(layout, "itc_array_end", dummy_table(), dummy_caps, plan, positions)

    top = Canvas(layout, "itc_array")
    pitch = plan.height
    for index, cell in enumerate([dummy] + [channel] * CHANNELS + [dummy]):
        top.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, dbu(index * pitch))))

    height = (CHANNELS + 2) * pitch
    for net, x in bus_positions().items():
        top.box("met3", x - BUS / 2, 0.0, x + BUS / 2, height)
        top.text("met3", x, height - 1.0, net)
    for k in range(CHANNELS):
        origin = (k + 1) * pitch
        top.text("met2", 0.15, origin + ports["IIN"], f"IIN{k}")
        top.text("met2", plan.width - 0.15, origin + ports["FLAG"], f"FLAG{k}")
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
