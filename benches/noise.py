#!/usr/bin/env python3
"""Phase-noise decks"""

import argparse
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import edges, spice  # noqa: E402
from model import linear  # noqa: E402
from model import noise as estimate_model  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
REF_HZ = 50e6
N = 16
STAGE_CELL = "vco_stage"
RING_CELLS = ("vco_stage", "vco_bank")
FINE_MIDDLE = 64
KICKS = 24
CYCLES_PER_KICK = 9
SETTLE_CYCLES = 5
KICK_CHARGE = 1e-15
KICK_WIDTH = 20e-12
START = 40e-9
STEPS_PER_CYCLE = 300
START_STEP = 4e-12
SUPPLY_STEP = 20e-6
TUNE_STEP = 20e-3
NOISE_GRID = "dec 1 1e4 1e9"
FINE_GRID = "dec 10 1e3 1e9"
SUPPLY_POINTS = range(0, KICKS, 6)
OPTIONS = ".options method=trap itl1=500"
OFFSETS_PRINTED = (100e3, 1e6)
BUDGET_GROUPS = {"oscillator": ("ring", "header"), "pump_filter": ("pump", "filter"),
                 "edges": ("pfd", "divider", "buffer")}

GATE_LOAD = """
.subckt noise_gate_load a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends noise_gate_load
"""


# Netlist structure

def logical_lines(text):
    """Lines with comments dropped and '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Ports and instance lines of every .subckt in a netlist."""
    cells, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = words[1]
            cells[current] = {"ports": [w for w in words[2:] if "=" not in w], "lines": []}
        elif key == ".ends":
            current = None
        elif current:
            cells[current]["lines"].append(words)
    return cells


def instances(cell):
    """Name, nodes and subcircuit of each x line."""
    found = []
    for words in cell["lines"]:
        if words[0][0].lower() != "x":
            continue
        plain = [w for w in words if "=" not in w]
        found.append((plain[0], plain[1:-1], plain[-1]))
    return found


def ring_structure(text):
    """Ring nodes, ring supply, the node kicked and its complement, as top-level names."""
    cells = subcircuits(text)
    if "vco" not in cells:
        raise spice.BenchError("netlist has no subcircuit vco")
    if STAGE_CELL not in cells:
        return flat_ring_structure(cells["vco"])
    ports = cells["vco"]["ports"]
    stage_ports = cells[STAGE_CELL]["ports"]
    try:
        out_p, out_n, supply = (stage_ports.index(p) for p in ("outp", "outn", "vring"))
    except ValueError as error:
        raise spice.BenchError(f"{STAGE_CELL} ports changed: {stage_ports}") from error

    def top(node):
        if node in ports:
            return "0" if node == "vss" else node
        return f"xvco.{node}"

    stages = [(name, nodes) for name, nodes, cell in instances(cells["vco"]) if cell == STAGE_CELL]
    if len(stages) < 3:
        raise spice.BenchError(f"found {len(stages)} ring stages")
    supplies = {top(nodes[supply]) for _, nodes in stages}
    if len(supplies) != 1:
        raise spice.BenchError(f"ring stages on several supplies: {supplies}")
    nodes = []
    for _, stage_nodes in stages:
        nodes += [top(stage_nodes[out_p]), top(stage_nodes[out_n])]
    internal = [(top(n[out_p]), top(n[out_n])) for _, n in stages if n[out_p] not in ports]
    if not internal:
        raise spice.BenchError("no internal ring node to kick")
    ring_instances = {name for name, _, cell in instances(cells["vco"]) if cell in RING_CELLS}
    return {"nodes": nodes, "supply": supplies.pop(), "kicked": internal[0][0],
            "complement": internal[0][1], "ports": ports, "ring_instances": ring_instances}


def flat_ring_structure(cell):
    """Ring structure of an extracted oscillator, whose devices sit flat in one cell.

    The ring is traced from outp and outn through the transistors that drive them, each
    node's complement is the node it is latched with, and the node kicked is the inner
    stage output driven from outn, as in the drawn order of the stages.
    """
    ports = cell["ports"]
    devices = [(name.lower(), nodes, model) for name, nodes, model in instances(cell)]
    transistors = [(name, nodes, model) for name, nodes, model in devices
                   if "fet" in model and len(nodes) == 4]

    def top(node):
        if node in ports:
            return "0" if node == "vss" else node
        return f"xvco.{node}"

    # trace the ring from its outputs
    ring = {"outp", "outn"}
    stage_devices, rails, gates = {}, {}, {}
    while True:
        grown = set(ring)
        for name, (drain, gate, source, _), model in transistors:
            for node, rail in ((drain, source), (source, drain)):
                if node in ring and rail not in ring and gate != node:
                    grown.add(gate)
                    stage_devices[name] = node
                    rails.setdefault("pfet" if "pfet" in model else "nfet", set()).add(rail)
                    gates.setdefault(node, set()).add(gate)
        if grown == ring:
            break
        ring = grown
    if len(ring) != 6:
        raise spice.BenchError(f"traced {len(ring)} ring nodes, not 6: {sorted(ring)}")
    if len(rails.get("pfet", ())) != 1 or rails.get("nfet") != {"vss"}:
        raise spice.BenchError(f"ring stages on several supplies: {rails}")

    # pair each node with the one it is latched with
    partner = {}
    for node in ring:
        mutual = [other for other in gates[node] if node in gates.get(other, ())]
        if len(mutual) != 1:
            raise spice.BenchError(f"ring node {node} latched with {mutual}")
        partner[node] = mutual[0]
    inner = [node for node in ring if node not in ports and "outn" in gates[node]]
    if len(inner) != 1:
        raise spice.BenchError(f"found {len(inner)} inner nodes driven from outn")
    kicked = inner[0]
    rest = sorted(ring - {"outp", "outn", kicked, partner[kicked]}, key=lambda n: n != min(n, partner[n]))
    nodes = [top(n) for n in ["outp", "outn", kicked, partner[kicked]] + rest]

    # band capacitors on the ring nodes and the switches under them
    bottoms = set()
    ring_instances = set(stage_devices)
    for name, nodes_of, model in devices:
        if "cap_mim" in model and any(n in ring for n in nodes_of):
            ring_instances.add(name)
            bottoms.update(n for n in nodes_of if n not in ring)
    for name, (drain, _, source, _), _ in transistors:
        if drain in bottoms or source in bottoms:
            ring_instances.add(name)
    return {"nodes": nodes, "supply": top(rails["pfet"].pop()), "kicked": top(kicked),
            "complement": top(partner[kicked]), "ports": ports, "ring_instances": ring_instances}


# Decks

def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def static_inputs(levels, vdd):
    """Logic levels, each from a source behind 10 kOhm."""
    lines = []
    for net, level in levels.items():
        lines.append(f"v_{net} {net}_src 0 {vdd * level}")
        lines.append(f"r_{net} {net}_src {net} 10k")
    return "\n".join(lines)


def deck_head(title, settings):
    return (f"* {title}\n.include {settings['header']}\n.include {settings['netlist']}\n"
            f"{GATE_LOAD}\n{OPTIONS}\n")


def bias_block():
    return """xbias en ib_vco ib_cp ib_wd icp_ref iwd_ref vdd 0 bias
xbias_load1 ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xbias_load2 ib_wd ib_wd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xbias_load3 icp_ref icp_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xbias_load4 iwd_ref iwd_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1"""


def oscillator_circuit(settings, ring, band, vtune, drive_tune=True):
    """Bias, oscillator at the middle fine code and buffer with its loads."""
    vdd = settings["vdd"]
    levels = {"en": 1}
    levels.update({f"band{k}": v for k, v in enumerate(bits(band, 4))})
    if "fine0" in ring["ports"]:
        levels.update({f"fine{k}": v for k, v in enumerate(bits(FINE_MIDDLE, 7))})
    known = set(levels) | {"vtune", "ib_vco", "outp", "outn", "vdd", "vss"}
    unknown = [p for p in ring["ports"] if p not in known]
    if unknown:
        raise spice.BenchError(f"vco has ports this bench does not drive: {unknown}")
    nets = " ".join("0" if p == "vss" else p for p in ring["ports"])
    tune = f"vt vt_src 0 {vtune}\nrt vt_src vtune 20k\n" if drive_tune else ""
    return f"""vsup vdd 0 {vdd} ac 1
{static_inputs(levels, vdd)}
{tune}{bias_block()}
xvco {nets} vco
xbuf outp outn clk_div clk_out vdd 0 vcobuf
xdiv_load clk_div vdd 0 noise_gate_load
cdiv_wire clk_div 0 5f
cout clk_out 0 200f
"""


def transient_deck(settings, ring, circuit, t_stop, probes, data, extra="", step=START_STEP):
    vdd = settings["vdd"]
    return deck_head("oscillator transient", settings) + circuit + extra + f"""
.ic v({ring['kicked']})=0 v({ring['complement']})={vdd}
.tran {step:.4g} {t_stop:.6g} 0 {step:.4g}
.control
run
wrdata {data} {' '.join(f'v({p})' for p in probes)}
.endc
.end
"""


def kick_source(node, centres, charge=KICK_CHARGE, width=KICK_WIDTH):
    """Triangular current pulses into a node, each carrying the charge."""
    peak = 2 * charge / width
    points = ["0 0"]
    for centre in centres:
        points += [f"{centre - width / 2:.6e} 0", f"{centre:.6e} {peak:.6e}", f"{centre + width / 2:.6e} 0"]
    rows = [" ".join(points[k:k + 6]) for k in range(0, len(points), 6)]
    return f"ikick 0 {node} pwl(\n+ " + "\n+ ".join(rows) + " )\n"


def ring_edges(time, waves):
    return edges.rising_edges(time, waves["outp"] - waves["outn"], 0.0)


def frequency_of(edge_times, start):
    later = edge_times[edge_times >= start]
    if later.size < 10:
        raise spice.BenchError(f"only {later.size} ring edges after {start * 1e9:.0f} ns")
    return (later.size - 1) / (later[-1] - later[0])


# Impulse sensitivity function

def isf_from_edges(reference, kicked, centres, period, charge, settle=SETTLE_CYCLES):
    """Phase shift per unit charge (rad/C) that each kick leaves, and the kick's phase.

    reference and kicked are the rising edges of the same run without and with the kicks.
    The shift of each kick is the change in edge offset between the last edge before it and
    the edges from settle cycles after it to the next kick. An earlier edge is a phase lead.
    """
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    count = min(reference.size, kicked.size)
    if count < 2 or abs(reference.size - kicked.size) > 1:
        raise ValueError(f"edge counts differ: {reference.size} and {kicked.size}")
    offset = kicked[:count] - reference[:count]
    if np.any(np.abs(offset) > period / 4):
        raise ValueError("edges of the two runs do not pair up")
    centres = np.asarray(centres, dtype=float)
    limits = np.append(centres[1:], np.inf)
    phases, sensitivity, spread = [], [], []
    for centre, limit in zip(centres, limits):
        before = np.nonzero(reference[:count] < centre)[0]
        after = np.nonzero((reference[:count] > centre + settle * period) & (reference[:count] < limit))[0]
        if before.size == 0 or after.size == 0:
            raise ValueError(f"no edges around the kick at {centre * 1e9:.3f} ns")
        shift = np.mean(offset[after]) - offset[before[-1]]
        phases.append(((centre - kicked[before[-1]]) / period) % 1.0)
        sensitivity.append(-2 * np.pi * shift / period / charge)
        spread.append(np.ptp(offset[after]))
    order = np.argsort(phases)
    return np.array(phases)[order], np.array(sensitivity)[order], np.array(spread)[order]


def periodic_interp(x, phases, values):
    return np.interp(np.asarray(x) % 1.0, phases, values, period=1.0)


def run_isf(settings, ring, circuit):
    """Reference and kicked transients, and the function at the kicked node."""
    workdir = settings["dir"]
    probes = ["outp", "outn"] + [n for n in ring["nodes"] if n not in ("outp", "outn")] + [ring["supply"]]
    names = ["outp", "outn"] + [n for n in ring["nodes"] if n not in ("outp", "outn")] + ["supply"]

    # find the period, then run as long as the kicks need without them
    spice.run(workdir, "isf_start", transient_deck(settings, ring, circuit, START + 20e-9, ["outp", "outn"],
                                                   "isf_start.txt"))
    time, waves = edges.read_columns(workdir / "isf_start.txt", ["outp", "outn"])
    start_frequency = frequency_of(ring_edges(time, waves), START / 2)
    period = 1 / start_frequency
    print(f"noise: ring at {1e-6 / period:.1f} MHz", flush=True)
    t_stop = START + (KICKS * CYCLES_PER_KICK + 4) * period
    print("noise: oscillator transient without kicks", flush=True)
    step = period / STEPS_PER_CYCLE
    spice.run(workdir, "isf_reference",
              transient_deck(settings, ring, circuit, t_stop, probes, "isf_reference.txt", step=step))
    time, waves = edges.read_columns(workdir / "isf_reference.txt", names)
    reference = ring_edges(time, waves)
    period = 1 / frequency_of(reference, START / 2)
    first = reference[reference >= START][0]

    # run with kicks spread over one cycle
    centres = [first + (k * CYCLES_PER_KICK + (k + 0.5) / KICKS) * period for k in range(KICKS)]
    print(f"noise: {KICKS} kicks of {KICK_CHARGE * 1e15:.1f} fC on {ring['kicked']}", flush=True)
    deck = transient_deck(settings, ring, circuit, t_stop, ["outp", "outn", ring["kicked"]], "isf_kicked.txt",
                          kick_source(ring["kicked"], centres, KICK_CHARGE), step=step)
    spice.run(workdir, "isf_kicked", deck)
    kicked_time, kicked_waves = edges.read_columns(workdir / "isf_kicked.txt", ["outp", "outn", "node"])
    kicked = ring_edges(kicked_time, kicked_waves)
    phases, sensitivity, spread = isf_from_edges(reference, kicked, centres, period, KICK_CHARGE)
    largest = np.max(np.abs(sensitivity)) * KICK_CHARGE * period / (2 * np.pi)
    if np.max(spread) > 0.05 * largest:
        raise spice.BenchError(f"phase still moving {SETTLE_CYCLES} cycles after a kick: "
                               f"{np.max(spread) * 1e15:.1f} fs against shifts up to {largest * 1e15:.0f} fs")

    # node capacitance from the step each kick leaves
    kicked_name = names[probes.index(ring["kicked"])]
    after = np.array(centres) + KICK_WIDTH / 2
    jump = (np.interp(after, kicked_time, kicked_waves["node"])
            - np.interp(after, time, waves[kicked_name]))
    capacitance = KICK_CHARGE / np.median(jump)
    cycle = (time >= first - period) & (time < first)
    swing = np.ptp(waves[kicked_name][cycle])
    return {"time": time, "waves": waves, "probes": probes, "names": names, "period": period,
            "first": first, "phases": phases, "isf": sensitivity, "spread": spread,
            "capacitance": capacitance, "swing": swing, "start_frequency": start_frequency}


# Noise at bias points

def read_noise_raw(path):
    """Vectors of an ASCII ngspice rawfile from a noise analysis."""
    text = pathlib.Path(path).read_text(errors="replace")
    if "Values:" not in text:
        raise ValueError(f"{path}: no values")
    head, values = text.split("Values:", 1)
    names = re.findall(r"^\t\d+\t(\S+)\t", head, re.MULTILINE)
    points = re.search(r"No\. Points:\s*(\d+)", head)
    if not names or not points:
        raise ValueError(f"{path}: no variables")
    count = int(points.group(1))
    tokens = values.split()
    width = len(names) + 1
    if len(tokens) != count * width:
        raise ValueError(f"{path}: {len(tokens)} numbers for {count} points of {len(names)} vectors")
    try:
        data = np.array(tokens, dtype=float).reshape(count, width)[:, 1:]
    except ValueError as error:
        raise ValueError(f"{path}: unparsed value ({error})") from error
    return dict(zip(names, data.T))


def device_noise(vectors):
    """Each device's total and flicker noise power at the output, keyed by instance path.

    ngspice names a device's total onoise.m.PATH.MODEL or onoise_r.PATH.BODY, and its parts
    the same name with a suffix (.1overf, .id, _thermal ...).
    """
    names = [n for n in vectors if n.startswith("onoise") and n != "onoise_spectrum"]
    present = set(names)

    def is_part(name):
        return any(name.rsplit(sep, 1)[0] in present for sep in "._" if sep in name[7:])

    devices = {}
    for name in names:
        if is_part(name):
            continue
        flicker = next((name + s for s in (".1overf", "_1overf") if name + s in present), None)
        total = vectors[name] ** 2
        devices[name[7:]] = (total, vectors[flicker] ** 2 if flicker else np.zeros_like(total))
    if not devices:
        raise ValueError("noise analysis listed no device")
    return devices


def instance_path(device):
    """Instance names above a device: 'm.xvco.xst1.xpp.msky130_fd_pr__pfet_01v8' -> xvco, xst1, xpp."""
    parts = device.split(".")
    return parts[1:-1] if len(parts) > 2 else []


def loglog(f_new, f_old, values):
    floor = 1e-300
    return np.exp(np.interp(np.log(f_new), np.log(f_old), np.log(np.maximum(values, floor))))


def noise_points(settings, ring, circuit, isf_run, offsets):
    """White and flicker current noise into the kicked node and the header current noise,
    from .op and .noise with the ring frozen at points across one cycle."""
    workdir = settings["dir"]
    period, first = isf_run["period"], isf_run["first"]
    times = first - period + (np.arange(KICKS) + 0.5) / KICKS * period
    held, names = isf_run["probes"], isf_run["names"]
    values = {probe: np.interp(times, isf_run["time"], isf_run["waves"][name]) for probe, name in zip(held, names)}
    holds = "\n".join(f"vhold{k} {probe} 0 dc {values[probe][0]:.6f}" for k, probe in enumerate(held))
    kicked = held.index(ring["kicked"])
    supply = held.index(ring["supply"])
    control = ["set filetype=ascii"]
    for point in range(KICKS):
        control += [f"alter vhold{k} dc = {values[probe][point]:.6f}" for k, probe in enumerate(held)]
        control += [f"noise v(sense_node) vsup {NOISE_GRID} 1", "setplot noise1",
                    f"write noise_node_{point:02d}.raw", "destroy all"]
        if point in SUPPLY_POINTS:
            control += [f"noise v(sense_supply) vsup {FINE_GRID} 1", "setplot noise1",
                        f"write noise_supply_{point:02d}.raw", "destroy all"]
    deck = deck_head("oscillator frozen across the cycle", settings) + circuit + f"""
{holds}
hsense_node sense_node 0 vhold{kicked} 1
rsense_node sense_node 0 1g
hsense_supply sense_supply 0 vhold{supply} 1
rsense_supply sense_supply 0 1g
.control
""" + "\n".join(control) + "\n.endc\n.end\n"
    print(f"noise: .noise at {KICKS} frozen points of the cycle", flush=True)
    spice.run(workdir, "noise_points", deck)

    def group(device):
        path = instance_path(device)
        if len(path) >= 2 and path[0] == "xvco" and path[1] in ring["ring_instances"]:
            return "ring"
        if path and path[0] in ("xvco", "xbias"):
            return "header"
        return None

    white = np.zeros(KICKS)
    flicker = {}
    header = np.zeros_like(offsets)
    for point in range(KICKS):
        node = read_noise_raw(workdir / f"noise_node_{point:02d}.raw")
        grid = node["frequency"]
        for device, (total, device_flicker) in device_noise(node).items():
            if group(device) != "ring":
                continue
            white[point] += max(total[-1] - device_flicker[-1], 0.0)
            if device_flicker.max() > 0:
                flicker.setdefault(device, np.zeros((KICKS, offsets.size)))
                flicker[device][point] = loglog(offsets, grid, device_flicker)
        if point not in SUPPLY_POINTS:
            continue
        feed = read_noise_raw(workdir / f"noise_supply_{point:02d}.raw")
        for device, (total, _) in device_noise(feed).items():
            if group(device) == "header":
                header += loglog(offsets, feed["frequency"], total) / len(SUPPLY_POINTS)
    largest = max((a.max() for a in flicker.values()), default=0.0)
    flicker = {d: a for d, a in flicker.items() if a.max() > 1e-6 * largest}
    return {"phases": (np.arange(KICKS) + 0.5) / KICKS, "white": white, "flicker": flicker, "header": header}


def oscillator_sensitivities(settings, ring, band, vtune, baseline, kvco=None):
    """Frequency per unit of current into the ring supply and per volt of vtune, each from one
    run against the baseline frequency of the same run length without the step."""
    workdir = settings["dir"]
    cases = {"supply_up": (vtune, SUPPLY_STEP)}
    if kvco is None:
        cases["tune_up"] = (vtune + TUNE_STEP, 0.0)
    results = {}
    for name, (tune, current) in cases.items():
        circuit = oscillator_circuit(settings, ring, band, tune)
        extra = f"isupply 0 {ring['supply']} dc {current}\n" if current else ""
        deck = transient_deck(settings, ring, circuit, START + 20e-9, ["outp", "outn"], f"{name}.txt", extra)
        spice.run(workdir, name, deck)
        time, waves = edges.read_columns(workdir / f"{name}.txt", ["outp", "outn"])
        results[name] = frequency_of(ring_edges(time, waves), START / 2)
    supply = (results["supply_up"] - baseline) / SUPPLY_STEP
    if kvco is None:
        kvco = (results["tune_up"] - baseline) / TUNE_STEP
    if supply <= 0 or kvco <= 0:
        raise spice.BenchError(f"oscillator does not speed up with current ({supply:.3g} Hz/A) "
                               f"or vtune ({kvco:.3g} Hz/V)")
    print(f"noise: {supply * 1e-12:.3f} MHz/uA into the ring supply, Kvco {kvco / 1e6:.1f} MHz/V", flush=True)
    return supply, kvco


# Loop blocks

def held_noise(settings, name, body, target, offsets, groups):
    """Noise at a node from the devices under the given top-level instances."""
    deck = deck_head(name, settings) + body + f"""
.control
set filetype=ascii
noise v({target}) vsup {FINE_GRID} 1
setplot noise1
write {name}.raw
.endc
.end
"""
    spice.run(settings["dir"], name, deck)
    vectors = read_noise_raw(settings["dir"] / f"{name}.raw")
    white = np.zeros_like(offsets)
    flicker = np.zeros_like(offsets)
    for device, (total, device_flicker) in device_noise(vectors).items():
        path = instance_path(device)
        if path and path[0] in groups:
            white += loglog(offsets, vectors["frequency"], np.maximum(total - device_flicker, 0) + 1e-300)
            flicker += loglog(offsets, vectors["frequency"], device_flicker + 1e-300)
    return white, flicker


def pump_noise(settings, code, vtune, offsets):
    """Output current noise of the pump with both sides on, vctrl held at the tuning voltage."""
    vdd = settings["vdd"]
    levels = {"en": 1, "hold": 0, "up": 1, "upb": 0, "dn": 1, "dnb": 0}
    levels.update({f"code{k}": v for k, v in enumerate(bits(code, 3))})
    body = f"""vsup vdd 0 {vdd} ac 1
{static_inputs(levels, vdd)}
xbias en ib_vco ib_cp ib_wd icp_ref iwd_ref vdd 0 bias
xbias_load1 ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xbias_load2 ib_wd ib_wd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xbias_load4 iwd_ref iwd_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xcp up upb dn dnb hold code0 code1 code2 icp_ref ib_cp vctrl vdd 0 cp
vhold vctrl 0 dc {vtune}
hsense sense 0 vhold 1
rsense sense 0 1g
"""
    print(f"noise: pump at code {code}, both sides on, vctrl {vtune:.3f} V", flush=True)
    return held_noise(settings, "pump_noise", body, "sense", offsets, ("xcp", "xbias"))


def filter_noise(settings, ring, band, vtune, offsets):
    """Noise voltage at vtune from the filter alone, the pump output open."""
    circuit = oscillator_circuit(settings, ring, band, vtune, drive_tune=False)
    body = circuit + f"""{static_inputs({"force0": 0, "force1": 0}, settings["vdd"])}
xlpf vctrl vtune force0 force1 vdd 0 lpf
vlevel level 0 {vtune}
rlevel level vctrl 1g
"""
    print("noise: filter at vtune", flush=True)
    white, flicker = held_noise(settings, "filter_noise", body, "vtune", offsets, ("xlpf",))
    return white + flicker


def stage_jitter(settings, name, body, output, groups):
    """Edge jitter of a last stage from its noise, drive and load with the output held at mid-supply."""
    vdd = settings["vdd"]
    deck = deck_head(name, settings) + body + f"""
vhold {output} 0 dc {vdd / 2} ac 1
hsense sense 0 vhold 1
rsense sense 0 1g
.control
set filetype=ascii
op
let drive = abs(i(vhold))
print drive
ac lin 1 1e9 1e9
let load = abs(imag(i(vhold))) / (2 * 3.141592654 * 1e9)
print load
noise v(sense) vsup lin 1 1e9 1e9 1
setplot noise1
write {name}.raw
.endc
.end
"""
    log = spice.run(settings["dir"], name, deck)
    drive, load = spice.measured(log, "drive"), spice.measured(log, "load")
    vectors = read_noise_raw(settings["dir"] / f"{name}.raw")
    white = sum(total[-1] - flicker[-1] for device, (total, flicker) in device_noise(vectors).items()
                if instance_path(device)[:1] and instance_path(device)[0] in groups)
    jitter = estimate_model.edge_jitter(white, drive, load, vdd)
    print(f"noise: {name} drive {drive * 1e6:.0f} uA, load {load * 1e15:.1f} fF, "
          f"{jitter * 1e15:.1f} fs rms an edge", flush=True)
    return jitter


def edge_jitters(settings):
    """Last-stage edge jitter of the detector, divider and buffer (an estimate)."""
    vdd = settings["vdd"]
    divider_levels = {"clk": 0, "ref": 0, "realign": 0, "hold": 0}
    divider_levels.update({f"n{k}": v for k, v in enumerate(bits(N, 5))})
    divider = f"""vsup vdd 0 {vdd} ac 1
{static_inputs(divider_levels, vdd)}
xdiv clk ref realign n0 n1 n2 n3 n4 fb vdd 0 divider
xpfd ref fb hold up upb dn dnb vdd 0 pfd
vdrive xdiv.fbqb 0 0
"""
    pfd_levels = {"ref": 0, "fb": 0, "hold": 0, "en": 1, "code0": 0, "code1": 1, "code2": 0,
                  "late_clr": 0, "wd0": 1, "wd1": 0}
    pfd = f"""vsup vdd 0 {vdd} ac 1
{static_inputs(pfd_levels, vdd)}
xpfd ref fb hold up upb dn dnb vdd 0 pfd
xbias en ib_vco ib_cp ib_wd icp_ref iwd_ref vdd 0 bias
xbias_load1 ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xcp up upb dn dnb hold code0 code1 code2 icp_ref ib_cp vctrl vdd 0 cp
vctrl vctrl 0 {vdd / 2}
xwindow up dn late_clr wd0 wd1 iwd_ref ib_wd late vdd 0 window
vdrive xpfd.xsup.at 0 0
"""
    buffer = f"""vsup vdd 0 {vdd} ac 1
vinp inp 0 {vdd / 2}
vinn inn 0 {vdd / 2}
xbuf inp inn clk_div clk_out vdd 0 vcobuf
xdiv_load clk_div vdd 0 noise_gate_load
cout clk_out 0 200f
vdrive xbuf.o2 0 0
"""
    print("noise: edge jitter of the last stages", flush=True)
    return {"pfd": stage_jitter(settings, "pfd_edge", pfd, "up", ("xpfd",)),
            "divider": stage_jitter(settings, "divider_edge", divider, "fb", ("xdiv",)),
            "buffer": stage_jitter(settings, "buffer_edge", buffer, "clk_out", ("xbuf",))}


# Estimate

def estimate(settings, band, vtune, open_loop, icp, code, reset_delay_s, n=N, kvco_hz_per_v=None):
    """Phase noise by source and integrated random jitter, integer and fractional mode.

    settings is the command bench's dict (header, netlist, vdd, dir as a Path), band and vtune
    the oscillator's operating point for the carrier, open_loop the loop gain L(f) as a
    callable of frequency in Hz or a table (frequencies, complex gains) covering 10 kHz to
    25 MHz, icp the pump current (A) at code, reset_delay_s the detector's reset delay
    (both pump sides on for that long each reference cycle), and n the divide ratio.
    Kvco is measured at the operating point unless kvco_hz_per_v is given.

    Every figure is an estimate: ngspice has no periodic noise analysis, so the oscillator's
    noise comes from kicks in a noiseless transient and .noise at frozen points of its cycle.
    The result holds the offsets (Hz), the free-running oscillator's phase noise, each
    source's closed-loop phase noise (linear, per Hz) and the jitter table in ps rms:
    result["integer"] and result["fractional"] each hold rj_ps, shares_ps and
    l_100k_dbc and l_1m_dbc of the output. The run takes five to seven minutes a corner.
    """
    settings = dict(settings)
    settings["dir"] = pathlib.Path(settings["dir"])
    netlist_text = pathlib.Path(settings["netlist"]).read_text()
    ring = ring_structure(netlist_text)
    offsets = estimate_model.offset_grid()
    circuit = oscillator_circuit(settings, ring, band, vtune)

    # oscillator
    isf_run = run_isf(settings, ring, circuit)
    points = noise_points(settings, ring, circuit, isf_run, offsets)
    isf = periodic_interp(points["phases"], isf_run["phases"], isf_run["isf"])
    supply_gain, kvco = oscillator_sensitivities(settings, ring, band, vtune, isf_run["start_frequency"],
                                                 kvco_hz_per_v)
    carrier = 1 / isf_run["period"]
    nodes = len(ring["nodes"])
    ring_white, ring_flicker = estimate_model.isf_phase_noise(
        offsets, isf, points["white"], points["flicker"].values(), nodes)
    header = estimate_model.frequency_noise_phase_noise(offsets, supply_gain, points["header"])

    # loop blocks
    pump_white, pump_flicker = pump_noise(settings, code, vtune, offsets)
    duty = reset_delay_s * REF_HZ
    pump = estimate_model.pump_phase_noise(pump_white, pump_flicker, icp, n, duty)
    filter_volts = filter_noise(settings, ring, band, vtune, offsets)
    loop_filter = estimate_model.frequency_noise_phase_noise(offsets, kvco, filter_volts)
    jitters = edge_jitters(settings)
    pfd_jitter = np.sqrt(2) * jitters["pfd"]

    sources = {
        "ring": (ring_white + ring_flicker, "oscillator"),
        "header": (header, "oscillator"),
        "filter": (loop_filter, "oscillator"),
        "pump": (pump, "reference"),
        "pfd": (estimate_model.edge_jitter_phase_noise(offsets, pfd_jitter, REF_HZ, carrier), "reference"),
        "divider": (estimate_model.edge_jitter_phase_noise(offsets, jitters["divider"], REF_HZ, carrier),
                    "reference"),
        "buffer": (estimate_model.edge_jitter_phase_noise(offsets, jitters["buffer"], carrier, carrier),
                   "output"),
    }
    result = {"offsets": offsets, "carrier_hz": carrier, "kvco_hz_per_v": kvco,
              "supply_hz_per_a": supply_gain, "isf": isf_run, "points": points,
              "free_running": {"ring_white": ring_white, "ring_flicker": ring_flicker, "header": header},
              "edge_jitter_s": jitters}
    for mode in ("integer", "fractional"):
        mode_sources = dict(sources)
        if mode == "fractional":
            mode_sources["mash"] = (estimate_model.mash_phase_noise(offsets), "reference")
        shaped = estimate_model.shaped_sources(offsets, open_loop, mode_sources)
        total, shares = estimate_model.jitter_table(offsets, shaped, carrier)
        output = sum(shaped.values())
        result[mode] = {"shaped": shaped, "rj_ps": total * 1e12,
                        "shares_ps": {k: v * 1e12 for k, v in shares.items()},
                        "l_100k_dbc": estimate_model.dbc(estimate_model.at_offset(offsets, output, 100e3)),
                        "l_1m_dbc": estimate_model.dbc(estimate_model.at_offset(offsets, output, 1e6))}
    return result


def report(result):
    """Lines that print the estimate, each figure as name = number."""
    offsets = result["offsets"]
    free = sum(result["free_running"].values())
    isf_run = result["isf"]
    gamma = isf_run["isf"] * isf_run["capacitance"] * isf_run["swing"]
    lines = [
        "# random jitter and phase noise are estimates from simulated sensitivities and device noise",
        f"noise_carrier_mhz = {result['carrier_hz'] / 1e6:.2f}",
        f"noise_isf_rms = {np.sqrt(np.mean(gamma**2)):.4f}",
        f"noise_isf_mean = {np.mean(gamma):.4f}",
        f"noise_node_cap_ff = {isf_run['capacitance'] * 1e15:.1f}",
        f"noise_kvco_mhz_per_v = {result['kvco_hz_per_v'] / 1e6:.1f}",
        f"noise_supply_mhz_per_ua = {result['supply_hz_per_a'] * 1e-12:.4f}",
    ]
    for offset in OFFSETS_PRINTED:
        label = f"{offset / 1e3:.0f}k" if offset < 1e6 else f"{offset / 1e6:.0f}m"
        parts = {"free": free, **result["free_running"]}
        for part, values in parts.items():
            level = estimate_model.dbc(estimate_model.at_offset(offsets, values, offset))
            lines.append(f"noise_vco_{part}_{label}_dbc = {level:.1f}")
    for name, value in result["edge_jitter_s"].items():
        lines.append(f"noise_edge_{name}_fs = {value * 1e15:.2f}")
    for mode, suffix in (("integer", ""), ("fractional", "_frac")):
        figures = result[mode]
        lines.append(f"noise_l_100k{suffix}_dbc = {figures['l_100k_dbc']:.1f}")
        lines.append(f"noise_l_1m{suffix}_dbc = {figures['l_1m_dbc']:.1f}")
        for name, value in figures["shares_ps"].items():
            lines.append(f"noise_rj_{name}{suffix}_ps = {value:.3f}")
        for group, members in BUDGET_GROUPS.items():
            value = np.sqrt(sum(figures["shares_ps"][m] ** 2 for m in members))
            lines.append(f"noise_rj_{group}{suffix}_ps = {value:.3f}")
        lines.append(f"noise_rj{suffix}_ps = {figures['rj_ps']:.3f}")
    return lines


# Design runs

def save(path, result, label):
    arrays = {"offsets": result["offsets"], "label": np.array(label)}
    arrays.update({f"free_{k}": v for k, v in result["free_running"].items()})
    for mode in ("integer", "fractional"):
        arrays.update({f"{mode}_{k}": v for k, v in result[mode]["shaped"].items()})
    np.savez(path, **arrays)
    print(f"noise: spectra written to {path}", flush=True)


def corner_settings(corner, workdir):
    """Header and netlist for a design run outside signoff."""
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    corners = {"tt": ("tt", "nom", "nom", "typical", "typical", 1.8, 27),
               "ss": ("ss", "high", "high", "high", "high", 1.71, 125),
               "ff": ("ff", "low", "low", "low", "low", 1.89, -40)}
    if corner not in corners:
        raise spice.BenchError(f"unknown corner {corner}")
    process, res, cap, res_file, cap_file, vdd, temp = corners[corner]
    if not pdk.is_dir():
        raise spice.BenchError(f"no PDK at {pdk}")
    workdir.mkdir(parents=True, exist_ok=True)
    includes = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
                f"continuous/parameters_cap_{cap}.spice"]
    includes += [f"continuous/models_{kind}.spice" for kind in
                 ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    rescap = f"rescap/res_{res_file}__cap_{cap_file}"
    includes += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                 f"{rescap}.spice", f"{rescap}__lin.spice"]
    params = "\n".join(f".param {name}={value}" for name, value in
                       (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
                        ("process_mc_factor", 1), ("mismatch_factor", 1)))
    header = workdir / "header.spice"
    header.write_text(f"* {corner}\n{params}\n" + "\n".join(f".include {pdk / i}" for i in includes)
                      + f"\n.temp {temp}\n.param vdd={vdd}\n")
    netlist = workdir / "cells.spice"
    netlist.write_text("".join((ROOT / "circuits" / f"{cell}.spice").read_text() for cell in
                               ("bias", "pfd", "cp", "lpf", "vco", "vcobuf", "div23", "divider", "window")))
    return {"header": str(header), "netlist": str(netlist), "dir": workdir, "vdd": vdd, "corner": corner}


def find_operating_point(frequency_at, target=800e6, middle=0.85, bands=16):
    """Band nearest the target at mid-window (band 0 fastest) and the vtune that reaches it."""
    measured = {}

    def at_middle(band):
        if band not in measured:
            measured[band] = frequency_at(band, middle)
        return measured[band]

    low, high = 0, bands - 1
    while low < high:
        band = (low + high) // 2
        low, high = (band + 1, high) if at_middle(band) > target else (low, band)
    candidates = [b for b in (low - 1, low) if 0 <= b < bands]
    band = min(candidates, key=lambda b: abs(at_middle(b) - target))

    # secant on vtune from two points
    points = [(middle, at_middle(band)), (middle + 0.1, frequency_at(band, middle + 0.1))]
    for _ in range(2):
        (v0, f0), (v1, f1) = points[-2:]
        if f1 == f0:
            raise spice.BenchError(f"band {band} does not tune: {points}")
        vtune = float(np.clip(v1 + (target - f1) * (v1 - v0) / (f1 - f0), 0.3, 1.4))
        points.append((vtune, frequency_at(band, vtune)))
    return band, points[-1][0], points[-1][1]


def nominal_loop(kvco, bandwidth_hz, n=N):
    """Drawn filter values with the pump current that gives the bandwidth."""
    def impedance(s):
        return linear.filter_impedance(s, 27e3, 53e-12, 1.5e-12, 20e3, 0.26e-12)

    grid = linear.frequency_grid(1e3, 1e9)
    low, high = 1e-7, 1e-3
    for _ in range(60):
        icp = np.sqrt(low * high)
        found = linear.closed_loop_bandwidth(grid, linear.open_loop(grid, icp, kvco, n, impedance))
        low, high = (icp, high) if found < bandwidth_hz else (low, icp)
    return icp, (lambda f: linear.open_loop(f, icp, kvco, n, impedance))


def main():
    parser = argparse.ArgumentParser(description="random jitter estimate at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, help="found for 800 MHz when left out, with --vtune")
    parser.add_argument("--vtune", type=float)
    parser.add_argument("--code", type=int, default=2)
    parser.add_argument("--bandwidth", type=float, default=0.75e6, help="closed-loop bandwidth (Hz)")
    parser.add_argument("--reset-delay", type=float, default=320e-12)
    parser.add_argument("--kvco", type=float, default=247e6, help="Hz/V for the loop's gain")
    parser.add_argument("--dir", default="build/noise")
    parser.add_argument("--save", help="write the spectra to this .npz for doc/plots/phase_noise.py")
    args = parser.parse_args()

    if os.environ.get("SIGNOFF_HEADER"):
        settings = spice.environment()
    else:
        settings = corner_settings(args.corner, pathlib.Path(args.dir) / args.corner)
    if args.band is None or args.vtune is None:
        ring = ring_structure(pathlib.Path(settings["netlist"]).read_text())

        def frequency_at(band, vtune):
            circuit = oscillator_circuit(settings, ring, band, vtune)
            name = f"tune_b{band}_{vtune:.3f}".replace(".", "p")
            spice.run(settings["dir"], name, transient_deck(settings, ring, circuit, START + 20e-9,
                                                            ["outp", "outn"], f"{name}.txt"))
            time, waves = edges.read_columns(settings["dir"] / f"{name}.txt", ["outp", "outn"])
            frequency = frequency_of(ring_edges(time, waves), START / 2)
            print(f"noise: band {band} at {vtune:.3f} V runs at {frequency / 1e6:.1f} MHz", flush=True)
            return frequency

        args.band, args.vtune, _ = find_operating_point(frequency_at)
    icp, open_loop = nominal_loop(args.kvco, args.bandwidth)
    print(f"noise: corner {settings.get('corner', args.corner)}, band {args.band}, vtune {args.vtune:.3f} V, "
          f"loop of {args.bandwidth / 1e6:.2f} MHz with Icp {icp * 1e6:.2f} uA", flush=True)
    try:
        result = estimate(settings, args.band, args.vtune, open_loop, icp, args.code, args.reset_delay)
    except (spice.BenchError, ValueError) as error:
        print(f"noise: failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(result)))
    if args.save:
        source = spice.cell_source(pathlib.Path(settings["netlist"]).read_text(errors="replace"), "vco")
        save(args.save, result, f"noise bench, {settings.get('corner', args.corner)}, {source} oscillator, "
                                 f"band {args.band}, {args.bandwidth / 1e6:.2f} MHz loop")
    return 0


if __name__ == "__main__":
    sys.exit(main())
