"""Model against transistors on a phase step"""

import numpy as np

SETTLED_EDGES = 10


def _trajectory(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3:
        raise ValueError(f"{name} needs three or more samples")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a non-finite sample")
    return values


def trajectory_error_pct(transistor, model, transistor_level, model_level):
    """RMS of the difference over the RMS of the transistor trajectory, each about its own level."""
    transistor = _trajectory(transistor, "transistor trajectory") - float(transistor_level)
    model = _trajectory(model, "model trajectory") - float(model_level)
    if transistor.size != model.size:
        raise ValueError(f"trajectories differ in length: {transistor.size} and {model.size}")
    scale = np.sqrt(np.mean(transistor**2))
    if not np.isfinite(scale) or scale == 0:
        raise ValueError("transistor trajectory does not move")
    return float(100 * np.sqrt(np.mean((model - transistor) ** 2)) / scale)


def settled_level(values, count=SETTLED_EDGES):
    """Final value of a trajectory, the mean of its last few samples."""
    values = _trajectory(values, "trajectory")
    if values.size < count:
        raise ValueError(f"trajectory shorter than {count} samples")
    return float(np.mean(values[-count:]))


def settling_error_pct(transistor_offsets, model_offsets):
    """Phase error at each reference edge after the step, each about its final value."""
    return trajectory_error_pct(transistor_offsets, model_offsets,
                                settled_level(transistor_offsets), settled_level(model_offsets))


def step_error_pct(transistor_vctrl, model_vctrl, transistor_before, model_before=0.0):
    """vctrl over each reference cycle after the step, each about its value before the step."""
    return trajectory_error_pct(transistor_vctrl, model_vctrl, transistor_before, model_before)


def model_error_pct(settling_pct, step_pct):
    """The worse of the two comparisons."""
    values = np.array([settling_pct, step_pct], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError(f"comparison figures must be finite and non-negative: {values}")
    return float(values.max())


def period_means(time, values, edges):
    """Mean of a sampled waveform over each interval between consecutive edges."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise ValueError("time and values must be equal arrays of two or more points")
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be two or more rising times")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise ValueError("edges run outside the waveform")

    # Integrate the piecewise-linear waveform and difference it at the edges
    area = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))])
    at_edges = np.interp(edges, time, area)
    return np.diff(at_edges) / np.diff(edges)
