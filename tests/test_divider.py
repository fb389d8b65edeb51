"""Known-answer tests of the divider and realign measurements."""

import numpy as np
import pytest

from benches import divider, realign

CLOCK = 1e-9


def chain(ratios, start=5.3e-9, clock=CLOCK):
    """fb rises after the given ratios of clock periods, falls six clocks before each rise."""
    rises = [start]
    for ratio in ratios:
        rises.append(rises[-1] + ratio * clock)
    rises = np.array(rises)
    falls = rises[1:] - 6 * clock
    return rises, falls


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


def test_stop_time_known_answer():
    print("divider stop: power-up count, every ratio once, the last again and a short tail")
    assert divider.stop_time_ns(500.0, [16, 9, 22]) == pytest.approx((32 + 47 + 22 + 4) * 2.0)
    assert divider.stop_time_ns(1000.0, [16, 9, 22]) == pytest.approx(105.0)
    assert divider.stop_time_ns(1000.0, [16, 22, 9]) == pytest.approx(92.0)


def test_stop_time_covers_the_judged_periods():
    print("divider stop: the last judged fb rise lies inside the run at every rate")
    every, subset, walk = divider.sequences()
    for rate, sequence in ((1600.0, [16] * 4 + every), (1900.0, [16] * 4 + every),
                           (2300.0, [16] * 4 + every), (600.0, [16] * 4 + subset),
                           (800.0, [16] * 6 + walk)):
        stop = divider.stop_time_ns(rate, sequence) * rate / 1e3
        # tt and ff: a power-up rise, the count ends by 27.0 clocks, every ratio once
        assert 27.0 + sum(sequence) + 1 < stop
        # ss: no power-up rise, so a second period at the last ratio is judged
        assert 25.2 + sum(sequence) + sequence[-1] + 1 < stop
        assert stop < 27.0 + sum(sequence) + sequence[-1] + 16


def test_realign_stop_follows_the_last_restart():
    print("realign stop: four clocks past N after the last event's E3")
    starts = realign.event_periods()
    assert starts == [2, 7, 13, 20]
    assert realign.stop_time_ns(starts, 12) == pytest.approx(461.0)
    assert realign.stop_time_ns(starts, 22) == pytest.approx(473.5)
    restart_ns = realign.REF_START_NS + (starts[-1] + 2) * realign.REF_PERIOD_NS
    for ratio in realign.RATIOS:
        # the band's latest edge, 900 ps past N clocks, must still lie inside the run
        assert restart_ns + ratio * 1.25 + 0.9 < realign.stop_time_ns(starts, ratio)
