import math
import pathlib
import sys

import pytest

# Put the project root ahead of benches/, whose model.py would shadow the model package
ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import trim  # noqa: E402


def test_counts_never_read_high():
    print("800 MHz over 192 cycles at N = 8 is exactly 384; a hair below reads 383")
    assert trim.count(800e6, trim.TRIM_GATE_CYCLES) == 384
    assert trim.count(800e6 * (1 - 1e-6), trim.TRIM_GATE_CYCLES) == 383
    assert trim.count(812.4e6, trim.BAND_GATE_CYCLES) == 64


def test_kvco_from_counts():
    print("65 counts of difference over 0.6 V is 226 MHz/V")
    assert trim.kvco_from_counts(100, 165) == pytest.approx(65 * 8 * 50e6 / (192 * 0.6))


def test_trim_code_near_a_boundary():
    print("N = 16: a difference of 65 counts picks code 2, 64 counts code 3")
    assert trim.choose_code(100, 165, 16) == (2, False)
    assert trim.choose_code(100, 164, 16) == (3, False)


@pytest.mark.parametrize("low, high", [(101, 165), (100, 164)])
def test_trim_with_one_tap_a_count_off(low, high):
    print(f"counts {low} and {high}: one tap a count off moves the choice to code 3")
    assert trim.choose_code(low, high, 16) == (3, False)


def test_trim_follows_the_divide_ratio():
    print("the same counts at N = 12 need less current than at N = 18")
    assert trim.choose_code(100, 165, 12)[0] < trim.choose_code(100, 165, 18)[0]


def test_trim_code_is_nearest_on_a_log_scale():
    print("every code is the nearest one for the Kvco that suits it exactly")
    for code, icp in enumerate(trim.ICP_NOMINAL_A):
        kvco = trim.PRODUCT_NOMINAL * 16 / icp
        difference = round(kvco * trim.TRIM_GATE_CYCLES * trim.TAP_SPAN_NOMINAL_V / (8 * 50e6))
        assert trim.choose_code(200, 200 + difference, 16) == (code, False)


def test_gain_fail_beyond_either_end():
    print("a gain far above the top code's reach or below code 0 sets gain_fail")
    assert trim.choose_code(100, 400, 16) == (0, True)
    assert trim.choose_code(100, 115, 16) == (7, True)


@pytest.mark.parametrize("low, high", [(165, 100), (120, 120), (-1, 50), (10.5, 60)])
def test_trim_refuses_impossible_counts(low, high):
    print(f"counts {low} and {high} must fail")
    with pytest.raises(ValueError):
        trim.choose_code(low, high, 16)


def bands_from(top_hz, step):
    """Middle-tap frequencies of 16 bands, band 0 fastest, each step slower than the last."""
    return [top_hz * step ** -band for band in range(trim.BANDS)]


def counter(frequencies):
    return lambda band: trim.count(frequencies[band], trim.BAND_GATE_CYCLES)


def test_band_search_keeps_the_nearer_neighbour():
    print("target 745 MHz between bands at 821 and 743 MHz: the search keeps 743")
    frequencies = bands_from(821e6 * 1.105 ** 5, 1.105)
    assert frequencies[5] == pytest.approx(821e6)
    band, counts = trim.band_search(counter(frequencies), 745e6 / 50e6)
    assert band == 6
    assert counts[5] > trim.band_target(745e6 / 50e6) > counts[6]


def test_band_search_takes_the_faster_band_when_nearer():
    print("target 815 MHz between the same bands: the search keeps 821")
    frequencies = bands_from(821e6 * 1.105 ** 5, 1.105)
    band, _ = trim.band_search(counter(frequencies), 815e6 / 50e6)
    assert band == 5


def test_band_search_tie_keeps_the_slower_band():
    print("counts 66 and 62 around a target of 64 are a tie, and the logic keeps the slower band")
    counts = [200 - 2 * band for band in range(trim.BANDS)]
    counts[6], counts[7] = 66, 62
    for band in range(8, trim.BANDS):
        counts[band] = 62 - 3 * (band - 7)
    assert trim.band_search(lambda band: counts[band], 16)[0] == 7
    counts[6] = 65
    assert trim.band_search(lambda band: counts[band], 16)[0] == 6


def test_band_search_counts_half_a_count_up():
    print("a count of 63 against a target of 63.5 is fast enough")
    assert trim.fast_enough(63, 63.5 / 4)
    assert not trim.fast_enough(62, 63.5 / 4)


@pytest.mark.parametrize("target, band", [(5e9, 0), (100e6, 15)])
def test_band_search_at_the_ends(target, band):
    print(f"target {target / 1e6:.0f} MHz beyond every band ends in band {band}")
    frequencies = bands_from(1.4e9, 1.09)
    assert trim.band_search(counter(frequencies), target / 50e6)[0] == band


def test_trim_refuses_a_dead_oscillator():
    print("a frequency of zero or a non-number has no count")
    for frequency in (0.0, math.nan, -5e6):
        with pytest.raises(ValueError):
            trim.count(frequency, trim.TRIM_GATE_CYCLES)
