from pathlib import Path

import numpy as np
import pytest

from haiku_ladder import model, modelbench, netlist, spectrum, zdomain

ROOT = Path(__file__).parent.parent
UNIT = 132e-15


@pytest.fixture(scope="module")
def counts():
    return netlist.read_counts(ROOT / "design/caparray.spice")[0]


def column(ladder, name, frequencies):
    return ladder.transfer(frequencies)[:, model.INPUTS.index(name)]


def test_ideal_ladder_is_the_response_of_the_counts(counts):
    ladder = model.Ladder(model.capacitances(counts, UNIT))
    frequencies = [0, 100, 1000, 2500, 2970, 4500]
    assert ladder.gain_db(frequencies) == pytest.approx(zdomain.gain_db(counts, frequencies), abs=1e-9)


def test_charge_into_integrator_3_gives_the_trim_load(counts):
    # a charge q a period at the last summing node settles the output at -q / (load x unit)
    ladder = model.Ladder(model.capacitances(counts, UNIT))
    expected = -1 / (zdomain.trim_load_units(counts) * UNIT)
    assert column(ladder, "q3", [0.0])[0].real == pytest.approx(expected, rel=1e-9)


def test_offsets_reach_the_output_with_the_ladder_gains(counts):
    ladder = model.Ladder(model.capacitances(counts, UNIT))
    gains = [(column(ladder, f"e{number}_p1", [0.0]) + column(ladder, f"e{number}_p2", [0.0]))[0].real
             for number in (1, 2, 3)]
    assert gains == pytest.approx([-2.60, -1.24, 1.36], abs=0.01)


def test_finite_gain_error_shrinks_with_gain(counts):
    capacitors = model.capacitances(counts, UNIT)
    ideal = model.Ladder(capacitors).gain_db([1000])[0]
    errors = [abs(model.Ladder(capacitors, (gain,) * 3).gain_db([1000])[0] - ideal) for gain in (1e3, 1e4, 1e5)]
    assert errors[0] > 9 * errors[1] > 81 * errors[2] > 0


def test_simulation_follows_the_transfer(counts):
    ladder = model.Ladder(model.capacitances(counts, UNIT), (3e3, 5e3, 4e3))
    length = 400
    tone = np.sin(2 * np.pi * 1000 * np.arange(length) / model.CLOCK_HZ)
    output = ladder.simulate({"vin": tone})
    settled = output[-100:]
    amplitude = 2 * np.abs(np.fft.rfft(settled)[10]) / 100
    assert amplitude == pytest.approx(np.abs(column(ladder, "vin", [1000.0])[0]), rel=1e-6)


@pytest.mark.parametrize("beta, excess", [(0.5, 1.0), (0.8, 2.5)])
def test_single_pole_ota_variance(beta, excess):
    gm, cc, temperature = 25e-6, 8e-12, 300.0
    expected = excess * model.BOLTZMANN * temperature / (beta * cc)
    assert model.single_pole_variance(gm, cc, beta, excess, temperature) == pytest.approx(expected, rel=0.1)


def synthetic_ota(white=60e-9, corner=3e3, unity_hz=250e3, beta=0.7):
    frequencies = np.logspace(-1, 9, 201)
    density = white * np.sqrt(1 + corner / frequencies)
    loop = beta * unity_hz / (1j * frequencies)
    closed = {phase: np.abs(loop / (1 + loop)) / beta for phase in (1, 2)}
    return model.OtaNoise(frequencies, density, closed)


def test_flicker_fit_and_white_floor():
    ota = synthetic_ota()
    white, _ = ota.floor()
    assert np.sqrt(white) == pytest.approx(60e-9, rel=0.02)
    assert ota.flicker_coefficient() == pytest.approx(60e-9 ** 2 * 3e3, rel=0.05, abs=0)
    assert ota.flicker_density(np.array([10.0]))[0] == pytest.approx(60e-9 ** 2 * 3e3 / 10, rel=0.05, abs=0)


def test_folded_variance_covers_the_closed_loop_bandwidth():
    # white density over a single pole at beta x unity: pi/2 x that corner
    ota = synthetic_ota(corner=1e-3)
    expected = 60e-9 ** 2 * np.pi / 2 * 0.7 * 250e3
    assert ota.folded_variance(1) == pytest.approx(expected, rel=0.05)


def test_welch_and_analytic_noise_agree(counts):
    ladder = model.Ladder(model.capacitances(counts, UNIT), (1e5, 1e5, 1e5))
    sources = model.NoiseSources.of(ladder, [synthetic_ota()] * 3, 300.0)
    welch, analytic, *_ = model.noise_estimates(ladder, sources)
    assert welch == pytest.approx(analytic, rel=0.05)


def test_ktc_alone_matches_the_folded_budget(counts):
    # 2 kT/C of every switched capacitor at 27 C, about 77 uV at the output
    ladder = model.Ladder(model.capacitances(counts, UNIT))
    white = {f"q{number}": 2 * model.BOLTZMANN * 300.15 * sum(ladder.capacitors[name] for name in names)
             for number, names in model.SWITCHED.items()}
    sources = model.NoiseSources(white, [])
    frequencies = np.arange(0.0, 5001.0)
    total = np.sqrt(sum(np.sum(density[1:-1]) for density in sources.output_density(ladder, frequencies).values()))
    assert total == pytest.approx(77.3e-6, rel=0.01)


@pytest.mark.parametrize("values, index", [([0.1, 0.4, 0.2], 1), ([0.2, 0.4, 0.1], 1), ([0.4, 0.1], 0), ([0.1, 0.4], 1)])
def test_worst_of_unequal_values_in_both_orders(values, index):
    assert model.worst(values) == (index, 0.4)


@pytest.mark.parametrize("gains", [[0.0, -0.3, 0.2], [0.2, -0.3, 0.0]])
def test_ripple_in_both_orders(gains):
    assert model.ripple_db(gains) == pytest.approx(0.5)


def test_worst_of_nothing_fails():
    with pytest.raises(model.ModelError):
        model.worst([])


def test_mismatch_draws_are_fixed_and_small(counts):
    area = 9.33 ** 2
    first = model.mismatch_ripples(counts, UNIT, area, (1e6,) * 3, draws=5)
    again = model.mismatch_ripples(counts, UNIT, area, (1e6,) * 3, draws=5)
    nominal = model.ripple_db(model.Ladder(model.capacitances(counts, UNIT)).gain_db(np.arange(0.0, 901.0, 5.0)))
    assert first == again
    assert len(set(first)) == 5
    assert max(abs(ripple - nominal) for ripple in first) < 0.05


def test_strays_from_closed_loop_gains(counts):
    capacitors = model.capacitances(counts, UNIT)
    expected = {key: (100 + 10 * key[0] + key[1]) * 1e-15 for key in model.ISLANDS}
    plateaus = {}
    for key, (island, feedback) in model.ISLANDS.items():
        total = sum(capacitors[name] for name in island) + expected[key]
        plateaus[key] = total / sum(capacitors[name] for name in feedback)
    strays = model.island_strays(capacitors, plateaus)
    for key in model.ISLANDS:
        assert strays[key] == pytest.approx(expected[key], rel=1e-9, abs=0)


def test_closed_loop_below_the_ratio_fails(counts):
    capacitors = model.capacitances(counts, UNIT)
    plateaus = dict.fromkeys(model.ISLANDS, 2.0)
    plateaus[2, 1] = 0.95
    with pytest.raises(model.ModelError):
        model.island_strays(capacitors, plateaus)


def test_strays_raise_the_error_gain_and_leave_the_signal(counts):
    capacitors = model.capacitances(counts, UNIT)
    bare = model.Ladder(capacitors)
    strayed = model.Ladder(capacitors, strays=dict.fromkeys(model.ISLANDS, 300e-15))
    frequencies = [100.0, 1000.0, 3000.0]
    assert strayed.gain_db(frequencies) == pytest.approx(bare.gain_db(frequencies), abs=1e-9)
    # white errors reach the output through both phases' gains
    for number in (1, 2, 3):
        power = [sum(abs(column(ladder, f"e{number}_p{phase}", [3000.0])[0]) ** 2 for phase in (1, 2))
                 for ladder in (bare, strayed)]
        assert power[1] > power[0] * 1.01


# NOISE SOURCES WITH KNOWN ANSWERS
STRAYS = {(1, 1): 300e-15, (1, 2): 180e-15, (2, 1): 200e-15, (2, 2): 350e-15, (3, 1): 320e-15, (3, 2): 240e-15}
TOP_PLATE = {1: 120e-15, 2: 150e-15, 3: 80e-15}  # each island's stray in its transfer phase over its hold phase


def white_ota(density, corners):
    """A white OTA whose closed loop is a single pole at its own corner in each phase."""
    frequencies = np.logspace(-1, 9, 2001)
    closed = {phase: 1 / np.abs(1 + 1j * frequencies / corner) for phase, corner in corners.items()}
    return model.OtaNoise(frequencies, np.full_like(frequencies, density), closed)


def test_ktc_charge_of_each_switched_group(counts):
    ladder = model.Ladder(model.capacitances(counts, UNIT), strays=STRAYS)
    otas = [white_ota(30e-9, {1: 800e3, 2: 200e3})] * 3
    white = model.NoiseSources.of(ladder, otas, 358.15).white
    for number, names in model.SWITCHED.items():
        switched = sum(counts[name] for name in names) * UNIT
        expected = 2 * 1.380649e-23 * 358.15 * (switched + TOP_PLATE[number])
        assert white[f"q{number}"] == pytest.approx(expected, rel=1e-12, abs=0)


def test_ota_error_of_each_phase_comes_from_its_own_loop(counts):
    # white density over a single pole at fc: density^2 x pi/2 x fc
    ladder = model.Ladder(model.capacitances(counts, UNIT), strays=STRAYS)
    densities = {1: 20e-9, 2: 30e-9, 3: 40e-9}
    corners = {1: 800e3, 2: 200e3}
    otas = [white_ota(densities[number], corners) for number in (1, 2, 3)]
    white = model.NoiseSources.of(ladder, otas, 358.15).white
    for number, density in densities.items():
        for phase, corner in corners.items():
            assert white[f"e{number}_p{phase}"] == pytest.approx(density ** 2 * np.pi / 2 * corner, rel=0.01, abs=0)


def test_ktc_total_at_300_k_by_parseval(counts):
    # With the OTAs silent, each charge source is white with 2kT(C + top plate) a sample, and by
    # Parseval its output variance from DC to half the clock is that times the energy of the
    # model's impulse response, here run in the time domain. 1 Hz to 5 kHz leaves out under 0.1%.
    # The three sources give 46.3, 41.0 and 46.4 uV, 77.3 uV in all.
    ladder = model.Ladder(model.capacitances(counts, UNIT), strays=STRAYS)
    silent = [white_ota(0.0, {1: 800e3, 2: 200e3})] * 3
    sources = model.NoiseSources.of(ladder, silent, 300.0)
    frequencies = np.arange(0.0, 5001.0)
    densities = sources.output_density(ladder, frequencies)
    total = np.sqrt(spectrum.band_power(frequencies, sum(densities.values()), 1.0, 5000.0))

    impulse = np.zeros(4000)
    impulse[0] = 1.0
    expected = 0.0
    for number, names in model.SWITCHED.items():
        response = ladder.simulate({f"q{number}": impulse})
        variance = 2 * 1.380649e-23 * 300.0 * (sum(counts[name] for name in names) * UNIT + TOP_PLATE[number])
        expected += variance * np.sum(response ** 2)
    assert total == pytest.approx(np.sqrt(expected), rel=0.001)
    assert total == pytest.approx(77.3e-6, rel=0.01)


def test_error_transfer_follows_the_simulated_tone(counts):
    # The phase-1 error is sampled half a period before the output sample of the same period
    ladder = model.Ladder(model.capacitances(counts, UNIT), (3e3, 5e3, 4e3), STRAYS)
    length, settled = 4000, 1000
    for number, frequency in modelbench.PROBE_HZ.items():
        instants = np.arange(length) / model.CLOCK_HZ
        tone = {f"e{number}_p1": np.cos(2 * np.pi * frequency * (instants - 0.5 / model.CLOCK_HZ)),
                f"e{number}_p2": np.cos(2 * np.pi * frequency * instants)}
        output = ladder.simulate(tone)[-settled:]
        bin_number = round(frequency * settled / model.CLOCK_HZ)
        simulated = np.fft.fft(output)[bin_number] / np.fft.fft(tone[f"e{number}_p2"][-settled:])[bin_number]
        expected = modelbench.error_transfer(ladder, number, frequency)
        assert abs(simulated) == pytest.approx(abs(expected), rel=1e-6)
        assert np.angle(simulated / expected) == pytest.approx(0.0, abs=1e-6)


def test_unit_mismatch_spread_is_the_kit_figure():
    # cap_carea_mm: 0.01/sqrt(area in um2) a unit
    area = 9.33 ** 2
    draw = np.random.default_rng(3)
    values = np.array([model.capacitances({"unit": 1}, UNIT, draw, area)["unit"] for _ in range(20000)])
    assert np.std(values / UNIT - 1) == pytest.approx(0.01 / np.sqrt(area), rel=0.05)


# STRAY BOUNDS
def plateaus_of(capacitors, strays):
    plateaus = {}
    for key, (island, feedback) in model.ISLANDS.items():
        total = sum(capacitors[name] for name in island) + strays[key]
        plateaus[key] = total / sum(capacitors[name] for name in feedback)
    return plateaus


@pytest.mark.parametrize("stray", [1.2e-12, 6e-12, -5e-15])
def test_stray_outside_its_bounds_fails(counts, stray):
    capacitors = model.capacitances(counts, UNIT)
    with pytest.raises(model.ModelError, match="outside 0 to 1000 fF"):
        model.island_strays(capacitors, plateaus_of(capacitors, STRAYS | {(3, 1): stray}))


@pytest.mark.parametrize("stray, excess", [(281e-15, 0.0), (1.2e-12, 0.2e-12), (-5e-15, 5e-15)])
def test_stray_excess_outside_the_bounds(stray, excess):
    strays = dict.fromkeys(model.ISLANDS, 250e-15) | {(3, 1): stray}
    assert model.stray_excess(strays) == pytest.approx(excess, rel=1e-9, abs=0)


def test_stray_excess_with_an_allowance():
    strays = dict.fromkeys(model.ISLANDS, 250e-15) | {(2, 2): 1146e-15}
    assert model.stray_excess(strays) == pytest.approx(146e-15, rel=1e-9, abs=0)
    assert model.stray_excess(strays, dict.fromkeys(model.ISLANDS, 830e-15)) == 0.0


def test_allowance_raises_the_upper_bound(counts):
    capacitors = model.capacitances(counts, UNIT)
    plateaus = plateaus_of(capacitors, STRAYS | {(2, 2): 1146e-15})
    with pytest.raises(model.ModelError):
        model.island_strays(capacitors, plateaus)
    allowance = dict.fromkeys(model.ISLANDS, 830e-15)
    assert model.island_strays(capacitors, plateaus, allowance)[2, 2] == pytest.approx(1146e-15, rel=1e-9, abs=0)


def test_strays_of_the_present_design_pass(counts):
    capacitors = model.capacitances(counts, UNIT)
    strays = dict.fromkeys(model.ISLANDS, 212e-15) | {(3, 1): 281e-15}
    found = model.island_strays(capacitors, plateaus_of(capacitors, strays))
    assert found == pytest.approx(strays, rel=1e-9, abs=0)
