"""Logic bench on Icarus"""

from pathlib import Path

import pytest

from model import scenarios

from logic_cases import CASES, listed_misses, parameter_file

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "logic"
PARAMETERS = parameter_file()
LISTED_MISSES = listed_misses(PARAMETERS)


@pytest.fixture(scope="module")
def runner():
    print(f"building the logic from rtl/files.f into {BUILD.relative_to(ROOT)}")
    return scenarios.build(BUILD)


def case_param(name):
    if name in LISTED_MISSES:
        return pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=LISTED_MISSES[name]))
    return name


@pytest.mark.parametrize("case", [case_param(name) for name in CASES])
def test_case(runner, case):
    print(f"running {case} on {PARAMETERS.relative_to(ROOT)}")
    record = scenarios.run_case(runner, BUILD, case, PARAMETERS)
    failed = [f"{item['name']} ({item['detail']})" for item in record["checks"] if not item["passed"]]
    print(f"{case}: {len(record['checks'])} checks, figures {record['figures']}")
    assert record["checks"], f"{case} made no check"
    assert not failed, f"{case} failed {failed}"


def test_scenarios_refuse_bad_input(tmp_path):
    print("scenarios refuse an unknown name and a missing or garbled parameter file")
    with pytest.raises(scenarios.ScenarioError):
        scenarios.run(PARAMETERS, "warm_start")
    with pytest.raises(ValueError):
        scenarios.run(tmp_path / "absent.json", "coldstart", 800.0)
    garbled = tmp_path / "garbled.json"
    garbled.write_text(PARAMETERS.read_text()[:200])
    with pytest.raises(ValueError):
        scenarios.run(garbled, "relock")
