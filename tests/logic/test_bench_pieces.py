"""Known answers of the logic bench's own measurements"""

import math
from types import SimpleNamespace

import numpy as np
import pytest

import logic_bench
from harness import divide_word
from model import events, params

PARAMETERS = "tests/cases/logic_params.json"


def samples(locks):
    return [SimpleNamespace(lock=value) for value in locks]


def test_divide_word():
    print("16.04 is 16 and 2621/65536, 17.000 has no fraction, a fraction that rounds up carries")
    assert divide_word(16.04) == (16, 2621)
    assert divide_word(17.0) == (17, 0)
    assert divide_word(16.9999999) == (17, 0)


def test_lock_drops_counts_falls_only():
    print("a fall counts once, a rise never, in either order of events")
    assert logic_bench.lock_drops(samples([0, 1, 1, 0, 0, 1, 0])) == 2
    assert logic_bench.lock_drops(samples([1, 0, 1, 1, 1])) == 1
    assert logic_bench.lock_drops(samples([0, 0, 1, 1])) == 0
    assert logic_bench.lock_drops(samples([])) == 0


def test_ratio_means_follow_a_triangle():
    print("block means of a ramp from 16 down to 15.92 and back, dithered by one count either way")
    ramp = np.concatenate([np.linspace(16, 15.92, 800), np.linspace(15.92, 16, 800)])
    values = ramp + np.where(np.arange(1600) % 2, 1.0, -1.0)
    blocks = logic_bench.ratio_means([SimpleNamespace(outputs=SimpleNamespace(n=v)) for v in values], 200)
    assert len(blocks) == 8
    assert blocks[0] == pytest.approx(ramp[:200].mean(), abs=1e-9)
    assert blocks.max() - blocks.min() == pytest.approx(0.06, abs=0.005)
    assert np.argmin(blocks) in (3, 4)


def test_trim_code_from_counts():
    print("counts 355 and 423 at N = 16: Kvco 236 MHz/V, code 2; one count more on the high tap keeps it")
    code, distance = logic_bench.trim_code([355, 423], 16.0, 50e6)
    assert code == 2
    kvco = 68 * 8 * 50e6 / 192 / 0.6
    product = 2 * math.pi * 0.64e6
    assert distance[2] == pytest.approx(abs(math.log(6.5e-6 * 4 ** (2 / 7) * 27e3 * kvco / 16 / product)))
    assert logic_bench.trim_code([355, 424], 16.0, 50e6)[0] == 2

    print("half the count difference needs twice the current, 3.5 codes up; swapped counts are refused")
    assert logic_bench.trim_code([355, 389], 16.0, 50e6)[0] == 6
    with pytest.raises(ValueError):
        logic_bench.trim_code([423, 355], 16.0, 50e6)


def test_trim_taps_put_counts_on_either_side_of_a_whole_count():
    table = params.load(PARAMETERS)
    gate = 192 / 50e6 - table["divider_delay_s"]
    for short in (0, 1):
        band, taps, counts, kvco = logic_bench.trim_taps(table, 800e6, short)
        oscillator = events.Oscillator(table["vco"])
        exact = [gate * oscillator.band_frequency(band, v)[0] / 8 for v in (taps[0], taps[2])]
        fractions = [value - math.floor(value) for value in exact]
        print(f"short tap {short}: band {band}, counts {exact[0]:.3f} and {exact[1]:.3f}")
        assert band == 5
        assert fractions[short] == pytest.approx(0.97, abs=1e-3)
        assert fractions[1 - short] == pytest.approx(0.03, abs=1e-3)
        assert counts == [math.floor(value) for value in exact]
        assert abs(taps[0] - 0.55) < 0.01 and abs(taps[2] - 1.15) < 0.01
        assert 150e6 < kvco < 300e6


def test_boundary_targets_and_tuning_voltage():
    table = params.load(PARAMETERS)
    targets = logic_bench.boundary_targets(table)
    print(f"{len(targets)} targets: {[round(t / 1e6, 1) for t in targets]}")
    assert len(targets) == 10
    assert all(600e6 <= t * 0.995 and t <= 900e6 for t in targets)
    oscillator = events.Oscillator(table["vco"])
    assert logic_bench.vtune_for(oscillator, 5, 808e6) == pytest.approx(0.85, abs=1e-6)
    assert logic_bench.vtune_for(oscillator, 5, 768e6) == pytest.approx(0.675, abs=1e-6)
