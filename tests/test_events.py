import copy
import math

import pytest

from model import events, params

CASE = "tests/cases/logic_params.json"


def quiet_parameters():
    table = copy.deepcopy(params.load(CASE))
    table["leakage_a"] = 0.0
    return table


def running_loop(table, vtune, outputs):
    loop = events.Loop(table)
    loop.x = [vtune] * 3
    loop.en_since = -1.0
    loop.outputs = outputs
    return loop


def fb_rises(loop, outputs, slots):
    rises = []
    for _ in range(slots):
        rises += [t for t, pin, level in loop.step(outputs) if pin == "fb" and level == 1]
    return rises


def test_filter_step_response():
    print("10 uA into the filter from rest: charge, early slope and the final ramp")
    r1, c1, c2, r3, c3 = 27e3, 53e-12, 1.5e-12, 20e3, 0.3e-12
    network = events.Filter(r1, c1, c2, r3, c3)
    current = 10e-6

    # Early on only C2 takes the charge
    x, _ = network.step([0.0, 0.0, 0.0], current, 0.2e-9)
    assert x[1] == pytest.approx(current * 0.2e-9 / c2, rel=0.05)
    assert x[2] < x[1] and x[0] < x[1]

    # Every charge ends on the three capacitors
    x, _ = network.step([0.0, 0.0, 0.0], current, 20e-6)
    assert network.charge(x) == pytest.approx(current * 20e-6, rel=1e-9)

    # The nodes ramp together, with R1 and R3 carrying their capacitors' share
    total = c1 + c2 + c3
    slope = current / total
    vctrl = (current * 20e-6 + r1 * c1**2 * slope + r3 * c3**2 * slope) / total
    assert x[1] == pytest.approx(vctrl, rel=1e-4)
    assert x[1] - x[0] == pytest.approx(r1 * c1 * slope, rel=1e-3)
    assert x[1] - x[2] == pytest.approx(r3 * c3 * slope, rel=1e-3)

    # Two steps give exactly what one step gives, and the vtune integral adds up
    half, area1 = network.step([0.0, 0.0, 0.0], current, 10e-6)
    whole, area2 = network.step(half, current, 10e-6)
    direct, area = network.step([0.0, 0.0, 0.0], current, 20e-6)
    assert whole == pytest.approx(direct, rel=1e-9)
    assert area1 + area2 == pytest.approx(area, rel=1e-9)


def test_fb_edges_at_fixed_vtune():
    print("band 5 at 0.85 V: 808 MHz, N = 16, pump held off")
    table = quiet_parameters()
    outputs = events.Outputs(band=5, n=16, hold=True, en=True)
    loop = running_loop(table, 0.85, outputs)
    rises = fb_rises(loop, outputs, 40)
    period = 16 / 808e6
    delay = table["divider_delay_s"]
    assert len(rises) > 30
    for k, t in enumerate(rises):
        assert t == pytest.approx((k + 1) * period + delay, abs=1e-12)

    print("the top fine code runs 12.3 % faster, with a ratio of 12")
    outputs = events.Outputs(band=5, n=12, fine=127, hold=True, en=True)
    loop = running_loop(table, 0.85, outputs)
    loop.ratio = 12
    loop.ratios.clear()
    rises = fb_rises(loop, outputs, 20)
    assert rises[1] - rises[0] == pytest.approx(12 / (808e6 * 1.123), abs=1e-12)


def test_realign_restarts_one_ratio_after_the_reference_edge():
    print("realign raised on edge 10: fb parks, restarts on edge 12, first edge N clocks later")
    table = quiet_parameters()
    idle = events.Outputs(band=5, n=16, hold=True, en=True)
    loop = running_loop(table, 0.85, idle)
    loop.phase = 7.3
    fb_rises(loop, idle, 10)
    raised = events.Outputs(band=5, n=16, hold=True, en=True, realign=True)
    rises = fb_rises(loop, raised, 1) + fb_rises(loop, idle, 4)
    restart = 12 * loop.period
    after = [t for t in rises if t > restart]
    assert after[0] == pytest.approx(restart + 16 / 808e6 + table["divider_delay_s"], abs=1e-12)
    assert not [t for t in rises if 10.5 * loop.period + 16 / 808e6 + 1e-9 < t < restart]


def test_locked_loop_settles():
    print("band 5, code 2, N = 16, closed from 5 ns of phase error at 0.80 V")
    table = params.load(CASE)
    outputs = events.Outputs(band=5, cp_code=2, n=16, en=True)
    loop = running_loop(table, 0.80, outputs)
    loop.phase = 4.0
    rises = fb_rises(loop, outputs, 800)
    errors = [t - round(t / loop.period) * loop.period for t in rises]
    assert abs(errors[0]) > 3e-9
    settled = errors[-50:]
    print(f"phase error at the end {settled[-1] * 1e12:.1f} ps, vctrl {loop.vctrl:.3f} V")
    assert max(abs(e) for e in settled) < 20e-12
    assert loop.frequency() == pytest.approx(800e6, rel=1e-5)
    assert loop.vctrl == pytest.approx(0.815, abs=0.01)
    assert loop.clear_late(loop.t)


def test_missing_reference_sets_late_and_drains_vctrl():
    print("no reference from 1 us: dn stays high alone, late sets one bound after the last fb edge")
    table = params.load(CASE)
    outputs = events.Outputs(band=5, cp_code=2, n=16, en=True)
    loop = running_loop(table, 0.815, outputs)
    loop.add_reference_gap(1e-6, 3e-6)
    late = []
    rises = []
    for _ in range(60):
        for t, pin, level in loop.step(outputs):
            if pin == "late" and level == 1 and t > 0.5e-6:
                late.append(t)
            if pin == "fb" and level == 1:
                rises.append(t)
    bound = table["window_bound_s"][1]
    assert len(late) == 1
    last = max(t for t in rises if t <= late[0])
    assert last == pytest.approx(1e-6, abs=1e-9)
    assert late[0] == pytest.approx(last + bound, abs=1e-12)
    assert loop.vctrl < 0.80
    assert not loop.clear_late(late[0] + 1e-9)


def test_force_pulls_every_node_to_the_tap():
    print("high tap from 0 V: one force time constant reaches 63 %")
    table = quiet_parameters()
    outputs = events.Outputs(band=5, n=8, force_tap=3, en=True)
    loop = running_loop(table, 0.0, outputs)
    slots = round(table["force_tau_s"] * table["ref_hz"])
    for _ in range(slots):
        loop.step(outputs)
    expected = table["taps"][2] * (1 - math.exp(-slots * loop.period / table["force_tau_s"]))
    assert loop.vtune == pytest.approx(expected, rel=0.01)
    assert loop.x[0] == pytest.approx(expected, rel=0.01)


def test_garbled_parameters_fail():
    print("a loop refuses a table with a key missing")
    table = copy.deepcopy(params.load(CASE))
    del table["filter"]["r3"]
    with pytest.raises((params.ParameterError, TypeError)):
        events.Loop(params.check(table))


def test_ratio_taken_when_fb_falls_sets_the_cycle_after_next():
    print("n moves from 16 to 20 in one reference cycle: the cycle after the next fb fall is 20 clocks")
    table = quiet_parameters()
    loop = running_loop(table, 0.85, events.Outputs(band=5, n=16, hold=True, en=True))
    period = 1 / 808e6
    falls = []
    rises = []
    for slot in range(30):
        outputs = events.Outputs(band=5, n=20 if slot == 12 else 16, hold=True, en=True)
        for t, pin, level in loop.step(outputs):
            if pin == "fb":
                (rises if level else falls).append((t, slot))
    caught = [k for k, (t, slot) in enumerate(falls) if slot == 12]
    assert len(caught) == 1
    lengths = [round((b[0] - a[0]) / period) for a, b in zip(rises, rises[1:])]
    assert lengths.count(20) == 1
    fall_time = falls[caught[0]][0]
    after_fall = [t for t, _ in rises if t > fall_time]
    assert round((after_fall[2] - after_fall[1]) / period) == 20
    assert round((after_fall[1] - after_fall[0]) / period) == 16


def test_forced_frequency_and_drift():
    print("a pinned oscillator ignores vtune, a drift of -10 % scales the band table")
    table = quiet_parameters()
    outputs = events.Outputs(band=5, n=16, hold=True, en=True)
    loop = running_loop(table, 0.85, outputs)
    loop.forced_hz = 802.4e6
    assert loop.frequency(vtune=0.5) == pytest.approx(802.4e6)
    loop.forced_hz = None
    loop.drift = lambda t: 0.9
    loop.frequency_offset = 0.01
    assert loop.frequency(vtune=0.85) == pytest.approx(808e6 * 0.9 * 1.01)
    rises = fb_rises(loop, outputs, 20)
    assert rises[1] - rises[0] == pytest.approx(16 / (808e6 * 0.909), abs=1e-12)
