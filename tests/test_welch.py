import numpy as np
import pytest

from haiku_ladder import spectrum

RATE = 10e3


def tone_in_noise(amplitude, frequency, sigma, length=255000, seed=5):
    generator = np.random.default_rng(seed)
    time = np.arange(length) / RATE
    return amplitude * np.sin(2 * np.pi * frequency * time + 0.3) + sigma * generator.standard_normal(length)


@pytest.mark.parametrize("frequency", [1000.0, 1234.5])
def test_known_tone_and_white_density(frequency):
    # one-sided density of white noise is 2 sigma^2 / rate
    amplitude, sigma = 0.1, 2e-3
    frequencies, density = spectrum.welch_density(tone_in_noise(amplitude, frequency, sigma), RATE)
    measured = spectrum.welch_tone_amplitude(frequencies, density, frequency)
    assert abs(20 * np.log10(measured / amplitude)) < 0.1
    floor = spectrum.band_power(frequencies, density, 2000, 4000) / 2000
    assert floor == pytest.approx(2 * sigma ** 2 / RATE, rel=0.1)


def test_band_power_of_white_noise_is_its_share_of_the_variance():
    sigma = 1e-3
    frequencies, density = spectrum.welch_density(tone_in_noise(0, 100, sigma), RATE)
    assert spectrum.band_power(frequencies, density, 1, 5000) == pytest.approx(sigma ** 2, rel=0.05)
    assert spectrum.band_power(frequencies, density, 1, 2500) == pytest.approx(sigma ** 2 / 2, rel=0.05)


def test_bins_are_one_hertz_with_hann_segments():
    frequencies, _ = spectrum.welch_density(np.zeros(spectrum.SEGMENT), RATE)
    assert frequencies[1] - frequencies[0] == pytest.approx(1.0)
    assert spectrum.WINDOW == "hann"


def test_short_or_broken_records_fail():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.welch_density(np.zeros(spectrum.SEGMENT - 1), RATE)
    record = np.zeros(spectrum.SEGMENT * 2)
    record[7] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.welch_density(record, RATE)


def test_band_outside_the_spectrum_fails():
    frequencies, density = spectrum.welch_density(np.ones(spectrum.SEGMENT), RATE)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.band_power(frequencies, density, 1, 6000)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.welch_tone_amplitude(frequencies, density, 1)
