#!/usr/bin/env python3
"""Oscillator drift bench"""

import math
import pathlib
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.interpolate import CubicSpline

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import model as model_bench  # noqa: E402
from benches import spice  # noqa: E402
from model import linear, trim  # noqa: E402

# Lines printed from this bench's threads never run together
print = spice.locked_print  # noqa: A001

REF_HZ = 50e6
TARGET_HZ = 800e6
SEARCH_N = 8
SEARCH_CYCLES = 32
BANDS = 16
FINE_MIDDLE = 64
NOMINAL_VDD = 1.8
THRESHOLDS = (0.65, 1.05)
MIDDLE_TAP = 0.85
# force ladder taps at 1.8 V; the ladder's identical units make each an exact share of VDD
TAPS = (11 / 36 * 1.8, 17 / 36 * 1.8, 23 / 36 * 1.8)
LOOP_N = 16
PUMP_CODES = 8
WINDOW = (0.60, 1.10)
CAL_TUNES = (0.55, 0.85, 1.15)
MOVED_TUNES = (0.45, 0.8, 1.15)
CHECK_OFFSETS = (-0.05, 0.05)
MAX_STEPS = 400

# Read from 20 ns after t = 0 with settle held high. The operating point starts both filtered
# gates at their sources' voltages, so only the ring's own start has to pass before the read.
HOLD_S = 20e-9
READ_PERIODS = 6
# A reading whose gates are still off is read again from 300 ns, because the first bypass
# switches take about 300 ns to pull the header gate back after a cold, fast ring's start,
# and again from 1 us, because at ss and 125 C the header gate was still 0.34 mV off at 300 ns.
LONG_HOLDS_S = (300e-9, 1e-6)
# Every hold a read can start at, in the order a read goes on through them
READ_HOLDS = (HOLD_S,) + LONG_HOLDS_S
# Offsets of the header and cascode gates from their sources worth 0.2 % of frequency (tt, 27 C)
GATE_LIMIT_V = 0.3e-3
CASCODE_LIMIT_V = 24e-3

# The six cases' readings run at most this many ngspice runs at once (the pump and filter decks
# run beside them, one after the other), so that a corner's drift bench keeps to a few cores
# beside the other benches
READS_AT_ONCE = 4
READS = threading.BoundedSemaphore(READS_AT_ONCE)

# calibration point and moved point, each (temperature in C, supply in V)
CASES = {
    "cold_to_hot": ((-40, 1.8), (125, 1.8)),
    "hot_to_cold": ((125, 1.8), (-40, 1.8)),
    "low_to_high": ((27, 1.71), (27, 1.89)),
    "high_to_low": ((27, 1.89), (27, 1.71)),
    "cold_low_to_hot_high": ((-40, 1.71), (125, 1.89)),
    "hot_low_to_cold_high": ((125, 1.71), (-40, 1.89)),
}


class DriftError(RuntimeError):
    pass


def search_count(freq, n_search=SEARCH_N, cycles=SEARCH_CYCLES):
    """fb count over the gate; the realigned divider reads low by less than one."""
    return math.floor(freq * cycles / (n_search * REF_HZ))


def band_search_steps(n_centre):
    """Binary search from the middle band and the neighbour check, as the sequencer runs them.

    A generator: it yields each band to count at the middle tap, is sent that band's
    frequency, and returns the band kept.
    """
    limit = math.floor(8 * n_centre)
    ceiling = math.ceil(8 * n_centre)

    def fast_enough(count):
        return 2 * count + 1 >= ceiling

    band, result, fast_known = 8, 0, False
    count_fast = count_slow = None
    for bit in (3, 2, 1, 0):
        count = search_count((yield band))
        fast = fast_enough(count)
        if fast:
            result, count_fast, fast_known = band, count, True
        elif bit == 0:
            count_slow = count
        if bit:
            band = (band if fast else result) | (1 << (bit - 1))

    # count the other neighbour when the search did not
    if fast:
        if band == BANDS - 1:
            return band
        count_slow = search_count((yield band + 1))
    elif not fast_known:
        count_fast = search_count((yield result))
    keep_fast = count_fast + count_slow + 1 <= limit
    return result if keep_fast else result + 1


def band_search(freqs, n_centre):
    """Band kept for a table of middle-tap frequencies, band 0 fastest."""
    if len(freqs) != BANDS:
        raise DriftError(f"band search needs {BANDS} bands, got {len(freqs)}")
    steps = band_search_steps(n_centre)
    band = next(steps)
    while True:
        try:
            band = steps.send(freqs[band])
        except StopIteration as done:
            return done.value


def search_next(known, n_centre):
    """(band, None) for the band the search counts next, given the frequencies known so far,
    or (None, band kept) once it has ended. A band counted twice reads the same frequency."""
    steps = band_search_steps(n_centre)
    try:
        band = next(steps)
        while band in known:
            band = steps.send(known[band])
    except StopIteration as done:
        return None, done.value
    return band, None


def tune_for(tunes, freqs, target):
    """Tuning voltage that gives the target, linear between points and beyond the ends."""
    tunes = np.asarray(tunes, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if len(tunes) < 2 or len(tunes) != len(freqs):
        raise DriftError("a tuning curve needs two or more points")
    if not np.all(np.isfinite(freqs)) or np.any(np.diff(freqs) <= 0):
        raise DriftError("tuning curve does not rise with vtune")
    if target <= freqs[0]:
        low, high = 0, 1
    elif target >= freqs[-1]:
        low, high = len(freqs) - 2, len(freqs) - 1
    else:
        high = int(np.searchsorted(freqs, target))
        low = high - 1
    share = (target - freqs[low]) / (freqs[high] - freqs[low])
    return float(tunes[low] + share * (tunes[high] - tunes[low]))


def frequency_at(tunes, freqs, tune):
    """Frequency at a tuning voltage, linear between points and beyond the ends."""
    tunes = np.asarray(tunes, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    high = int(np.clip(np.searchsorted(tunes, tune), 1, len(tunes) - 1))
    low = high - 1
    share = (tune - tunes[low]) / (tunes[high] - tunes[low])
    return float(freqs[low] + share * (freqs[high] - freqs[low]))


def curve_at_code(surface, code):
    """Frequencies over vtune at one fine code, linear in the code between measured codes."""
    codes = sorted(surface)
    if len(codes) < 2:
        raise DriftError("the fine surface needs two or more codes")
    if code <= codes[0]:
        low, high = codes[0], codes[1]
    elif code >= codes[-1]:
        low, high = codes[-2], codes[-1]
    else:
        high = next(measured for measured in codes if measured >= code)
        low = max(measured for measured in codes if measured < code) if high != code else high
    if low == high:
        return np.asarray(surface[low], dtype=float)
    share = (code - low) / (high - low)
    return np.asarray(surface[low], dtype=float) * (1 - share) + np.asarray(surface[high], dtype=float) * share


def track(tunes, surface, target, thresholds, start=FINE_MIDDLE):
    """Step fine one code at a time until vctrl for the target lies between the thresholds.

    The code may run past 0 or 127 along the measured slope, so a case that needs more
    reach than the DAC has shows up as a code outside its range.
    """
    low, high = thresholds
    code = start
    for _ in range(MAX_STEPS):
        vctrl = tune_for(tunes, curve_at_code(surface, code), target)
        if vctrl < low:
            code -= 1
        elif vctrl > high:
            code += 1
        else:
            return code, vctrl
    raise DriftError(f"tracking did not settle within {MAX_STEPS} steps")


def thresholds_at(vdd):
    """Drift monitor thresholds; the monitor's own bench finds them within 1 mV of these."""
    scale = vdd / NOMINAL_VDD
    return THRESHOLDS[0] * scale, THRESHOLDS[1] * scale


def fine_levels(code, vdd):
    return [vdd * ((code >> bit) & 1) for bit in range(7)]


def band_levels(band, vdd):
    return [vdd * ((band >> bit) & 1) for bit in range(4)]


BENCH = """
* supplies and bias
vring_supply vdd_ring 0 {vdd}
vbuf_supply vdd_buf 0 {vdd}
vbias_supply vdd_bias 0 {vdd}
xbias en ib_vco ib_cp ib_wd icp_ref iwd_ref vdd_bias 0 bias
xload_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_wd ib_wd ib_wd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_icp icp_ref icp_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_iwd iwd_ref iwd_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ib_vco ib_vco 0 10f

* static controls behind 2 kOhm, settle held high
ven en_src 0 {vdd}
ren en_src en 2k
vsettle settle_src 0 {vdd}
rsettle settle_src settle 2k
""" + "".join(f"vband{k} band{k}_src 0 0\nrband{k} band{k}_src band{k} 2k\n" for k in range(4)) + \
    "".join(f"vfine{k} fine{k}_src 0 0\nrfine{k} fine{k}_src fine{k} 2k\n" for k in range(7)) + """
* vtune behind the filter's output impedance
vtune_src tune_src 0 0.85
rtune tune_src vtune 20k
ctune vtune 0 0.3p

xvco vtune ib_vco en settle band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 outp outn vdd_ring 0 vco
xbuf outp outn clk_div clk_out vdd_buf 0 vcobuf
xload_p load_out clk_div vdd_buf vdd_buf sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload_n load_out clk_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cload_wire clk_div 0 5f
cload_out clk_out 0 200f
rmid_top vdd_buf mid 100k
rmid_bottom mid 0 100k
* Kick the ring off its balance point. An initial vring at the deck's own vdd kicked the
* header gate by 0.15 mV (0.1 % of frequency) at 1.71 V, which the bypass takes
* hundreds of nanoseconds to undo.
.ic v(xvco.a2)=0 v(xvco.b2)={0.65*vdd}
"""


def read_script(hold):
    """Control lines that read six periods from the hold on and the filtered gates' offsets."""
    return f"""let t_first = -1
let t_last = -1
let read_hold = {hold:.6g}
let gate_offset = 1
let cascode_offset = 1
meas tran t_first when v(clk_out)=v(mid) rise=1 td={hold:.6g}
meas tran t_last when v(clk_out)=v(mid) rise={READ_PERIODS + 1} td={hold:.6g}
if t_last > t_first and t_first > 0
  let gate = v(xvco.pfg) - v(xvco.pfd)
  let cascode = v(xvco.vcasf) - v(xvco.vcas)
  meas tran gate_offset avg gate from=$&t_first to=$&t_last
  meas tran cascode_offset avg cascode from=$&t_first to=$&t_last
end"""


def long_read(hold):
    """Control lines that read again from a later hold when the filtered gates are still off."""
    return f"""if abs(gate_offset) > {GATE_LIMIT_V:.6g} or abs(cascode_offset) > {CASCODE_LIMIT_V:.6g}
  * bound the long run's periods from the last read where there is one
  let read_lower = $f_lower / 3
  if t_last > t_first and t_first > 0
    let read_lower = 0.8 * {READ_PERIODS} / (t_last - t_first)
  end
  let tstop = {hold:.6g} + {READ_PERIODS + 2} / read_lower
  tran $&tmax $&tstop 0 $&tmax
{read_script(hold)}
end
"""


def point_script(index, temp, vdd, band, fine, tune, guess=None, start_hold=HOLD_S):
    """Control lines for one reading; without a guess the bounds carry over from the last reading.

    The first read starts at start_hold, one of HOLD_S and LONG_HOLDS_S; a read still unsettled
    there goes on to the later holds.
    """
    if start_hold not in READ_HOLDS:
        raise DriftError(f"start hold {start_hold} is not one of {READ_HOLDS}")
    later = READ_HOLDS[READ_HOLDS.index(start_hold) + 1:]
    lines = [f"option temp={temp}"]
    if guess:
        lines.append(f"set f_lower = {0.8 * guess:.6g}\nset f_upper = {1.25 * guess:.6g}")
    for name in ("vring_supply", "vbuf_supply", "vbias_supply", "ven", "vsettle"):
        lines.append(f"alter {name} dc = {vdd}")
    for bit, level in enumerate(band_levels(band, vdd)):
        lines.append(f"alter vband{bit} dc = {level}")
    for bit, level in enumerate(fine_levels(fine, vdd)):
        lines.append(f"alter vfine{bit} dc = {level}")
    lines.append(f"alter vtune_src dc = {tune}")
    lines.append(f"""let tmax = 1 / (50 * $f_upper)
let tstop = {start_hold:.6g} + {READ_PERIODS + 2} / $f_lower
tran $&tmax $&tstop 0 $&tmax
{read_script(start_hold)}
if t_last <= t_first or t_first <= 0
  let tstop = {start_hold:.6g} + {3 * READ_PERIODS} / $f_lower
  tran $&tmax $&tstop 0 $&tmax
{read_script(start_hold)}
end
{"".join(long_read(hold) for hold in later)}if t_last > t_first and t_first > 0
  let freq = {READ_PERIODS} / (t_last - t_first)
  echo "measured {index} $&freq $&gate_offset $&cascode_offset"
  echo "hold {index} $&read_hold"
  let bound = 0.8 * freq
  set f_lower = "$&bound"
  let bound = 1.25 * freq
  set f_upper = "$&bound"
else
  echo "measured {index} failed"
  set f_lower = 250e6
end
destroy all""")
    return "\n".join(lines)


def deck(settings, netlist, points, first_guess, start_hold=HOLD_S):
    body = [f"* Oscillator drift points\n.include {settings['header']}\n.include {netlist}\n",
            ".options method=trap\n", BENCH, ".control\nset num_threads=1\n",
            f"set f_lower = {0.8 * first_guess:.6g}\nset f_upper = {1.25 * first_guess:.6g}\n"]
    for index, point in enumerate(points):
        body.append(point_script(index, *point, start_hold=start_hold) + "\n")
    body.append(".endc\n.end\n")
    return "".join(body)


def parse_measured(text, count):
    """Frequencies from 'measured INDEX FREQ GATE CASCODE' lines.

    GATE and CASCODE are the header and cascode gates' mean offsets from their bypass sources
    over the read. A failed, missing or unsettled reading is an error.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "measured":
            continue
        if len(words) == 3 and words[2] == "failed":
            raise DriftError(f"line {number}: point {words[1]} did not oscillate or was too slow")
        if len(words) != 5:
            raise DriftError(f"line {number}: unparsed: {line.strip()}")
        try:
            index = int(words[1])
            freq, gate, cascode = (float(word) for word in words[2:])
        except ValueError as error:
            raise DriftError(f"line {number}: unparsed: {line.strip()}") from error
        if not all(math.isfinite(value) for value in (freq, gate, cascode)) or freq <= 0:
            raise DriftError(f"line {number}: non-physical reading: {line.strip()}")
        if abs(gate) > GATE_LIMIT_V or abs(cascode) > CASCODE_LIMIT_V:
            raise DriftError(f"line {number}: point {index} not settled, header gate {gate * 1e3:.4f} mV "
                             f"and cascode gate {cascode * 1e3:.3f} mV from their sources")
        found[index] = freq
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise DriftError(f"points {missing} have no frequency")
    return [found[index] for index in range(count)]


def parse_holds(text, count):
    """{index: hold in s} from 'hold INDEX SECONDS' lines, one for every point, each a known hold."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "hold":
            continue
        try:
            if len(words) != 3:
                raise ValueError
            index, hold = int(words[1]), float(words[2])
        except ValueError:
            raise DriftError(f"line {number}: unparsed: {line.strip()}") from None
        known = [value for value in READ_HOLDS if math.isclose(hold, value, rel_tol=1e-6)]
        if not known:
            raise DriftError(f"line {number}: hold {hold} is not one of {READ_HOLDS}")
        found[index] = known[0]
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise DriftError(f"points {missing} have no hold")
    return found


def measure(settings, name, points, first_guess=TARGET_HZ, start_holds=None):
    """Frequencies of the points, read in one ngspice run, or in a run each where every point
    carries its own bounds.

    start_holds, where given, is one case's {(temperature, supply): hold} of the holds its
    earlier reads needed. Every point of a run is at one temperature and supply, so its reads
    start at the hold learned there (a read from 20 ns, then 300 ns, then 1 us each restart the
    transient from zero, so starting at the needed hold gives the reading that the later hold
    gave), and the hold this run needed is learned for the next. Each case learns only from its
    own reads, in its own order, so the figures do not depend on the threads' timing.
    """
    conditions = {(point[0], point[1]) for point in points}
    if len(conditions) != 1:
        raise DriftError(f"{name}: points at more than one temperature and supply: {sorted(conditions)}")
    [condition] = conditions
    start = (start_holds or {}).get(condition, HOLD_S)
    # Points that each carry their own bounds read alike alone or in one run, so they run in
    # runs of their own, side by side
    apart = len(points) > 1 and all(point[5] for point in points)
    print(f"{name}: {len(points)} points, reads from {start * 1e9:.0f} ns"
          + (", each in a run of its own" if apart else ""), flush=True)
    groups = [[point] for point in points] if apart else [points]
    names = [f"{name}_{index}" for index in range(len(groups))] if apart else [name]
    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        logs = list(pool.map(lambda job: read_run(settings, job[0], job[1], first_guess, start),
                             zip(names, groups)))
    freqs, holds = [], []
    for log, group in zip(logs, groups):
        freqs += parse_measured(log, len(group))
        holds += parse_holds(log, len(group)).values()
    if start_holds is not None:
        start_holds[condition] = max(holds)
    return freqs


def read_run(settings, name, points, first_guess, start):
    """One ngspice run of readings, once one of the bench's READS_AT_ONCE places is free."""
    with READS:
        return spice.run(settings["dir"], name, deck(settings, settings["netlist"], points, first_guess, start),
                         retried=("t_first", "t_last"))


def scaled_surface(curve, frequency_low, frequency_middle, frequency_high):
    """Curves at fine codes 0, 64 and 127 from the middle code's curve and the reach at one vtune."""
    return {0: [value * frequency_low / frequency_middle for value in curve],
            FINE_MIDDLE: list(curve),
            127: [value * frequency_high / frequency_middle for value in curve]}


# Loop gain at the calibration and moved points (design review R21)

# Static inputs of the pump deck and of the filter deck
PUMP_NETS = ("en", "hold", "up", "upb", "dn", "dnb", "fh0", "fh1", "cp0", "cp1", "cp2")
FILTER_NETS = ("en", "settle", "fa0", "fa1", "b0", "b1", "b2", "b3") + tuple(f"fine{bit}" for bit in range(7))


def loop_levels(nets):
    """The model bench's static input levels of the named nets."""
    levels = model_bench.static_levels(True)
    return {net: levels[net] for net in nets}


def point_lines(levels, temp, vdd):
    """Control lines that move a deck to (temp, vdd), its static inputs scaled with VDD."""
    lines = [f"option temp={temp}\nalter vsup dc = {vdd}"]
    return lines + [f"alter v_{net} dc = {vdd * level:.4g}" for net, level in levels.items()]


def pump_deck(settings, points):
    """Pump current of every code into a held node at each (temp, vdd), without the oscillator.

    No pump reading reaches vtune, so the oscillator is left out: its stopped ring made every
    operating point several times as slow. Each point moves its supply, its static inputs and
    the held level at the window middle with VDD.
    """
    levels = loop_levels(PUMP_NETS)
    control = []
    for index, (temp, vdd) in enumerate(points):
        middle = MIDDLE_TAP * vdd / NOMINAL_VDD
        control += point_lines(levels, temp, vdd)
        control.append(f"alter vheld dc = {middle:.4g}")
        for code in range(PUMP_CODES):
            control.append(model_bench.alter_bits("cp", code, 3, vdd))
            control.append(model_bench.pump_sides(vdd, f"{index} {code}"))
    return model_bench.head("drift bench: pump at each point", settings) + f"""
{model_bench.sources(levels, settings["vdd"])}
{model_bench.bias_block({"ib_cp", "icp_ref"})}
xcp up upb dn dnb hold cp0 cp1 cp2 icp_ref ib_cp vheld vdd 0 cp
vheld vheld 0 {MIDDLE_TAP}
xlpf_held vheld vtune_held fh0 fh1 vdd 0 lpf
.control
set num_threads=1
{chr(10).join(control)}
.endc
.end
"""


def filter_deck(settings, points):
    """The filter's impedances at each (temp, vdd), driven at vctrl with the oscillator on vtune.

    The oscillator stays in this deck because its tuning input is part of C3. vctrl is biased
    at the window middle, moved with VDD, through 1 GOhm and carries an AC current source.
    """
    levels = loop_levels(FILTER_NETS)
    control = []
    for index, (temp, vdd) in enumerate(points):
        middle = MIDDLE_TAP * vdd / NOMINAL_VDD
        control += point_lines(levels, temp, vdd)
        control.append(f"alter vbias dc = {middle:.4g}")
        control.append(f"ac dec 40 10k 100meg\nwrdata drift_filter{index}.txt v(vctrl) v(vtune)\ndestroy all")
    return model_bench.head("drift bench: filter at each point", settings) + f"""
{model_bench.sources(levels, settings["vdd"])}
{model_bench.bias_block({"ib_vco"})}
vbias vbias 0 {MIDDLE_TAP}
rbias vbias vctrl 1e9
iac 0 vctrl dc 0 ac 1
xlpf vctrl vtune fa0 fa1 vdd 0 lpf
{model_bench.vco_instance("xvco", "vtune", True)}
xoutp_load outp vdd 0 model_gate_load
xoutn_load outn vdd 0 model_gate_load
.control
set num_threads=1
{chr(10).join(control)}
.endc
.end
"""


def parse_pump(text, count):
    """{(point, code): mean of source and sink current} from 'pump POINT CODE SOURCE SINK' lines."""
    try:
        lines = spice.tagged_lines(text, "pump", 5)
    except spice.BenchError as error:
        raise DriftError(str(error)) from error
    found = {}
    for number, words in lines:
        try:
            point, code = int(words[1]), int(words[2])
            source, sink = float(words[3]), float(words[4])
        except ValueError as error:
            raise DriftError(f"line {number}: unparsed: {' '.join(words)}") from error
        if not (math.isfinite(source) and math.isfinite(sink)) or source <= 0 or sink <= 0:
            raise DriftError(f"line {number}: a pump side is not a positive current: {' '.join(words)}")
        found[(point, code)] = 0.5 * (source + sink)
    missing = [(point, code) for point in range(count) for code in range(PUMP_CODES) if (point, code) not in found]
    if missing:
        raise DriftError(f"pump points {missing} have no current")
    return found


def measure_loop(settings, points):
    """Pump current per code and the fitted filter at each (temp, vdd) point."""
    print(f"drift_loop: pump and filter at {len(points)} points", flush=True)
    log = spice.run(settings["dir"], "drift_pump", pump_deck(settings, points))
    pump = parse_pump(log, len(points))

    # Clear the last run's AC files first, so that a run that writes none fails here
    for index in range(len(points)):
        (pathlib.Path(settings["dir"]) / f"drift_filter{index}.txt").unlink(missing_ok=True)
    spice.run(settings["dir"], "drift_filter", filter_deck(settings, points))

    currents, networks = {}, {}
    for index, point in enumerate(points):
        currents[point] = [pump[(index, code)] for code in range(PUMP_CODES)]
        try:
            ac = model_bench.read_ac(pathlib.Path(settings["dir"]) / f"drift_filter{index}.txt")
            networks[point], misfit = model_bench.fitted_filter(*ac)
        except model_bench.ModelError as error:
            raise DriftError(f"filter at {point[0]} C, {point[1]} V: {error}") from error
        print(f"drift_loop: {point[0]} C, {point[1]} V: filter fitted within {misfit:.2%}", flush=True)
    return currents, networks


def slope(tunes, freqs, tune):
    """Oscillator gain in Hz/V at a tuning voltage, from a cubic spline through the points."""
    if len(tunes) == 2:
        return (freqs[1] - freqs[0]) / (tunes[1] - tunes[0])
    return float(CubicSpline(tunes, freqs)(tune, 1))


def trim_code(tunes, freqs, vdd):
    """Pump code that the gain trim picks from counts at the low and high taps."""
    scale = vdd / NOMINAL_VDD
    code, _, _, _ = trim.trim(frequency_at(tunes, freqs, TAPS[0] * scale),
                              frequency_at(tunes, freqs, TAPS[2] * scale), LOOP_N)
    return code


def loop_gain_figures(results):
    """Lowest and highest bandwidth and lowest margin at the moved points, temperature cases apart."""
    needed = ("bw_moved_hz", "pm_moved_deg")
    if not results or any(key not in entry for entry in results.values() for key in needed):
        raise DriftError("a case has no loop figures at its moved point")
    temperature = [entry for name, entry in results.items() if name in ("cold_to_hot", "hot_to_cold")]
    if not temperature:
        raise DriftError("no temperature case to judge the loop gain")
    return {
        "bw_moved_min_mhz": min(entry["bw_moved_hz"] for entry in results.values()) / 1e6,
        "bw_moved_max_mhz": max(entry["bw_moved_hz"] for entry in results.values()) / 1e6,
        "pm_moved_min_deg": min(entry["pm_moved_deg"] for entry in results.values()),
        "bw_temp_moved_min_mhz": min(entry["bw_moved_hz"] for entry in temperature) / 1e6,
        "bw_temp_moved_max_mhz": max(entry["bw_moved_hz"] for entry in temperature) / 1e6,
    }


def drift_pct(frequency_cal, frequency_moved):
    return (frequency_moved - frequency_cal) / frequency_cal * 100


def fine_reach(frequency_low, frequency_middle, frequency_high, change_pct):
    """Reach of fine codes 0 and 127 from 64 at the held vtune, in % and in units of the case's drift."""
    if not frequency_low < frequency_middle < frequency_high:
        raise DriftError("fine codes 0, 64 and 127 do not rise in frequency")
    if change_pct == 0:
        raise DriftError("no drift, so the fine reach has nothing to be judged against")
    down = (frequency_middle - frequency_low) / frequency_middle * 100
    up = (frequency_high - frequency_middle) / frequency_middle * 100
    return {"reach_down_pct": down, "reach_up_pct": up,
            "reach_down_d": down / abs(change_pct), "reach_up_d": up / abs(change_pct)}


def pushing_pct(frequency_low, frequency_high, vdd_low, vdd_high):
    """Frequency change per 100 mV of supply, as a share of the mean."""
    mean = (frequency_low + frequency_high) / 2
    return (frequency_high - frequency_low) / mean * 100 * 0.1 / (vdd_high - vdd_low)


def widest(values):
    """Largest magnitude, sign kept."""
    return max(values, key=abs)


def run_cases(settings):
    """Every case; the pump and filter decks run beside the oscillator readings, which they do not need."""
    loop_points = sorted({point for case in CASES.values() for point in case})
    with ThreadPoolExecutor(max_workers=1) as pool:
        loop_run = pool.submit(measure_loop, settings, loop_points)
        results, curves, vctrl_cal = oscillator_cases(settings)
        currents, networks = loop_run.result()

    # loop gain: the code trimmed at calibration, pump and filter measured at both points
    for name, entry in results.items():
        cal, moved = CASES[name]
        code = trim_code(CAL_TUNES, curves[cal], cal[1])
        kvco_cal = slope(CAL_TUNES, curves[cal], vctrl_cal[cal])
        at_cal = linear.loop_figures(currents[cal][code], kvco_cal, LOOP_N, networks[cal])
        at_moved = linear.loop_figures(currents[moved][code], entry["kvco_moved"], LOOP_N, networks[moved])
        entry.update({"code": code, "kvco_cal": kvco_cal, "icp_cal": currents[cal][code],
                      "icp_moved": currents[moved][code], "bw_cal_hz": at_cal["bw_hz"],
                      "pm_cal_deg": at_cal["pm_deg"], "bw_moved_hz": at_moved["bw_hz"],
                      "pm_moved_deg": at_moved["pm_deg"]})
    return results


def oscillator_cases(settings):
    """Every case's oscillator readings, each case in a thread of its own.

    The cases share no reading, so each runs from its band search to its tracking check
    while the others run, at most READS_AT_ONCE runs at once over all of them. The cases
    calibrated at -40 C start first: their reads need the long holds (at ss the case
    calibrated at -40 C and 1.71 V sets the bench's time).
    """
    order = sorted(CASES, key=lambda name: CASES[name][0][0])
    with ThreadPoolExecutor(max_workers=len(CASES)) as pool:
        runs = {name: pool.submit(case_readings, settings, name) for name in order}
        done = {name: runs[name].result() for name in CASES}
    results = {name: entry for name, (entry, _, _) in done.items()}
    curves = {CASES[name][0]: curve for name, (_, curve, _) in done.items()}
    vctrl_cal = {CASES[name][0]: vctrl for name, (_, _, vctrl) in done.items()}
    return results, curves, vctrl_cal


def case_readings(settings, name):
    """Band search and tuning curve at the calibration point, readings at the moved point,
    the fine tracking and its check, for one case."""
    cal, (temp, vdd) = CASES[name]
    cal_temp, cal_vdd = cal

    # band search at the middle tap, fine at its middle; holds keeps the hold each
    # temperature and supply needed, so later reads there start from it
    known, round_number, holds = {}, 0, {}
    while True:
        read, band = search_next(known, TARGET_HZ / REF_HZ)
        if read is None:
            break
        round_number += 1
        point = (cal_temp, cal_vdd, read, FINE_MIDDLE, MIDDLE_TAP * cal_vdd / NOMINAL_VDD, 1.25e9 * 0.94 ** read)
        [known[read]] = measure(settings, f"drift_{name}_search{round_number}", [point], 1.0e9, holds)
    print(f"{name}: calibration at {cal_temp} C, {cal_vdd} V: band {band}", flush=True)

    # tuning curve in the chosen band, every point from the target's bounds
    curve = measure(settings, f"drift_{name}_calibrate",
                    [(cal_temp, cal_vdd, band, FINE_MIDDLE, tune, TARGET_HZ) for tune in CAL_TUNES],
                    start_holds=holds)
    vctrl_cal = tune_for(CAL_TUNES, curve, TARGET_HZ)

    # at the moved point: the middle code's curve, then codes 0 and 127 at the held vtune
    moved_points = [(temp, vdd, band, FINE_MIDDLE, tune, TARGET_HZ) for tune in MOVED_TUNES]
    moved_points += [(temp, vdd, band, code, vctrl_cal, TARGET_HZ * (1 + 0.09 * sign))
                     for code, sign in ((0, -1), (127, 1))]
    moved_freqs = measure(settings, f"drift_{name}_moved", moved_points, start_holds=holds)
    moved_curve, (frequency_low, frequency_high) = moved_freqs[:len(MOVED_TUNES)], moved_freqs[len(MOVED_TUNES):]
    held = frequency_at(MOVED_TUNES, moved_curve, vctrl_cal)
    surface = scaled_surface(moved_curve, frequency_low, held, frequency_high)
    thresholds = thresholds_at(vdd)
    code, predicted = track(MOVED_TUNES, surface, TARGET_HZ, thresholds)
    change = drift_pct(TARGET_HZ, held)
    entry = {
        "surface": surface,
        "band": band,
        "vctrl_cal": vctrl_cal,
        "vctrl_before": tune_for(MOVED_TUNES, moved_curve, TARGET_HZ),
        "fine": code,
        "predicted": predicted,
        "drift": change,
        "thresholds": thresholds,
        **fine_reach(frequency_low, held, frequency_high, change),
    }

    # check vctrl by simulation where the tracking stepped to a code inside the DAC
    if 0 <= code <= 127 and code != FINE_MIDDLE:
        tunes = [predicted + offset for offset in CHECK_OFFSETS]
        check_points = [(temp, vdd, band, code, tune, TARGET_HZ if index == 0 else None)
                        for index, tune in enumerate(tunes)]
        check_freqs = measure(settings, f"drift_{name}_check", check_points, start_holds=holds)
        entry["vctrl_after"] = tune_for(tunes, check_freqs, TARGET_HZ)
        entry["kvco_moved"] = slope(tunes, check_freqs, entry["vctrl_after"])
    else:
        entry["vctrl_after"] = predicted
        entry["kvco_moved"] = slope(MOVED_TUNES, curve_at_code(surface, code), predicted)
    return entry, curve, vctrl_cal


def figures(results):
    """Summary figures over the cases."""
    needed = ("drift", "vctrl_before", "vctrl_after", "fine", "reach_down_d", "reach_up_d")
    if not results or any(key not in entry for entry in results.values() for key in needed):
        raise DriftError("a case has no drift, vctrl, code or fine reach")
    supply_cases = [("low_to_high", 1.71, 1.89), ("high_to_low", 1.89, 1.71)]
    pushing = []
    for name, vdd_from, vdd_to in supply_cases:
        if name in results:
            change = results[name]["drift"]
            pushing.append(change * 0.1 / (vdd_to - vdd_from))
    if not pushing:
        raise DriftError("no supply case to judge the pushing")
    afters = [entry["vctrl_after"] for entry in results.values()]
    codes = [entry["fine"] for entry in results.values()]
    return {
        "drift_max_pct": widest([entry["drift"] for entry in results.values()]),
        "pushing_pct_per_100mv": widest(pushing),
        "vctrl_before_min_v": min(entry["vctrl_before"] for entry in results.values()),
        "vctrl_before_max_v": max(entry["vctrl_before"] for entry in results.values()),
        "vctrl_after_min_v": min(afters),
        "vctrl_after_max_v": max(afters),
        "fine_min": min(codes),
        "fine_max": max(codes),
        "fine_reach_down_min": min(entry["reach_down_d"] for entry in results.values()),
        "fine_reach_up_min": min(entry["reach_up_d"] for entry in results.values()),
    }


def main():
    try:
        settings = spice.environment()
    except spice.BenchError as error:
        raise DriftError(str(error)) from error
    print(f"drift bench at {settings['corner']}, target {TARGET_HZ / 1e6:.0f} MHz, "
          f"thresholds {THRESHOLDS[0]} and {THRESHOLDS[1]} V scaled by VDD / {NOMINAL_VDD}", flush=True)
    results = run_cases(settings)
    for name, entry in results.items():
        print(f"{name}: band {entry['band']}, vctrl {entry['vctrl_cal']:.3f} V at calibration, "
              f"{entry['vctrl_before']:.3f} V moved, fine {entry['fine']}, "
              f"{entry['vctrl_after']:.3f} V tracked between {entry['thresholds'][0]:.4f} and "
              f"{entry['thresholds'][1]:.4f} V, drift {entry['drift']:+.2f} %", flush=True)
        print(f"{name}_drift_pct = {entry['drift']:.4f}")
        print(f"{name}_vctrl_before_v = {entry['vctrl_before']:.4f}")
        print(f"{name}_vctrl_after_v = {entry['vctrl_after']:.4f}")
        print(f"{name}_fine = {entry['fine']}")
        print(f"{name}: fine reach at {entry['vctrl_cal']:.3f} V, {entry['reach_down_pct']:.2f} % down and "
              f"{entry['reach_up_pct']:.2f} % up against {abs(entry['drift']):.2f} % of drift", flush=True)
        print(f"{name}_fine_reach_down_d = {entry['reach_down_d']:.4f}")
        print(f"{name}_fine_reach_up_d = {entry['reach_up_d']:.4f}")
        print(f"{name}: pump code {entry['code']}, Icp {entry['icp_cal'] * 1e6:.2f} to "
              f"{entry['icp_moved'] * 1e6:.2f} uA, Kvco {entry['kvco_cal'] / 1e6:.0f} to "
              f"{entry['kvco_moved'] / 1e6:.0f} MHz/V, bandwidth {entry['bw_cal_hz'] / 1e6:.3f} to "
              f"{entry['bw_moved_hz'] / 1e6:.3f} MHz, margin {entry['pm_cal_deg']:.1f} to "
              f"{entry['pm_moved_deg']:.1f} deg (linear model at N = {LOOP_N})", flush=True)
        print(f"{name}_bw_moved_mhz = {entry['bw_moved_hz'] / 1e6:.4f}")
        print(f"{name}_pm_moved_deg = {entry['pm_moved_deg']:.2f}")
    for name, value in {**figures(results), **loop_gain_figures(results)}.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (DriftError, spice.BenchError) as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
