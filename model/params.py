"""Model parameters of one corner"""

import json
import math
from pathlib import Path

BANDS = 16
PUMP_CODES = 8
WINDOW_CODES = 4


class ParameterError(ValueError):
    pass


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where} must be a number, found {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{where} is not finite")
    return float(value)


def _positive(value, where):
    value = _number(value, where)
    if value <= 0:
        raise ParameterError(f"{where} must be positive, found {value}")
    return value


def _numbers(value, where, length=None, positive=False):
    if not isinstance(value, list) or not value:
        raise ParameterError(f"{where} must be a non-empty list")
    if length is not None and len(value) != length:
        raise ParameterError(f"{where} must hold {length} values, found {len(value)}")
    check = _positive if positive else _number
    return [check(item, f"{where}[{k}]") for k, item in enumerate(value)]


def _increasing(values, where):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ParameterError(f"{where} must increase strictly")
    return values


def _key(table, name, where):
    if not isinstance(table, dict):
        raise ParameterError(f"{where} must be a table")
    if name not in table:
        raise ParameterError(f"{where} has no key {name!r}")
    return table[name]


def check(raw):
    """Check a parameter table and return it with every number as a float."""
    where = "parameters"
    corner = _key(raw, "corner", where)
    if not isinstance(corner, str) or not corner:
        raise ParameterError("corner must be a non-empty string")

    # Supply, reference and oscillator
    vco = _key(raw, "vco", where)
    vtune = _increasing(_numbers(_key(vco, "vtune", "vco"), "vco.vtune"), "vco.vtune")
    if len(vtune) < 2:
        raise ParameterError("vco.vtune needs two points at least")
    bands_raw = _key(vco, "bands", "vco")
    if not isinstance(bands_raw, list) or len(bands_raw) != BANDS:
        raise ParameterError(f"vco.bands must hold {BANDS} bands")
    bands = [
        _numbers(row, f"vco.bands[{b}]", length=len(vtune), positive=True)
        for b, row in enumerate(bands_raw)
    ]
    fine_codes = _increasing(_numbers(_key(vco, "fine_codes", "vco"), "vco.fine_codes"), "vco.fine_codes")
    fine_scale = _numbers(_key(vco, "fine_scale", "vco"), "vco.fine_scale", length=len(fine_codes), positive=True)
    if not fine_codes[0] <= 64 <= fine_codes[-1]:
        raise ParameterError("vco.fine_codes must cover the middle code 64")

    # Pump, filter and taps
    filter_raw = _key(raw, "filter", where)
    taps = _increasing(_numbers(_key(raw, "taps", where), "taps", length=3, positive=True), "taps")
    vmon = _key(raw, "vmon", where)
    vmon_checked = {
        "low_v": _positive(_key(vmon, "low_v", "vmon"), "vmon.low_v"),
        "high_v": _positive(_key(vmon, "high_v", "vmon"), "vmon.high_v"),
    }
    if vmon_checked["high_v"] <= vmon_checked["low_v"]:
        raise ParameterError("vmon.high_v must lie above vmon.low_v")

    params = {
        "corner": corner,
        "vdd": _positive(_key(raw, "vdd", where), "vdd"),
        "ref_hz": _positive(_key(raw, "ref_hz", where), "ref_hz"),
        "vco": {
            "vtune": vtune,
            "bands": bands,
            "fine_codes": fine_codes,
            "fine_scale": fine_scale,
            "kvco_hz_per_v": _positive(_key(vco, "kvco_hz_per_v", "vco"), "vco.kvco_hz_per_v"),
        },
        "icp": _numbers(_key(raw, "icp", where), "icp", length=PUMP_CODES, positive=True),
        "icp_mismatch": _numbers(_key(raw, "icp_mismatch", where), "icp_mismatch", length=PUMP_CODES),
        "leakage_a": _number(_key(raw, "leakage_a", where), "leakage_a"),
        "filter": {
            name: _positive(_key(filter_raw, name, "filter"), f"filter.{name}")
            for name in ("r1", "c1", "c2", "r3", "c3")
        },
        "taps": taps,
        "force_tau_s": _positive(_key(raw, "force_tau_s", where), "force_tau_s"),
        "pfd_reset_delay_s": _positive(_key(raw, "pfd_reset_delay_s", where), "pfd_reset_delay_s"),
        "window_bound_s": _numbers(_key(raw, "window_bound_s", where), "window_bound_s", length=WINDOW_CODES, positive=True),
        "vmon": vmon_checked,
        "divider_delay_s": _number(_key(raw, "divider_delay_s", where), "divider_delay_s"),
        "bias_settle_s": _number(_key(raw, "bias_settle_s", where), "bias_settle_s"),
        "oscillator_start_s": _number(_key(raw, "oscillator_start_s", where), "oscillator_start_s"),
        "oscillator_fine_settle_s": _number(_key(raw, "oscillator_fine_settle_s", where), "oscillator_fine_settle_s"),
        "oscillator_release_step": _number(_key(raw, "oscillator_release_step", where), "oscillator_release_step"),
    }

    # Keep the filter's time constant where the table gives one
    if "oscillator_filter_tau_s" in raw:
        params["oscillator_filter_tau_s"] = _number(raw["oscillator_filter_tau_s"], "oscillator_filter_tau_s")

    # Catch a table in the wrong unit
    if not 1e6 <= params["ref_hz"] <= 1e9:
        raise ParameterError(f"ref_hz {params['ref_hz']} is not a reference frequency in Hz")
    if not 1.0 <= params["vdd"] <= 5.0:
        raise ParameterError(f"vdd {params['vdd']} is not a supply in V")
    if not all(1e6 <= f <= 1e11 for row in bands for f in row):
        raise ParameterError("vco.bands must be in Hz")
    if not all(1e-9 <= i <= 1e-2 for i in params["icp"]):
        raise ParameterError("icp must be in A")
    if any(abs(m) >= 1 for m in params["icp_mismatch"]):
        raise ParameterError("icp_mismatch must be a fraction")
    if not all(1e-12 <= t <= 1e-6 for t in params["window_bound_s"]):
        raise ParameterError("window_bound_s must be in s")
    if not 0 <= params["divider_delay_s"] <= 1e-7:
        raise ParameterError("divider_delay_s must be in s and not negative")
    if not 0 <= params["bias_settle_s"] <= 1e-3:
        raise ParameterError("bias_settle_s must be in s and not negative")
    for name in ("oscillator_start_s", "oscillator_fine_settle_s"):
        if not 0 <= params[name] <= 1e-4:
            raise ParameterError(f"{name} must be in s and not negative")
    if not abs(params["oscillator_release_step"]) < 0.05:
        raise ParameterError("oscillator_release_step must be a fraction, not a percentage")
    if params["filter"]["c1"] > 1e-6 or params["filter"]["r1"] < 1:
        raise ParameterError("filter values must be in ohm and F")
    return params


def load(path):
    """Read and check the parameter file of one corner."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"no parameter file at {path}")
    # Let a generated file name its generator on comment lines above the table
    lines = path.read_text().splitlines()
    while lines and lines[0].lstrip().startswith(("#", "//")):
        lines.pop(0)
    try:
        raw = json.loads("\n".join(lines), parse_constant=_refuse_constant)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None
    return check(raw)


def _refuse_constant(name):
    raise ParameterError(f"non-finite value {name} in the parameter file")
