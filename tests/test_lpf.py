"""Tests of the loop filter's figure script."""

import importlib.util
import pathlib

import numpy as np
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "benches" / "lpf.py"
spec = importlib.util.spec_from_file_location("lpf_figures", SCRIPT)
lpf = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lpf)

VDD = 1.8
FORCE_TIME = 100e-9
TAP_VOLTS = {1: 0.55, 2: 0.85, 3: 1.15}


def network(frequency, r1=27e3, c1=53e-12, c2=1.5e-12, r3=20e3, c3=0.3e-12):
    s = 2j * np.pi * frequency
    admittance = s * c2 + s * c1 / (1 + s * r1 * c1) + s * c3 / (1 + s * r3 * c3)
    return 1 / admittance / (1 + s * r3 * c3)


def expected_roots(r1=27e3, c1=53e-12, c2=1.5e-12, r3=20e3, c3=0.3e-12):
    denominator = [r1 * c1 * r3 * c3 * c2, r1 * c1 * (c2 + c3) + r3 * c3 * (c1 + c2), c1 + c2 + c3]
    p2, p3 = sorted(-np.roots(denominator).real / (2 * np.pi))
    return 1 / (2 * np.pi * r1 * c1), p2, p3


def write_ac(folder, **values):
    frequency = np.logspace(4, 8, 81)
    impedance = network(frequency, **values)
    np.savetxt(folder / "lpf_ac.txt", np.column_stack([frequency, impedance.real, impedance.imag]))


def write_leaks(folder, leaks):
    for level, leak in zip(lpf.LEAK_LEVELS, leaks):
        np.savetxt(folder / f"lpf_leak_{level}.txt", [[VDD, leak]])


def write_tran(folder, tap, start, tau):
    time = np.linspace(0, 3e-6, 3001)
    tap_volts = TAP_VOLTS[tap]
    initial = start * VDD
    edge = np.clip((time - FORCE_TIME) / 100e-12, 0, 1) * VDD
    force0 = edge if tap in (1, 3) else np.zeros_like(time)
    force1 = edge if tap in (2, 3) else np.zeros_like(time)
    approach = np.where(time > FORCE_TIME, np.exp(-(time - FORCE_TIME) / tau), 1.0)
    node = tap_volts + (initial - tap_volts) * approach
    columns = [force0, force1, node, node, np.full_like(time, tap_volts), np.full_like(time, VDD)]
    raw = np.empty((time.size, 12))
    for k, column in enumerate(columns):
        raw[:, 2 * k] = time
        raw[:, 2 * k + 1] = column
    np.savetxt(folder / f"lpf_tran_{tap}_{start}.txt", raw)


def write_all(folder, taus=None, leaks=(1e-12, -2e-12, 3e-12)):
    write_ac(folder)
    write_leaks(folder, leaks)
    taus = taus or {}
    for tap in (1, 2, 3):
        for start in (0, 1):
            write_tran(folder, tap, start, taus.get((tap, start), 0.2e-6))


def test_fit_recovers_known_network(tmp_path):
    print("lpf: fit of the nominal network")
    write_all(tmp_path)
    result = lpf.figures(tmp_path)
    zero, p2, p3 = expected_roots()
    assert result["zero_khz"] == pytest.approx(zero / 1e3, rel=0.005)
    assert result["p2_mhz"] == pytest.approx(p2 / 1e6, rel=0.005)
    assert result["p3_mhz"] == pytest.approx(p3 / 1e6, rel=0.005)


def test_fit_follows_a_doubled_c1(tmp_path):
    print("lpf: the zero halves with C1 doubled")
    write_ac(tmp_path, c1=106e-12)
    data = np.loadtxt(tmp_path / "lpf_ac.txt")
    zero, p2, _ = lpf.fit_transimpedance(data[:, 0], data[:, 1] + 1j * data[:, 2])
    assert zero == pytest.approx(expected_roots(c1=106e-12)[0], rel=0.005)
    assert p2 == pytest.approx(expected_roots(c1=106e-12)[1], rel=0.005)


def test_settle_and_taps(tmp_path):
    print("lpf: settle of a 0.2 us exponential from the far rail")
    write_all(tmp_path)
    result = lpf.figures(tmp_path)
    worst = 0.2 * np.log((VDD - 0.55) / (0.01 * 0.55))
    assert result["force_settle_us"] == pytest.approx(worst, abs=0.002)
    assert result["tap_mid_v"] == pytest.approx(0.85, abs=1e-6)
    assert result["tap_low_pct"] == pytest.approx(100 * 0.55 / VDD, rel=1e-6)


@pytest.mark.parametrize("slow", [(1, 0), (3, 1)])
def test_slowest_case_wins(tmp_path, slow):
    print(f"lpf: slow case {slow} sets the settle time")
    write_all(tmp_path, taus={slow: 0.4e-6})
    tap, start = slow
    initial = start * VDD
    expected = 0.4 * np.log(abs(initial - TAP_VOLTS[tap]) / (0.01 * TAP_VOLTS[tap]))
    assert lpf.figures(tmp_path)["force_settle_us"] == pytest.approx(expected, abs=0.002)


@pytest.mark.parametrize("leaks", [(-5e-12, 1e-12, 2e-12), (2e-12, 1e-12, -5e-12)])
def test_worst_leak_by_magnitude(tmp_path, leaks):
    print(f"lpf: worst leakage of {leaks}")
    write_all(tmp_path, leaks=leaks)
    assert lpf.figures(tmp_path)["off_leak_pa"] == pytest.approx(5.0, rel=1e-6)


def test_missing_file_fails(tmp_path):
    print("lpf: a missing transient must fail")
    write_all(tmp_path)
    (tmp_path / "lpf_tran_2_1.txt").unlink()
    with pytest.raises(SystemExit):
        lpf.figures(tmp_path)


def test_garbled_ac_fails(tmp_path):
    print("lpf: a garbled ac table must fail")
    write_all(tmp_path)
    (tmp_path / "lpf_ac.txt").write_text("1e4 nan 2\n")
    with pytest.raises(SystemExit):
        lpf.figures(tmp_path)


def test_wrong_network_fails(tmp_path):
    print("lpf: data that is not a type-II filter must fail")
    write_all(tmp_path)
    frequency = np.logspace(4, 8, 81)
    impedance = 1e3 / (1 + 1j * frequency / 1e6)
    np.savetxt(tmp_path / "lpf_ac.txt", np.column_stack([frequency, impedance.real, impedance.imag]))
    with pytest.raises(SystemExit):
        lpf.figures(tmp_path)


def test_unsettled_node_fails(tmp_path):
    print("lpf: a node still off the tap at the end must fail")
    write_all(tmp_path, taus={(2, 0): 5e-6})
    with pytest.raises(SystemExit):
        lpf.figures(tmp_path)
