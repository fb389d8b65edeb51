import pathlib
import subprocess
import sys

import numpy as np
import pytest

from benches import vmon_post as post
from benches.spice import BenchError

VDD = 1.8
SCRIPT = pathlib.Path(post.__file__)

# vctrl schedule of the bench at 1.8 V
WAYPOINTS = [(0, 0.50), (11, 0.50), (12, 0.625), (37, 0.675), (39, 1.025), (64, 1.075), (66, 1.20),
             (70, 1.20), (72, 1.075), (97, 1.025), (99, 0.85), (103, 0.85), (105, 0.675), (130, 0.625),
             (132, 0.50), (140, 0.50), (142, 1.20), (146, 1.20)]


def bench_waves(low=(0.656, 0.644), high=(1.056, 1.046), kicks=(0, 0, 0, 0), leakage=0.0,
                supply=(3e-6, 2e-9), capacitance=40e-15):
    """Waves of an ideal monitor: trips at the given vctrl, a kick of the given charge at each
    edge (low rising, low falling, high rising, high falling), a steady leakage and supply current."""
    time = np.arange(0, 146e-6 + 1e-12, 10e-9)
    vctrl = np.interp(time, [t * 1e-6 for t, _ in WAYPOINTS], [v for _, v in WAYPOINTS])
    en = np.where((time > 1.04e-6) & (time < 136.04e-6), VDD, 0.0)
    vlow, vhigh = np.zeros_like(time), np.zeros_like(time)
    low_state, high_state = True, False
    for k, value in enumerate(vctrl):
        low_state = value < (low[1] if not low_state else low[0]) if en[k] else True
        high_state = value > (high[0] if not high_state else high[1]) if en[k] else False
        vlow[k] = VDD * low_state * (en[k] > 0)
        vhigh[k] = VDD * high_state * (en[k] > 0)
    current = capacitance * np.gradient(vctrl, time) + leakage
    edges_at = [
        time[np.nonzero((time > 11e-6) & (np.diff(vlow, prepend=vlow[0]) < 0))[0][0]],
        time[np.nonzero((time > 11e-6) & (time < 132e-6) & (np.diff(vlow, prepend=vlow[0]) > 0))[0][0]],
        time[np.nonzero((time > 11e-6) & (np.diff(vhigh, prepend=vhigh[0]) > 0))[0][0]],
        time[np.nonzero((time > 11e-6) & (np.diff(vhigh, prepend=vhigh[0]) < 0))[0][0]],
    ]
    for when, amount in zip(edges_at, kicks):
        pulse = np.exp(-0.5 * ((time - when - 50e-9) / 20e-9) ** 2)
        current += amount * pulse / np.trapezoid(pulse, time)
    isupply = np.where(en > 0, supply[0], supply[1])
    return time, {"vctrl": vctrl, "en": en, "vlow": vlow, "vhigh": vhigh, "ictrl": current, "isupply": isupply}


def write(folder, time, wave):
    names = ["vctrl", "en", "vlow", "vhigh", "ictrl", "isupply"]
    columns = []
    for name in names:
        columns += [time, wave[name]]
    np.savetxt(folder / "vmon_tran.txt", np.column_stack(columns), fmt="%.15e")


def test_known_thresholds_hysteresis_and_power(tmp_path):
    print("trips at 0.656/0.644 and 1.056/1.046 V read 0.650 and 1.051 V, 12 and 10 mV")
    write(tmp_path, *bench_waves())
    values = post.figures(tmp_path, VDD)
    assert values["low_v"] == pytest.approx(0.650, abs=0.2e-3)
    assert values["high_v"] == pytest.approx(1.051, abs=0.2e-3)
    assert values["low_hysteresis_mv"] == pytest.approx(12, abs=0.4)
    assert values["high_hysteresis_mv"] == pytest.approx(10, abs=0.4)
    assert values["high_offset_mv"] == pytest.approx(1.0, abs=0.2)
    assert values["power_uw"] == pytest.approx(5.4, rel=1e-6)
    assert values["power_off_uw"] == pytest.approx(0.0036, rel=1e-6)
    assert values["level_errors"] == 0
    assert values["kick_fc"] < 0.02


def test_offset_is_unsigned_and_scales_with_the_supply(tmp_path):
    print("a low threshold 8 mV under 0.65 V reads 8 mV; at 1.71 V the nominal is 0.6175 V")
    write(tmp_path, *bench_waves(low=(0.647, 0.637)))
    assert post.figures(tmp_path, VDD)["low_offset_mv"] == pytest.approx(8, abs=0.2)
    centre, hysteresis, offset = post.threshold_figures(0.6225, 0.6125, 0.65 * 1.71 / 1.8)
    assert centre == pytest.approx(0.6175) and hysteresis == pytest.approx(0.010)
    assert offset == pytest.approx(0, abs=1e-12)


def test_swapped_trips_read_negative_hysteresis():
    print("a rising trip below the falling one gives negative hysteresis")
    assert post.threshold_figures(0.645, 0.655, 0.65)[1] == pytest.approx(-0.010)


@pytest.mark.parametrize("kicks", [(0.6e-15, 0.1e-15, 0, 0), (0, 0, 0.1e-15, -0.6e-15)])
def test_worst_kick_in_either_position(tmp_path, kicks):
    print(f"kicks {kicks}: the worst reads 0.6 fC, over 40 fF of ramp current")
    write(tmp_path, *bench_waves(kicks=kicks))
    assert post.figures(tmp_path, VDD)["kick_fc"] == pytest.approx(0.6, abs=0.02)


def test_leakage_read_in_the_holds(tmp_path):
    print("a steady 7 pA into vctrl reads 7 pA")
    write(tmp_path, *bench_waves(leakage=7e-12))
    assert post.figures(tmp_path, VDD)["leakage_pa"] == pytest.approx(7, rel=1e-3)


def test_worst_hold_leakage_in_either_order():
    print("a 9 pA hold first or last wins over 2 pA")
    time, wave = bench_waves()
    for hold in (post.HOLDS[0], post.HOLDS[-1]):
        current = wave["ictrl"].copy()
        current[(time >= hold[0]) & (time <= hold[1])] = 9e-12
        other = post.HOLDS[-1] if hold is post.HOLDS[0] else post.HOLDS[0]
        current[(time >= other[0]) & (time <= other[1])] = 2e-12
        leakage = post.hold_figures(time, dict(wave, ictrl=current), VDD)[1]
        assert leakage == pytest.approx(9e-12)


def test_wrong_level_counts(tmp_path):
    print("vhigh stuck high with en low is one error a hold")
    time, wave = bench_waves()
    stuck = wave["vhigh"].copy()
    stuck[time > 137e-6] = VDD
    assert post.hold_figures(time, dict(wave, vhigh=stuck), VDD)[0] == 2


def test_chatter_fails():
    print("a second vlow fall during the ramps is an error")
    time, wave = bench_waves()
    vlow = wave["vlow"].copy()
    vlow[(time > 46e-6) & (time < 46.5e-6)] = VDD
    with pytest.raises(BenchError):
        post.trip_points(time, wave["vctrl"], vlow, VDD, first="fall")


def test_missing_edge_fails():
    print("vhigh that never falls is an error")
    time, wave = bench_waves()
    with pytest.raises(BenchError):
        post.trip_points(time, wave["vctrl"], np.where(time > 46e-6, VDD, 0.0), VDD, first="rise")


def test_bent_ramp_fails():
    print("a kick window across a change of slope is an error")
    time, wave = bench_waves()
    with pytest.raises(BenchError):
        post.kick(time, wave["vctrl"], wave["ictrl"], 13e-6)


def test_moving_hold_fails():
    print("vctrl moving during a hold is an error")
    time, wave = bench_waves()
    moved = wave["vctrl"] + np.where((time > 10.5e-6) & (time < 11e-6), 0.01, 0)
    with pytest.raises(BenchError):
        post.hold_figures(time, dict(wave, vctrl=moved), VDD)


def test_garbled_file_fails(tmp_path):
    print("a garbled wave file is an error")
    write(tmp_path, *bench_waves())
    path = tmp_path / "vmon_tran.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        post.figures(tmp_path, VDD)


def test_missing_file_exits_nonzero(tmp_path):
    print("the script fails on an empty folder")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "1.8"], capture_output=True, text=True)
    assert result.returncode != 0


def test_script_prints_figures(tmp_path):
    print("the script prints every figure")
    write(tmp_path, *bench_waves())
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "1.8"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for name in ("low_offset_mv", "high_hysteresis_mv", "kick_fc", "leakage_pa", "power_uw", "level_errors"):
        assert f"{name} = " in result.stdout
