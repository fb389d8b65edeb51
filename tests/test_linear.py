import numpy as np
import pytest

from model import linear


def network(r1, c1, c2, r3, c3):
    return lambda s: linear.filter_impedance(s, r1, c1, c2, r3, c3)


def test_old_network_reads_its_peaked_bandwidth():
    print("old network of the plan: crossover 0.94 MHz, bandwidth 1.48 MHz without the delay")
    r1, kvco, n = 27e3, 200e6, 16
    icp = linear.pump_current_for(1e6, r1, kvco, n)
    f = linear.frequency_grid()
    z = network(r1, 35e-12, 1e-12, 20e3, 0.5e-12)
    bare = linear.open_loop(f, icp, kvco, n, z, sampling_delay=False)
    crossover, _ = linear.phase_margin(f, bare)
    assert crossover == pytest.approx(0.94e6, rel=0.02)
    assert linear.closed_loop_bandwidth(f, bare) == pytest.approx(1.48e6, rel=0.02)
    closed = np.abs(bare / (1 + bare))
    assert 20 * np.log10(closed.max()) == pytest.approx(1.2, abs=0.1)

    print("the same network with the detector's half-period delay: 1.59 MHz")
    delayed = linear.open_loop(f, icp, kvco, n, z)
    assert linear.closed_loop_bandwidth(f, delayed) == pytest.approx(1.59e6, rel=0.02)


def test_second_order_loop_bandwidth():
    print("second-order loop, zeta 0.707: bandwidth 2.06 fn")
    fn, zeta = 1e5, 0.707
    wn = 2 * np.pi * fn
    f = linear.frequency_grid(1e2, 1e8)
    s = 2j * np.pi * f
    gain = (2 * zeta * wn * s + wn**2) / s**2
    assert linear.closed_loop_bandwidth(f, gain) / fn == pytest.approx(2.058, rel=0.005)


def test_phase_margin_of_known_loop():
    print("L = wc/s with a pole at wc: crossover 0.786 wc, margin 51.8 deg")
    f = linear.frequency_grid(1e2, 1e9)
    s = 2j * np.pi * f
    wc = 2 * np.pi * 1e6
    gain = wc / s / (1 + s / wc)
    crossover, margin = linear.phase_margin(f, gain)
    assert crossover == pytest.approx(0.786e6, rel=0.005)
    assert margin == pytest.approx(51.83, abs=0.2)


def test_sampling_delay_costs_phase():
    print("the detector's half-period delay lowers the margin")
    r1, kvco, n = 27e3, 180e6, 16
    icp = linear.pump_current_for(0.64e6, r1, kvco, n)
    f = linear.frequency_grid()
    z = network(r1, 53e-12, 1.5e-12, 20e3, 0.3e-12)
    _, with_delay = linear.phase_margin(f, linear.open_loop(f, icp, kvco, n, z))
    _, without = linear.phase_margin(f, linear.open_loop(f, icp, kvco, n, z, sampling_delay=False))
    assert without - with_delay == pytest.approx(360 * 0.64e6 * 0.5 / 50e6 * 1.0, rel=0.3)


def test_bandwidth_fails_without_a_rolloff():
    print("a flat closed loop has no bandwidth")
    f = linear.frequency_grid(1e3, 1e6)
    with pytest.raises(ValueError):
        linear.closed_loop_bandwidth(f, 1e9 / (2j * np.pi * f))


def test_phase_margin_fails_with_no_crossover():
    print("a loop below unity everywhere has no margin")
    f = linear.frequency_grid(1e3, 1e6)
    with pytest.raises(ValueError):
        linear.phase_margin(f, 1e-3 * np.ones_like(f))
