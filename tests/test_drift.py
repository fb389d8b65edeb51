"""Tests of the drift bench's emulation and figures"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import drift  # noqa: E402


def geometric(top_hz=1300e6, ratio=0.9):
    return [top_hz * ratio ** band for band in range(16)]


def linear_surface(codes=(0, 64, 127), step=0.002):
    """f = (600 + 400 vtune) MHz, scaled by 1 + step (code - 64)."""
    tunes = (0.4, 0.7, 1.0, 1.3)
    surface = {code: [(600e6 + 400e6 * tune) * (1 + step * (code - 64)) for tune in tunes]
               for code in codes}
    return tunes, surface


def test_band_search_keeps_nearer_slow_band():
    print("checking the band search on a geometric table, slow neighbour nearer")
    # band 4 is 853 MHz (68 counts), band 5 is 768 MHz (61 counts) against 64
    assert drift.band_search(geometric(), 16) == 5


def test_band_search_keeps_nearer_fast_band():
    print("checking the band search with the fast neighbour nearer")
    table = geometric()
    table[4] = 812e6
    assert drift.band_search(table, 16) == 4


def test_band_search_ends():
    print("checking the band search at both ends of the bank")
    assert drift.band_search([5e9] * 16, 16) == 15
    assert drift.band_search([100e6] * 16, 16) in (0, 1)


def test_band_search_rejects_short_table():
    with pytest.raises(drift.DriftError):
        drift.band_search(geometric()[:15], 16)


def test_search_count_rounds_down():
    print("checking the fb count over 32 reference cycles at N = 8")
    assert drift.search_count(800e6) == 64
    assert drift.search_count(799e6) == 63
    assert drift.search_count(1600e6) == 128


def test_tune_for_known_answer():
    print("checking the tuning voltage on a straight curve")
    tunes, surface = linear_surface()
    assert drift.tune_for(tunes, surface[64], 800e6) == pytest.approx(0.5)
    assert drift.tune_for(tunes, surface[64], 1300e6) == pytest.approx(1.75)
    assert drift.tune_for(tunes, surface[64], 500e6) == pytest.approx(-0.25)


def test_frequency_at_known_answer():
    tunes, surface = linear_surface()
    assert drift.frequency_at(tunes, surface[64], 0.85) == pytest.approx(940e6)
    assert drift.frequency_at(tunes, surface[64], 1.5) == pytest.approx(1200e6)
    assert drift.frequency_at(tunes, surface[0], 0.3) == pytest.approx(720e6 * (1 - 0.128))


def test_drift_sign():
    assert drift.drift_pct(800e6, 820e6) == pytest.approx(2.5)
    assert drift.drift_pct(820e6, 800e6) == pytest.approx(-100 * 20 / 820)


def test_tune_for_rejects_falling_curve():
    tunes, surface = linear_surface()
    with pytest.raises(drift.DriftError):
        drift.tune_for(tunes, list(reversed(surface[64])), 800e6)
    with pytest.raises(drift.DriftError):
        drift.tune_for(tunes[:1], surface[64][:1], 800e6)


def test_tracking_steps_down_from_a_fast_oscillator():
    print("checking tracking on a linear fine DAC, vctrl low at the middle code")
    tunes, surface = linear_surface()
    code, vctrl = drift.track(tunes, surface, 800e6, (0.65, 1.05))
    assert code == 29
    assert 0.65 <= vctrl < 0.66


def test_tracking_steps_up_from_a_slow_oscillator():
    print("checking tracking with vctrl high at the middle code")
    tunes, surface = linear_surface()
    code, vctrl = drift.track(tunes, surface, 1100e6, (0.65, 1.05))
    assert code > 64
    assert 1.04 < vctrl <= 1.05


def test_tracking_runs_past_the_dac_along_its_slope():
    tunes, surface = linear_surface(step=0.0005)
    code, _ = drift.track(tunes, surface, 800e6, (0.65, 1.05))
    assert code < 0


def test_tracking_fails_on_a_reversed_dac():
    tunes, surface = linear_surface(step=-0.002)
    with pytest.raises(drift.DriftError):
        drift.track(tunes, surface, 800e6, (0.65, 1.05))


def test_thresholds_scale_with_supply():
    low, high = drift.thresholds_at(1.71)
    assert low == pytest.approx(0.6175)
    assert high == pytest.approx(0.9975)


def test_parse_measured():
    print("checking the point reader on good, failed, garbled and short logs")
    assert drift.parse_measured("measured 1 8.0e8\nmeasured 0 7.5e8\n", 2) == [7.5e8, 8.0e8]
    for text in ("measured 0 7.5e8\n", "measured 0 failed\nmeasured 1 8e8\n",
                 "measured 0 7.5e8 x\nmeasured 1 8e8\n", "measured 0 nan\nmeasured 1 8e8\n",
                 "measured 0 -1\nmeasured 1 8e8\n"):
        with pytest.raises(drift.DriftError):
            drift.parse_measured(text, 2)


def test_figures_pick_the_widest_in_both_orders():
    print("checking the summary figures with the worst case first and last")
    base = {"vctrl_cal": 0.85, "band": 5, "predicted": 0.8}
    cases = {
        "cold_to_hot": dict(base, drift=-3.0, vctrl_before=0.55, vctrl_after=0.70, fine=50),
        "hot_to_cold": dict(base, drift=4.0, vctrl_before=1.20, vctrl_after=0.95, fine=80),
        "low_to_high": dict(base, drift=1.8, vctrl_before=0.90, vctrl_after=0.90, fine=64),
        "high_to_low": dict(base, drift=-0.9, vctrl_before=0.80, vctrl_after=0.80, fine=64),
    }
    for order in (list(cases), list(reversed(cases))):
        values = drift.figures({name: cases[name] for name in order})
        assert values["drift_max_pct"] == pytest.approx(4.0)
        assert values["pushing_pct_per_100mv"] == pytest.approx(1.0)
        assert values["vctrl_after_min_v"] == pytest.approx(0.70)
        assert values["vctrl_after_max_v"] == pytest.approx(0.95)
        assert values["vctrl_before_min_v"] == pytest.approx(0.55)
        assert values["fine_min"] == 50
        assert values["fine_max"] == 80


def test_figures_need_a_supply_case():
    entry = {"drift": 1.0, "vctrl_before": 0.8, "vctrl_after": 0.8, "fine": 64}
    with pytest.raises(drift.DriftError):
        drift.figures({"cold_to_hot": entry})
