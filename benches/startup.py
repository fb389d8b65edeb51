"""Oscillator start-up runs"""

import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import edges, spice  # noqa: E402
from benches.spice import BenchError  # noqa: E402

# Lines printed from this bench's threads never run together
print = spice.locked_print  # noqa: A001

TOLERANCE = 0.005
BAND = 8
VTUNE = 0.85
FINE_MIDDLE = 64
FINE_TOP = 127
SOURCE_OHMS = "2k"
EDGE = 100e-12
STEP = 30e-12

# run plan, seconds
EN_AT = 0.1e-6
HELD = 1.5e-6
WARM = 0.7e-6
RELEASED = 0.5e-6
FINE_HELD = 1.0e-6
CHECK_RELEASED = 2.0e-6
KICK = 0.1e-6
KICK_GAP = 0.45e-6

# Stop a few cycles past the last reading window, because a stop on a reading's own time points can move it.
TAIL = 10e-9

# reading windows, seconds
SETTLED_WINDOW = 0.4e-6
RELEASE_SKIP = 0.1e-6
RELEASE_WINDOW = 0.3e-6
MINIMUM_HOLD = 0.4e-6
DRIFT_BOUND = 5e-4
NODE_BUDGET = 1e-3

# Kick each filtered gate by about 1 mV only, because pfg moves the frequency by about 0.7 % a millivolt.
FILTERED_NODES = {"pfg": 0.05e-12, "vcasf": 0.05e-12}
CHECK_CORNERS = ("tt",)

COLUMNS = ["outp", "outn", "en", "settle", "pfg", "vcasf"]


# Cycle measurement

def cycle_frequencies(time, positive, negative):
    """Frequency of every full cycle from the rising zero crossings of positive - negative.

    Returns (ends, frequencies), each cycle stamped with the time of its closing crossing.
    """
    time = np.asarray(time, dtype=float)
    difference = np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)
    if not np.all(np.isfinite(difference)):
        raise BenchError("output waveform holds non-numbers")
    rises = edges.crossings(time, difference, 0.0, rising=True)
    if rises.size < 3:
        raise BenchError(f"only {rises.size} output cycles started")
    periods = np.diff(rises)
    if np.any(periods <= 0):
        raise BenchError("output crossings are not increasing")
    return rises[1:], 1.0 / periods


def window_frequency(ends, frequencies, start, stop, minimum=10):
    """Mean frequency of the whole cycles that end inside [start, stop], as cycles over time."""
    ends = np.asarray(ends, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    inside = np.nonzero((ends >= start) & (ends <= stop))[0]
    if inside.size < minimum:
        raise BenchError(f"only {inside.size} cycles end between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    first_start = ends[inside[0]] - 1.0 / frequencies[inside[0]]
    return float(inside.size / (ends[inside[-1]] - first_start))


def settled_frequency(ends, frequencies, stop, window=SETTLED_WINDOW, drift_bound=DRIFT_BOUND):
    """Frequency over the window that ends at stop; both halves of it must agree within drift_bound."""
    middle = stop - window / 2
    early = window_frequency(ends, frequencies, stop - window, middle)
    late = window_frequency(ends, frequencies, middle, stop)
    if abs(late / early - 1) > drift_bound:
        raise BenchError(f"frequency still moves {(late / early - 1) * 100:+.3f} % over the last "
                         f"{window * 1e6:.2f} us before {stop * 1e6:.3f} us, so it has not settled")
    return window_frequency(ends, frequencies, stop - window, stop)


def settling_time(ends, frequencies, settled, start, stop, tolerance=TOLERANCE, minimum_hold=MINIMUM_HOLD):
    """Time from start until every cycle up to stop lies within tolerance of settled.

    The instant is the end of the last cycle outside the band, or of the first cycle
    when none is. The cycles inside must cover minimum_hold before stop.
    """
    ends = np.asarray(ends, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if ends.shape != frequencies.shape:
        raise BenchError("cycle ends and frequencies differ in length")
    if not settled > 0:
        raise BenchError("settled frequency must be positive")
    chosen = (ends > start) & (ends <= stop)
    if not np.any(chosen):
        raise BenchError(f"no cycle ends between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    times = ends[chosen]
    outside = np.nonzero(np.abs(frequencies[chosen] / settled - 1) > tolerance)[0]
    instant = times[outside[-1]] if outside.size else times[0]
    if stop - instant < minimum_hold:
        raise BenchError(f"frequency is within {tolerance * 100:g} % for only "
                         f"{(stop - instant) * 1e6:.3f} us before {stop * 1e6:.3f} us, so settling is undecided")
    return float(instant - start)


def release_step(ends, frequencies, release, before=SETTLED_WINDOW, skip=RELEASE_SKIP,
                 window=RELEASE_WINDOW):
    """Signed frequency step, as a fraction, from the window before release to the one after it."""
    held = settled_frequency(ends, frequencies, release, before)
    free = window_frequency(ends, frequencies, release + skip, release + skip + window)
    return free / held - 1


def node_level(time, voltage, start, stop):
    """Mean of a node voltage over [start, stop] of the run."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"level window {start * 1e6:.3f} to {stop * 1e6:.3f} us lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, voltage), grid) / (stop - start))


def node_excursion(time, voltage, reference, start, stop):
    """Largest distance of the node from its reference level over [start, stop]."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    inside = (time >= start) & (time <= stop)
    if time.shape != voltage.shape or np.count_nonzero(inside) < 2:
        raise BenchError(f"excursion window {start * 1e6:.3f} to {stop * 1e6:.3f} us holds no samples")
    if not np.all(np.isfinite(voltage[inside])):
        raise BenchError("node waveform holds non-numbers")
    return float(np.max(np.abs(voltage[inside] - reference)))


def node_sensitivity(time, voltage, ends, frequencies, kick_start, kick_stop, window=RELEASE_WINDOW):
    """Fractional frequency change per volt on a node, from the windows either side of a kick."""
    before = (kick_start - window, kick_start)
    after = (kick_stop + RELEASE_SKIP, kick_stop + RELEASE_SKIP + window)
    step_v = node_level(time, voltage, *after) - node_level(time, voltage, *before)
    if abs(step_v) < 1e-4:
        raise BenchError(f"kick moved the node by only {step_v * 1e3:.3f} mV")
    step_f = window_frequency(ends, frequencies, *after) / window_frequency(ends, frequencies, *before) - 1
    return step_f / step_v


def worst_release(steps):
    """The signed step of largest magnitude."""
    steps = list(steps)
    if not steps:
        raise BenchError("no release step measured")
    return max(steps, key=abs)


# Decks

def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def pwl(changes, vdd, edge=EDGE):
    """PWL text for a logic level that starts at changes[0][1] and steps at each (time, level)."""
    points = [(0.0, changes[0][1] * vdd)]
    for when, level in changes[1:]:
        points.append((when, points[-1][1]))
        points.append((when + edge, level * vdd))
    return "pwl(" + " ".join(f"{when:.6e} {value:.4g}" for when, value in points) + ")"


def control_sources(plan, vdd):
    lines = []
    for net, changes in plan.items():
        lines.append(f"v_{net} {net}_src 0 {pwl(changes, vdd)}")
        lines.append(f"r_{net} {net}_src {net} {SOURCE_OHMS}")
    return "\n".join(lines)


BUFFER_INPUT = """
.subckt buffer_input inp inn vdd vss
xcp inp gp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn inn gn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsp_p ap gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp_n ap gp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsn_p an gn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn_n an gn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrp gp ap vss sky130_fd_pr__res_high_po w=0.35 l=30
xrn gn an vss sky130_fd_pr__res_high_po w=0.35 l=30
xlp_p an ap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp_n an ap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln_p ap an vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln_n ap an vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo0p o1 ap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo0n o1 ap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
co1 o1 vss 10f
.ends buffer_input
"""

BIAS_LOADS = """xload_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_wd ib_wd ib_wd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_icp icp_ref icp_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_iwd iwd_ref iwd_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ib_vco ib_vco 0 10f"""


def ring_start(vdd):
    """Kick the ring and start vring near its running level, for a run that begins with en high."""
    return f".ic v(xvco.a2)=0 v(xvco.b2)={0.65 * vdd:.4g} v(xvco.vring)={0.72 * vdd:.4g}"


def fine_plan(changes):
    """Per-bit changes for a list of (time, code)."""
    return {f"fine{k}": [(when, bits(code, 7)[k]) for when, code in changes] for k in range(7)}


def startup_deck(settings, title, plan, stop, kicks=()):
    """Bias block and oscillator with the controls stepping as the plan says."""
    vdd = settings["vdd"]
    running = plan["en"][0][1] == 1
    band = {f"band{k}": [(0.0, bit)] for k, bit in enumerate(bits(BAND, 4))}
    kick_lines = []
    for node, when, charge in kicks:
        amps = charge / KICK
        kick_lines.append(f"i_kick_{node} 0 xvco.{node} pulse(0 {amps:.4e} {when:.6e} 1n 1n {KICK - 1e-9:.6e} 1)")
    saved = " ".join(f"v({name})" for name in ("outp", "outn", "en", "settle", "xvco.pfg", "xvco.vcasf"))
    return f"""* {title}
.include {settings['header']}
.include {settings['netlist']}
{BUFFER_INPUT}
.options method=trap
vsup vdd 0 {vdd}

xbias en ib_vco ib_cp ib_wd icp_ref iwd_ref vdd 0 bias
{BIAS_LOADS}

{control_sources({**plan, **band}, vdd)}
vt vt_src 0 {VTUNE}
rt vt_src vtune 20k
ct vtune 0 0.3p

xvco vtune ib_vco en settle band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 outp outn vdd 0 vco
xload outp outn vdd 0 buffer_input
{chr(10).join(kick_lines)}
{ring_start(vdd) if running else ""}

.control
save {saved}
tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}
wrdata {title}.txt {saved}
.endc
.end
"""


def en_plan(check):
    """en rises with settle held and fine at 64, then settle falls; the check run stays longer and kicks.

    The run stops TAIL after the window that follows release, or on the check run the last kick.
    """
    release = EN_AT + HELD
    plan = {"en": [(0.0, 0), (EN_AT, 1)], "settle": [(0.0, 1), (release, 0)]}
    plan.update(fine_plan([(0.0, FINE_MIDDLE)]))

    # place the kicks
    kicks = []
    last = release
    if check:
        when = release + CHECK_RELEASED
        for node, charge in FILTERED_NODES.items():
            kicks.append((node, when, charge))
            last = when + KICK
            when += KICK + KICK_GAP

    stop = last + RELEASE_SKIP + RELEASE_WINDOW + TAIL
    return plan, release, stop, kicks


def fine_plan_run():
    """Fine 127 from the operating point with en and settle high, settle falls, then rises with fine 64."""
    release = WARM
    step = release + RELEASED
    stop = step + FINE_HELD
    plan = {"en": [(0.0, 1)], "settle": [(0.0, 1), (release, 0), (step, 1)]}
    plan.update(fine_plan([(0.0, FINE_TOP), (step, FINE_MIDDLE)]))
    return plan, release, step, stop


def read_run(folder, title):
    time, waves = edges.read_columns(pathlib.Path(folder) / f"{title}.txt", COLUMNS)
    return time, waves


def edge_time(time, wave, vdd, rising):
    found = edges.crossings(time, wave, vdd / 2, rising=rising)
    if found.size != 1:
        raise BenchError(f"expected one {'rising' if rising else 'falling'} control edge, found {found.size}")
    return float(found[0])


# Figures

def en_figures(time, waves, vdd, check):
    """Start-up from en, the release step at fine 64 and, on the check run, the filtered nodes."""
    ends, frequencies = cycle_frequencies(time, waves["outp"], waves["outn"])
    en_rise = edge_time(time, waves["en"], vdd, True)
    release = edge_time(time, waves["settle"], vdd, False)
    settled = settled_frequency(ends, frequencies, release)
    figures = {
        "settled_hz": settled,
        "en_s": settling_time(ends, frequencies, settled, en_rise, release),
        "release_step": release_step(ends, frequencies, release),
    }
    if check:
        figures.update(node_check(time, waves, ends, frequencies, release))
    return figures


def node_check(time, waves, ends, frequencies, release):
    """Excursion of each filtered node after release against the voltage worth 0.1 % of frequency."""
    figures = {}
    share = 0.0
    watch_stop = release + CHECK_RELEASED
    when = watch_stop
    for node in FILTERED_NODES:
        voltage = waves[node]
        reference = node_level(time, voltage, release - SETTLED_WINDOW, release)
        excursion = node_excursion(time, voltage, reference, release, watch_stop)
        sensitivity = node_sensitivity(time, voltage, ends, frequencies, when, when + KICK)
        budget = NODE_BUDGET / abs(sensitivity)
        figures[f"{node}_excursion_v"] = excursion
        figures[f"{node}_sensitivity_per_v"] = sensitivity
        figures[f"{node}_budget_v"] = budget
        share = max(share, excursion / budget)
        when += KICK + KICK_GAP
    figures["node_share"] = share
    return figures


def fine_figures(time, waves, vdd):
    """Release step at fine 127 and the settling after settle rises with the fine step to 64."""
    ends, frequencies = cycle_frequencies(time, waves["outp"], waves["outn"])
    falls = edges.crossings(time, waves["settle"], vdd / 2, rising=False)
    rises = edges.crossings(time, waves["settle"], vdd / 2, rising=True)
    if falls.size != 1 or rises.size != 1 or not rises[0] > falls[0]:
        raise BenchError("the fine run needs one settle fall followed by one rise")
    release, step = float(falls[0]), float(rises[0])
    settled = settled_frequency(ends, frequencies, time[-1])
    return {
        "release_step": release_step(ends, frequencies, release),
        "fine_s": settling_time(ends, frequencies, settled, step, float(time[-1])),
        "settled_hz": settled,
    }


def silent(name, value):
    pass


def measure(settings, folder=None, check=None, report=silent):
    """Run both start-up simulations at the corner and return the figures.

    Keys: en_us, fine_us, release_pct (signed, the larger of the two releases),
    f_en_mhz and f_fine_mhz (settled), and with the check the filtered-node figures.
    report(name, value) is called as each figure becomes known, so a caller can
    keep the fine run's figures when the en run is undecided.
    """
    folder = pathlib.Path(folder or settings["dir"])
    vdd = settings["vdd"]
    if check is None:
        check = settings["corner"] in CHECK_CORNERS

    plan, _, stop, kicks = en_plan(check)
    en_deck = startup_deck(settings, "startup_en", plan, stop, kicks)
    plan, _, _, stop = fine_plan_run()
    fine_deck = startup_deck(settings, "startup_fine", plan, stop)

    # simulate both runs side by side
    print(f"startup: simulating the en run ({en_plan(check)[2] * 1e6:.1f} us) and the fine run "
          f"({stop * 1e6:.1f} us) in {folder}", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(spice.run, folder, name, deck)
                for name, deck in (("startup_en", en_deck), ("startup_fine", fine_deck))]
        for run in runs:
            run.result()

    # read the fine run
    fine = fine_figures(*read_run(folder, "startup_fine"), vdd)
    print(f"startup: fine run settled at {fine['settled_hz'] / 1e6:.2f} MHz at fine {FINE_MIDDLE}", flush=True)
    figures = {"fine_us": fine["fine_s"] * 1e6, "f_fine_mhz": fine["settled_hz"] / 1e6}
    for name in figures:
        report(name, figures[name])

    # read the en run
    en = en_figures(*read_run(folder, "startup_en"), vdd, check)
    print(f"startup: en run settled at {en['settled_hz'] / 1e6:.2f} MHz", flush=True)
    figures["en_us"] = en["en_s"] * 1e6
    figures["f_en_mhz"] = en["settled_hz"] / 1e6
    figures["release_pct"] = worst_release([en["release_step"], fine["release_step"]]) * 100
    for name in ("en_us", "f_en_mhz", "release_pct"):
        report(name, figures[name])
    for key, value in en.items():
        if key.endswith(("_v", "_per_v", "share")):
            figures[key] = value
            report(key, value)
    return figures


def print_figure(name, value, prefix=""):
    """Print a figure in the units of the rows, each name behind the prefix."""
    if name == "release_pct":
        print(f"{prefix}release_pct = {abs(value):.5f}")
        print(f"{prefix}release_signed_pct = {value:.5f}")
    elif name.endswith("_per_v"):
        print(f"{prefix}{name[:-len('_per_v')]}_pct_per_mv = {value * 100 / 1e3:.5f}")
    elif name.endswith("_v"):
        print(f"{prefix}{name[:-len('_v')]}_mv = {value * 1e3:.5f}")
    else:
        print(f"{prefix}{name} = {value:.5g}")
