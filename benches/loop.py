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


def deck_head(title, settings, netlist):
    return (f"* {title}\n.include {settings['header']}\n.include {netlist}\n{GATE_LOAD}\n"
            ".options method=trap\n")


def oscillator_deck(settings, netlist, band, vtune):
    """Bias, oscillator, buffer and divider at a fixed tuning voltage."""
    vdd = settings["vdd"]
    controls = {"en": 1, "realign": 0}
    controls.update({f"b{k}": v for k, v in enumerate(bits(band, 4))})
    controls.update({f"n{k}": v for k, v in enumerate(bits(N, 5))})
    return deck_head("oscillator at a fixed tuning voltage", settings, netlist) + f"""
vsup vdd 0 {vdd}
vref ref 0 0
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
xdiv clk_div ref realign n0 n1 n2 n3 n4 fb vdd 0 divider
xfbload fb vdd 0 gate_load
.tran 10p 80n
.control
run
meas tran t1 when v(clk_out)={vdd / 2} rise=30
meas tran t2 when v(clk_out)={vdd / 2} rise=60
let freq_hz = 30 / (t2 - t1)
print freq_hz
.endc
.end
"""


def oscillator_frequency(settings, netlist, band, vtune):
    name = f"tune_b{band}_{vtune:.3f}".replace(".", "p")
    log = spice.run(settings["dir"], name, oscillator_deck(settings, netlist, band, vtune))
    return spice.measured(log, "freq_hz")


def find_tuning(settings, netlist):
    """Band nearest 800 MHz at mid-window, then the tuning voltage by secant steps."""
    centre = {}
    for band in range(16):
        centre[band] = oscillator_frequency(settings, netlist, band, 0.85)
        print(f"  band {band:2d} at 0.85 V: {centre[band] / 1e6:7.1f} MHz", flush=True)
    band = min(centre, key=lambda b: abs(centre[b] - TARGET_HZ))
    points = [(0.85, centre[band])]
    vtune = 1.0 if centre[band] < TARGET_HZ else 0.7
    for _ in range(4):
        points.append((vtune, oscillator_frequency(settings, netlist, band, vtune)))
        (v0, f0), (v1, f1) = points[-2], points[-1]
        slope = (f1 - f0) / (v1 - v0)
        if slope <= 0:
            raise spice.BenchError(f"oscillator does not tune up in band {band}: {points}")
        if abs(f1 - TARGET_HZ) < 0.5e6:
            break
        vtune = float(np.clip(v1 + (TARGET_HZ - f1) / slope, 0.3, 1.4))
    kvco = slope
    print(f"  band {band}, vtune {points[-1][0]:.4f} V for {points[-1][1] / 1e6:.2f} MHz, "
          f"Kvco {kvco / 1e6:.1f} MHz/V", flush=True)
    return band, points[-1][0], kvco


def pump_code(kvco):
    """Code whose nominal Icp Kvco / N is nearest the nominal product, as the gain trim picks."""
    target = linear.pump_current_for(CROSSOVER_HZ, R1_NOMINAL, kvco, N)
    return int(np.argmin([abs(np.log(i / target)) for i in ICP_CODES]))


def loop_deck(settings, netlist, band, vtune, code, t_stop, step):
    vdd = settings["vdd"]
    period = 1 / REF_HZ
    second = FIRST_EDGE + period + PHASE_STEP
    edge = 100e-12
    high = period / 2 - edge
    controls = {"en": 1, "force0": 0, "force1": 0, "late_clr": 0, "wd0": 1, "wd1": 0}
    controls.update({f"b{k}": v for k, v in enumerate(bits(band, 4))})
    controls.update({f"cp{k}": v for k, v in enumerate(bits(code, 3))})
    controls.update({f"n{k}": v for k, v in enumerate(bits(N, 5))})
    ref_pwl = (f"0 0 {FIRST_EDGE} 0 {FIRST_EDGE + edge} {vdd} {FIRST_EDGE + edge + high} {vdd} "
               f"{FIRST_EDGE + 2 * edge + high} 0 {second} 0 {second + edge} {vdd} "
               f"{second + edge + high} {vdd} {second + 2 * edge + high} 0 {second + period} 0")
    release = FIRST_EDGE + period / 2
    return deck_head("closed loop on transistors", settings, netlist) + f"""
.include {spice.ROOT / 'circuits' / 'cuylo_analog.spice'}
vsup vdd 0 {vdd}
vref ref_src 0 pwl({ref_pwl}) r={second}
rref ref_src ref_clk 2k
vhold hold_src 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0)
rhold hold_src hold 10k
vrealign realign_src 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0)
rrealign realign_src realign 10k
{static_inputs(controls, vdd)}
xtop ref_clk en b0 b1 b2 b3 cp0 cp1 cp2 n0 n1 n2 n3 n4 force0 force1 hold realign late_clr wd0 wd1
+ clk_out fb late vdd 0 cuylo_analog
cclk clk_out 0 200f
xfbload fb vdd 0 gate_load
xlateload late vdd 0 gate_load
.ic v(xtop.vctrl)={vtune} v(xtop.vtune)={vtune} v({C1_NODE})={vtune}
.tran {step} {t_stop}
.control
save ref_clk fb xtop.vctrl i(vsup)
run
wrdata loop.txt v(ref_clk) v(fb) v(xtop.vctrl) i(vsup)
.endc
.end
"""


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
    parser.add_argument("--stop", type=float, default=5e-6, help="simulated time")
    parser.add_argument("--step", type=float, default=20e-12, help="print step")
    parser.add_argument("--stand-in", default="", help="blocks to replace (design runs only)")
    args = parser.parse_args()

    settings = spice.environment()
    netlist = settings["netlist"]
    if args.stand_in:
        netlist = stand_in_netlist(settings, args.stand_in.split(","))
        print(f"stand-ins for {args.stand_in}: this run is not a sign-off run", flush=True)

    print(f"tuning at {settings['corner']}", flush=True)
    band, vtune, kvco = find_tuning(settings, netlist)
    code = pump_code(kvco)
    print(f"pump code {code}", flush=True)

    print(f"closed loop for {args.stop * 1e6:.1f} us", flush=True)
    spice.run(settings["dir"], "loop", loop_deck(settings, netlist, band, vtune, code,
                                                 args.stop, args.step))
    time, waves = edges.read_columns(settings["dir"] / "loop.txt", ["ref", "fb", "vctrl", "isup"])
    threshold = settings["vdd"] / 2
    ref_edges = edges.rising_edges(time, waves["ref"], threshold)
    fb_edges = edges.rising_edges(time, waves["fb"], threshold)
    figures = edges.lock_figures(ref_edges, fb_edges, t_end=time[-1])
    offsets = edges.edge_offsets(ref_edges, fb_edges)
    figures["settle_us"] = edges.settling_time(ref_edges, offsets, 300e-12) * 1e6
    figures["power_mw"] = edges.mean_power(time, waves["isup"], settings["vdd"], time[-1] - 1e-6) * 1e3
    figures["band"] = band
    figures["cp_code"] = code
    figures["vtune_v"] = vtune
    figures["kvco_mhz_per_v"] = kvco / 1e6
    np.savetxt(settings["dir"] / "offsets.txt", np.column_stack([ref_edges, offsets]))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
