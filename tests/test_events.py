import copy
import json
import math
from pathlib import Path

import pytest

from model import events, params

CASE = "tests/cases/logic_params.json"


def quiet_parameters():
    table = copy.deepcopy(params.load(CASE))
    table["leakage_a"] = 0.0
    table.update({key: 0.0 for key in events.START_UP_KEYS})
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


# Oscillator start-up and fine settling

def start_up_parameters(**keys):
    table = quiet_parameters()
    table.update(keys)
    return table


def step_until(loop, outputs, t_end):
    while loop.slot * loop.period < t_end:
        loop.step(outputs)


def test_oscillator_waits_its_start_up_after_en():
    print("en at 0 with a 1.2 us start-up: the first fb edge comes one ratio after 1.2 us, not after the bias")
    table = start_up_parameters(oscillator_start_s=1.2e-6)
    loop = events.Loop(table)
    loop.x = [0.85] * 3
    outputs = events.Outputs(band=5, n=16, hold=True, en=True, settle=True)
    rises = fb_rises(loop, outputs, 100)
    assert rises[0] == pytest.approx(1.2e-6 + 16 / 808e6 + table["divider_delay_s"], abs=1e-12)

    print("with no start-up key the oscillator runs once the bias has settled")
    loop = events.Loop(quiet_parameters())
    loop.x = [0.85] * 3
    rises = fb_rises(loop, outputs, 100)
    assert rises[0] == pytest.approx(table["bias_settle_s"] + 16 / 808e6 + table["divider_delay_s"], abs=1e-12)


def test_fine_step_with_settle_reaches_the_settled_band_in_its_time():
    print("fine 127 to 64 with settle: 0.5 % from the final frequency exactly at 0.4 us, 2 % at 0.2 us")
    table = start_up_parameters(oscillator_fine_settle_s=0.4e-6)
    loop = running_loop(table, 0.85, events.Outputs(band=5, n=16, fine=127, hold=True, en=True))
    loop.step(loop.outputs)
    t0 = loop.slot * loop.period
    outputs = events.Outputs(band=5, n=16, fine=64, hold=True, en=True, settle=True)
    loop.step(outputs)
    assert loop.frequency(t=t0, vtune=0.85) == pytest.approx(808e6 * 1.123, rel=1e-9)
    assert loop.frequency(t=t0 + 0.4e-6, vtune=0.85) / 808e6 - 1 == pytest.approx(0.005, rel=1e-6)
    at_half = loop.frequency(t=t0 + 0.2e-6, vtune=0.85) / 808e6 - 1
    assert at_half == pytest.approx(math.sqrt(0.005 * 0.123), rel=1e-6)

    print("with a zero settling time the code applies at once")
    loop = running_loop(quiet_parameters(), 0.85, events.Outputs(band=5, n=16, fine=127, hold=True, en=True))
    loop.step(loop.outputs)
    loop.step(outputs)
    assert loop.frequency(vtune=0.85) == pytest.approx(808e6, rel=1e-9)


def test_fine_step_without_settle_follows_the_filter():
    print("fine 64 to 127 with settle low: 63 % of the step after one 35 us time constant")
    table = start_up_parameters(oscillator_fine_settle_s=0.4e-6, oscillator_filter_tau_s=35e-6)
    loop = running_loop(table, 0.85, events.Outputs(band=5, n=16, hold=True, en=True))
    loop.step(loop.outputs)
    t0 = loop.slot * loop.period
    loop.step(events.Outputs(band=5, n=16, fine=127, hold=True, en=True))
    moved = loop.frequency(t=t0 + 35e-6, vtune=0.85) / 808e6 - 1
    assert moved == pytest.approx(0.123 * (1 - math.exp(-1)), rel=1e-6)

    print("the filter's default is 35 us when the table gives none")
    loop = running_loop(quiet_parameters(), 0.85, events.Outputs(band=5, n=16, hold=True, en=True))
    loop.step(loop.outputs)
    t0 = loop.slot * loop.period
    loop.step(events.Outputs(band=5, n=16, fine=127, hold=True, en=True))
    assert loop.frequency(t=t0 + 35e-6, vtune=0.85) / 808e6 - 1 == pytest.approx(moved, rel=1e-6)


@pytest.mark.parametrize("release", [-0.002, 0.003])
def test_settle_release_steps_the_frequency_and_decays(release):
    print(f"settle falls with a release step of {release * 100:+.1f} %: the step appears at once, then decays in 35 us")
    table = start_up_parameters(oscillator_fine_settle_s=0.4e-6, oscillator_release_step=release)
    held = events.Outputs(band=5, n=16, hold=True, en=True, settle=True)
    loop = running_loop(table, 0.85, held)
    loop.step(held)
    t0 = loop.slot * loop.period
    loop.step(events.Outputs(band=5, n=16, hold=True, en=True))
    assert loop.frequency(t=t0, vtune=0.85) / 808e6 - 1 == pytest.approx(release, rel=1e-9)
    later = loop.frequency(t=t0 + 35e-6, vtune=0.85) / 808e6 - 1
    assert later == pytest.approx(release * math.exp(-1), rel=1e-6)


def test_start_up_keys_are_read_from_the_file(tmp_path):
    print("the case file's start-up keys reach the loop, and a file without them is refused")
    table = events.load(CASE)
    assert table["oscillator_start_s"] == pytest.approx(1.2e-6)
    assert table["oscillator_release_step"] == pytest.approx(-0.0008)
    assert all(value == 0.0 for value in events.start_up({}).values())
    raw = json.loads(Path(CASE).read_text())
    for key in ("oscillator_start_s", "oscillator_fine_settle_s", "oscillator_release_step"):
        del raw[key]
    bare = tmp_path / "bare.json"
    bare.write_text(json.dumps(raw))
    with pytest.raises(params.ParameterError):
        events.load(bare)


@pytest.mark.parametrize(
    "key, value",
    [("oscillator_start_s", -1e-6), ("oscillator_start_s", "1.2e-6"), ("oscillator_release_step", 2.0), ("oscillator_fine_settle_s", 1.0)],
    ids=["negative", "text", "release not a fraction", "settle in us"],
)
def test_garbled_start_up_keys_fail(tmp_path, key, value):
    print(f"refusing {key} = {value!r}")
    raw = json.loads(Path(CASE).read_text())
    raw[key] = value
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(raw))
    with pytest.raises(params.ParameterError):
        events.load(path)
