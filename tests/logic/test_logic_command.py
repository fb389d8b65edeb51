"""Reading the reset test and the parameter file in the logic command bench"""

import importlib.util
import json
from pathlib import Path

import pytest

import logic_cases
from model import params

ROOT = Path(__file__).resolve().parents[2]


def load_bench():
    spec = importlib.util.spec_from_file_location("logic_command", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fake_reset_test(tmp_path, text, code=0):
    script = tmp_path / "reset_check.py"
    script.write_text(f"import sys\nprint({text!r})\nsys.exit({code})\n")
    return script


def test_reset_count_is_read(tmp_path, monkeypatch):
    bench = load_bench()
    print("one figure line is read, in either order with the log")
    monkeypatch.setattr(bench, "RESET_TEST", fake_reset_test(tmp_path, "checked 46 bits\nreset_unknown = 3"))
    assert bench.run_reset_test(tmp_path / "build") == 3
    monkeypatch.setattr(bench, "RESET_TEST", fake_reset_test(tmp_path, "reset_unknown = 0\nchecked 46 bits"))
    assert bench.run_reset_test(tmp_path / "build") == 0


@pytest.mark.parametrize(
    "text, code",
    [
        ("checked 46 bits", 0),
        ("reset_unknown = 0\nreset_unknown = 0", 0),
        ("reset_unknown = two", 0),
        ("reset_unknown = 0", 2),
    ],
    ids=["no figure", "two figures", "garbled figure", "failed run"],
)
def test_reset_test_that_cannot_be_read_fails(tmp_path, monkeypatch, text, code):
    bench = load_bench()
    print(f"refusing: {text!r} with exit {code}")
    monkeypatch.setattr(bench, "RESET_TEST", fake_reset_test(tmp_path, text, code))
    with pytest.raises(RuntimeError):
        bench.run_reset_test(tmp_path / "build")


def test_missing_reset_test_fails(tmp_path, monkeypatch):
    bench = load_bench()
    monkeypatch.setattr(bench, "RESET_TEST", tmp_path / "absent.py")
    with pytest.raises(RuntimeError):
        bench.run_reset_test(tmp_path / "build")


def test_generated_parameters_come_first(tmp_path, monkeypatch):
    generated = tmp_path / "tt.json"
    print("the model bench's file wins once it exists, and a garbled one stops the bench")
    monkeypatch.setattr(logic_cases, "GENERATED", generated)
    assert logic_cases.parameter_file() == logic_cases.FALLBACK
    table = json.loads(logic_cases.FALLBACK.read_text())
    table["corner"] = "generated"
    generated.write_text(json.dumps(table))
    assert logic_cases.parameter_file() == generated
    generated.write_text(json.dumps(table)[:-20])
    with pytest.raises(params.ParameterError):
        logic_cases.parameter_file()


def test_drift_cases_listed_without_a_fine_scale(tmp_path):
    print("a file with fine = 64 alone lists both drift cases as misses, a file with a scale lists none")
    assert logic_cases.listed_misses(logic_cases.FALLBACK) == {}
    table = json.loads(logic_cases.FALLBACK.read_text())
    table["vco"]["fine_codes"] = [64]
    table["vco"]["fine_scale"] = [1.0]
    single = tmp_path / "single.json"
    single.write_text(json.dumps(table))
    assert set(logic_cases.listed_misses(single)) == {"drift_slower", "drift_faster"}
