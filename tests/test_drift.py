"""Tests of the drift bench's emulation and figures"""

import pathlib
import re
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
    print("checking the reading parser on good, failed, garbled and short logs")
    good = "measured 1 8.0e8 1e-6 2e-4\nmeasured 0 7.5e8 -2e-5 0\n"
    assert drift.parse_measured(good, 2) == [7.5e8, 8.0e8]
    for text in ("measured 0 7.5e8 0 0\n",
                 "measured 0 failed\nmeasured 1 8e8 0 0\n",
                 good.replace("7.5e8 -2e-5 0", "7.5e8 -2e-5"),
                 good.replace("7.5e8 -2e-5 0", "7.5e8 -2e-5 0 x"),
                 good.replace("7.5e8", "x"),
                 good.replace("7.5e8", "nan"),
                 good.replace("7.5e8", "-1"),
                 ""):
        with pytest.raises(drift.DriftError):
            drift.parse_measured(text, 2)


def test_parse_measured_refuses_an_unsettled_reading():
    print("checking that a filtered node away from its source fails the reading")
    reading = "measured 0 8e8 {gate} {cascode}\n"
    assert drift.parse_measured(reading.format(gate=-0.29e-3, cascode=23e-3), 1) == [8e8]
    for gate, cascode in ((0.31e-3, 0), (-0.31e-3, 0), (0, 25e-3), (0, -25e-3)):
        with pytest.raises(drift.DriftError):
            drift.parse_measured(reading.format(gate=gate, cascode=cascode), 1)


def test_scaled_surface_keeps_the_reach_at_every_vtune():
    print("checking the fine surface built from the middle code's curve")
    surface = drift.scaled_surface([700e6, 800e6, 900e6], 736e6, 800e6, 872e6)
    assert surface[64] == [700e6, 800e6, 900e6]
    assert surface[0] == pytest.approx([644e6, 736e6, 828e6])
    assert surface[127] == pytest.approx([763e6, 872e6, 981e6])


def test_fine_reach_known_answer():
    print("checking the fine reach against the drift")
    reach = drift.fine_reach(736e6, 800e6, 872e6, 4.0)
    assert reach["reach_down_pct"] == pytest.approx(8.0)
    assert reach["reach_up_pct"] == pytest.approx(9.0)
    assert reach["reach_down_d"] == pytest.approx(2.0)
    assert reach["reach_up_d"] == pytest.approx(2.25)
    # a slow drift counts by its size
    assert drift.fine_reach(736e6, 800e6, 872e6, -5.0)["reach_down_d"] == pytest.approx(1.6)


def test_fine_reach_refuses_a_reversed_dac_or_no_drift():
    for low, middle, high in ((872e6, 800e6, 736e6), (800e6, 800e6, 872e6), (736e6, 800e6, 790e6)):
        with pytest.raises(drift.DriftError):
            drift.fine_reach(low, middle, high, 4.0)
    with pytest.raises(drift.DriftError):
        drift.fine_reach(736e6, 800e6, 872e6, 0.0)


def test_figures_pick_the_widest_in_both_orders():
    print("checking the summary figures with the worst case first and last")
    base = {"vctrl_cal": 0.85, "band": 5, "predicted": 0.8}
    cases = {
        "cold_to_hot": dict(base, drift=-3.0, vctrl_before=0.55, vctrl_after=0.70, fine=50,
                            reach_down_d=2.9, reach_up_d=1.4),
        "hot_to_cold": dict(base, drift=4.0, vctrl_before=1.20, vctrl_after=0.95, fine=80,
                            reach_down_d=1.2, reach_up_d=2.0),
        "low_to_high": dict(base, drift=1.8, vctrl_before=0.90, vctrl_after=0.90, fine=64,
                            reach_down_d=4.4, reach_up_d=4.1),
        "high_to_low": dict(base, drift=-0.9, vctrl_before=0.80, vctrl_after=0.80, fine=64,
                            reach_down_d=9.0, reach_up_d=8.5),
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
        assert values["fine_reach_down_min"] == pytest.approx(1.2)
        assert values["fine_reach_up_min"] == pytest.approx(1.4)


def test_figures_need_the_reach_of_every_case():
    entry = {"drift": 1.0, "vctrl_before": 0.8, "vctrl_after": 0.8, "fine": 64, "reach_down_d": 5.0}
    with pytest.raises(drift.DriftError):
        drift.figures({"low_to_high": entry, "high_to_low": dict(entry, reach_up_d=5.0)})
    with pytest.raises(drift.DriftError):
        drift.figures({})


def test_figures_need_a_supply_case():
    entry = {"drift": 1.0, "vctrl_before": 0.8, "vctrl_after": 0.8, "fine": 64,
             "reach_down_d": 5.0, "reach_up_d": 5.0}
    with pytest.raises(drift.DriftError):
        drift.figures({"cold_to_hot": entry})


def test_parse_pump():
    print("checking the pump reader on good, short, garbled and wrong-signed logs")
    good = "".join(f"pump {point} {code} {1e-5 * (code + 1)} {1.2e-5 * (code + 1)}\n"
                   for point in range(2) for code in range(8))
    currents = drift.parse_pump(good, 2)
    assert currents[(1, 3)] == pytest.approx(4.4e-5)
    assert currents[(0, 0)] == pytest.approx(1.1e-5)
    lines = good.splitlines(keepends=True)
    bad = [good.replace("pump 1 7", "pump 1 9"), good.replace("pump 0 3 4e-05", "pump 0 3 x"),
           good.replace("pump 0 3 4e-05", "pump 0 3 -4e-05"), good + "pump 0 1\n",
           good.replace("pump 1 3 4e-05", "pump 1 3 nan"), "".join(lines[:-1]), ""]
    for text in bad:
        with pytest.raises(drift.DriftError):
            drift.parse_pump(text, 2)


def test_slope_known_answer():
    print("checking the oscillator gain on a straight and a bent curve")
    tunes = (0.5, 0.75, 1.0, 1.25)
    assert drift.slope(tunes, [600e6 + 400e6 * t for t in tunes], 0.8) == pytest.approx(400e6)
    assert drift.slope((0.75, 0.85), [700e6, 730e6], 0.8) == pytest.approx(300e6)
    # f = 600 MHz + 400 MHz/V^2 t^2: 2 x 400 x 0.9 = 720 MHz/V at 0.9 V
    assert drift.slope(tunes, [600e6 + 400e6 * t * t for t in tunes], 0.9) == pytest.approx(720e6, rel=1e-3)


def test_trim_code_follows_the_gain():
    print("checking the trimmed code against the trim's own rule at three gains")
    tunes = (0.5, 0.75, 1.0, 1.25)

    def code(kvco_mhz):
        return drift.trim_code(tunes, [800e6 + kvco_mhz * 1e6 * (t - 0.85) for t in tunes], 1.8)

    # 7 log4(Icp0-normalised product N / Kvco): 1.93 at 250 MHz/V, so code 2; twice the gain is 3.5 codes less
    assert code(250) == 2
    assert code(150) == 5
    assert code(300) == 1
    assert code(600) == 0


def test_loop_gain_figures_in_both_orders():
    print("checking the moved-point loop figures with the worst case first and last")
    cases = {
        "cold_to_hot": {"bw_moved_hz": 0.9e6, "pm_moved_deg": 62.0},
        "hot_to_cold": {"bw_moved_hz": 1.1e6, "pm_moved_deg": 60.0},
        "low_to_high": {"bw_moved_hz": 1.4e6, "pm_moved_deg": 58.0},
        "high_to_low": {"bw_moved_hz": 0.7e6, "pm_moved_deg": 64.0},
    }
    for order in (list(cases), list(reversed(cases))):
        values = drift.loop_gain_figures({name: cases[name] for name in order})
        assert values["bw_moved_min_mhz"] == pytest.approx(0.7)
        assert values["bw_moved_max_mhz"] == pytest.approx(1.4)
        assert values["pm_moved_min_deg"] == pytest.approx(58.0)
        assert values["bw_temp_moved_min_mhz"] == pytest.approx(0.9)
        assert values["bw_temp_moved_max_mhz"] == pytest.approx(1.1)


def test_loop_gain_figures_need_every_case_and_a_temperature_case():
    with pytest.raises(drift.DriftError):
        drift.loop_gain_figures({"cold_to_hot": {"bw_moved_hz": 1e6}})
    with pytest.raises(drift.DriftError):
        drift.loop_gain_figures({"low_to_high": {"bw_moved_hz": 1e6, "pm_moved_deg": 60.0}})
    with pytest.raises(drift.DriftError):
        drift.loop_gain_figures({})


def test_search_step_by_step_keeps_the_band_of_the_table_search():
    print("the search fed one band at a time keeps the same band as the search over a whole "
          "table, for tables that run fast, slow and in between, in at most six readings")
    tables = [geometric(), [5e9] * 16, [100e6] * 16]
    nearer_fast = geometric()
    nearer_fast[4] = 812e6
    tables.append(nearer_fast)
    for scale in (0.6, 0.75, 0.9, 1.1, 1.3, 1.6):
        tables.append([value * scale for value in geometric()])
    for table in tables:
        for n_centre in (12, 16, 18):
            known, reads = {}, 0
            while True:
                band, kept = drift.search_next(known, n_centre)
                if band is None:
                    break
                assert band not in known
                known[band] = table[band]
                reads += 1
            assert kept == drift.band_search(table, n_centre)
            assert reads <= 6


def test_search_next_known_answer():
    print("the plain search starts at band 8, goes to band 12 when 8 counts fast, and to "
          "band 4 when 8 counts slow")
    assert drift.search_next({}, 16) == (8, None)
    assert drift.search_next({8: 5e9}, 16) == (12, None)
    assert drift.search_next({8: 100e6}, 16) == (4, None)


def test_parse_holds_known_answer_and_refusals():
    text = "measured 0 8e8 0 0\nhold 0 2e-08\nhold 1 1e-06\nhold 2 3e-07\n"
    assert drift.parse_holds(text, 3) == {0: 20e-9, 1: 1e-6, 2: 300e-9}
    for bad in ("hold 0 2e-08\n",                      # a point without a hold
                "hold 0 2e-08\nhold 1 5e-07\n",        # not one of the holds
                "hold 0 2e-08\nhold 1\n",              # garbled
                "hold 0 2e-08\nhold x 1e-06\n"):
        with pytest.raises(drift.DriftError):
            drift.parse_holds(bad, 2)


def test_point_script_starts_at_the_hold_and_goes_on_to_the_later_ones():
    script = drift.point_script(0, -40, 1.71, 8, 64, 0.85, 8e8, start_hold=300e-9)
    reads = re.findall(r"let read_hold = (\S+)", script)
    assert [float(value) for value in reads] == [300e-9, 300e-9, 1e-6]
    assert "td=2e-08" not in script
    first = drift.point_script(0, 27, 1.8, 8, 64, 0.85, 8e8)
    assert [float(value) for value in re.findall(r"let read_hold = (\S+)", first)] == [20e-9, 20e-9, 300e-9, 1e-6]
    with pytest.raises(drift.DriftError):
        drift.point_script(0, 27, 1.8, 8, 64, 0.85, 8e8, start_hold=500e-9)


def test_measure_refuses_points_at_two_conditions():
    points = [(27, 1.8, 8, 64, 0.85, 8e8), (125, 1.8, 8, 64, 0.85, 8e8)]
    with pytest.raises(drift.DriftError):
        drift.measure({"dir": ".", "netlist": "none", "header": "none"}, "two", points, start_holds={})


LOOP_SETTINGS = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.8}
LOOP_POINTS = [(-40, 1.71), (125, 1.89)]


def test_loop_decks_cover_every_static_input_once():
    print("checking that the pump and filter decks together drive every static input of the model's deck")
    levels = drift.model_bench.static_levels(True)
    assert set(drift.PUMP_NETS) | set(drift.FILTER_NETS) == set(levels)
    assert set(drift.PUMP_NETS) & set(drift.FILTER_NETS) == {"en"}


def test_pump_deck_holds_no_oscillator_and_every_code():
    print("checking the pump deck: no oscillator, every code on both sides, held level and supply per point")
    text = drift.pump_deck(dict(LOOP_SETTINGS, dir="."), LOOP_POINTS)
    assert not re.search(r"^xvco\b", text, re.M)
    assert re.search(r"^xdl_vco ib_vco ib_vco ", text, re.M)
    assert re.search(r"^xcp up upb dn dnb hold cp0 cp1 cp2 icp_ref ib_cp vheld vdd 0 cp$", text, re.M)
    labels = re.findall(r'echo "pump (\d+) (\d+) ', text)
    assert labels == [(str(point), str(code)) for point in range(2) for code in range(8)]
    assert text.count("\nop\n") == 2 * 8 * 2
    assert "\nac " not in text
    # held level at the window middle, scaled with each point's supply
    assert re.findall(r"alter vheld dc = (\S+)", text) == ["0.8075", "0.8925"]
    assert re.findall(r"option temp=(\S+)", text) == ["-40", "125"]
    assert "alter v_en dc = 1.71" in text and "alter v_en dc = 1.89" in text


def test_filter_deck_keeps_the_oscillator_and_runs_one_ac_a_point():
    print("checking the filter deck: oscillator enabled on vtune, one AC run and file per point, no pump")
    text = drift.filter_deck(dict(LOOP_SETTINGS, dir="."), LOOP_POINTS)
    assert re.search(r"^xvco vtune ib_vco en settle b0 b1 b2 b3 fine0 ", text, re.M)
    assert re.search(r"^xlpf vctrl vtune fa0 fa1 vdd 0 lpf$", text, re.M)
    assert re.search(r"^iac 0 vctrl dc 0 ac 1$", text, re.M)
    assert not re.search(r"^xcp ", text, re.M)
    assert not re.search(r"^xdl_vco ", text, re.M)
    assert re.findall(r"wrdata (\S+) v\(vctrl\) v\(vtune\)", text) == ["drift_filter0.txt", "drift_filter1.txt"]
    assert text.count("\nop\n") == 0
    assert re.findall(r"alter vbias dc = (\S+)", text) == ["0.8075", "0.8925"]
    assert "alter v_en dc = 1.71" in text and "alter v_en dc = 1.89" in text
    # band 8 and fine 64 at the second point's supply
    assert "alter v_b3 dc = 1.89" in text and "alter v_fine6 dc = 1.89" in text
    assert "alter v_b0 dc = 0" in text and "alter v_fine0 dc = 0" in text


def test_measure_loop_fails_without_the_filter_files(tmp_path, monkeypatch):
    print("checking that a filter run that writes no AC file fails, even over a stale file of an earlier run")
    pump_log = "".join(f"pump {point} {code} {1e-5 * (code + 1)} {1e-5 * (code + 1)}\n"
                       for point in range(2) for code in range(8))
    decks = []

    def fake_run(folder, name, text, **_):
        decks.append(name)
        return pump_log if name == "drift_pump" else ""

    monkeypatch.setattr(drift.spice, "run", fake_run)
    (tmp_path / "drift_filter0.txt").write_text("stale\n")
    with pytest.raises(drift.DriftError):
        drift.measure_loop(dict(LOOP_SETTINGS, dir=tmp_path), LOOP_POINTS)
    assert decks == ["drift_pump", "drift_filter"]
    assert not (tmp_path / "drift_filter0.txt").exists()


def test_measure_loop_fails_on_a_short_pump_log(tmp_path, monkeypatch):
    print("checking that a pump log with one reading of sixteen fails")
    monkeypatch.setattr(drift.spice, "run", lambda folder, name, text, **_: "pump 0 0 1e-05 1e-05\n")
    with pytest.raises(drift.DriftError):
        drift.measure_loop(dict(LOOP_SETTINGS, dir=tmp_path), LOOP_POINTS)


def test_measure_loop_known_answer(tmp_path, monkeypatch):
    print("checking the pump currents and fitted filters read back point by point from known runs")
    import numpy as np
    from model import linear
    networks = {0: (27.6e3, 53e-12, 1.5e-12, 20e3, 0.7e-12), 1: (27.6e3, 53e-12, 1.5e-12, 20e3, 0.9e-12)}
    frequencies = np.logspace(4, 8, 161)
    s = 2j * np.pi * frequencies
    pump_log = "".join(f"pump {point} {code} {1e-6 * (code + 1) * (point + 1)} {1.2e-6 * (code + 1) * (point + 1)}\n"
                       for point in range(2) for code in range(8))

    def fake_run(folder, name, text, **_):
        if name == "drift_filter":
            for point, values in networks.items():
                z_vctrl = linear.vctrl_impedance(s, *values)
                z_vtune = linear.filter_impedance(s, *values)
                rows = np.column_stack([frequencies, z_vctrl.real, z_vctrl.imag,
                                        frequencies, z_vtune.real, z_vtune.imag])
                np.savetxt(pathlib.Path(folder) / f"drift_filter{point}.txt", rows)
        return pump_log

    monkeypatch.setattr(drift.spice, "run", fake_run)
    currents, fitted = drift.measure_loop(dict(LOOP_SETTINGS, dir=tmp_path), LOOP_POINTS)
    assert currents[(-40, 1.71)][3] == pytest.approx(4.4e-6)
    assert currents[(125, 1.89)][0] == pytest.approx(2.2e-6)
    assert fitted[(-40, 1.71)]["c3"] == pytest.approx(0.7e-12, rel=1e-3)
    assert fitted[(125, 1.89)]["c3"] == pytest.approx(0.9e-12, rel=1e-3)
