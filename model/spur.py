"""Reference spur from the pump's ripple"""

import numpy as np


def balance_offset(offsets_s, charges_c):
    """Feedback offset at which the pump's net charge a cycle is zero, from a straight-line fit."""
    offsets = np.asarray(offsets_s, dtype=float)
    charges = np.asarray(charges_c, dtype=float)
    if offsets.size < 2 or offsets.shape != charges.shape:
        raise ValueError("need two or more offsets, each with its charge")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise ValueError("an offset or a charge is not a number")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope <= 0:
        raise ValueError("the net charge does not rise as the feedback edge lags")
    offset = -intercept / slope
    if not offsets.min() <= offset <= offsets.max():
        raise ValueError(f"the balancing offset {offset * 1e12:.1f} ps lies outside the swept range")
    return float(offset), float(slope)


def fundamental(time_s, signal, frequency_hz, periods=None):
    """Complex amplitude of the component at frequency_hz over the last whole periods."""
    time = np.asarray(time_s, dtype=float)
    values = np.asarray(signal, dtype=float)
    if time.size < 16 or time.shape != values.shape:
        raise ValueError("too few samples for a Fourier component")
    if np.any(np.diff(time) <= 0) or not np.all(np.isfinite(values)):
        raise ValueError("time is not increasing or the signal holds non-numbers")
    period = 1.0 / frequency_hz
    whole = int(np.floor((time[-1] - time[0]) / period + 1e-9))
    if periods is not None:
        whole = min(whole, periods)
    if whole < 1:
        raise ValueError("the record is shorter than one period")
    start = time[-1] - whole * period
    inside = time > start
    grid = np.concatenate([[start], time[inside]])
    sampled = np.concatenate([[np.interp(start, time, values)], values[inside]])

    # Fit the tone and a straight line together, weighting each sample by its share of time
    steps = np.diff(grid)
    weight = np.sqrt(np.concatenate([[steps[0]], steps[:-1] + steps[1:], [steps[-1]]]) / 2)
    phase = 2 * np.pi * frequency_hz * (grid - start)
    basis = np.column_stack([np.ones_like(grid), grid - start, np.cos(phase), np.sin(phase)])
    _, _, in_phase, quadrature = np.linalg.lstsq(basis * weight[:, None], sampled * weight, rcond=None)[0]
    return complex(in_phase - 1j * quadrature)


def spur_dbc(ripple_v, kvco_hz_per_v, ref_hz):
    """Each sideband of a narrowband FM at ref_hz: 20 log10(Kvco A / (2 fref))."""
    if not (ripple_v > 0 and kvco_hz_per_v > 0 and ref_hz > 0):
        raise ValueError("ripple, gain and reference must be positive")
    return float(20 * np.log10(kvco_hz_per_v * ripple_v / (2 * ref_hz)))
