import pathlib
import sys

import numpy as np
import pytest

# Put the project root ahead of benches/, whose model.py would shadow the model package
ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import spur  # noqa: E402


def test_spur_of_a_known_ripple():
    print("1 mV at 50 MHz through 250 MHz/V: -52.04 dBc")
    assert spur.spur_dbc(1e-3, 250e6, 50e6) == pytest.approx(-52.04, abs=0.01)
    assert spur.spur_dbc(2e-3, 250e6, 50e6) - spur.spur_dbc(1e-3, 250e6, 50e6) == pytest.approx(6.02, abs=0.01)


def test_fundamental_ignores_drift_and_harmonics():
    print("1 mV tone with a second harmonic and a ramp reads 1 mV at its phase")
    time = np.linspace(0, 400e-9, 40001)
    ripple = (1e-3 * np.cos(2 * np.pi * 50e6 * time + 0.3) + 0.5e-3 * np.cos(2 * np.pi * 100e6 * time)
              + 2e3 * time + 0.8)
    tone = spur.fundamental(time, ripple, 50e6)
    assert abs(tone) == pytest.approx(1e-3, rel=1e-3)
    assert np.angle(tone) == pytest.approx(0.3, abs=1e-3)


def test_fundamental_of_pump_pulses():
    print("a 1 fC pulse every 20 ns carries 2 Q / T = 0.1 uA at 50 MHz")
    time = np.linspace(0, 200e-9, 200001)
    current = np.where((time % 20e-9) < 100e-12, 1e-15 / 100e-12, 0.0)
    assert abs(spur.fundamental(time, current, 50e6)) == pytest.approx(2 * 1e-15 / 20e-9, rel=0.01)


def test_balance_offset():
    print("charges of -0.6, +0.4 and +1.4 fC at -100, 0 and +100 ps balance at -40 ps")
    offset, slope = spur.balance_offset([-100e-12, 0, 100e-12], [-0.6e-15, 0.4e-15, 1.4e-15])
    assert offset == pytest.approx(-40e-12, rel=1e-6)
    assert slope == pytest.approx(10e-6, rel=1e-6)


@pytest.mark.parametrize("charges", [[1.4e-15, 0.4e-15, -0.6e-15], [1e-15, 2e-15, 3e-15], [0, np.nan, 1e-15]])
def test_balance_refuses_a_wrong_sign_or_no_crossing(charges):
    print(f"charges {charges} must fail")
    with pytest.raises(ValueError):
        spur.balance_offset([-100e-12, 0, 100e-12], charges)


@pytest.mark.parametrize("ripple, kvco", [(0.0, 250e6), (1e-3, -1.0), (np.nan, 250e6)])
def test_spur_refuses_bad_inputs(ripple, kvco):
    with pytest.raises(ValueError):
        spur.spur_dbc(ripple, kvco, 50e6)


def test_fundamental_refuses_a_short_record():
    time = np.linspace(0, 10e-9, 100)
    with pytest.raises(ValueError):
        spur.fundamental(time, np.zeros_like(time), 50e6)
