#!/usr/bin/env python3
"""Divider restart on realign at several fb phases and two ratios."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import edges, spice  # noqa: E402
from benches.divider import FB_LOAD, clock_source  # noqa: E402
from benches.spice import BenchError  # noqa: E402

RATE_MHZ = 800.0
REF_PERIOD_NS = 20.0
REF_START_NS = 1.0
LAUNCH_NS = 0.3
# clk rises about 0.95 ns after each ref edge, well clear of the release latency at every corner
CLOCK_DELAY_PS = 650.0
RATIOS = (12, 22)
# reference periods from one realign to the next; unequal gaps give each event its own fb phase
FIRST_EVENT = 2
GAPS = (5, 6, 7)
# clocks run past N after the last restart, so a restart a few clocks late still reads out of band
TAIL_CLOCKS = 4
COLUMNS = ["clk", "ref", "realign", "fb"]


def event_periods():
    """Reference period index of E1 (the edge before realign rises) for every event."""
    starts = [FIRST_EVENT]
    for gap in GAPS:
        starts.append(starts[-1] + gap)
    return starts


def stop_time_ns(starts, ratio):
    """Stop a few clocks after the fb edge that ends the last event's restart period."""
    restart = REF_START_NS + (starts[-1] + 2) * REF_PERIOD_NS
    return restart + (ratio + TAIL_CLOCKS) * 1e3 / RATE_MHZ


def realign_pwl(vdd, starts):
    """realign rises just after E1 and falls just after E2, as from a reference-clock register."""
    points = ["0 0"]
    for start in starts:
        rise = REF_START_NS + start * REF_PERIOD_NS + LAUNCH_NS
        fall = rise + REF_PERIOD_NS
        points += [f"{rise:.3f}n 0", f"{rise + 0.08:.3f}n {vdd:.3f}",
                   f"{fall:.3f}n {vdd:.3f}", f"{fall + 0.08:.3f}n 0"]
    return "pwl(" + " ".join(points) + ")"


def realign_deck(settings, name, ratio, starts, stop_ns):
    vdd = settings["vdd"]
    period_ps = 1e6 / RATE_MHZ
    bits = "\n".join(f"rn{k} n{k} {'vdd' if (ratio >> k) & 1 else '0'} 2k" for k in range(5))
    return f"""* Divider realign at N = {ratio}
.include {settings['header']}
.include {settings['netlist']}
vsup vdd 0 {{vdd}}
{clock_source(period_ps, delay_ps=CLOCK_DELAY_PS)}
vref refsrc 0 pulse(0 {{vdd}} {REF_START_NS}n 80p 80p {REF_PERIOD_NS / 2 - 0.08:.2f}n {REF_PERIOD_NS}n)
rref refsrc ref 2k
vrealign realignsrc 0 {realign_pwl(vdd, starts)}
rrealign realignsrc realign 2k
{bits}
xdut clk ref realign n0 n1 n2 n3 n4 fb vdd 0 divider
{FB_LOAD}
.options method=trap
.control
tran 5p {stop_ns:.1f}n 0 {period_ps / 30:.1f}p
wrdata {name}.txt v(clk) v(ref) v(realign) v(fb)
.endc
.end
"""


def restart_delays(ref_rises, fb_rises, realign_rises, ratio, clock_period):
    """For each realign, the first fb rise after the second ref edge following it, less N clocks.

    Returns (delays, lead times): the lead time is from realign rising to the next fb rise,
    which sets how late in the arming window the divider reaches its cycle end.
    """
    delays, phases = [], []
    for rise in realign_rises:
        before = ref_rises[ref_rises < rise]
        after = ref_rises[ref_rises > rise]
        if before.size == 0 or after.size < 2:
            raise BenchError(f"realign at {rise * 1e9:.2f} ns has no E1 or E3 around it")
        restart = after[1]
        following = fb_rises[fb_rises > restart]
        if following.size == 0:
            raise BenchError(f"no fb edge after the restart at {restart * 1e9:.2f} ns")
        delays.append(following[0] - restart - ratio * clock_period)
        next_edge = fb_rises[fb_rises > rise]
        phases.append(next_edge[0] - rise)
    return np.array(delays), np.array(phases)


def spread(delays):
    """Fixed delay (median) and the worst distance of any event from it."""
    delays = np.asarray(delays, dtype=float)
    if delays.size < 2:
        raise BenchError("fewer than two realign events")
    fixed = float(np.median(delays))
    return fixed, float(np.max(np.abs(delays - fixed)))


def main():
    settings = spice.environment()
    half = settings["vdd"] / 2
    starts = event_periods()
    every = []
    for ratio in RATIOS:
        name = f"realign_n{ratio}"
        stop_ns = stop_time_ns(starts, ratio)
        print(f"realign: N = {ratio}, {len(starts)} events, {stop_ns:.0f} ns", flush=True)
        spice.run(settings["dir"], name, realign_deck(settings, name, ratio, starts, stop_ns))
        time, wave = edges.read_columns(settings["dir"] / f"{name}.txt", COLUMNS)
        clk_rises = edges.crossings(time, wave["clk"], half)
        clock_period = float(np.median(np.diff(clk_rises)))
        ref_rises = edges.crossings(time, wave["ref"], half)
        realign_rises = edges.crossings(time, wave["realign"], half)
        if realign_rises.size != len(starts):
            raise BenchError(f"{realign_rises.size} realign pulses, expected {len(starts)}")
        fb_rises = edges.crossings(time, wave["fb"], half)
        delays, phases = restart_delays(ref_rises, fb_rises, realign_rises, ratio, clock_period)
        for delay, phase in zip(delays, phases):
            print(f"realign: N = {ratio}, next fb edge {phase * 1e9:6.2f} ns after realign, "
                  f"restart delay {delay * 1e12:8.1f} ps", flush=True)
        every.extend(delays)
    fixed, worst = spread(every)
    print(f"realign_error_ps = {worst * 1e12:.2f}")
    print(f"realign_delay_ps = {fixed * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"realign: {error}", file=sys.stderr)
        sys.exit(1)
