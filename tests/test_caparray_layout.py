import importlib.util
from pathlib import Path

import pytest

from haiku_ladder import netlist, post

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


def centroid(sites):
    rows = [row for _, row, _ in sites]
    columns = [column for _, _, column in sites]
    return sum(rows) / len(rows), sum(columns) / len(columns)


def test_every_centroid_within_0_3_pitch_of_its_integrating_capacitor():
    units = placed_units()
    for name, integrating in post.INTEGRATING.items():
        row, column = centroid(units[name])
        centre = centroid(units[integrating])
        offset = ((row - centre[0]) ** 2 + (column - centre[1]) ** 2) ** 0.5
        assert offset <= 0.3, f"{name}: {offset:.3f} pitch from {integrating}"


def test_every_column_holds_one_top_plate_net():
    for group in LAYOUT.GROUPS:
        for column in zip(*LAYOUT.table(group)):
            nets = {netlist.NETS[name][0] for name in column if name != LAYOUT.DUMMY}
            assert len(nets) == 1, f"{group['name']}: {sorted(nets)}"


def test_a_column_of_two_top_plate_nets_is_refused(monkeypatch):
    group = dict(LAYOUT.GROUPS[2])
    group["sites"] = group["sites"].replace("c32", "ck3", 1)
    monkeypatch.setattr(LAYOUT, "GROUPS", [LAYOUT.GROUPS[0], LAYOUT.GROUPS[1], group])
    with pytest.raises(SystemExit, match="share a track"):
        LAYOUT.draw(LAYOUT.UNIT)


def test_bottom_plates_are_switched_or_integrator_outputs():
    bottoms = {bottom for _, bottom in netlist.NETS.values()}
    assert bottoms - set(netlist.SWITCHED_PLATES) == {"v1", "v2", "out"}
    for top, bottom in netlist.NETS.values():
        assert (bottom in netlist.SWITCHED_PLATES) == (top not in netlist.SUMMING_NODES)


def test_rows_of_a_group_have_equal_length():
    for group in LAYOUT.GROUPS:
        assert len({len(row) for row in LAYOUT.table(group)}) == 1, group["name"]
