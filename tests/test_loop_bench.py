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


def transistor_waves(clk_per_fb=loop.N, vctrl_after=0.80, fb_slows=True, offset_in_lock=20e-12):
    """Synthetic transistor run: fb near the reference until the step, then led by 1 ns."""
    starts = loop.reference_starts(loop.STEP_EDGE + loop.TRANSISTOR_CYCLES + 2, step_at=loop.STEP_EDGE,
                                   step=loop.PHASE_STEP_SMALL)
    time = np.arange(0, starts[-1] + PERIOD / 2, 10e-12)
    step_time = starts[loop.STEP_EDGE]
    fb_period_after = PERIOD * (1.0005 if fb_slows else 0.9995)
    fb = [start + offset_in_lock for start in starts[:loop.STEP_EDGE]]
    while fb[-1] < time[-1]:
        fb.append(fb[-1] + (PERIOD if fb[-1] < step_time - PERIOD else fb_period_after))
    clk = []
    for start, end in zip(fb[:-1], fb[1:]):
        clk += list(np.linspace(start, end, clk_per_fb, endpoint=False) + 5e-12)
    ramp = np.clip((time - step_time) / (time[-1] - step_time), 0, 1)
    vctrl = 0.82 + (vctrl_after - 0.82) * ramp
    waves = {"ref": square(time, starts, PERIOD / 2), "fb": square(time, fb, PERIOD / 2),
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
    assert checks["offset_before_step_ps"] == pytest.approx(20, abs=1)
    assert checks["vctrl_level"] == pytest.approx(0.82)
    assert checks["vctrl_trajectory"].size == loop.TRANSISTOR_CYCLES
    assert np.all(np.diff(checks["vctrl_trajectory"]) < 0)


def test_transistor_checks_read_the_offset_before_the_step():
    print("fb 400 ps late or 400 ps early before the step reads +400 or -400 ps")
    for offset in (400e-12, -400e-12):
        time, waves = transistor_waves(offset_in_lock=offset)
        checks = loop.transistor_checks(time, waves, VDD)
        assert checks["offset_before_step_ps"] == pytest.approx(offset * 1e12, abs=1)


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


def test_transistor_checks_need_the_step():
    print("a reference without its phase step fails")
    time, waves = transistor_waves()
    starts = loop.reference_starts(loop.STEP_EDGE + loop.TRANSISTOR_CYCLES + 2)
    waves["ref"] = square(time, starts, PERIOD / 2)
    with pytest.raises(ValueError):
        loop.transistor_checks(time, waves, VDD)


def test_reference_steps_once():
    print("regular edges every 20 ns, then every edge 2 ns late, repeating from the last")
    starts = loop.reference_starts(4, step_at=3, step=2e-9)
    assert starts == pytest.approx([loop.FIRST_EDGE + k * PERIOD + (2e-9 if k == 3 else 0) for k in range(4)])
    source = loop.reference_pwl(VDD, starts)
    assert f"r={starts[-1]:.6g}" in source

    print("a shift moves every edge from its index on")
    shifted = loop.reference_starts(6, shift_from=3, shift=0.3e-9, step_at=5, step=1e-9)
    assert np.diff(shifted) == pytest.approx([PERIOD, PERIOD, PERIOD + 0.3e-9, PERIOD, PERIOD + 1e-9])


def test_restart_offset_of_a_late_edge():
    print("fb restarting 358 ps after the reference edge reads +358 ps, and 120 ps early reads -120 ps")
    time = np.arange(0, 80e-9, 10e-12)
    starts = loop.reference_starts(loop.RESTART_EDGE + 2)
    ref = square(time, starts, PERIOD / 2)
    for offset in (358e-12, -120e-12):
        fb = square(time, [5e-9, starts[-1] + offset], 8e-9)
        assert loop.restart_offset(time, {"ref": ref, "fb": fb}, VDD) == pytest.approx(offset, abs=2e-12)

    print("no fb edge after the restart, or a missing reference edge, fails")
    with pytest.raises(ValueError):
        loop.restart_offset(time, {"ref": ref, "fb": square(time, [5e-9], 8e-9)}, VDD)
    with pytest.raises(ValueError):
        loop.restart_offset(time, {"ref": square(time, starts[:2], PERIOD / 2), "fb": ref}, VDD)


def test_settling_drift_of_known_ramps():
    print("offsets moving 0.6 ps a cycle drift by 30 ps over a microsecond, either sign")
    ref = np.arange(300) * PERIOD
    assert loop.settling_drift(ref, 0.6e-12 * np.arange(300)) == pytest.approx(30e-12, rel=0.01)
    assert loop.settling_drift(ref, -0.6e-12 * np.arange(300)) == pytest.approx(-30e-12, rel=0.01)
    assert loop.settling_drift(ref, np.full(300, 80e-12)) == pytest.approx(0, abs=1e-18)

    print("a run shorter than a microsecond fails")
    with pytest.raises(ValueError):
        loop.settling_drift(ref[:40], np.zeros(40))


def test_bias_loads_only_the_unused_outputs():
    print("each unused bias output gets one diode load, the used ones none")
    text = loop.bias_with_loads(["ib_cp", "icp_ref"])
    for name in ("ib_vco", "ib_wd", "iwd_ref"):
        assert f"xload_{name} {name} {name} 0 0" in text
    for name in ("ib_cp", "icp_ref"):
        assert f"xload_{name}" not in text
    assert "ad=" in text and "ps=" in text


def test_internal_nodes_of_a_nested_cell():
    print("nodes inside a cell and its children, ports left out")
    netlist = """
.subckt inner a y vdd vss
x1 y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
cw mid vss 1f
.ends inner
.subckt outer in out vdd vss
xi1 in n1 vdd vss inner
xi2 n1
+ out vdd vss inner
.ends outer
"""
    names = loop.internal_nodes(netlist, "outer", "xtop.xo")
    assert names == ["xtop.xo.n1", "xtop.xo.xi1.mid", "xtop.xo.xi2.mid"]
    with pytest.raises(spice.BenchError):
        loop.internal_nodes(netlist, "missing", "xtop")


RC_DECK = """* chunked rc
v1 in 0 sin(0 1 1meg)
r1 in out 1k
c1 out 0 1n
.tran 1n 10u
.control
set noaskquit
stop when time > 2e-6
run
wrdata part.txt v(out)
shell touch part_0.done
.endc
.end
"""


def test_chunked_run_resumes_where_it_paused(tmp_path):
    print("a run paused at 2 us and resumed to 5 us ends at 5 us with one continuous record")
    ends = []

    def go_on(chunk):
        data = np.loadtxt(tmp_path / "part.txt", ndmin=2)
        ends.append(data[-1, 0])
        return 5e-6 if chunk == 0 else None

    chunks = loop.run_in_chunks(tmp_path, "part", RC_DECK, "wrdata part.txt v(out)", go_on)
    assert chunks == 1
    assert ends[0] == pytest.approx(2e-6, abs=0.01e-6)
    assert ends[1] == pytest.approx(5e-6, abs=0.01e-6)
    data = np.loadtxt(tmp_path / "part.txt", ndmin=2)
    assert data[0, 0] == 0 and np.all(np.diff(data[:, 0]) > 0)


def test_chunked_run_fails_on_a_broken_deck(tmp_path):
    print("a deck that names an unknown subcircuit fails")
    broken = RC_DECK.replace("c1 out 0 1n", "x1 out 0 nosuchcell")
    with pytest.raises(spice.BenchError):
        loop.run_in_chunks(tmp_path, "part", broken, "wrdata part.txt v(out)", lambda chunk: None)
