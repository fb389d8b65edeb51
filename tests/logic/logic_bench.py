"""Logic bench cases on the loop model"""

import copy
import math
import os

import cocotb
import numpy as np

from model import events

from harness import (
    BAND_FAIL,
    BUSY,
    CODES,
    CTRL,
    DIV_FRAC,
    DIV_INT,
    GAIN_FAIL,
    LOCK_CFG,
    LOL,
    LOL_CLR,
    REFUSED_CLR,
    SPREAD,
    SPREAD_EN,
    START,
    STATUS,
    TRACK_EN,
    TRACK_LIMIT,
    WD_BOUND,
    WRITE_REFUSED,
    Harness,
    divide_word,
)

COLD_START_LIMIT_S = 30e-6
RELOCK_LIMIT_S = 6e-6
UNLOCK_FLAG_LIMIT_S = 3e-6
GAP_S = 20e-6
SPREAD_DEPTH = 327
SPREAD_PERIOD_S = 1 / 32e3
CONTROL_WINDOW_V = (0.50, 1.20)
SEARCH_WINDOW_V = (0.55, 1.15)
TRACKED_V = (0.60, 1.10)
LOCK_TIMEOUT_S = 60e-6
FRACTION = 0.04

# The wait from start to band search covers the oscillator's start-up plus 25 %
START_UP_MARGIN = 1.25

# Gain trim as the plan sets it
TRIM_CYCLES = 192
TRIM_N = 8
TRIM_TAPS_V = (0.55, 1.15)
NOMINAL_R1 = 27e3
NOMINAL_CROSSOVER_HZ = 0.64e6
LOOP_GAIN_RANGE = (0.77, 1.30)


def nominal_icp(code):
    return 6.5e-6 * 4 ** (code / 7)


def n_for(h, target_mhz):
    return target_mhz * 1e6 / h.params["ref_hz"]


def changed_codes(sample, reference):
    names = ("band", "cp_code", "n", "force_tap", "fine", "en", "settle")
    return [name for name in names if getattr(sample.outputs, name) != getattr(reference.outputs, name)]


async def lock_at(h, n_value, limit=LOCK_TIMEOUT_S, **options):
    """Reset, program and start; return the start write time and the lock time."""
    await h.reset()
    t_start = await h.program(n_value, **options)
    dut_log = h.dut._log
    dut_log.info(f"started at N = {n_value:.5f}, waiting for lock")
    t_lock = await h.run_until(lambda sample: sample.lock, limit)
    return t_start, t_lock


def lock_drops(samples):
    """Times the lock flag fell."""
    return sum(1 for a, b in zip(samples, samples[1:]) if a.lock and not b.lock)


def after(h, t):
    return [sample for sample in h.samples if sample.t >= t]


def ratio_means(samples, block):
    values = np.array([sample.outputs.n for sample in samples], dtype=float)
    count = len(values) // block
    return values[: count * block].reshape(count, block).mean(axis=1)


async def status(h):
    return await h.read(STATUS)


# Cold start

async def cold_start(dut, target_mhz):
    h = Harness(dut)
    n_value = n_for(h, target_mhz)
    t_start, t_lock = await lock_at(h, n_value)
    if not h.check("locks", t_lock is not None, f"at {target_mhz} MHz within {LOCK_TIMEOUT_S * 1e6:.0f} us"):
        h.save(f"coldstart_{target_mhz:.0f}")
        return
    coldstart_us = (t_lock - t_start) * 1e6
    h.figure("coldstart_us", round(coldstart_us, 3))
    h.check("cold_start_time", coldstart_us <= COLD_START_LIMIT_S * 1e6, f"{coldstart_us:.2f} us")
    early = [s for s in h.samples if s.lock and (s.outputs.force_tap or s.outputs.hold)]
    h.check("no_lock_while_forced", not early, f"{len(early)} samples")

    await h.run_for(5e-6)
    held = after(h, t_lock)
    h.check("lock_held", all(s.lock for s in held), f"{sum(not s.lock for s in held)} low samples after lock")
    h.check("no_lol", not any(s.lol for s in h.samples), "")
    error = h.loop.frequency() / (target_mhz * 1e6) - 1
    h.check("frequency", abs(error) < 1e-3, f"{error * 100:+.4f} %")
    vctrl = h.loop.vctrl
    h.check("vctrl_in_window", CONTROL_WINDOW_V[0] <= vctrl <= CONTROL_WINDOW_V[1], f"{vctrl:.3f} V")
    word = await status(h)
    h.check("status", word & (BUSY | BAND_FAIL | GAIN_FAIL | LOL) == 0, f"STATUS 0x{word:04x}")
    h.save(f"coldstart_{target_mhz:.0f}")


@cocotb.test()
async def coldstart_600(dut):
    await cold_start(dut, 600.0)


@cocotb.test()
async def coldstart_800(dut):
    await cold_start(dut, 800.0)


@cocotb.test()
async def coldstart_900(dut):
    await cold_start(dut, 900.0)


# A target that no band reaches

@cocotb.test()
async def band_fail(dut):
    h = Harness(dut)
    # Slow every band to 0.4 of its table, so the fastest band tops out below 600 MHz
    h.loop.frequency_offset = -0.6
    await h.reset()
    await h.program(16.0)
    await h.run_for(LOCK_TIMEOUT_S)
    h.check("never_locks", not any(s.lock for s in h.samples), "")
    word = await status(h)
    h.check("band_fail", word & BAND_FAIL, f"STATUS 0x{word:04x}")
    h.check("not_busy", not word & BUSY, f"STATUS 0x{word:04x}")
    h.save("band_fail")


# Start while locked, and a staged divide word

@cocotb.test()
async def restart_locked(dut):
    h = Harness(dut)
    _, t_lock = await lock_at(h, 12.0)
    if not h.check("first_lock", t_lock is not None, "at 600 MHz"):
        h.save("restart_locked")
        return
    await h.run_for(2e-6)
    locked = h.samples[-1]
    await h.write(DIV_INT, 18)
    t_start = await h.write(CTRL, START | TRACK_EN)
    await h.run_until(lambda sample: bool(changed_codes(sample, locked)), 5e-6)
    moved = [s for s in after(h, t_start) if changed_codes(s, locked)]
    if h.check("codes_change", moved, "after start with N = 18"):
        first = moved[0]
        h.check(
            "lock_low_before_codes_move",
            not first.lock,
            f"{changed_codes(first, locked)} changed at {first.t * 1e6:.3f} us with lock = {first.lock}",
        )
    t_relock = await h.run_until(lambda sample: sample.lock, LOCK_TIMEOUT_S)
    h.check("relocks_at_900", t_relock is not None, "")
    h.check("no_lol", not any(s.lol for s in h.samples), "")
    if t_relock is not None:
        await h.run_for(2e-6)
        error = h.loop.frequency() / 900e6 - 1
        h.check("frequency", abs(error) < 1e-3, f"{error * 100:+.4f} %")
    h.save("restart_locked")


@cocotb.test()
async def staged_divide(dut):
    h = Harness(dut)
    _, t_lock = await lock_at(h, 16.0)
    if not h.check("first_lock", t_lock is not None, "at 800 MHz"):
        h.save("staged_divide")
        return
    await h.run_for(2e-6)
    locked = h.samples[-1]
    t_write = await h.write(DIV_INT, 12)
    await h.run_for(10e-6)
    later = after(h, t_write)
    moved = [s for s in later if [name for name in changed_codes(s, locked) if name != "fine"]]
    h.check("codes_kept", not moved, f"{len(moved)} samples with a changed code")
    h.check("lock_kept", all(s.lock for s in later), "")
    error = h.loop.frequency() / 800e6 - 1
    h.check("frequency_kept", abs(error) < 1e-3, f"{error * 100:+.4f} %")
    staged = await h.read(DIV_INT)
    h.check("staged_value_reads_back", staged & 0x1F == 12, f"DIV_INT reads {staged}")
    h.save("staged_divide")


# Loss of reference

async def reference_loss(h, target_mhz, **options):
    """Lock, stop the reference for 20 us, and time lol and the relock."""
    _, t_lock = await lock_at(h, n_for(h, target_mhz), **options)
    if not h.check("first_lock", t_lock is not None, f"at {target_mhz} MHz"):
        return None, None
    await h.run_for(3e-6)
    locked = h.samples[-1]
    period = 1 / h.params["ref_hz"]
    t_stop = h.loop.slot * period
    h.loop.add_reference_gap(t_stop, t_stop + GAP_S)
    t_last = t_stop - period
    t_lol = await h.run_until(lambda sample: sample.lol, GAP_S)
    unlock_flag_us = None if t_lol is None else round((t_lol - t_last) * 1e6, 3)
    await h.run_until(lambda sample: sample.reference, GAP_S + 1e-6)
    t_return = h.samples[-1].t
    gap = [s for s in h.samples if t_stop <= s.t < t_return]
    h.check("lock_low_in_gap", not gap[-1].lock, "lock at the end of the gap")
    h.check("hold_in_gap", gap[-1].outputs.hold, "hold at the end of the gap")
    kept = [s for s in gap if changed_codes(s, locked)]
    h.check("codes_kept_in_gap", not kept, f"{len(kept)} samples with a changed code")
    t_relock = await h.run_until(lambda sample: sample.lock, 20e-6)
    relock_us = None if t_relock is None else round((t_relock - t_return) * 1e6, 3)
    moved = [name for name in changed_codes(h.samples[-1], locked) if name != "n"]
    h.check("codes_kept_after", not moved, f"changed {moved}")
    return unlock_flag_us, relock_us


@cocotb.test()
async def reference_lost_spread(dut):
    h = Harness(dut)
    unlock_flag_us, relock_us = await reference_loss(h, 802.0, spread=SPREAD_DEPTH, spread_en=True)
    if h.checks and h.checks[0]["passed"]:
        h.figure("unlock_flag_us", unlock_flag_us)
        h.figure("relock_us", relock_us)
        h.check("lol_flagged", unlock_flag_us is not None and unlock_flag_us <= UNLOCK_FLAG_LIMIT_S * 1e6, f"{unlock_flag_us} us")
        h.check("relocks", relock_us is not None and relock_us <= RELOCK_LIMIT_S * 1e6, f"{relock_us} us")
        t_relock = h.samples[-1].t
        await h.run_for(SPREAD_PERIOD_S)
        h.check("lock_held_with_spread", all(s.lock for s in after(h, t_relock)), "")
    h.save("reference_lost_spread")


@cocotb.test()
async def reference_lost(dut):
    h = Harness(dut)
    unlock_flag_us, relock_us = await reference_loss(h, 800.0)
    if h.checks and h.checks[0]["passed"]:
        h.figure("unlock_flag_us", unlock_flag_us)
        h.figure("relock_us", relock_us)
        h.check("lol_flagged", unlock_flag_us is not None and unlock_flag_us <= UNLOCK_FLAG_LIMIT_S * 1e6, f"{unlock_flag_us} us")
        h.check("relocks", relock_us is not None and relock_us <= RELOCK_LIMIT_S * 1e6, f"{relock_us} us")
        word = await status(h)
        h.check("lol_sticky", word & LOL, f"STATUS 0x{word:04x}")
        await h.write(CTRL, LOL_CLR | TRACK_EN)
        await h.cycles(10)
        word = await status(h)
        h.check("lol_clears", not word & LOL, f"STATUS 0x{word:04x}")
    h.save("reference_lost")


# Spread

async def spread_run(dut, case, n_value):
    h = Harness(dut)
    _, t_lock = await lock_at(h, n_value, spread=SPREAD_DEPTH, spread_en=True)
    if not h.check("locks", t_lock is not None, f"at N = {n_value}"):
        h.save(case)
        return
    await h.run_for(4 * SPREAD_PERIOD_S)
    later = after(h, t_lock)
    drops = lock_drops(later)
    h.figure("false_unlocks", drops)
    h.check("no_false_unlock", drops == 0, f"{drops} drops over four spread periods")
    h.check("no_lol", not any(s.lol for s in later), "")

    # Follow the triangle in blocks of 4 us, which the MASH noise barely moves
    means = ratio_means(later[200:], 200)
    swing = (means.max() - means.min()) / n_value
    h.check("spread_depth", 0.004 <= swing <= 0.006, f"swing {swing * 100:.3f} % of N")
    h.check("spread_top", abs(means.max() / n_value - 1) < 0.0015, f"top {means.max():.4f}")
    steps = np.abs(np.diff(means))
    slope_limit = 2 * 0.005 * n_value * 200 / (SPREAD_PERIOD_S * h.params["ref_hz"] / 2) + 0.03
    h.check("no_step", steps.max() <= slope_limit, f"largest block-to-block move {steps.max():.4f}, limit {slope_limit:.4f}")
    h.save(case)


@cocotb.test()
async def spread_16p04(dut):
    await spread_run(dut, "spread_16p04", 16.04)


@cocotb.test()
async def spread_17p000(dut):
    await spread_run(dut, "spread_17p000", 17.0)


@cocotb.test()
async def spread_on_off(dut):
    h = Harness(dut)
    _, t_lock = await lock_at(h, 16.0, spread=SPREAD_DEPTH, spread_en=False)
    if not h.check("locks", t_lock is not None, "at 800 MHz with spread staged"):
        h.save("spread_on_off")
        return
    await h.run_for(SPREAD_PERIOD_S)
    flat = ratio_means(after(h, t_lock), 200)
    h.check("off_is_flat", np.all(np.abs(flat - 16.0) < 0.01), f"block means {flat.min():.4f} to {flat.max():.4f}")

    t_on = await h.write(CTRL, SPREAD_EN | TRACK_EN)
    await h.run_for(2 * SPREAD_PERIOD_S)
    spread = ratio_means(after(h, t_on), 200)
    swing = (spread.max() - spread.min()) / 16.0
    h.check("on_spreads", 0.004 <= swing <= 0.006, f"swing {swing * 100:.3f} %")

    # A spread period that has begun runs to its end, so look at the period after it
    t_off = await h.write(CTRL, TRACK_EN)
    await h.run_for(2 * SPREAD_PERIOD_S)
    settled = ratio_means(after(h, t_off + SPREAD_PERIOD_S), 200)
    h.check("off_again", np.all(np.abs(settled - 16.0) < 0.01), f"block means {settled.min():.4f} to {settled.max():.4f}")
    steps = np.abs(np.diff(ratio_means(after(h, t_on), 200)))
    h.check("no_step", steps.max() <= 0.03 + 0.08 * 200 / 781, f"largest block-to-block move {steps.max():.4f}")
    held = after(h, t_lock)
    h.check("lock_held", all(s.lock for s in held), f"{sum(not s.lock for s in held)} low samples")
    h.save("spread_on_off")


# Oscillator pinned 0.3 % fast

@cocotb.test()
async def pinned_fast(dut):
    h = Harness(dut)
    await h.reset()
    await h.program(16.0)
    forced = await h.run_until(lambda s: s.outputs.en and s.outputs.force_tap, 20e-6)
    closed = await h.run_until(lambda s: not s.outputs.force_tap, 40e-6) if forced else None
    if not h.check("loop_closes", closed is not None, ""):
        h.save("pinned_fast")
        return
    # Pin the oscillator as the loop closes, so the counts agree while the phase walks
    h.loop.forced_hz = 800e6 * 1.003
    await h.run_for(30e-6)
    h.check("lock_stays_low", not any(s.lock for s in after(h, closed)), "")
    h.save("pinned_fast")


# Gain trim with one count short at one tap

def trim_taps(params, target_hz, short_tap):
    """Taps that put one trim count just below a whole count and the other just above."""
    from model.events import Oscillator

    oscillator = Oscillator(params["vco"])
    mids = [oscillator.band_frequency(b, params["taps"][1])[0] for b in range(16)]
    band = min(range(16), key=lambda b: abs(math.log(mids[b] / target_hz)))
    gate = TRIM_CYCLES / params["ref_hz"] - params["divider_delay_s"]

    def count(v):
        return gate * oscillator.band_frequency(band, v)[0] / TRIM_N

    taps = list(params["taps"])
    for side, nominal in enumerate(TRIM_TAPS_V):
        whole = math.floor(count(nominal))
        wanted = whole + (0.97 if side == short_tap else 0.03)
        _, slope = oscillator.band_frequency(band, nominal)
        taps[2 * side] = nominal + (wanted - count(nominal)) * TRIM_N / (gate * slope)
    counts = [math.floor(count(taps[0])), math.floor(count(taps[2]))]
    kvco_true = (oscillator.band_frequency(band, taps[2])[0] - oscillator.band_frequency(band, taps[0])[0]) / (taps[2] - taps[0])
    return band, taps, counts, kvco_true


def trim_code(counts, n_value, ref_hz):
    """Pump code whose nominal Icp R1 Kvco / N lies nearest the nominal product."""
    if counts[1] <= counts[0]:
        raise ValueError(f"trim counts {counts} do not rise from the low tap to the high tap")
    kvco = (counts[1] - counts[0]) * TRIM_N * ref_hz / TRIM_CYCLES / (TRIM_TAPS_V[1] - TRIM_TAPS_V[0])
    product = 2 * math.pi * NOMINAL_CROSSOVER_HZ
    distance = [abs(math.log(nominal_icp(k) * NOMINAL_R1 * kvco / n_value / product)) for k in range(8)]
    return min(range(8), key=lambda k: distance[k]), distance


async def trim_case(dut, case, short_tap):
    params = copy.deepcopy(Harness(dut).params)
    target = 800e6
    band, taps, counts, kvco_true = trim_taps(params, target, short_tap)
    params["taps"] = taps
    h = Harness(dut, params)
    dut._log.info(f"band {band}, taps {taps[0]:.4f} and {taps[2]:.4f} V, counts {counts}")
    n_value = target / params["ref_hz"]
    _, t_lock = await lock_at(h, n_value)
    h.check("locks", t_lock is not None, "")
    closed = [s for s in h.samples if s.outputs.en and not s.outputs.force_tap and s.t > 3e-6]
    if h.check("trim_finishes", closed, ""):
        code = closed[0].outputs.cp_code
        expected, distance = trim_code(counts, n_value, params["ref_hz"])
        tie = abs(distance[code] - distance[expected]) < 0.02
        h.check("code_from_counts", code == expected or tie, f"code {code}, expected {expected} from counts {counts}")
        gain = params["icp"][code] * params["filter"]["r1"] * kvco_true / n_value / (2 * math.pi * NOMINAL_CROSSOVER_HZ)
        h.check("loop_gain", LOOP_GAIN_RANGE[0] <= gain <= LOOP_GAIN_RANGE[1], f"{gain:.3f} of nominal at code {code}")
    h.save(case)


@cocotb.test()
async def trim_low_tap_short(dut):
    await trim_case(dut, "trim_low_tap_short", 0)


@cocotb.test()
async def trim_high_tap_short(dut):
    await trim_case(dut, "trim_high_tap_short", 1)


# Band boundaries

def boundary_targets(params):
    """Targets just above and below each boundary between adjacent bands inside 600 to 900 MHz."""
    from model.events import Oscillator

    oscillator = Oscillator(params["vco"])
    mids = [oscillator.band_frequency(b, params["taps"][1])[0] for b in range(16)]
    targets = []
    for b in range(15):
        boundary = math.sqrt(mids[b] * mids[b + 1])
        for side in (0.995, 1.005):
            target = boundary * side
            if 600e6 <= target * (1 - 0.005) and target <= 900e6:
                targets.append(target)
    return targets


@cocotb.test()
async def band_boundaries(dut):
    params = Harness(dut).params
    from model.events import Oscillator

    oscillator = Oscillator(params["vco"])
    results = Harness(dut, params)
    worst_start = 0.0
    worst_pull_in = 0.0
    for depth in (0, SPREAD_DEPTH):
        for target in boundary_targets(params):
            h = Harness(dut, params)
            integer, fraction = divide_word(target / params["ref_hz"])
            n_value = integer + fraction / 65536
            await h.reset()
            t_start = await h.program(n_value, spread=depth, spread_en=bool(depth))
            forced = await h.run_until(lambda s: s.outputs.en and s.outputs.force_tap, 20e-6)
            closed = await h.run_until(lambda s: not s.outputs.force_tap, 40e-6) if forced else None
            label = f"{n_value * params['ref_hz'] / 1e6:.2f} MHz, spread {depth}"
            if not results.check(f"calibrates {label}", closed is not None, ""):
                h.stop()
                continue
            band = h.samples[-1].outputs.band
            f_top = n_value * params["ref_hz"]
            f_trough = f_top * (1 - depth / 65536)
            voltages = [vtune_for(oscillator, band, f) for f in (f_top, f_trough)]
            inside = all(SEARCH_WINDOW_V[0] <= v <= SEARCH_WINDOW_V[1] for v in voltages)
            results.check(f"window {label}", inside, f"band {band}, vtune {voltages[0]:.3f} and {voltages[1]:.3f} V")

            # Time the pull-in from the tap that the trim chose
            t_lock = await h.run_until(lambda s: s.lock, COLD_START_LIMIT_S)
            h.stop()
            if results.check(f"locks {label}", t_lock is not None and t_lock - t_start <= COLD_START_LIMIT_S, ""):
                worst_start = max(worst_start, t_lock - t_start)
                worst_pull_in = max(worst_pull_in, t_lock - closed)
    results.figure("worst_coldstart_us", round(worst_start * 1e6, 3))
    results.figure("worst_close_to_lock_us", round(worst_pull_in * 1e6, 3))
    results.save("band_boundaries")


def vtune_for(oscillator, band, frequency):
    """vtune at which a band reaches a frequency at fine = 64, by bisection."""
    low, high = -1.0, 3.0
    for _ in range(60):
        middle = (low + high) / 2
        if oscillator.band_frequency(band, middle)[0] < frequency:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# Drift over the temperature range

async def drift_case(dut, case, drift):
    h = Harness(dut)
    scale = h.params["vco"]["fine_scale"]
    h.check("fine_scale_in_parameters", len(set(scale)) > 1, f"fine_scale {scale}")
    _, t_lock = await lock_at(h, 16.0, spread=SPREAD_DEPTH, spread_en=True)
    if not h.check("locks", t_lock is not None, ""):
        h.save(case)
        return
    await h.run_for(2e-6)
    t_begin = h.loop.slot / h.params["ref_hz"]
    span = 2e-3
    h.loop.drift = lambda t: 1 + drift * min(max((t - t_begin) / span, 0.0), 1.0)
    fine_start = h.samples[-1].outputs.fine
    step = int(100e-6 * h.params["ref_hz"])
    for k in range(int(span * h.params["ref_hz"] / step) + 5):
        await h.cycles(step)
        if k % 5 == 0:
            last = h.samples[-1]
            dut._log.info(
                f"{last.t * 1e6:8.1f} us drift {h.loop.drift(last.t):.4f} fine {last.outputs.fine} "
                f"vctrl {last.vctrl:.3f} V lock {last.lock}"
            )
    later = after(h, t_begin)
    vctrl = [s.vctrl for s in later]
    h.check("vctrl_in_window", CONTROL_WINDOW_V[0] <= min(vctrl) and max(vctrl) <= CONTROL_WINDOW_V[1], f"{min(vctrl):.3f} to {max(vctrl):.3f} V")
    h.check("lock_never_drops", all(s.lock for s in later), f"{sum(not s.lock for s in later)} low samples")
    fine = [s.outputs.fine for s in later]
    direction = 1 if drift < 0 else -1
    wrong = sum(1 for a, b in zip(fine, fine[1:]) if (b - a) * direction < 0)
    # Fine must step the drift's way once vctrl has crossed the tracking threshold on that side, and never the other way
    vmon = h.params["vmon"]
    crossed = min(vctrl) < vmon["low_v"] if direction < 0 else max(vctrl) > vmon["high_v"]
    moved = (fine[-1] - fine_start) * direction
    h.figure("vctrl_extreme_v", round(min(vctrl) if direction < 0 else max(vctrl), 3))
    h.check("fine_follows", (moved > 0 if crossed else moved >= 0) and wrong == 0,
            f"fine {fine_start} to {fine[-1]}, {wrong} steps the wrong way, threshold {'crossed' if crossed else 'not crossed'}")
    h.check("vctrl_ends_tracked", TRACKED_V[0] <= vctrl[-1] <= TRACKED_V[1], f"{vctrl[-1]:.3f} V")
    h.save(case)


@cocotb.test()
async def drift_slower(dut):
    await drift_case(dut, "drift_slower", -0.10)


@cocotb.test()
async def drift_faster(dut):
    await drift_case(dut, "drift_faster", 0.10)


async def relock_after(h, t_start):
    """Wait for the start to clear lock, then for lock; return the lock time or None."""
    if await h.run_until(lambda sample: not sample.lock, 1e-6) is None:
        h.check("lock_clears", False, f"lock still high 1 us after the start at {t_start * 1e6:.3f} us")
        return None
    return await h.run_until(lambda sample: sample.lock, LOCK_TIMEOUT_S)


async def reach_track_limit(h):
    """Lock at 800 MHz and slow the oscillator past the fine DAC's reach; the lock time, or None."""
    _, t_lock = await lock_at(h, 16.0)
    if not h.check("locks", t_lock is not None, ""):
        return None

    # Slow the oscillator by 20 %, beyond what the fine DAC can make up
    t_begin = h.loop.slot / h.params["ref_hz"]
    h.loop.drift = lambda t: 1 - 0.2 * min(max((t - t_begin) / 0.5e-3, 0.0), 1.0)
    await h.run_for(0.6e-3)
    fine = [s.outputs.fine for s in after(h, t_begin)]
    wraps = sum(1 for a, b in zip(fine, fine[1:]) if abs(b - a) > 1)
    h.check("fine_reaches_top", max(fine) == 127 and fine[-1] == 127, f"fine ends at {fine[-1]}, highest {max(fine)}")
    h.check("fine_never_wraps", wraps == 0 and all(b >= a for a, b in zip(fine, fine[1:])), f"{wraps} jumps")
    word = await status(h)
    h.check("track_limit_set", word & TRACK_LIMIT, f"STATUS 0x{word:04x}")
    return t_lock


@cocotb.test()
async def track_limit(dut):
    h = Harness(dut)
    await reach_track_limit(h)
    h.save("track_limit")


# Start-up wait and settle

def start_wait_s(h):
    """The sequencer's wait from start to band search, read from the logic."""
    return int(h.dut.u_sequencer.START_WAIT_CYCLES.value) / h.params["ref_hz"]


def search_starts(h, t_start):
    """Edge on which band search began after a start, or None.

    The search opens its first gate on that edge, and realign follows one edge later.
    """
    for sample in after(h, t_start):
        if sample.outputs.realign:
            return sample.t - 1 / h.params["ref_hz"]
    return None


def check_settle(h, starts, since=0.0):
    """settle low from since to the first start, high from each start until band search, low after it."""
    period = 1 / h.params["ref_hz"]
    before = [s for s in h.samples if since <= s.t < starts[0]]
    h.check("settle_low_before_start", before and not any(s.outputs.settle for s in before), f"{len(before)} samples")
    bounds = [*starts[1:], float("inf")]
    for k, (t_start, t_next) in enumerate(zip(starts, bounds)):
        span = [s for s in h.samples if t_start <= s.t < t_next]
        raised = next((s.t for s in span if s.outputs.settle), None)
        if not h.check(f"settle_rises_{k}", raised is not None and raised - t_start <= 3 * period, f"start at {t_start * 1e6:.3f} us, settle at {raised}"):
            continue
        t_search = search_starts(h, raised)
        if not h.check(f"search_follows_{k}", t_search is not None and t_search < t_next, f"band search at {t_search}"):
            continue
        # settle falls on the edge that raises the first gate, and realign can follow one or two edges
        # later, so the edge just before the estimated start may already be low
        held = [s for s in span if raised <= s.t < t_search - period]
        h.check(f"settle_high_until_search_{k}", all(s.outputs.settle for s in held), f"{sum(not s.outputs.settle for s in held)} low samples")
        h.check(f"fine_middle_while_settle_{k}", all(s.outputs.fine == 64 for s in held), f"fine {sorted({s.outputs.fine for s in held})}")
        released = [s for s in span if s.t >= t_search]
        h.check(f"settle_low_after_search_{k}", not any(s.outputs.settle for s in released), f"{sum(s.outputs.settle for s in released)} high samples")
        h.figure(f"settle_us_{k}", round((t_search - raised) * 1e6, 3))


@cocotb.test()
async def restart_after_track_limit(dut):
    h = Harness(dut)
    t_first_lock = await reach_track_limit(h)
    if t_first_lock is None:
        h.save("restart_after_track_limit")
        return

    # Restart as the datasheet tells software to do at the track limit
    t_start = await h.write(CTRL, START | TRACK_EN)
    dut._log.info(f"restarted at {t_start * 1e6:.3f} us with fine at {h.samples[-1].outputs.fine}")
    t_lock = await relock_after(h, t_start)
    if not h.check("relocks", t_lock is not None, f"within {LOCK_TIMEOUT_S * 1e6:.0f} us"):
        h.save("restart_after_track_limit")
        return
    h.figure("restart_to_lock_us", round((t_lock - t_start) * 1e6, 3))
    t_search = search_starts(h, t_start)
    if h.check("search_starts", t_search is not None, ""):
        waited = t_search - t_start
        h.check("search_after_wait", waited >= start_wait_s(h), f"band search {waited * 1e6:.3f} us after start")
    check_settle(h, [t_start], since=t_first_lock)

    await h.run_for(5e-6)
    held = after(h, t_lock)
    h.check("lock_held", all(s.lock for s in held), f"{sum(not s.lock for s in held)} low samples after lock")
    error = h.loop.frequency() / 800e6 - 1
    h.check("frequency", abs(error) < 1e-3, f"{error * 100:+.4f} %")
    vctrl = h.loop.vctrl
    h.check("vctrl_in_window", CONTROL_WINDOW_V[0] <= vctrl <= CONTROL_WINDOW_V[1], f"{vctrl:.3f} V")
    word = await status(h)
    h.check("status", word & (BUSY | BAND_FAIL | GAIN_FAIL | TRACK_LIMIT) == 0, f"STATUS 0x{word:04x}")
    h.save("restart_after_track_limit")


@cocotb.test()
async def two_starts(dut):
    h = Harness(dut)
    wait_s = start_wait_s(h)
    start_up_s = events.start_up(h.params)["oscillator_start_s"]
    h.figure("start_wait_us", round(wait_s * 1e6, 3))
    h.check("wait_covers_start_up", wait_s >= START_UP_MARGIN * start_up_s, f"{wait_s * 1e6:.2f} us against {start_up_s * 1e6:.2f} us of start-up")

    # Start twice, 40 ns apart, from reset
    await h.reset()
    t_first = await h.program(16.0)
    t_second = await h.write(CTRL, START | TRACK_EN)
    h.check("starts_40ns_apart", abs(t_second - t_first - 40e-9) < 1e-12, f"{(t_second - t_first) * 1e9:.1f} ns")
    t_lock = await h.run_until(lambda sample: sample.lock, LOCK_TIMEOUT_S)
    t_search = search_starts(h, t_second)
    if h.check("search_starts", t_search is not None, ""):
        h.figure("search_after_second_start_us", round((t_search - t_second) * 1e6, 3))
        h.check("search_after_full_wait", t_search - t_second >= wait_s, f"{(t_search - t_second) * 1e6:.3f} us against {wait_s * 1e6:.3f} us")
    check_settle(h, [t_first])
    if h.check("locks", t_lock is not None, ""):
        h.figure("coldstart_us", round((t_lock - t_first) * 1e6, 3))
        await h.run_for(2e-6)
        error = h.loop.frequency() / 800e6 - 1
        h.check("frequency", abs(error) < 1e-3, f"{error * 100:+.4f} %")
    h.save("two_starts")


@cocotb.test()
async def settle_every_start(dut):
    h = Harness(dut)
    t_first, t_lock = await lock_at(h, 16.0)
    if not h.check("first_lock", t_lock is not None, "at 800 MHz"):
        h.save("settle_every_start")
        return
    await h.run_for(2e-6)

    # Restart while locked at a new target
    await h.write(DIV_INT, 12)
    t_second = await h.write(CTRL, START | TRACK_EN)
    t_relock = await relock_after(h, t_second)
    h.check("relocks_at_600", t_relock is not None, "")
    await h.run_for(2e-6)
    check_settle(h, [t_first, t_second])
    h.save("settle_every_start")


# Refused writes

@cocotb.test()
async def refused_writes(dut):
    h = Harness(dut)
    await h.reset()
    addresses = [CTRL, DIV_INT, DIV_FRAC, SPREAD, LOCK_CFG, WD_BOUND, STATUS, CODES]
    before = {address: await h.read(address) for address in addresses}
    outputs_before = h.samples[-1].outputs
    attempts = [
        ("div_int_high", DIV_INT, 19),
        ("div_int_low", DIV_INT, 11),
        ("spread_deep", SPREAD, 328),
        ("window_short", LOCK_CFG, 0x2407),
        ("unused_address", 0x0A, 0x0001),
        ("status_read_only", STATUS, 0x0000),
    ]
    for name, address, data in attempts:
        await h.write(address, data)
        word = await status(h)
        h.check(f"{name}_refused", word & WRITE_REFUSED, f"STATUS 0x{word:04x}")
        now = {a: await h.read(a) for a in addresses}
        others = {a: (before[a], now[a]) for a in addresses if a != STATUS and now[a] != before[a]}
        h.check(f"{name}_changes_nothing", not others, f"changed {others}")
        changed = [n for n in ("band", "cp_code", "n", "force_tap", "fine", "en", "settle") if getattr(h.samples[-1].outputs, n) != getattr(outputs_before, n)]
        h.check(f"{name}_outputs_kept", not changed, f"changed {changed}")
        await h.write(CTRL, REFUSED_CLR | TRACK_EN)
        word = await status(h)
        h.check(f"{name}_flag_clears", not word & WRITE_REFUSED, f"STATUS 0x{word:04x}")

    await h.write(DIV_INT, 18)
    word = await status(h)
    h.check("legal_write_accepted", not word & WRITE_REFUSED and (await h.read(DIV_INT)) & 0x1F == 18, f"STATUS 0x{word:04x}")
    h.save("refused_writes")


# Figures for the model bench

@cocotb.test()
async def scenario(dut):
    name = os.environ.get("LOGIC_SCENARIO", "")
    target_mhz = float(os.environ.get("LOGIC_TARGET_MHZ", "800"))
    h = Harness(dut)
    if name == "coldstart":
        t_start, t_lock = await lock_at(h, n_for(h, target_mhz))
        h.figure("coldstart_us", None if t_lock is None else round((t_lock - t_start) * 1e6, 3))
    elif name in ("relock", "unlock_flag"):
        unlock_flag_us, relock_us = await reference_loss(h, target_mhz)
        h.figure("unlock_flag_us", unlock_flag_us)
        h.figure("relock_us", relock_us)
    elif name == "false_unlocks":
        n_value = n_for(h, target_mhz)
        n_value += FRACTION if n_value + FRACTION <= 18 else -FRACTION
        _, t_lock = await lock_at(h, n_value, spread=SPREAD_DEPTH, spread_en=True)
        if t_lock is None:
            h.figure("false_unlocks", None)
        else:
            await h.run_for(4 * SPREAD_PERIOD_S)
            later = after(h, t_lock)
            h.figure("false_unlocks", lock_drops(later))
    else:
        raise ValueError(f"unknown scenario {name!r}")
    h.checks = []
    h.save("scenario")
