#!/usr/bin/env python3
"""Bias generator figures from the testbench's transient."""

import os
import sys

import numpy as np

OUTPUTS = ["ib_vco", "ib_cp", "ib_wd", "icp_ref", "iwd_ref"]
SETTLE_BAND = 0.02
FINAL_WINDOW = 0.5e-6


def load(path):
    """Read the wrdata table: time, en, five meter currents, supply current, supply, replica current."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"bias: cannot read {path}: {error}")
    if raw.shape[0] < 10 or raw.shape[1] != 18:
        raise SystemExit(f"bias: {path} has shape {raw.shape}, expected 18 columns")
    if not np.all(np.isfinite(raw)):
        raise SystemExit(f"bias: {path} holds non-numbers")
    time = raw[:, 0]
    if np.any(np.diff(time) <= 0):
        raise SystemExit(f"bias: time in {path} is not increasing")
    columns = raw[:, 1::2]
    return time, columns


def rising_crossing(time, signal, level):
    """First time the signal rises through the level, interpolated."""
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if index.size == 0:
        raise SystemExit("bias: en never rises")
    k = index[0]
    return time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])


def settle_time(time, current, start, band=SETTLE_BAND, window=FINAL_WINDOW):
    """Time after start when the current enters and stays within band of its final value."""
    final = np.mean(current[time >= time[-1] - window])
    if final <= 0:
        raise SystemExit("bias: an output has no current at the end of the run")
    outside = np.abs(current - final) > band * final
    after = time > start
    if not np.any(after):
        raise SystemExit("bias: the run ends before en rises")
    if outside[-1]:
        raise SystemExit("bias: an output is still outside the band at the end of the run")
    last = np.nonzero(outside & after)[0]
    if last.size == 0:
        return 0.0, final
    return time[last[-1] + 1] - start, final


def figures(time, columns):
    en = columns[:, 0]
    currents = columns[:, 1:6]
    supply_current = columns[:, 6]
    supply = columns[:, 7]
    replica = -columns[:, 8]
    vdd = np.mean(supply)
    start = rising_crossing(time, en, vdd / 2)

    result = {}
    settles = []
    for name, current in zip(OUTPUTS, currents.T):
        settle, final = settle_time(time, current, start)
        settles.append(settle)
        result[f"{name}_ua"] = final * 1e6
    result["settle_us"] = max(settles) * 1e6

    before = time < start - 0.1e-6
    if not np.any(before):
        raise SystemExit("bias: no time before en rises")
    result["off_current_na"] = np.max(np.abs(currents[before])) * 1e9

    tail = time >= time[-1] - FINAL_WINDOW
    expected = np.mean(replica[tail])
    if expected <= 0:
        raise SystemExit("bias: the replica resistor carries no current")
    result["icp_track_pct"] = 100 * (result["icp_ref_ua"] * 1e-6 / expected - 1)
    result["power_uw"] = -np.mean(supply_current[tail] * supply[tail]) * 1e6
    return result


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "bias_tran.txt")
    print(f"bias: reading {path}", file=sys.stderr)
    time, columns = load(path)
    for name, value in figures(time, columns).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
