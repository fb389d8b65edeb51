"""Tests of the bias generator's figure script."""

import importlib.util
import pathlib

import numpy as np
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "benches" / "bias.py"
spec = importlib.util.spec_from_file_location("bias_figures", SCRIPT)
bias = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bias)

EN_TIME = 1e-6
VDD = 1.8


def table(time_constants, finals=None, supply_current=-100e-6, replica=5e-6):
    """Build a wrdata-like table with exponential approach on each output."""
    time = np.linspace(0, 6e-6, 6001)
    finals = finals or [10e-6] * 5
    en = np.clip((time - EN_TIME) / 100e-12, 0, 1) * VDD
    columns = [en]
    for tau, final in zip(time_constants, finals):
        rise = np.where(time > EN_TIME, 1 - np.exp(-(time - EN_TIME) / tau), 0.0)
        columns.append(final * rise)
    columns += [np.full_like(time, supply_current), np.full_like(time, VDD), np.full_like(time, -replica)]
    raw = np.empty((time.size, 18))
    for k, column in enumerate(columns):
        raw[:, 2 * k] = time
        raw[:, 2 * k + 1] = column
    return raw


def write(tmp_path, raw):
    path = tmp_path / "bias_tran.txt"
    np.savetxt(path, raw)
    return path


def run(tmp_path, raw):
    time, columns = bias.load(write(tmp_path, raw))
    return bias.figures(time, columns)


def test_known_settle_and_currents(tmp_path):
    print("bias: settle of a 0.2 us exponential")
    result = run(tmp_path, table([0.2e-6] * 5))
    assert result["settle_us"] == pytest.approx(0.2 * np.log(50), abs=0.002)
    assert result["icp_ref_ua"] == pytest.approx(10.0, rel=1e-3)
    assert result["power_uw"] == pytest.approx(180.0, rel=1e-6)
    assert result["icp_track_pct"] == pytest.approx(100.0, rel=1e-3)


def test_slowest_output_wins_in_either_position(tmp_path):
    print("bias: the slowest output sets the settle time")
    first = run(tmp_path, table([0.5e-6, 0.1e-6, 0.1e-6, 0.1e-6, 0.1e-6]))
    last = run(tmp_path, table([0.1e-6, 0.1e-6, 0.1e-6, 0.1e-6, 0.5e-6]))
    expected = 0.5 * np.log(50)
    assert first["settle_us"] == pytest.approx(expected, abs=0.002)
    assert last["settle_us"] == pytest.approx(expected, abs=0.002)


def test_track_sign(tmp_path):
    print("bias: icp_ref below the replica reads negative")
    result = run(tmp_path, table([0.1e-6] * 5, finals=[10e-6, 10e-6, 10e-6, 9.9e-6, 10e-6], replica=10e-6))
    assert result["icp_track_pct"] == pytest.approx(-1.0, rel=1e-3)


def test_off_current(tmp_path):
    print("bias: leakage before en")
    raw = table([0.1e-6] * 5)
    raw[:500, 9] = 3e-9
    assert run(tmp_path, raw)["off_current_na"] == pytest.approx(3.0, rel=1e-6)


def test_missing_file_fails(tmp_path):
    print("bias: a missing table must fail")
    with pytest.raises(SystemExit):
        bias.load(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    print("bias: a garbled table must fail")
    path = tmp_path / "bias_tran.txt"
    path.write_text("0 1 2\nnot numbers here\n")
    with pytest.raises(SystemExit):
        bias.load(path)
    np.savetxt(path, table([0.1e-6] * 5)[:, :16])
    with pytest.raises(SystemExit):
        bias.load(path)


def test_unsettled_output_fails(tmp_path):
    print("bias: an output that never settles must fail")
    raw = table([0.1e-6] * 5)
    raw[-1, 5] = 20e-6
    with pytest.raises(SystemExit):
        run(tmp_path, raw)


def test_dead_output_fails(tmp_path):
    print("bias: an output with no current must fail")
    with pytest.raises(SystemExit):
        run(tmp_path, table([0.1e-6] * 5, finals=[10e-6, 0.0, 10e-6, 10e-6, 10e-6]))


def test_no_enable_edge_fails(tmp_path):
    print("bias: en that never rises must fail")
    raw = table([0.1e-6] * 5)
    raw[:, 1] = 0.0
    with pytest.raises(SystemExit):
        run(tmp_path, raw)
