#!/usr/bin/env python3
"""Phase-domain model bench"""

import importlib
import json
import math
import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent

# A bare "import model" made with benches/ ahead of the root on sys.path lands in this file.
# Hand the importer the model package instead, so the bench never shadows it.
if __name__ == "model":
    sys.path.insert(0, str(ROOT))
    del sys.modules["model"]
    sys.modules["model"] = importlib.import_module("model")

import numpy as np  # noqa: E402
from scipy.interpolate import CubicSpline  # noqa: E402

sys.path.insert(0, str(ROOT))

from benches import edges  # noqa: E402
from benches import spice  # noqa: E402
from benches import vmon_post  # noqa: E402
from model import linear, scenarios, spur, trim  # noqa: E402
from model import params as model_params  # noqa: E402

# Lines printed from this bench's threads never run together
print = spice.locked_print  # noqa: A001

REF_HZ = 50e6
TARGETS = {600e6: 12, 800e6: 16, 900e6: 18}
SPUR_TARGET_HZ = 800e6
VTUNE_POINTS = (0.50, 0.64, 0.78, 0.92, 1.06, 1.20)
WINDOW_MIDDLE_V = 0.85
FINE_CODES = (0, 32, 64, 96, 127)
FINE_MIDDLE = 64
FINE_BAND = 8
READ_EDGE = 10
RETRIED = ("t_first", "t_last")
BANDS = 16
CODES = 8
PUMP_POINTS = (0.50, 0.85, 1.20)
WINDOW_BOUNDS_NS = (2.5, 5.0, 7.5, 10.0)
SPUR_OFFSETS = (-100e-12, 0.0, 100e-12)
SPUR_CYCLES = 6
DIVIDER_PERIODS_PS = (1250.0, 1750.0)
DIVIDER_RATIO = 8
DIVIDER_EDGES = 3
DIVIDER_WARM_UP = 20e-9
WINDOW_BRACKET = 1.5e-9
WINDOW_STEPS = 5
VMON_FRACTIONS = (0.65 / 1.8, 1.05 / 1.8)
FIRST_EDGE = 5e-9
EDGE = 80e-12
SOURCE_OHMS = "10k"

DIODE_LOADS = {
    "ib_vco": "xdl_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    "ib_cp": "xdl_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    "ib_wd": "xdl_wd ib_wd ib_wd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    "icp_ref": "xdl_icp icp_ref icp_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    "iwd_ref": "xdl_iwd iwd_ref iwd_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
}

GATE_LOAD = """
.subckt model_gate_load a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw y vss 1f
.ends model_gate_load
"""

# Divider clock input as a gate load, as in the oscillator bench
CLOCK_LOAD = """
xclk_load_p clk_load clk_div vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xclk_load_n clk_load clk_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cclk_wire clk_div 0 5f
cclk_out clk_out 0 200f
"""


class ModelError(RuntimeError):
    pass


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def sources(levels, vdd):
    """Static logic inputs, each behind a source resistance; levels are 0 or 1."""
    lines = []
    for net, level in levels.items():
        lines.append(f"v_{net} {net}_src 0 {vdd * level:.4g}")
        lines.append(f"r_{net} {net}_src {net} {SOURCE_OHMS}")
    return "\n".join(lines)


def alter_bits(prefix, value, width, vdd):
    return "\n".join(f"alter v_{prefix}{k} dc = {vdd * bit:.4g}" for k, bit in enumerate(bits(value, width)))


def head(title, settings, extra="", method="trap"):
    return (f"* {title}\n.include {settings['header']}\n.include {settings['netlist']}\n"
            f"{GATE_LOAD}\n.options method={method} {extra}\nvsup vdd 0 {settings['vdd']}\n")


def subckt_ports(netlist_text, name):
    """Port list of a subcircuit in the netlist, or None when it is absent."""
    lines = netlist_text.splitlines()
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for following in lines[k + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return [port for port in ports if "=" not in port]
    return None


def vco_instance(name, vtune, has_fine):
    fine = " ".join(f"fine{k}" for k in range(7)) + " " if has_fine else ""
    return f"{name} {vtune} ib_vco en settle b0 b1 b2 b3 {fine}outp outn vdd 0 vco"


def bias_block(used):
    """Bias block with diode loads on the outputs that no block of the deck takes."""
    lines = ["xbias en ib_vco ib_cp ib_wd icp_ref iwd_ref vdd 0 bias"]
    lines += [load for net, load in DIODE_LOADS.items() if net not in used]
    return "\n".join(lines)


# Oscillator tuning tables

def tuning_deck(settings, has_fine, bands=range(BANDS), vtune_points=VTUNE_POINTS, fine_codes=FINE_CODES):
    vdd = settings["vdd"]
    levels = {"en": 1, "settle": 1}
    levels.update({f"b{k}": 0 for k in range(4)})
    if has_fine:
        levels.update({f"fine{k}": bit for k, bit in enumerate(bits(FINE_MIDDLE, 7))})
    half = vdd / 2
    bands = list(bands)
    # Start lower when the fastest band is skipped, to avoid the retry at three times the time
    control = ["set f_low = " + ("0.5e9" if not bands or bands[0] == 0 else "0.3e9"), "set f_up = 2.5e9"]

    def point(label):
        # Read four periods from the tenth edge with settle held, because the ring's start kicks the
        # filtered gates. Retry once with three times the time.
        return f"""
let tstop = {READ_EDGE + 6} / $f_stop + 0.5e-9
let tmax = 1 / (50 * $f_up)
tran $&tmax $&tstop 0 $&tmax
let t_first = -1
let t_last = -1
meas tran t_first when v(clk_out)={half:.4g} rise={READ_EDGE}
meas tran t_last when v(clk_out)={half:.4g} rise={READ_EDGE + 4}
if t_last <= t_first or t_first <= 0
  let tstop = {3 * (READ_EDGE + 6)} / $f_low + 1.5e-9
  let tmax = 1 / (50 * $f_up)
  tran $&tmax $&tstop 0 $&tmax
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(clk_out)={half:.4g} rise={READ_EDGE}
  meas tran t_last when v(clk_out)={half:.4g} rise={READ_EDGE + 4}
end
if t_last > t_first and t_first > 0
  let freq = 4 / (t_last - t_first)
  echo "{label} $&freq"
  let f_next = 1.3 * freq
  set f_up = "$&f_next"
  set f_here = "$&freq"
  set f_stop = "$&freq"
else
  echo "{label} failed"
end
destroy all"""

    previous = None
    for band in bands:
        # Start a band that follows a skipped one lower again, a factor of 0.75 for each band skipped
        if previous is not None and band > previous + 1:
            control.append(f"let f_next_low = {0.75 ** (band - previous - 1):.6g} * $f_low")
            control.append("set f_low = \"$&f_next_low\"")
        previous = band
        control.append(alter_bits("b", band, 4, vdd))
        # The stop time's lower bound starts at the band's and then follows the last reading,
        # since the frequency rises with vtune
        control.append("set f_stop = \"$f_low\"")
        for k, vtune in enumerate(vtune_points):
            control.append(f"alter vt dc = {vtune}")
            control.append(point(f"tune {band} {vtune}"))
            if k == 0:
                control.append("set f_band = \"$f_here\"")
                control.append("set f_low = \"$f_here\"")
                if band == FINE_BAND and has_fine and fine_codes:
                    control.append("set f_fine_stop = \"$f_here\"")
        # Start the next, slower band below this band's lowest frequency
        control.append("let f_next_low = 0.75 * $f_band")
        control.append("let f_next_up = 1.1 * $f_band")
        control.append("set f_low = \"$&f_next_low\"")
        control.append("set f_up = \"$&f_next_up\"")

    if has_fine and fine_codes:
        control.append(alter_bits("b", FINE_BAND, 4, vdd))
        control.append(f"alter vt dc = {WINDOW_MIDDLE_V}")
        control.append("set f_low = 0.3e9")
        control.append("set f_up = 2.5e9")
        # Stop the first code's run by the fine band's reading at its lowest vtune, and each later,
        # faster code's by the code before it. The time step keeps its 2.5 GHz bound, so every
        # reading stays as it was, and a missed edge still retries from f_low.
        if FINE_BAND in bands:
            control.append("set f_stop = \"$f_fine_stop\"")
        else:
            control.append("set f_stop = \"$f_low\"")
        for code in fine_codes:
            control.append(alter_bits("fine", code, 7, vdd))
            control.append(point(f"fine {code}"))
            control.append("set f_up = 2.5e9")

    return head("oscillator tuning tables", settings) + f"""
{sources(levels, vdd)}
vt vt_src 0 {WINDOW_MIDDLE_V}
rt vt_src vtune 20k
{bias_block({"ib_vco"})}
{vco_instance("xvco", "vtune", has_fine)}
xbuf outp outn clk_div clk_out vdd 0 vcobuf
{CLOCK_LOAD}
.ic v(outp)=0 v(outn)={vdd}
.control
{chr(10).join(control)}
.endc
.end
"""


def parse_tuning(log_text, has_fine, bands=range(BANDS), vtune_points=VTUNE_POINTS, fine_codes=FINE_CODES):
    """Frequency table [band][vtune point] and the fine scale from the tuning log.

    Rows of bands outside bands stay NaN, and a line for such a band or another point is an error.
    """
    columns = [round(float(vtune), 3) for vtune in vtune_points]
    bands = list(bands)
    table = np.full((BANDS, len(columns)), np.nan)
    fine = {}
    for line in log_text.splitlines():
        words = line.split()
        if not words or words[0] not in ("tune", "fine"):
            continue
        if words[-1] == "failed":
            raise ModelError(f"the oscillator gave no frequency at: {line.strip()}")
        try:
            if words[0] == "tune" and len(words) == 4:
                band, column = int(words[1]), columns.index(round(float(words[2]), 3))
                if band not in bands:
                    raise ValueError(f"band {band} was not asked for")
                table[band, column] = float(words[3])
            elif words[0] == "fine" and len(words) == 3:
                fine[int(words[1])] = float(words[2])
            else:
                raise ValueError("wrong field count")
        except (ValueError, IndexError) as error:
            raise ModelError(f"unparsed tuning line '{line.strip()}': {error}") from error
    measured = table[bands]
    if not np.all(np.isfinite(measured)) or np.any(measured <= 0):
        missing = [(bands[b], columns[v]) for b, v in zip(*np.nonzero(~np.isfinite(measured)))]
        raise ModelError(f"tuning points missing: {missing[:6]}")
    if np.any(np.diff(measured, axis=1) <= 0):
        raise ModelError("a band does not tune upward with vtune")
    if has_fine and sorted(fine) != sorted(fine_codes):
        raise ModelError(f"fine codes measured {sorted(fine)}, expected {sorted(fine_codes)}")
    return table, fine


# Pump, filter, taps and drift monitor

def pump_sides(vdd, label):
    """Control lines that print 'pump LABEL SOURCE SINK': the current into vheld with up on, then out with dn on."""
    return f"""alter v_up dc = {vdd}
alter v_upb dc = 0
alter v_dn dc = 0
alter v_dnb dc = {vdd}
op
let source_a = i(vheld)
set source_text = "$&source_a"
alter v_up dc = 0
alter v_upb dc = {vdd}
alter v_dn dc = {vdd}
alter v_dnb dc = 0
op
let sink_a = -i(vheld)
echo "pump {label} $source_text $&sink_a"
destroy all"""


def static_levels(has_fine, oscillator=True):
    """Static logic inputs of the pump and filter deck: enabled, pump and switches off, band and fine in the middle."""
    levels = {"en": 1, "settle": 0, "hold": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1,
              "fa0": 0, "fa1": 0, "fh0": 0, "fh1": 0}
    levels.update({f"cp{k}": 0 for k in range(3)})
    if not oscillator:
        del levels["settle"]
        return levels
    levels.update({f"b{k}": bit for k, bit in enumerate(bits(FINE_BAND, 4))})
    if has_fine:
        levels.update({f"fine{k}": bit for k, bit in enumerate(bits(FINE_MIDDLE, 7))})
    return levels


def static_circuit(vdd, has_fine, oscillator=True):
    """The pump into a held node, and the filter driven at vctrl with the oscillator on vtune.

    vctrl is biased at the window middle through 1 GOhm and carries an AC current source.
    Without the oscillator, vtune is loaded by the filter alone and the bias's oscillator
    output by a diode.
    """
    ring = f"""
{vco_instance("xvco", "vtune", has_fine)}
xoutp_load outp vdd 0 model_gate_load
xoutn_load outn vdd 0 model_gate_load""" if oscillator else ""
    return f"""{sources(static_levels(has_fine, oscillator), vdd)}
{bias_block({"ib_cp", "icp_ref", "ib_vco"} if oscillator else {"ib_cp", "icp_ref"})}
xcp up upb dn dnb hold cp0 cp1 cp2 icp_ref ib_cp vheld vdd 0 cp
vheld vheld 0 0.85
xlpf_held vheld vtune_held fh0 fh1 vdd 0 lpf
vbias vbias 0 {WINDOW_MIDDLE_V}
rbias vbias vctrl 1e9
iac 0 vctrl dc 0 ac 1
xlpf vctrl vtune fa0 fa1 vdd 0 lpf{ring}"""


def static_deck(settings, has_fine, codes=range(CODES), leakage=True, taps=True, oscillator=True, pump_at=None):
    """Pump currents, leakage, force taps and, with the oscillator, the filter's AC response.

    The operating points read nothing at vtune, and the oscillator's vtune input is a gate, so
    they can run without it instead of solving the stopped ring again at each of them.
    pump_at is the (code, held level) at which the pump is left for the AC run.
    """
    vdd = settings["vdd"]
    control = []

    # Pump current of each code on each side, at three control voltages
    for code in codes:
        control.append(alter_bits("cp", code, 3, vdd))
        for level in PUMP_POINTS:
            control.append(f"alter vheld dc = {level}\n" + pump_sides(vdd, f"{code} {level}"))
    control.append(f"alter v_dn dc = 0\nalter v_dnb dc = {vdd}\nalter v_hold dc = {vdd}")

    # Leakage into vctrl with hold, pump and filter switches off
    if leakage:
        for level in PUMP_POINTS:
            control.append(f"alter vheld dc = {level}\nop\nlet leak_a = i(vheld)\n"
                           f"echo \"leak {level} $&leak_a\"\ndestroy all")
    control.append("alter v_hold dc = 0")

    # Force taps
    if taps:
        for tap in (1, 2, 3):
            control.append(alter_bits("fa", tap, 2, vdd))
            control.append(f"op\nlet tap_v = v(vctrl)\necho \"tap {tap} $&tap_v\"\ndestroy all")
        control.append(alter_bits("fa", 0, 2, vdd))

    # Filter impedance at vctrl and transimpedance to vtune, oscillator attached
    if pump_at is not None:
        control.append(alter_bits("cp", pump_at[0], 3, vdd) + f"\nalter vheld dc = {pump_at[1]}")
    if oscillator:
        control.append("ac dec 40 10k 100meg\nwrdata model_filter.txt v(vctrl) v(vtune)\ndestroy all")

    return head("pump, filter and taps", settings) + f"""
{static_circuit(vdd, has_fine, oscillator)}
.control
{chr(10).join(control)}
.endc
.end
"""


def parse_static(log_text, codes=range(CODES), leakage=True):
    pump, leak, taps = {}, {}, {}
    for line in log_text.splitlines():
        words = line.split()
        if not words or words[0] not in ("pump", "leak", "tap"):
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError as error:
            raise ModelError(f"unparsed line '{line.strip()}'") from error
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"non-number in '{line.strip()}'")
        if words[0] == "pump" and len(values) == 4:
            pump[(int(values[0]), round(values[1], 3))] = (values[2], values[3])
        elif words[0] == "leak" and len(values) == 2:
            leak[round(values[0], 3)] = values[1]
        elif words[0] == "tap" and len(values) == 2:
            taps[int(values[0])] = values[1]
        else:
            raise ModelError(f"wrong field count in '{line.strip()}'")
    wanted = {(code, level) for code in codes for level in PUMP_POINTS}
    if set(pump) != wanted:
        raise ModelError(f"pump points missing: {sorted(wanted - set(pump))}, "
                         f"not asked for: {sorted(set(pump) - wanted)}")
    if set(leak) != (set(PUMP_POINTS) if leakage else set()):
        raise ModelError(f"leakage points found {sorted(leak)}")
    if sorted(taps) != [1, 2, 3]:
        raise ModelError(f"taps found {sorted(taps)}")
    for (code, level), (source, sink) in pump.items():
        if source <= 0 or sink <= 0:
            raise ModelError(f"code {code} at {level} V: a pump side has the wrong sign")
    if not taps[1] < taps[2] < taps[3]:
        raise ModelError(f"taps out of order: {taps}")
    return pump, leak, [taps[1], taps[2], taps[3]]


def vmon_deck(settings):
    """vctrl through C2 and 2 kOhm, crossing each threshold at 2 mV/us up and then down."""
    vdd = settings["vdd"]
    scale = vdd / 1.8
    points = [(0, 0.50), (5, 0.50), (6, 0.625), (31, 0.675), (33, 1.025), (58, 1.075), (60, 1.20),
              (62, 1.075), (87, 1.025), (89, 0.675), (114, 0.625), (116, 0.50)]
    ramp = " ".join(f"{time}u {level * scale:.5f}" for time, level in points)
    return head("drift monitor thresholds", settings, method="gear") + f"""
{sources({"en": 1}, vdd)}
vramp ramp 0 pwl({ramp})
rramp ramp vctrl 2k
xc2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xvmon vctrl en vlow vhigh vdd 0 vmon
xvlow_load vlow vdd 0 model_gate_load
xvhigh_load vhigh vdd 0 model_gate_load
cw_vlow vlow 0 10f
cw_vhigh vhigh 0 10f
.control
tran 10n {points[-1][0]}u 0 10n
wrdata model_vmon.txt v(vctrl) v(vlow) v(vhigh)
.endc
.end
"""


def vmon_thresholds(path, vdd):
    """Each output's trip points on the way up and down, averaged over the hysteresis."""
    time, (vctrl, vlow, vhigh) = read_waves(path, 3)
    result = {}
    # vlow falls as vctrl rises through the low threshold; vhigh rises at the high one
    for name, output, first in (("low_v", vlow, "fall"), ("high_v", vhigh, "rise")):
        try:
            trips = vmon_post.trip_points(time, vctrl, output, vdd, first, ramps=(2e-6, time[-1] + 1e-9))
        except spice.BenchError as error:
            raise ModelError(f"vmon {name}: {error}") from error
        result[name] = float(np.mean([level for _, level in trips]))
    if not result["low_v"] < result["high_v"]:
        raise ModelError(f"vmon thresholds out of order: {result}")
    return result


def read_ac(path):
    """Frequency and complex v(vctrl), v(vtune) from an ngspice wrdata of an AC run."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 6 or data.shape[0] < 10:
        raise ModelError(f"{path} has shape {data.shape}, expected 6 columns")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path} holds non-numbers")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]


def fitted_filter(f, z_vctrl, z_vtune, f_max_hz=REF_HZ / 2):
    """R1, C1, C2, R3 and C3 fitted to an AC run (as read_ac returns it) up to half the reference frequency.

    The sampled loop works below half the reference. Above it the oscillator's tuning input
    is no longer a plain capacitance at vtune (its gate and channel resistance show near
    100 MHz), which the five-element network cannot follow, so those points are left out.
    """
    band = f <= f_max_hz
    if np.count_nonzero(band) < 10:
        raise ModelError(f"fewer than ten AC points up to {f_max_hz / 1e6:.0f} MHz")
    try:
        return linear.fit_filter(f[band], z_vctrl[band], z_vtune[band])
    except ValueError as error:
        raise ModelError(str(error)) from error


# Window bound, divider delay, bias settling and force

def window_deck(settings):
    """Bound of each code: a long pulse gives an upper bound, then bisection on the pulse width."""
    vdd = settings["vdd"]
    levels = {"en": 1, "dn": 0}
    control = ["op", "destroy all"]
    control += [f"let {name} = {value}" for name, value in
                (("high", 0), ("low", 0), ("low_start", 0), ("middle", 0), ("level", -1),
                 ("step", 0), ("stop", 0))]
    for code, nominal in enumerate(WINDOW_BOUNDS_NS):
        long_pulse = 2.2 * nominal * 1e-9
        control.append(f"""alterparam wd0_level = {vdd * (code & 1)}
alterparam wd1_level = {vdd * (code >> 1)}
alterparam width = {long_pulse:.4g}
reset
tran 20p {FIRST_EDGE + long_pulse + 2e-9:.4g}
meas tran t_in when v(up)={vdd / 2:.4g} rise=1
meas tran t_late when v(late)={vdd / 2:.4g} rise=1 td=4.5n
let high = t_late - t_in
destroy all
let low = high - {WINDOW_BRACKET:.4g}
let low_start = low
let step = 0
while step < {WINDOW_STEPS}
  let middle = (low + high) / 2
  alterparam width = $&middle
  reset
  let stop = {FIRST_EDGE + 6e-9:.4g} + middle
  tran 20p $&stop
  let level = v(late)[length(time) - 1]
  destroy all
  if level > {vdd / 2:.4g}
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
if low > low_start and high > low
  echo "bound {code} $&low $&high"
else
  echo "bound {code} failed"
end""")

    return head("window bound", settings) + f"""
.param width=5n wd0_level=0 wd1_level=0
{sources(levels, vdd)}
v_wd0 wd0_src 0 {{wd0_level}}
r_wd0 wd0_src wd0 {SOURCE_OHMS}
v_wd1 wd1_src 0 {{wd1_level}}
r_wd1 wd1_src wd1 {SOURCE_OHMS}
{bias_block({"ib_wd", "iwd_ref"})}
vup up_src 0 pulse(0 {vdd} {FIRST_EDGE} {EDGE} {EDGE} {{width}} 100n)
rup up_src up 2k
vclr clr_src 0 pwl(0 0 1n 0 1.08n {vdd} 3n {vdd} 3.08n 0)
rclr clr_src late_clr 2k
xwindow up dn late_clr wd0 wd1 iwd_ref ib_wd late vdd 0 window
xlate_load late vdd 0 model_gate_load
cw_up up 0 4f
cw_dn dn 0 4f
.control
{chr(10).join(control)}
.endc
.end
"""


def divider_deck(settings):
    vdd = settings["vdd"]
    levels = {"realign": 0}
    levels.update({f"n{k}": bit for k, bit in enumerate(bits(DIVIDER_RATIO, 5))})
    control = []
    for period in DIVIDER_PERIODS_PS:
        control.append(f"""alterparam clk_period = {period * 1e-12:.6g}
reset
tran 5p {DIVIDER_WARM_UP + (DIVIDER_EDGES + 1) * DIVIDER_RATIO * period * 1e-12:.4g} 0 {period / 40 * 1e-12:.4g}
wrdata model_divider_{int(period)}.txt v(clk) v(fb)
destroy all""")
    return head("divider delay", settings) + f"""
.param clk_period=1.25n
{sources(levels, vdd)}
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p {{clk_period / 2 - 50e-12}} {{clk_period}})
* Toggle ref from the start, because the realign registers can park the divider until a reference edge
vref ref_src 0 pulse({vdd} 0 1n {EDGE} {EDGE} {1 / REF_HZ / 2 - EDGE:.4g} {1 / REF_HZ:.4g})
rref ref_src ref 2k
rclk clk_src clk_in 2k
xclk1n clk_mid clk_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk1p clk_mid clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclk2n clk clk_mid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclk2p clk clk_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdivider clk ref realign n0 n1 n2 n3 n4 fb vdd 0 divider
xfb_load1 fb vdd 0 model_gate_load
xfb_load2 fb vdd 0 model_gate_load
xfb_load3 fb vdd 0 model_gate_load
.control
{chr(10).join(control)}
.endc
.end
"""


def parse_bounds(log_text):
    """Bound of each code, the middle of the last bisection step."""
    bounds = {}
    for line in log_text.splitlines():
        words = line.split()
        if not words or words[0] != "bound":
            continue
        if words[-1] == "failed" or len(words) != 4:
            raise ModelError(f"window bound not measured: {line.strip()}")
        low, high = float(words[2]), float(words[3])
        if not 0 < low < high:
            raise ModelError(f"window bound bracket out of order: {line.strip()}")
        bounds[int(words[1])] = 0.5 * (low + high)
    if sorted(bounds) != list(range(4)):
        raise ModelError(f"window bounds found for codes {sorted(bounds)}")
    return [bounds[code] for code in range(4)]


def read_waves(path, count):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 * count or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise ModelError(f"{path} has shape {data.shape} or non-numbers, expected {2 * count} columns")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def clock_to_output(clock_edges, output_edges, after=0.0):
    """Delay of each output edge after the latest clock edge before it, median of those after warm-up."""
    delays = []
    for edge in output_edges[output_edges > after]:
        before = clock_edges[clock_edges < edge]
        if before.size:
            delays.append(edge - before[-1])
    if len(delays) < 2:
        raise ModelError("too few divider output edges")
    return float(np.median(delays))


def resolve_delay(phases, periods, most=2, tolerance=50e-12):
    """Delay consistent with its remainders at two clock periods, the smallest that agrees."""
    (phase_a, phase_b), (period_a, period_b) = phases, periods
    best = None
    for whole_a in range(most):
        for whole_b in range(most):
            delay_a = phase_a + whole_a * period_a
            delay_b = phase_b + whole_b * period_b
            error = abs(delay_a - delay_b)
            if best is None or error < best[0] - 1e-12:
                best = (error, 0.5 * (delay_a + delay_b))
    if best[0] > tolerance:
        raise ModelError(f"the divider delay does not agree at the two clock rates ({best[0] * 1e12:.0f} ps)")
    return best[1]


def settle_deck(settings):
    vdd = settings["vdd"]
    step = 0.2e-6
    # Gear integration, because trapezoidal steps ring on the meter currents after the start-up edge
    return head("bias start-up and force settling", settings, method="gear") + f"""
ven en_src 0 pwl(0 0 {step} 0 {step + 100e-12} {vdd})
ren en_src en 10k
xbias en ib_vco ib_cp ib_wd icp_ref iwd_ref vdd 0 bias
vm_vco ib_vco m_vco 0
vm_cp ib_cp m_cp 0
vm_wd ib_wd m_wd 0
vm_icp icp_ref m_icp 0
vm_iwd iwd_ref m_iwd 0
xdl_vco m_vco m_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdl_cp m_cp m_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdl_wd m_wd m_wd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdl_icp m_icp m_icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdl_iwd m_iwd m_iwd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vf0 f0_src 0 {vdd}
rf0 f0_src force0 2k
vf1 f1_src 0 pwl(0 0 {step} 0 {step + 100e-12} {vdd})
rf1 f1_src force1 2k
xlpf vctrl vtune force0 force1 vdd 0 lpf
xvtune_load 0 vtune 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.control
tran 2n 4u 0 2n
wrdata model_settle.txt v(en) i(vm_vco) i(vm_cp) i(vm_wd) i(vm_icp) i(vm_iwd) v(force1) v(vctrl) v(xlpf.nc1)
.endc
.end
"""


def settle_time(time, signal, start, band, final_window=0.5e-6):
    """Time after start at which the signal enters and stays within band of its final value."""
    final = np.mean(signal[time >= time[-1] - final_window])
    outside = np.abs(signal - final) > band
    if outside[-1]:
        raise ModelError("a signal is still moving at the end of the settling run")
    last = np.nonzero(outside & (time > start))[0]
    return (time[last[-1] + 1] - start if last.size else 0.0), final


def settle_figures(path, vdd):
    time, (en, *rest) = read_waves(path, 9)
    currents, force, vctrl, node_c1 = rest[:5], rest[5], rest[6], rest[7]
    start = edges.rising_edges(time, en, vdd / 2)
    if start.size != 1:
        raise ModelError("en does not rise once in the settling run")
    bias = []
    for current in currents:
        final = np.mean(current[time >= time[-1] - 0.5e-6])
        if final <= 0:
            raise ModelError("a bias output carries no current")
        bias.append(settle_time(time, current, start[0], 0.02 * final)[0])

    # Force: the C1 node's time to 1 - 1/e of its step stands for the force time constant
    edge = edges.rising_edges(time, force, vdd / 2)
    if edge.size != 1:
        raise ModelError("force does not rise once in the settling run")
    before = float(np.interp(edge[0], time, node_c1))
    final = float(np.mean(node_c1[time >= time[-1] - 0.5e-6]))
    if final - before < 0.2:
        raise ModelError(f"the C1 node moves only {final - before:.3f} V on the force step")
    target = before + (1 - math.exp(-1)) * (final - before)
    crossing = edges.rising_edges(time[time > edge[0]], node_c1[time > edge[0]], target)
    if crossing.size == 0:
        raise ModelError("the C1 node never reaches 63 % of its force step")
    settle_c1, _ = settle_time(time, node_c1, edge[0], 0.01 * (final - before))
    settle_vctrl, _ = settle_time(time, vctrl, edge[0], 0.01 * (final - before))
    return {"bias_settle_s": max(bias), "force_tau_s": float(crossing[0] - edge[0]),
            "force_settle_s": max(settle_c1, settle_vctrl)}


# Oscillator start-up

STARTUP_FIGURES = {"en_us": "oscillator_start_s", "fine_us": "oscillator_fine_settle_s",
                   "release_pct": "oscillator_release_step"}


def startup_parameters(figures):
    """Model parameters from the start-up runs' figures (en_us, fine_us, signed release_pct)."""
    if not isinstance(figures, dict):
        raise ModelError(f"the startup figures are not a table: {figures!r}")
    result = {}
    for name, key in STARTUP_FIGURES.items():
        value = figures.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"the start-up runs gave no number for {name}: {value!r}")
        if name != "release_pct" and value <= 0:
            raise ModelError(f"startup {name} must be positive, found {value}")
        result[key] = float(value) * (1e-6 if name.endswith("_us") else 1e-2)
    return result


def oscillator_startup(settings, folder, reported):
    """The model's parameters from the start-up runs.

    Each figure is appended to reported as it comes, for the caller to print for the start-up
    rows, so the fine run's figures are kept when the en run is undecided; this runs beside the
    bench's other readings, so it prints no figure itself. The filtered-node check runs at the
    corners that the startup module names.
    """
    try:
        from benches import startup
    except ImportError as error:
        raise ModelError(f"the oscillator's start-up needs benches/startup.py: {error}") from error

    def report(name, value):
        reported.append((name, value))

    figures = startup.measure(settings, folder, report=report)
    return startup_parameters(figures)


def print_startup(reported):
    """Print the start-up figures in the units of the rows."""
    from benches import startup
    for name, value in reported:
        startup.print_figure(name, value, prefix="startup_")


# Detector and pump in lock

def offsets_pwl(offsets, vdd):
    """fb as a train of 50 MHz pulses, each delayed by its own offset (positive lags)."""
    period = 1 / REF_HZ
    points = ["0 0"]
    for k, offset in enumerate(offsets):
        start = FIRST_EDGE + k * period + offset
        points += [f"{start:.6g} 0", f"{start + EDGE:.6g} {vdd}",
                   f"{start + period / 2:.6g} {vdd}", f"{start + period / 2 + EDGE:.6g} 0"]
    return "pwl(" + " ".join(points) + ")"


def lock_deck(settings, name, code, vtune, offsets):
    vdd = settings["vdd"]
    period = 1 / REF_HZ
    levels = {"en": 1, "hold": 0, "late_clr": 0, "wd0": 1, "wd1": 0, "f0": 0, "f1": 0}
    levels.update({f"cp{k}": bit for k, bit in enumerate(bits(code, 3))})
    stop = FIRST_EDGE + len(offsets) * period - 2e-9
    return head(f"detector and pump in lock, {name}", settings, "reltol=1e-4 chgtol=1e-17") + f"""
{sources(levels, vdd)}
{bias_block({"ib_cp", "icp_ref", "ib_wd", "iwd_ref"})}
vref ref_src 0 pulse(0 {vdd} {FIRST_EDGE} {EDGE} {EDGE} {period / 2 - EDGE:.6g} {period:.6g})
rref ref_src ref 2k
vfb fb_src 0 {offsets_pwl(offsets, vdd)}
rfb fb_src fb 2k
cw_ref ref 0 8f
cw_fb fb 0 8f
xpfd ref fb hold up upb dn dnb vdd 0 pfd
xcp up upb dn dnb hold cp0 cp1 cp2 icp_ref ib_cp vheld vdd 0 cp
xwindow up dn late_clr wd0 wd1 iwd_ref ib_wd late vdd 0 window
xlate_load late vdd 0 model_gate_load
vheld vheld 0 {vtune:.5g}
xlpf vheld vtune_held f0 f1 vdd 0 lpf
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f
.control
tran 5p {stop:.6g} 0 50p
wrdata {name}.txt i(vheld) v(up) v(dn) v(ref)
.endc
.end
"""


def cycle_charges(time, current, count):
    """Charge into the held node in each reference cycle, from 5 ns before its edge."""
    period = 1 / REF_HZ
    charges = []
    for k in range(count):
        start = FIRST_EDGE + k * period - 5e-9
        inside = (time >= max(start, 0)) & (time <= start + period)
        if np.count_nonzero(inside) < 10:
            raise ModelError(f"cycle {k} has too few samples")
        charges.append(float(np.trapezoid(current[inside], time[inside])))
    return charges


def reset_delay(time, up, down, vdd, cycle):
    """Overlap of up and dn around the reference edge of one cycle."""
    period = 1 / REF_HZ
    window = (time > FIRST_EDGE + cycle * period - 5e-9) & (time < FIRST_EDGE + cycle * period + 5e-9)
    t = time[window]
    up_rise, down_rise = edges.rising_edges(t, up[window], vdd / 2), edges.rising_edges(t, down[window], vdd / 2)
    up_fall = edges.crossings(t, up[window], vdd / 2, rising=False)
    down_fall = edges.crossings(t, down[window], vdd / 2, rising=False)
    if min(up_rise.size, down_rise.size, up_fall.size, down_fall.size) != 1:
        raise ModelError(f"up and dn do not pulse once in cycle {cycle}")
    return float(min(up_fall[0], down_fall[0]) - max(up_rise[0], down_rise[0]))


# Model figures

def spline_of(table, band):
    return CubicSpline(VTUNE_POINTS, table[band])


def tuning_voltage(table, band, target_hz):
    curve = spline_of(table, band)
    if not table[band, 0] <= target_hz <= table[band, -1]:
        raise ModelError(f"{target_hz / 1e6:.0f} MHz lies outside band {band} "
                         f"({table[band, 0] / 1e6:.0f} to {table[band, -1] / 1e6:.0f} MHz) in the window")
    grid = np.linspace(VTUNE_POINTS[0], VTUNE_POINTS[-1], 7001)
    vtune = float(np.interp(target_hz, curve(grid), grid))
    return vtune, float(curve(vtune, 1))


def pump_current(pump, code, vtune):
    levels = list(PUMP_POINTS)
    means = [0.5 * sum(pump[(code, level)]) for level in levels]
    return float(np.interp(vtune, levels, means))


def calibrate(table, taps, target_hz, n):
    """Band and pump code as the logic picks them, counting from the tuning tables."""
    curves = {}

    def frequency_at(band, vtune):
        if band not in curves:
            curves[band] = spline_of(table, band)
        return float(curves[band](vtune))

    return calibrate_from(frequency_at, taps, target_hz, n)


def calibrate_from(frequency_at, taps, target_hz, n):
    """Band and pump code as the logic picks them, from frequency_at(band, vtune) in Hz.

    The band search asks for the middle tap of each band it visits, and the gain trim for the
    low and high taps of the band it keeps.
    """
    band, _ = trim.band_search(lambda b: trim.count(frequency_at(b, taps[1]), trim.BAND_GATE_CYCLES), n)
    code, fail, count_low, count_high = trim.trim(frequency_at(band, taps[0]), frequency_at(band, taps[2]), n)
    if fail:
        print(f"  gain_fail at N = {n}: counts {count_low} and {count_high} in band {band}", flush=True)
    return band, code, count_low, count_high


def loop_at(params, table, pump, target_hz, n, code=None, gain=1.0):
    """Loop figures after the calibration, with the pump current scaled by gain."""
    band, trimmed, count_low, count_high = calibrate(table, params["taps"], target_hz, n)
    code = trimmed if code is None else code
    vtune, kvco = tuning_voltage(table, band, target_hz)
    icp = pump_current(pump, code, vtune)
    figures = linear.loop_figures(icp, kvco, n, params["filter"], gain=gain)
    figures.update({"band": band, "code": code, "counts": (count_low, count_high),
                    "vtune": vtune, "kvco": kvco, "icp": icp})
    return figures


def worst(values, pick):
    """min or max of a dict of figures, with the key that gave it."""
    key = pick(values, key=values.get)
    return values[key], key


def check_params(params):
    """Every value finite and positive where it must be, before anything uses the file."""
    def walk(value, path):
        if isinstance(value, dict):
            for key, item in value.items():
                walk(item, f"{path}.{key}")
        elif isinstance(value, list):
            if not value:
                raise ModelError(f"{path} is empty")
            for k, item in enumerate(value):
                walk(item, f"{path}[{k}]")
        elif isinstance(value, (int, float)) and not isinstance(value, bool):
            if not math.isfinite(value):
                raise ModelError(f"{path} is not finite")
        elif not isinstance(value, str):
            raise ModelError(f"{path} has an unexpected type")

    walk(params, "params")
    for key in ("r1", "c1", "c2", "r3", "c3"):
        if params["filter"][key] <= 0:
            raise ModelError(f"filter {key} is not positive")
    if any(current <= 0 for current in params["icp"]) or len(params["icp"]) != CODES:
        raise ModelError("pump currents must be eight positive values")


def emit(name, value):
    """Print a figure as soon as it is known, in the form signoff reads."""
    print(f"{name} = {value:.6g}", flush=True)


def write_params(params, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(params, indent=1) + "\n")
    print(f"parameters written to {path}", flush=True)


def main():
    settings = spice.environment()
    vdd, folder, corner = settings["vdd"], settings["dir"], settings["corner"]
    netlist_text = pathlib.Path(settings["netlist"]).read_text()
    vco_ports = subckt_ports(netlist_text, "vco")
    if vco_ports is None:
        raise ModelError("the netlist has no vco subcircuit")
    has_fine = "fine0" in vco_ports
    has_vmon = subckt_ports(netlist_text, "vmon") is not None
    print(f"model bench at {corner}, VDD {vdd} V, temperature {os.environ.get('SIGNOFF_TEMP', '?')} C",
          flush=True)

    # Measure the tuning tables
    print("oscillator: 16 bands at 6 tuning voltages, fine at 64, in two runs side by side", flush=True)
    if not has_fine:
        print("oscillator: this netlist's vco has no fine ports, so the fine scale is not measured "
              "and the table holds code 64 alone", flush=True)
    # The oscillator's start-up runs need no other reading, so they start first and run beside
    # the rest; the tuning table is read in two runs side by side, the faster half of the bands
    # and the slower half with the fine codes (band 8). The slower run starts from wide bounds,
    # as the whole table's run does at its first band.
    print("oscillator start-up after en and after a fine step from 127 to 64, settle held, "
          "started beside the tuning table", flush=True)
    pool = ThreadPoolExecutor(max_workers=3)
    reported = []
    startup_job = pool.submit(oscillator_startup, settings, folder, reported)
    halves = [(range(0, BANDS // 2), ()), (range(BANDS // 2, BANDS), FINE_CODES)]
    tuning_jobs = [pool.submit(spice.run, folder, f"model_tuning_{index}",
                               tuning_deck(settings, has_fine, bands, fine_codes=codes), retried=RETRIED)
                   for index, (bands, codes) in enumerate(halves)]
    table = np.full((BANDS, len(VTUNE_POINTS)), np.nan)
    fine = {}
    for job, (bands, codes) in zip(tuning_jobs, halves):
        part, part_fine = parse_tuning(job.result(), has_fine, bands, fine_codes=codes)
        table[list(bands)] = part[list(bands)]
        fine.update(part_fine)
    for band in range(BANDS):
        print(f"  band {band:2d}: " + " ".join(f"{f / 1e6:7.1f}" for f in table[band]) + " MHz", flush=True)
    if has_fine:
        print(f"  fine scale in band {FINE_BAND} at {WINDOW_MIDDLE_V} V: "
              + ", ".join(f"{code} {fine[code] / fine[FINE_MIDDLE]:.4f}" for code in sorted(fine)), flush=True)

    # Measure the pump, leakage, taps and filter
    print("pump, leakage, taps and filter", flush=True)
    # Leave the oscillator out of the operating points, and read only the AC response with it
    log = spice.run(folder, "model_static", static_deck(settings, has_fine, oscillator=False))
    pump, leak, taps = parse_static(log)
    # Hold the pump at its top code and 1.20 V for the AC run, the state that the pump readings
    # left it in when they shared this deck. The pump's load reaches the oscillator through the
    # bias, and at ss its state moves the fitted C3 by about 1e-5 of its value.
    spice.run(folder, "model_filter", static_deck(settings, has_fine, codes=(), leakage=False, taps=False,
                                                  pump_at=(CODES - 1, PUMP_POINTS[-1])))
    f, z_vctrl, z_vtune = read_ac(folder / "model_filter.txt")
    network, misfit = fitted_filter(f, z_vctrl, z_vtune)
    print("  filter fit: " + ", ".join(f"{key} {value:.4g}" for key, value in network.items())
          + f" (misfit {misfit:.2%})", flush=True)
    icp = [pump_current(pump, code, WINDOW_MIDDLE_V) for code in range(CODES)]
    mismatch = [(pump[(code, WINDOW_MIDDLE_V)][0] - pump[(code, WINDOW_MIDDLE_V)][1]) / icp[code]
                for code in range(CODES)]
    leakage = max(leak.values(), key=abs)
    print("  Icp at 0.85 V: " + ", ".join(f"{i * 1e6:.2f}" for i in icp) + " uA", flush=True)
    print("  mismatch: " + ", ".join(f"{m:+.2%}" for m in mismatch)
          + f"; leakage with hold {leakage * 1e12:+.1f} pA", flush=True)
    print("  taps: " + ", ".join(f"{tap:.4f}" for tap in taps) + " V", flush=True)
    if has_vmon:
        spice.run(folder, "model_vmon", vmon_deck(settings))
        vmon = vmon_thresholds(folder / "model_vmon.txt", vdd)
        print(f"  drift monitor: {vmon['low_v']:.4f} and {vmon['high_v']:.4f} V", flush=True)
    else:
        vmon = {"low_v": VMON_FRACTIONS[0] * vdd, "high_v": VMON_FRACTIONS[1] * vdd}
        print("  drift monitor: circuits/vmon.spice is not in this netlist, so its thresholds are "
              f"the plan's 0.65 and 1.05 V scaled by VDD ({vmon['low_v']:.4f}, {vmon['high_v']:.4f} V)",
              flush=True)

    # Measure the window bound, divider delay, bias start-up and force
    print("window bound, divider delay, bias start-up and force", flush=True)
    window = parse_bounds(spice.run(folder, "model_window", window_deck(settings)))
    spice.run(folder, "model_divider", divider_deck(settings))
    print("  window bounds: " + ", ".join(f"{b * 1e9:.2f}" for b in window) + " ns", flush=True)
    phases = []
    for period in DIVIDER_PERIODS_PS:
        time, (clock, output) = read_waves(folder / f"model_divider_{int(period)}.txt", 2)
        phases.append(clock_to_output(edges.rising_edges(time, clock, vdd / 2),
                                      edges.rising_edges(time, output, vdd / 2),
                                      after=DIVIDER_WARM_UP))
    divider_delay = resolve_delay(phases, [p * 1e-12 for p in DIVIDER_PERIODS_PS])
    print(f"  divider delay {divider_delay * 1e12:.0f} ps", flush=True)
    spice.run(folder, "model_settle", settle_deck(settings))
    settle = settle_figures(folder / "model_settle.txt", vdd)
    print(f"  bias settles in {settle['bias_settle_s'] * 1e6:.2f} us, force time constant "
          f"{settle['force_tau_s'] * 1e9:.0f} ns, within 1 % in {settle['force_settle_s'] * 1e6:.2f} us",
          flush=True)

    # Gather the parameters
    band_800, _, _, _ = calibrate(table, taps, SPUR_TARGET_HZ, TARGETS[SPUR_TARGET_HZ])
    vtune_800, kvco_800 = tuning_voltage(table, band_800, SPUR_TARGET_HZ)
    params = {
        "generator": f"benches/model.py, run by signoff sim signoff/cuylo.toml model --corner {corner}",
        "corner": corner, "vdd": vdd, "ref_hz": REF_HZ,
        "vco": {"vtune": list(VTUNE_POINTS), "bands": table.tolist(),
                "fine_codes": sorted(fine) if has_fine else [FINE_MIDDLE],
                "fine_scale": [fine[c] / fine[FINE_MIDDLE] for c in sorted(fine)] if has_fine else [1.0],
                "kvco_hz_per_v": kvco_800},
        "icp": icp, "icp_mismatch": mismatch, "leakage_a": leakage,
        "filter": network, "taps": taps, "force_tau_s": settle["force_tau_s"],
        "pfd_reset_delay_s": None, "window_bound_s": window, "vmon": vmon,
        "divider_delay_s": divider_delay, "bias_settle_s": settle["bias_settle_s"],
    }

    # Run the detector and pump in lock at 800 MHz: find the balancing offset, then the ripple
    _, code_800, _, _ = calibrate(table, taps, SPUR_TARGET_HZ, TARGETS[SPUR_TARGET_HZ])
    print(f"detector and pump in lock at 800 MHz: code {code_800}, vctrl {vtune_800:.4f} V", flush=True)
    sweep = [0.0] + list(SPUR_OFFSETS)
    spice.run(folder, "model_balance", lock_deck(settings, "model_balance", code_800, vtune_800, sweep))
    time, (current, up, down, _) = read_waves(folder / "model_balance.txt", 4)
    charges = cycle_charges(time, current, len(sweep))[1:]
    offset, slope = spur.balance_offset(SPUR_OFFSETS, charges)
    params["pfd_reset_delay_s"] = reset_delay(time, up, down, vdd, 1 + SPUR_OFFSETS.index(0.0))
    print("  net charge " + ", ".join(f"{q * 1e15:+.3f}" for q in charges) + " fC at "
          + ", ".join(f"{o * 1e12:+.0f}" for o in SPUR_OFFSETS) + f" ps; balance at {offset * 1e12:+.1f} ps",
          flush=True)
    print(f"  reset delay {params['pfd_reset_delay_s'] * 1e12:.0f} ps", flush=True)

    spice.run(folder, "model_ripple",
              lock_deck(settings, "model_ripple", code_800, vtune_800, [offset] * SPUR_CYCLES))
    time, (current, _, _, _) = read_waves(folder / "model_ripple.txt", 4)
    residual = cycle_charges(time, current, SPUR_CYCLES)[-1]
    tone = spur.fundamental(time, current, REF_HZ, periods=SPUR_CYCLES - 3)
    z_ref = np.interp(REF_HZ, f, z_vtune.real) + 1j * np.interp(REF_HZ, f, z_vtune.imag)
    ripple = abs(tone * z_ref)
    print(f"  residual charge {residual * 1e18:+.1f} aC a cycle; pump current at 50 MHz {abs(tone) * 1e6:.3f} uA, "
          f"vtune ripple {ripple * 1e6:.2f} uV through {abs(z_ref):.0f} Ohm", flush=True)

    # Linear figures after the gain trim
    print("linear loop after band search and gain trim", flush=True)
    bandwidths, margins, margins_up, margins_top = {}, {}, {}, {}
    for target, n in TARGETS.items():
        label = f"{target / 1e6:.0f}"
        result = loop_at(params, table, pump, target, n)
        top = loop_at(params, table, pump, target, n, gain=linear.TOP_TRIM_GAIN)
        if result["code"] < CODES - 1:
            margins_up[label] = loop_at(params, table, pump, target, n, code=result["code"] + 1)["pm_deg"]
        bandwidths[label], margins[label] = result["bw_hz"] / 1e6, result["pm_deg"]
        margins_top[label] = top["pm_deg"]
        print(f"  {label} MHz, N = {n}: band {result['band']}, counts {result['counts'][0]} and "
              f"{result['counts'][1]}, code {result['code']}, vtune {result['vtune']:.3f} V, "
              f"Kvco {result['kvco'] / 1e6:.1f} MHz/V, Icp {result['icp'] * 1e6:.2f} uA, crossover "
              f"{result['crossover_hz'] / 1e6:.3f} MHz, bandwidth {result['bw_hz'] / 1e6:.3f} MHz, "
              f"margin {result['pm_deg']:.1f} deg; at {linear.TOP_TRIM_GAIN} of the pump gain "
              f"{top['pm_deg']:.1f} deg", flush=True)
    for label in bandwidths:
        emit(f"bw_{label}_mhz", bandwidths[label])
        emit(f"pm_{label}_deg", margins[label])
        emit(f"pm_top_trim_{label}_deg", margins_top[label])
    emit("bw_min_mhz", worst(bandwidths, min)[0])
    emit("bw_max_mhz", worst(bandwidths, max)[0])
    emit("pm_min_deg", worst(margins, min)[0])
    emit("pm_top_trim_min_deg", worst(margins_top, min)[0])
    print(f"  C3 fitted with the oscillator's vtune input: {network['c3'] * 1e12:.3f} pF", flush=True)
    emit("c3_pf", network["c3"] * 1e12)

    # Force the pump one code above the trim's choice
    if margins_up:
        emit("pm_code_up_min_deg", worst(margins_up, min)[0])

    # Spur through the oscillator's gain
    emit("ref_spur_dbc", spur.spur_dbc(ripple, kvco_800, REF_HZ))
    emit("spur_offset_ps", offset * 1e12)
    source = spice.cell_source(pathlib.Path(settings["netlist"]).read_text(errors="replace"), "vco")
    print(f"  reference spur uses the {source} oscillator's gain ({kvco_800 / 1e6:.1f} MHz/V at 800 MHz)",
          flush=True)

    # The oscillator's start-up, run beside the readings above
    try:
        oscillator = startup_job.result()
    finally:
        pool.shutdown()
        print_startup(reported)
    print(f"  within 0.5 % {oscillator['oscillator_start_s'] * 1e6:.3f} us after en, "
          f"{oscillator['oscillator_fine_settle_s'] * 1e6:.3f} us after the fine step; "
          f"release step {oscillator['oscillator_release_step']:+.4%}", flush=True)

    # Write the parameter file
    params.update(oscillator)
    check_params(params)
    parameter_file = folder / "params.json"
    write_params(params, parameter_file)
    model_params.load(parameter_file)
    copy = os.environ.get("CUYLO_PARAMS_COPY")
    if copy:
        write_params(params, pathlib.Path(copy))

    # Run the logic's lock sequences on the loop model with this corner's parameters
    build = folder / "logic"
    missing = []
    sequences = {"coldstart_us": {}, "relock_us": {}, "unlock_flag_us": {}, "false_unlocks": {}}
    for target in TARGETS:
        mhz = target / 1e6
        label = f"{mhz:.0f}"
        print(f"lock sequences at {label} MHz", flush=True)
        runs = scenarios.run(parameter_file, "coldstart", mhz, build)
        runs.update(scenarios.run(parameter_file, "false_unlocks", mhz, build))

        # Stop the reference at several places in the spread period
        gaps = {}
        for position in scenarios.GAP_AFTER_LOCK_S:
            gaps[position] = scenarios.run(parameter_file, "relock_spread", mhz, build,
                                           gap_after_lock_s=position)
            print(f"  gap {position * 1e6:.1f} us after lock: relock {gaps[position]['relock_us']} us, "
                  f"lol {gaps[position]['unlock_flag_us']} us", flush=True)
        relock = scenarios.worst_relock(gaps)
        runs.update({name: relock[name] for name in ("relock_us", "unlock_flag_us")})
        if relock["relock_us"] is not None:
            print(f"  worst relock at {label} MHz: {relock['relock_us']} us, gap "
                  f"{relock['relock_us_at_s'] * 1e6:.1f} us after lock", flush=True)
        for name, values in sequences.items():
            values[label] = runs[name]
        print("  " + ", ".join(f"{name} {value}" for name, value in runs.items()), flush=True)
    for name, values in sequences.items():
        absent = [label for label, value in values.items() if value is None]
        if absent:
            missing.append(f"{name} at {', '.join(absent)} MHz")
        elif name == "false_unlocks":
            emit(name, sum(values.values()))
        else:
            emit(name, worst(values, max)[0])
    if missing:
        print("no figure from the logic for " + "; ".join(missing) + ", so those rows are not printed",
              flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, ModelError, ValueError, OSError, scenarios.ScenarioError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
