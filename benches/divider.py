#!/usr/bin/env python3
"""Divider counting and power testbench."""

import pathlib
import random
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import edges, spice  # noqa: E402
from benches.spice import BenchError  # noqa: E402

# Lines printed from this bench's threads never run together
print = spice.locked_print  # noqa: A001

TOP_RATE_MHZ = {"tt": 1900.0, "ss": 1600.0, "ff": 2300.0}
LOW_RATE_MHZ = 600.0
SEQUENCE_RATE_MHZ = 800.0
LATENCY = 2
# the fb rise that ends the power-up count came 21 to 27 clocks after the start at every corner and rate
POWER_UP_CLOCKS = 32
TAIL_CLOCKS = 4


# Waveform measurement

def sampled_ratios(time, bits, sample_times, level):
    """The 5-bit ratio on n[4:0] at each sample time (bits listed LSB first)."""
    if len(bits) != 5:
        raise BenchError("five ratio bits expected")
    values = []
    for when in sample_times:
        if when < time[0] or when > time[-1]:
            raise BenchError(f"sample at {when:g} s lies outside the run")
        value = 0
        for weight, bit in enumerate(bits):
            if np.interp(when, time, bit) >= level:
                value |= 1 << weight
        values.append(value)
    return np.array(values, dtype=int)


def ratio_errors(fb_rises, fb_falls, clk_rises, captured, skip, latency=LATENCY):
    """Wrong fb periods: period j must hold the ratio captured at the fb fall of cycle j - latency.

    fb_falls[k] is the first fall after fb_rises[k]; captured[k] is the ratio seen at it.
    Returns (errors, judged, periods, expected).
    """
    fb_rises = np.asarray(fb_rises, dtype=float)
    fb_falls = np.asarray(fb_falls, dtype=float)
    periods = edges.periods_in_clocks(fb_rises, clk_rises)
    owner = np.searchsorted(fb_rises, fb_falls, side="right") - 1
    expected = np.full(periods.size, -1, dtype=int)
    for fall_index, cycle in enumerate(owner):
        target = cycle + latency
        if 0 <= cycle and target < periods.size:
            expected[target] = captured[fall_index]
    judged = np.arange(periods.size) >= skip
    missing = judged & (expected < 0)
    if np.any(missing):
        raise BenchError(f"no captured ratio for periods {np.nonzero(missing)[0].tolist()}")
    errors = int(np.sum(judged & (periods != expected)))
    return errors, int(np.sum(judged)), periods, expected


# Decks

def top_rate_mhz(settings):
    for key in (settings["corner"], settings["process"]):
        if key in TOP_RATE_MHZ:
            return TOP_RATE_MHZ[key]
    raise BenchError(f"no top clock rate for corner {settings['corner']}")


def clock_source(period_ps, delay_ps=0.0):
    """Pulse source behind 2 kOhm and two kit inverters, as clk_div arrives from the buffer."""
    high = period_ps / 2 - 50
    return f"""vclk clksrc 0 pulse(0 {{vdd}} {delay_ps:.1f}p 50p 50p {high:.1f}p {period_ps:.1f}p)
rclk clksrc clkin 2k
xclk1n clkmid clkin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk1p clkmid clkin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclk2n clk clkmid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclk2p clk clkmid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
"""


FB_LOAD = """* fb load: three kit inverters, about 15 fF like the detector and lock logic
xld1n fbl1 fb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld1p fbl1 fb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld2n fbl2 fb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld2p fbl2 fb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld3n fbl3 fb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld3p fbl3 fb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cfbl1 fbl1 0 2f
cfbl2 fbl2 0 2f
cfbl3 fbl3 0 2f
"""


def state_table(sequence):
    """d_state table that steps through the ratios once per fb rise, then holds the last."""
    lines = ["* state outputs input next"]
    last = len(sequence) - 1
    for state, value in enumerate(sequence):
        outputs = " ".join("1s" if (value >> bit) & 1 else "0s" for bit in range(5))
        following = min(state + 1, last)
        for level in (0, 1):
            lines.append(f"{state} {outputs} {level} -> {following}")
    return "\n".join(lines) + "\n"


def counting_deck(settings, name, rate_mhz, sequence, stop_ns):
    """Divider fed by a ratio sequencer that advances on every fb rise, like the modulator in lock."""
    period_ps = 1e6 / rate_mhz
    vdd = settings["vdd"]
    tmax = period_ps / 30
    return f"""* Divider counting at {rate_mhz:.0f} MHz
.include {settings['header']}
.include {settings['netlist']}
vsup vdd 0 {{vdd}}
vdut vdut 0 {{vdd}}
{clock_source(period_ps)}
* reference toggles so the realign registers leave their power-up state
vref refsrc 0 pulse({{vdd}} 0 1n 80p 80p 9.92n 20n)
rref refsrc ref 2k
rrealign realign 0 2k
xdut clk ref realign n0 n1 n2 n3 n4 fb vdut 0 divider
{FB_LOAD}
* ratio sequencer, stands in for the modulator
aclkd [fb 0] [fbd zero] sense
.model sense adc_bridge(in_low={0.45 * vdd:.3f} in_high={0.55 * vdd:.3f} rise_delay=10p fall_delay=10p)
aseq [zero] fbd zero [s0 s1 s2 s3 s4] sequencer
.model sequencer d_state(clk_delay=200p reset_delay=10p state_file="{name}_states.txt" reset_state=0)
adrive [s0 s1 s2 s3 s4] [d0 d1 d2 d3 d4] drive
.model drive dac_bridge(out_low=0 out_high={vdd:.3f} t_rise=80p t_fall=80p)
rn0 d0 n0 2k
rn1 d1 n1 2k
rn2 d2 n2 2k
rn3 d3 n3 2k
rn4 d4 n4 2k
.options method=trap
.control
tran 5p {stop_ns}n 0 {tmax:.1f}p
wrdata {name}.txt v(clk) v(fb) v(n0) v(n1) v(n2) v(n3) v(n4) i(vdut)
.endc
.end
""", state_table(sequence)


COLUMNS = ["clk", "fb", "n0", "n1", "n2", "n3", "n4", "idut"]


def stop_time_ns(rate_mhz, sequence):
    """Stop a few clocks after the second period at the last ratio.

    After the power-up count fb runs every ratio once and then repeats the last. At ss fb has
    no rise before the power-up count ends, so the skipped periods reach one ratio further into
    the sequence there, and the second period at the last ratio keeps the judged count whole.
    """
    return (POWER_UP_CLOCKS + sum(sequence) + sequence[-1] + TAIL_CLOCKS) * 1e3 / rate_mhz


def count_run(settings, name, rate_mhz, sequence, skip):
    """Simulate one sequence and return (errors, judged, table, edges)."""
    stop_ns = stop_time_ns(rate_mhz, sequence)
    deck, table = counting_deck(settings, name, rate_mhz, sequence, round(stop_ns, 1))
    print(f"divider: {name}, {len(sequence)} ratios at {rate_mhz:.0f} MHz, {stop_ns:.0f} ns", flush=True)
    spice.run(settings["dir"], name, deck, files={f"{name}_states.txt": table})
    time, wave = edges.read_columns(settings["dir"] / f"{name}.txt", COLUMNS)
    half = settings["vdd"] / 2
    clk_rises = edges.crossings(time, wave["clk"], half)
    fb_rises = edges.crossings(time, wave["fb"], half)
    fb_falls = edges.crossings(time, wave["fb"], half, rising=False)
    fb_falls = fb_falls[fb_falls > fb_rises[0]]
    captured = sampled_ratios(time, [wave[f"n{k}"] for k in range(5)], fb_falls, half)
    errors, judged, periods, expected = ratio_errors(fb_rises, fb_falls, clk_rises, captured, skip)
    print(f"divider: {name} periods  {periods[skip:].tolist()}", flush=True)
    print(f"divider: {name} expected {expected[skip:].tolist()}", flush=True)
    return errors, judged, time, wave, fb_rises


def sequences():
    """Fixed-seed ratio orders for the three runs."""
    generator = random.Random(23)
    every = list(range(8, 32))
    generator.shuffle(every)
    subset = [8, 31, 9, 22, 12, 18, 16]
    walk, offset = [], 0
    values = list(range(9, 23))
    generator.shuffle(values)
    # keep the running phase within four clocks, as the modulator does
    while values:
        choice = next((v for v in values if abs(offset + v - 16) <= 4), values[0])
        values.remove(choice)
        walk.append(choice)
        offset += choice - 16
    return every, subset, walk


def main():
    settings = spice.environment()
    top = top_rate_mhz(settings)
    every, subset, walk = sequences()
    warm, walk_warm = [16] * 4, [16] * 6

    # the three runs share nothing, so they run side by side
    with ThreadPoolExecutor(max_workers=3) as pool:
        top_run = pool.submit(count_run, settings, "top", top, warm + every, skip=len(warm) + 1)
        low_run = pool.submit(count_run, settings, "low", LOW_RATE_MHZ, warm + subset, skip=len(warm) + 1)
        walk_run = pool.submit(count_run, settings, "walk", SEQUENCE_RATE_MHZ, walk_warm + walk,
                               skip=len(walk_warm) + 1)
        top_errors, top_judged, *_ = top_run.result()
        low_errors, low_judged, *_ = low_run.result()
        walk_errors, walk_judged, time, wave, fb_rises = walk_run.result()

    print(f"divider: top rate {top:.0f} MHz, {top_errors} wrong of {top_judged}", flush=True)
    if top_judged < len(every):
        raise BenchError("top-rate run judged fewer periods than ratios")
    print(f"divider: 600 MHz, {low_errors} wrong of {low_judged}", flush=True)
    if low_judged < len(subset):
        raise BenchError("600 MHz run judged fewer periods than ratios")
    print(f"divider: ratio walk at 800 MHz, {walk_errors} wrong of {walk_judged}", flush=True)
    if walk_judged < len(walk):
        raise BenchError("walk run judged fewer periods than ratios")
    total_errors = top_errors + low_errors + walk_errors

    # power over two N = 16 periods of the warm-up, after power-up has settled
    start, stop = fb_rises[3], fb_rises[5]
    if round((stop - start) * SEQUENCE_RATE_MHZ * 1e6) != 32:
        raise BenchError("power window is not two periods of 16 clocks")
    power = edges.mean_power(time, wave["idut"], settings["vdd"], start, stop)

    print(f"ratio_errors = {total_errors}")
    print(f"fmax_ok_mhz = {top if top_errors == 0 else 0.0:.0f}")
    print(f"power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
