#!/usr/bin/env python3
"""Logic flow bench"""

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from flow import reports  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "flow"
    log = folder / "flow.log"

    # Run the stock flow and the corner reports
    print(f"running make flow in {work}, log in {log}", flush=True)
    start = time.time()
    with open(log, "w") as stream:
        result = subprocess.run(
            ["make", "--no-print-directory", "flow", f"FLOW_WORK={work}", "FLOW_CORES=2"],
            cwd=ROOT,
            stdout=stream,
            stderr=subprocess.STDOUT,
        )
    print(f"make flow exited {result.returncode} after {time.time() - start:.0f} s", flush=True)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        return 1

    # Read the figures back from the reports
    try:
        values = reports.figures(work)
    except reports.ReportError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1
    reports.print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
