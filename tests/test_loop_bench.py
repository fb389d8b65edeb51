import numpy as np
import pytest

from benches import loop, spice

VDD = 1.8
PERIOD = 1 / loop.REF_HZ


def square(time, edges_at, width):
    """Pulses of the given width starting at each edge, with 50 ps ramps."""
    v = np.zeros_like(time)
    for start in edges_at:
        v += np.clip((time - start) / 50e-12 + 0.5, 0, 1) * np.clip((start + width - time) / 50e-12 + 0.5, 0, 1)
    return np.clip(v, 0, 1) * VDD


def transistor_waves(clk_per_fb=loop.N, vctrl_after=0.80, fb_slows=True):
    """Synthetic transistor run: fb on the reference until the step, then led by 1 ns."""
    time = np.arange(0, loop.FIRST_EDGE + 14 * PERIOD, 10e-12)
    step_time = loop.FIRST_EDGE + loop.STEP_EDGE * PERIOD + loop.PHASE_STEP_SMALL
    ref = [loop.FIRST_EDGE + k * PERIOD for k in range(loop.STEP_EDGE)]
    ref += [step_time + k * PERIOD for k in range(9)]
    fb_period_after = PERIOD * (1.0005 if fb_slows else 0.9995)
    fb = [loop.FIRST_EDGE + k * PERIOD for k in range(loop.STEP_EDGE + 1)]
    while fb[-1] < time[-1]:
        fb.append(fb[-1] + fb_period_after)
    clk = []
    for start, end in zip(fb[:-1], fb[1:]):
        clk += list(np.linspace(start, end, clk_per_fb, endpoint=False) + 5e-12)
    ramp = np.clip((time - step_time) / (time[-1] - step_time), 0, 1)
    vctrl = 0.82 + (vctrl_after - 0.82) * ramp
    waves = {"ref": square(time, ref, PERIOD / 2), "fb": square(time, fb, PERIOD / 2),
             "clk": square(time, clk, 0.3e-9), "vctrl": vctrl, "isup": np.full_like(time, -2e-3)}
    return time, waves


def test_tuning_curve_of_known_quadratic():
    print("f = 800 MHz + 200 MHz/V dv - 50 MHz/V^2 dv^2 is read back")
    points = [(v, 800e6 + 200e6 * (v - 0.8) - 50e6 * (v - 0.8) ** 2) for v in (0.6, 0.7, 0.8, 0.9, 1.0)]
    curve = loop.tuning_curve(points, 0.8)
    assert curve["f0"] == pytest.approx(800e6)
    assert curve["kvco"] == pytest.approx(200e6)
    assert curve["k2"] == pytest.approx(-50e6)


def test_tuning_curve_refuses_bad_points():
    print("a falling curve or two distinct points fail")
    with pytest.raises(spice.BenchError):
        loop.tuning_curve([(0.7, 820e6), (0.8, 800e6), (0.9, 780e6)], 0.8)
    with pytest.raises(spice.BenchError):
        loop.tuning_curve([(0.7, 780e6), (0.8, 800e6), (0.8, 800e6)], 0.8)


def test_pump_code_follows_kvco():
    print("higher Kvco picks a lower pump code, and the nominal product picks its code")
    assert loop.pump_code(120e6) > loop.pump_code(240e6)
    icp = loop.ICP_CODES[3]
    kvco = 2 * np.pi * loop.CROSSOVER_HZ * loop.N / (loop.R1_NOMINAL * icp)
    assert loop.pump_code(kvco) == 3


def test_transistor_checks_pass_a_right_loop():
    print("16 clocks a period, vctrl falling and fb slowing: right count and sign")
    time, waves = transistor_waves()
    checks = loop.transistor_checks(time, waves, VDD)
    assert checks["count_errors"] == 0
    assert checks["cycles_counted"] >= loop.TRANSISTOR_CYCLES
    assert checks["correction_sign"] == 1
    assert checks["power_mw"] == pytest.approx(3.6)


def test_transistor_checks_catch_a_wrong_count():
    print("15 clocks a period is a count error in every period")
    time, waves = transistor_waves(clk_per_fb=15)
    checks = loop.transistor_checks(time, waves, VDD)
    assert checks["count_errors"] == checks["cycles_counted"]


def test_transistor_checks_catch_a_wrong_sign():
    print("vctrl rising, or fb speeding up, is a correction of the wrong sign")
    time, waves = transistor_waves(vctrl_after=0.84)
    assert loop.transistor_checks(time, waves, VDD)["correction_sign"] == -1
    time, waves = transistor_waves(fb_slows=False)
    assert loop.transistor_checks(time, waves, VDD)["correction_sign"] == -1


def test_transistor_checks_need_feedback_edges():
    print("a feedback clock that stops fails")
    time, waves = transistor_waves()
    waves["fb"] = np.where(time > 100e-9, 0.0, waves["fb"])
    with pytest.raises(ValueError):
        loop.transistor_checks(time, waves, VDD)


def test_reference_steps_once():
    print("regular edges every 20 ns, then every edge 2 ns late")
    source, stepped = loop.reference_pwl(VDD, regular_edges=3, step=2e-9)
    assert stepped == pytest.approx(loop.FIRST_EDGE + 3 * PERIOD + 2e-9)
    assert f"r={stepped:.6g}" in source
