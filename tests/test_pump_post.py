"""Tests of the pump bench's static phase error and current figures"""

import subprocess
import sys
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pump_post  # noqa: E402

STEP = 200e-12


def charge(q_zero, i_up, i_down, offset):
    """Net charge of a cycle: slope Iup for a late feedback edge, Idn for an early one."""
    return q_zero + (i_up if offset > 0 else i_down) * offset


def point_line(code, vctrl, q_zero, i_up=10e-6, i_down=10e-6, dump=None):
    q_minus = charge(q_zero, i_up, i_down, -STEP)
    q_plus = charge(q_zero, i_up, i_down, STEP)
    dump = vctrl if dump is None else dump
    return f"pump_point {code} {vctrl:.2f} {q_zero:.6e} {q_minus:.6e} {q_plus:.6e} {i_up:.6e} {-i_down:.6e} {dump:.6f}"


def sample_line(code, vctrl, q_zero, i_up=10e-6, i_down=10e-6):
    return " ".join(point_line(code, vctrl, q_zero, i_up, i_down).split()[:6])


def full_log(special=None, kind="corner", **defaults):
    special = special or {}
    lines = ["ngspice chatter", f"pump_run {kind}", "qa = 1e-15 from= 2e-08 to= 4e-08"]
    for code in range(8):
        for vctrl in (0.50, 0.85, 1.20):
            arguments = dict(defaults)
            arguments.update(special.get((code, vctrl), {}))
            if kind == "sample":
                arguments.pop("dump", None)
                lines.append(sample_line(code, vctrl, **arguments))
            else:
                lines.append(point_line(code, vctrl, **arguments))
    return "\n".join(lines) + "\n"


def test_zero_crossing_late_feedback():
    print("charge -0.5 fC at zero offset with 10 uA: balance 50 ps late")
    q_zero = -0.5e-15
    value = pump_post.zero_crossing(charge(q_zero, 10e-6, 5e-6, -STEP), q_zero, charge(q_zero, 10e-6, 5e-6, STEP))
    assert value == pytest.approx(50e-12, abs=0.01e-12)


def test_zero_crossing_early_feedback_uses_down_slope():
    print("charge +0.5 fC with 5 uA down: balance 100 ps early")
    q_zero = 0.5e-15
    value = pump_post.zero_crossing(charge(q_zero, 10e-6, 5e-6, -STEP), q_zero, charge(q_zero, 10e-6, 5e-6, STEP))
    assert value == pytest.approx(-100e-12, abs=0.01e-12)


def test_zero_crossing_rejects_falling_charge():
    with pytest.raises(pump_post.PumpLogError):
        pump_post.zero_crossing(1e-15, 0.0, -1e-15)


def test_figures_known_answers():
    print("one point at 80 ps, currents 11 and 9 uA at code 7")
    text = full_log(
        special={(3, 1.20): {"q_zero": -0.8e-15},
                 (7, 0.85): {"q_zero": 0.0, "i_up": 11e-6, "i_down": 9e-6},
                 (0, 0.85): {"q_zero": 0.0, "i_up": 6.4e-6, "i_down": 6.6e-6, "dump": 0.853}},
        q_zero=-0.1e-15)
    kind, points = pump_post.parse_points(text)
    assert kind == "corner"
    results, spe, worst = pump_post.figures(kind, points)
    assert results["spe_max_ps"] == pytest.approx(80.0, abs=0.01)
    assert worst == (3, 1.20)
    assert spe[(3, 1.20)] > 0
    assert results["mismatch_max_pct"] == pytest.approx(20.0, abs=0.01)
    assert results["icp_min_ua"] == pytest.approx(6.5, abs=0.001)
    assert results["icp_max_ua"] == pytest.approx(10.0, abs=0.001)
    assert results["dump_offset_mv"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(-0.6e-15, 0.9e-15), (0.9e-15, -0.6e-15)])
def test_worst_is_picked_in_either_order(first, second):
    print(f"charges {first} and {second} at two points")
    text = full_log(special={(1, 0.50): {"q_zero": first}, (6, 1.20): {"q_zero": second}}, q_zero=0.0)
    results, _, worst = pump_post.figures(*pump_post.parse_points(text))
    assert results["spe_max_ps"] == pytest.approx(90.0, abs=0.01)
    assert worst == ((1, 0.50) if first > second else (6, 1.20))


@pytest.mark.parametrize("up, down", [(10e-6, 8e-6), (8e-6, 10e-6)])
def test_worst_mismatch_in_either_order(up, down):
    text = full_log(special={(2, 0.85): {"i_up": up, "i_down": down}}, q_zero=0.0)
    results, _, _ = pump_post.figures(*pump_post.parse_points(text))
    assert results["mismatch_max_pct"] == pytest.approx(200 * 2 / 18, abs=0.01)


def test_missing_point_fails():
    lines = full_log(q_zero=0.0).splitlines()
    text = "\n".join(line for line in lines if not line.startswith("pump_point 5 1.20"))
    with pytest.raises(pump_post.PumpLogError):
        pump_post.parse_points(text)


def test_garbled_line_fails():
    text = full_log(q_zero=0.0).replace("pump_point 4 0.85", "pump_point 4 0.85 x", 1)
    with pytest.raises(pump_post.PumpLogError):
        pump_post.parse_points(text)


def test_failed_measure_fails():
    text = full_log(q_zero=0.0).replace(point_line(2, 0.50, 0.0), "pump_point 2 0.50 1e+30 1e+30 1e+30 1e+30 1e+30 1e+30")
    with pytest.raises(pump_post.PumpLogError):
        pump_post.parse_points(text)


def test_wrong_current_sign_fails():
    text = full_log(special={(0, 0.50): {"i_down": -5e-6}}, q_zero=0.0)
    with pytest.raises(pump_post.PumpLogError):
        pump_post.figures(*pump_post.parse_points(text))


def test_script_fails_without_log(tmp_path):
    print("running the script on an empty folder")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "pump_post.py"), str(tmp_path / "run.log")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "spe_max_ps" not in result.stdout


def test_script_prints_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(full_log(q_zero=-0.2e-15))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "pump_post.py"), str(log)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "spe_max_ps = 20" in result.stdout
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["spe_max_ps", "mismatch_max_pct", "icp_min_ua", "icp_max_ua", "dump_offset_mv"]


def test_sample_known_answer():
    print("sample run: one point at 80 ps late, another at 60 ps early")
    text = full_log(special={(3, 1.20): {"q_zero": -0.8e-15},
                             (5, 0.50): {"q_zero": 0.6e-15, "i_down": 10e-6}},
                    kind="sample", q_zero=-0.1e-15)
    kind, points = pump_post.parse_points(text)
    assert kind == "sample"
    results, spe, worst = pump_post.figures(kind, points)
    assert results == {"spe_max_ps": pytest.approx(80.0, abs=0.01)}
    assert worst == (3, 1.20)
    assert spe[(5, 0.50)] == pytest.approx(-60e-12, abs=0.01e-12)


@pytest.mark.parametrize("first, second", [(-0.6e-15, 0.9e-15), (0.9e-15, -0.6e-15)])
def test_sample_worst_in_either_order(first, second):
    text = full_log(special={(1, 0.50): {"q_zero": first}, (6, 1.20): {"q_zero": second}},
                    kind="sample", q_zero=0.0)
    results, _, worst = pump_post.figures(*pump_post.parse_points(text))
    assert results["spe_max_ps"] == pytest.approx(90.0, abs=0.01)
    assert worst == ((1, 0.50) if first > second else (6, 1.20))


def test_sample_missing_point_fails():
    lines = full_log(kind="sample", q_zero=0.0).splitlines()
    text = "\n".join(line for line in lines if not line.startswith("pump_point 7 0.85"))
    with pytest.raises(pump_post.PumpLogError):
        pump_post.parse_points(text)


def test_corner_line_in_sample_run_fails():
    print("a corner's point line under pump_run sample")
    text = full_log(kind="sample", q_zero=0.0).replace(sample_line(2, 0.85, 0.0), point_line(2, 0.85, 0.0))
    with pytest.raises(pump_post.PumpLogError):
        pump_post.parse_points(text)


def test_sample_line_in_corner_run_fails():
    print("a sample's point line under pump_run corner")
    text = full_log(q_zero=0.0).replace(point_line(2, 0.85, 0.0), sample_line(2, 0.85, 0.0))
    with pytest.raises(pump_post.PumpLogError):
        pump_post.parse_points(text)


@pytest.mark.parametrize("change", ["drop", "twice", "unknown"])
def test_run_kind_must_be_named_once(change):
    print(f"pump_run line: {change}")
    text = full_log(q_zero=0.0)
    if change == "drop":
        text = text.replace("pump_run corner\n", "")
    elif change == "twice":
        text = text.replace("pump_run corner\n", "pump_run corner\npump_run sample\n")
    else:
        text = text.replace("pump_run corner", "pump_run typical")
    with pytest.raises(pump_post.PumpLogError):
        pump_post.parse_points(text)


def test_script_prints_only_phase_error_for_sample(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(full_log(kind="sample", q_zero=-0.2e-15))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "pump_post.py"), str(log)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.split() == ["spe_max_ps", "=", "20"]
