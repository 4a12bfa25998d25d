import numpy as np
import pytest

from haiku_ladder import spectrum

N = 100
INDEX = np.arange(N)


def tone(amplitude, bin_index, phase=0.0):
    return amplitude * np.cos(2 * np.pi * bin_index * INDEX / N + phase)


def test_amplitude_of_a_known_tone():
    samples = 1.65 + tone(0.3, 10, 0.7) + tone(0.05, 25)
    assert spectrum.tone_amplitude(samples, 10) == pytest.approx(0.3, rel=1e-9)
    assert spectrum.tone_amplitude(samples, 25) == pytest.approx(0.05, rel=1e-9)


def test_thd_of_known_harmonics():
    samples = tone(1.0, 2) + tone(0.01, 4, 1.0) + tone(0.001, 6)
    assert spectrum.thd(samples, 2) == pytest.approx(np.sqrt(0.01**2 + 0.001**2), rel=1e-9)


def test_thd_ignores_dc_and_counts_folded_harmonics():
    # the 30th harmonic of bin 2 lies at bin 60, which folds to bin 40
    samples = 0.2 + tone(0.5, 2) + tone(0.005, 40)
    assert spectrum.thd(samples, 2) == pytest.approx(0.01, rel=1e-9)


def test_thd_counts_the_nyquist_bin_once():
    samples = tone(1.0, 2) + 0.01 * np.cos(np.pi * INDEX)
    assert spectrum.thd(samples, 2) == pytest.approx(0.01, rel=1e-9)


def test_bins_outside_the_band_fail():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.tone_amplitude(tone(1, 2), 0)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.tone_amplitude(tone(1, 2), 50)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.thd(np.zeros(2), 1)
