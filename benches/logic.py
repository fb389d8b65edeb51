#!/usr/bin/env python3
"""Logic bench on the loop model"""

import copy
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

from logic_cases import CASES, listed_misses, parameter_file  # noqa: E402
from model import scenarios  # noqa: E402

RESET_TEST = ROOT / "tests" / "reset" / "reset_check.py"
# The logic fault reruns this bench after the rows, when most cores are idle; three cases at once
# keep it to about the longest case (the two drift cases, about 100 s each at tt)
CASES_AT_ONCE = 3
LONG_CASES = ["drift_slower", "drift_faster", "track_limit", "restart_after_track_limit", "band_boundaries"]


def run_reset_test(folder):
    """Run the reset test of the logic and return its count of unknown output bits."""
    if not RESET_TEST.is_file():
        raise RuntimeError(f"no reset test at {RESET_TEST}")
    result = subprocess.run(
        [sys.executable, str(RESET_TEST), "--build", str(folder)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=600,
    )
    # Echo the log without its figure line, which this bench prints once itself
    for line in result.stdout.splitlines():
        if not line.startswith("reset_unknown"):
            print(f"reset test: {line}")
    print(result.stderr, end="", file=sys.stderr)
    found = re.findall(r"^reset_unknown\s*=\s*(\d+)\s*$", result.stdout, re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError(f"the reset test printed {len(found)} reset_unknown lines")
    if result.returncode != 0 and int(found[0]) == 0:
        raise RuntimeError(f"the reset test exited {result.returncode} with no unknown output")
    return int(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = parameter_file()
    misses = listed_misses(path)
    print(f"parameters from {path.relative_to(ROOT)}")

    # Run every case, CASES_AT_ONCE side by side, longest first; each case has its own simulator
    # process, log, results file and record, and each gets a copy of the runner, which keeps a
    # case's settings on itself while it runs
    runner = scenarios.build(folder / "sim")

    def timed(case):
        start = time.time()
        try:
            return scenarios.run_case(copy.copy(runner), folder / "sim", case, path), time.time() - start
        except scenarios.ScenarioError as error:
            return error, time.time() - start

    order = sorted(CASES, key=lambda case: LONG_CASES.index(case) if case in LONG_CASES else len(LONG_CASES))
    with ThreadPoolExecutor(max_workers=CASES_AT_ONCE) as pool:
        outcomes = dict(zip(order, pool.map(timed, order)))

    # Report in the cases' own order
    failures = 0
    broken = []
    for case in CASES:
        record, seconds = outcomes[case]
        if isinstance(record, scenarios.ScenarioError):
            print(f"{case}: {record}")
            broken.append(case)
            failures += 1
            continue
        failed = [item for item in record["checks"] if not item["passed"]]
        if not record["checks"]:
            failed = [{"name": "no check made", "detail": ""}]
        failures += len(failed)
        note = f" (listed miss: {misses[case]})" if case in misses else ""
        print(f"{case}: {len(record['checks'])} checks, {len(failed)} failed{note}, {seconds:.0f} s")
        for item in failed:
            print(f"  failed {item['name']} {item['detail']}")
        for name, value in record["figures"].items():
            print(f"  {name} {value}")

    # Reset test
    reset_unknown = run_reset_test(folder / "reset")

    print(f"failures = {failures}")
    print(f"reset_unknown = {reset_unknown}")
    if broken:
        print(f"cases that did not finish: {broken}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
