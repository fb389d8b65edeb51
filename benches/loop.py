#!/usr/bin/env python3
"""Closed-loop transistor bench"""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import edges, spice  # noqa: E402
from model import agreement, linear, step  # noqa: E402

# Lines printed from this bench's threads never run together
print = spice.locked_print  # noqa: A001

N = 16
FINE_MIDDLE = 64
REF_HZ = 50e6
TARGET_HZ = N * REF_HZ
R1_NOMINAL = 27e3
CROSSOVER_HZ = 0.64e6
PHASE_STEP = 2e-9
FIRST_EDGE = 3e-9
ICP_CODES = [6.5e-6 * 4 ** (k / 7) for k in range(8)]
C1_NODE = "xtop.xlpf.nc1"
SETTLING_STOP = 5e-6
SETTLING_CHUNK = 1e-6
SETTLING_CHUNKS = 5
DRIFT_BOUND = 10e-12
DRIFT_WINDOW = 1e-6
LOCK_BOUND = 300e-12
RESTART_EDGE = 2
STEP_EDGE = 6
PHASE_STEP_SMALL = 1e-9
TRANSISTOR_CYCLES = 10
CORRECTION_SHARE = 0.25
SETTLE_HOLD = 20e-9
RING_PILOT = (8e-9, 18e-9)
READ_ATTEMPTS = 2
READ_CYCLES = 20
READ_SLOWEST_HZ = 400e6
# Each filtered gate, its bypass source and the frequency's sensitivity to the offset between them
# in % per mV, fitted to a tt run on the schematic that started both gates 18 mV off
FILTERED_NODES = {"header": ("pfg", "pfd", 0.68), "cascode": ("vcasf", "vcas", 0.24)}
SETTLED_PCT = 0.1
ADMITTANCE_BAND = (100e3, 10e6)
ADMITTANCE_FIT = 0.02
FITTED = ["vco", "vcobuf", "divider"]
SETTLING_WRITE = "wrdata settling.txt v(ref_clk) v(fb) v(xtop.vctrl)"
BIAS_OUTPUTS = ("ib_vco", "ib_cp", "ib_wd", "icp_ref", "iwd_ref")
STAND_INS = pathlib.Path(__file__).resolve().parent / "stand_ins"


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def static_inputs(values, vdd):
    """Logic-level inputs, each from a source behind 10 kOhm."""
    lines = []
    for net, level in values.items():
        lines.append(f"v_{net} {net}_src 0 {vdd * level}")
        lines.append(f"r_{net} {net}_src {net} 10k")
    return "\n".join(lines)


GATE_LOAD = """
.subckt gate_load a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends gate_load
"""


def bias_with_loads(used):
    """Bias generator with a diode nfet on every output that the deck does not use."""
    lines = ["xbias en ib_vco ib_cp ib_wd icp_ref iwd_ref vdd 0 bias"]
    for name in BIAS_OUTPUTS:
        if name not in used:
            lines.append(f"xload_{name} {name} {name} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 "
                         "ad=0.58 as=0.58 pd=4.58 ps=4.58")
    return "\n".join(lines)


def deck_head(title, settings, netlist, solver="klu"):
    """Models, cells and options; KLU is several times faster on the whole loop."""
    return (f"* {title}\n.include {settings['header']}\n.include {netlist}\n{GATE_LOAD}\n"
            f".options method=trap {solver}\n")


def oscillator_deck(settings, netlist, band, vtune, reading):
    """Bias, oscillator and buffer at a fixed tuning voltage, clk_div loaded by the divider's
    measured input capacitance (the whole divider made each run nine times slower)."""
    vdd = settings["vdd"]
    controls = {"en": 1, "settle": 1}
    controls.update({f"b{k}": v for k, v in enumerate(bits(band, 4))})
    controls.update({f"fine{k}": v for k, v in enumerate(bits(FINE_MIDDLE, 7))})
    return deck_head("oscillator at a fixed tuning voltage", settings, netlist) + f"""
vsup vdd 0 {vdd}
{static_inputs(controls, vdd)}
vt vt_src 0 {vtune}
rt vt_src vtune 20k
{bias_with_loads(["ib_vco"])}
xvco vtune ib_vco en settle b0 b1 b2 b3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 outp outn vdd 0 vco
xbuf outp outn clk_div clk_out vdd 0 vcobuf
cclk clk_out 0 200f
cdiv clk_div 0 {settings['divider_cap']:.4g}
{reading}
.end
"""


def settled_reading(node, threshold, instance="xvco", hold=SETTLE_HOLD, cycles=READ_CYCLES):
    """Transient and frequency read over the cycles that follow the hold, with the offset of each
    filtered node from its bypassed source averaged over the same time."""
    t_stop = hold + (cycles + 1) / READ_SLOWEST_HZ
    offsets = "\n".join(f"let {name}_delta = v({instance}.{filtered}) - v({instance}.{source})\n"
                        f"meas tran {name}_offset avg {name}_delta from={hold:.6g} to={t_stop:.6g}\n"
                        f"print {name}_offset"
                        for name, (filtered, source, _) in FILTERED_NODES.items())
    return f""".tran 10p {t_stop:.6g}
.control
run
meas tran t1 when v({node})={threshold:.6g} rise=1 td={hold:.6g}
meas tran t2 when v({node})={threshold:.6g} rise={cycles + 1} td={hold:.6g}
let freq_hz = {cycles} / (t2 - t1)
print freq_hz
{offsets}
meas tran ring_level avg v({instance}.vring) from={hold:.6g} to={t_stop:.6g}
print ring_level
.endc"""


def unsettled_pct(log_text):
    """Frequency error that the filtered nodes' offsets are worth, from their tt sensitivities."""
    total = 0.0
    for name, (_, _, pct_per_mv) in FILTERED_NODES.items():
        offset = spice.measured(log_text, f"{name}_offset")
        if not np.isfinite(offset):
            raise spice.BenchError(f"{name} offset reads {offset}")
        total += pct_per_mv * abs(offset) * 1e3
    return total


def ring_level_reading(instance="xvco", window=RING_PILOT):
    """Short transient and the mean of the ring supply over its window."""
    start, stop = window
    return f""".tran 10p {stop:.6g}
.control
run
meas tran ring_level avg v({instance}.vring) from={start:.6g} to={stop:.6g}
print ring_level
.endc"""


def predicted_ring_level(history, band, vtune):
    """Ring supply level expected at a reading, from the readings so far.

    The level moves about 0.2 V per volt of vtune, so within a band it is taken on the line
    through that band's readings, and otherwise from the last reading. None before any reading.
    """
    if not history:
        return None
    same_band = [(volts, level) for number, volts, level in history if number == band]
    if len({round(volts, 6) for volts, _ in same_band}) >= 2:
        slope, intercept = np.polyfit(*zip(*same_band), 1)
        return float(intercept + slope * vtune)
    if same_band:
        return float(same_band[-1][1])
    return float(history[-1][2])


def oscillator_frequency(settings, netlist, band, vtune):
    """Frequency of the settled oscillator, and the running level of its ring supply.

    Each reading starts the ring supply at the level that the readings before it predict, or
    that a short pilot run finds for the first. Started from 0.72 VDD instead, the supply's first
    move coupled 0.3 to 0.5 mV onto the cascode gate, which even bypassed takes microseconds to
    recover.
    """
    vdd = settings["vdd"]
    name = f"tune_b{band}_{vtune:.3f}".replace(".", "p")
    history = settings.setdefault("ring_levels", [])

    # Find the ring supply's running level for the first reading
    start_level = predicted_ring_level(history, band, vtune)
    if start_level is None:
        pilot = oscillator_deck(settings, netlist, band, vtune, ring_start("xvco", vdd) + "\n" + ring_level_reading())
        start_level = spice.measured(spice.run(settings["dir"], f"{name}_pilot", pilot), "ring_level")

    for attempt in range(READ_ATTEMPTS):
        if not 0.3 * vdd < start_level < vdd:
            raise spice.BenchError(f"band {band} at {vtune:.3f} V: ring supply runs at {start_level:.3f} V")

        # Read with settle high from that level
        deck = oscillator_deck(settings, netlist, band, vtune,
                               ring_start("xvco", vdd, start_level) + "\n" + settled_reading("clk_out", vdd / 2))
        log = spice.run(settings["dir"], f"{name}_{attempt}", deck)
        frequency = spice.measured(log, "freq_hz")
        unsettled = unsettled_pct(log)
        ring_level = spice.measured(log, "ring_level")
        history.append((band, vtune, ring_level))
        print(f"  band {band:2d} at {vtune:.3f} V: {frequency / 1e6:7.1f} MHz, ring supply {start_level:.4f} V "
              f"at start and {ring_level:.4f} V running, filtered nodes worth {unsettled:.3f} %", flush=True)
        if unsettled <= SETTLED_PCT:
            return frequency, ring_level
        start_level = ring_level

    # Refuse a reading taken while a filtered node still carries its start-up charge
    raise spice.BenchError(f"band {band} at {vtune:.3f} V read with the filtered nodes worth "
                           f"{unsettled:.3f} % of frequency, over {SETTLED_PCT} %, in {READ_ATTEMPTS} attempts")


def ring_start(instance, vdd, ring_level=None):
    """Kick the ring and start its supply node near its running level (0.72 VDD unless measured).

    From the operating point of a ring that does not oscillate, vring sits near 1.67 V instead
    of about 1.3 V, and the oscillator's filtered header gate then drifts for microseconds
    (795 to 786 MHz over 300 ns at tt in a transistor run).
    """
    level = 0.72 * vdd if ring_level is None else ring_level
    return (f".ic v({instance}.a2)=0 v({instance}.b2)={0.65 * vdd:.4g} "
            f"v({instance}.vring)={level:.5g}")


def divider_input_deck(settings, netlist):
    """Small-signal capacitance of the divider's clock input, low and high."""
    vdd = settings["vdd"]
    controls = {"realign": 0}
    controls.update({f"n{k}": v for k, v in enumerate(bits(N, 5))})
    return deck_head("divider clock input", settings, netlist, solver="") + f"""
vsup vdd 0 {vdd}
{static_inputs(controls, vdd)}
vref ref 0 0
vclk clk 0 dc 0 ac 1
xdiv clk ref realign n0 n1 n2 n3 n4 fb vdd 0 divider
xfbload fb vdd 0 gate_load
.control
ac lin 1 1g 1g
let cap_low = -imag(i(vclk)) / (2 * 3.141592654 * 1e9)
print cap_low
alter vclk dc={vdd}
ac lin 1 1g 1g
let cap_high = -imag(i(vclk)) / (2 * 3.141592654 * 1e9)
print cap_high
.endc
.end
"""


def divider_input_cap(settings, netlist):
    log = spice.run(settings["dir"], "divider_input", divider_input_deck(settings, netlist))
    cap = 0.5 * (spice.measured(log, "cap_low") + spice.measured(log, "cap_high"))
    if not 0.5e-15 < cap < 200e-15:
        raise spice.BenchError(f"divider clock input reads {cap:.3g} F")
    print(f"  divider clock input {cap * 1e15:.1f} fF", flush=True)
    return cap


def find_band(settings, netlist):
    """Binary search for the band nearest 800 MHz at mid-window, then its neighbours."""
    measured = {}

    def at_centre(band):
        if band not in measured:
            measured[band] = oscillator_frequency(settings, netlist, band, 0.85)
        return measured[band][0]

    low, high = 0, 15
    while high - low > 1:
        middle = (low + high) // 2
        if at_centre(middle) > TARGET_HZ:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda b: abs(at_centre(b) - TARGET_HZ)), measured


def find_tuning(settings, netlist):
    """Band for 800 MHz, the tuning voltage by secant steps, the local tuning curve and the
    ring supply's running level there."""
    band, measured = find_band(settings, netlist)
    points = [(0.85, *measured[band])]
    vtune = 1.0 if measured[band][0] < TARGET_HZ else 0.7
    for _ in range(4):
        points.append((vtune, *oscillator_frequency(settings, netlist, band, vtune)))
        (v0, f0, _), (v1, f1, _) = points[-2], points[-1]
        slope = (f1 - f0) / (v1 - v0)
        if slope <= 0:
            raise spice.BenchError(f"oscillator does not tune up in band {band}: {points}")
        if abs(f1 - TARGET_HZ) < 0.5e6:
            break
        vtune = float(np.clip(v1 + (TARGET_HZ - f1) / slope, 0.3, 1.4))
    vtune, _, ring_level = points[-1]
    for offset in (-0.1, 0.1):
        points.append((vtune + offset, *oscillator_frequency(settings, netlist, band, vtune + offset)))
    curve = tuning_curve([(v, f) for v, f, _ in points], vtune)
    print(f"  band {band}, vtune {vtune:.4f} V, Kvco {curve['kvco'] / 1e6:.1f} MHz/V", flush=True)
    return band, vtune, curve, ring_level


def tuning_curve(points, vtune):
    """Quadratic fit of frequency against tuning voltage around the operating point."""
    volts = np.array([v for v, _ in points]) - vtune
    hertz = np.array([f for _, f in points])
    if np.unique(np.round(volts, 6)).size < 3:
        raise spice.BenchError("fewer than three distinct tuning points")
    k2, k1, f0 = np.polyfit(volts, hertz, 2)
    if k1 <= 0:
        raise spice.BenchError(f"tuning slope is not positive: {k1}")
    return {"v0": vtune, "f0": f0, "kvco": k1, "k2": k2}


def pump_code(kvco):
    """Code whose nominal Icp Kvco / N is nearest the nominal product, as the gain trim picks."""
    target = linear.pump_current_for(CROSSOVER_HZ, R1_NOMINAL, kvco, N)
    return int(np.argmin([abs(np.log(i / target)) for i in ICP_CODES]))


def pump_current_deck(settings, netlist, code, vtune):
    """Pump output current with each side held on in turn, vctrl held at the tuning voltage."""
    vdd = settings["vdd"]
    controls = {"en": 1, "hold": 0}
    controls.update({f"cp{k}": v for k, v in enumerate(bits(code, 3))})
    return deck_head("pump current at the loop's code", settings, netlist) + f"""
vsup vdd 0 {vdd}
{static_inputs(controls, vdd)}
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}
vctrl vctrl 0 {vtune}
{bias_with_loads(["ib_cp", "icp_ref"])}
xcp up upb dn dnb hold cp0 cp1 cp2 icp_ref ib_cp vctrl vdd 0 cp
.control
op
let source_a = i(vctrl)
print source_a
alter vup dc=0
alter vupb dc={vdd}
alter vdn dc={vdd}
alter vdnb dc=0
op
let sink_a = -i(vctrl)
print sink_a
.endc
.end
"""


def filter_deck(settings, netlist, band, vtune):
    """AC transimpedance from pump current to the oscillator input, oscillator attached."""
    vdd = settings["vdd"]
    controls = {"en": 1, "settle": 0, "force0": 0, "force1": 0}
    controls.update({f"b{k}": v for k, v in enumerate(bits(band, 4))})
    controls.update({f"fine{k}": v for k, v in enumerate(bits(FINE_MIDDLE, 7))})
    return deck_head("filter transimpedance", settings, netlist, solver="") + f"""
vsup vdd 0 {vdd}
{static_inputs(controls, vdd)}
vbias vbias 0 {vtune}
rbias vbias vctrl 1e12
iac 0 vctrl dc 0 ac 1
xlpf vctrl vtune force0 force1 vdd 0 lpf
{bias_with_loads(["ib_vco"])}
xvco vtune ib_vco en settle b0 b1 b2 b3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 outp outn vdd 0 vco
.control
ac dec 200 1k 100meg
wrdata filter.txt v(vctrl) v(vtune)
.endc
.end
"""


def admittance_deck(settings, netlist, band, vtune):
    """Small-signal current into the oscillator's vtune input at the loop's operating point."""
    vdd = settings["vdd"]
    controls = {"en": 1, "settle": 0}
    controls.update({f"b{k}": v for k, v in enumerate(bits(band, 4))})
    controls.update({f"fine{k}": v for k, v in enumerate(bits(FINE_MIDDLE, 7))})
    low, high = ADMITTANCE_BAND
    return deck_head("oscillator vtune admittance", settings, netlist, solver="") + f"""
vsup vdd 0 {vdd}
{static_inputs(controls, vdd)}
vt vtune 0 dc {vtune} ac 1
{bias_with_loads(["ib_vco"])}
xvco vtune ib_vco en settle b0 b1 b2 b3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 outp outn vdd 0 vco
.control
ac dec 10 {low:.6g} {high:.6g}
wrdata admittance.txt i(vt)
.endc
.end
"""


def capacitance_fit(f_hz, admittance, fit=ADMITTANCE_FIT):
    """Capacitance that best matches an admittance in relative error, and its worst miss."""
    f_hz = np.asarray(f_hz, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if f_hz.ndim != 1 or f_hz.size < 3 or admittance.shape != f_hz.shape:
        raise ValueError("admittance needs three or more points, one a frequency")
    if not (np.all(np.isfinite(f_hz)) and np.all(np.isfinite(admittance))) or np.any(f_hz <= 0):
        raise ValueError("admittance holds a non-finite value or a frequency that is not positive")
    if np.any(admittance == 0):
        raise ValueError("admittance holds a zero")

    omega = 2 * np.pi * f_hz
    weight = 1 / np.abs(admittance) ** 2
    capacitance = float(np.sum(weight * omega * admittance.imag) / np.sum(weight * omega**2))
    if capacitance <= 0:
        raise ValueError(f"the admittance is not capacitive ({capacitance:.3g} F)")

    # Refuse an input that a capacitance does not describe
    worst = float(np.max(np.abs(1j * omega * capacitance / admittance - 1)))
    if worst > fit:
        raise ValueError(f"a capacitance misses the admittance by {worst:.3g}")
    return {"cap": capacitance, "fit": worst}


def admittance_from_file(path):
    """Capacitance of the vtune input from the AC run's current through its source."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise spice.BenchError(f"missing {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3:
        raise spice.BenchError(f"{path.name} has {data.shape[1]} columns, expected 3")

    # The source's current flows into its positive node, so the input takes the negative
    result = capacitance_fit(data[:, 0], -(data[:, 1] + 1j * data[:, 2]))
    if not 10e-15 < result["cap"] < 10e-12:
        raise spice.BenchError(f"vtune input reads {result['cap']:.3g} F")
    return result


def vtune_admittance(settings, netlist, band, vtune):
    spice.run(settings["dir"], "admittance", admittance_deck(settings, netlist, band, vtune))
    result = admittance_from_file(settings["dir"] / "admittance.txt")
    print(f"  vtune input {result['cap'] * 1e15:.1f} fF, a capacitance within {result['fit'] * 100:.2f} % "
          f"from {ADMITTANCE_BAND[0] / 1e6:g} to {ADMITTANCE_BAND[1] / 1e6:g} MHz", flush=True)
    return result


def loop_measurements(settings, netlist, band, vtune, code):
    """Pump current at the loop's code and the filter's transimpedances with the oscillator attached."""
    log = spice.run(settings["dir"], "pump_current", pump_current_deck(settings, netlist, code, vtune))
    icp = 0.5 * (spice.measured(log, "source_a") + spice.measured(log, "sink_a"))
    spice.run(settings["dir"], "filter", filter_deck(settings, netlist, band, vtune))
    data = np.loadtxt(settings["dir"] / "filter.txt", ndmin=2)
    if data.shape[1] != 6:
        raise spice.BenchError(f"filter.txt has {data.shape[1]} columns, expected 6")
    return {"icp": icp, "f": data[:, 0], "z_vctrl": data[:, 1] + 1j * data[:, 2],
            "z_vtune": data[:, 4] + 1j * data[:, 5]}


def linear_estimate(measured, kvco):
    """Bandwidth and margin of the drawn filter and pump with the measured oscillator gain."""
    gain = linear.open_loop(measured["f"], measured["icp"], kvco, N, lambda s: measured["z_vtune"])
    crossover, margin = linear.phase_margin(measured["f"], gain)
    return {"icp_ua": measured["icp"] * 1e6, "crossover_mhz": crossover / 1e6,
            "bw_mhz": linear.closed_loop_bandwidth(measured["f"], gain) / 1e6, "pm_deg": margin}


def reference_pwl(vdd, starts, edge=100e-12):
    """Reference clock with a rising edge at each start; the last period repeats."""
    period = 1 / REF_HZ
    high = period / 2 - edge
    points = [(0, 0)]
    for start in starts:
        points += [(start, 0), (start + edge, vdd), (start + edge + high, vdd),
                   (start + 2 * edge + high, 0)]
    points.append((starts[-1] + period, 0))
    text = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    return f"pwl({text}) r={starts[-1]:.6g}"


def reference_starts(count, shift_from=None, shift=0.0, step_at=None, step=0.0):
    """Rising edges on the 50 MHz grid, later ones moved by shift and a phase step."""
    period = 1 / REF_HZ
    starts = []
    for k in range(count):
        start = FIRST_EDGE + k * period
        if shift_from is not None and k >= shift_from:
            start += shift
        if step_at is not None and k >= step_at:
            start += step
        starts.append(start)
    return starts


def fitted_models(curve, vdd, admittance):
    """Behavioural oscillator, buffer and divider for the settling run, fitted at this corner.

    The oscillator is a quadrature pair at the feedback rate f(vtune)/N, so the run never
    resolves the 800 MHz carrier; outp and outn carry the pair and the divider squares it.
    """
    w = f"(6.283185307/{N})*({curve['f0']:.9g}+{curve['kvco']:.9g}*(v(vtune)-{curve['v0']:.9g})" \
        f"+{curve['k2']:.9g}*(v(vtune)-{curve['v0']:.9g})^2)"
    amplitude = "0.05*6.283185307*50e6*(1-v(outp)^2-v(outn)^2)"
    return f"""
.subckt vco vtune ib_vco en settle band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ outp outn vdd vss
rib ib_vco vss 60k
rvtune vtune vss 1e12
cvtune vtune vss {admittance['cap']:.6g}
bx vss outp i=-{w}*v(outn)+{amplitude}*v(outp)
by vss outn i={w}*v(outp)+{amplitude}*v(outn)
cx outp vss 1
cy outn vss 1
.ends vco

.subckt vcobuf inp inn clk_div clk_out vdd vss
bdiv clk_div vss v=v(inn)
rout clk_out vss 1k
.ends vcobuf

.subckt divider clk ref realign n0 n1 n2 n3 n4 fb vdd vss
bfb fb vss v={vdd / 2}*(1+tanh(60*v(clk)))
.ends divider
"""


def control_sources(band, code, vdd):
    controls = {"en": 1, "settle": 0, "force0": 0, "force1": 0, "late_clr": 0, "wd0": 1, "wd1": 0}
    controls.update({f"b{k}": v for k, v in enumerate(bits(band, 4))})
    controls.update({f"cp{k}": v for k, v in enumerate(bits(code, 3))})
    controls.update({f"n{k}": v for k, v in enumerate(bits(N, 5))})
    controls.update({f"fine{k}": v for k, v in enumerate(bits(FINE_MIDDLE, 7))})
    return static_inputs(controls, vdd)


def top_instance(vtune):
    return f"""
.include {spice.ROOT / 'circuits' / 'cuylo_analog.spice'}
xtop ref_clk en settle b0 b1 b2 b3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 cp0 cp1 cp2 n0 n1 n2 n3 n4
+ force0 force1 hold realign late_clr wd0 wd1 clk_out fb late vlow vhigh vdd 0 cuylo_analog
cclk clk_out 0 200f
xfbload fb vdd 0 gate_load
xlateload late vdd 0 gate_load
xvlowload vlow vdd 0 gate_load
xvhighload vhigh vdd 0 gate_load
.ic v(xtop.vctrl)={vtune} v(xtop.vtune)={vtune} v({C1_NODE})={vtune}
"""


def subcircuits(text):
    """Ports and body lines of every .subckt in a netlist."""
    lines = []
    for line in text.splitlines():
        stripped = line.split(";")[0].strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = {"ports": [w for w in words[2:] if "=" not in w], "body": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            found[current]["body"].append(words)
    return found


def internal_nodes(text, cell, prefix):
    """Hierarchical names of the nodes inside one instance of a subcircuit."""
    cells = subcircuits(text)
    if cell not in cells:
        raise spice.BenchError(f"no subcircuit {cell} in the netlist")
    names = set()

    def walk(name, path):
        ports = set(cells[name]["ports"])
        for words in cells[name]["body"]:
            kind = words[0][0].lower()
            if kind == "x":
                pins = [w for w in words[1:] if "=" not in w]
                nodes, child = pins[:-1], pins[-1]
            elif kind in "rcl":
                nodes, child = words[1:3], None
            else:
                continue
            names.update(f"{path}.{node}" for node in nodes if node not in ports and node != "0")
            if child in cells:
                walk(child, f"{path}.{words[0]}")

    walk(cell, prefix)
    return sorted(names)


def divider_discharged(netlist):
    """Initial conditions that hold every divider node at 0 V for the operating point.

    With the ring at its metastable point the divider clock sits between the rails, and its
    dynamic nodes then have no DC solution at ff. Holding them low gives the divider the
    state it has after power-up; it is restarted by realign before any edge is judged.
    """
    names = internal_nodes(pathlib.Path(netlist).read_text(), "divider", "xtop.xdivider")
    names += ["fb", "xtop.clk_div"]
    return "\n".join(f".ic v({name})=0" for name in names)


def transistor_deck(settings, netlist, band, vtune, code, starts, t_stop, name, ring_level):
    """Every block on transistors: realign on the reference, release hold, then the given edges."""
    vdd = settings["vdd"]
    period = 1 / REF_HZ
    edge = 100e-12

    # Raise realign just after the first reference edge and drop it just after the second,
    # as the reference-domain logic does, so the divider restarts on the third. The pump
    # stays on hold until the restart has happened.
    realign_start = FIRST_EDGE + 0.4e-9
    realign_end = realign_start + period
    release = FIRST_EDGE + (RESTART_EDGE + 0.5) * period
    return deck_head("transistor run", settings, netlist) + f"""
vsup vdd 0 {vdd}
vref ref_src 0 {reference_pwl(vdd, starts)}
rref ref_src ref_clk 2k
vhold hold_src 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0)
rhold hold_src hold 10k
vrealign realign_src 0 pwl(0 0 {realign_start} 0 {realign_start + edge} {vdd} {realign_end} {vdd} {realign_end + edge} 0)
rrealign realign_src realign 10k
{control_sources(band, code, vdd)}
{top_instance(vtune)}
{divider_discharged(netlist)}
{ring_start("xtop.xvco", vdd, ring_level)}
.tran 25p {t_stop}
.control
save ref_clk fb clk_out xtop.vctrl i(vsup)
run
wrdata {name}.txt v(ref_clk) v(fb) v(clk_out) v(xtop.vctrl) i(vsup)
.endc
.end
"""


def restart_offset(time, waves, vdd):
    """First fb edge after the restart less the reference edge one period after the restart."""
    period = 1 / REF_HZ
    ref_edges = edges.rising_edges(time, waves["ref"], vdd / 2)
    fb_edges = edges.rising_edges(time, waves["fb"], vdd / 2)
    if ref_edges.size < RESTART_EDGE + 2:
        raise ValueError(f"only {ref_edges.size} reference edges in the restart run")
    after = fb_edges[fb_edges > ref_edges[RESTART_EDGE] + period / 2]
    if after.size == 0:
        raise ValueError("no feedback edge after the restart")
    return float(after[0] - ref_edges[RESTART_EDGE + 1])


def transistor_checks(time, waves, vdd):
    """Count, start and response of the transistor run: in lock before the step, N oscillator
    cycles a feedback cycle, the vctrl trajectory after the step and whether fb slowed."""
    threshold = vdd / 2
    period = 1 / REF_HZ
    ref_edges = edges.rising_edges(time, waves["ref"], threshold)
    fb_edges = edges.rising_edges(time, waves["fb"], threshold)
    clk_edges = edges.rising_edges(time, waves["clk"], threshold)
    if ref_edges.size < STEP_EDGE + TRANSISTOR_CYCLES + 1:
        raise ValueError(f"only {ref_edges.size} reference edges")
    restart = ref_edges[RESTART_EDGE]
    in_lock = ref_edges[RESTART_EDGE + 1:STEP_EDGE]
    stepped = ref_edges[STEP_EDGE:STEP_EDGE + TRANSISTOR_CYCLES + 1]
    if np.any(np.abs(np.diff(ref_edges[STEP_EDGE - 1:STEP_EDGE + 1]) - period - PHASE_STEP_SMALL) > 0.1e-9):
        raise ValueError("reference edges do not show the phase step where it belongs")

    counted = fb_edges[fb_edges > restart + period / 2]
    if counted.size < TRANSISTOR_CYCLES + 1:
        raise ValueError(f"only {counted.size} feedback edges after the restart")
    counts = np.histogram(clk_edges, bins=counted)[0]
    before = counted[counted < stepped[0]]
    after = counted[counted > stepped[0] + period]
    if before.size < 2 or after.size < 2:
        raise ValueError("too few feedback edges either side of the phase step")

    offsets = edges.edge_offsets(in_lock, fb_edges)
    level = agreement.period_means(time, waves["vctrl"], ref_edges[STEP_EDGE - 1:STEP_EDGE + 1])[0]
    trajectory = agreement.period_means(time, waves["vctrl"], stepped)
    slower = np.mean(np.diff(after)) > np.mean(np.diff(before))
    return {
        "count_errors": int(np.count_nonzero(counts != N)),
        "cycles_counted": int(counts.size),
        "fb_slowed": int(slower),
        "vctrl_change_mv": float((trajectory[-1] - level) * 1e3),
        "offset_before_step_ps": float(offsets[np.argmax(np.abs(offsets))] * 1e12),
        "offset_restart_edge_ps": float(offsets[0] * 1e12),
        "offsets_in_lock_ps": offsets * 1e12,
        "power_mw": edges.mean_power(time, waves["isup"], vdd, stepped[0] - 3 * period) * 1e3,
        "stepped_edges": stepped,
        "vctrl_level": float(level),
        "vctrl_trajectory": trajectory,
    }


def settling_drift(ref_edges, offsets, window=DRIFT_WINDOW, count=10):
    """Change of the mean offset of the last few edges over the last window."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if ref_edges.shape != offsets.shape:
        raise ValueError("one offset for each reference edge")
    earlier = np.nonzero(ref_edges <= ref_edges[-1] - window)[0]
    if earlier.size < count or ref_edges.size < count:
        raise ValueError("run shorter than the drift window")
    end = earlier[-1] + 1
    return float(np.mean(offsets[-count:]) - np.mean(offsets[end - count:end]))


def settling_deck(settings, netlist, band, curve, code, admittance):
    """Settling run: transistor detector, pump, filter, bias and window; fitted oscillator and divider."""
    vdd = settings["vdd"]
    text = spice.drop_subcircuits(pathlib.Path(netlist).read_text(), FITTED)
    netlist = settings["dir"] / "netlist_settling.spice"
    netlist.write_text(text)
    ref_source = reference_pwl(vdd, reference_starts(4, step_at=3, step=PHASE_STEP))
    t_last = SETTLING_STOP + SETTLING_CHUNKS * SETTLING_CHUNK
    # Start the quadrature pair so that fb rises on the regular reference grid.
    theta = -2 * np.pi * (curve["f0"] / N) * FIRST_EDGE
    return deck_head("settling run, fitted oscillator and divider", settings, netlist) + f"""
{fitted_models(curve, vdd, admittance)}
vsup vdd 0 {vdd}
vref ref_src 0 {ref_source}
rref ref_src ref_clk 2k
{control_sources(band, code, vdd)}
vhold hold 0 0
vrealign realign 0 0
{top_instance(curve['v0'])}
.ic v(xtop.outp)={np.cos(theta):.9f} v(xtop.outn)={np.sin(theta):.9f}
.tran 0.1n {t_last:.6g} 0 50p
.control
set noaskquit
save ref_clk fb xtop.vctrl
stop when time > {SETTLING_STOP:.6g}
run
{SETTLING_WRITE}
shell touch settling_0.done
.endc
.end
"""


def run_in_chunks(workdir, name, deck_text, write, go_on):
    """Run a transient that ngspice pauses at each chunk end; go_on(chunk) says whether to resume.

    ngspice runs interactive on a pipe, so the run continues from where it paused instead of
    starting again. Each chunk ends with the write command and a marker file.
    """
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(workdir)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    for old in workdir.glob(f"{name}_*.done"):
        old.unlink()
    log = workdir / f"{name}.log"
    chunk = 0
    started = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-i", deck.name], cwd=workdir, stdin=subprocess.PIPE,
                                   stdout=handle, stderr=subprocess.STDOUT, text=True)
        try:
            while True:
                marker = workdir / f"{name}_{chunk}.done"
                while not marker.exists():
                    if process.poll() is not None:
                        raise spice.BenchError(f"ngspice ended in chunk {chunk} of {deck}; see {log}")
                    # An interactive ngspice waits at its prompt after an error, so read the log
                    check_log(log.read_text(errors="replace"), deck, log)
                    time.sleep(1.0)
                check_log(log.read_text(errors="replace"), deck, log)
                next_stop = go_on(chunk)
                if next_stop is None:
                    break
                chunk += 1
                process.stdin.write(f"delete all\nstop when time > {next_stop:.6g}\nresume\n"
                                    f"{write}\nshell touch {name}_{chunk}.done\n")
                process.stdin.flush()
            process.stdin.write("quit\n")
            process.stdin.flush()
            usage = reap(process, timeout=60)
            spice.record_time(workdir, name, time.monotonic() - started, usage.ru_utime + usage.ru_stime)
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()
    if process.returncode != 0:
        raise spice.BenchError(f"ngspice exited {process.returncode} on {deck}; see {log}")
    check_log(log.read_text(errors="replace"), deck, log)
    return chunk


def reap(process, timeout):
    """Wait for a process and return its resource usage, for its processor time.

    os.wait4 collects the exit status in place of Popen, so the status is handed back to it.
    """
    deadline = time.monotonic() + timeout
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid == process.pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return usage
        if time.monotonic() > deadline:
            raise subprocess.TimeoutExpired(process.args, timeout)
        time.sleep(0.1)


def check_log(text, deck, log):
    """Fail on any error that ngspice reports in its log."""
    for pattern in spice.LOG_ERRORS:
        found = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
        if found:
            raise spice.BenchError(f"ngspice reported '{found.group(0).strip()}' on {deck}; see {log}")
    for subcircuit in FITTED:
        if re.search(rf"redefinition of \.subckt {re.escape(subcircuit)}\b", text, re.IGNORECASE):
            raise spice.BenchError(f"{subcircuit} was not replaced in {deck}; see {log}")


def settling_run(settings, netlist, band, curve, code, admittance):
    """Settling run, lengthened a chunk at a time until the offset stops drifting."""
    vdd = settings["vdd"]
    result = {}

    def go_on(chunk):
        t_stop = SETTLING_STOP + chunk * SETTLING_CHUNK
        time_points, waves = edges.read_columns(settings["dir"] / "settling.txt", ["ref", "fb", "vctrl"])
        ref_edges = edges.rising_edges(time_points, waves["ref"], vdd / 2)
        fb_edges = edges.rising_edges(time_points, waves["fb"], vdd / 2)
        offsets = edges.edge_offsets(ref_edges, fb_edges)
        drift = settling_drift(ref_edges, offsets)
        print(f"  {t_stop * 1e6:.1f} us: offset drift over the last microsecond {drift * 1e12:.2f} ps",
              flush=True)
        result.update(time=time_points, ref_edges=ref_edges, fb_edges=fb_edges, offsets=offsets,
                      drift=drift, t_stop=t_stop)
        if abs(drift) < DRIFT_BOUND or chunk == SETTLING_CHUNKS:
            return None
        return t_stop + SETTLING_CHUNK

    print(f"settling run, {SETTLING_STOP * 1e6:.1f} us and up to {SETTLING_CHUNKS} chunks of "
          f"{SETTLING_CHUNK * 1e6:.1f} us, fitted oscillator and divider", flush=True)
    run_in_chunks(settings["dir"], "settling", settling_deck(settings, netlist, band, curve, code, admittance),
                  SETTLING_WRITE, go_on)
    ref_edges, offsets = result["ref_edges"], result["offsets"]
    figures = edges.lock_figures(ref_edges, result["fb_edges"], t_end=result["time"][-1])
    figures["settle_us"] = edges.settling_time(ref_edges, offsets, LOCK_BOUND) * 1e6
    figures["drift_ps"] = result["drift"] * 1e12
    figures["settling_stop_us"] = result["t_stop"] * 1e6
    np.savetxt(settings["dir"] / "offsets.txt", np.column_stack([ref_edges, offsets]))
    return figures, ref_edges[3:], offsets[3:]


def transistor_run(settings, netlist, band, vtune, code, ring_level):
    """Restart run to find where the restarted fb edge lands, then the run in lock with its step."""
    vdd = settings["vdd"]
    period = 1 / REF_HZ
    columns = ["ref", "fb", "clk", "vctrl", "isup"]

    print("transistor run, restart only", flush=True)
    starts = reference_starts(RESTART_EDGE + 2)
    t_stop = FIRST_EDGE + (RESTART_EDGE + 1) * period + 4e-9
    spice.run(settings["dir"], "restart", transistor_deck(settings, netlist, band, vtune, code, starts,
                                                         t_stop, "restart", ring_level))
    time, waves = edges.read_columns(settings["dir"] / "restart.txt", columns)
    shift = restart_offset(time, waves, vdd)
    print(f"  restarted fb edge {shift * 1e12:.1f} ps after the reference grid", flush=True)

    # Move the reference from the first edge after the restart onwards, so the loop starts in lock
    print(f"transistor run, {TRANSISTOR_CYCLES} reference cycles after a {PHASE_STEP_SMALL * 1e9:g} ns step",
          flush=True)
    count = STEP_EDGE + TRANSISTOR_CYCLES + 2
    starts = reference_starts(count, shift_from=RESTART_EDGE + 1, shift=shift, step_at=STEP_EDGE,
                              step=PHASE_STEP_SMALL)
    t_stop = starts[STEP_EDGE + TRANSISTOR_CYCLES] + period / 2
    spice.run(settings["dir"], "transistor", transistor_deck(settings, netlist, band, vtune, code, starts,
                                                            t_stop, "transistor", ring_level))
    time, waves = edges.read_columns(settings["dir"] / "transistor.txt", columns)
    checks = transistor_checks(time, waves, vdd)
    checks["restart_shift_ps"] = shift * 1e12
    listed = ", ".join(f"{offset:.1f}" for offset in checks["offsets_in_lock_ps"])
    print(f"  fb offsets at the edges from the restart to the step: {listed} ps", flush=True)
    return checks


def correction_holds(fb_slowed, ratio):
    """fb slowed and vctrl moved at least the set share of the model's change, the same way."""
    return bool(fb_slowed) and ratio >= CORRECTION_SHARE


def correction_ratio(measured, predicted):
    """Measured vctrl change over the model's, positive when both move the same way."""
    measured, predicted = float(measured), float(predicted)
    if not (np.isfinite(measured) and np.isfinite(predicted)):
        raise ValueError(f"correction is not finite: {measured}, {predicted}")
    if predicted == 0:
        raise ValueError("the model predicts no correction")
    return measured / predicted


def model_comparison(settings, measured, kvco, settling_edges, settling_offsets, checks):
    """Linear model from this run's pump, filter and oscillator against both runs."""
    network = step.fit_filter(measured["f"], measured["z_vctrl"], measured["z_vtune"])
    model = step.LoopModel(measured["icp"], kvco, network)
    times = settling_edges - settling_edges[0]
    model_offsets = model.edge_offsets(PHASE_STEP, times)
    settling_pct = agreement.settling_error_pct(settling_offsets, model_offsets)
    stepped = checks["stepped_edges"]
    model_vctrl = model.vctrl_means(PHASE_STEP_SMALL, stepped - stepped[0])
    step_pct = agreement.step_error_pct(checks["vctrl_trajectory"], model_vctrl, checks["vctrl_level"])

    # Keep both trajectories for the lock plot
    np.savez(settings["dir"] / "trajectories.npz", corner=settings["corner"],
             settling_time=times, settling_offsets=settling_offsets, model_offsets=model_offsets,
             step_time=stepped[:-1] - stepped[0],
             step_vctrl=checks["vctrl_trajectory"] - checks["vctrl_level"], model_vctrl=model_vctrl)
    figures = {"model_error_pct": agreement.model_error_pct(settling_pct, step_pct),
               "model_error_settling_pct": settling_pct, "model_error_transistor_pct": step_pct,
               "vctrl_change_model_mv": float(model_vctrl[-1] * 1e3),
               "correction_ratio": correction_ratio(checks["vctrl_change_mv"], model_vctrl[-1] * 1e3)}
    figures.update({f"fit_{key}": value for key, value in network.items()})
    return figures


def stand_in_netlist(settings, names):
    """The corner's netlist with some blocks swapped for behavioural stand-ins (design use only)."""
    text = pathlib.Path(settings["netlist"]).read_text()
    text = spice.drop_subcircuits(text, names)
    for name in names:
        text += (STAND_INS / f"{name}.spice").read_text()
    path = settings["dir"] / "netlist_stand_in.spice"
    path.write_text(text)
    return str(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stand-in", default="", help="blocks to replace (design runs only)")
    args = parser.parse_args()

    settings = spice.environment()
    netlist = settings["netlist"]
    if args.stand_in:
        netlist = stand_in_netlist(settings, args.stand_in.split(","))
        print(f"stand-ins for {args.stand_in}: this run is not a sign-off run", flush=True)

    print(f"tuning at {settings['corner']}", flush=True)
    settings["divider_cap"] = divider_input_cap(settings, netlist)
    band, vtune, curve, ring_level = find_tuning(settings, netlist)
    code = pump_code(curve["kvco"])
    measured = loop_measurements(settings, netlist, band, vtune, code)
    estimate = linear_estimate(measured, curve["kvco"])
    print(f"pump code {code}: Icp {estimate['icp_ua']:.2f} uA, linear estimate "
          f"{estimate['bw_mhz']:.3f} MHz, {estimate['pm_deg']:.1f} deg", flush=True)

    # The settling run (fitted oscillator) and the transistor runs share no result, so they run
    # side by side; each prints its own progress lines as it goes
    admittance = vtune_admittance(settings, netlist, band, vtune)
    with ThreadPoolExecutor(max_workers=2) as pool:
        settling_job = pool.submit(settling_run, settings, netlist, band, curve, code, admittance)
        transistor_job = pool.submit(transistor_run, settings, netlist, band, vtune, code, ring_level)
        settling, settling_edges, settling_offsets = settling_job.result()
        checks = transistor_job.result()
    print(f"  settling run locked = {settling['locked']}", flush=True)
    print(f"  offset before the step {checks['offset_before_step_ps']:.1f} ps", flush=True)
    comparison = model_comparison(settings, measured, curve["kvco"], settling_edges, settling_offsets, checks)
    print(f"  vctrl moved {checks['vctrl_change_mv']:.2f} mV after the step, the model "
          f"{comparison['vctrl_change_model_mv']:.2f} mV (ratio {comparison['correction_ratio']:.2f}, "
          f"at least {CORRECTION_SHARE} needed)", flush=True)

    started_in_lock = abs(checks["offset_before_step_ps"]) <= LOCK_BOUND * 1e12
    settled = abs(settling["drift_ps"]) < DRIFT_BOUND * 1e12
    corrected = correction_holds(checks["fb_slowed"], comparison["correction_ratio"])
    figures = {
        "locked": int(settling["locked"] and checks["count_errors"] == 0 and corrected and started_in_lock),
        "settling_locked": settling["locked"],
        "spe_ps": settling["spe_ps"],
        "drift_ps": settling["drift_ps"],
        "settling_stop_us": settling["settling_stop_us"],
        "offset_max_ps": settling["offset_max_ps"],
        "fb_error_ppm": settling["fb_error_ppm"],
        "settle_us": settling["settle_us"],
        "band": band,
        "cp_code": code,
        "vtune_v": vtune,
        "ring_level_v": ring_level,
        "kvco_mhz_per_v": curve["kvco"] / 1e6,
        "vtune_cap_ff": admittance["cap"] * 1e15,
        "vtune_fit_pct": admittance["fit"] * 100,
    }
    figures.update({key: value for key, value in checks.items() if np.isscalar(value)})
    figures.update(estimate)
    figures.update(comparison)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # Refuse a run that did not start in lock or did not settle
    if not started_in_lock:
        raise spice.BenchError(f"transistor run started {checks['offset_before_step_ps']:.1f} ps "
                               f"off the reference, outside {LOCK_BOUND * 1e12:.0f} ps")
    if not settled:
        raise spice.BenchError(f"settling run still drifts {settling['drift_ps']:.2f} ps a microsecond "
                               f"after {SETTLING_CHUNKS} extensions")


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
