"""Tests of the buffer duty-cycle figures."""

import importlib.util
import pathlib
import subprocess
import sys

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "benches" / "vcobuf_post.py"
spec = importlib.util.spec_from_file_location("vcobuf_post", SCRIPT)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def log(points):
    return "".join(f"duty {k} 0.85 {f:.9e} {d:.6f} {w:.6e}\n" for k, (f, d, w) in enumerate(points))


def sweep(duties):
    """Points 500 to 1100 MHz, power 1.2 uW per MHz."""
    freqs = [500e6 + 100e6 * k for k in range(len(duties))]
    return [(f, d, f * 1.2e-12) for f, d in zip(freqs, duties)]


def test_known_duty_and_power():
    print("checking duty limits and power at 800 MHz")
    points = sweep([0.40, 0.49, 0.51, 0.50, 0.52, 0.48, 0.60])
    values = post.figures(post.parse_points(log(points)))
    # 500 and 1100 MHz lie outside the judged range
    assert values["duty_min_pct"] == pytest.approx(48)
    assert values["duty_max_pct"] == pytest.approx(52)
    assert values["duty_error_pct"] == pytest.approx(2)
    assert values["points_judged"] == 5
    assert values["power_mw"] == pytest.approx(0.96)


@pytest.mark.parametrize("order", [(0.46, 0.53), (0.53, 0.46)])
def test_worst_duty_in_either_order(order):
    print(f"checking the worst duty with {order}")
    low, high = order
    points = sweep([0.5, low, 0.5, high, 0.5, 0.5, 0.5])
    values = post.figures(post.parse_points(log(points)))
    assert values["duty_min_pct"] == pytest.approx(46)
    assert values["duty_max_pct"] == pytest.approx(53)
    assert values["duty_error_pct"] == pytest.approx(4)


def test_power_interpolated_between_points():
    print("checking interpolation of the power")
    points = [(700e6, 0.5, 1e-3), (900e6, 0.5, 2e-3), (600e6, 0.5, 1e-3), (1000e6, 0.5, 2e-3)]
    values = post.figures(post.parse_points(log(points)))
    assert values["power_mw"] == pytest.approx(1.5)


def test_early_stop_parses():
    print("checking a log whose sweep ended below the judged range")
    text = log(sweep([0.5, 0.49, 0.51, 0.50, 0.52, 0.48])) + "stop after band 5 below the judged range\n"
    points = post.parse_points(text)
    assert len(points) == 6
    values = post.figures(points)
    assert values["duty_min_pct"] == pytest.approx(48)
    assert values["points_judged"] == 5


def test_power_needs_judged_points_on_both_sides():
    print("checking that 800 MHz is never bracketed from outside 600 to 1000 MHz")
    points = [(620e6, 0.5, 1e-3), (650e6, 0.5, 1e-3), (700e6, 0.5, 1e-3), (780e6, 0.5, 1e-3), (1050e6, 0.5, 2e-3)]
    with pytest.raises(post.BenchError):
        post.figures(post.parse_points(log(points)))
    points = [(550e6, 0.5, 1e-3), (820e6, 0.5, 1e-3), (900e6, 0.5, 1e-3), (950e6, 0.5, 1e-3), (990e6, 0.5, 2e-3)]
    with pytest.raises(post.BenchError):
        post.figures(post.parse_points(log(points)))


def test_failed_point_fails():
    print("checking that a failed point is an error")
    text = log(sweep([0.5] * 7)) + "duty 3 0.85 failed\n"
    with pytest.raises(post.BenchError):
        post.parse_points(text)


def test_garbled_point_fails():
    print("checking that a garbled point is an error")
    text = log(sweep([0.5] * 7)).replace("duty 2 0.85 7", "duty 2 0.85 x7", 1)
    with pytest.raises(post.BenchError):
        post.parse_points(text)


def test_too_few_points_fails():
    print("checking that a sparse sweep is an error")
    with pytest.raises(post.BenchError):
        post.figures(post.parse_points(log(sweep([0.5, 0.5, 0.5]))))


def test_empty_log_fails():
    print("checking that an empty log is an error")
    with pytest.raises(post.BenchError):
        post.parse_points("no points here\n")


def test_missing_log_exits_nonzero(tmp_path):
    print("checking the script on an empty folder")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
