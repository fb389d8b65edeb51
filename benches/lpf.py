#!/usr/bin/env python3
"""Loop filter figures from the testbench's output files."""

import os
import sys

import numpy as np

TAPS = {1: "low", 2: "mid", 3: "high"}
LEAK_LEVELS = ["0.5", "0.85", "1.2"]
SETTLE_BAND = 0.01
FIT_SCALE = 2 * np.pi * 1e6


def read_table(path, columns):
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"lpf: cannot read {path}: {error}")
    if raw.shape[0] < 1 or raw.shape[1] != columns:
        raise SystemExit(f"lpf: {path} has shape {raw.shape}, expected {columns} columns")
    if not np.all(np.isfinite(raw)):
        raise SystemExit(f"lpf: {path} holds non-numbers")
    return raw


def fit_transimpedance(frequency, impedance, passes=6):
    """Fit Z(s) = (b0 + b1 s) / (s (1 + a1 s + a2 s^2)) and return zero, p2, p3 in Hz.

    Sanathanan-Koerner iterations of the linearised fit, with s scaled to 1 MHz.
    """
    if frequency.size < 8:
        raise SystemExit("lpf: too few frequency points to fit")
    s = 2j * np.pi * frequency / FIT_SCALE
    sz = s * impedance
    weight = np.ones_like(frequency)
    for _ in range(passes):
        rows = np.column_stack([np.ones_like(s), s, -s * sz, -s * s * sz]) * weight[:, None]
        rhs = sz * weight
        matrix = np.vstack([rows.real, rows.imag])
        vector = np.concatenate([rhs.real, rhs.imag])
        b0, b1, a1, a2 = np.linalg.lstsq(matrix, vector, rcond=None)[0]
        weight = 1 / np.abs(1 + a1 * s + a2 * s * s)
    if b0 <= 0 or b1 <= 0 or a1 <= 0 or a2 <= 0:
        raise SystemExit("lpf: the fitted network is not a passive type-II filter")
    poles = np.roots([a2, a1, 1.0])
    if np.any(np.abs(poles.imag) > 1e-9 * np.abs(poles.real)) or np.any(poles.real >= 0):
        raise SystemExit("lpf: the fitted poles are not real and stable")
    p2, p3 = sorted(-poles.real * FIT_SCALE / (2 * np.pi))
    zero = b0 / b1 * FIT_SCALE / (2 * np.pi)
    residual = np.abs((b0 + b1 * s) / (s * (1 + a1 * s + a2 * s * s)) / impedance - 1)
    if np.max(residual) > 0.05:
        raise SystemExit(f"lpf: the fit misses the data by {np.max(residual):.1%}")
    return zero, p2, p3


def rising_crossing(time, signal, level):
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if index.size == 0:
        raise SystemExit("lpf: the force bit never rises")
    k = index[0]
    return time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])


def force_settle(time, force, nodes, tap, vdd, band=SETTLE_BAND):
    """Time from the force edge until every node stays within band of the tap voltage."""
    start = rising_crossing(time, force, vdd / 2)
    target = tap[-1]
    worst = 0.0
    for node in nodes:
        outside = np.abs(node - target) > band * target
        if outside[-1]:
            raise SystemExit("lpf: a node is still off the tap at the end of the run")
        last = np.nonzero(outside)[0]
        if last.size:
            worst = max(worst, time[last[-1] + 1] - start)
    return worst, target


def figures(folder):
    result = {}

    ac = read_table(os.path.join(folder, "lpf_ac.txt"), 3)
    zero, p2, p3 = fit_transimpedance(ac[:, 0], ac[:, 1] + 1j * ac[:, 2])
    result["zero_khz"] = zero / 1e3
    result["p2_mhz"] = p2 / 1e6
    result["p3_mhz"] = p3 / 1e6

    leaks = [read_table(os.path.join(folder, f"lpf_leak_{level}.txt"), 2)[0, -1] for level in LEAK_LEVELS]
    result["off_leak_pa"] = max(abs(leak) for leak in leaks) * 1e12

    settles = []
    for tap, name in TAPS.items():
        voltages = []
        for start in (0, 1):
            raw = read_table(os.path.join(folder, f"lpf_tran_{tap}_{start}.txt"), 12)
            time = raw[:, 0]
            force0, force1, vctrl, nc1, tap_node, supply = raw[:, 1::2].T
            force = force1 if tap == 2 else force0
            vdd = supply[-1]
            settle, target = force_settle(time, force, [vctrl, nc1], tap_node, vdd)
            settles.append(settle)
            voltages.append(vctrl[-1])
        result[f"tap_{name}_v"] = np.mean(voltages)
        result[f"tap_{name}_pct"] = 100 * np.mean(voltages) / vdd
    result["force_settle_us"] = max(settles) * 1e6
    return result


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    print(f"lpf: reading {folder}", file=sys.stderr)
    for name, value in figures(folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
