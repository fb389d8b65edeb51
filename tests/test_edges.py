import numpy as np
import pytest

from benches import edges

VDD = 1.8


def square(time, period, delay, rise=100e-12):
    """Trapezoidal clock with the given period and first rising edge at delay."""
    phase = np.mod(time - delay + rise / 2, period)
    v = np.clip(phase / rise, 0, 1) * VDD
    v = np.where(phase > period / 2, np.clip((period / 2 + rise - phase) / rise, 0, 1) * VDD, v)
    return np.where(time < delay - rise / 2, 0.0, v)


def test_rising_edges_of_known_clock():
    print("a 50 MHz clock starting at 3 ns has rising edges at 3, 23, 43 ns")
    t = np.arange(0, 100e-9, 5e-12)
    found = edges.rising_edges(t, square(t, 20e-9, 3e-9), VDD / 2)
    assert found[:3] == pytest.approx([3e-9, 23e-9, 43e-9], abs=2e-12)
    assert found.size == 5


def test_falling_edges_are_not_counted():
    print("an inverted clock gives edges half a period later")
    t = np.arange(0, 100e-9, 5e-12)
    inverted = VDD - square(t, 20e-9, 3e-9)
    found = edges.rising_edges(t, inverted, VDD / 2)
    assert found[0] == pytest.approx(13e-9, abs=2e-12)


def test_offsets_keep_their_sign():
    print("fb 150 ps late reads +150 ps, fb 80 ps early reads -80 ps")
    ref = np.arange(10) * 20e-9
    assert edges.edge_offsets(ref, ref + 150e-12) == pytest.approx(np.full(10, 150e-12))
    assert edges.edge_offsets(ref, ref - 80e-12) == pytest.approx(np.full(10, -80e-12))


def test_lock_figures_of_a_locked_loop():
    print("offsets of 120 ps on frequency: locked, spe 120 ps")
    ref = 3e-9 + np.arange(300) * 20e-9
    figures = edges.lock_figures(ref, ref + 120e-12, t_end=ref[-1] + 1e-9)
    assert figures["locked"] == 1
    assert figures["spe_ps"] == pytest.approx(120, abs=0.5)


def test_lock_refused_for_large_offset_or_wrong_frequency():
    print("one offset of 350 ps, or fb 0.2 % fast, is not lock")
    ref = 3e-9 + np.arange(300) * 20e-9
    fb = ref + 100e-12
    fb[-5] += 250e-12
    assert edges.lock_figures(ref, fb, t_end=ref[-1] + 1e-9)["locked"] == 0
    fast = 3e-9 + np.arange(300) * 20e-9 / 1.002
    assert edges.lock_figures(ref, fast, t_end=ref[-1] + 1e-9)["locked"] == 0


def test_lock_figures_need_reference_edges():
    print("a stopped reference is an error, not a lock")
    with pytest.raises(ValueError):
        edges.lock_figures(np.array([1e-9]), np.array([1e-9]), t_end=5e-6)


def test_settling_time():
    print("offsets fall inside 300 ps after the fourth edge")
    ref = np.arange(8) * 20e-9
    offsets = np.array([2e-9, 1e-9, 5e-10, 4e-10, 2e-10, 1e-10, -1e-10, 5e-11])
    assert edges.settling_time(ref, offsets, 300e-12) == pytest.approx(80e-9)
    assert edges.settling_time(ref, offsets[::-1], 300e-12) == float("inf")


def test_crossings_direction_and_time():
    print("a 1 V/ns ramp up and down crosses 0.9 V at 0.9 ns rising and 3.1 ns falling")
    time = np.linspace(0, 4e-9, 4001)
    voltage = np.interp(time, [0, 1.8e-9, 2.2e-9, 4e-9], [0, 1.8, 1.8, 0])
    assert edges.crossings(time, voltage, 0.9) == pytest.approx([0.9e-9], abs=1e-13)
    assert edges.crossings(time, voltage, 0.9, rising=False) == pytest.approx([3.1e-9], abs=1e-13)


def test_crossings_reject_mismatched_arrays():
    print("unequal time and voltage arrays fail")
    with pytest.raises(ValueError):
        edges.crossings([0, 1, 2], [0, 1], 0.5)


def test_periods_count_clock_edges():
    print("16 and 9 clock edges between fb edges, in either order")
    clk = np.arange(0, 40) * 1e-9 + 0.05e-9
    assert edges.periods_in_clocks([0.3e-9, 16.3e-9, 25.3e-9], clk).tolist() == [16, 9]
    assert edges.periods_in_clocks([0.3e-9, 9.3e-9, 25.3e-9], clk).tolist() == [9, 16]


def test_periods_count_an_edge_at_the_period_start():
    print("a clock edge exactly on an fb edge belongs to the period it opens")
    clk = np.arange(0, 20) * 1e-9
    assert edges.periods_in_clocks([2e-9, 10e-9, 18e-9], clk).tolist() == [8, 8]


def test_periods_need_two_ordered_edges():
    print("one fb edge, or fb edges out of order, fail")
    with pytest.raises(ValueError):
        edges.periods_in_clocks([1e-9], np.arange(10) * 1e-9)
    with pytest.raises(ValueError):
        edges.periods_in_clocks([5e-9, 1e-9], np.arange(10) * 1e-9)


def test_mean_power():
    print("2 mA from a 1.8 V source is 3.6 mW")
    t = np.linspace(0, 1e-6, 101)
    assert edges.mean_power(t, np.full(101, -2e-3), 1.8, 0) == pytest.approx(3.6e-3)
    with pytest.raises(ValueError):
        edges.mean_power(t, np.full(101, -2e-3), 1.8, 2e-6)


def test_mean_power_over_a_window():
    print("a 0 to 2 mA ramp at 1.8 V reads 1.8 mW over the run, 2.7 mW over its second half")
    time = np.linspace(0, 10e-9, 101)
    ramp = -time / 10e-9 * 2e-3
    assert edges.mean_power(time, ramp, 1.8, 0.0, 10e-9) == pytest.approx(1.8e-3)
    assert edges.mean_power(time, ramp, 1.8, 5e-9, 10e-9) == pytest.approx(2.7e-3)
    assert edges.mean_power(time, ramp, 1.8, 2.05e-9, 6.05e-9) == pytest.approx(1.8 * 0.81e-3)
    with pytest.raises(ValueError):
        edges.mean_power(time, ramp, 1.8, 5e-9, 12e-9)
    with pytest.raises(ValueError):
        edges.mean_power(time, ramp, 1.8, 6e-9, 5e-9)


def write_columns(path, rows, columns=4):
    time = np.arange(rows) * 1e-9
    data = np.column_stack([time if k % 2 == 0 else np.full(rows, float(k)) for k in range(columns)])
    np.savetxt(path, data)
    return data


def test_read_columns_known_file(tmp_path):
    print("two vectors come back under their names")
    path = tmp_path / "good.txt"
    write_columns(path, 12)
    time, waves = edges.read_columns(path, ["a", "b"])
    assert time[3] == pytest.approx(3e-9)
    assert waves["a"][0] == 1 and waves["b"][5] == 3


def test_read_columns_rejects_garbled_files(tmp_path):
    print("a garbled, short, non-finite or unordered wrdata file fails")
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 0 2\n1e-9 nonsense 1e-9 3\n" * 6)
    with pytest.raises(ValueError):
        edges.read_columns(bad, ["a", "b"])
    wrong = tmp_path / "wrong.txt"
    write_columns(wrong, 12)
    with pytest.raises(ValueError, match="columns"):
        edges.read_columns(wrong, ["a", "b", "c"])
    short = tmp_path / "short.txt"
    write_columns(short, 9)
    with pytest.raises(ValueError, match="rows"):
        edges.read_columns(short, ["a", "b"])
    infinite = tmp_path / "infinite.txt"
    data = write_columns(infinite, 12)
    data[4, 3] = np.nan
    np.savetxt(infinite, data)
    with pytest.raises(ValueError, match="non-numbers"):
        edges.read_columns(infinite, ["a", "b"])
    repeated = tmp_path / "repeated.txt"
    data = write_columns(repeated, 12)
    data[6, 0] = data[5, 0]
    np.savetxt(repeated, data)
    with pytest.raises(ValueError, match="increasing"):
        edges.read_columns(repeated, ["a", "b"])
    with pytest.raises(ValueError):
        edges.read_columns(tmp_path / "missing.txt", ["a"])
