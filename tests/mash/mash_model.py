"""MASH 1-1-1 reference and spectrum measurement"""

import numpy as np

WIDTH = 16
MODULUS = 1 << WIDTH
OFFSET_MIN = -3
OFFSET_MAX = 4

# Reference edges from the fraction input to the offset port
LATENCY = 3


def check_fraction(value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise TypeError(f"fraction must be an integer, got {value!r}")
    if not 0 <= value < MODULUS:
        raise ValueError(f"fraction {value} is outside 0 to {MODULUS - 1}")
    return int(value)


def reference(fractions):
    """Offsets y[n] of the textbook modulator from a cleared state, one per fraction.

    y = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3, where stage i adds the residue of
    stage i - 1 in the same cycle and c_i is its carry.
    """
    fractions = [check_fraction(x) for x in fractions]
    a1 = a2 = a3 = 0
    c2_1 = c3_1 = c3_2 = 0
    y = np.zeros(len(fractions), dtype=np.int64)
    for n, x in enumerate(fractions):
        c1, a1 = divmod(a1 + x, MODULUS)
        c2, a2 = divmod(a2 + a1, MODULUS)
        c3, a3 = divmod(a3 + a2, MODULUS)
        y[n] = c1 + (c2 - c2_1) + (c3 - 2 * c3_1 + c3_2)
        c2_1 = c2
        c3_1, c3_2 = c3, c3_1
    return y


def constant(fraction, count):
    if count < 0:
        raise ValueError(f"negative cycle count {count}")
    return reference([check_fraction(fraction)] * count)


def power_spectrum(samples, nfft=4096):
    """Averaged Hann periodogram, two-sided density per unit of fs."""
    y = np.asarray(samples, dtype=float)
    if y.ndim != 1:
        raise ValueError(f"samples must be one-dimensional, got shape {y.shape}")
    if len(y) < 2 * nfft:
        raise ValueError(f"{len(y)} samples are fewer than two segments of {nfft}")
    if not np.all(np.isfinite(y)):
        raise ValueError("samples contain NaN or infinity")
    y = y - y.mean()
    window = np.hanning(nfft)
    segments = len(y) // nfft
    frames = y[: segments * nfft].reshape(segments, nfft) * window
    density = np.mean(np.abs(np.fft.rfft(frames, axis=1)) ** 2, axis=0) / np.sum(window**2)
    frequency = np.arange(nfft // 2 + 1) / nfft
    return frequency, density


def shaped_density(frequency, order):
    """Density of a uniform one-LSB error through (1 - z^-1)^order."""
    return (2 * np.sin(np.pi * np.asarray(frequency))) ** (2 * order) / 12


def band(frequency, low, high):
    if not 0 < low < high <= 0.5:
        raise ValueError(f"band {low} to {high} is not inside 0 to fs/2")
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 8:
        raise ValueError(f"band {low} to {high} holds fewer than 8 bins")
    return inside


def slope_db_per_decade(frequency, density, low, high):
    """Least-squares slope of 10 log10(density) against log10(f) over the band."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape:
        raise ValueError("frequency and density differ in length")
    inside = band(frequency, low, high)
    if np.any(density[inside] <= 0) or not np.all(np.isfinite(density[inside])):
        raise ValueError("density must be positive and finite in the band")
    slope, _ = np.polyfit(np.log10(frequency[inside]), 10 * np.log10(density[inside]), 1)
    return float(slope)


def level_error_db(frequency, density, low, high, order=3):
    """Mean of measured over ideal density in the band, in dB."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape:
        raise ValueError("frequency and density differ in length")
    inside = band(frequency, low, high)
    ratio = density[inside] / shaped_density(frequency[inside], order)
    if not np.all(np.isfinite(ratio)):
        raise ValueError("density is not finite in the band")
    return float(10 * np.log10(np.mean(ratio)))
