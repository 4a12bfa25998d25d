from pathlib import Path

import pytest

from haiku_ladder import netlist

CASES = Path(__file__).parent / "cases"
SMALL = (CASES / "caparray_small.spice").read_text()


def write(tmp_path, text):
    path = tmp_path / "caparray.spice"
    path.write_text(text)
    return path


def test_counts_and_unit_of_a_small_array():
    counts, unit = netlist.read_counts(CASES / "caparray_small.spice")
    assert counts["ck1"] == 2
    assert counts["ck2"] == 3
    assert counts["cin"] == 1
    assert unit == (5.0, 5.0)


def test_unit_of_another_size_fails(tmp_path):
    path = write(tmp_path, SMALL.replace("xck3_1 sum3 out cap_cmim w=5u", "xck3_1 sum3 out cap_cmim w=6u"))
    with pytest.raises(netlist.NetlistError, match="unit size"):
        netlist.read_counts(path)


def test_unit_on_a_foreign_net_fails(tmp_path):
    path = write(tmp_path, SMALL.replace("xc32_1 t3 b32", "xc32_1 t2 b23"))
    with pytest.raises(netlist.NetlistError, match="unknown nets"):
        netlist.read_counts(path)


def test_unit_of_no_known_capacitor_fails(tmp_path):
    path = write(tmp_path, SMALL.replace("xcd3_1 t3 bd3", "xcd4_1 t3 bd3"))
    with pytest.raises(netlist.NetlistError, match="no known capacitor"):
        netlist.read_counts(path)


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path, SMALL.replace("xcd3_1 t3 bd3 cap_cmim w=5u l=5u", "xcd3_1 t3 bd3 w=5u l=5u"))
    with pytest.raises(netlist.NetlistError):
        netlist.read_counts(path)


def test_truncated_netlist_fails(tmp_path):
    path = write(tmp_path, SMALL.split("xck3_1")[0])
    with pytest.raises(netlist.NetlistError, match="no complete subcircuit"):
        netlist.read_counts(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        netlist.read_counts(tmp_path / "absent.spice")


def test_cmim_value_of_the_array_unit():
    assert netlist.cmim_farads(9.33, 9.33) == pytest.approx(132.06e-15, rel=1e-3, abs=0)


def test_trim_unit_from_its_param_line(tmp_path):
    path = tmp_path / "trim.spice"
    path.write_text(".subckt trim a b\n.param unit_w=1.55u unit_l=1.6u  ; one unit\n"
                    "xc a b cap_cmim w={unit_w} l={unit_l}\n.ends trim\n")
    assert netlist.read_trim_unit(path) == (1.55, 1.6)


def test_trim_without_unit_size_fails(tmp_path):
    path = tmp_path / "trim.spice"
    path.write_text(".subckt trim a b\nxc a b cap_cmim w=1u l=1u\n.ends trim\n")
    with pytest.raises(netlist.NetlistError, match="unreadable"):
        netlist.read_trim_unit(path)
