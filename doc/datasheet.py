#!/usr/bin/env python3
"""Cuylo datasheet"""

import argparse
import csv
import fnmatch
import json
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402

CORNERS = ("tt", "ss", "ff")
NETLISTS = ("schematic", "configured", "layout")
HEADER = ["row", "where", "value", "unit", "netlist"]

# Benches whose figures come from the phase-domain model rather than straight from a simulation
MODEL_BENCHES = {"model": "model on block measurements", "drift": "linear model on block measurements",
                 "noise": "estimate from .noise and the impulse sensitivity function"}
LOGIC_FIGURES = {"model.coldstart_us", "model.relock_us", "model.false_unlocks", "model.unlock_flag_us"}
# Figures that a model-type bench prints straight from transistor runs of a few of its cells
TRANSISTOR_RUNS = {"model.startup_": ("bias", "vco")}
FLOW_BENCHES = {"flow": "OpenROAD flow of the logic"}
NO_CORNER_BENCHES = {"logic": "logic on the model (Icarus)"}

ANALOG_PINS = {
    "ref_clk": ("in", "50 MHz reference"),
    "en": ("in", "enables the bias and the oscillator"),
    "settle": ("in", "bypasses the oscillator's bias filters, high from each start until band search"),
    "band": ("in", "oscillator band, 0 is the fastest"),
    "fine": ("in", "oscillator fine-tune DAC code, 64 is the middle"),
    "cp": ("in", "pump current code (cp_code)"),
    "n": ("in", "divider ratio, 8 to 31"),
    "force": ("in", "force tap: 0 none, 1 low, 2 middle, 3 high"),
    "hold": ("in", "pump off and detector held in reset"),
    "realign": ("in", "restarts the divider on the next reference edge"),
    "late_clr": ("in", "clears the window detector's late flag"),
    "wd": ("in", "window bound code (wd_bound)"),
    "clk_out": ("out", "600 to 900 MHz output"),
    "fb": ("out", "divider output, about 50 MHz in lock"),
    "late": ("out", "window detector flag"),
    "vlow": ("out", "vctrl below 0.65 V (scaled with VDD)"),
    "vhigh": ("out", "vctrl above 1.05 V (scaled with VDD)"),
    "vdd": ("supply", "1.8 V +-5 %"),
    "vss": ("supply", "ground"),
}

LOGIC_PINS = {
    "ref_clk": "reference clock of the register, sequencer and modulator domain",
    "fb": "feedback clock of the lock detector and the reference watchdog",
    "rst_n": "asynchronous reset, released synchronously in each domain",
    "late": "window detector flag",
    "vlow": "vctrl below the low threshold",
    "vhigh": "vctrl above the high threshold",
    "paddr": "APB word address",
    "psel": "APB select",
    "penable": "APB enable",
    "pwrite": "APB write",
    "pwdata": "APB write data",
    "prdata": "APB read data",
    "pready": "APB ready, high on every access",
    "band": "oscillator band",
    "cp_code": "pump current code",
    "n": "divider ratio",
    "force_tap": "force tap of the loop filter",
    "hold": "pump off and detector held in reset",
    "realign": "divider restart on the next reference edge",
    "late_clr": "clears the window detector's late flag",
    "wd_bound": "window bound code",
    "en": "bias and oscillator enable",
    "fine": "fine-tune DAC code",
    "settle": "bypass of the oscillator's bias filters",
    "lock": "lock flag from the feedback-clock domain, valid without the reference",
    "lol": "sticky loss-of-lock flag, cleared by CTRL.lol_clr",
}

PLOTS = [
    ("tuning_curves.png", "Tuning curves of every band at tt"),
    ("lock_transient.png", "Cold start at 800 MHz and the loop's response to a phase step"),
    ("phase_noise.png", "Estimated phase noise by source"),
    ("vco_layout.png", "Oscillator layout"),
]


class DatasheetError(Exception):
    pass


# Configuration

def read_toml(path):
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"no file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


class Configuration:
    def __init__(self, path, root):
        self.path, self.root = path, root
        self.name = path.stem
        self.rows, self.benches, self.corners = {}, {}, []
        self.own_rows, self.kind = set(), None
        top = read_toml(path)
        includes = top.get("include", [])
        for part in [includes] if isinstance(includes, str) else includes:
            self._add(read_toml(root / part), part)
        self._add(top, str(path))
        if not self.rows:
            raise DatasheetError(f"{path} holds no [[spec]] row")
        self.library = top.get("library", {})
        self.spice_includes = top.get("spice", {}).get("include", [])
        drawn = [cell["name"] for cell in top.get("cell", []) if cell.get("layout") or cell.get("extracted")]
        self.drawn = set(self.library.get("cells", [])) if self.library.get("layout") else set(drawn)

    def _add(self, data, source):
        self.kind = data.get("kind", self.kind)
        self.corners += [corner["name"] for corner in data.get("corner", [])]
        for row in data.get("spec", []):
            if row["name"] in self.rows:
                raise DatasheetError(f"row {row['name']} is defined twice")
            self.rows[row["name"]] = row
            if not source.endswith(".limits.toml"):
                self.own_rows.add(row["name"])
        for bench in data.get("bench", []):
            self.benches[bench["name"]] = bench

    def is_specification(self, name):
        return name not in self.own_rows

    def bench_cells(self, name):
        bench = self.benches.get(name)
        if bench is None:
            return []
        if "command" in bench:
            cells = bench.get("cell", [])
            return [cells] if isinstance(cells, str) else list(cells)
        used = instantiated(self.root / bench["deck"], self.root)
        return [cell for cell in self.library.get("cells", []) if cell in used]


def instantiated(deck, root, seen=None):
    """Subcircuit names placed in a deck and the project files it includes."""
    seen = seen if seen is not None else set()
    if deck in seen:
        return set()
    seen.add(deck)
    try:
        text = deck.read_text(errors="replace")
    except FileNotFoundError:
        raise DatasheetError(f"no deck {deck}") from None
    text = re.sub(r"\n\+", " ", text)
    names = set()
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        include = re.match(r"""\.inc\w*\s+['"]?([^'"\s]+)""", line.strip(), re.I)
        if include:
            target = include[1].replace("$ROOT", str(root))
            for candidate in (deck.parent / target, root / target):
                if candidate.is_file() and root in candidate.resolve().parents:
                    names |= instantiated(candidate.resolve(), root, seen)
                    break
        elif words[0][0].lower() == "x":
            nodes = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
            if nodes:
                names.add(nodes[-1])
    return names


# Source of each figure

def extracted_in_run(run_folder, cell):
    """True or False where a run folder's cells.spice shows the cell, None where there is none."""
    for netlist in sorted(run_folder.glob("*/cells.spice")) if run_folder.is_dir() else []:
        try:
            return spice.cell_source(netlist.read_text(errors="replace"), cell) == "extracted"
        except spice.BenchError:
            continue
    return None


def netlist_phrase(drawn, plain):
    if drawn and not plain:
        return "extracted layout"
    if drawn and len(plain) > 3:
        return f"extracted {' and '.join(drawn)}, other blocks schematic"
    if drawn:
        return f"extracted {' and '.join(drawn)} with schematic {' and '.join(plain)}"
    return "schematic"


def source_of(configuration, row, netlists, run_folder=None):
    bench = row["figure"].split(".")[0]
    if bench in FLOW_BENCHES:
        return FLOW_BENCHES[bench]
    if bench in NO_CORNER_BENCHES:
        return NO_CORNER_BENCHES[bench]
    cells = configuration.bench_cells(bench)
    transistor_run = next((run_cells for prefix, run_cells in TRANSISTOR_RUNS.items()
                           if row["figure"].startswith(prefix)), None)
    if transistor_run is not None:
        cells = [cell for cell in cells if cell in transistor_run]
    drawn = [cell for cell in cells if cell in configuration.drawn]

    # Check the drawn cells against the run's own netlist where it was kept
    if run_folder is not None:
        drawn = [cell for cell in drawn if extracted_in_run(run_folder / bench, cell) is not False]
    if "schematic" in netlists and drawn and len(drawn) == len(cells):
        drawn = []
    plain = [cell for cell in cells if cell not in drawn]

    if configuration.kind == "analog" and netlists and netlists <= {"layout"}:
        plain = [pathlib.Path(path).stem for path in configuration.spice_includes]
        netlist = netlist_phrase(drawn or cells, plain)
    else:
        netlist = netlist_phrase(drawn, plain)
    if row["figure"] in LOGIC_FIGURES:
        return f"model with the logic ({netlist})"
    if bench in MODEL_BENCHES and transistor_run is None:
        return f"{MODEL_BENCHES[bench]} ({netlist})"
    return netlist


# Figures of a run

def parse_where(where, corners):
    """Corner, conditions and sample of one values.csv entry, for example 'ff temp=125 vdd=1.71'."""
    head, _, statistic = where.partition(", ")
    words = head.split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"'{where}' names no corner of the configuration")
    changes, sample = [], None
    index = 1
    while index < len(words):
        if words[index] == "sample" and index + 1 < len(words) and words[index + 1].isdigit():
            sample = int(words[index + 1])
            index += 2
        elif re.fullmatch(r"\w+=\S+", words[index]):
            changes.append(words[index])
            index += 1
        else:
            raise DatasheetError(f"'{where}': cannot read '{words[index]}'")
    return words[0], tuple(changes), sample, statistic


def read_values(path, configuration):
    if not path.is_file():
        raise DatasheetError(f"no values file {path}")
    figures = {}
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}: the first line must be {','.join(HEADER)}")
    for number, fields in enumerate(lines[1:], start=2):
        place = f"{path}:{number}"
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{place}: {len(fields)} fields, not {len(HEADER)}")
        name, where, text, unit, netlist = fields
        row = configuration.rows.get(name)
        if row is None:
            raise DatasheetError(f"{place}: row {name} is not in {configuration.path}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{place}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{place}: {text} is not finite")
        if unit != row.get("unit", ""):
            raise DatasheetError(f"{place}: unit '{unit}', the row's is '{row.get('unit', '')}'")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{place}: unknown netlist '{netlist}'")
        corner, changes, sample, statistic = parse_where(where, configuration.corners)
        figures.setdefault(name, []).append(
            {"corner": corner, "changes": changes, "sample": sample, "statistic": statistic,
             "value": value, "netlist": netlist})
    if not figures:
        raise DatasheetError(f"{path} holds no figure")
    return figures


def read_report(values_path):
    """Verdict and cell areas of the sign-off run that wrote a values.csv, or (None, {}) for a signoff sim run."""
    report = values_path.parent.parent / "report.json"
    if not report.is_file():
        return None, {}
    try:
        data = json.loads(report.read_text())
        verdict, figures = data["verdict"], data.get("figures", {})
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
        raise DatasheetError(f"{report} gives no verdict: {error}") from None
    if not isinstance(verdict, str) or not verdict or not isinstance(figures, dict):
        raise DatasheetError(f"{report} gives no verdict")
    areas = {name.split(".")[0]: value for name, value in figures.items() if name.endswith(".area_um2")}
    return verdict, areas


def read_pending(path):
    if not path.is_file():
        raise DatasheetError(f"no pending list {path}")
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}:{number}: an entry needs a key and a reason")
        entries.append((parts[0], parts[1].strip()))
    return entries


def pending_reason(entries, configuration, name):
    for key, reason in entries:
        pieces = key.split(":")
        if len(pieces) == 3 and pieces[1] == "spec" and fnmatch.fnmatchcase(configuration.name, pieces[0]) \
                and fnmatch.fnmatchcase(name, pieces[2]):
            return key, reason
    return None


# Judging and formatting

def margin(row, value):
    """Distance inside the nearer limit, negative outside; the smallest is the worst."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances) if distances else 0.0


def worst(row, values):
    return min(values, key=lambda value: margin(row, value))


def within(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 100:
        return f"{value:.0f}"
    return f"{value:.3g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])}{unit}"
    elif "min" in row:
        text = f"{number(row['min'])}{unit} at least"
    elif "max" in row:
        text = f"{number(row['max'])}{unit} at most"
    else:
        text = "none"
    return text + " (stretch)" * bool(row.get("stretch"))


def conditions(entries):
    changes = sorted({change for entry in entries for change in entry["changes"]})
    words = []
    if changes:
        words.append("worst of " + ", ".join(change.replace("temp=", "").replace("vdd=", "") + (
            " C" if change.startswith("temp=") else " V" if change.startswith("vdd=") else "") for change in changes))
    samples = {entry["sample"] for entry in entries if entry["sample"] is not None}
    if samples:
        words.append(f"{len(samples)} mismatch samples")
    words += sorted({entry["statistic"] for entry in entries if entry["statistic"]})
    return ", ".join(words)


def corner_cell(row, entries):
    values = [entry["value"] for entry in entries]
    if not values:
        return ""
    if any(entry["sample"] is not None for entry in entries) and len(values) > 1:
        return f"{number(min(values))} to {number(max(values))}"
    return number(worst(row, values))


class Line:
    """One row of a configuration with its figures at each corner."""

    def __init__(self, configuration, name, figures, pending, run_folder=None):
        self.configuration, self.name = configuration, name
        self.row = configuration.rows[name]
        self.entries = figures.get(name, [])
        self.by_corner = {corner: [entry for entry in self.entries if entry["corner"] == corner] for corner in CORNERS}
        self.open = pending_reason(pending, configuration, name)
        netlists = {entry["netlist"] for entry in self.entries}
        self.source = source_of(configuration, self.row, netlists, run_folder)
        self.bench = self.row["figure"].split(".")[0]

    @property
    def values(self):
        return [entry["value"] for entry in self.entries]

    @property
    def status(self):
        if not self.values:
            return "open, no figure" if self.open else "not measured"
        met = all(within(self.row, value) for value in self.values)
        word = "met" if met else "unmet"
        if self.row.get("stretch"):
            word += " (stretch)"
        return f"{word}, open" if self.open else word


def build_lines(configuration, figures, pending, run_folder=None, incomplete=False):
    lines = [Line(configuration, name, figures, pending, run_folder) for name in configuration.rows]
    absent = [line.name for line in lines if not line.values and not line.open]
    if absent and not incomplete:
        raise DatasheetError(f"{configuration.name}: no figure and no open item for {', '.join(absent)}")
    return lines


# Pins and registers

def analog_ports(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(r"(?im)^\.subckt\s+cuylo_analog\s+(.*)$", text)
    if not match:
        raise DatasheetError(f"{path} has no subcircuit cuylo_analog")
    groups = {}
    for port in match[1].split():
        base, index = re.fullmatch(r"(.*?)(\d*)", port).groups()
        if base not in ANALOG_PINS and port in ANALOG_PINS:
            base, index = port, ""
        groups.setdefault(base, []).append(index)
    rows = []
    for base, indices in groups.items():
        if base not in ANALOG_PINS:
            raise DatasheetError(f"the analog top's port {base} has no description here")
        direction, meaning = ANALOG_PINS[base]
        name = f"{base}[{max(map(int, indices))}:0]" if indices != [""] else base
        rows.append((name, direction, meaning))
    return rows


def logic_ports(path):
    text = path.read_text()
    match = re.search(r"module\s+cuylo_logic\s*\((.*?)\);", text, re.S)
    if not match:
        raise DatasheetError(f"{path} has no module cuylo_logic")
    rows = []
    for line in match[1].splitlines():
        port = re.match(r"\s*(input|output)\s+logic\s*(\[\d+:\d+\])?\s*(\w+)", line)
        if not port:
            continue
        direction, width, name = port.groups()
        if name not in LOGIC_PINS:
            raise DatasheetError(f"the logic's port {name} has no description here")
        rows.append((name + (width or ""), direction.replace("put", ""), LOGIC_PINS[name]))
    if not rows:
        raise DatasheetError(f"{path}: no port of cuylo_logic was read")
    return rows


def markdown_table(text, first_cell, path):
    """The Markdown table whose header begins with first_cell."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith(f"| {first_cell} |"):
            table = [line]
            for following in lines[index + 1:]:
                if not following.startswith("|"):
                    break
                table.append(following)
            if len(table) > 2:
                return table
    raise DatasheetError(f"{path} has no table beginning '| {first_cell} |'")


# Writing

def table(header, rows):
    escape = [[str(cell).replace("|", r"\|") for cell in row] for row in rows]
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)] + ["| " + " | ".join(row) + " |" for row in escape]


def sentence(text):
    return text[:1].upper() + text[1:]


def specification_rows(lines):
    chosen = {}
    for line in lines:
        if line.configuration.is_specification(line.name) and (
                line.name not in chosen or line.configuration.kind == "analog"):
            chosen[line.name] = line
    rows = []
    for line in chosen.values():
        plain = [entry for entry in line.entries if not entry["changes"] and entry["sample"] is None]
        values = [entry["value"] for entry in plain]
        typical = [entry["value"] for entry in plain if entry["corner"] == "tt"]
        notes = []
        corners = sorted({entry["corner"] for entry in line.entries}, key=CORNERS.index)
        if corners and len(corners) < len(CORNERS):
            notes.append(f"{', '.join(corners)} only")
        if extra := conditions(line.entries):
            notes.append(extra)
        if line.open:
            notes.append("open")
        elif not line.values:
            notes.append("not measured")
        if not values:
            spread = [entry["value"] for entry in line.entries]
            low, high = (number(min(spread)), number(max(spread))) if spread else ("", "")
        else:
            low, high = number(min(values)), number(max(values))
        rows.append([f"{sentence(line.row.get('about', line.name))} (`{line.name}`)", low,
                     number(worst(line.row, typical)) if typical else "", high, line.row.get("unit", ""),
                     limit_text(line.row), "; ".join(notes)])
    return rows


def full_rows(lines):
    rows = []
    for line in lines:
        suffix = f" ({line.configuration.name})" if line.configuration.name != "cuylo" else ""
        cells = [corner_cell(line.row, line.by_corner[corner]) for corner in CORNERS]
        rows.append([f"`{line.name}`", limit_text(line.row), *cells, conditions(line.entries),
                     line.bench + suffix, line.source, line.status])
    return rows


def render(runs, pending, root, command, incomplete=False, label=""):
    analog = analog_ports(root / "circuits" / "cuylo_analog.spice")
    logic = logic_ports(root / "rtl" / "cuylo_logic.sv")
    readme, registers = root / "README.md", root / "doc" / "registers.md"
    register_table = markdown_table(readme.read_text(), "addr", readme)
    status_table = markdown_table(registers.read_text(), "bit", registers)

    lines = [line for configuration, figures, path in runs
             for line in build_lines(configuration, figures, pending, pathlib.Path(path).parent, incomplete)]
    unmeasured = [line for line in lines if not line.values and not line.open]
    named = " and ".join(f"{path}" for _, _, path in runs)
    verdicts, areas = [], {}
    for configuration, _, path in runs:
        verdict, found = read_report(pathlib.Path(path))
        areas |= found
        verdicts.append(f"{configuration.name} ended {verdict}" if verdict else
                        f"{configuration.name} has no report.json beside it, so its figures come from a design run and not a sign-off")
    origin = f"{label}, " if label else ""
    out = [
        "<!-- Generated by doc/datasheet.py (make datasheet) from the spec/values.csv of a sign-off run,",
        "     the limits in signoff/, the part files and signoff/pending. Do not edit by hand.",
        f"     {command} -->",
        "",
        "# Cuylo datasheet",
        "",
        "Cuylo is an 800 MHz spread-spectrum fractional-N clock generator on SKY130 (sky130A, 1.8 V +-5 %, "
        "-40 to 125 C). A type-II charge-pump loop of about 1 MHz bandwidth multiplies a 50 MHz reference to "
        "600 to 900 MHz, with a triangular down-spread of up to 0.5 % at 32 kHz. The logic calibrates the "
        "oscillator band and the pump current on every start and flags lock with a frequency-count detector "
        "that stays valid while spread is on.",
        "",
        f"Every figure below was read from {origin}{named}. In that run {' and '.join(verdicts)}. Each corner combines process, supply and temperature: "
        "tt is 27 C at 1.8 V, ss is 125 C at 1.71 V with high resistors and capacitors, and ff is -40 C at "
        "1.89 V with low resistors and capacitors. The Source column says whether a figure comes from the "
        "model, a schematic or the extracted layout. Only the oscillator is drawn, so every bench that holds "
        "it simulates its extraction, and the other blocks are schematics with estimated wire loads.",
        "",
        *([f"Note that this run gave no figure for {len(unmeasured)} rows that signoff/pending does not list "
           f"({', '.join(sorted({line.name for line in unmeasured}))}). They are marked not measured, and the "
           "datasheet was written with --incomplete.", ""] if unmeasured else []),
        "## Specifications",
        "",
        "Typical is the figure at tt. Min and max are taken over tt, ss and ff, or over the conditions that "
        "the row names.",
        "",
        *table(["Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Conditions"], specification_rows(lines)),
        "",
        "## Pins",
        "",
        "The analog top (circuits/cuylo_analog.spice) and the logic (rtl/cuylo_logic.sv) are joined by the "
        "code and flag buses. The system sees ref_clk, clk_out, rst_n, the APB port, lock and lol.",
        "",
        "### Analog top",
        "",
        *table(["Pin", "Direction", "Function"], analog),
        "",
        "### Logic",
        "",
        *table(["Pin", "Direction", "Function"], logic),
        "",
        "## Results by corner",
        "",
        "This table holds every row of the sign-off configurations, both the specification's and the project's "
        "own. A cell gives the worst figure at that corner, or the spread of the mismatch samples, and Run "
        "names the bench.",
        "",
        *table(["Row", "Limit", "tt", "ss", "ff", "Conditions", "Run", "Source", "Status"], full_rows(lines)),
        "",
    ]

    open_rows = list(dict.fromkeys(line.open for line in lines if line.open))
    other = [(key, reason) for key, reason in pending if len(key.split(":")) != 3 or key.split(":")[1] != "spec"]
    out += ["## Open items", ""]
    if open_rows or other:
        out += ["These rows and parts are not met or not built yet, and no release is cut while one stands.", ""]
        out += table(["Item", "Reason"], [[f"`{key}`", reason] for key, reason in open_rows]
                     + [[f"`{key}`", reason] for key, reason in other])
    else:
        out += ["No item is open."]
    out += [
        "",
        "## Registers",
        "",
        "The logic is programmed through the APB port, clocked by ref_clk. Every register is 16 bits wide at a "
        "word address, and addresses 0x08 to 0x3F read 0.",
        "",
        *register_table,
        "",
        "STATUS holds these bits:",
        "",
        *status_table,
        "",
        "## Calibration",
        "",
        "To start the clock, write DIV_INT, DIV_FRAC, SPREAD and LOCK_CFG, then write CTRL with start set. "
        "The sequencer enables the bias and the oscillator, searches the band, trims the pump current against "
        "the measured oscillator gain and closes the loop. Spread and drift tracking begin once lock is "
        "asserted. The drift tracking then steps the fine-tune DAC to keep vctrl inside its window while "
        "temperature moves.",
        "",
        "You must set start again when any of these occurs:",
        "",
        "- The supply has moved by more than 5 % from its value at the last calibration, because the pump "
        "current follows VDD and the oscillator gain does not.",
        "- A new divide word (N or fraction) or a new spread depth is wanted. Both are staged until start.",
        "- STATUS.band_fail or STATUS.gain_fail is set. The loop stays open with hold asserted, so check the "
        "divide word before the restart.",
        "- STATUS.track_limit is set. The fine-tune DAC has reached code 0 or 127 and tracking has stopped.",
        "- Lock is lost and does not return. After a loss of reference the codes are kept and the loop "
        "relocks by itself once the reference is back, within the relock time above. If lock stays low "
        "after that, restart.",
        "",
        "Start drops lock before any code changes and does not set lol.",
        "",
        "## Plots",
        "",
        "Each plot names on its face the run and the netlist that made it. `make plots` redraws them.",
        "",
    ]
    for name, caption in PLOTS:
        out += [f"### {caption}", "", f"![{caption}](plots/{name})", ""]
    for cell, area in sorted(areas.items()):
        out += [f"The drawn {cell} covers {area:,.0f} um2, as signoff's LVS reports it.", ""]
    return "\n".join(out).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the datasheet from a sign-off run")
    parser.add_argument("--run", action="append", required=True, metavar="CONFIG=VALUES",
                        help="a configuration and the spec/values.csv of its run; give one for each")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--label", default="", help="words naming the run, for example where it ran")
    parser.add_argument("--incomplete", action="store_true",
                        help="write rows that the run did not measure and signoff/pending does not list as not measured")
    args = parser.parse_args(argv)
    root = pathlib.Path(args.root).resolve()

    try:
        # read every input before writing
        pending = read_pending(root / args.pending)
        runs = []
        for pair in args.run:
            config, separator, values = pair.partition("=")
            if not separator:
                raise DatasheetError(f"--run takes CONFIG=VALUES, not {pair}")
            configuration = Configuration(root / config, root)
            print(f"datasheet: reading {values} for {config}", flush=True)
            runs.append((configuration, read_values(pathlib.Path(values), configuration), values))
        command = "doc/datasheet.py " + " ".join(f"--run {pair}" for pair in args.run) + " --incomplete" * args.incomplete
        command += f" --label '{args.label}'" * bool(args.label)
        text = render(runs, pending, root, command, args.incomplete, args.label)
    except DatasheetError as error:
        print(f"datasheet: {error}; nothing written", file=sys.stderr)
        return 1

    out = pathlib.Path(args.out)
    out.write_text(text)
    print(f"datasheet: wrote {out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
