"""Band search and gain trim from counts"""

import math

import numpy as np

REF_HZ = 50e6
COUNT_N = 8
BAND_GATE_CYCLES = 32
TRIM_GATE_CYCLES = 192
BANDS = 16
CODES = 8
ICP_NOMINAL_A = [6.5e-6 * 4 ** (k / 7) for k in range(CODES)]
R1_NOMINAL = 27e3
CROSSOVER_NOMINAL_HZ = 0.64e6
VDD_NOMINAL = 1.8
TAP_SPAN_NOMINAL_V = 1.15 - 0.55

# Icp Kvco / N at the nominal crossover; the logic compares every code against it
PRODUCT_NOMINAL = 2 * math.pi * CROSSOVER_NOMINAL_HZ / R1_NOMINAL


def count(frequency_hz, gate_cycles, n=COUNT_N, ref_hz=REF_HZ):
    """fb edges counted in a gate that opens with realign, so the count is never high."""
    if not (math.isfinite(frequency_hz) and frequency_hz > 0):
        raise ValueError(f"no count for a frequency of {frequency_hz}")
    return int(math.floor(frequency_hz * gate_cycles / (n * ref_hz) + 1e-9))


def band_target(n_centre):
    """Count that the band search compares with: 4 N at the centre of the spread."""
    return BAND_GATE_CYCLES * n_centre / COUNT_N


def band_search(count_of_band, n_centre):
    """Binary search over the bands (0 fastest), then the nearer of the result and its neighbour.

    count_of_band(band) gives the middle-tap count over one band gate.
    """
    target = band_target(n_centre)
    counts = {}

    def counted(band):
        if band not in counts:
            counts[band] = count_of_band(band)
        return counts[band]

    # Keep a bit while the trial band still counts at or above the target
    band = 0
    for bit in (8, 4, 2, 1):
        trial = band + bit
        if counted(trial) >= target:
            band = trial

    # Check the neighbour on the far side of the target
    neighbour = band + 1 if counted(band) >= target and band < BANDS - 1 else band - 1
    if neighbour < 0:
        neighbour = band
    if abs(counted(neighbour) - target) < abs(counted(band) - target):
        band = neighbour
    return band, counts


def kvco_from_counts(count_low, count_high, tap_span_v=TAP_SPAN_NOMINAL_V):
    """Oscillator gain in Hz/V that the two trim counts imply."""
    for value in (count_low, count_high):
        if not isinstance(value, (int, np.integer)) or value < 0:
            raise ValueError(f"a trim count must be a whole number, got {value!r}")
    difference = count_high - count_low
    if difference <= 0:
        raise ValueError(f"the high tap counts {count_high}, not above the low tap's {count_low}")
    return difference * COUNT_N * REF_HZ / (TRIM_GATE_CYCLES * tap_span_v)


def choose_code(count_low, count_high, n):
    """Pump code whose nominal Icp times the counted Kvco over N is nearest the nominal product."""
    if not n > 0:
        raise ValueError(f"divide ratio {n} is not positive")
    kvco = kvco_from_counts(count_low, count_high)
    errors = [abs(math.log(icp * kvco / n / PRODUCT_NOMINAL)) for icp in ICP_NOMINAL_A]
    return int(np.argmin(errors))


def trim(frequency_low_hz, frequency_high_hz, n):
    """Counts at the low and high taps and the code that the logic picks from them."""
    count_low = count(frequency_low_hz, TRIM_GATE_CYCLES)
    count_high = count(frequency_high_hz, TRIM_GATE_CYCLES)
    return choose_code(count_low, count_high, n), count_low, count_high
