#!/usr/bin/env python3
"""Cold start trace run"""

import argparse
import json
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import scenarios  # noqa: E402

CASE = "coldstart_800"


def main():
    parser = argparse.ArgumentParser(description="run the logic bench's cold start at 800 MHz with its trace kept")
    parser.add_argument("--params", default=str(ROOT / "model" / "params" / "tt.json"),
                        help="loop model parameters written by the model bench")
    parser.add_argument("--dir", default=str(ROOT / "build" / "plots" / "logic"))
    args = parser.parse_args()
    folder = pathlib.Path(args.dir).resolve()
    params = pathlib.Path(args.params).resolve()
    if not params.is_file():
        print(f"coldstart_run: no parameter file {params}", file=sys.stderr)
        return 1

    # build the logic and run the one case
    print(f"coldstart_run: building the logic into {folder}", flush=True)
    try:
        runner = scenarios.build(folder)
        print(f"coldstart_run: running {CASE} on {params}", flush=True)
        record = scenarios.run_case(runner, folder, CASE, params, {"LOGIC_TRACE": "1"})
    except scenarios.ScenarioError as error:
        print(f"coldstart_run: {error}", file=sys.stderr)
        return 1

    # keep the parameter file's name beside the trace for the plot
    trace = folder / "results" / f"{CASE}.csv"
    failed = [item["name"] for item in record["checks"] if not item["passed"]]
    if failed or not trace.is_file():
        print(f"coldstart_run: {CASE} failed {failed} or wrote no trace", file=sys.stderr)
        return 1
    (folder / "results" / f"{CASE}.source.json").write_text(json.dumps({"case": CASE, "params": str(params)}))
    print(f"coldstart_run: {CASE} {record['figures']}, trace in {trace}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
