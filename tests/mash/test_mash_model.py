"""Reference model and spectrum measurement"""

import sys
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent
if str(BENCH) not in sys.path:
    sys.path.insert(0, str(BENCH))

import mash_model as model  # noqa: E402

BAND = (0.002, 0.02)


def shaped_noise(order, count=1 << 16, scale=1.0):
    generator = np.random.default_rng(7)
    error = generator.uniform(0, 1, count + order)
    return scale * np.diff(error, n=order)


def test_half_fraction_sequence():
    print("checking frac 0x8000 gives the hand-worked period 0, 2, -1, 1")
    assert list(model.constant(0x8000, 8)) == [0, 2, -1, 1, 0, 2, -1, 1]


def test_zero_fraction_is_silent():
    print("checking frac 0 gives zero offsets")
    assert not np.any(model.constant(0, 1000))


def test_model_range_and_period_mean():
    for fraction in (0x0001, 0x3039, 0xFFFF):
        y = model.constant(fraction, 1 << 17)
        print(f"frac 0x{fraction:04X}: {y.min()} to {y.max()}, sum {y.sum()} over 2^17")
        assert model.OFFSET_MIN <= y.min() and y.max() <= model.OFFSET_MAX
        assert y.sum() == 2 * fraction


def test_model_rejects_bad_fractions():
    print("checking the model rejects fractions outside 16 bits and non-integers")
    for bad in (-1, model.MODULUS, 1.5, "12", None, True):
        with pytest.raises((TypeError, ValueError)):
            model.reference([bad])
    with pytest.raises(ValueError):
        model.constant(1, -1)


@pytest.mark.parametrize("order, slope", [(1, 20), (2, 40), (3, 60)])
def test_slope_of_shaped_noise(order, slope):
    frequency, density = model.power_spectrum(shaped_noise(order))
    measured = model.slope_db_per_decade(frequency, density, *BAND)
    print(f"(1 - z^-1)^{order} on uniform noise: {measured:.2f} dB/decade, ideal {slope}")
    assert measured == pytest.approx(slope, abs=1.5)


def test_slope_sign_of_falling_spectrum():
    print("checking a falling spectrum reads negative")
    frequency = np.linspace(0.001, 0.5, 2049)
    measured = model.slope_db_per_decade(frequency, frequency**-2.0, *BAND)
    assert measured == pytest.approx(-20, abs=1e-9)


def test_level_of_shaped_noise():
    frequency, density = model.power_spectrum(shaped_noise(3))
    level = model.level_error_db(frequency, density, *BAND)
    print(f"third-order shaped uniform noise: level {level:+.2f} dB from ideal")
    assert abs(level) < 0.5

    frequency, density = model.power_spectrum(shaped_noise(3, scale=np.sqrt(2)))
    doubled = model.level_error_db(frequency, density, *BAND)
    print(f"the same noise at twice the power: level {doubled:+.2f} dB")
    assert doubled == pytest.approx(3.01, abs=0.5)


def test_measurement_rejects_garbled_input():
    print("checking the measurement rejects empty, short, NaN, 2-D and out-of-band input")
    with pytest.raises(ValueError):
        model.power_spectrum([])
    with pytest.raises(ValueError):
        model.power_spectrum(np.ones(4096))
    noisy = shaped_noise(3)
    noisy[100] = np.nan
    with pytest.raises(ValueError):
        model.power_spectrum(noisy)
    with pytest.raises(ValueError):
        model.power_spectrum(np.ones((4, 8192)))
    frequency, density = model.power_spectrum(shaped_noise(3))
    for low, high in ((0.02, 0.002), (0, 0.02), (0.1, 0.6), (0.01, 0.0101)):
        with pytest.raises(ValueError):
            model.slope_db_per_decade(frequency, density, low, high)
    with pytest.raises(ValueError):
        model.slope_db_per_decade(frequency, density[:-1], *BAND)
    flat = np.zeros_like(density)
    with pytest.raises(ValueError):
        model.slope_db_per_decade(frequency, flat, *BAND)
