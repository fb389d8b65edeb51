"""Edge timing of simulated waveforms"""

import numpy as np


MIN_ROWS = 10


def read_columns(path, names):
    """Read an ngspice wrdata file into named columns (time first)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable ({error})") from error
    if data.shape[0] < MIN_ROWS:
        raise ValueError(f"{path}: only {data.shape[0]} rows")

    # wrdata writes a time column before every vector
    if data.shape[1] != 2 * len(names):
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds non-numbers")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time is not increasing")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def crossings(time, voltage, level, rising=True):
    """Interpolated times where the voltage crosses the level in one direction."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.size < 2:
        raise ValueError("time and voltage must be equal arrays of two or more points")
    above = voltage >= level
    if rising:
        k = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        k = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - voltage[k]) / (voltage[k + 1] - voltage[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def rising_edges(time, voltage, threshold):
    """Times where the voltage rises through the threshold, interpolated."""
    return crossings(time, voltage, threshold, rising=True)


def periods_in_clocks(fb_rises, clk_rises):
    """Clock rising edges counted inside each fb period [rise j, rise j+1)."""
    fb_rises = np.asarray(fb_rises, dtype=float)
    clk_rises = np.asarray(clk_rises, dtype=float)
    if fb_rises.size < 2:
        raise ValueError("fewer than two fb edges")
    if np.any(np.diff(fb_rises) <= 0) or np.any(np.diff(clk_rises) <= 0):
        raise ValueError("edge times are not increasing")
    counts = np.searchsorted(clk_rises, fb_rises[1:]) - np.searchsorted(clk_rises, fb_rises[:-1])
    return counts.astype(int)


def edge_offsets(reference, feedback):
    """For each reference edge, the nearest feedback edge minus it (fb lagging is positive)."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise ValueError("no edges to pair")
    k = np.clip(np.searchsorted(feedback, reference), 1, feedback.size - 1)
    before, after = feedback[k - 1], feedback[k]
    nearest = np.where(np.abs(after - reference) < np.abs(reference - before), after, before)
    if feedback.size == 1:
        nearest = np.full_like(reference, feedback[0])
    return nearest - reference


def lock_figures(ref_edges, fb_edges, t_end, window=1e-6, ref_hz=50e6,
                 offset_bound=300e-12, frequency_bound=1e-3):
    """Lock decision over the last window: every offset in bound and fb on frequency."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    start = t_end - window
    ref_last = ref_edges[ref_edges >= start]
    fb_last = fb_edges[fb_edges >= start]
    expected = window * ref_hz
    if ref_last.size < 0.9 * expected:
        raise ValueError(f"only {ref_last.size} reference edges in the last window")
    if fb_last.size < 2:
        locked = False
        offsets = np.array([np.inf])
        fb_error = np.inf
    else:
        offsets = edge_offsets(ref_last, fb_edges)
        fb_hz = (fb_last.size - 1) / (fb_last[-1] - fb_last[0])
        fb_error = abs(fb_hz / ref_hz - 1.0)
        locked = bool(np.all(np.abs(offsets) <= offset_bound) and fb_error <= frequency_bound)
    return {
        "locked": int(locked),
        "spe_ps": float(abs(np.mean(offsets)) * 1e12),
        "offset_max_ps": float(np.max(np.abs(offsets)) * 1e12),
        "fb_error_ppm": float(fb_error * 1e6),
    }


def settling_time(ref_edges, offsets, bound, t0=0.0):
    """Time from t0 after which every offset stays inside the bound."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    outside = np.nonzero(np.abs(np.asarray(offsets)) > bound)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == ref_edges.size - 1:
        return float("inf")
    return float(ref_edges[outside[-1] + 1] - t0)


def mean_power(time, current, vdd, start, stop=None):
    """Mean supply power from a source current (ngspice's sign: negative when delivering).

    The window runs from start to stop (the end of the run by default) and must lie inside it.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise ValueError("time and current must be equal arrays of two or more points")
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("power window lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return float(-vdd * np.trapezoid(values, grid) / (stop - start))
