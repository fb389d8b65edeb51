import json
import pathlib
import subprocess
import sys

import numpy as np
import pytest

# Put the project root ahead of benches/, whose model.py would shadow the model package
ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import model  # noqa: E402
from model import params as model_params  # noqa: E402
from model import scenarios  # noqa: E402

VDD = 1.8


def tuning_log(skip=None, fail=None, fine=None):
    lines = ["ngspice banner", "tune 3 0.5"]
    for band in range(model.BANDS):
        for k, vtune in enumerate(model.VTUNE_POINTS):
            if (band, vtune) == skip:
                continue
            frequency = 1.4e9 * 0.92 ** band * (1 + 0.3 * k / 5)
            text = "failed" if (band, vtune) == fail else f"{frequency:.6e}"
            lines.append(f"tune {band} {vtune} {text}")
    for code in fine or ():
        lines.append(f"fine {code} {800e6 * (1 + (code - 64) / 1000):.6e}")
    return "\n".join(lines[:1] + lines[2:])


def test_tuning_table_is_read_in_order():
    print("16 bands at 6 voltages read into a table, band 0 fastest")
    table, fine = model.parse_tuning(tuning_log(), has_fine=False)
    assert table.shape == (16, 6)
    assert table[0, 0] == pytest.approx(1.4e9, rel=1e-6)
    assert table[2, 5] == pytest.approx(1.4e9 * 0.92 ** 2 * 1.3, rel=1e-6)
    assert fine == {}


@pytest.mark.parametrize("damage", [{"skip": (7, 0.92)}, {"fail": (15, 1.2)}])
def test_tuning_table_refuses_a_missing_point(damage):
    print(f"tuning log with {damage} must fail")
    with pytest.raises(model.ModelError):
        model.parse_tuning(tuning_log(**damage), has_fine=False)


def test_tuning_table_refuses_a_garbled_line():
    with pytest.raises(model.ModelError):
        model.parse_tuning(tuning_log() + "\ntune 4 0.64 12e6e", has_fine=False)


def test_fine_scale_needs_every_code():
    print("fine ports present: every fine code must be measured")
    model.parse_tuning(tuning_log(fine=model.FINE_CODES), has_fine=True)
    with pytest.raises(model.ModelError):
        model.parse_tuning(tuning_log(fine=model.FINE_CODES[:-1]), has_fine=True)


def static_log(drop=None, sink_sign=1.0):
    lines = []
    for code in range(model.CODES):
        for level in model.PUMP_POINTS:
            if (code, level) != drop:
                lines.append(f"pump {code} {level} {6.5e-6 * 4 ** (code / 7):.5e} {sink_sign * 6.4e-6 * 4 ** (code / 7):.5e}")
    lines += [f"leak {level} {1e-12 * (k - 1):.3e}" for k, level in enumerate(model.PUMP_POINTS)]
    lines += ["tap 1 0.55", "tap 2 0.85", "tap 3 1.15"]
    return "\n".join(lines)


def test_static_log_is_read():
    print("pump currents, leakage and taps")
    pump, leak, taps = model.parse_static(static_log())
    assert pump[(7, 0.85)][0] == pytest.approx(26e-6, rel=1e-3)
    assert taps == [0.55, 0.85, 1.15]
    assert model.pump_current(pump, 0, 0.85) == pytest.approx(6.45e-6, rel=1e-3)


@pytest.mark.parametrize("damage", [{"drop": (3, 1.2)}, {"sink_sign": -1.0}])
def test_static_log_refuses_damage(damage):
    print(f"static log with {damage} must fail")
    with pytest.raises(model.ModelError):
        model.parse_static(static_log(**damage))


def test_window_bounds_need_every_code():
    log = "\n".join(f"bound {code} {2.4e-9 * (code + 1):.4e} {2.5e-9 * (code + 1):.4e}" for code in range(4))
    assert model.parse_bounds(log)[1] == pytest.approx(4.9e-9)
    with pytest.raises(model.ModelError):
        model.parse_bounds(log.replace("bound 2", "bound 5"))
    with pytest.raises(model.ModelError):
        model.parse_bounds(log + "\nbound 3 failed")


def test_divider_delay_from_two_rates():
    print("a 1.6 ns delay reads 0.35 ns and 0.1 ns modulo 1.25 and 1.5 ns, and resolves to 1.6 ns")
    assert model.resolve_delay([0.35e-9, 0.1e-9], [1.25e-9, 1.5e-9]) == pytest.approx(1.6e-9)
    assert model.resolve_delay([0.41e-9, 0.41e-9], [1.25e-9, 1.75e-9]) == pytest.approx(0.41e-9)
    with pytest.raises(model.ModelError):
        model.resolve_delay([0.2e-9, 0.9e-9], [1.25e-9, 1.75e-9])


def test_clock_to_output():
    print("fb 0.4 ns after every eighth clock edge, with a stray edge during warm-up")
    clock = np.arange(100) * 1.25e-9
    output = np.concatenate([[3.1e-9], clock[24::8] + 0.4e-9])
    assert model.clock_to_output(clock, output, after=30e-9) == pytest.approx(0.4e-9)
    with pytest.raises(model.ModelError):
        model.clock_to_output(clock, output[:2], after=30e-9)


def test_worst_picks_in_both_orders():
    print("the lowest and highest bandwidth are found whichever frequency gives them")
    assert model.worst({"600": 0.9, "800": 1.1, "900": 1.0}, min) == (0.9, "600")
    assert model.worst({"600": 1.1, "800": 1.0, "900": 0.9}, min) == (0.9, "900")
    assert model.worst({"600": 1.1, "800": 1.0, "900": 0.9}, max) == (1.1, "600")
    assert model.worst({"600": 0.9, "800": 1.0, "900": 1.1}, max) == (1.1, "900")


def test_settle_time_of_an_exponential():
    print("a 200 ns exponential enters a 1 % band after 4.6 time constants")
    time = np.linspace(0, 4e-6, 40001)
    signal = 1 - np.exp(-np.clip(time - 0.2e-6, 0, None) / 200e-9)
    settle, final = model.settle_time(time, signal, 0.2e-6, 0.01)
    assert settle == pytest.approx(200e-9 * np.log(100), rel=0.01)
    with pytest.raises(model.ModelError):
        model.settle_time(time, signal + 0.05 * (time > 3.99e-6), 0.2e-6, 0.01)


def test_tuning_voltage_and_gain():
    print("a straight band of 250 MHz/V reaches 800 MHz at 0.8 V")
    table = np.array([[600e6 + 250e6 * (v - 0.0) for v in model.VTUNE_POINTS]] * model.BANDS)
    vtune, kvco = model.tuning_voltage(table, 3, 800e6)
    assert vtune == pytest.approx(0.8, abs=1e-3)
    assert kvco == pytest.approx(250e6, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.tuning_voltage(table, 3, 1e9)


def params_example():
    return {"corner": "tt", "vdd": VDD, "icp": [1e-5] * 8,
            "filter": {"r1": 27e3, "c1": 53e-12, "c2": 1.5e-12, "r3": 20e3, "c3": 0.3e-12},
            "taps": [0.55, 0.85, 1.15]}


def test_parameter_check_refuses_non_numbers(tmp_path):
    print("a non-finite or missing value fails before the file is written")
    params = params_example()
    model.check_params(params)
    params["taps"][1] = float("nan")
    with pytest.raises(model.ModelError):
        model.check_params(params)
    params = params_example()
    params["icp"] = params["icp"][:7]
    with pytest.raises(model.ModelError):
        model.check_params(params)
    params = params_example()
    params["filter"]["c2"] = None
    with pytest.raises(model.ModelError):
        model.check_params(params)
    model.write_params(params_example(), tmp_path / "p.json")
    assert json.loads((tmp_path / "p.json").read_text())["vdd"] == VDD


def test_ac_file_refuses_wrong_columns(tmp_path):
    path = tmp_path / "ac.txt"
    np.savetxt(path, np.ones((20, 3)))
    with pytest.raises(model.ModelError):
        model.read_ac(path)
    with pytest.raises(model.ModelError):
        model.read_ac(tmp_path / "missing.txt")


def monitor_file(path, low_trips, high_trips, vdd=VDD):
    """vctrl up from 0.5 to 1.2 V and back, vlow high below its trip and vhigh high above its."""
    time = np.linspace(0, 116e-6, 11601)
    vctrl = np.interp(time, [0, 5e-6, 60e-6, 116e-6], [0.5, 0.5, 1.2, 0.5])
    rising_half = time < 60e-6
    vlow = np.where(vctrl < np.where(rising_half, low_trips[0], low_trips[1]), vdd, 0.0)
    vhigh = np.where(vctrl > np.where(rising_half, high_trips[0], high_trips[1]), vdd, 0.0)
    np.savetxt(path, np.column_stack([time, vctrl, time, vlow, time, vhigh]))


def test_drift_monitor_thresholds_average_the_hysteresis(tmp_path):
    print("trip points 0.655 up and 0.645 down read 0.650 V; 1.055 and 1.045 read 1.050 V")
    monitor_file(tmp_path / "vmon.txt", (0.655, 0.645), (1.055, 1.045))
    result = model.vmon_thresholds(tmp_path / "vmon.txt", VDD)
    assert result["low_v"] == pytest.approx(0.650, abs=1e-3)
    assert result["high_v"] == pytest.approx(1.050, abs=1e-3)


def test_drift_monitor_that_never_switches_fails(tmp_path):
    monitor_file(tmp_path / "vmon.txt", (0.3, 0.3), (1.055, 1.045))
    with pytest.raises(model.ModelError):
        model.vmon_thresholds(tmp_path / "vmon.txt", VDD)


def test_drift_monitor_with_swapped_outputs_fails(tmp_path):
    monitor_file(tmp_path / "vmon.txt", (1.055, 1.045), (0.655, 0.645))
    with pytest.raises(model.ModelError):
        model.vmon_thresholds(tmp_path / "vmon.txt", VDD)


def test_bench_never_shadows_the_model_package():
    print("import model with benches/ first on sys.path still gives the package")
    code = ("import sys; sys.path.insert(0, 'benches'); import model; from model import linear, trim; "
            "print(hasattr(model, '__path__'), callable(trim.band_search))")
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["True", "True"]


def write_ac(path, f, z_vctrl, z_vtune):
    rows = np.column_stack([f, z_vctrl.real, z_vctrl.imag, f, z_vtune.real, z_vtune.imag])
    np.savetxt(path, rows)


def test_fitted_filter_leaves_out_what_lies_above_half_the_reference(tmp_path):
    print("checking the filter fit on a known network bent by 5 % above 25 MHz")
    from model import linear
    values = {"r1": 27e3, "c1": 53e-12, "c2": 1.5e-12, "r3": 20e3, "c3": 0.7e-12}
    f = np.logspace(4, 8, 161)
    s = 2j * np.pi * f
    z_vctrl = linear.vctrl_impedance(s, *values.values())
    z_vtune = linear.filter_impedance(s, *values.values()) * np.where(f > 25e6, 1.05, 1.0)
    path = tmp_path / "filter.txt"
    write_ac(path, f, z_vctrl, z_vtune)
    network, misfit = model.fitted_filter(*model.read_ac(path))
    assert misfit < 1e-3
    for key, value in values.items():
        assert network[key] == pytest.approx(value, rel=1e-3)
    # taken over the whole run the bend makes the fit miss
    with pytest.raises(model.ModelError):
        model.fitted_filter(*model.read_ac(path), f_max_hz=1e9)
    # too few points in the loop's band
    write_ac(path, f[f > 20e6], z_vctrl[f > 20e6], z_vtune[f > 20e6])
    with pytest.raises(model.ModelError):
        model.fitted_filter(*model.read_ac(path))


def test_startup_figures_become_parameters():
    print("startup figures in us and percent become seconds and a signed fraction")
    result = model.startup_parameters({"en_us": 1.25, "fine_us": 0.8, "release_pct": -0.04, "f_en_mhz": 800.0})
    assert result == {"oscillator_start_s": pytest.approx(1.25e-6), "oscillator_fine_settle_s": pytest.approx(0.8e-6),
                      "oscillator_release_step": pytest.approx(-4e-4)}
    assert model.startup_parameters({"en_us": 0.8, "fine_us": 1.25, "release_pct": 0.04})["oscillator_release_step"] > 0


@pytest.mark.parametrize("damage", [
    {"en_us": None}, {"fine_us": "0.8"}, {"release_pct": float("nan")}, {"en_us": 0.0},
    {"fine_us": -0.5}, {"en_us": True},
])
def test_startup_figures_refuse_damage(damage):
    print(f"refusing startup figures with {damage}")
    figures = {"en_us": 1.25, "fine_us": 0.8, "release_pct": -0.04}
    figures.update(damage)
    with pytest.raises(model.ModelError):
        model.startup_parameters(figures)
    del figures[next(iter(damage))]
    with pytest.raises(model.ModelError):
        model.startup_parameters(figures)


def test_startup_parameters_pass_the_parameter_check():
    print("the three start-up keys reach the checked parameters")
    table = json.loads((ROOT / "tests" / "cases" / "model_params.json").read_text())
    table.update(model.startup_parameters({"en_us": 1.25, "fine_us": 0.8, "release_pct": -0.04}))
    checked = model_params.check(table)
    assert checked["oscillator_start_s"] == pytest.approx(1.25e-6)
    assert checked["oscillator_release_step"] == pytest.approx(-4e-4)


def test_worst_relock_over_gap_positions_in_both_orders():
    print("the slowest relock is kept with its gap position, whichever order the runs come in")
    runs = {2e-6: {"relock_us": 2.96, "unlock_flag_us": 0.28}, 12.4e-6: {"relock_us": 3.6, "unlock_flag_us": 0.26},
            22.8e-6: {"relock_us": 3.1, "unlock_flag_us": 0.3}}
    for order in (list(runs), list(reversed(runs))):
        result = scenarios.worst_relock({position: runs[position] for position in order})
        assert result["relock_us"] == 3.6 and result["relock_us_at_s"] == 12.4e-6
        assert result["unlock_flag_us"] == 0.3 and result["unlock_flag_us_at_s"] == 22.8e-6


def test_worst_relock_refuses_a_run_that_never_relocks():
    print("a gap after which the loop never relocks gives no figure, and no runs is an error")
    result = scenarios.worst_relock({2e-6: {"relock_us": 2.96, "unlock_flag_us": 0.28},
                                     12.4e-6: {"relock_us": None, "unlock_flag_us": 0.26}})
    assert result["relock_us"] is None
    assert result["unlock_flag_us"] == 0.28
    with pytest.raises(scenarios.ScenarioError):
        scenarios.worst_relock({})


def test_gap_positions_cover_the_spread_period():
    print("at least three gap positions, spread over the 32 kHz period")
    positions = scenarios.GAP_AFTER_LOCK_S
    assert len(positions) >= 3
    assert max(positions) - min(positions) > 0.6 * scenarios.SPREAD_PERIOD_S
    assert all(0 <= p <= scenarios.SPREAD_PERIOD_S for p in positions)
    with pytest.raises(scenarios.ScenarioError):
        scenarios.run("tests/cases/model_params.json", "relock_spread", 800.0, gap_after_lock_s=None)


def test_tuning_deck_reads_the_settled_oscillator():
    print("the tuning deck holds settle high and reads four periods from the tenth edge")
    deck = model.tuning_deck({"header": "h.spice", "netlist": "n.spice", "vdd": 1.8}, has_fine=True)
    assert "v_settle settle_src 0 1.8" in deck
    assert "v_en en_src 0 1.8" in deck
    assert deck.count("rise=10") == deck.count("rise=14") == 2 * (model.BANDS * 6 + len(model.FINE_CODES))
    assert "rise=3\n" not in deck and "rise=7\n" not in deck
    assert "vtune ib_vco en settle" in deck


def partial_tuning_log(bands, vtune_points, extra=""):
    lines = ["ngspice banner"]
    for band in bands:
        for k, vtune in enumerate(vtune_points):
            lines.append(f"tune {band} {vtune} {1.4e9 * 0.92 ** band * (1 + 0.1 * k):.6e}")
    return "\n".join(lines) + extra


def test_partial_tuning_table_keeps_other_bands_empty():
    print("bands 3 and 9 at one tap voltage: their rows filled, the rest NaN")
    table, fine = model.parse_tuning(partial_tuning_log((3, 9), (0.8485,)), True, (3, 9), (0.8485,), ())
    assert table.shape == (16, 1)
    assert table[9, 0] == pytest.approx(1.4e9 * 0.92 ** 9, rel=1e-6)
    assert table[3, 0] > table[9, 0]
    assert np.all(np.isnan(np.delete(table, [3, 9], axis=0)))
    assert fine == {}


@pytest.mark.parametrize("log", [partial_tuning_log((3,), (0.8485,)), partial_tuning_log((3, 9, 10), (0.8485,)),
                                 partial_tuning_log((3, 9), (0.8485,), "\ntune 9 0.5 1e9")])
def test_partial_tuning_table_refuses_missing_or_extra_points(log):
    print("a band asked for and not measured, or a band or voltage not asked for, fails")
    with pytest.raises(model.ModelError):
        model.parse_tuning(log, True, (3, 9), (0.8485,), ())


def test_partial_tuning_deck_holds_only_the_points_asked_for():
    print("two bands at six voltages and no fine codes: 12 points, the slower band started lower")
    settings = {"header": "h.spice", "netlist": "n.spice", "vdd": 1.8}
    deck = model.tuning_deck(settings, True, (7, 10), model.VTUNE_POINTS, ())
    assert deck.count("rise=10") == 2 * 12
    assert "echo \"tune 10 1.2 $&freq\"" in deck and "echo \"fine" not in deck
    assert "set f_low = 0.3e9" in deck
    assert "let f_next_low = 0.5625 * $f_low" in deck


def test_static_deck_at_some_codes_without_leakage():
    print("pump at codes 0 and 5 only, no leakage points, taps still read")
    settings = {"header": "h.spice", "netlist": "n.spice", "vdd": 1.8}
    deck = model.static_deck(settings, True, codes=(0, 5), leakage=False)
    assert deck.count("echo \"pump ") == 2 * len(model.PUMP_POINTS)
    assert "leak" not in deck and deck.count("echo \"tap ") == 3
    log = "\n".join(line for line in static_log().splitlines()
                    if line.startswith(("pump 0 ", "pump 5 ", "tap")))
    pump, leak, taps = model.parse_static(log, codes=(0, 5), leakage=False)
    assert sorted({code for code, _ in pump}) == [0, 5] and leak == {} and taps == [0.55, 0.85, 1.15]

    print("a code missing, a code not asked for, or leakage lines where none were asked for, fail")
    for codes, text in (((0, 5, 6), log), ((0,), log), ((0, 5), log + "\nleak 0.85 1e-12")):
        with pytest.raises(model.ModelError):
            model.parse_static(text, codes=codes, leakage=False)


def test_calibration_from_a_callable_matches_the_table():
    print("calibrate_from on the table's splines picks the band and code of calibrate, and reads few bands")
    table, _ = model.parse_tuning(tuning_log(), has_fine=False)
    taps = [0.55, 0.85, 1.15]
    for target, n in model.TARGETS.items():
        visited = set()

        def frequency_at(band, vtune):
            visited.add(band)
            return float(model.spline_of(table, band)(vtune))

        assert model.calibrate_from(frequency_at, taps, target, n) == model.calibrate(table, taps, target, n)
        assert len(visited) <= 7

    print("the band search climbs to slower bands for a lower target")
    band_600 = model.calibrate(table, taps, 600e6, 12)[0]
    band_900 = model.calibrate(table, taps, 900e6, 18)[0]
    assert band_600 > band_900


def test_operating_points_leave_the_oscillator_out():
    print("pump, leakage and taps without the oscillator: no ring, no band or fine inputs, no AC run")
    settings = {"header": "h.spice", "netlist": "n.spice", "vdd": 1.8}
    deck = model.static_deck(settings, True, oscillator=False)
    assert "xvco" not in deck and " vco\n" not in deck and "outp" not in deck
    assert "v_settle" not in deck and "v_b0" not in deck and "v_fine0" not in deck
    assert "ac dec" not in deck and "wrdata" not in deck
    assert "xdl_vco ib_vco ib_vco" in deck and "xlpf vctrl vtune fa0 fa1" in deck
    assert deck.count("echo \"pump ") == model.CODES * len(model.PUMP_POINTS)
    assert deck.count("echo \"leak ") == len(model.PUMP_POINTS) and deck.count("echo \"tap ") == 3
    pump, leak, taps = model.parse_static(static_log())
    assert taps == [0.55, 0.85, 1.15] and len(pump) == model.CODES * len(model.PUMP_POINTS)


def test_filter_run_keeps_the_oscillator_and_reads_nothing_else():
    print("the AC run holds the oscillator on vtune and no operating point of its own")
    deck = model.static_deck({"header": "h.spice", "netlist": "n.spice", "vdd": 1.8}, True,
                             codes=(), leakage=False, taps=False)
    assert "xvco vtune ib_vco en settle b0 b1 b2 b3 fine0" in deck and "xdl_vco" not in deck
    assert "ac dec 40 10k 100meg\nwrdata model_filter.txt v(vctrl) v(vtune)" in deck
    assert "echo" not in deck and "\nop\n" not in deck and "alter vheld" not in deck

    print("pump_at 5 and 0.5 V sets cp0 and cp2 high, cp1 low and the held node, all before the AC run")
    deck = model.static_deck({"header": "h.spice", "netlist": "n.spice", "vdd": 1.8}, True,
                             codes=(), leakage=False, taps=False, pump_at=(5, 0.5))
    assert ("alter v_cp0 dc = 1.8\nalter v_cp1 dc = 0\nalter v_cp2 dc = 1.8\nalter vheld dc = 0.5\n"
            "ac dec 40 10k 100meg") in deck


def fine_section(deck):
    return deck[deck.index("alter v_b0 dc = 0\nalter v_b1 dc = 0\nalter v_b2 dc = 0\nalter v_b3 dc = 1.8\n"
                           "alter vt dc = 0.85"):]


def test_fine_codes_stop_by_the_reading_before():
    print("the first fine code stops by band 8 at its lowest vtune, each later code by the code before it")
    settings = {"header": "h.spice", "netlist": "n.spice", "vdd": 1.8}
    deck = model.tuning_deck(settings, True, range(8, 16), fine_codes=model.FINE_CODES)
    band_8 = deck.index("echo \"tune 8 0.5 $&freq\"")
    saved = deck.index("set f_fine_stop = \"$f_here\"")
    assert band_8 < saved < deck.index("echo \"tune 8 0.64 $&freq\"")
    assert deck.count("set f_fine_stop") == 1
    fine = fine_section(deck)
    assert fine.count("set f_stop = \"$f_fine_stop\"") == 1
    assert fine.index("set f_stop = \"$f_fine_stop\"") < fine.index("echo \"fine 0 ")
    assert "set f_stop = \"$f_low\"" not in fine

    print("every fine code keeps the 2.5 GHz bound on its time step and its retry from 0.3 GHz")
    assert fine.count("set f_up = 2.5e9") == len(model.FINE_CODES) + 1
    assert "set f_low = 0.3e9" in fine and "set f_low = \"" not in fine

    print("without band 8 in the deck the fine codes start from f_low")
    alone = fine_section(model.tuning_deck(settings, True, (), fine_codes=model.FINE_CODES))
    assert "f_fine_stop" not in alone and alone.count("set f_stop = \"$f_low\"") == 1
