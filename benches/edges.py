"""Edge timing of simulated waveforms"""

import numpy as np


def read_columns(path, names):
    """Read an ngspice wrdata file into named columns (time first)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unparsed line ({error})") from error
    if data.shape[0] < 2:
        raise ValueError(f"{path}: fewer than two rows")
    # wrdata writes a time column before every vector
    if data.shape[1] != 2 * len(names):
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time is not monotonic")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def rising_edges(time, voltage, threshold):
    """Times where the voltage rises through the threshold, interpolated."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.size < 2:
        raise ValueError("time and voltage must be equal arrays of two or more points")
    below = voltage < threshold
    k = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (threshold - voltage[k]) / (voltage[k + 1] - voltage[k])
    return time[k] + fraction * (time[k + 1] - time[k])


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


def mean_power(time, current, vdd, start):
    """Mean supply power from a source current (ngspice's sign: negative when delivering)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise ValueError("no samples in the power window")
    t, i = time[keep], current[keep]
    return float(-np.trapezoid(i, t) / (t[-1] - t[0]) * vdd)
