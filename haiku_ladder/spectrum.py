"""Coherent DFT figures of a record of output samples."""

import numpy as np


class SpectrumError(ValueError):
    pass


def _check(samples, bin_index):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 4:
        raise SpectrumError("need a one-dimensional record of at least four samples")
    if not 0 < bin_index < len(samples) / 2:
        raise SpectrumError(f"bin {bin_index} is not between DC and Nyquist")
    return samples


def tone_amplitude(samples, bin_index):
    """Peak amplitude of the tone in a coherent bin."""
    samples = _check(samples, bin_index)
    spectrum = np.fft.rfft(samples)
    return 2 * np.abs(spectrum[bin_index]) / len(samples)


def _folded(bin_index, length):
    bin_index %= length
    return min(bin_index, length - bin_index)


def thd(samples, fundamental_bin):
    """Total harmonic distortion as a ratio, with harmonics folded to the first Nyquist zone."""
    samples = _check(samples, fundamental_bin)
    length = len(samples)
    spectrum = np.fft.rfft(samples)
    amplitudes = 2 * np.abs(spectrum) / length
    amplitudes[0] /= 2
    if length % 2 == 0:
        amplitudes[-1] /= 2
    harmonics = {_folded(order * fundamental_bin, length) for order in range(2, length)}
    harmonics -= {0, fundamental_bin}
    power = sum(amplitudes[index] ** 2 for index in harmonics)
    return np.sqrt(power) / amplitudes[fundamental_bin]
