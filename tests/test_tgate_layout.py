import importlib.util
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
MIRRORED = ["NWELL", "ACTIV", "GATPOLY", "CONT", "METAL1", "THICK_OXIDE"]


def load_script():
    spec = importlib.util.spec_from_file_location("tgate_layout", ROOT / "tools/tgate_layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


LAYOUT = load_script()


def schematic():
    ports, devices = None, {}
    for line in (ROOT / "design/tgate.spice").read_text().splitlines():
        words = line.split(";")[0].split()
        if words[:1] == [".subckt"]:
            ports = words[2:]
        elif words and words[0].lower().startswith("x"):
            parameters = dict(word.split("=") for word in words if "=" in word)
            model = next(word for word in words[1:] if "=" not in word and word.startswith("sg13"))
            devices[model] = {key: parameters[key] for key in ("w", "l", "ng")}
    return ports, devices


def test_devices_and_sizes_equal_the_schematic():
    _, devices = schematic()
    drawn = {model: {key: str(value) for key, value in parameters.items()}
             for _, model, parameters in (LAYOUT.NMOS, LAYOUT.PMOS)}
    assert drawn == devices


def test_ports_labelled_and_a_mirrors_b():
    ports, _ = schematic()
    tgate = LAYOUT.draw()
    labels = {shape.text_string for shape in tgate.cell.shapes(tgate.layout.layer(*LAYOUT.METAL1_LABEL)).each()}
    assert labels == set(ports)

    # The cell's shapes, gates' centre line at x = 0, equal their mirror image
    top = tgate.cell
    centre = top.dbbox_per_layer(tgate.layout.layer(*LAYOUT.GATPOLY)).center().x
    mirror = db.DCplxTrans(1, 180, True, 2 * centre, 0).to_itrans(tgate.layout.dbu)
    for name in MIRRORED:
        region = db.Region(top.begin_shapes_rec(tgate.layout.layer(*getattr(LAYOUT, name))))
        assert (region ^ region.transformed(mirror)).is_empty(), name
