"""Known-answer tests of the divider and realign measurements."""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import divider  # noqa: E402
import realign  # noqa: E402

CLOCK = 1e-9


def square(edges_up, edges_down, stop, step=1e-12, vdd=1.8, edge=40e-12):
    """A trapezoidal logic waveform from lists of rise and fall times."""
    time = np.arange(0.0, stop, step)
    level = np.zeros_like(time)
    events = sorted([(t, 1) for t in edges_up] + [(t, 0) for t in edges_down])
    state = 0.0
    for when, target in events:
        ramp = np.clip((time - when) / edge + 0.5, 0, 1)
        level = np.where(time >= when - edge / 2, state + (target - state) * ramp, level)
        state = float(target)
    return time, vdd * level


def chain(ratios, start=5.3e-9, clock=CLOCK):
    """fb rises after the given ratios of clock periods, falls six clocks before each rise."""
    rises = [start]
    for ratio in ratios:
        rises.append(rises[-1] + ratio * clock)
    rises = np.array(rises)
    falls = rises[1:] - 6 * clock
    return rises, falls


def test_crossings_direction_and_time():
    print("crossings: a 1 V/ns ramp up and down crosses 0.9 V at known times")
    time = np.linspace(0, 4e-9, 4001)
    voltage = np.interp(time, [0, 1.8e-9, 2.2e-9, 4e-9], [0, 1.8, 1.8, 0])
    up = divider.crossings(time, voltage, 0.9)
    down = divider.crossings(time, voltage, 0.9, rising=False)
    assert up == pytest.approx([0.9e-9], abs=1e-13)
    assert down == pytest.approx([3.1e-9], abs=1e-13)


def test_crossings_rejects_mismatched_arrays():
    print("crossings: unequal arrays fail")
    with pytest.raises(divider.BenchError):
        divider.crossings([0, 1, 2], [0, 1], 0.5)


def test_periods_count_clock_edges():
    print("periods: 16 and 9 clocks between fb edges")
    clk = np.arange(0, 40) * CLOCK + 0.05e-9
    fb = np.array([0.3e-9, 16.3e-9, 25.3e-9])
    assert divider.periods_in_clocks(fb, clk).tolist() == [16, 9]


def test_periods_need_two_edges():
    print("periods: a single fb edge fails")
    with pytest.raises(divider.BenchError):
        divider.periods_in_clocks([1e-9], np.arange(10) * CLOCK)


def test_ratio_errors_zero_for_right_latency():
    print("ratio errors: periods follow the captures two cycles later")
    ratios = [16, 16, 9, 22, 12, 31, 8, 18]
    captured = ratios[2:] + [18, 18]
    rises, falls = chain(ratios)
    clk = np.arange(0, 200) * CLOCK + 0.1e-9
    errors, judged, periods, expected = divider.ratio_errors(rises, falls, clk, np.array(captured), skip=2)
    assert periods.tolist() == ratios
    assert errors == 0
    assert judged == len(ratios) - 2


def test_ratio_errors_counts_a_wrong_period_and_a_wrong_latency():
    print("ratio errors: one period off by one clock, then every change misread one cycle late")
    ratios = [16, 16, 9, 22, 12, 31, 8, 18]
    captured = np.array(ratios[2:] + [18, 18])
    wrong = list(ratios)
    wrong[4] = 13
    rises, falls = chain(wrong)
    clk = np.arange(0, 200) * CLOCK + 0.1e-9
    errors, *_ = divider.ratio_errors(rises, falls, clk, captured, skip=2)
    assert errors == 1
    rises, falls = chain(ratios)
    late, *_ = divider.ratio_errors(rises, falls, clk, captured, skip=3, latency=3)
    assert late >= 4


def test_ratio_errors_fail_without_captures():
    print("ratio errors: a judged period with no capture fails")
    ratios = [16, 16, 9, 22]
    rises, falls = chain(ratios)
    clk = np.arange(0, 100) * CLOCK + 0.1e-9
    with pytest.raises(divider.BenchError):
        divider.ratio_errors(rises, falls[:1], clk, np.array([9]), skip=0)


def test_sampled_ratios_read_lsb_first():
    print("sampled ratios: 22 then 9 on n[4:0]")
    stop = 10e-9
    time = np.linspace(0, stop, 1001)
    values = np.where(time < 5e-9, 22, 9)
    bits = [1.8 * ((values >> k) & 1) for k in range(5)]
    assert divider.sampled_ratios(time, bits, [2e-9, 7e-9], 0.9).tolist() == [22, 9]


def test_sampled_ratios_outside_run_fail():
    print("sampled ratios: a sample after the end fails")
    time = np.linspace(0, 1e-9, 11)
    bits = [np.zeros(11)] * 5
    with pytest.raises(divider.BenchError):
        divider.sampled_ratios(time, bits, [2e-9], 0.9)


def test_mean_power_known_answers():
    print("power: 1 mA flat and a 0 to 2 mA ramp at 1.8 V")
    time = np.linspace(0, 10e-9, 101)
    assert divider.mean_power(time, np.full(101, 1e-3), 1.8, 2e-9, 6e-9) == pytest.approx(1.8e-3)
    ramp = time / 10e-9 * 2e-3
    assert divider.mean_power(time, ramp, 1.8, 0.0, 10e-9) == pytest.approx(1.8e-3)
    assert divider.mean_power(time, ramp, 1.8, 5e-9, 10e-9) == pytest.approx(1.8 * 1.5e-3)


def test_mean_power_window_outside_fails():
    print("power: a window past the run fails")
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(divider.BenchError):
        divider.mean_power(time, np.ones(11), 1.8, 0.5e-9, 2e-9)


def test_read_table_rejects_missing_and_garbled(tmp_path):
    print("read table: missing file, wrong columns and text all fail")
    with pytest.raises(divider.BenchError):
        divider.read_table(tmp_path / "none.txt", ["a"])
    good = tmp_path / "good.txt"
    np.savetxt(good, np.column_stack([np.arange(20), np.arange(20), np.arange(20), np.ones(20)]))
    time, wave = divider.read_table(good, ["a", "b"])
    assert wave["b"][3] == 1
    with pytest.raises(divider.BenchError):
        divider.read_table(good, ["a"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1 x\n" * 10)
    with pytest.raises(divider.BenchError):
        divider.read_table(garbled, ["a"])


def test_top_rate_unknown_corner_fails():
    print("top rate: an unknown corner fails")
    assert divider.top_rate_mhz({"corner": "ss", "process": "ss"}) == 1600
    with pytest.raises(divider.BenchError):
        divider.top_rate_mhz({"corner": "xx", "process": "yy"})


def test_state_table_steps_and_holds():
    print("state table: 9 then 22, the last state holds")
    lines = divider.state_table([9, 22]).splitlines()
    assert "0 1s 0s 0s 1s 0s 0 -> 1" in lines
    assert "1 0s 1s 1s 0s 1s 1 -> 1" in lines


def test_restart_delays_known_answer():
    print("realign: fb 150 ps past N clocks after E3, and a lead time of 7 ns")
    ref = np.arange(0, 10) * 20e-9 + 1e-9
    realign_rise = np.array([ref[2] + 0.3e-9])
    fb = np.array([realign_rise[0] + 7e-9, ref[4] + 12 * CLOCK + 150e-12, ref[4] + 30e-9])
    delays, leads = realign.restart_delays(ref, fb, realign_rise, 12, CLOCK)
    assert delays == pytest.approx([150e-12], abs=1e-15)
    assert leads == pytest.approx([7e-9], abs=1e-15)


def test_restart_delays_restart_on_wrong_edge_shows():
    print("realign: a divider that restarted on E2 reads 7.85 ns early at N = 12")
    ref = np.arange(0, 10) * 20e-9 + 1e-9
    realign_rise = np.array([ref[2] + 0.3e-9])
    early = ref[3] + 150e-12
    fb = np.array([realign_rise[0] + 7e-9, early + 12 * CLOCK, early + 24 * CLOCK])
    delays, _ = realign.restart_delays(ref, fb, realign_rise, 12, CLOCK)
    assert delays[0] == pytest.approx(-7.85e-9, abs=1e-15)


def test_restart_delays_missing_edges_fail():
    print("realign: no E3 or no fb edge after it fails")
    ref = np.array([1e-9, 21e-9, 41e-9])
    with pytest.raises(realign.BenchError):
        realign.restart_delays(ref, np.array([30e-9]), np.array([21.3e-9]), 12, CLOCK)
    with pytest.raises(realign.BenchError):
        realign.restart_delays(ref, np.array([10e-9]), np.array([1.3e-9]), 12, CLOCK)


def test_spread_picks_worst_in_either_order():
    print("realign spread: the outlier wins whether it comes first or last")
    fixed, worst = realign.spread([100e-12, 100e-12, 100e-12, 160e-12])
    assert fixed == pytest.approx(100e-12)
    assert worst == pytest.approx(60e-12)
    fixed, worst = realign.spread([40e-12, 100e-12, 100e-12, 100e-12])
    assert worst == pytest.approx(60e-12)
    with pytest.raises(realign.BenchError):
        realign.spread([1e-12])


def test_realign_pulse_spans_one_reference_period():
    print("realign stimulus: rises 0.3 ns after E1 and falls 0.3 ns after E2")
    text = realign.realign_pwl(1.8, [2])
    assert "41.300n 0" in text and "61.300n 1.800" in text
