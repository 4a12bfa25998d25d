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


def amplitudes(samples):
    """One-sided amplitude of every bin from DC to Nyquist, DC and Nyquist not doubled."""
    samples = np.asarray(samples, dtype=float)
    values = 2 * np.abs(np.fft.rfft(samples)) / len(samples)
    values[0] /= 2
    if len(samples) % 2 == 0:
        values[-1] /= 2
    return values


def _folded(bin_index, length):
    bin_index %= length
    return min(bin_index, length - bin_index)


def thd(samples, fundamental_bin):
    """Total harmonic distortion as a ratio, with harmonics folded to the first Nyquist zone."""
    samples = _check(samples, fundamental_bin)
    length = len(samples)
    levels = amplitudes(samples)
    harmonics = {_folded(order * fundamental_bin, length) for order in range(2, length)}
    harmonics -= {0, fundamental_bin}
    power = sum(levels[index] ** 2 for index in harmonics)
    return np.sqrt(power) / levels[fundamental_bin]


# WELCH ESTIMATE
SEGMENT = 10000  # 1 Hz bins at the 10 kHz output rate
OVERLAP = SEGMENT // 2
WINDOW = "hann"
MAIN_LOBE_BINS = 3  # either side of a tone, past the Hann main lobe


def welch_density(samples, rate):
    """One-sided power density (units^2/Hz) by Welch's method, mean removed from every segment."""
    from scipy import signal

    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < SEGMENT:
        raise SpectrumError(f"need a one-dimensional record of at least {SEGMENT} samples")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("the record holds a value that is not finite")
    return signal.welch(samples, fs=rate, window=WINDOW, nperseg=SEGMENT, noverlap=OVERLAP,
                        detrend="constant", scaling="density")


def band_power(frequencies, density, low, high):
    """Power in the bins from low up to high, the Nyquist bin left out."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.shape != density.shape or len(frequencies) < 3:
        raise SpectrumError("frequencies and density differ in length")
    step = frequencies[1] - frequencies[0]
    nyquist = frequencies[-1]
    if not 0 < low < high <= nyquist:
        raise SpectrumError(f"band {low} to {high} Hz is not inside 0 to {nyquist} Hz")
    inside = (frequencies >= low) & (frequencies <= high) & (frequencies < nyquist)
    return float(np.sum(density[inside]) * step)


def welch_tone_amplitude(frequencies, density, tone_hz):
    """Peak amplitude of a tone from the power in its main lobe."""
    frequencies = np.asarray(frequencies, dtype=float)
    step = frequencies[1] - frequencies[0]
    index = int(round(tone_hz / step))
    if not MAIN_LOBE_BINS <= index < len(frequencies) - MAIN_LOBE_BINS:
        raise SpectrumError(f"tone at {tone_hz} Hz is too near DC or Nyquist")
    power = np.sum(np.asarray(density)[index - MAIN_LOBE_BINS:index + MAIN_LOBE_BINS + 1]) * step
    return float(np.sqrt(2 * power))
