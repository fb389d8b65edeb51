import numpy as np
import pytest

from model import agreement, step

NETWORK = {"r1": 27e3, "c1": 53e-12, "c2": 1.5e-12, "r3": 20e3, "c3": 0.26e-12}
ICP = 9.63e-6
KVCO = 247e6
PERIOD = 20e-9
SETTLING_EDGES = np.arange(200) * PERIOD
STEP_EDGES = np.arange(11) * PERIOD


def settling(gain=1.0):
    return step.LoopModel(gain * ICP, KVCO, NETWORK).offsets(2e-9, SETTLING_EDGES)


def vctrl(gain=1.0):
    return step.LoopModel(gain * ICP, KVCO, NETWORK).vctrl_means(1e-9, STEP_EDGES)


def test_true_loop_reads_zero():
    print("the model against its own loop reads 0 in both runs")
    assert agreement.settling_error_pct(settling(), settling()) == pytest.approx(0, abs=1e-9)
    assert agreement.step_error_pct(vctrl(), vctrl(), 0.0) == pytest.approx(0, abs=1e-9)


def test_twice_the_loop_gain_fails():
    print("a model with twice the loop gain reads about 40 % on the settling run and more on vctrl")
    settling_pct = agreement.settling_error_pct(settling(), settling(2.0))
    step_pct = agreement.step_error_pct(vctrl(), vctrl(2.0), 0.0)
    assert 35 < settling_pct < 55
    assert step_pct > 50
    assert agreement.model_error_pct(settling_pct, step_pct) > 20


def test_half_the_loop_gain_fails():
    print("a model with half the loop gain fails as well")
    assert agreement.settling_error_pct(settling(), settling(0.5)) > 40


def test_instant_settle_fails():
    print("a model that settles at once reads far above 20 %")
    instant = np.zeros_like(SETTLING_EDGES)
    instant[0] = -2e-9
    assert agreement.settling_error_pct(settling(), instant) > 90
    assert agreement.step_error_pct(vctrl(), np.zeros(10), 0.0) == pytest.approx(100)


def test_static_offset_is_not_counted():
    print("a 100 ps static phase offset and a 1 mV vctrl offset read near 0")
    assert agreement.settling_error_pct(settling() + 100e-12, settling()) < 0.01
    assert agreement.step_error_pct(vctrl() + 1e-3, vctrl(), 1e-3) < 0.01

    print("the same offsets left in are counted")
    raw = agreement.trajectory_error_pct(settling() + 100e-12, settling(), 0.0, 0.0)
    assert raw > 20


def test_worse_comparison_is_taken_in_either_order():
    print("model_error_pct is the larger of 3 and 40, in both orders")
    assert agreement.model_error_pct(3.0, 40.0) == 40.0
    assert agreement.model_error_pct(40.0, 3.0) == 40.0


def test_garbled_inputs_fail():
    print("unequal lengths, a NaN, a flat transistor run and a negative figure fail")
    with pytest.raises(ValueError):
        agreement.settling_error_pct(settling(), settling()[:-1])
    garbled = settling()
    garbled[5] = np.nan
    with pytest.raises(ValueError):
        agreement.settling_error_pct(garbled, settling())
    with pytest.raises(ValueError):
        agreement.step_error_pct(np.full(10, 0.8), vctrl(), 0.8)
    with pytest.raises(ValueError):
        agreement.model_error_pct(-1.0, 3.0)
    with pytest.raises(ValueError):
        agreement.model_error_pct(float("nan"), 3.0)


def test_period_means_of_a_ramp():
    print("a ramp of 1 V/us averages to its midpoint over each period")
    time = np.linspace(0, 100e-9, 1001)
    means = agreement.period_means(time, time * 1e6, [0, 20e-9, 40e-9])
    assert means == pytest.approx([0.01, 0.03])

    print("edges outside the waveform fail")
    with pytest.raises(ValueError):
        agreement.period_means(time, time * 1e6, [0, 120e-9])
