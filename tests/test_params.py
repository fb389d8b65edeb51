import copy
import json

import pytest

from model import params

CASE = "tests/cases/logic_params.json"


def raw():
    with open(CASE) as handle:
        return json.load(handle)


def test_reads_the_bench_file():
    print("loading the bench's own parameter file")
    loaded = params.load(CASE)
    assert loaded["ref_hz"] == 50e6
    assert len(loaded["vco"]["bands"]) == 16
    assert loaded["vco"]["bands"][5][1] == pytest.approx(808e6)
    assert loaded["icp"][0] < loaded["icp"][7]


@pytest.mark.parametrize(
    "path",
    [
        ("corner",), ("vdd",), ("ref_hz",), ("vco",), ("vco", "vtune"), ("vco", "bands"),
        ("vco", "fine_codes"), ("vco", "fine_scale"), ("vco", "kvco_hz_per_v"), ("icp",),
        ("icp_mismatch",), ("leakage_a",), ("filter",), ("filter", "c2"), ("taps",),
        ("force_tau_s",), ("pfd_reset_delay_s",), ("window_bound_s",), ("vmon",),
        ("vmon", "high_v"), ("divider_delay_s",), ("bias_settle_s",),
    ],
    ids="-".join,
)
def test_missing_key_fails(path):
    print(f"removing {'.'.join(path)}")
    table = raw()
    node = table
    for key in path[:-1]:
        node = node[key]
    del node[path[-1]]
    with pytest.raises(params.ParameterError):
        params.check(table)


def test_garbled_values_fail(tmp_path):
    print("checking missing files, garbled text, non-finite numbers, wrong types and units")
    with pytest.raises(params.ParameterError):
        params.load(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "vdd": ')
    with pytest.raises(params.ParameterError):
        params.load(garbled)
    nan = tmp_path / "nan.json"
    nan.write_text(json.dumps(raw()).replace('"leakage_a": 6e-12', '"leakage_a": NaN'))
    assert "NaN" in nan.read_text()
    with pytest.raises(params.ParameterError):
        params.load(nan)

    cases = {
        "text for a number": lambda t: t.__setitem__("vdd", "1.8"),
        "infinite number": lambda t: t.__setitem__("force_tau_s", float("inf")),
        "bands in MHz": lambda t: t["vco"].__setitem__("bands", [[f / 1e6 for f in row] for row in t["vco"]["bands"]]),
        "fifteen bands": lambda t: t["vco"]["bands"].pop(),
        "short band row": lambda t: t["vco"]["bands"][3].pop(),
        "seven pump codes": lambda t: t["icp"].pop(),
        "pump in uA": lambda t: t.__setitem__("icp", [i * 1e6 for i in t["icp"]]),
        "bound in ns": lambda t: t.__setitem__("window_bound_s", [b * 1e9 for b in t["window_bound_s"]]),
        "taps out of order": lambda t: t.__setitem__("taps", [0.85, 0.55, 1.15]),
        "vmon swapped": lambda t: t.__setitem__("vmon", {"low_v": 1.05, "high_v": 0.65}),
        "negative capacitor": lambda t: t["filter"].__setitem__("c1", -53e-12),
        "fine without code 64": lambda t: t["vco"].update(fine_codes=[0, 32], fine_scale=[0.9, 1.0]),
        "mismatch in percent": lambda t: t.__setitem__("icp_mismatch", [1.0] * 8),
        "empty corner": lambda t: t.__setitem__("corner", ""),
        "boolean delay": lambda t: t.__setitem__("divider_delay_s", True),
    }
    for name, change in cases.items():
        table = copy.deepcopy(raw())
        change(table)
        with pytest.raises(params.ParameterError):
            params.check(table)
        print(f"refused: {name}")
