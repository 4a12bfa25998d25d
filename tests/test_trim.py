import pytest

from haiku_ladder import netlist, trim, zdomain

ROOT = __import__("pathlib").Path(__file__).parent.parent


@pytest.mark.parametrize("offset, code", [(5e-3, -3), (-5e-3, 3), (0.7e-3, 0), (-0.9e-3, 1)])
def test_code_cancels_offsets_of_both_signs(offset, code):
    assert trim.choose_code(offset, 1.6e-3) == code


@pytest.mark.parametrize("offset, code", [(30e-3, -15), (-30e-3, 15)])
def test_code_saturates_at_full_range(offset, code):
    assert trim.choose_code(offset, 1.6e-3) == code


def test_code_leaves_at_most_half_an_lsb():
    lsb = 1.6e-3
    for step in range(-240, 241):
        offset = step * 1e-4
        assert abs(offset + trim.choose_code(offset, lsb) * lsb) <= lsb / 2 + 1e-12


@pytest.mark.parametrize("code, bits", [
    (0, (0, 0, 0, 0, 0)),
    (5, (1, 0, 1, 0, 0)),
    (-10, (0, 1, 0, 1, 1)),
    (15, (1, 1, 1, 1, 0)),
    (-1, (1, 0, 0, 0, 1)),
])
def test_sign_magnitude_bits(code, bits):
    assert trim.code_bits(code) == bits


def test_code_out_of_range_fails():
    with pytest.raises(ValueError):
        trim.code_bits(16)
    with pytest.raises(ValueError):
        trim.choose_code(1e-3, 0)


def test_nominal_lsb_of_the_chosen_ratios():
    counts, unit = netlist.read_counts(ROOT / "design/caparray.spice")
    # a 3.85 fF unit swinging vdd/2 into 29.39 units of 132 fF
    lsb = trim.nominal_lsb(counts, unit, (1.55, 1.55), 3.3)
    expected = 3.852e-15 * 1.65 / (zdomain.trim_load_units(counts) * 132.06e-15)
    assert lsb == pytest.approx(expected, rel=2e-3)
    assert lsb == pytest.approx(1.64e-3, rel=0.01)
