"""Oscillator tuning figures from the vco bench log"""

import argparse
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import spice  # noqa: E402
from benches.spice import BenchError  # noqa: E402

TUNE_POINTS = (0.50, 0.55, 0.64, 0.745, 0.85, 0.955, 1.06, 1.15, 1.20)
BANDS = 16
WINDOW = (0.50, 1.20)
TAPS = (0.55, 1.15)
MIDDLE = (0.64, 1.06)
MEETING_RANGE_HZ = (600e6, 900e6)
TARGET_HZ = 800e6
DRIFT_TEMPS = (-40, 27, 125)
DRIFT_SUPPLIES = (1.71, 1.8, 1.89)
NOMINAL = (27, 1.8)
FINE_POINTS = (0, 63, 64, 65, 127)
# Tuning points of each deck: the whole sweep, the band ends and the slope points below 1.20 V
SWEEPS = {
    "full": TUNE_POINTS,
    "ends": WINDOW,
    "slope": tuple(tune for tune in TUNE_POINTS if tune < WINDOW[1]),
}


def parse_points(text, tunes=TUNE_POINTS):
    """Tuning points from 'point BAND VTUNE FREQ RING_W BUF_W' lines, keyed by band."""
    table = {}
    for number, words in spice.tagged_lines(text, "point", 6):
        try:
            band = int(words[1])
            tune, freq, ring_w, buf_w = (float(word) for word in words[2:])
        except ValueError as error:
            raise BenchError(f"line {number}: unparsed point: {' '.join(words)}") from error
        if freq <= 0 or ring_w <= 0:
            raise BenchError(f"line {number}: non-physical point: {' '.join(words)}")
        table.setdefault(band, {})[round(tune, 4)] = (freq, ring_w, buf_w)
    if sorted(table) != list(range(BANDS)):
        raise BenchError(f"bands found {sorted(table)}, expected 0 to {BANDS - 1}")
    for band, points in table.items():
        missing = [tune for tune in tunes if round(tune, 4) not in points]
        if missing:
            raise BenchError(f"band {band} lacks vtune points {missing}")
    return table


def frequency(table, band, tune):
    return table[band][round(tune, 4)][0]


def span_pct(table, band):
    low, high = frequency(table, band, WINDOW[0]), frequency(table, band, WINDOW[1])
    return (high - low) / ((high + low) / 2) * 100


def overlaps_pct(table):
    """Overlap of each adjacent pair whose meeting frequency lies in the judged range."""
    result = {}
    for band in range(BANDS - 1):
        slow_top = frequency(table, band + 1, WINDOW[1])
        fast_bottom = frequency(table, band, WINDOW[0])
        meeting = (slow_top + fast_bottom) / 2
        if MEETING_RANGE_HZ[0] <= meeting <= MEETING_RANGE_HZ[1]:
            result[band] = (slow_top - fast_bottom) / meeting * 100
    if not result:
        raise BenchError("no adjacent bands meet between 600 and 900 MHz")
    return result


def linearity_pct(table, band):
    """Worst departure of the local slope in the middle of the window from the tap slope."""
    tap_slope = (frequency(table, band, TAPS[1]) - frequency(table, band, TAPS[0])) / (TAPS[1] - TAPS[0])
    if tap_slope <= 0:
        raise BenchError(f"band {band} does not tune upward between the taps")
    inner = [tune for tune in TUNE_POINTS if MIDDLE[0] - 1e-9 <= tune <= MIDDLE[1] + 1e-9]
    worst = 0.0
    for low, high in zip(inner, inner[1:]):
        slope = (frequency(table, band, high) - frequency(table, band, low)) / (high - low)
        worst = max(worst, abs(slope / tap_slope - 1) * 100)
    return worst


def operating_point(table, target=TARGET_HZ):
    """Band, vtune, gain and ring power at the target, in the band that reaches it nearest mid-window."""
    middle = (WINDOW[0] + WINDOW[1]) / 2
    best = None
    for band in range(BANDS):
        for low, high in zip(TUNE_POINTS, TUNE_POINTS[1:]):
            f_low, p_low, _ = table[band][round(low, 4)]
            f_high, p_high, _ = table[band][round(high, 4)]
            if f_low <= target <= f_high and f_high > f_low:
                share = (target - f_low) / (f_high - f_low)
                tune = low + share * (high - low)
                candidate = {
                    "band": band,
                    "vtune": tune,
                    "kvco": (f_high - f_low) / (high - low),
                    "ring_w": p_low + share * (p_high - p_low),
                }
                if best is None or abs(tune - middle) < abs(best["vtune"] - middle):
                    best = candidate
    if best is None:
        raise BenchError(f"no band reaches {target / 1e6:.0f} MHz inside the window")
    return best


def figures(table):
    everything = [point[0] for band in table.values() for point in band.values()]
    at_800 = operating_point(table)
    return {
        "fmin_mhz": min(everything) / 1e6,
        "fmax_mhz": max(everything) / 1e6,
        "overlap_min_pct": min(overlaps_pct(table).values()),
        "span_min_pct": min(span_pct(table, band) for band in range(BANDS)),
        "kvco_800_mhz_per_v": at_800["kvco"] / 1e6,
        "kvco_lin_pct": max(linearity_pct(table, band) for band in range(BANDS)),
        "power_mw": at_800["ring_w"] * 1e3,
        "f_fast_1p2_mhz": max(frequency(table, band, WINDOW[1]) for band in range(BANDS)) / 1e6,
        "band_800": at_800["band"],
        "vtune_800_v": at_800["vtune"],
    }


def ends_figures(table):
    """Range, overlap and span from the ends of the window alone."""
    for band in range(BANDS):
        if frequency(table, band, WINDOW[1]) <= frequency(table, band, WINDOW[0]):
            raise BenchError(f"band {band} does not tune upward over the window")
    fastest = max(frequency(table, band, WINDOW[1]) for band in range(BANDS)) / 1e6
    return {
        "fmin_mhz": min(frequency(table, band, WINDOW[0]) for band in range(BANDS)) / 1e6,
        "fmax_mhz": fastest,
        "overlap_min_pct": min(overlaps_pct(table).values()),
        "span_min_pct": min(span_pct(table, band) for band in range(BANDS)),
        "f_fast_1p2_mhz": fastest,
    }


def slope_figures(table):
    return {"kvco_lin_pct": max(linearity_pct(table, band) for band in range(BANDS))}


def parse_tagged(text, tag, keys):
    """Frequencies from 'TAG KEY... FREQ' lines, keyed by the rounded keys."""
    table = {}
    for number, words in spice.tagged_lines(text, tag, keys + 2):
        try:
            key = tuple(round(float(word), 4) for word in words[1:-1])
            freq = float(words[-1])
        except ValueError as error:
            raise BenchError(f"line {number}: unparsed point: {' '.join(words)}") from error
        if not math.isfinite(freq) or freq <= 0:
            raise BenchError(f"line {number}: non-physical point: {' '.join(words)}")
        table[key] = freq
    return table


def parse_drift(text):
    """Held-band frequencies at each temperature and supply, and at each fine code."""
    drift = parse_tagged(text, "drift_point", 2)
    fine = parse_tagged(text, "fine_point", 1)
    held, codes = {}, {}
    for temp in DRIFT_TEMPS:
        for supply in DRIFT_SUPPLIES:
            key = (round(float(temp), 4), round(supply, 4))
            if key not in drift:
                raise BenchError(f"no drift point at {temp} C and {supply} V")
            held[(temp, supply)] = drift[key]
    for code in FINE_POINTS:
        if (float(code),) not in fine:
            raise BenchError(f"no point at fine code {code}")
        codes[code] = fine[(float(code),)]
    return held, codes


def drift_figures(held, codes):
    """Drift over temperature and supply, supply pushing and the fine DAC's reach against the drift."""
    nominal = held[NOMINAL]
    spread = (max(held.values()) - min(held.values())) / nominal * 100
    low, high = DRIFT_SUPPLIES[0], DRIFT_SUPPLIES[-1]
    pushing = max(abs(held[(temp, high)] - held[(temp, low)]) / held[(temp, 1.8)] * 100 * 0.1 / (high - low)
                  for temp in DRIFT_TEMPS)
    middle = codes[64]
    if not codes[0] < middle < codes[127]:
        raise BenchError("fine codes 0, 64 and 127 do not rise in frequency")
    if spread <= 0:
        raise BenchError("no drift measured, so the fine reach has nothing to be judged against")
    down = (middle - codes[0]) / middle * 100
    up = (codes[127] - middle) / middle * 100
    return {
        "drift_pct": spread,
        "pushing_pct_per_100mv": pushing,
        "fine_down_pct": down,
        "fine_up_pct": up,
        "fine_reach_down_d": down / spread,
        "fine_reach_up_d": up / spread,
        "fine_step_pct": max(abs(codes[65] - middle), abs(middle - codes[63])) / middle * 100,
    }


def main(argv):
    parser = argparse.ArgumentParser(description="oscillator tuning figures from a vco bench run")
    parser.add_argument("--sweep", choices=sorted(SWEEPS), default="full",
                        help="tuning points of the deck that wrote the log")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    options = parser.parse_args(argv[1:])
    log, text = spice.run_log(argv[:1] + ([options.folder] if options.folder else []))
    tunes = SWEEPS[options.sweep]
    table = parse_points(text, tunes)
    print(f"tuning table from {log}")
    for band in range(BANDS):
        row = " ".join(f"{frequency(table, band, tune) / 1e6:7.1f}" for tune in tunes)
        print(f"band {band:2d} MHz: {row}")

    # print the figures that the deck's points hold
    if options.sweep == "ends":
        results = ends_figures(table)
    elif options.sweep == "slope":
        results = slope_figures(table)
    else:
        held, codes = parse_drift(text)
        for temp in DRIFT_TEMPS:
            row = " ".join(f"{held[(temp, supply)] / 1e6:7.1f}" for supply in DRIFT_SUPPLIES)
            print(f"held band at {temp:4d} C, 1.71 / 1.8 / 1.89 V, MHz: {row}")
        results = {**figures(table), **drift_figures(held, codes)}
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BenchError as error:
        print(f"vco_post: {error}", file=sys.stderr)
        sys.exit(1)
