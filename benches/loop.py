#!/usr/bin/env python3
"""Closed-loop transistor bench"""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import edges, spice  # noqa: E402
from model import linear  # noqa: E402

N = 16
REF_HZ = 50e6
TARGET_HZ = N * REF_HZ
R1_NOMINAL = 27e3
CROSSOVER_HZ = 0.64e6
PHASE_STEP = 2e-9
FIRST_EDGE = 3e-9
ICP_CODES = [6.5e-6 * 4 ** (k / 7) for k in range(8)]
C1_NODE = "xtop.xlpf.nc1"
SETTLING_STOP = 5e-6
STEP_EDGE = 5
PHASE_STEP_SMALL = 1e-9
TRANSISTOR_CYCLES = 10
FITTED = ["vco", "vcobuf", "divider"]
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


def deck_head(title, settings, netlist, solver="klu"):
    """Models, cells and options; KLU is several times faster on the whole loop."""
    return (f"* {title}\n.include {settings['header']}\n.include {netlist}\n{GATE_LOAD}\n"
            f".options method=trap {solver}\n")


def oscillator_deck(settings, netlist, band, vtune):
    """Bias, oscillator and buffer at a fixed tuning voltage, clk_div loaded by the divider's
    measured input capacitance (the whole divider made each run nine times slower)."""
    vdd = settings["vdd"]
    controls = {"en": 1}
    controls.update({f"b{k}": v for k, v in enumerate(bits(band, 4))})
    return deck_head("oscillator at a fixed tuning voltage", settings, netlist) + f"""
vsup vdd 0 {vdd}
{static_inputs(controls, vdd)}
vt vt_src 0 {vtune}
rt vt_src vtune 20k
xbias en ib_vco ib_cp ib_wd icp_ref iwd_ref vdd 0 bias
xnload1 ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xnload2 ib_wd ib_wd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xnload3 icp_ref icp_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xnload4 iwd_ref iwd_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xvco vtune ib_vco en b0 b1 b2 b3 outp outn vdd 0 vco
xbuf outp outn clk_div clk_out vdd 0 vcobuf
cclk clk_out 0 200f
cdiv clk_div 0 {settings['divider_cap']:.4g}
.tran 10p 70n
.control
run
meas tran t1 when v(clk_out)={vdd / 2} rise=10
meas tran t2 when v(clk_out)={vdd / 2} rise=30
let freq_hz = 20 / (t2 - t1)
print freq_hz
.endc
.end
"""


def oscillator_frequency(settings, netlist, band, vtune):
    name = f"tune_b{band}_{vtune:.3f}".replace(".", "p")
    log = spice.run(settings["dir"], name, oscillator_deck(settings, netlist, band, vtune))
    frequency = spice.measured(log, "freq_hz")
    print(f"  band {band:2d} at {vtune:.3f} V: {frequency / 1e6:7.1f} MHz", flush=True)
    return frequency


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
        return measured[band]

    low, high = 0, 15
    while high - low > 1:
        middle = (low + high) // 2
        if at_centre(middle) > TARGET_HZ:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda b: abs(at_centre(b) - TARGET_HZ)), measured


def find_tuning(settings, netlist):
    """Band for 800 MHz, the tuning voltage by secant steps, and the local tuning curve."""
    band, measured = find_band(settings, netlist)
    points = [(0.85, measured[band])]
    vtune = 1.0 if measured[band] < TARGET_HZ else 0.7
    for _ in range(4):
        points.append((vtune, oscillator_frequency(settings, netlist, band, vtune)))
        (v0, f0), (v1, f1) = points[-2], points[-1]
        slope = (f1 - f0) / (v1 - v0)
        if slope <= 0:
            raise spice.BenchError(f"oscillator does not tune up in band {band}: {points}")
        if abs(f1 - TARGET_HZ) < 0.5e6:
            break
        vtune = float(np.clip(v1 + (TARGET_HZ - f1) / slope, 0.3, 1.4))
    vtune = points[-1][0]
    for offset in (-0.1, 0.1):
        points.append((vtune + offset, oscillator_frequency(settings, netlist, band, vtune + offset)))
    curve = tuning_curve(points, vtune)
    print(f"  band {band}, vtune {vtune:.4f} V, Kvco {curve['kvco'] / 1e6:.1f} MHz/V", flush=True)
    return band, vtune, curve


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
xbias en ib_vco ib_cp ib_wd icp_ref iwd_ref vdd 0 bias
xnload1 ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xnload2 ib_wd ib_wd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xnload4 iwd_ref iwd_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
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
    controls = {"en": 1, "force0": 0, "force1": 0}
    controls.update({f"b{k}": v for k, v in enumerate(bits(band, 4))})
    return deck_head("filter transimpedance", settings, netlist, solver="") + f"""
vsup vdd 0 {vdd}
{static_inputs(controls, vdd)}
vbias vbias 0 {vtune}
rbias vbias vctrl 1e12
iac 0 vctrl dc 0 ac 1
xlpf vctrl vtune force0 force1 vdd 0 lpf
xbias en ib_vco ib_cp ib_wd icp_ref iwd_ref vdd 0 bias
xnload1 ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xnload2 ib_wd ib_wd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xnload3 icp_ref icp_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xnload4 iwd_ref iwd_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xvco vtune ib_vco en b0 b1 b2 b3 outp outn vdd 0 vco
.control
ac dec 200 1k 100meg
wrdata filter.txt v(vtune)
.endc
.end
"""


def linear_estimate(settings, netlist, band, vtune, code, kvco):
    """Bandwidth and margin of the drawn filter and pump with the measured oscillator gain."""
    log = spice.run(settings["dir"], "pump_current", pump_current_deck(settings, netlist, code, vtune))
    icp = 0.5 * (spice.measured(log, "source_a") + spice.measured(log, "sink_a"))
    spice.run(settings["dir"], "filter", filter_deck(settings, netlist, band, vtune))
    data = np.loadtxt(settings["dir"] / "filter.txt", ndmin=2)
    if data.shape[1] != 3:
        raise spice.BenchError(f"filter.txt has {data.shape[1]} columns, expected 3")
    f, impedance = data[:, 0], data[:, 1] + 1j * data[:, 2]
    gain = linear.open_loop(f, icp, kvco, N, lambda s: impedance)
    crossover, margin = linear.phase_margin(f, gain)
    return {"icp_ua": icp * 1e6, "crossover_mhz": crossover / 1e6,
            "bw_mhz": linear.closed_loop_bandwidth(f, gain) / 1e6, "pm_deg": margin}


def reference_pwl(vdd, regular_edges, step, edge=100e-12):
    """Reference clock: some regular edges, then the same clock delayed by the phase step."""
    period = 1 / REF_HZ
    high = period / 2 - edge
    starts = [FIRST_EDGE + k * period for k in range(regular_edges)]
    stepped = FIRST_EDGE + regular_edges * period + step
    points = [(0, 0)]
    for start in starts + [stepped]:
        points += [(start, 0), (start + edge, vdd), (start + edge + high, vdd),
                   (start + 2 * edge + high, 0)]
    points.append((stepped + period, 0))
    text = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    return f"pwl({text}) r={stepped:.6g}", stepped


def fitted_models(curve, vdd):
    """Behavioural oscillator, buffer and divider for the settling run, fitted at this corner.

    The oscillator is a quadrature pair at the feedback rate f(vtune)/N, so the run never
    resolves the 800 MHz carrier; outp and outn carry the pair and the divider squares it.
    """
    w = f"(6.283185307/{N})*({curve['f0']:.9g}+{curve['kvco']:.9g}*(v(vtune)-{curve['v0']:.9g})" \
        f"+{curve['k2']:.9g}*(v(vtune)-{curve['v0']:.9g})^2)"
    amplitude = "0.05*6.283185307*50e6*(1-v(outp)^2-v(outn)^2)"
    return f"""
.subckt vco vtune ib_vco en band0 band1 band2 band3 outp outn vdd vss
rib ib_vco vss 60k
rvtune vtune vss 1e12
cvtune vtune vss 31f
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
    controls = {"en": 1, "force0": 0, "force1": 0, "late_clr": 0, "wd0": 1, "wd1": 0}
    controls.update({f"b{k}": v for k, v in enumerate(bits(band, 4))})
    controls.update({f"cp{k}": v for k, v in enumerate(bits(code, 3))})
    controls.update({f"n{k}": v for k, v in enumerate(bits(N, 5))})
    return static_inputs(controls, vdd)


def top_instance(vtune):
    return f"""
.include {spice.ROOT / 'circuits' / 'cuylo_analog.spice'}
xtop ref_clk en b0 b1 b2 b3 cp0 cp1 cp2 n0 n1 n2 n3 n4 force0 force1 hold realign late_clr wd0 wd1
+ clk_out fb late vdd 0 cuylo_analog
cclk clk_out 0 200f
xfbload fb vdd 0 gate_load
xlateload late vdd 0 gate_load
.ic v(xtop.vctrl)={vtune} v(xtop.vtune)={vtune} v({C1_NODE})={vtune}
"""


def settling_deck(settings, netlist, band, curve, code, t_stop):
    """Settling run: transistor detector, pump, filter, bias and window; fitted oscillator and divider."""
    vdd = settings["vdd"]
    text = spice.drop_subcircuits(pathlib.Path(netlist).read_text(), FITTED)
    netlist = settings["dir"] / "netlist_settling.spice"
    netlist.write_text(text)
    ref_source, _ = reference_pwl(vdd, regular_edges=3, step=PHASE_STEP)
    # Start the quadrature pair so that fb rises on the regular reference grid.
    theta = -2 * np.pi * (curve["f0"] / N) * FIRST_EDGE
    return deck_head("settling run, fitted oscillator and divider", settings, netlist) + f"""
{fitted_models(curve, vdd)}
vsup vdd 0 {vdd}
vref ref_src 0 {ref_source}
rref ref_src ref_clk 2k
{control_sources(band, code, vdd)}
vhold hold 0 0
vrealign realign 0 0
{top_instance(curve['v0'])}
.ic v(xtop.outp)={np.cos(theta):.9f} v(xtop.outn)={np.sin(theta):.9f}
.tran 0.1n {t_stop} 0 50p
.control
save ref_clk fb xtop.vctrl
run
wrdata settling.txt v(ref_clk) v(fb) v(xtop.vctrl)
.endc
.end
"""


def transistor_deck(settings, netlist, band, vtune, code, t_stop):
    """Transistor run: every block on transistors, realigned into lock, then a small phase step."""
    vdd = settings["vdd"]
    period = 1 / REF_HZ
    edge = 100e-12
    ref_source, _ = reference_pwl(vdd, regular_edges=STEP_EDGE, step=PHASE_STEP_SMALL)

    # Raise realign just after the first reference edge and drop it just after the second,
    # as the reference-domain logic does, so the divider restarts on the third. The pump
    # stays on hold until the restart has happened.
    realign_start = FIRST_EDGE + 0.4e-9
    realign_end = realign_start + period
    release = FIRST_EDGE + 2.5 * period
    return deck_head("transistor run", settings, netlist) + f"""
vsup vdd 0 {vdd}
vref ref_src 0 {ref_source}
rref ref_src ref_clk 2k
vhold hold_src 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0)
rhold hold_src hold 10k
vrealign realign_src 0 pwl(0 0 {realign_start} 0 {realign_start + edge} {vdd} {realign_end} {vdd} {realign_end + edge} 0)
rrealign realign_src realign 10k
{control_sources(band, code, vdd)}
{top_instance(vtune)}
.tran 25p {t_stop}
.control
save ref_clk fb clk_out xtop.vctrl i(vsup)
run
wrdata transistor.txt v(ref_clk) v(fb) v(clk_out) v(xtop.vctrl) i(vsup)
.endc
.end
"""


def transistor_checks(time, waves, vdd):
    """Count and sign of the transistor run: N oscillator cycles a feedback cycle, and a
    phase step that makes fb lead must lower vctrl and lengthen the feedback period."""
    threshold = vdd / 2
    ref_edges = edges.rising_edges(time, waves["ref"], threshold)
    fb_edges = edges.rising_edges(time, waves["fb"], threshold)
    clk_edges = edges.rising_edges(time, waves["clk"], threshold)
    period = 1 / REF_HZ
    restart = FIRST_EDGE + 2 * period
    step_time = FIRST_EDGE + STEP_EDGE * period + PHASE_STEP_SMALL
    counted = fb_edges[fb_edges > restart + period / 2]
    if counted.size < TRANSISTOR_CYCLES + 1:
        raise ValueError(f"only {counted.size} feedback edges after the restart")
    counts = np.histogram(clk_edges, bins=counted)[0]
    before = counted[counted < step_time]
    after = counted[counted > step_time + period]
    if before.size < 2 or after.size < 2:
        raise ValueError("too few feedback edges either side of the phase step")
    vctrl_at_step = np.interp(step_time, time, waves["vctrl"])
    vctrl_end = waves["vctrl"][-1]
    slower = np.mean(np.diff(after)) > np.mean(np.diff(before))
    lowered = vctrl_end < vctrl_at_step
    offsets = edges.edge_offsets(ref_edges[(ref_edges > restart + period / 2) & (ref_edges < step_time)],
                                 fb_edges)
    return {
        "count_errors": int(np.count_nonzero(counts != N)),
        "cycles_counted": int(counts.size),
        "correction_sign": 1 if (slower and lowered) else -1,
        "vctrl_change_mv": float((vctrl_end - vctrl_at_step) * 1e3),
        "offset_in_lock_ps": float(np.mean(offsets) * 1e12),
        "power_mw": edges.mean_power(time, waves["isup"], vdd, step_time - 3 * period) * 1e3,
    }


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
    parser.add_argument("--stop", type=float, default=SETTLING_STOP, help="settling run length")
    parser.add_argument("--stand-in", default="", help="blocks to replace (design runs only)")
    args = parser.parse_args()

    settings = spice.environment()
    netlist = settings["netlist"]
    if args.stand_in:
        netlist = stand_in_netlist(settings, args.stand_in.split(","))
        print(f"stand-ins for {args.stand_in}: this run is not a sign-off run", flush=True)
    vdd = settings["vdd"]

    print(f"tuning at {settings['corner']}", flush=True)
    settings["divider_cap"] = divider_input_cap(settings, netlist)
    band, vtune, curve = find_tuning(settings, netlist)
    code = pump_code(curve["kvco"])
    estimate = linear_estimate(settings, netlist, band, vtune, code, curve["kvco"])
    print(f"pump code {code}: Icp {estimate['icp_ua']:.2f} uA, linear estimate "
          f"{estimate['bw_mhz']:.3f} MHz, {estimate['pm_deg']:.1f} deg", flush=True)

    print(f"settling run, {args.stop * 1e6:.1f} us, fitted oscillator and divider", flush=True)
    spice.run(settings["dir"], "settling", settling_deck(settings, netlist, band, curve, code, args.stop),
              replaced=FITTED)
    time, waves = edges.read_columns(settings["dir"] / "settling.txt", ["ref", "fb", "vctrl"])
    ref_edges = edges.rising_edges(time, waves["ref"], vdd / 2)
    fb_edges = edges.rising_edges(time, waves["fb"], vdd / 2)
    settling = edges.lock_figures(ref_edges, fb_edges, t_end=time[-1])
    offsets = edges.edge_offsets(ref_edges, fb_edges)
    settling["settle_us"] = edges.settling_time(ref_edges, offsets, 300e-12) * 1e6
    np.savetxt(settings["dir"] / "offsets.txt", np.column_stack([ref_edges, offsets]))
    print(f"  settling run locked = {settling['locked']}", flush=True)

    transistor_stop = FIRST_EDGE + (3 + TRANSISTOR_CYCLES) * (1 / REF_HZ) + 2e-9
    print(f"transistor run, {TRANSISTOR_CYCLES} reference cycles after the restart", flush=True)
    spice.run(settings["dir"], "transistor",
              transistor_deck(settings, netlist, band, vtune, code, transistor_stop))
    time, waves = edges.read_columns(settings["dir"] / "transistor.txt",
                                     ["ref", "fb", "clk", "vctrl", "isup"])
    checks = transistor_checks(time, waves, vdd)

    figures = {
        "locked": int(settling["locked"] and checks["count_errors"] == 0
                      and checks["correction_sign"] > 0),
        "settling_locked": settling["locked"],
        "spe_ps": settling["spe_ps"],
        "offset_max_ps": settling["offset_max_ps"],
        "fb_error_ppm": settling["fb_error_ppm"],
        "settle_us": settling["settle_us"],
        "band": band,
        "cp_code": code,
        "vtune_v": vtune,
        "kvco_mhz_per_v": curve["kvco"] / 1e6,
    }
    figures.update(checks)
    figures.update(estimate)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
