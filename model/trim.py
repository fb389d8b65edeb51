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
# The trim's design value of R1; the drawn R1 sits 2 % above it (circuits/lpf.spice)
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


def fast_enough(band_count, n_centre):
    """A count is never high, so half a count is added: 2 c + 1 >= ceil(8 N)."""
    return 2 * band_count + 1 >= math.ceil(2 * band_target(n_centre) - 1e-9)


def keep_fast(count_fast, count_slow, n_centre):
    """Of two neighbours keep the faster band when c_fast + c_slow + 1 <= floor(8 N)."""
    return count_fast + count_slow + 1 <= math.floor(2 * band_target(n_centre) + 1e-9)


def band_search(count_of_band, n_centre):
    """Binary search over the bands (0 fastest) from the middle band, then the nearer neighbour.

    count_of_band(band) gives the middle-tap count over one band gate.
    """
    counts = {}

    def counted(band):
        if band not in counts:
            counts[band] = count_of_band(band)
        return counts[band]

    # Keep a bit while the trial band is still fast enough
    result = 0
    fast_known = False
    band = BANDS // 2
    for bit in (3, 2, 1, 0):
        fast = fast_enough(counted(band), n_centre)
        if fast:
            result, fast_known = band, True
        if bit:
            band = (band if fast else result) | (1 << (bit - 1))

    # Count the neighbour across the target and keep the nearer of the two
    if fast_enough(counted(band), n_centre):
        if band == BANDS - 1:
            return band, counts
        slow = band + 1
    elif fast_known:
        slow = band
    else:
        slow = result + 1
    nearer = result if keep_fast(counted(result), counted(slow), n_centre) else result + 1
    return nearer, counts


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
    """Pump code whose nominal Icp times the counted Kvco over N is nearest the nominal product.

    Returns the code and the gain_fail flag, set when the nearest step lies beyond code 0 or 7.
    """
    if not n > 0:
        raise ValueError(f"divide ratio {n} is not positive")
    kvco = kvco_from_counts(count_low, count_high)
    steps = CODES - 1
    ideal = steps * math.log(PRODUCT_NOMINAL * n / (kvco * ICP_NOMINAL_A[0])) / math.log(4)
    code = int(math.floor(ideal + 0.5))
    return min(max(code, 0), steps), not -0.5 <= ideal < steps + 0.5


def trim(frequency_low_hz, frequency_high_hz, n):
    """Counts at the low and high taps, and the code and gain_fail flag that follow from them."""
    count_low = count(frequency_low_hz, TRIM_GATE_CYCLES)
    count_high = count(frequency_high_hz, TRIM_GATE_CYCLES)
    code, fail = choose_code(count_low, count_high, n)
    return code, fail, count_low, count_high
