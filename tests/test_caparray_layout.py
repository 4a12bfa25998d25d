import importlib.util
from pathlib import Path

from haiku_ladder import netlist

ROOT = Path(__file__).resolve().parents[1]


def load_script():
    spec = importlib.util.spec_from_file_location("caparray_layout", ROOT / "tools/caparray_layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


LAYOUT = load_script()


def placed_units():
    units = {}
    for group in LAYOUT.GROUPS:
        for row, names in enumerate(LAYOUT.table(group)):
            for column, name in enumerate(names):
                if name != LAYOUT.DUMMY:
                    units.setdefault(name, []).append((group["name"], row, column))
    return units


def test_tables_hold_the_counts_of_the_netlist():
    counts, _ = netlist.read_counts(ROOT / "design/caparray.spice")
    placed = {name: len(sites) for name, sites in placed_units().items()}
    assert placed == counts


def test_each_capacitor_stays_in_one_group():
    for name, sites in placed_units().items():
        assert len({group for group, _, _ in sites}) == 1, name


def test_every_centroid_within_a_third_of_a_pitch_of_its_group_centre():
    for group in LAYOUT.GROUPS:
        sites = LAYOUT.table(group)
        centre = ((len(sites) - 1) / 2, (len(sites[0]) - 1) / 2)
        for name in {name for row in sites for name in row} - {LAYOUT.DUMMY}:
            places = [(row, column) for row, names in enumerate(sites) for column, site in enumerate(names) if site == name]
            row = sum(place[0] for place in places) / len(places)
            column = sum(place[1] for place in places) / len(places)
            offset = ((row - centre[0]) ** 2 + (column - centre[1]) ** 2) ** 0.5
            assert offset <= 0.3, f"{name}: {offset:.2f} pitch"


def test_rows_of_a_group_have_equal_length():
    for group in LAYOUT.GROUPS:
        assert len({len(row) for row in LAYOUT.table(group)}) == 1, group["name"]
