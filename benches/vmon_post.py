"""Monitor thresholds, hysteresis, kick, leakage and power from the vmon bench"""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import edges  # noqa: E402
from benches.spice import BenchError  # noqa: E402

LOW_AT_1V8 = 0.65
HIGH_AT_1V8 = 1.05
RAMPS = (11e-6, 132e-6)
KICK_WINDOW = 1e-6
SLOPE_TOLERANCE = 0.05
FLAT_V = 1e-3
LOGIC_MARGIN = 0.1

# holds of the bench: start, stop, en, vlow, vhigh
HOLDS = (
    (9.8e-6, 10.8e-6, True, True, False),
    (68.8e-6, 69.8e-6, True, False, True),
    (101.8e-6, 102.8e-6, True, False, False),
    (134.8e-6, 135.8e-6, True, True, False),
    (138.8e-6, 139.8e-6, False, False, False),
    (144.8e-6, 145.8e-6, False, False, False),
)


def trip_points(time, vctrl, output, vdd, first, ramps=RAMPS):
    """vctrl at the output's two edges during the ramps, in the order they must come.

    first is "rise" or "fall", the direction of the first edge. Any other number of edges,
    chatter included, is an error.
    """
    rises = edges.crossings(time, output, vdd / 2, rising=True)
    falls = edges.crossings(time, output, vdd / 2, rising=False)
    rises = rises[(rises > ramps[0]) & (rises < ramps[1])]
    falls = falls[(falls > ramps[0]) & (falls < ramps[1])]
    if rises.size != 1 or falls.size != 1:
        raise BenchError(f"expected one rise and one fall during the ramps, "
                         f"found {rises.size} and {falls.size}")
    ordered = (rises[0], falls[0]) if first == "rise" else (falls[0], rises[0])
    if ordered[0] >= ordered[1]:
        raise BenchError(f"the {first} edge does not come first")
    return [(when, float(np.interp(when, time, vctrl))) for when in ordered]


def threshold_figures(rising_trip, falling_trip, nominal):
    """Centre, hysteresis and offset from the vctrl values of the rising and falling trips."""
    centre = (rising_trip + falling_trip) / 2
    return centre, rising_trip - falling_trip, abs(centre - nominal)


def charge(time, current, start, stop):
    """Charge drawn between start and stop, with interpolated ends."""
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError("charge window lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, current), grid))


def kick(time, vctrl, current, edge_time, window=KICK_WINDOW):
    """Charge into vctrl over the output edge, less that of an equal window of ramp before it.

    The ramp must have the same slope over both windows, so the capacitive charge cancels.
    """
    before = (edge_time - 3 * window, edge_time - window)
    across = (edge_time - window, edge_time + window)
    slopes = []
    for start, stop in (before, across):
        swing = np.interp(stop, time, vctrl) - np.interp(start, time, vctrl)
        slopes.append(swing / (stop - start))
    if slopes[0] == 0 or abs(slopes[1] / slopes[0] - 1) > SLOPE_TOLERANCE:
        raise BenchError(f"vctrl ramp is not straight around the edge at {edge_time * 1e6:.2f} us")
    return abs(charge(time, current, *across) - charge(time, current, *before))


def hold_figures(time, wave, vdd, holds=HOLDS):
    """Wrong output levels, and the worst vctrl current and supply power, over the holds.

    Returns (errors, leakage, power enabled, power disabled). vctrl and en must be still
    in every hold, so the vctrl current is the block's leakage alone.
    """
    one, zero = (1 - LOGIC_MARGIN) * vdd, LOGIC_MARGIN * vdd
    errors, leakage, power = 0, 0.0, {True: 0.0, False: 0.0}
    for start, stop, enabled, vlow, vhigh in holds:
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise BenchError(f"no samples in the hold at {start * 1e6:.0f} us")
        if np.ptp(wave["vctrl"][inside]) > FLAT_V:
            raise BenchError(f"vctrl moves in the hold at {start * 1e6:.0f} us")
        if np.any((wave["en"][inside] > zero) & (wave["en"][inside] < one)) or \
                (np.mean(wave["en"][inside]) > vdd / 2) != enabled:
            raise BenchError(f"en is not {'high' if enabled else 'low'} in the hold at {start * 1e6:.0f} us")
        for name, wanted in (("vlow", vlow), ("vhigh", vhigh)):
            level = wave[name][inside]
            if np.any(level < one) if wanted else np.any(level > zero):
                errors += 1
        leakage = max(leakage, abs(float(np.mean(wave["ictrl"][inside]))))
        power[enabled] = max(power[enabled], float(np.mean(wave["isupply"][inside])) * vdd)
    return errors, leakage, power[True], power[False]


def figures(folder, vdd):
    names = ["vctrl", "en", "vlow", "vhigh", "ictrl", "isupply"]
    time, wave = edges.read_columns(folder / "vmon_tran.txt", names)
    scale = vdd / 1.8

    (low_up_time, low_up), (low_down_time, low_down) = trip_points(
        time, wave["vctrl"], wave["vlow"], vdd, first="fall")
    (high_up_time, high_up), (high_down_time, high_down) = trip_points(
        time, wave["vctrl"], wave["vhigh"], vdd, first="rise")
    low, low_hysteresis, low_offset = threshold_figures(low_up, low_down, LOW_AT_1V8 * scale)
    high, high_hysteresis, high_offset = threshold_figures(high_up, high_down, HIGH_AT_1V8 * scale)

    kicks = [kick(time, wave["vctrl"], wave["ictrl"], when)
             for when in (low_up_time, low_down_time, high_up_time, high_down_time)]
    errors, leakage, power_on, power_off = hold_figures(time, wave, vdd)
    return {
        "low_v": low,
        "high_v": high,
        "low_offset_mv": low_offset * 1e3,
        "high_offset_mv": high_offset * 1e3,
        "low_hysteresis_mv": low_hysteresis * 1e3,
        "high_hysteresis_mv": high_hysteresis * 1e3,
        "kick_fc": max(kicks) * 1e15,
        "leakage_pa": leakage * 1e12,
        "power_uw": power_on * 1e6,
        "power_off_uw": power_off * 1e6,
        "level_errors": errors,
    }


def main(argv):
    folder = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    supply = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_VDD")
    if not supply:
        raise BenchError("no supply given and SIGNOFF_VDD not set")
    print(f"vmon: reading {folder}", flush=True)
    for name, value in figures(folder, float(supply)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (BenchError, ValueError) as error:
        print(f"vmon_post: {error}", file=sys.stderr)
        sys.exit(1)
