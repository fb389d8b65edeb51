"""Tests of the start-up bench's measurements"""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import startup  # noqa: E402
from benches.spice import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8
STEP = 10e-12
F0 = 800e6


def outputs(time, frequency):
    """Differential ring outputs whose instantaneous frequency is the given array."""
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))))
    swing = 0.5 * np.sin(2 * math.pi * phase)
    return 0.9 + swing, 0.9 - swing


def level(time, changes):
    """Logic level in volts that steps at each (time, level) with a 100 ps edge."""
    wave = np.full_like(time, changes[0][1] * VDD)
    for when, value in changes[1:]:
        ramp = np.clip((time - when) / 100e-12, 0, 1)
        wave = np.where(time >= when, wave + (value * VDD - wave) * ramp, wave)
    return wave


def exponential_start(time, start, tau, deficit):
    """Frequency that starts at start, deficit below F0, and rises with time constant tau."""
    running = time >= start
    frequency = np.zeros_like(time)
    frequency[running] = F0 * (1 - deficit * np.exp(-(time[running] - start) / tau))
    return frequency


def expected_settling(tau, deficit, tolerance=startup.TOLERANCE):
    return tau * math.log(deficit / tolerance)


# Cycle frequencies

def test_cycle_frequencies_known_answer():
    print("reading a constant 800 MHz pair cycle by cycle")
    time = np.arange(0, 50e-9, STEP)
    positive, negative = outputs(time, np.full_like(time, F0))
    ends, frequencies = startup.cycle_frequencies(time, positive, negative)
    assert frequencies == pytest.approx(F0, rel=1e-4)
    assert np.diff(ends) == pytest.approx(1 / F0, rel=1e-4)


def test_cycle_frequencies_flat_output_fails():
    print("a ring that never starts must fail")
    time = np.arange(0, 50e-9, STEP)
    with pytest.raises(BenchError):
        startup.cycle_frequencies(time, np.full_like(time, 0.9), np.full_like(time, 0.9))


def test_cycle_frequencies_non_numbers_fail():
    print("a waveform with non-numbers must fail")
    time = np.arange(0, 50e-9, STEP)
    positive, negative = outputs(time, np.full_like(time, F0))
    positive[100] = np.nan
    with pytest.raises(BenchError):
        startup.cycle_frequencies(time, positive, negative)


# Settling time

def test_settling_time_known_answer():
    tau, deficit, start = 0.3e-6, 0.2, 0.2e-6
    print(f"exponential start, tau {tau * 1e6} us, {deficit * 100:.0f} % low")
    time = np.arange(0, 3e-6, STEP)
    frequency = exponential_start(time, start, tau, deficit)
    ends, frequencies = startup.cycle_frequencies(time, *outputs(time, frequency))
    settled = startup.settled_frequency(ends, frequencies, time[-1], drift_bound=1e-3)
    assert settled == pytest.approx(F0, rel=1e-4)
    found = startup.settling_time(ends, frequencies, settled, start, time[-1])
    # within two cycles of the closed form, far from half or twice it
    assert found == pytest.approx(expected_settling(tau, deficit), abs=2.5e-9)


def test_settling_time_from_the_right_start():
    print("the time is counted from the start given, not from zero")
    tau, deficit = 0.3e-6, 0.2
    time = np.arange(0, 3e-6, STEP)
    early = startup.cycle_frequencies(time, *outputs(time, exponential_start(time, 0.2e-6, tau, deficit)))
    late = startup.cycle_frequencies(time, *outputs(time, exponential_start(time, 0.6e-6, tau, deficit)))
    first = startup.settling_time(*early, F0, 0.2e-6, time[-1])
    second = startup.settling_time(*late, F0, 0.6e-6, time[-1])
    assert first == pytest.approx(second, abs=2.5e-9)


def test_settling_time_judges_the_rest_of_the_run():
    print("a late excursion outside the band moves the settling time to it")
    time = np.arange(0, 3e-6, STEP)
    frequency = np.full_like(time, F0)
    frequency[(time > 1.5e-6) & (time < 1.52e-6)] = 0.98 * F0
    ends, frequencies = startup.cycle_frequencies(time, *outputs(time, frequency))
    found = startup.settling_time(ends, frequencies, F0, 0.0, time[-1])
    assert found == pytest.approx(1.52e-6, abs=2.5e-9)


def test_settling_time_undecided_fails():
    print("a ring still outside the band near the end must fail")
    tau, deficit = 1.0e-6, 0.2
    time = np.arange(0, 3e-6, STEP)
    frequency = exponential_start(time, 0.2e-6, tau, deficit)
    ends, frequencies = startup.cycle_frequencies(time, *outputs(time, frequency))
    with pytest.raises(BenchError):
        startup.settling_time(ends, frequencies, F0, 0.2e-6, time[-1])


def test_settled_frequency_still_moving_fails():
    print("a frequency that still drifts at the end is not settled")
    time = np.arange(0, 2e-6, STEP)
    frequency = F0 * (1 + 0.01 * time / time[-1])
    ends, frequencies = startup.cycle_frequencies(time, *outputs(time, frequency))
    with pytest.raises(BenchError):
        startup.settled_frequency(ends, frequencies, time[-1])


def test_window_frequency_too_few_cycles_fails():
    print("a window with too few cycles must fail")
    time = np.arange(0, 1e-6, STEP)
    ends, frequencies = startup.cycle_frequencies(time, *outputs(time, np.full_like(time, F0)))
    with pytest.raises(BenchError):
        startup.window_frequency(ends, frequencies, 0.5e-6, 0.505e-6)


# Release step and worst pick

@pytest.mark.parametrize("step", [5e-4, -5e-4])
def test_release_step_sign(step):
    print(f"release step of {step * 100:+.3f} %")
    time = np.arange(0, 2e-6, STEP)
    release = 1e-6
    frequency = np.where(time < release + 20e-9, F0, F0 * (1 + step))
    ends, frequencies = startup.cycle_frequencies(time, *outputs(time, frequency))
    assert startup.release_step(ends, frequencies, release) == pytest.approx(step, abs=2e-5)


def test_worst_release_both_orders():
    print("the larger magnitude is kept, whatever its order or sign")
    assert startup.worst_release([2e-4, -5e-4]) == -5e-4
    assert startup.worst_release([-5e-4, 2e-4]) == -5e-4
    assert startup.worst_release([5e-4, -2e-4]) == 5e-4
    assert startup.worst_release([-2e-4, 5e-4]) == 5e-4
    with pytest.raises(BenchError):
        startup.worst_release([])


# Whole runs

def en_run(tau=0.12e-6, deficit=0.2, release_step=2e-4, step=STEP):
    plan, release, stop, _ = startup.en_plan(check=False)
    time = np.arange(0, stop, step)
    frequency = exponential_start(time, startup.EN_AT, tau, deficit)
    frequency = np.where(time >= release + 20e-9, frequency * (1 + release_step), frequency)
    positive, negative = outputs(time, frequency)
    waves = {"outp": positive, "outn": negative, "en": level(time, plan["en"]),
             "settle": level(time, plan["settle"]), "pfg": np.zeros_like(time), "vcasf": np.zeros_like(time)}
    return time, waves


def test_en_figures_known_answer():
    print("en run: exponential start and a +0.02 % release step")
    tau, deficit = 0.12e-6, 0.2
    time, waves = en_run(tau, deficit)
    figures = startup.en_figures(time, waves, VDD, check=False)
    assert figures["en_s"] == pytest.approx(expected_settling(tau, deficit), abs=2.5e-9)
    assert figures["release_step"] == pytest.approx(2e-4, abs=2e-5)
    assert figures["settled_hz"] == pytest.approx(F0, rel=1e-4)


def test_fine_figures_known_answer():
    print("fine run: settle falls, then rises with a 9 % step that settles with tau 0.1 us")
    plan, release, step, stop = startup.fine_plan_run()
    time = np.arange(0, stop, STEP)
    top = 1.09 * F0
    frequency = exponential_start(time, startup.EN_AT, 0.03e-6, 0.2) * 1.09
    frequency = np.where(time >= release + 20e-9, frequency * (1 - 3e-4), frequency)
    after = time >= step
    frequency[after] = F0 * (1 + (top * (1 - 3e-4) / F0 - 1) * np.exp(-(time[after] - step) / 0.1e-6))
    positive, negative = outputs(time, frequency)
    waves = {"outp": positive, "outn": negative, "en": level(time, plan["en"]),
             "settle": level(time, plan["settle"]), "pfg": np.zeros_like(time), "vcasf": np.zeros_like(time)}
    figures = startup.fine_figures(time, waves, VDD)
    deficit = top * (1 - 3e-4) / F0 - 1
    assert figures["fine_s"] == pytest.approx(expected_settling(0.1e-6, deficit), abs=2.5e-9)
    assert figures["release_step"] == pytest.approx(-3e-4, abs=2e-5)
    assert figures["settled_hz"] == pytest.approx(F0, rel=1e-4)


def test_fine_figures_swapped_settle_edges_fail():
    print("a settle that rises before it falls is not the fine run")
    plan, release, step, stop = startup.fine_plan_run()
    time = np.arange(0, stop, STEP)
    positive, negative = outputs(time, np.full_like(time, F0))
    swapped = [(0.0, 0), (release, 1), (step, 0)]
    waves = {"outp": positive, "outn": negative, "en": level(time, plan["en"]),
             "settle": level(time, swapped), "pfg": np.zeros_like(time), "vcasf": np.zeros_like(time)}
    with pytest.raises(BenchError):
        startup.fine_figures(time, waves, VDD)


# Filtered nodes

def check_run(excursions, sensitivities):
    """Check run whose nodes step at release and at their kicks, with the frequency following them."""
    plan, release, stop, kicks = startup.en_plan(check=True)
    time = np.arange(0, stop, STEP)
    frequency = np.full_like(time, F0)
    waves = {"en": level(time, plan["en"]), "settle": level(time, plan["settle"])}
    kick_volts = 5e-3
    for (node, when, _), excursion, sensitivity in zip(kicks, excursions, sensitivities):
        voltage = np.full_like(time, 0.5)
        # a bump after release that decays back, peaking at the excursion
        after = time > release
        voltage[after] += excursion * np.exp(-(time[after] - release - 1e-6) ** 2 / (0.3e-6) ** 2)
        voltage[time > when] += kick_volts
        frequency *= 1 + sensitivity * (voltage - 0.5)
        waves[node] = voltage
    waves["outp"], waves["outn"] = outputs(time, frequency)
    return time, waves, release


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_node_check_known_answer_both_orders(order):
    excursions = [0.4e-3, 1.5e-3]
    sensitivities = [-0.5, 0.8]
    excursions = [excursions[k] for k in order]
    sensitivities = [sensitivities[k] for k in order]
    print(f"filtered nodes with excursions {excursions} V and sensitivities {sensitivities} per V")
    time, waves, release = check_run(excursions, sensitivities)
    ends, frequencies = startup.cycle_frequencies(time, waves["outp"], waves["outn"])
    figures = startup.node_check(time, waves, ends, frequencies, release)
    shares = []
    for node, excursion, sensitivity in zip(startup.FILTERED_NODES, excursions, sensitivities):
        assert figures[f"{node}_excursion_v"] == pytest.approx(excursion, rel=0.02)
        assert figures[f"{node}_sensitivity_per_v"] == pytest.approx(sensitivity, rel=0.05)
        shares.append(excursion * abs(sensitivity) / startup.NODE_BUDGET)
    assert figures["node_share"] == pytest.approx(max(shares), rel=0.06)


def test_node_sensitivity_without_a_kick_fails():
    print("a kick that does not move its node must fail")
    time = np.arange(0, 2e-6, STEP)
    ends, frequencies = startup.cycle_frequencies(time, *outputs(time, np.full_like(time, F0)))
    with pytest.raises(BenchError):
        startup.node_sensitivity(time, np.full_like(time, 0.5), ends, frequencies, 1e-6, 1.1e-6)


# Files

def test_missing_run_fails(tmp_path):
    print("a run file that is not there must fail")
    with pytest.raises(ValueError):
        startup.read_run(tmp_path, "startup_en")


def test_garbled_run_fails():
    print("a truncated wrdata file must fail")
    with pytest.raises(ValueError):
        startup.read_run(CASES, "startup_garbled")


def test_deck_holds_the_plan():
    print("the en deck raises en once and drops settle once")
    settings = {"vdd": VDD, "header": "header.spice", "netlist": "netlist.spice"}
    plan, release, stop, kicks = startup.en_plan(check=True)
    deck = startup.startup_deck(settings, "startup_en", plan, stop, kicks)
    assert "xvco vtune ib_vco en settle" in deck
    assert deck.count("i_kick_") == len(startup.FILTERED_NODES)
    assert f"{startup.EN_AT:.6e}" in deck
    assert f"{release:.6e}" in deck


@pytest.mark.parametrize("check, stop", [(False, 2.01e-6), (True, 4.66e-6)])
def test_en_run_stops_just_past_its_last_window(check, stop):
    print(f"the en run with check {check} stops {startup.TAIL * 1e9:g} ns past its last reading window")
    plan, release, found, kicks = startup.en_plan(check)
    assert found == pytest.approx(stop, abs=1e-12)
    last = kicks[-1][1] + startup.KICK if check else release
    assert found - (last + startup.RELEASE_SKIP + startup.RELEASE_WINDOW) == pytest.approx(startup.TAIL, abs=1e-12)
    assert startup.TAIL * 400e6 >= 4


def test_check_run_cut_inside_its_last_window_fails():
    print("a check run that ends before the last kick's window closes must fail")
    time, waves, release = check_run([0.4e-3, 1.5e-3], [-0.5, 0.8])
    keep = time <= time[-1] - 2 * startup.TAIL
    time = time[keep]
    waves = {name: wave[keep] for name, wave in waves.items()}
    ends, frequencies = startup.cycle_frequencies(time, waves["outp"], waves["outn"])
    with pytest.raises(BenchError):
        startup.node_check(time, waves, ends, frequencies, release)


# Whole bench on written runs

def fine_run(step=20e-12):
    plan, release, change, stop = startup.fine_plan_run()
    time = np.arange(0, stop, step)
    frequency = np.full_like(time, 1.09 * F0)
    after = time >= change
    frequency[after] = F0 * (1 + 0.09 * np.exp(-(time[after] - change) / 0.1e-6))
    positive, negative = outputs(time, frequency)
    return time, {"outp": positive, "outn": negative, "en": level(time, plan["en"]),
                  "settle": level(time, plan["settle"]), "pfg": np.zeros_like(time),
                  "vcasf": np.zeros_like(time)}


def write_run(folder, name, time, waves):
    columns = []
    for column in startup.COLUMNS:
        columns += [time, waves[column]]
    np.savetxt(folder / f"{name}.txt", np.column_stack(columns), fmt="%.10e")


def fake_simulator(runs):
    def run(folder, name, deck):
        assert f"* {name}" in deck
        write_run(pathlib.Path(folder), name, *runs[name])
        return ""
    return run


def test_measure_reports_every_figure(tmp_path, monkeypatch):
    print("whole bench on an exponential en start and a 9 % fine step")
    runs = {"startup_en": en_run(0.12e-6, 0.2, release_step=-4e-4, step=20e-12), "startup_fine": fine_run()}
    monkeypatch.setattr(startup.spice, "run", fake_simulator(runs))
    reported = []
    settings = {"vdd": VDD, "header": "header.spice", "netlist": "netlist.spice", "corner": "ss"}
    figures = startup.measure(settings, tmp_path, report=lambda name, value: reported.append(name))
    assert figures["en_us"] == pytest.approx(expected_settling(0.12e-6, 0.2) * 1e6, abs=3e-3)
    assert figures["fine_us"] == pytest.approx(expected_settling(0.1e-6, 0.09) * 1e6, abs=3e-3)
    assert figures["release_pct"] == pytest.approx(-0.04, abs=3e-3)
    assert reported[:2] == ["fine_us", "f_fine_mhz"]
    assert "en_us" in reported and "release_pct" in reported


def test_measure_keeps_fine_figures_when_en_is_undecided(tmp_path, monkeypatch):
    print("an en start still rising at release fails after the fine figures are reported")
    runs = {"startup_en": en_run(1.0e-6, 0.3, step=20e-12), "startup_fine": fine_run()}
    monkeypatch.setattr(startup.spice, "run", fake_simulator(runs))
    reported = []
    settings = {"vdd": VDD, "header": "header.spice", "netlist": "netlist.spice", "corner": "ss"}
    with pytest.raises(BenchError):
        startup.measure(settings, tmp_path, report=lambda name, value: reported.append(name))
    assert reported == ["fine_us", "f_fine_mhz"]


def test_print_figure_names_and_units(capsys):
    print("figures print behind their prefix, the release both absolute and signed, volts in mV")
    startup.print_figure("release_pct", -0.04, prefix="startup_")
    startup.print_figure("pfg_excursion_v", 0.25e-3, prefix="startup_")
    startup.print_figure("pfg_sensitivity_per_v", 7.0, prefix="startup_")
    startup.print_figure("en_us", 0.88)
    lines = capsys.readouterr().out.splitlines()
    assert [line for line in lines if "=" in line] == [
        "startup_release_pct = 0.04000", "startup_release_signed_pct = -0.04000",
        "startup_pfg_excursion_mv = 0.25000", "startup_pfg_sensitivity_pct_per_mv = 0.70000",
        "en_us = 0.88"]
