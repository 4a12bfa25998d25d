import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rppd", "rhigh"}


def load_script():
    spec = importlib.util.spec_from_file_location("ota_layout", ROOT / "tools/ota_layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


LAYOUT = load_script()


def schematic():
    devices = {}
    for line in (ROOT / "design/ota.spice").read_text().splitlines():
        words = line.split(";")[0].split()
        if not words or not words[0].startswith("x"):
            continue
        model = next(word for word in words if word in MODELS)
        nets = words[1:words.index(model)]
        sizes = {key: value for key, value in (word.split("=") for word in words if "=" in word)}
        devices[words[0]] = {"model": model, "nets": nets, **sizes}
    return devices


def microns(value):
    return float(value.rstrip("u"))


def roles(order):
    return order.split()


def centroid(order, role):
    places = [index for index, name in enumerate(roles(order)) if name == role]
    return sum(places) / len(places)


def drawn_devices():
    for row in LAYOUT.ROWS:
        for _, devices in row["groups"]:
            yield from devices


def test_pair_and_mirror_share_their_centroids():
    for order in (LAYOUT.PAIR, LAYOUT.MIRROR):
        assert centroid(order, "A") == centroid(order, "B")
        assert (len(roles(order)) - 1) / 2 == centroid(order, "A")


def test_dummies_close_both_ends_only():
    for order in (LAYOUT.PAIR, LAYOUT.MIRROR):
        names = roles(order)
        assert names[0] == names[-1] == "D"
        assert "D" not in names[1:-1]


def test_pair_fingers_match_the_schematic():
    devices = schematic()
    for role, name in (("A", "xm1"), ("B", "xm2")):
        count = roles(LAYOUT.PAIR).count(role)
        assert count == int(devices[name]["ng"])
        assert count * 10 == microns(devices[name]["w"])


def test_mirror_fingers_add_up_to_the_schematic():
    devices = schematic()
    for role, name in (("A", "xm3"), ("B", "xm4")):
        count = roles(LAYOUT.MIRROR).count(role)
        assert count * 4 == microns(devices[name]["w"])


def test_drains_face_both_ways_equally():
    for order, source, finger in ((LAYOUT.PAIR, "tail", LAYOUT.pair_finger), (LAYOUT.MIRROR, "vdd", LAYOUT.mirror_finger)):
        devices = LAYOUT.fingers(order, "nmosHV", 10, 10, finger, source, "vss")
        for role in ("A", "B"):
            strips = [dev["strips"] for dev in devices if dev["name"] == role]
            drain_left = sum(1 for pair in strips if pair[1] == source)
            assert drain_left * 2 == len(strips), role


def test_pair_nets_are_those_of_the_schematic():
    devices = schematic()
    fingers = LAYOUT.fingers(LAYOUT.PAIR, "nmosHV", 10, 10, LAYOUT.pair_finger, "tail", "vss")
    for role, name in (("A", "xm1"), ("B", "xm2")):
        drain, gate, source, _ = devices[name]["nets"]
        for dev in fingers:
            if dev["name"] == role:
                assert dev["gate"] == gate
                assert sorted(dev["strips"]) == sorted([drain, source])


def test_whole_devices_as_in_the_schematic():
    devices = schematic()
    drawn = {dev["name"]: dev for dev in drawn_devices() if dev["name"].startswith("x")}
    assert set(drawn) == {"xm0", "xm5", "xsn", "xsp", "xbp", "xm6", "xm7"}
    for name, dev in drawn.items():
        drain, gate, source, _ = devices[name]["nets"]
        assert dev["w"] == microns(devices[name]["w"]), name
        assert dev["l"] == microns(devices[name]["l"]), name
        assert dev["ng"] == int(devices[name]["ng"]), name
        assert dev["gate"] == gate, name
        assert set(dev["strips"]) == {drain, source}, name
        assert dev["strips"][0] != dev["strips"][1], name


def test_resistor_segments_add_up_to_the_schematic():
    devices = schematic()
    for name, spec in (("xrf", LAYOUT.FILTER_RESISTOR), ("xrz", LAYOUT.NULLING_RESISTOR)):
        assert spec["kind"] == devices[name]["model"]
        assert spec["w"] == microns(devices[name]["w"])
        assert spec["length"] == microns(devices[name]["l"])
        assert tuple(spec["ends"]) == tuple(devices[name]["nets"][:2])


def test_capacitors_as_in_the_schematic():
    devices = schematic()
    miller = [dev for dev in devices.values() if dev["model"] == "cap_cmim" and dev["nets"] == ["zero", "out"]]
    assert len(miller) == LAYOUT.MILLER["count"]
    assert {microns(dev["w"]) for dev in miller} == {LAYOUT.MILLER["size"]}
    assert devices["xcf"]["nets"] == [LAYOUT.FILTER["top"], LAYOUT.FILTER["bottom"]]
    assert microns(devices["xcf"]["w"]) == LAYOUT.FILTER["size"]
