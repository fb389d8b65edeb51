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
    """Synthetic transistor run: fb near the reference until the step, then led by 1 ns.

    offset_in_lock is one offset for every edge before the step, or one for each of them."""
    starts = loop.reference_starts(loop.STEP_EDGE + loop.TRANSISTOR_CYCLES + 2, step_at=loop.STEP_EDGE,
                                   step=loop.PHASE_STEP_SMALL)
    time = np.arange(0, starts[-1] + PERIOD / 2, 10e-12)
    step_time = starts[loop.STEP_EDGE]
    fb_period_after = PERIOD * (1.0005 if fb_slows else 0.9995)
    offsets = np.broadcast_to(np.asarray(offset_in_lock, dtype=float), (loop.STEP_EDGE,))
    fb = [start + offset for start, offset in zip(starts[:loop.STEP_EDGE], offsets)]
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
    assert checks["fb_slowed"] == 1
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


def test_transistor_checks_read_the_worst_offset_in_either_order():
    print("offsets of 30, -150 and 60 ps before the step read -150 ps, and so do they reversed")
    edges_in_lock = [loop.RESTART_EDGE + 1, loop.RESTART_EDGE + 2, loop.RESTART_EDGE + 3]
    for values in ([30e-12, -150e-12, 60e-12], [60e-12, -150e-12, 30e-12], [-150e-12, 60e-12, 30e-12]):
        offsets = np.full(loop.STEP_EDGE, 20e-12)
        offsets[edges_in_lock] = values
        time, waves = transistor_waves(offset_in_lock=offsets)
        checks = loop.transistor_checks(time, waves, VDD)
        assert checks["offset_before_step_ps"] == pytest.approx(-150, abs=1)
        assert checks["offset_restart_edge_ps"] == pytest.approx(values[0] * 1e12, abs=1)
        assert checks["offsets_in_lock_ps"] == pytest.approx(np.array(values) * 1e12, abs=1)


def test_transistor_checks_read_the_response():
    print("vctrl rising reads a positive change, fb speeding up reads not slowed")
    time, waves = transistor_waves(vctrl_after=0.84)
    checks = loop.transistor_checks(time, waves, VDD)
    assert checks["vctrl_change_mv"] > 0 and checks["fb_slowed"] == 1
    time, waves = transistor_waves(fb_slows=False)
    assert loop.transistor_checks(time, waves, VDD)["fb_slowed"] == 0


def test_correction_ratio_of_known_changes():
    print("-6 mV against the model's -24 mV is a quarter, +6 mV is minus a quarter")
    assert loop.correction_ratio(-6.0, -24.0) == pytest.approx(0.25)
    assert loop.correction_ratio(6.0, -24.0) == pytest.approx(-0.25)
    assert loop.correction_ratio(-48.0, -24.0) == pytest.approx(2.0)

    print("no predicted change, or a change that is not a number, fails")
    for measured, predicted in ((-6.0, 0.0), (np.nan, -24.0), (-6.0, np.inf)):
        with pytest.raises(ValueError):
            loop.correction_ratio(measured, predicted)


def test_correction_needs_a_quarter_of_the_model():
    print("a fifth of the model's change fails though its sign is right, 0.3 passes")
    assert loop.correction_holds(1, 0.3)
    assert loop.correction_holds(1, loop.CORRECTION_SHARE)
    assert not loop.correction_holds(1, 0.2)
    assert not loop.correction_holds(1, -1.0)

    print("fb that did not slow fails at any size")
    assert not loop.correction_holds(0, 1.0)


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


def series_rc_admittance(f_hz, resistance, capacitance):
    return 1 / (resistance + 1 / (2j * np.pi * f_hz * capacitance))


def test_capacitance_of_a_known_input():
    print("427 fF, alone or behind 100 Ohm, is read back within 0.1 %")
    f_hz = np.logspace(5, 7, 21)
    for resistance in (0.0, 100.0):
        result = loop.capacitance_fit(f_hz, series_rc_admittance(f_hz, resistance, 427e-15))
        assert result["cap"] == pytest.approx(427e-15, rel=1e-3)
        assert result["fit"] < 0.01


def test_capacitance_fit_refuses_other_inputs():
    f_hz = np.logspace(5, 7, 21)
    good = series_rc_admittance(f_hz, 100.0, 427e-15)

    print("an inductor, a shunt resistor of 100 kOhm and 10 kOhm in series fail")
    with pytest.raises(ValueError):
        loop.capacitance_fit(f_hz, 1 / (2j * np.pi * f_hz * 1e-6))
    with pytest.raises(ValueError):
        loop.capacitance_fit(f_hz, good + 1e-5)
    with pytest.raises(ValueError):
        loop.capacitance_fit(f_hz, series_rc_admittance(f_hz, 10e3, 427e-15))

    print("a non-finite point, a zero, two points or unequal lengths fail")
    for bad_f, bad_y in ((f_hz, np.where(f_hz > 1e6, np.nan, good)), (f_hz, np.where(f_hz > 1e6, 0, good)),
                         (f_hz[:2], good[:2]), (f_hz, good[:-1])):
        with pytest.raises(ValueError):
            loop.capacitance_fit(bad_f, bad_y)


def test_admittance_from_an_ac_file(tmp_path):
    print("the source's current is negated: 427 fF reads 427 fF, not an inductor")
    f_hz = np.logspace(5, 7, 21)
    current = -series_rc_admittance(f_hz, 100.0, 427e-15)
    path = tmp_path / "admittance.txt"
    np.savetxt(path, np.column_stack([f_hz, current.real, current.imag]))
    assert loop.admittance_from_file(path)["cap"] == pytest.approx(427e-15, rel=1e-3)

    print("a missing file, a wrong column count or a text line fails")
    with pytest.raises(spice.BenchError):
        loop.admittance_from_file(tmp_path / "missing.txt")
    np.savetxt(path, np.column_stack([f_hz, current.real]))
    with pytest.raises(spice.BenchError):
        loop.admittance_from_file(path)
    path.write_text("1e5 -1e-9 -2e-7\nfrequency real imaginary\n")
    with pytest.raises(ValueError):
        loop.admittance_from_file(path)


def test_fitted_oscillator_carries_the_admittance():
    print("the behavioural oscillator loads vtune with the measured capacitance")
    curve = {"v0": 0.85, "f0": 800e6, "kvco": 300e6, "k2": 0.0}
    text = loop.fitted_models(curve, VDD, {"cap": 427e-15, "fit": 1e-3})
    assert "cvtune vtune vss 4.27e-13" in text
    assert "31f" not in text


def test_ring_level_prediction():
    print("nothing before the first reading, then the last reading from another band")
    assert loop.predicted_ring_level([], 7, 0.85) is None
    history = [(7, 0.85, 1.3166), (3, 0.85, 1.3155)]
    assert loop.predicted_ring_level(history, 5, 0.85) == pytest.approx(1.3155)

    print("within a band, the line through its readings: 0.2 V/V from 1.31 V at 0.85 V")
    history += [(5, 0.85, 1.31), (5, 1.0, 1.34)]
    assert loop.predicted_ring_level(history, 5, 0.9) == pytest.approx(1.32)
    assert loop.predicted_ring_level(history, 5, 0.75) == pytest.approx(1.29)
    assert loop.predicted_ring_level(history, 7, 1.0) == pytest.approx(1.3166)


def reading_deck(hold_offsets, switch_at=loop.SETTLE_HOLD, stop_at=None):
    """Clock at 1 GHz until switch_at and 800 MHz after, filtered nodes at fixed offsets."""
    header, cascode = hold_offsets
    phase = f"(time < {switch_at:.6g} ? 1e9*time : {switch_at * 1e9:.6g} + 0.8e9*(time-{switch_at:.6g}))"
    if stop_at is not None:
        phase = f"(time < {stop_at:.6g} ? {phase} : 0.25)"
    return f"""* settled reading
bclk clk 0 v=0.9*(1+tanh(20*sin(6.283185307*{phase})))
vpfd xvco.pfd 0 1.2
vpfg xvco.pfg 0 {1.2 + header}
vvcas xvco.vcas 0 1.0
vvcasf xvco.vcasf 0 {1.0 + cascode}
bring xvco.vring 0 v=1.3+0.1*exp(-time/2n)
{loop.settled_reading("clk", 0.9)}
.end
"""


def test_settled_reading_ignores_the_hold(tmp_path):
    print("a clock at 1 GHz through the hold and 800 MHz after reads 800 MHz")
    log = spice.run(tmp_path, "reading", reading_deck((0.0, 0.0)))
    assert spice.measured(log, "freq_hz") == pytest.approx(800e6, rel=1e-3)
    assert spice.measured(log, "ring_level") == pytest.approx(1.3, abs=1e-4)

    print("offsets of 0.05 mV on the header gate and -0.2 mV on the cascode gate are worth 0.082 %")
    log = spice.run(tmp_path, "reading", reading_deck((0.05e-3, -0.2e-3)))
    assert spice.measured(log, "header_offset") == pytest.approx(0.05e-3, rel=1e-3)
    assert loop.unsettled_pct(log) == pytest.approx(0.68 * 0.05 + 0.24 * 0.2, rel=1e-3)

    print("the same offsets on the other nodes are worth a different share")
    log = spice.run(tmp_path, "reading", reading_deck((-0.2e-3, 0.05e-3)))
    assert loop.unsettled_pct(log) == pytest.approx(0.68 * 0.2 + 0.24 * 0.05, rel=1e-3)


def test_settled_reading_fails_without_edges(tmp_path):
    print("a clock that stops just after the hold fails the run")
    with pytest.raises(spice.BenchError):
        spice.run(tmp_path, "reading", reading_deck((0.0, 0.0), stop_at=loop.SETTLE_HOLD + 5e-9))

    print("a log without the offsets fails")
    with pytest.raises(spice.BenchError):
        loop.unsettled_pct("freq_hz = 8e8\nheader_offset = 1e-5\n")


def test_ring_level_of_a_known_supply(tmp_path):
    print("a supply settling from 1.40 V to 1.28 V with 50 mV of ripple reads 1.28 V over the window")
    deck = f"""* ring level
bring xvco.vring 0 v=1.28+0.12*exp(-time/1n)+0.05*sin(6.283185307*800meg*time)
{loop.ring_level_reading()}
.end
"""
    log = spice.run(tmp_path, "ring", deck)
    assert spice.measured(log, "ring_level") == pytest.approx(1.28, abs=1e-3)

    print("a deck without the ring supply fails")
    with pytest.raises(spice.BenchError):
        spice.run(tmp_path, "ring", deck.replace("bring xvco.vring", "bring xvco.other"))


def test_ring_start_presets_the_measured_level():
    print("the ring supply starts at 0.72 VDD, or at the level given")
    assert "v(xvco.vring)=1.296" in loop.ring_start("xvco", VDD)
    assert "v(xtop.xvco.vring)=1.2795" in loop.ring_start("xtop.xvco", VDD, 1.2795)


def fake_readings(monkeypatch, frequencies, unsettled_mv=0.0):
    """Stand in for ngspice: each reading gives the next frequency and keeps its deck."""
    decks = []

    def run(workdir, name, deck_text):
        if name.endswith("_pilot"):
            return "ring_level = 1.33\n"
        decks.append(deck_text)
        return (f"freq_hz = {frequencies[len(decks) - 1]:.6e}\nheader_offset = {unsettled_mv * 1e-3:.6e}\n"
                "cascode_offset = 0\nring_level = 1.33\n")

    monkeypatch.setattr(loop.spice, "run", run)
    monkeypatch.setattr(loop, "oscillator_deck", lambda settings, netlist, band, vtune, reading: reading)
    return decks


def test_unsettled_reading_fails_after_its_attempts(monkeypatch):
    print("a reading whose filtered nodes stay worth 0.34 % fails after two attempts")
    decks = fake_readings(monkeypatch, [700e6, 700e6, 700e6], unsettled_mv=0.5)
    with pytest.raises(spice.BenchError):
        loop.oscillator_frequency({"vdd": VDD, "dir": "unused"}, "unused", 5, 0.85)
    assert len(decks) == loop.READ_ATTEMPTS

    print("worth 0.068 %, the first reading is kept")
    decks = fake_readings(monkeypatch, [700e6, 710e6], unsettled_mv=0.1)
    frequency, _ = loop.oscillator_frequency({"vdd": VDD, "dir": "unused"}, "unused", 5, 0.85)
    assert frequency == pytest.approx(700e6) and len(decks) == 1


def test_chunked_run_records_its_processor_time(tmp_path):
    print("the chunked run adds one line with its wall and processor time to times.tsv")
    loop.run_in_chunks(tmp_path, "part", RC_DECK, "wrdata part.txt v(out)", lambda chunk: None)
    lines = (tmp_path / "times.tsv").read_text().splitlines()
    assert len(lines) == 1
    name, wall, cpu = lines[0].split("\t")
    assert name == "part" and float(wall) >= 0 and float(cpu) >= 0


def test_settling_deck_takes_its_step_and_drops_the_fitted_cells(tmp_path):
    print("the settling deck's transient runs to 10 us with a 50 ps largest step, without the fitted cells")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt vco a b\nr1 a b 1k\n.ends vco\n.subckt lpf a b\nr1 a b 1k\n.ends lpf\n")
    settings = {"vdd": VDD, "dir": tmp_path, "header": tmp_path / "header.spice"}
    curve = {"v0": 0.9, "f0": 800e6, "kvco": 300e6, "k2": 0.0}
    deck = loop.settling_deck(settings, netlist, 4, curve, 1, {"cap": 430e-15, "fit": 1e-3})
    assert ".tran 0.1n 1e-05 0 50p\n" in deck
    assert ".subckt vco" not in (tmp_path / "netlist_settling.spice").read_text()


def test_reap_hands_back_the_exit_status():
    print("a process that ends gives its status to Popen, one that runs on times out")
    import subprocess
    done = subprocess.Popen(["sh", "-c", "exit 3"])
    usage = loop.reap(done, timeout=10)
    assert done.returncode == 3 and done.poll() == 3 and usage.ru_utime >= 0
    slow = subprocess.Popen(["sleep", "5"])
    try:
        with pytest.raises(subprocess.TimeoutExpired):
            loop.reap(slow, timeout=0.3)
    finally:
        slow.kill()
        slow.wait()
