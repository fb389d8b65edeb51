import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from flow import reports

CASES = Path(__file__).parent / "cases" / "flow"
ROOT = Path(__file__).resolve().parents[1]


def flow_folder(tmp_path, **replace):
    """Lay the case reports out as a finished flow run, with any file replaced by a case."""
    files = {
        "corner_slow.rpt": "corner_slow.rpt",
        "corner_fast.rpt": "corner_fast.rpt",
        "corner_typical.rpt": "corner_typical.rpt",
        "logs/sky130hd/cuylo_logic/base/5_2_route.log": "route.log",
        "reports/sky130hd/cuylo_logic/base/5_route_drc.rpt": "route_drc.rpt",
    }
    for target, case in files.items():
        case = replace.get(case, case)
        if case is None:
            continue
        path = tmp_path / target
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, path)
    return tmp_path


def test_known_answer(tmp_path):
    print("setup from the slow corner, hold from the fast one, last route count plus antennas, power in mW")
    values = reports.figures(flow_folder(tmp_path))
    assert values["setup_slack_ns"] == pytest.approx(0.2731, abs=1e-9)
    assert values["hold_slack_ns"] == pytest.approx(0.0617, abs=1e-9)
    assert values["route_violations"] == 2 + 1 + 3
    assert values["power_mw"] == pytest.approx(6.205599, rel=1e-6)


@pytest.mark.parametrize("slacks, expected", [
    ({"slow": (0.30, 0.20), "fast": (0.50, 0.10)}, (0.30, 0.10)),
    ({"slow": (0.50, 0.10), "fast": (0.30, 0.20)}, (0.30, 0.10)),
    ({"slow": (-0.05, 0.20), "fast": (0.40, -0.02)}, (-0.05, -0.02)),
    ({"slow": (0.40, -0.02), "fast": (-0.05, 0.20)}, (-0.05, -0.02)),
])
def test_worst_slack_takes_the_minimum_in_either_order(slacks, expected):
    print(f"{slacks} -> {expected}")
    assert reports.worst_slack(slacks) == pytest.approx(expected)


def test_setup_and_hold_are_not_swapped():
    print("max is setup and min is hold")
    text = "corner slow\nworst slack min 0.9\nworst slack max -0.3\n"
    assert reports.corner_slack(text, "slow") == (-0.3, 0.9)


def test_missing_corner_fails():
    print("a worst slack over the slow corner alone is refused")
    with pytest.raises(reports.ReportError):
        reports.worst_slack({"slow": (0.3, 0.2)})


@pytest.mark.parametrize("replace", [
    {"corner_fast.rpt": None},
    {"corner_typical.rpt": None},
    {"route.log": None},
    {"route_drc.rpt": None},
    {"corner_slow.rpt": "corner_slow_truncated.rpt"},
    {"corner_fast.rpt": "corner_slow.rpt"},
    {"corner_typical.rpt": "corner_slow.rpt"},
])
def test_missing_or_garbled_report_fails(tmp_path, replace):
    print(f"replaced {replace}")
    with pytest.raises(reports.ReportError):
        reports.figures(flow_folder(tmp_path, **replace))


def test_power_total_that_does_not_add_up_fails():
    print("a Total row whose parts do not sum to it is refused")
    text = (CASES / "corner_typical.rpt").read_text().replace("6.205599e-03", "6.205599e-02")
    with pytest.raises(reports.ReportError):
        reports.power_mw(text)


def test_duplicate_slack_line_fails():
    print("two worst setup slacks at one corner are refused")
    text = "corner fast\nworst slack max 0.3\nworst slack max 0.1\nworst slack min 0.2\n"
    with pytest.raises(reports.ReportError):
        reports.corner_slack(text, "fast")


def test_unfinished_routing_fails():
    print("a routing log without its completion line is refused")
    log = (CASES / "route.log").read_text().replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(reports.ReportError):
        reports.route_violations(log, (CASES / "route_drc.rpt").read_text())


def test_route_count_must_match_the_drc_report():
    print("the log's last count of 2 against an empty DRC report is refused")
    with pytest.raises(reports.ReportError):
        reports.route_violations((CASES / "route.log").read_text(), "")


def test_command_prints_no_figure_on_a_missing_report(tmp_path):
    print("reports.py on a folder without the fast corner exits 1 and prints no figure")
    folder = flow_folder(tmp_path, **{"corner_fast.rpt": None})
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "reports.py"), str(folder)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "=" not in result.stdout


def test_bench_fails_without_the_flow(tmp_path):
    print("flow/bench.py with FLOW_HOME pointing nowhere exits 1 and prints no figure")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), FLOW_HOME=str(tmp_path / "noflow"))
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "bench.py")],
                            capture_output=True, text=True, cwd=ROOT, env=environment)
    assert result.returncode == 1
    assert "=" not in result.stdout
