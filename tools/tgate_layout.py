#!/usr/bin/env python3
"""Draw build/tgate.gds, the transmission gate of every switch, from the kit's PCells."""

import argparse
import sys
from pathlib import Path

import klayout.db as db


# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_LABEL = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)

# DEVICES, as in design/tgate.spice
NMOS = ("nmosHV", "sg13_hv_nmos", {"w": "0.5u", "l": "0.45u", "ng": 1})
PMOS = ("pmosHV", "sg13_hv_pmos", {"w": "1u", "l": "0.45u", "ng": 1})

# RULES, in um
CONTACT = 0.16
GATE_CONTACT_TO_ACTIV = 0.14  # Cnt.e
POLY_OVER_CONTACT = 0.07  # Cnt.d
POLY_TO_ACTIV = 0.07  # Gat.d
METAL1_SPACE = 0.18  # M1.b
THICK_WELL = 0.62  # NW.c1, NW.d1 and NW.e1, inside ThickGateOx
PSD_TO_NWELL_TIE = 0.03  # pSD.d1
THICK_OXIDE_OVER = 0.27  # TGO.a

# PLACE, in um
GATE_BAR = 0.22  # Metal1 of on and onb
TIE_HEIGHT = 1.0  # an ntap1 narrower than 1 um fails NBL.a
TIE_METAL_INSET = 0.02  # the ties' Metal1 ends this far inside their Activ


class Cell:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("tgate")

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def label(self, text, x, y):
        self.cell.shapes(self.layout.layer(*METAL1_LABEL)).insert(db.DText(text, x, y))

    def place(self, pcell, parameters, x, y):
        variant = self.layout.create_cell(pcell, "SG13_dev", parameters)
        if variant is None:
            raise SystemExit(f"the kit's library SG13_dev has no PCell {pcell}")
        self.cell.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(x, y)))
        return variant

    def shapes(self, variant, layer):
        return [shape.dbox for shape in variant.shapes(self.layout.layer(*layer)).each()]


def load_kit():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from haiku_ladder import pcells
    pcells.load()


def terminals(tgate, variant):
    # Drain and source Metal1, left then right, and the gate of a one-finger PCell
    strips = sorted(tgate.shapes(variant, METAL1), key=lambda box: box.left)
    gates = tgate.shapes(variant, GATPOLY)
    if len(strips) != 2 or len(gates) != 1:
        raise SystemExit(f"{variant.name}: expected two Metal1 strips and one gate")
    return strips, gates[0]


def draw():
    load_kit()
    tgate = Cell()

    # DEVICES
    # The PMOS sits above the NMOS on the same columns, so a and b mirror each other
    # through the gates' centre line, and the NWell keeps its thick-oxide space to the NMOS.
    nmos = tgate.place(NMOS[0], NMOS[2], 0, 0)
    nmos_activ = nmos.dbbox_per_layer(tgate.layout.layer(*ACTIV))
    pmos_y = nmos_activ.top + 2 * THICK_WELL
    pmos = tgate.place(PMOS[0], PMOS[2], 0, pmos_y)
    pmos_activ = pmos.dbbox_per_layer(tgate.layout.layer(*ACTIV)).moved(0, pmos_y)
    pmos_psd = pmos.dbbox_per_layer(tgate.layout.layer(*PSD)).moved(0, pmos_y)
    nmos_strips, nmos_gate = terminals(tgate, nmos)
    pmos_strips, pmos_gate = terminals(tgate, pmos)
    pmos_gate = pmos_gate.moved(0, pmos_y)
    centre = nmos_gate.center().x
    if nmos_activ.width() != pmos_activ.width() or abs(pmos_gate.center().x - centre) > 1e-6:
        raise SystemExit("the PCells' drains, sources and gates do not line up")
    width = nmos_activ.width()

    # A AND B
    for name, low, high in zip(("a", "b"), nmos_strips, pmos_strips):
        tgate.box(METAL1, low.left, low.bottom, low.right, high.top + pmos_y)
        tgate.label(name, low.center().x, (nmos_activ.top + pmos_activ.bottom) / 2)

    # GATE CONTACTS
    # on is taken below the NMOS and onb above the PMOS, each a Metal1 space past a and b.
    bars = {"on": nmos_activ.bottom - METAL1_SPACE - GATE_BAR, "onb": pmos_activ.top + METAL1_SPACE}
    polys = {}
    for name, bottom in bars.items():
        middle = bottom + GATE_BAR / 2
        contact = db.DBox(centre - CONTACT / 2, middle - CONTACT / 2, centre + CONTACT / 2, middle + CONTACT / 2)
        if name == "on":
            poly = db.DBox(nmos_gate.left, contact.bottom - POLY_OVER_CONTACT, nmos_gate.right, nmos_gate.bottom)
            clear = nmos_activ.bottom - contact.top
        else:
            poly = db.DBox(pmos_gate.left, pmos_gate.top, pmos_gate.right, contact.top + POLY_OVER_CONTACT)
            clear = contact.bottom - pmos_activ.top
        if clear < GATE_CONTACT_TO_ACTIV - 1e-6:
            raise SystemExit(f"the gate contact of {name} is {clear:.3f} um from its device")
        tgate.box(GATPOLY, poly.left, poly.bottom, poly.right, poly.top)
        tgate.box(CONT, contact.left, contact.bottom, contact.right, contact.top)
        tgate.box(METAL1, 0, bottom, width, bottom + GATE_BAR)
        tgate.label(name, centre, middle)
        polys[name] = poly

    # TIES
    # The ptap clears on's bar and poly. The ntap also clears the PMOS's pSD, which the
    # PCell draws 0.4 um past the gate's ends (pSD.i1).
    ptap_top = min(bars["on"] - METAL1_SPACE + TIE_METAL_INSET, polys["on"].bottom - POLY_TO_ACTIV)
    ntap_bottom = max(bars["onb"] + GATE_BAR + METAL1_SPACE - TIE_METAL_INSET, polys["onb"].top + POLY_TO_ACTIV,
                      pmos_psd.top + PSD_TO_NWELL_TIE)
    tie = {"w": f"{width:.3f}u", "l": f"{TIE_HEIGHT:.3f}u"}
    tgate.place("ptap1", tie, 0, ptap_top - TIE_HEIGHT)
    tgate.place("ntap1", tie, 0, ntap_bottom)
    tgate.label("vss", centre, ptap_top - TIE_HEIGHT / 2)
    tgate.label("vdd", centre, ntap_bottom + TIE_HEIGHT / 2)

    # WELL AND THICK OXIDE
    # One NWell holds the PMOS, onb's contact and the ntap. ThickGateOx covers the whole
    # cell, so the thick-oxide rules hold on the ties too and no oxide edge needs a space.
    well = db.DBox(-THICK_WELL, pmos_activ.bottom - THICK_WELL, width + THICK_WELL, ntap_bottom + TIE_HEIGHT + THICK_WELL)
    tgate.box(NWELL, well.left, well.bottom, well.right, well.top)
    bottom = ptap_top - TIE_HEIGHT - THICK_OXIDE_OVER
    tgate.box(THICK_OXIDE, well.left, bottom, well.right, well.top)
    return tgate


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", default="build/tgate.gds")
    args = parser.parse_args()

    tgate = draw()
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    tgate.layout.write(args.output)
    box = tgate.cell.dbbox()
    print(f"tgate: {box.width():.2f} um by {box.height():.2f} um, {box.width() * box.height():.2f} um2")


if __name__ == "__main__":
    main()
