#!/usr/bin/env python3
"""Draw build/ota.gds, the two-stage OTA of design/ota.spice, from the kit's PCells."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from haiku_ladder import pcells  # noqa: E402

pcells.load()

# LAYERS
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
LABEL = 25  # datatype of a net label on its metal
METALS = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}
VIAS = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}

# WIRES
VIA = 0.19
PAD = 0.4  # metal around a via, above the smallest area of Metal2 to Metal5
WIRE = 0.4
PITCH = 0.9  # Metal3 tracks
SPINE_PITCH = 1.2  # Metal4 spines
VIA_STEP = 0.6  # along a source or drain strip
RAIL_VIA_STEP = 2.0

# MOS
# Each device is a PCell whose source and drain strips carry Metal1 only. Every strip gets a
# wider Metal1 with Via1 along it and a Metal2 stub to its track. The gates get a poly head
# above the channel with one row of contacts, clear of the pSD that the PCell draws 0.4 um
# past the channel.
STRIP_OFFSET = 0.15  # centre of a strip from the edge of its Activ
STRIP_STEP = 0.38  # channel length plus this is the pitch of the strips
GATE_START = 0.34
HEAD_CONTACT = 0.55  # bottom of the gate contacts above the channel
HEAD_TOP = 0.78
HEAD_VIA = 0.63
CONTACT = 0.16
CONTACT_PITCH = 0.36
FINGER_GAP = {"nmosHV": 0.6, "pmosHV": 0.8}  # the pSD of two PMOS keeps 0.31 um (pSD.b)
DEVICE_GAP = 3.0
TRACK_CLEARANCE = 1.5  # first track under or over the devices
OXIDE_MARGIN = 0.62
WELL_MARGIN = 1.0
ROW_GAP = 1.5

# ROWS, bottom to top
# Each row lists its Metal3 tracks under and over the devices, the tie first. A source or drain
# goes to the track of its net under the row if there is one, otherwise over it. Gates always go up.
# The pair and the mirror are drawn as single fingers in a common-centroid order, with a dummy
# at each end whose gate, source and drain sit on the supply of the row.
AXIS = 72.0  # centre line of the pair and of the mirror
PAIR = "D A B B A A B B A D"
MIRROR = "D A B B A D"
PAIR_ROLES = {"A": ("inp", "first"), "B": ("inn", "mirror")}
MIRROR_ROLES = {"A": "mirror", "B": "first"}


def device(name, kind, w, l, ng, gate, strips):
    strips = strips.split()
    if len(strips) != ng + 1:
        raise SystemExit(f"{name}: {ng} fingers need {ng + 1} strips")
    return {"name": name, "kind": kind, "w": w, "l": l, "ng": ng, "gate": gate, "strips": strips}


def fingers(order, kind, w, l, gate_and_drain, source, dummy):
    devices = []
    for position, role in enumerate(order.split()):
        if role == "D":
            devices.append(device("dummy", kind, w, l, 1, dummy, f"{dummy} {dummy}"))
            continue
        gate, drain = gate_and_drain(role, position)
        # Neighbours face each other with like strips, and every role has as many drains left as right.
        strips = f"{source} {drain}" if position % 2 == 0 else f"{drain} {source}"
        devices.append(device(role, kind, w, l, 1, gate, strips))
    return devices


def pair_finger(role, position):
    return PAIR_ROLES[role]


def mirror_finger(role, position):
    return "mirror", MIRROR_ROLES[role]


ROWS = [
    {
        "name": "second stage and bias",
        "kind": "nmosHV",
        "tie": "vss",
        "below": ["vss"],
        "above": ["gate", "ib", "sense", "tail", "out"],
        "groups": [
            (1.0, [
                device("xm7", "nmosHV", 24, 4, 6, "gate", "vss out vss out vss out vss"),
                device("xm5", "nmosHV", 8, 4, 2, "gate", "vss tail vss"),
                device("xsn", "nmosHV", 16, 4, 2, "gate", "vss sense vss"),
                device("xm0", "nmosHV", 4, 4, 1, "ib", "vss ib"),
                device("xbp", "nmosHV", 1, 1, 1, "sense", "gate ib"),
            ]),
        ],
    },
    {
        "name": "input pair",
        "kind": "nmosHV",
        "tie": "vss",
        "below": ["vss", "tail"],
        "above": ["inp", "inn", "first", "mirror", "vss"],
        "groups": [("centre", fingers(PAIR, "nmosHV", 10, 10, pair_finger, "tail", "vss"))],
    },
    {
        "name": "mirror and output",
        "kind": "pmosHV",
        "tie": "vdd",
        "below": ["vdd"],
        "above": ["mirror", "first", "out", "sense", "vss", "vdd"],
        "groups": [
            ("left", [device("xsp", "pmosHV", 0.5, 40, 1, "vss", "vdd sense")]),
            ("centre", fingers(MIRROR, "pmosHV", 4, 7, mirror_finger, "vdd", "vdd")),
            ("right", [device("xm6", "pmosHV", 48, 7, 6, "first", "vdd out vdd out vdd out vdd")]),
        ],
    },
]

# METAL4 SPINES, left to right in the channel right of the devices
SPINES = ["tail", "sense", "mirror", "out", "vdd", "vss", "first", "zero", "ib", "gate"]
CHANNEL = 158.0

# CAPACITORS
MILLER = {"count": 12, "columns": 4, "size": 36.6, "top": "zero", "bottom": "out"}
FILTER = {"size": 51.6, "top": "gate", "bottom": "vss"}
PLATE_ENCLOSURE = 0.6  # Metal5 around the MIM, as the PCell draws it
UNIT_GAP = 2.0  # between the MIM of two units
BRIDGE = 4.0  # TopMetal1 and Metal5 between neighbouring units
TOP_TAB = 2.0  # TopMetal1 from a top plate to its TopVia1, over the 1.64 um minimum
TOPVIA = 0.42
TOPVIA_ENCLOSURE = 0.42  # TopMetal1 around TopVia1
WIDE_SPACE = 0.6  # Metal5 beside a plate (Mn.f)
CAP_ABOVE_ROWS = 3.0

# RESISTORS
# Both resistors are straight PCell segments in series, joined by Metal1 at their heads.
FILTER_RESISTOR = {"kind": "rhigh", "w": 0.5, "length": 3300, "segments": 30, "pitch": 1.4, "ends": ("ib", "gate"),
                   "drops": (1.0, 2.0)}
NULLING_RESISTOR = {"kind": "rppd", "w": 1.0, "length": 150, "segments": 2, "pitch": 2.0, "ends": ("first", "zero"),
                    "drops": (3.0, 4.0)}
HEAD = 0.28  # centre of the Metal1 head past the end of the body
RESISTOR_GAP = 3.0
RESISTOR_BOTTOM = 6.0
RIGHT_COLUMN = 3.0  # between the last spine and the resistors

SPACE = {METAL5: WIDE_SPACE, TOPMETAL1: 1.64}  # checked between the nets that this script draws
PORTS = ["vdd", "vss", "inp", "inn", "out", "ib"]


class Sheet:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("ota")
        self.pcells = {}
        self.wires = {}  # layer: [(net, box)] of the routing that this script draws

    def index(self, layer, datatype=None):
        return self.layout.layer(layer[0], layer[1] if datatype is None else datatype)

    def box(self, layer, left, bottom, right, top, net=None):
        shape = db.DBox(left, bottom, right, top)
        self.cell.shapes(self.index(layer)).insert(shape)
        if net is not None:
            self.wires.setdefault(layer, []).append((net, shape))

    def square(self, layer, x, y, size, net=None):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def vertical(self, layer, x, width, bottom, top, net=None):
        self.box(layer, x - width / 2, min(bottom, top), x + width / 2, max(bottom, top), net)

    def horizontal(self, layer, y, width, left, right, net=None):
        self.box(layer, min(left, right), y - width / 2, max(left, right), y + width / 2, net)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index(layer, LABEL)).insert(db.DText(text, x, y))

    def place(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        self.cell.insert(db.DCellInstArray(self.pcells[key].cell_index(), db.DTrans(x, y)))
        return self.pcells[key].dbbox().moved(x, y)

    def via(self, level, x, y, net):
        self.square(VIAS[level], x, y, VIA)
        self.square(METALS[level], x, y, PAD, net)
        self.square(METALS[level + 1], x, y, PAD, net)

    def stack(self, low, high, x, y, net):
        for level in range(low, high):
            self.via(level, x, y, net)

    def check(self):
        # Shapes of two nets on one layer must keep their space, never touch
        for layer, shapes in self.wires.items():
            space = SPACE.get(layer, 0.25)
            for first in range(len(shapes)):
                net, box = shapes[first]
                grown = box.enlarged(space, space)
                for other, other_box in shapes[first + 1:]:
                    if other != net and grown.overlaps(other_box):
                        raise SystemExit(f"layer {layer}: {net} at {box} runs into {other} at {other_box}")


def um(value):
    return f"{value:g}u"


# MOS ROWS
def draw_mos(sheet, dev, x, y, tracks, tie):
    sheet.place(dev["kind"], {"w": um(dev["w"]), "l": um(dev["l"]), "ng": dev["ng"]}, x, y)
    finger = dev["w"] / dev["ng"]
    step = dev["l"] + STRIP_STEP
    stubs = []

    # SOURCE AND DRAIN STRIPS
    for index, net in enumerate(dev["strips"]):
        centre = x + STRIP_OFFSET + index * step
        sheet.vertical(METAL1, centre, 0.4, y, y + finger, net)
        count = max(1, int((finger - 0.6) / VIA_STEP) + 1)
        first = y + (finger - (count - 1) * VIA_STEP) / 2
        for number in range(count):
            sheet.via(1, centre, first + number * VIA_STEP, net)
        side = "below" if net in tracks["below"] else "above"
        target = tracks[side][net]
        sheet.vertical(METAL2, centre, WIRE, y + (finger if side == "below" else 0), target, net)
        if net != tie:
            sheet.via(2, centre, target, net)  # the tie has its own Metal2 rail and vias
        stubs.append((net, target, centre))

    # GATE HEADS
    for index in range(dev["ng"]):
        left = x + GATE_START + index * step
        right = left + dev["l"]
        centre = (left + right) / 2
        sheet.box(GATPOLY, left, y + finger, right, y + finger + HEAD_TOP)
        count = max(1, min(8, int((dev["l"] - 0.14 - CONTACT) / CONTACT_PITCH) + 1))
        first = centre - (count - 1) * CONTACT_PITCH / 2
        contact_y = y + finger + HEAD_CONTACT + CONTACT / 2
        for number in range(count):
            sheet.square(CONT, first + number * CONTACT_PITCH, contact_y, CONTACT)
        span = (count - 1) * CONTACT_PITCH / 2 + CONTACT / 2 + 0.05
        sheet.box(METAL1, min(centre - span, centre - PAD / 2), contact_y - CONTACT / 2 - 0.05,
                  max(centre + span, centre + PAD / 2), contact_y + CONTACT / 2 + 0.05, dev["gate"])
        sheet.via(1, centre, y + finger + HEAD_VIA, dev["gate"])
        target = tracks["above"][dev["gate"]]
        sheet.vertical(METAL2, centre, WIRE, y + finger + HEAD_VIA, target, dev["gate"])
        sheet.via(2, centre, target, dev["gate"])
        stubs.append((dev["gate"], target, centre))
    return stubs


def group_gap(devices, kind):
    return FINGER_GAP[kind] if len(devices) > 1 and all(dev["ng"] == 1 for dev in devices) else DEVICE_GAP


def group_width(devices, kind):
    widths = [dev["ng"] * (dev["l"] + STRIP_STEP) + 0.3 for dev in devices]
    return sum(widths) + group_gap(devices, kind) * (len(devices) - 1)


def draw_row(sheet, row, bottom, spines):
    kind = row["kind"]
    below = {net: bottom + 0.5 + index * PITCH for index, net in enumerate(row["below"])}
    base = max(below.values()) + TRACK_CLEARANCE
    height = max(dev["w"] / dev["ng"] for _, devices in row["groups"] for dev in devices)
    head = base + height + HEAD_TOP
    above = {net: head + TRACK_CLEARANCE + index * PITCH for index, net in enumerate(row["above"])}
    tracks = {"below": below, "above": above}

    # PLACEMENT
    placed = []
    centre = None
    for where, devices in row["groups"]:
        width = group_width(devices, kind)
        if where == "centre":
            left = AXIS - width / 2
            centre = (left, left + width)
        elif where == "left":
            left = None
        elif where == "right":
            left = centre[1] + DEVICE_GAP
        else:
            left = where
        placed.append([left, width, devices])
    for entry in placed:
        if entry[0] is None:
            entry[0] = centre[0] - DEVICE_GAP - entry[1]

    stubs = []
    for left, width, devices in placed:
        gap = group_gap(devices, kind)
        x = left
        for dev in devices:
            stubs += draw_mos(sheet, dev, x, base, tracks, row["tie"])
            x += dev["ng"] * (dev["l"] + STRIP_STEP) + 0.3 + gap
    lowest = min(left for left, _, _ in placed)
    highest = max(left + width for left, width, _ in placed)

    # TRACKS, each out to its spine
    for side in tracks.values():
        for net, y in side.items():
            xs = [x for stub_net, stub_y, x in stubs if stub_net == net and stub_y == y]
            left = min(xs + [lowest]) if net == row["tie"] else min(xs)
            right = max(xs)
            if net in spines:
                right = spines[net]
                sheet.via(3, right, y, net)
            sheet.horizontal(METAL3, y, WIRE, left - PAD / 2, right + PAD / 2, net)
            if net in ("inp", "inn"):
                sheet.label(METAL3, net, (left + right) / 2, y)

    # TIE UNDER THE LOWEST TRACK
    tie_y = below[row["tie"]]
    tie = sheet.place("ptap1" if kind == "nmosHV" else "ntap1",
                      {"w": um(round(highest - lowest, 2)), "l": "0.78u" if kind == "nmosHV" else "1u"},
                      lowest, tie_y - (0.39 if kind == "nmosHV" else 0.5))
    sheet.horizontal(METAL1, tie_y, 0.4, lowest + 0.2, highest - 0.2, row["tie"])
    sheet.horizontal(METAL2, tie_y, WIRE, lowest + 0.2, highest - 0.2, row["tie"])
    count = int((highest - lowest - 0.6) / RAIL_VIA_STEP) + 1
    for number in range(count):
        x = lowest + 0.3 + number * RAIL_VIA_STEP
        sheet.via(1, x, tie_y, row["tie"])
        sheet.via(2, x, tie_y, row["tie"])

    # THICK OXIDE AND WELL
    sheet.box(THICK_OXIDE, lowest - OXIDE_MARGIN, base - OXIDE_MARGIN, highest + OXIDE_MARGIN, head + 0.5)
    if kind == "pmosHV":
        sheet.box(NWELL, lowest - WELL_MARGIN, tie.bottom - 0.5, highest + WELL_MARGIN, head + WELL_MARGIN)
    return max(above.values()) + PITCH, highest


# CAPACITORS
def draw_miller(sheet, left, bottom):
    size = MILLER["size"]
    pitch = size + UNIT_GAP
    rows = MILLER["count"] // MILLER["columns"]
    origin_x = left + PLATE_ENCLOSURE
    origin_y = bottom + PLATE_ENCLOSURE
    for row in range(rows):
        for column in range(MILLER["columns"]):
            x, y = origin_x + column * pitch, origin_y + row * pitch
            sheet.place("cmim", {"w": um(size), "l": um(size)}, x, y)
            middle = size / 2
            if column + 1 < MILLER["columns"]:
                sheet.box(TOPMETAL1, x + size - 1, y + middle - BRIDGE / 2, x + pitch + 1, y + middle + BRIDGE / 2)
                sheet.box(METAL5, x + size, y + middle - BRIDGE / 2, x + pitch, y + middle + BRIDGE / 2)
            if row + 1 < rows:
                sheet.box(TOPMETAL1, x + middle - BRIDGE / 2, y + size - 1, x + middle + BRIDGE / 2, y + pitch + 1)
                sheet.box(METAL5, x + middle - BRIDGE / 2, y + size, x + middle + BRIDGE / 2, y + pitch)
    right = origin_x + (MILLER["columns"] - 1) * pitch + size
    top = origin_y + (rows - 1) * pitch + size + PLATE_ENCLOSURE
    return right, top, origin_y, pitch


def plate_tab(sheet, net, plate_edge, y, spine_x):
    # Metal5 from the edge of a plate out to its spine, Via4 down to it
    sheet.horizontal(METAL5, y, BRIDGE, plate_edge, spine_x + PAD / 2 * (1 if spine_x > plate_edge else -1), net)
    for offset in (-0.6, 0, 0.6):
        sheet.via(4, spine_x, y + offset, net)


def top_tab(sheet, net, plate_edge, y, spine_x):
    # TopMetal1 from the top plate out to a Metal5 island over its spine
    outward = 1 if spine_x > plate_edge else -1
    via_x = spine_x + outward * 1.0
    end = via_x + outward * (TOPVIA / 2 + TOPVIA_ENCLOSURE)
    sheet.horizontal(TOPMETAL1, y, TOP_TAB, plate_edge, end, net)
    sheet.square(TOPVIA1, via_x, y, TOPVIA)
    sheet.horizontal(METAL5, y, 1.0, spine_x - outward * PAD / 2, via_x + outward * (TOPVIA / 2 + 0.1), net)
    sheet.via(4, spine_x, y, net)


# RESISTORS
def draw_resistor(sheet, spec, left, bottom, spines):
    length = spec["length"] / spec["segments"]
    if abs(length * spec["segments"] - spec["length"]) > 1e-6:
        raise SystemExit(f"{spec['kind']}: {spec['segments']} segments do not divide {spec['length']} um")
    for index in range(spec["segments"]):
        sheet.place(spec["kind"], {"w": um(spec["w"]), "l": um(round(length, 3)), "b": 0}, left + index * spec["pitch"], bottom)

    # SERIES LINKS, alternately over and under the bodies
    for index in range(spec["segments"] - 1):
        y = bottom + length + HEAD if index % 2 == 0 else bottom - HEAD
        x = left + index * spec["pitch"]
        sheet.horizontal(METAL1, y, 0.26, x + 0.02, x + spec["pitch"] + spec["w"] - 0.02)
    last_y = bottom - HEAD if spec["segments"] % 2 == 0 else bottom + length + HEAD
    ends = [(left + spec["w"] / 2, bottom - HEAD), (left + (spec["segments"] - 1) * spec["pitch"] + spec["w"] / 2, last_y)]

    # ENDS, through Metal2 to their spines
    for (x, y), net, drop in zip(ends, spec["ends"], spec["drops"]):
        low = y - drop if y < bottom else y + drop
        sheet.via(1, x, y, net)
        sheet.vertical(METAL2, x, WIRE, y, low, net)
        sheet.horizontal(METAL2, low, WIRE, spines[net] - PAD / 2, x + PAD / 2, net)
        sheet.stack(2, 4, spines[net], low, net)
    return left + (spec["segments"] - 1) * spec["pitch"] + spec["w"]


def draw():
    sheet = Sheet()
    spines = {net: CHANNEL + index * SPINE_PITCH for index, net in enumerate(SPINES)}

    # DEVICES
    bottom = 0.0
    mos_right = 0.0
    for row in ROWS:
        bottom, right = draw_row(sheet, row, bottom, spines)
        bottom += ROW_GAP
        mos_right = max(mos_right, right)

    if mos_right > CHANNEL - SPINE_PITCH:
        raise SystemExit("the devices reach the spines")

    # MILLER CAPACITORS OVER THE ROWS
    cap_bottom = bottom + CAP_ABOVE_ROWS
    right, cap_top, origin_y, pitch = draw_miller(sheet, 0.0, cap_bottom)
    if right + PLATE_ENCLOSURE + WIDE_SPACE > CHANNEL - PAD:
        raise SystemExit("the Miller capacitors reach the spines")
    plate_tab(sheet, MILLER["bottom"], right + PLATE_ENCLOSURE - 0.5, origin_y + 6.0, spines[MILLER["bottom"]])
    top_tab(sheet, MILLER["top"], right - 1.0, origin_y + pitch + 6.0, spines[MILLER["top"]])

    # RESISTORS AND FILTER CAPACITOR RIGHT OF THE SPINES
    column = max(spines.values()) + RIGHT_COLUMN
    end = draw_resistor(sheet, FILTER_RESISTOR, column, RESISTOR_BOTTOM, spines)
    end = draw_resistor(sheet, NULLING_RESISTOR, end + RESISTOR_GAP, RESISTOR_BOTTOM, spines)
    resistor_top = RESISTOR_BOTTOM + FILTER_RESISTOR["length"] / FILTER_RESISTOR["segments"] + 2.0
    size = FILTER["size"]
    filter_x = column + PLATE_ENCLOSURE
    filter_y = max(resistor_top + 3.0, cap_top - size - PLATE_ENCLOSURE)
    sheet.place("cmim", {"w": um(size), "l": um(size)}, filter_x, filter_y)
    plate_tab(sheet, FILTER["bottom"], filter_x - PLATE_ENCLOSURE + 0.5, filter_y + 6.0, spines[FILTER["bottom"]])
    top_tab(sheet, FILTER["top"], filter_x + 1.0, filter_y + size - 10.0, spines[FILTER["top"]])

    # SPINES
    for net, x in spines.items():
        ys = [box.center().y for layer in (METAL3, METAL4, METAL5)
              for shape_net, box in sheet.wires.get(layer, []) if shape_net == net and box.left <= x <= box.right]
        sheet.vertical(METAL4, x, WIRE, min(ys) - PAD / 2, max(ys) + PAD / 2, net)
        if net in PORTS:
            sheet.label(METAL4, net, x, min(ys))

    sheet.check()
    return sheet


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", default="build/ota.gds")
    args = parser.parse_args()
    sheet = draw()
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    sheet.layout.write(args.output)
    box = sheet.cell.dbbox()
    print(f"ota: {box.width():.1f} um by {box.height():.1f} um, {box.area():.0f} um2")


if __name__ == "__main__":
    main()
