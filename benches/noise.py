#!/usr/bin/env python3
"""Random jitter estimate"""

import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from time import monotonic

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import edges, spice  # noqa: E402
from benches import model as model_bench  # noqa: E402
from model import linear  # noqa: E402
from model import noise as estimate_model  # noqa: E402

# Lines printed from this bench's threads never run together
print = spice.locked_print  # noqa: A001

REF_HZ = 50e6
N = 16
STAGE_CELL = "vco_stage"
RING_CELLS = ("vco_stage", "vco_bank")
FINE_MIDDLE = 64
KICKS = 16
CYCLES_PER_KICK = 9
SETTLE_CYCLES = 5
KICK_CHARGE = 1e-15
KICK_WIDTH = 20e-12
START = 40e-9
STEPS_PER_CYCLE = 200

# The short runs' step follows the target frequency with 5 % to spare, so the supply run, about
# 1.2 % faster, still takes 200 steps a cycle. The start passes keep 200 as well, although they
# read only levels: at 50 their levels moved settle_error_ppm by 2 ppm at tt.
SHORT_STEPS_PER_CYCLE = 200
STEP_MARGIN = 0.05
SUPPLY_STEP = 20e-6
TUNE_STEP = 20e-3
NOISE_GRID = "dec 1 1e4 1e9"
FINE_GRID = "dec 10 1e3 1e9"
SUPPLY_POINTS = range(0, KICKS, KICKS // 4)
OPTIONS = ".options method=trap itl1=500"
OFFSETS_PRINTED = (100e3, 1e6)
BUDGET_GROUPS = {"oscillator": ("ring", "header"), "pump_filter": ("pump", "filter"),
                 "edges": ("pfd", "divider", "buffer")}

# A device with a terminal on the ring supply moves charge between the supply and the
# node, so it takes the function of kicks between those two; the others return to ground.
KICK_RETURNS = ("ground", "supply")

# Filtered bias nodes of the oscillator and the node at the far end of each filter resistor
FILTERED_NODES = (("pfg", "pfd"), ("vcasf", "vcas"))
FILTER_PROBE_CURRENT = 2e-9
SETTLE_PASSES = 4
SETTLE_TOLERANCE = 20e-6
RESET_CYCLES = 3
TUNING_PASSES = 3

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


def cell_nodes(cell):
    """Every node named on an instance line of a cell."""
    nodes = set()
    for words in cell["lines"]:
        plain = [w for w in words if "=" not in w]
        nodes.update(plain[1:-1])
    return nodes


def filtered_nodes(text):
    """Top-level names of each filtered node of the oscillator and its source node."""
    cells = subcircuits(text)
    if "vco" not in cells:
        raise spice.BenchError("netlist has no subcircuit vco")
    present = cell_nodes(cells["vco"])
    missing = [node for pair in FILTERED_NODES for node in pair if node not in present]
    if missing:
        raise spice.BenchError(f"the oscillator has no node {', '.join(missing)}")
    return [(f"xvco.{node}", f"xvco.{source}") for node, source in FILTERED_NODES]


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
    ring_instances = {name.lower() for name, _, cell in instances(cells["vco"]) if cell in RING_CELLS}

    # stage devices with a drain or source on the stage's supply port
    fed = {name.lower() for name, nodes, _ in instances(cells[STAGE_CELL])
           if len(nodes) == 4 and "vring" in (nodes[0], nodes[2])}
    supply_devices = {(stage.lower(), device) for stage, _ in stages for device in fed}
    return {"nodes": nodes, "supply": supplies.pop(), "kicked": internal[0][0],
            "complement": internal[0][1], "ports": ports, "ring_instances": ring_instances,
            "supply_devices": supply_devices}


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
    supply = rails["pfet"].pop()
    supply_devices = {(name,) for name, (drain, _, source, _), _ in transistors
                      if name in stage_devices and supply in (drain, source)}
    return {"nodes": nodes, "supply": top(supply), "kicked": top(kicked),
            "complement": top(partner[kicked]), "ports": ports, "ring_instances": ring_instances,
            "supply_devices": supply_devices}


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
    levels = {"en": 1, "settle": 0}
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


def transient_deck(settings, ring, circuit, t_stop, probes, data, step, extra="", initial=None):
    vdd = settings["vdd"]
    held = "".join(f" v({node})={level:.6f}" for node, level in (initial or {}).items())
    return deck_head("oscillator transient", settings) + circuit + extra + f"""
.ic v({ring['kicked']})=0 v({ring['complement']})={vdd}{held}
.tran {step:.4g} {t_stop:.6g} 0 {step:.4g}
.control
run
wrdata {data} {' '.join(f'v({p})' for p in probes)}
.endc
.end
"""


def kick_source(node, centres, charge=KICK_CHARGE, width=KICK_WIDTH, origin="0"):
    """Triangular current pulses from origin into a node, each carrying the charge."""
    peak = 2 * charge / width
    points = ["0 0"]
    for centre in centres:
        points += [f"{centre - width / 2:.6e} 0", f"{centre:.6e} {peak:.6e}", f"{centre + width / 2:.6e} 0"]
    rows = [" ".join(points[k:k + 6]) for k in range(0, len(points), 6)]
    return f"ikick {origin} {node} pwl(\n+ " + "\n+ ".join(rows) + " )\n"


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


def short_step(target_hz):
    """Time step of the short runs at the target frequency, with the margin for a faster ring."""
    if not np.isfinite(target_hz) or target_hz <= 0:
        raise ValueError(f"target frequency garbled: {target_hz}")
    return 1 / (SHORT_STEPS_PER_CYCLE * (1 + STEP_MARGIN) * target_hz)


def check_steps(name, frequency, step):
    """Fail a short run whose ring ran too fast for its steps a cycle."""
    if not np.isfinite(frequency) or frequency <= 0:
        raise ValueError(f"{name}: ring frequency garbled: {frequency}")
    taken = 1 / (frequency * step)
    if taken < SHORT_STEPS_PER_CYCLE * (1 - 1e-9):
        raise spice.BenchError(f"{name}: the ring ran at {frequency / 1e6:.1f} MHz, {taken:.1f} steps a cycle "
                               f"against {SHORT_STEPS_PER_CYCLE}")


def run_isf(settings, ring, circuit, short):
    """Reference and kicked transients, and the function of each kind of kick at the kicked node.

    The start passes run at the short runs' step, because the first one from the operating point
    is the baseline of the probe and supply runs.
    """
    workdir = settings["dir"]
    others = [n for n in ring["nodes"] if n not in ("outp", "outn")]
    probes = ["outp", "outn"] + others + [ring["supply"]]
    names = ["outp", "outn"] + others + ["supply"]
    filter_probes = [node for pair in ring["filtered"] for node in pair]

    # find the period and where the filtered nodes settle, from the operating point first
    initial = None
    for attempt in range(SETTLE_PASSES):
        name = "isf_start" if attempt == 0 else f"isf_start_{attempt}"
        spice.run(workdir, name, transient_deck(settings, ring, circuit, START + 20e-9,
                                                ["outp", "outn"] + filter_probes, f"{name}.txt", short,
                                                initial=initial))
        time, waves = edges.read_columns(workdir / f"{name}.txt", ["outp", "outn"] + filter_probes)
        frequency = frequency_of(ring_edges(time, waves), START / 2)
        check_steps(name, frequency, short)
        if attempt == 0:
            start_frequency, time_start, waves_start = frequency, time, waves
        moved = {node: mean_offset(time, waves[node], waves[source], START / 2, time[-1])
                 for node, source in ring["filtered"]}
        initial = settled_levels(time, waves, ring["filtered"], START / 2)
        print(f"noise: ring at {frequency / 1e6:.1f} MHz with the filtered nodes "
              + ", ".join(f"{node} {offset * 1e6:+.1f} uV" for node, offset in moved.items())
              + " from their sources", flush=True)
        if all(abs(offset) < SETTLE_TOLERANCE for offset in moved.values()):
            break
    period = 1 / frequency

    # run as long as the kicks need without them
    t_stop = START + (KICKS * CYCLES_PER_KICK + 4) * period
    print("noise: oscillator transient without kicks", flush=True)
    step = period / STEPS_PER_CYCLE
    spice.run(workdir, "isf_reference", transient_deck(settings, ring, circuit, t_stop, probes + filter_probes,
                                                       "isf_reference.txt", step, initial=initial))
    time, waves = edges.read_columns(workdir / "isf_reference.txt", names + filter_probes)
    reference = ring_edges(time, waves)
    period = 1 / frequency_of(reference, START / 2)
    first = reference[reference >= START][0]
    filter_offsets = {node: mean_offset(time, waves[node], waves[source], first, reference[-1])
                      for node, source in ring["filtered"]}

    # run each kind of kick, spread over one cycle; the kinds share nothing, so they run side by side
    centres = [first + (k * CYCLES_PER_KICK + (k + 0.5) / KICKS) * period for k in range(KICKS)]
    phases, functions, spreads = {}, {}, {}
    decks = {}
    for kind in KICK_RETURNS:
        origin = ring["supply"] if kind == "supply" else "0"
        print(f"noise: {KICKS} kicks of {KICK_CHARGE * 1e15:.1f} fC from {origin} into {ring['kicked']}",
              flush=True)
        decks[kind] = transient_deck(settings, ring, circuit, t_stop, ["outp", "outn", ring["kicked"]],
                                     f"isf_{kind}.txt", step,
                                     kick_source(ring["kicked"], centres, KICK_CHARGE, origin=origin),
                                     initial=initial)
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        for run in [pool.submit(spice.run, workdir, f"isf_{kind}", deck) for kind, deck in decks.items()]:
            run.result()
    for kind in KICK_RETURNS:
        origin = ring["supply"] if kind == "supply" else "0"
        kicked_time, kicked_waves = edges.read_columns(workdir / f"isf_{kind}.txt", ["outp", "outn", "node"])
        kicked = ring_edges(kicked_time, kicked_waves)
        phases[kind], functions[kind], spreads[kind] = isf_from_edges(reference, kicked, centres, period,
                                                                      KICK_CHARGE)
        largest = np.max(np.abs(functions[kind])) * KICK_CHARGE * period / (2 * np.pi)
        if np.max(spreads[kind]) > 0.05 * largest:
            raise spice.BenchError(f"phase still moving {SETTLE_CYCLES} cycles after a kick from {origin}: "
                                   f"{np.max(spreads[kind]) * 1e15:.1f} fs against shifts up to "
                                   f"{largest * 1e15:.0f} fs")

        # node capacitance from the step each ground kick leaves
        if kind == "ground":
            kicked_name = names[probes.index(ring["kicked"])]
            after = np.array(centres) + KICK_WIDTH / 2
            jump = (np.interp(after, kicked_time, kicked_waves["node"])
                    - np.interp(after, time, waves[kicked_name]))
            capacitance = KICK_CHARGE / np.median(jump)
            cycle = (time >= first - period) & (time < first)
            swing = np.ptp(waves[kicked_name][cycle])
    return {"time": time, "waves": waves, "probes": probes, "names": names, "period": period,
            "first": first, "phases": phases, "isf": functions, "spread": spreads,
            "capacitance": capacitance, "swing": swing, "start_frequency": start_frequency,
            "filter_offsets": filter_offsets, "initial": initial,
            "start_offsets": {node: mean_offset(time_start, waves_start[node], waves_start[source], START / 2,
                                                time_start[-1]) for node, source in ring["filtered"]}}


# Filtered bias nodes

def mean_offset(time, node, source, start, stop):
    """Time-weighted mean of node - source from start to stop."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(node, dtype=float) - np.asarray(source, dtype=float)
    if difference.shape != time.shape or not np.all(np.isfinite(difference)):
        raise ValueError("filter node waves are garbled")
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2 or stop <= start:
        raise ValueError(f"no samples from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    inside = time[window]
    return float(np.trapezoid(difference[window], inside) / (inside[-1] - inside[0]))


def settled_levels(time, waves, pairs, start):
    """Starting level of each filtered node that puts its mean on its source node's mean.

    The operating point holds a stopped ring. Once the ring runs, the filtered nodes' means
    move away from their sources' by a few hundred microvolts to a few millivolts (rectified
    ripple on the gates), and the filter would take hundreds of microseconds to take it back.
    """
    levels = {}
    for node, source in pairs:
        offset = mean_offset(time, waves[node], waves[source], start, time[-1])
        levels[node] = float(waves[node][0] - offset)
    return levels


def settling_error_ppm(offset_v, probe_shift_v, probe_frequency, baseline_frequency):
    """Frequency error (ppm) of a filtered node offset_v from its settled value.

    The slope comes from a probe run whose current moved the node by probe_shift_v and the
    frequency from baseline_frequency to probe_frequency.
    """
    values = (offset_v, probe_shift_v, probe_frequency, baseline_frequency)
    if not all(np.isfinite(values)) or baseline_frequency <= 0:
        raise ValueError(f"settling inputs garbled: {values}")
    if abs(probe_shift_v) < 1e-5:
        raise ValueError(f"the probe moved the node by only {probe_shift_v * 1e6:.1f} uV")
    slope = (probe_frequency - baseline_frequency) / probe_shift_v
    return float(1e6 * slope * offset_v / baseline_frequency)


def filter_settling(settings, ring, circuit, isf_run, short):
    """Each filtered node's offset from its settled value and the frequency error that it gives.

    The runs keep settle low and start each filtered node at the level that settled_levels
    found. A probe current into the node, in a short run from the operating point compared with
    the start run, measures how much frequency a millivolt there is worth.
    """
    workdir = settings["dir"]
    figures = {}
    for node, source in ring["filtered"]:
        label = node.split(".")[-1]
        extra = f"iprobe 0 {node} dc {FILTER_PROBE_CURRENT}\n"
        deck = transient_deck(settings, ring, circuit, START + 20e-9, ["outp", "outn", node, source],
                              f"probe_{label}.txt", short, extra)
        spice.run(workdir, f"probe_{label}", deck)
        time, waves = edges.read_columns(workdir / f"probe_{label}.txt", ["outp", "outn", "node", "source"])
        frequency = frequency_of(ring_edges(time, waves), START / 2)
        check_steps(f"probe_{label}", frequency, short)
        shift = mean_offset(time, waves["node"], waves["source"], START / 2, time[-1])
        offset = isf_run["filter_offsets"][node]
        moved = shift - isf_run["start_offsets"][node]
        error = settling_error_ppm(offset, moved, frequency, isf_run["start_frequency"])
        figures[label] = {"offset_v": offset, "error_ppm": error,
                          "slope_hz_per_v": (frequency - isf_run["start_frequency"]) / moved}
        print(f"noise: {label} sits {offset * 1e6:+.1f} uV from {source}, worth {error:+.1f} ppm of frequency "
              f"({figures[label]['slope_hz_per_v'] * 1e-9:.3f} MHz/mV)", flush=True)
    return figures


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


def device_group(device, ring):
    """'supply' or 'ground' for a ring device by where its noise current returns, 'header' for
    the rest of the oscillator and the bias block, None for anything else."""
    path = instance_path(device)
    if len(path) >= 2 and path[0] == "xvco" and path[1] in ring["ring_instances"]:
        return "supply" if tuple(path[1:]) in ring["supply_devices"] else "ground"
    if path and path[0] in ("xvco", "xbias"):
        return "header"
    return None


def loglog(f_new, f_old, values):
    floor = 1e-300
    return np.exp(np.interp(np.log(f_new), np.log(f_old), np.log(np.maximum(values, floor))))


def noise_points(settings, ring, circuit, isf_run, offsets):
    """White and flicker current noise into the kicked node, split by where each device returns
    its current, and the header current noise, from .op and .noise with the ring frozen at points
    across one cycle."""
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

    white = {kind: np.zeros(KICKS) for kind in KICK_RETURNS}
    flicker = {kind: {} for kind in KICK_RETURNS}
    header = np.zeros_like(offsets)
    for point in range(KICKS):
        node = read_noise_raw(workdir / f"noise_node_{point:02d}.raw")
        grid = node["frequency"]
        for device, (total, device_flicker) in device_noise(node).items():
            kind = device_group(device, ring)
            if kind not in KICK_RETURNS:
                continue
            white[kind][point] += max(total[-1] - device_flicker[-1], 0.0)
            if device_flicker.max() > 0:
                flicker[kind].setdefault(device, np.zeros((KICKS, offsets.size)))
                flicker[kind][device][point] = loglog(offsets, grid, device_flicker)
        if point not in SUPPLY_POINTS:
            continue
        feed = read_noise_raw(workdir / f"noise_supply_{point:02d}.raw")
        for device, (total, _) in device_noise(feed).items():
            if device_group(device, ring) == "header":
                header += loglog(offsets, feed["frequency"], total) / len(SUPPLY_POINTS)
    largest = max((a.max() for kind in KICK_RETURNS for a in flicker[kind].values()), default=0.0)
    flicker = {kind: {d: a for d, a in flicker[kind].items() if a.max() > 1e-6 * largest} for kind in KICK_RETURNS}
    return {"phases": (np.arange(KICKS) + 0.5) / KICKS, "white": white, "flicker": flicker, "header": header}


def oscillator_sensitivities(settings, ring, band, vtune, baseline, short, kvco=None):
    """Frequency per unit of current into the ring supply and per volt of vtune, each from one
    run against the baseline frequency of the same run length and time step without the change."""
    workdir = settings["dir"]
    cases = {"supply_up": (vtune, SUPPLY_STEP)}
    if kvco is None:
        cases["tune_up"] = (vtune + TUNE_STEP, 0.0)
    results = {}
    for name, (tune, current) in cases.items():
        circuit = oscillator_circuit(settings, ring, band, tune)
        extra = f"isupply 0 {ring['supply']} dc {current}\n" if current else ""
        deck = transient_deck(settings, ring, circuit, START + 20e-9, ["outp", "outn"], f"{name}.txt", short, extra)
        spice.run(workdir, name, deck)
        time, waves = edges.read_columns(workdir / f"{name}.txt", ["outp", "outn"])
        results[name] = frequency_of(ring_edges(time, waves), START / 2)
        check_steps(name, results[name], short)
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

def ring_phase_noise(offsets, functions, white, flicker, nodes):
    """Ring phase noise (white part, flicker part), each group of devices through its own function.

    functions, white and flicker are keyed by where the devices return their current (KICK_RETURNS):
    the function at the frozen points, the white noise at those points, and each device's flicker
    array. The groups are uncorrelated, so their phase noise adds.
    """
    if set(functions) != set(KICK_RETURNS) or set(white) != set(KICK_RETURNS) or set(flicker) != set(KICK_RETURNS):
        raise ValueError(f"ring noise needs the groups {KICK_RETURNS}")
    total_white, total_flicker = np.zeros_like(offsets), np.zeros_like(offsets)
    for kind in KICK_RETURNS:
        white_part, flicker_part = estimate_model.isf_phase_noise(offsets, functions[kind], white[kind],
                                                                  flicker[kind].values(), nodes)
        total_white, total_flicker = total_white + white_part, total_flicker + flicker_part
    return total_white, total_flicker


def estimate(settings, band, vtune, open_loop, icp, code, reset_delay_s, target_hz, n=N, kvco_hz_per_v=None):
    """Phase noise by source and integrated random jitter, integer and fractional mode.

    settings is the command bench's dict (header, netlist, vdd, dir as a Path), band and vtune
    the oscillator's operating point for the carrier, open_loop the loop gain L(f) as a
    callable of frequency in Hz or a table (frequencies, complex gains) covering 10 kHz to
    25 MHz, icp the pump current (A) at code, reset_delay_s the detector's reset delay
    (both pump sides on for that long each reference cycle), target_hz the loop's target
    frequency, which sets the short runs' time step, and n the divide ratio. Kvco is measured
    at the operating point unless kvco_hz_per_v is given.

    Every figure is an estimate: ngspice has no periodic noise analysis, so the oscillator's
    noise comes from kicks in a noiseless transient and .noise at frozen points of its cycle.
    The result holds the offsets (Hz), the free-running oscillator's phase noise, each
    source's closed-loop phase noise (linear, per Hz), the jitter table in ps rms
    (result["integer"] and result["fractional"] each hold rj_ps, shares_ps, l_100k_dbc and
    l_1m_dbc of the output) and the filtered nodes' settling.
    """
    settings = dict(settings)
    settings["dir"] = pathlib.Path(settings["dir"])
    netlist_text = pathlib.Path(settings["netlist"]).read_text()
    ring = ring_structure(netlist_text)
    ring["filtered"] = filtered_nodes(netlist_text)
    offsets = estimate_model.offset_grid()
    circuit = oscillator_circuit(settings, ring, band, vtune)

    # oscillator; after the kicks, the runs below share nothing and run side by side, the last
    # stages' edge jitter from the start
    pool = ThreadPoolExecutor(max_workers=3)
    jitters_job = pool.submit(edge_jitters, settings)
    short = short_step(target_hz)
    isf_run = run_isf(settings, ring, circuit, short)
    settling_job = pool.submit(filter_settling, settings, ring, circuit, isf_run, short)
    points_job = pool.submit(noise_points, settings, ring, circuit, isf_run, offsets)
    sensitivities_job = pool.submit(oscillator_sensitivities, settings, ring, band, vtune,
                                    isf_run["start_frequency"], short, kvco_hz_per_v)
    pump_job = pool.submit(pump_noise, settings, code, vtune, offsets)
    filter_job = pool.submit(filter_noise, settings, ring, band, vtune, offsets)
    with pool:
        settling = settling_job.result()
        points = points_job.result()
        supply_gain, kvco = sensitivities_job.result()
        pump_white, pump_flicker = pump_job.result()
        filter_volts = filter_job.result()
        jitters = jitters_job.result()
    carrier = 1 / isf_run["period"]
    nodes = len(ring["nodes"])
    functions = {kind: periodic_interp(points["phases"], isf_run["phases"][kind], isf_run["isf"][kind])
                 for kind in KICK_RETURNS}
    ring_white, ring_flicker = ring_phase_noise(offsets, functions, points["white"], points["flicker"], nodes)

    # the ring with every device on the ground kicks' function, for comparison
    ring_ground_only = sum(ring_phase_noise(offsets, {kind: functions["ground"] for kind in KICK_RETURNS},
                                            points["white"], points["flicker"], nodes))
    header = estimate_model.frequency_noise_phase_noise(offsets, supply_gain, points["header"])

    # loop blocks
    duty = reset_delay_s * REF_HZ
    pump = estimate_model.pump_phase_noise(pump_white, pump_flicker, icp, n, duty)
    loop_filter = estimate_model.frequency_noise_phase_noise(offsets, kvco, filter_volts)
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
              "ring_ground_only": ring_ground_only, "edge_jitter_s": jitters, "settling": settling}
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
    compared = estimate_model.shaped_sources(offsets, open_loop, {"ring": (ring_ground_only, "oscillator")})
    result["ring_ground_only_ps"] = estimate_model.integrated_jitter(offsets, compared["ring"], carrier) * 1e12
    return result


def offset_label(offset):
    return f"{offset / 1e3:.0f}k" if offset < 1e6 else f"{offset / 1e6:.0f}m"


def report(result):
    """Lines that print the estimate, each figure as name = number."""
    offsets = result["offsets"]
    free = sum(result["free_running"].values())
    isf_run = result["isf"]
    lines = [
        "# random jitter and phase noise are estimates from simulated sensitivities and device noise",
        f"carrier_mhz = {result['carrier_hz'] / 1e6:.2f}",
    ]
    for kind in KICK_RETURNS:
        gamma = isf_run["isf"][kind] * isf_run["capacitance"] * isf_run["swing"]
        lines.append(f"isf_{kind}_rms = {np.sqrt(np.mean(gamma**2)):.4f}")
        lines.append(f"isf_{kind}_mean = {np.mean(gamma):.4f}")
    lines += [
        f"node_cap_ff = {isf_run['capacitance'] * 1e15:.1f}",
        f"kvco_mhz_per_v = {result['kvco_hz_per_v'] / 1e6:.1f}",
        f"supply_mhz_per_ua = {result['supply_hz_per_a'] * 1e-12:.4f}",
    ]
    for label, figures in result["settling"].items():
        lines.append(f"settle_{label}_offset_uv = {figures['offset_v'] * 1e6:.2f}")
        lines.append(f"settle_{label}_error_ppm = {figures['error_ppm']:.2f}")
    worst_error = max(abs(figures["error_ppm"]) for figures in result["settling"].values())
    lines.append(f"settle_error_ppm = {worst_error:.2f}")
    for offset in OFFSETS_PRINTED:
        parts = {"free": free, **result["free_running"], "ring_ground_only": result["ring_ground_only"]}
        for part, values in parts.items():
            level = estimate_model.dbc(estimate_model.at_offset(offsets, values, offset))
            lines.append(f"vco_{part}_{offset_label(offset)}_dbc = {level:.1f}")
    for name, value in result["edge_jitter_s"].items():
        lines.append(f"edge_{name}_fs = {value * 1e15:.2f}")
    lines.append(f"rj_ring_ground_only_ps = {result['ring_ground_only_ps']:.3f}")
    for mode, suffix in (("integer", ""), ("fractional", "_frac")):
        figures = result[mode]
        lines.append(f"l_100k{suffix}_dbc = {figures['l_100k_dbc']:.1f}")
        lines.append(f"l_1m{suffix}_dbc = {figures['l_1m_dbc']:.1f}")
        for name, value in figures["shares_ps"].items():
            lines.append(f"rj_{name}{suffix}_ps = {value:.3f}")
        for group, members in BUDGET_GROUPS.items():
            value = np.sqrt(sum(figures["shares_ps"][m] ** 2 for m in members))
            lines.append(f"rj_{group}{suffix}_ps = {value:.3f}")
        lines.append(f"rj{suffix}_ps = {figures['rj_ps']:.3f}")
    return lines


def save(path, result, label):
    arrays = {"offsets": result["offsets"], "label": np.array(label)}
    arrays.update({f"free_{k}": v for k, v in result["free_running"].items()})
    for mode in ("integer", "fractional"):
        arrays.update({f"{mode}_{k}": v for k, v in result[mode]["shaped"].items()})
    np.savez(path, **arrays)
    print(f"noise: spectra written to {path}", flush=True)


# Loop at the corner

def narrowest(loops):
    """Target (Hz) whose trimmed loop has the lowest closed-loop bandwidth, and its figures."""
    bandwidths = {target: figures["bw_hz"] for target, figures in loops.items()}
    if not bandwidths or not all(np.isfinite(value) and value > 0 for value in bandwidths.values()):
        raise ValueError(f"loop bandwidths missing or garbled: {bandwidths}")
    _, target = model_bench.worst(bandwidths, min)
    return target, loops[target]


class MissingRow(Exception):
    """The calibration read a tap of a band whose full row is not measured yet."""


def loop_bands(coarse, table, taps):
    """Band and code that the calibration picks at each target, and the bands it needs rows of.

    coarse holds each band's frequency at the middle tap and table the full rows measured so far.
    A target whose calibration reads another tap of a band without a row is left out of the picks
    and that band is listed as missing.
    """
    curves, missing = {}, set()

    def frequency_at(band, vtune):
        if np.all(np.isfinite(table[band])):
            if band not in curves:
                curves[band] = model_bench.spline_of(table, band)
            return float(curves[band](vtune))
        if band not in coarse:
            raise ValueError(f"band {band} has no middle-tap reading")
        if vtune != taps[1]:
            missing.add(band)
            raise MissingRow(band)
        return coarse[band]

    picks = {}
    for target, n in model_bench.TARGETS.items():
        try:
            band, code, _, _ = model_bench.calibrate_from(frequency_at, taps, target, n)
        except MissingRow:
            continue
        picks[target] = (band, code)
    return picks, missing


def trimmed_loop(table, pump, taps, network, target, n, band, code):
    """Loop figures at a target from the band and code that the calibration picked."""
    vtune, kvco = model_bench.tuning_voltage(table, band, target)
    icp = model_bench.pump_current(pump, code, vtune)
    figures = linear.loop_figures(icp, kvco, n, network)
    figures.update({"band": band, "code": code, "vtune": vtune, "kvco": kvco, "icp": icp, "n": n})
    return figures


def measure_loop(settings):
    """Band, tuning voltage, Kvco, trimmed pump code and current, filter and reset delay at the
    target whose trimmed loop is narrowest, from the model bench's decks at this corner."""
    folder, vdd = settings["dir"], settings["vdd"]
    ports = model_bench.subckt_ports(pathlib.Path(settings["netlist"]).read_text(), "vco")
    if ports is None:
        raise spice.BenchError("the netlist has no vco subcircuit")
    has_fine = "fine0" in ports

    # taps and filter
    print("noise: force taps and filter", flush=True)
    log = spice.run(folder, "noise_static", model_bench.static_deck(settings, has_fine, codes=(), leakage=False))
    _, _, taps = model_bench.parse_static(log, codes=(), leakage=False)
    network, misfit = model_bench.fitted_filter(*model_bench.read_ac(folder / "model_filter.txt"))
    print("noise: taps " + ", ".join(f"{tap:.4f}" for tap in taps) + " V, filter "
          + ", ".join(f"{key} {value:.4g}" for key, value in network.items()) + f" (misfit {misfit:.2%})",
          flush=True)

    # every band at the middle tap
    bands = range(model_bench.BANDS)
    print(f"noise: {model_bench.BANDS} bands at the middle tap", flush=True)
    log = spice.run(folder, "noise_bands", model_bench.tuning_deck(settings, has_fine, bands, (taps[1],), ()),
                    retried=model_bench.RETRIED)
    middle, _ = model_bench.parse_tuning(log, has_fine, bands, (taps[1],), ())
    coarse = {band: float(middle[band, 0]) for band in bands}

    # Measure full rows of the bands whose taps the calibration reads. A row can move a band
    # search decision against the middle-tap reading, so the picks are made again each pass.
    table = np.full((model_bench.BANDS, len(model_bench.VTUNE_POINTS)), np.nan)
    for attempt in range(TUNING_PASSES + 1):
        picks, missing = loop_bands(coarse, table, taps)
        if not missing:
            break
        if attempt == TUNING_PASSES:
            raise spice.BenchError(f"the calibration still reads unmeasured bands {sorted(missing)}")
        rows = sorted(missing)
        print(f"noise: bands {', '.join(map(str, rows))} at {len(model_bench.VTUNE_POINTS)} voltages", flush=True)
        name = f"noise_tuning_{attempt}"
        log = spice.run(folder, name, model_bench.tuning_deck(settings, has_fine, rows, fine_codes=()),
                        retried=model_bench.RETRIED)
        measured, _ = model_bench.parse_tuning(log, has_fine, rows, fine_codes=())
        table[rows] = measured[rows]

    # pump at the trimmed codes
    codes = sorted({code for _, code in picks.values()})
    print(f"noise: pump currents at codes {', '.join(map(str, codes))}", flush=True)
    log = spice.run(folder, "noise_pump", model_bench.static_deck(settings, has_fine, codes=codes, leakage=False))
    pump, _, _ = model_bench.parse_static(log, codes=codes, leakage=False)

    # trimmed loop at each target
    loops = {}
    for target, n in model_bench.TARGETS.items():
        loops[target] = trimmed_loop(table, pump, taps, network, target, n, *picks[target])
        figures = loops[target]
        print(f"noise: {target / 1e6:.0f} MHz, N = {n}: band {figures['band']}, code {figures['code']}, "
              f"vtune {figures['vtune']:.3f} V, Kvco {figures['kvco'] / 1e6:.1f} MHz/V, "
              f"Icp {figures['icp'] * 1e6:.2f} uA, bandwidth {figures['bw_hz'] / 1e6:.3f} MHz", flush=True)
    target, loop = narrowest(loops)

    # detector reset delay at that code and tuning voltage
    name = "noise_reset"
    spice.run(folder, name, model_bench.lock_deck(settings, name, loop["code"], loop["vtune"],
                                                  [0.0] * RESET_CYCLES))
    time, (_, up, down, _) = model_bench.read_waves(folder / f"{name}.txt", 4)
    loop.update({"target_hz": target, "filter": network,
                 "reset_delay_s": model_bench.reset_delay(time, up, down, vdd, RESET_CYCLES - 1)})
    return loop


def main():
    began = monotonic()
    settings = spice.environment()
    source = spice.cell_source(pathlib.Path(settings["netlist"]).read_text(errors="replace"), "vco")
    print(f"noise bench at {settings['corner']}, VDD {settings['vdd']} V, {source} oscillator", flush=True)

    # measure the loop where it is narrowest
    loop = measure_loop(settings)
    label = f"{loop['target_hz'] / 1e6:.0f}"
    print(f"noise: estimate at {label} MHz, where the trimmed loop is narrowest "
          f"({(monotonic() - began) / 60:.1f} min so far)", flush=True)
    for line in (f"target_mhz = {label}", f"band = {loop['band']}", f"code = {loop['code']}",
                 f"vtune_v = {loop['vtune']:.4f}", f"icp_ua = {loop['icp'] * 1e6:.3f}",
                 f"bw_mhz = {loop['bw_hz'] / 1e6:.4f}", f"pm_deg = {loop['pm_deg']:.2f}",
                 f"reset_delay_ps = {loop['reset_delay_s'] * 1e12:.1f}"):
        print(line, flush=True)

    def open_loop(frequency):
        return linear.open_loop(frequency, loop["icp"], loop["kvco"], loop["n"],
                                lambda s: linear.filter_impedance(s, *(loop["filter"][k] for k in linear.FILTER_KEYS)))

    # estimate, report and keep the spectra
    result = estimate(settings, loop["band"], loop["vtune"], open_loop, loop["icp"], loop["code"],
                      loop["reset_delay_s"], loop["target_hz"], n=loop["n"], kvco_hz_per_v=loop["kvco"])
    for line in report(result):
        print(line, flush=True)
    save(settings["dir"] / "spectra.npz", result,
         f"noise bench, {settings['corner']}, {source} oscillator, band {loop['band']}, {label} MHz")
    print(f"noise: done in {(monotonic() - began) / 60:.1f} min", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.BenchError, model_bench.ModelError, ValueError, OSError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
