import numpy as np
import pytest

from haiku_ladder import netlist, zdomain

ROOT = __import__("pathlib").Path(__file__).parent.parent


@pytest.fixture(scope="module")
def counts():
    return netlist.read_counts(ROOT / "design/caparray.spice")[0]


def test_chosen_ratios_from_the_netlist(counts):
    figures = zdomain.figures(counts)
    assert abs(figures["gain_100_db"]) < 0.05
    assert figures["notch_hz"] == pytest.approx(2970, rel=0.01)
    for name in ("atten_2k5_db", "atten_3k5_db", "atten_4k5_db"):
        assert figures[name] > 31


def recurrence_amplitude(counts, frequency, periods=600):
    """Step the charge equations in time and return the output's steady amplitude."""
    c = counts
    v1 = v2 = v3 = 0.0
    outputs = []
    for n in range(periods):
        vin = np.sin(2 * np.pi * frequency * n / zdomain.CLOCK_HZ)
        # phase 1: V1 and V3 settle together through the feed-through capacitors
        matrix = np.array([[c["ck1"] + c["cd1"], c["cx13"]], [c["cx31"], c["ck3"] + c["cd3"]]])
        drive = np.array([
            c["ck1"] * v1 - c["cin"] * vin - c["c12"] * v2 + c["cx13"] * v3,
            c["ck3"] * v3 - c["c32"] * v2 + c["cx31"] * v1,
        ])
        v1, v3 = np.linalg.solve(matrix, drive)
        # phase 2
        v2 = v2 + (c["c21"] * v1 + c["c23"] * v3) / c["ck2"]
        outputs.append(v3)
    tail = np.array(outputs[-200:])
    phases = np.exp(-2j * np.pi * frequency * np.arange(200) / zdomain.CLOCK_HZ)
    return 2 * abs(np.sum(tail * phases)) / 200


@pytest.mark.parametrize("frequency", [100, 1000, 2500])
def test_matches_the_time_domain_recurrence(counts, frequency):
    expected = recurrence_amplitude(counts, frequency)
    gain = 10 ** (zdomain.gain_db(counts, [frequency])[0] / 20)
    assert gain == pytest.approx(expected, rel=0.01)


def test_dc_gain_formula(counts):
    assert 10 ** (zdomain.gain_db(counts, [0.01])[0] / 20) == pytest.approx(zdomain.dc_gain(counts), rel=1e-6)


def test_doubled_input_capacitor_shows(counts):
    doubled = dict(counts, cin=2 * counts["cin"])
    assert zdomain.gain_db(doubled, [100])[0] - zdomain.gain_db(counts, [100])[0] == pytest.approx(6.02, abs=0.01)


def test_trim_load_of_the_chosen_ratios(counts):
    assert zdomain.trim_load_units(counts) == pytest.approx(15 + 25 * 15 * 15 / (23 * 17))
