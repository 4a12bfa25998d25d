#!/usr/bin/env python3
"""Draw build/caparray.gds, the capacitor array of the three integrators, from design/caparray.spice."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from haiku_ladder.netlist import NETS, PORTS, read_counts  # noqa: E402

# LAYERS
ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
MIM = (36, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
LABEL = 25  # datatype of a net label on its metal

# SITE, in um from the lower left corner of the MIM
UNIT = (9.33, 9.33)  # every place below is drawn for this MIM
PITCH = 12.0  # plates of 10.53 um (11.08 um with the tab) and 0.6 um of wide-line space (Mn.f)
ENCLOSURE = 0.6  # Metal5 around MIM (MIM.c)
# The bottom plate reaches 1.15 um below the MIM so that Via4 stays 0.86 um off the MIM.
# Magic takes Via4 under a MIM for a contact to the top plate.
PLATE_TAB = 1.15
VIA4_BELOW_MIM = 0.86
# Ring dummies of the top row reach higher, where TopVia1 ties the vss track to their plate.
# That via keeps 1.2 um from the MIM, which Magic needs to tell it from the MIM's own contact.
TIE_BELOW = 1.2
TIE_PLATE = 1.75
TIE_TRACK = 2.05
# The gaps between plates (1.47 um across a row, 0.92 um along a column) hold no track, so
# every wire runs above or below the plates at the 12 um pitch.

# TOPMETAL1 TRACKS, x of the centre
# A track near the MIM's edge couples to the plate rim of every unit that it crosses, so the
# summing-node and t tracks both run in the middle of the column, where that coupling is least.
TRACK_WIDTH = 1.64
PLATE_TRACK = 4.665
VSS_TRACK = 8.065
TRACK_INSET = 0.2  # a track ends inside its last MIM, never on the MIM's edge

# TOPVIA1 OVER THE MIM
TOPVIA = 0.42
TOPVIA_PITCH = 1.26
TOPVIA_MARGIN = 0.36  # MIM.d

# METAL4 TRACKS UNDER THE PLATES, x of the centre
# Slots 1 and 2 lie beside the top-plate track. Of the switched plates only bd1 takes one,
# and only in the t1 columns. No slot lies under a top-plate track.
M4_SLOTS = (0.0, 3.15, 6.3, 7.35, 8.4, 9.45)
M4_WIDTH = 0.5
VIA = 0.19
VIA_END = 0.1  # metal past the last via of a track

# METAL3 COLLECTORS UNDER THE BOTTOM RING ROW, y of the centre
M3_SLOTS = (0.9, 2.4, 3.9, 5.4, 6.9, 8.4)
M3_WIDTH = 0.8
VIA3_OFFSET = 0.205  # two Via3 a crossing, 0.22 um apart

# SUBSTRATE TIE UNDER THE VSS COLLECTOR
# The array has no active device, but without a tie the extracted substrate is a node of its
# own that couples the bottom plates to each other. A p+ strip under the vss collector ties it.
TIE_WIDTH = 0.78  # the kit's smallest ptap1
CONTACT = 0.16
CONTACT_PITCH = 0.34
CONTACT_INSET = 0.07  # Activ around Cont
PSD_OVER = 0.03
METAL_OVER = 0.05
VIA_PITCH = 2.0

# TOP-PLATE STRAPS
STRAP_WIDTH = 2.0
SUM_STRAP_GAP = 1.72  # above the end of the vss tracks
TOP_STRAP_BELOW = 2.0  # under the MIM of the bottom ring row

# GROUPS
# Each table is the group's grid seen from above, top row first, without its ring, and
# "-" is a spare site (dummy on vss). A column holds units of one top-plate net only, so
# no summing-node or t track crosses a plate of the other net. Every capacitor's units
# sit in pairs mirrored through the centre of the grid. An odd count leaves one unit next
# to the centre, mirrored by a spare or by the odd unit of the other capacitor.
GROUPS = [
    {
        "name": "integrator 1",
        "column": 0,
        "sum": "sum1",
        "top": "t1",
        "m4": {"vss": 0, "v1": 1, "bd1": 2, "out": 3, "bin": 4, "b12": 5},
        "sites": """
            -    ck1  c12  cin  ck1  cin  cd1  ck1  c12
            cin  ck1  cd1  cd1  ck1  c12  c12  ck1  cd1
            c12  ck1  cin  c12  ck1  cin  cin  ck1  cin
            cd1  ck1  c12  cin  ck1  cd1  cd1  ck1  c12
            cin  cx13 cin  c12  -    cd1  cin  cx13 cin
            c12  ck1  cd1  cd1  ck1  cin  c12  ck1  cd1
            cin  ck1  cin  cin  ck1  c12  cin  ck1  c12
            cd1  ck1  c12  c12  ck1  cd1  cd1  ck1  cin
            c12  ck1  cd1  cin  ck1  cin  c12  ck1  -
        """,
    },
    {
        "name": "integrator 2",
        "column": 11,
        "sum": "sum2",
        "top": "t2",
        "m4": {"vss": 0, "v2": 1, "b21": 3, "b23": 4},
        "sites": """
            -    c21  ck2  c23  ck2  c21  ck2  c23  -
            ck2  c23  ck2  c21  ck2  c21  ck2  c21  ck2
            ck2  c21  ck2  -    ck2  c23  ck2  c21  ck2
            ck2  c21  ck2  c21  ck2  c21  ck2  c23  ck2
            ck2  c23  ck2  c21  ck2  c23  ck2  c21  ck2
            ck2  c21  ck2  c23  -    c23  ck2  c23  ck2
            ck2  c23  ck2  c21  ck2  c21  ck2  c21  ck2
            ck2  c21  ck2  c23  ck2  -    ck2  c21  ck2
            ck2  c21  ck2  c21  ck2  c21  ck2  c23  ck2
            -    c23  ck2  c21  ck2  c23  ck2  c21  -
        """,
    },
    {
        "name": "integrator 3",
        "column": 22,
        "sum": "sum3",
        "top": "t3",
        "m4": {"vss": 0, "out": 1, "v1": 3, "b32": 4, "bd3": 5},
        "sites": """
            c32  ck3  cd3  ck3  c32  ck3  c32
            cd3  ck3  c32  ck3  c32  ck3  c32
            c32  ck3  cd3  ck3  cd3  ck3  cd3
            c32  cx31 c32  cx31 c32  ck3  c32
            cd3  ck3  c32  cx31 cd3  ck3  c32
            c32  ck3  cd3  -    cd3  ck3  cd3
            c32  ck3  c32  cx31 c32  cx31 c32
            cd3  ck3  cd3  ck3  cd3  ck3  c32
            c32  ck3  c32  ck3  c32  ck3  cd3
            c32  ck3  c32  ck3  cd3  ck3  c32
        """,
    },
]

# Collector slot of each bottom net. vss, v1 and out run under all three groups.
SHARED_COLLECTORS = {"vss": 0, "v1": 1, "out": 2}
GROUP_COLLECTORS = ({"bin": 3, "b12": 4, "bd1": 5}, {"v2": 3, "b21": 4, "b23": 5}, {"b32": 3, "bd3": 4})

DUMMY = "-"


def table(group):
    return [row.split() for row in group["sites"].strip().splitlines()]


class Array:
    def __init__(self, unit):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("caparray")
        self.width, self.height = unit
        self.layers = {}

    def box(self, layer, left, bottom, right, top):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        self.cell.shapes(self.layers[layer]).insert(db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        index = self.layout.layer(layer[0], LABEL)
        self.cell.shapes(index).insert(db.DText(text, x, y))

    def unit(self, x, y, plate_top):
        self.box(MIM, x, y, x + self.width, y + self.height)
        self.box(METAL5, x - ENCLOSURE, y - PLATE_TAB, x + self.width + ENCLOSURE, y + plate_top)

    def topvias(self, x, y):
        count = int((self.height - 2 * TOPVIA_MARGIN + TOPVIA_PITCH - TOPVIA) / TOPVIA_PITCH + 1e-9)
        first = y + (self.height - (count - 1) * TOPVIA_PITCH) / 2
        for index in range(count):
            self.square(TOPVIA1, x, round(first + index * TOPVIA_PITCH, 3), TOPVIA)

    def via4(self, x, y):
        self.square(VIA4, x, y - VIA4_BELOW_MIM - VIA / 2, VIA)

    def via3(self, x, y):
        for offset in (-VIA3_OFFSET, VIA3_OFFSET):
            self.square(VIA3, x, y + offset, VIA)

    def substrate_tie(self, y, left, right):
        self.horizontal(ACTIV, y, TIE_WIDTH, left, right)
        self.horizontal(PSD, y, TIE_WIDTH + 2 * PSD_OVER, left - PSD_OVER, right + PSD_OVER)
        count = int((right - left - 2 * CONTACT_INSET - CONTACT) / CONTACT_PITCH) + 1
        first = (left + right - (count - 1) * CONTACT_PITCH) / 2
        for index in range(count):
            self.square(CONT, round(first + index * CONTACT_PITCH, 3), y, CONTACT)
        self.horizontal(METAL1, y, TIE_WIDTH, left - METAL_OVER, right + METAL_OVER)
        self.horizontal(METAL2, y, TIE_WIDTH, left - METAL_OVER, right + METAL_OVER)
        count = int((right - left - 2 * METAL_OVER - VIA) / VIA_PITCH) + 1
        first = (left + right - (count - 1) * VIA_PITCH) / 2
        for index in range(count):
            x = round(first + index * VIA_PITCH, 3)
            self.square(VIA1, x, y, VIA)
            self.square(VIA2, x, y, VIA)

    def vertical(self, layer, x, width, bottom, top):
        self.box(layer, x - width / 2, bottom, x + width / 2, top)

    def horizontal(self, layer, y, width, left, right):
        self.box(layer, left, y - width / 2, right, y + width / 2)


def draw(unit):
    array = Array(unit)
    height = unit[1]
    collectors = {}  # net: [x of every track that drops onto it]

    for number, group in enumerate(GROUPS):
        sites = table(group)
        rows, columns = len(sites), len(sites[0])
        top_row = rows + 1
        slots = group["m4"]
        straps = {group["sum"]: [], group["top"]: []}

        # PLATES AND TOP-PLATE VIAS, ring included
        for column in range(columns + 2):
            x = (group["column"] + column) * PITCH
            tops, bottoms = {}, {}  # net: y of every unit in this column with a plate on it
            for row in range(rows + 2):
                y = row * PITCH
                ring = row in (0, top_row) or column in (0, columns + 1)
                name = DUMMY if ring else sites[rows - row][column - 1]
                array.unit(x, y, height + (TIE_PLATE if row == top_row else ENCLOSURE))
                top, bottom = ("vss", "vss") if name == DUMMY else NETS[name]
                array.topvias(x + (VSS_TRACK if top == "vss" else PLATE_TRACK), y)
                array.via4(x + M4_SLOTS[slots[bottom]], y)
                tops.setdefault(top, []).append(y)
                bottoms.setdefault(bottom, []).append(y)

            # VSS TRACK, tied to the plate of the top ring dummy
            tie = top_row * PITCH + height + TIE_BELOW + TOPVIA / 2
            array.vertical(TOPMETAL1, x + VSS_TRACK, TRACK_WIDTH, TRACK_INSET, top_row * PITCH + height + TIE_TRACK)
            array.square(TOPVIA1, x + VSS_TRACK, tie, TOPVIA)

            # SUMMING-NODE OR TOP-PLATE TRACK
            nets = set(tops) - {"vss"}
            if len(nets) > 1:
                raise SystemExit(f"{group['name']}, column {column}: units of {' and '.join(sorted(nets))} share a track")
            if group["sum"] in nets:
                bottom_unit = min(tops[group["sum"]])
                array.vertical(TOPMETAL1, x + PLATE_TRACK, TRACK_WIDTH, bottom_unit + TRACK_INSET, sum_strap_top(top_row, height))
                straps[group["sum"]].append(x + PLATE_TRACK)
            elif group["top"] in nets:
                top_unit = max(tops[group["top"]])
                array.vertical(TOPMETAL1, x + PLATE_TRACK, TRACK_WIDTH, -TOP_STRAP_BELOW - STRAP_WIDTH, top_unit + height - TRACK_INSET)
                straps[group["top"]].append(x + PLATE_TRACK)

            # BOTTOM-PLATE TRACKS, down to their collectors
            for net, ys in bottoms.items():
                slot = {**SHARED_COLLECTORS, **GROUP_COLLECTORS[number]}[net]
                centre = x + M4_SLOTS[slots[net]]
                lowest = min(min(ys) - VIA4_BELOW_MIM - VIA, M3_SLOTS[slot] - VIA3_OFFSET - VIA / 2)
                array.vertical(METAL4, centre, M4_WIDTH, lowest - VIA_END, max(ys) - VIA4_BELOW_MIM + VIA_END)
                array.via3(centre, M3_SLOTS[slot])
                collectors.setdefault(net, []).append(centre)

        # STRAPS AND THEIR LABELS
        for net, xs in straps.items():
            left, right = min(xs) - TRACK_WIDTH / 2, max(xs) + TRACK_WIDTH / 2
            if net == group["sum"]:
                bottom = sum_strap_top(top_row, height) - STRAP_WIDTH
            else:
                bottom = -TOP_STRAP_BELOW - STRAP_WIDTH
            array.horizontal(TOPMETAL1, bottom + STRAP_WIDTH / 2, STRAP_WIDTH, left, right)
            array.label(TOPMETAL1, net, (left + right) / 2, bottom + STRAP_WIDTH / 2)

    # COLLECTORS AND THEIR LABELS
    for net, xs in collectors.items():
        slot = SHARED_COLLECTORS.get(net)
        if slot is None:
            slot = next(slots[net] for slots in GROUP_COLLECTORS if net in slots)
        left, right = min(xs) - VIA / 2 - VIA_END, max(xs) + VIA / 2 + VIA_END
        array.horizontal(METAL3, M3_SLOTS[slot], M3_WIDTH, left, right)
        array.label(METAL3, net, left + VIA_END, M3_SLOTS[slot])
        if net == "vss":
            array.substrate_tie(M3_SLOTS[slot], left + METAL_OVER, right - METAL_OVER)

    missing = set(PORTS) - set(collectors) - {net for group in GROUPS for net in (group["sum"], group["top"])}
    if missing:
        raise SystemExit(f"no metal for the ports {', '.join(sorted(missing))}")
    return array


def sum_strap_top(top_row, height):
    return top_row * PITCH + height + TIE_TRACK + SUM_STRAP_GAP + STRAP_WIDTH


def compare(counts):
    drawn = {}
    for group in GROUPS:
        for name in sum(table(group), []):
            if name != DUMMY:
                drawn[name] = drawn.get(name, 0) + 1
    for name in sorted(set(counts) | set(drawn)):
        if drawn.get(name, 0) != counts.get(name, 0):
            print(f"warning: {name} has {drawn.get(name, 0)} units in the tables and {counts.get(name, 0)} in the netlist",
                  file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", default="build/caparray.gds")
    parser.add_argument("--netlist", default="design/caparray.spice")
    args = parser.parse_args()

    counts, unit = read_counts(args.netlist)
    if unit != UNIT:
        raise SystemExit(f"the tracks are placed for a unit of {UNIT[0]} x {UNIT[1]} um, not {unit[0]} x {unit[1]} um")
    compare(counts)
    array = draw(unit)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    array.layout.write(args.output)


if __name__ == "__main__":
    main()
