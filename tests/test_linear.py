import pathlib
import sys

import numpy as np
import pytest

# Put the project root ahead of benches/, whose model.py would shadow the model package
ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import linear  # noqa: E402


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


SS_RESISTOR = 1.206
SS_MIM = 1.115


def slow_corner_network(c3):
    """The plan's filter at the slow corner's sheet values."""
    return {"r1": 27e3 * SS_RESISTOR, "c1": 53e-12 * SS_MIM, "c2": 1.5e-12 * SS_MIM,
            "r3": 20e3 * SS_RESISTOR, "c3": c3 * SS_MIM}


def gain_at_slow_corner(excess):
    """Pump current for the nominal crossover times the excess, with Icp R1 held at ss."""
    kvco, n = 200e6, 16
    icp = linear.pump_current_for(0.64e6, 27e3, kvco, n) * excess / SS_RESISTOR
    return icp, kvco, n


def test_margin_at_slow_corner_with_the_top_code():
    print("slow corner, C3 = C2/5, 30 % excess gain: 61 deg")
    icp, kvco, n = gain_at_slow_corner(1.3)
    figures = linear.loop_figures(icp, kvco, n, slow_corner_network(0.3e-12))
    assert figures["pm_deg"] == pytest.approx(61.0, abs=1.0)


def test_margin_falls_with_a_heavy_third_pole():
    print("slow corner, C3 = C2/2, 30 % excess gain: about 55 deg")
    icp, kvco, n = gain_at_slow_corner(1.3)
    heavy = linear.loop_figures(icp, kvco, n, slow_corner_network(0.75e-12))
    light = linear.loop_figures(icp, kvco, n, slow_corner_network(0.3e-12))
    assert heavy["pm_deg"] == pytest.approx(54.7, abs=1.5)
    assert light["pm_deg"] - heavy["pm_deg"] > 5


def test_margin_includes_the_sampling_delay():
    print("the same loop without the half-period delay reads about 2.8 deg more")
    icp, kvco, n = gain_at_slow_corner(1.3)
    network = slow_corner_network(0.3e-12)
    f = linear.frequency_grid()
    z = lambda s: linear.filter_impedance(s, *(network[k] for k in linear.FILTER_KEYS))  # noqa: E731
    crossover, with_delay = linear.phase_margin(f, linear.open_loop(f, icp, kvco, n, z))
    _, without = linear.phase_margin(f, linear.open_loop(f, icp, kvco, n, z, sampling_delay=False))
    assert without - with_delay == pytest.approx(360 * crossover * 0.5 / 50e6, rel=0.05)


def plan_network(scale=1.0):
    return {"r1": 27e3 * 1.2 * scale, "c1": 53e-12 * 1.1, "c2": 1.5e-12 * 1.1, "r3": 20e3 * 1.2, "c3": 0.45e-12}


def network_data(network, f):
    s = 2j * np.pi * f
    values = [network[k] for k in linear.FILTER_KEYS]
    return linear.vctrl_impedance(s, *values), linear.filter_impedance(s, *values)


def test_fit_recovers_every_element():
    print("fit of a known network away from the starting sizes")
    f = np.logspace(4, 8, 161)
    truth = plan_network()
    fitted, misfit = linear.fit_filter(f, *network_data(truth, f))
    for key in linear.FILTER_KEYS:
        assert fitted[key] == pytest.approx(truth[key], rel=1e-3)
    assert misfit < 1e-3


def test_fit_tells_r1_from_r3():
    print("R1 doubled moves R1 alone")
    f = np.logspace(4, 8, 161)
    fitted, _ = linear.fit_filter(f, *network_data(plan_network(scale=2.0), f))
    assert fitted["r1"] == pytest.approx(2 * plan_network()["r1"], rel=1e-3)
    assert fitted["r3"] == pytest.approx(plan_network()["r3"], rel=1e-3)


def test_fit_refuses_another_topology():
    print("a resistor across a capacitor has no integrator and is no type-II filter")
    f = np.logspace(4, 8, 161)
    s = 2j * np.pi * f
    z = 1 / (1 / 100e3 + s * 55e-12)
    with pytest.raises(ValueError):
        linear.fit_filter(f, z, z / (1 + s * 1e-9))


@pytest.mark.parametrize("damage", ["nan", "short", "zero"])
def test_fit_refuses_garbled_data(damage):
    print(f"garbled filter data ({damage}) must fail")
    f = np.logspace(4, 8, 161)
    z_vctrl, z_vtune = network_data(plan_network(), f)
    if damage == "nan":
        z_vtune[40] = np.nan
    elif damage == "short":
        f, z_vctrl, z_vtune = f[:5], z_vctrl[:5], z_vtune[:5]
    else:
        z_vctrl[3] = 0
    with pytest.raises(ValueError):
        linear.fit_filter(f, z_vctrl, z_vtune)


def second_order_margin(icp, kvco_hz, n, r1, c1):
    """Crossover and margin of Icp Kvco (R1 + 1/(s C1)) / (s N) in closed form."""
    k = icp * kvco_hz / (n * c1)
    wz = 1 / (r1 * c1)
    w_squared = 0.5 * (k ** 2 / wz ** 2 + np.sqrt(k ** 4 / wz ** 4 + 4 * k ** 2))
    w = np.sqrt(w_squared)
    return w / (2 * np.pi), np.degrees(np.arctan(w / wz))


def test_margin_at_the_top_of_the_trim_budget():
    print("a loop with a zero and no other pole: margin at 1.23 of the pump gain from the closed form")
    network = {"r1": 27e3, "c1": 53e-12, "c2": 1e-22, "r3": 1e-3, "c3": 1e-22}
    icp, kvco, n = 10e-6, 250e6, 16
    nominal = linear.loop_figures(icp, kvco, n, network, ref_hz=1e15)
    top = linear.loop_figures(icp, kvco, n, network, ref_hz=1e15, gain=linear.TOP_TRIM_GAIN)
    crossover, margin = second_order_margin(linear.TOP_TRIM_GAIN * icp, kvco, n, 27e3, 53e-12)
    print(f"  closed form {crossover / 1e6:.4f} MHz, {margin:.3f} deg; model {top['crossover_hz'] / 1e6:.4f} MHz, "
          f"{top['pm_deg']:.3f} deg; at gain 1 {nominal['pm_deg']:.3f} deg")
    assert linear.TOP_TRIM_GAIN == 1.23
    assert top["crossover_hz"] == pytest.approx(crossover, rel=1e-3)
    assert top["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert nominal["pm_deg"] == pytest.approx(second_order_margin(icp, kvco, n, 27e3, 53e-12)[1], abs=0.05)
    assert top["pm_deg"] > nominal["pm_deg"] + 1


@pytest.mark.parametrize("gain", [0.0, -1.23, float("nan")])
def test_loop_gain_scale_must_be_positive(gain):
    print(f"refusing a loop gain scale of {gain}")
    network = {"r1": 27e3, "c1": 53e-12, "c2": 1.5e-12, "r3": 20e3, "c3": 0.7e-12}
    with pytest.raises(ValueError):
        linear.loop_figures(10e-6, 250e6, 16, network, gain=gain)
