import numpy as np
import pytest

from model import agreement, linear, step

NETWORK = {"r1": 27e3, "c1": 53e-12, "c2": 1.5e-12, "r3": 20e3, "c3": 0.26e-12}
ICP = 9.63e-6
KVCO = 247e6
PERIOD = 20e-9


def sampled_loop(step_s, cycles, icp=ICP, dt=10e-12):
    """Charge-pump loop in small time steps: pump pulses between the edges, filter, and fb phase."""
    r1, c1, c2, r3, c3 = (NETWORK[key] for key in step.FILTER_KEYS)
    v1 = vctrl = vtune = 0.0
    phase = 0.0
    ref_edges = [k * PERIOD + step_s for k in range(1, cycles + 2)]
    next_ref = 0
    up = down = False
    fb_edges, vctrl_trace, time_trace = [], [], []
    for k in range(int((cycles + 1) * PERIOD / dt)):
        t = k * dt
        if next_ref < len(ref_edges) and t >= ref_edges[next_ref]:
            up = True
            next_ref += 1
        current = icp * (int(up) - int(down))
        i1 = (vctrl - v1) / r1
        i3 = (vctrl - vtune) / r3
        v1 += i1 / c1 * dt
        vtune += i3 / c3 * dt
        vctrl += (current - i1 - i3) / c2 * dt
        vctrl_trace.append(vctrl)
        time_trace.append(t)
        advanced = phase + KVCO * vtune / step.N * dt + dt / PERIOD
        if np.floor(advanced) > np.floor(phase):
            fb_edges.append(t + dt * (np.floor(advanced) - phase) / (advanced - phase))
            down = True
        phase = advanced
        if up and down:
            up = down = False
    ref = np.array(ref_edges[:next_ref])
    fb = np.array(fb_edges)
    offsets = np.array([fb[np.argmin(np.abs(fb - edge))] - edge for edge in ref])
    return ref, offsets, np.array(time_trace), np.array(vctrl_trace)


def test_filter_fit_reads_back_the_network():
    print("a transimpedance of known R and C is fitted back within 1 %")
    f = np.logspace(3, 8, 200)
    target = {"r1": 25e3, "c1": 60e-12, "c2": 1.7e-12, "r3": 18e3, "c3": 0.35e-12}
    values = [target[key] for key in step.FILTER_KEYS]
    s = 2j * np.pi * f
    fitted = step.fit_filter(f, step.vctrl_impedance(s, *values), linear.filter_impedance(s, *values))
    for key in step.FILTER_KEYS:
        assert fitted[key] == pytest.approx(target[key], rel=0.01)


def test_filter_fit_refuses_garbled_data():
    print("a NaN, too few points and a plain resistor fail")
    f = np.logspace(3, 8, 50)
    values = [NETWORK[key] for key in step.FILTER_KEYS]
    s = 2j * np.pi * f
    to_vctrl = step.vctrl_impedance(s, *values)
    to_vtune = linear.filter_impedance(s, *values)
    broken = to_vtune.copy()
    broken[3] = np.nan
    with pytest.raises(ValueError):
        step.fit_filter(f, to_vctrl, broken)
    with pytest.raises(ValueError):
        step.fit_filter(f[:5], to_vctrl[:5], to_vtune[:5])
    with pytest.raises(ValueError):
        step.fit_filter(f, to_vctrl, to_vtune[:-1])
    resistor = np.full(f.size, 1e4 + 0j)
    with pytest.raises(ValueError):
        step.fit_filter(f, resistor, resistor)

    print("vctrl and vtune swapped fail")
    with pytest.raises(ValueError):
        step.fit_filter(f, to_vtune, to_vctrl)


def test_loop_gain_matches_the_linear_loop():
    print("the model's loop gain equals the linear loop's at 0.1, 0.6 and 3 MHz")
    model = step.LoopModel(ICP, KVCO, NETWORK)
    network = lambda s: linear.filter_impedance(s, *(NETWORK[key] for key in step.FILTER_KEYS))
    for f in (0.1e6, 0.6e6, 3e6):
        expected = linear.open_loop(np.array([f]), ICP, KVCO, step.N, network)[0]
        got = complex(model.loop_gain(2j * np.pi * f * PERIOD))
        assert got == pytest.approx(expected, rel=1e-3)


def test_step_starts_at_the_step_and_settles_to_zero():
    print("a 2 ns late reference: fb leads by 2 ns at the step, by nothing after 6 us")
    model = step.LoopModel(ICP, KVCO, NETWORK)
    offsets = model.offsets(2e-9, np.array([0.0, 6e-6]))
    assert offsets[0] == pytest.approx(-2e-9)
    assert abs(offsets[1]) < 20e-12

    print("vctrl falls first and returns, and twice the step moves it twice as far")
    times = np.array([40e-9, 10e-6])
    once = model.vctrl(1e-9, times)
    assert once[0] < -1e-3
    assert abs(once[1]) < 0.05 * abs(once[0])
    assert model.vctrl(2e-9, times) == pytest.approx(2 * once)


def test_model_follows_a_sampled_loop():
    print("against a sampled charge-pump loop: offsets and vctrl means within 6 %")
    ref, offsets, time, vctrl = sampled_loop(1e-9, 60)
    model = step.LoopModel(ICP, KVCO, NETWORK)
    edges = ref - ref[0]
    assert agreement.settling_error_pct(offsets, model.edge_offsets(1e-9, edges)) < 6
    means = agreement.period_means(time, vctrl, ref[:11])
    assert agreement.step_error_pct(means, model.vctrl_means(1e-9, edges[:11]), 0.0) < 6

    print("the same loop against models with twice and half the pump current fails")
    for gain in (2.0, 0.5):
        wrong = step.LoopModel(gain * ICP, KVCO, NETWORK)
        assert agreement.settling_error_pct(offsets, wrong.edge_offsets(1e-9, edges)) > 40
        assert agreement.step_error_pct(means, wrong.vctrl_means(1e-9, edges[:11]), 0.0) > 40

    print("the model read at the edges themselves, half a period early, misses by more")
    early = agreement.settling_error_pct(offsets, model.offsets(1e-9, edges))
    assert early > agreement.settling_error_pct(offsets, model.edge_offsets(1e-9, edges))


def test_model_refuses_bad_parameters():
    print("a zero pump current or a missing capacitor fails")
    with pytest.raises(ValueError):
        step.LoopModel(0.0, KVCO, NETWORK)
    with pytest.raises(ValueError):
        step.LoopModel(ICP, KVCO, {key: NETWORK[key] for key in ("r1", "c1", "c2", "r3")})
