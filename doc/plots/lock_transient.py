#!/usr/bin/env python3
"""Lock transient plot"""

import argparse
import csv
import json
import pathlib
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import runs  # noqa: E402

NAMES = ("corner", "settling_time", "settling_offsets", "model_offsets", "step_time", "step_vctrl",
         "model_vctrl")
TRACE_COLUMNS = ("t_us", "frequency_mhz", "vctrl", "lock", "band")


def read_trace(path):
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or any(name not in rows[0] for name in TRACE_COLUMNS):
        raise runs.RunError(f"{path} lacks one of the columns {', '.join(TRACE_COLUMNS)}")
    try:
        return {name: np.array([float(row[name]) for row in rows]) for name in TRACE_COLUMNS}
    except (TypeError, ValueError) as error:
        raise runs.RunError(f"{path}: {error}") from None


def main():
    parser = argparse.ArgumentParser(description="plot the cold start trace and the loop bench's trajectories")
    parser.add_argument("coldstart", help="coldstart_800.csv written by doc/plots/coldstart_run.py")
    parser.add_argument("trajectories", help="trajectories.npz from a loop bench run folder")
    parser.add_argument("--out", default=str(HERE / "lock_transient.png"))
    args = parser.parse_args()

    # read both runs
    trace_path, loop_path = pathlib.Path(args.coldstart), pathlib.Path(args.trajectories)
    print(f"lock_transient: reading {trace_path} and {loop_path}", flush=True)
    try:
        trace = read_trace(trace_path)
        source = json.loads((trace_path.parent / "coldstart_800.source.json").read_text())
        model_folder = pathlib.Path(source["params"]).parent
        model_corner = json.loads(pathlib.Path(source["params"]).read_text())["corner"]
        model_netlist = runs.oscillator_netlist(model_folder) if (model_folder / "cells.spice").is_file() \
            else "unknown (parameter file outside a model bench run)"
        loop_netlist = runs.oscillator_netlist(loop_path.parent)
        data = np.load(loop_path)
    except (OSError, KeyError, ValueError, runs.RunError) as error:
        print(f"lock_transient: {error}", file=sys.stderr)
        return 1
    missing = [name for name in NAMES if name not in data.files]
    if missing:
        print("lock_transient: missing " + ", ".join(missing), file=sys.stderr)
        return 1
    corner = str(data["corner"])

    figure, (start, settle, step) = plt.subplots(3, 1, figsize=(7.5, 9))

    # draw the cold start of the model with the logic
    start.plot(trace["t_us"], trace["frequency_mhz"], "k", linewidth=0.8, label="oscillator")
    locked = trace["lock"] > 0
    if locked.any():
        start.axvline(trace["t_us"][np.argmax(locked)], color="g", linestyle="--", label="lock asserted")
    start.axhline(800, color="0.6", linestyle=":")
    start.set_xlabel("time after reset (us)")
    start.set_ylabel("frequency (MHz)")
    start.set_title(f"Cold start to 800 MHz, {model_corner}, model with the logic "
                    f"({model_netlist} oscillator parameters)", fontsize=9)
    start.grid(True, alpha=0.3)
    start.legend(fontsize=8)

    # draw the settling run and the transistor run against the model
    settle.plot(data["settling_time"] * 1e6, data["settling_offsets"] * 1e12, "k", label="settling run")
    settle.plot(data["settling_time"] * 1e6, data["model_offsets"] * 1e12, "r--", label="linear model")
    settle.set_xlabel("time after the 2 ns step (us)")
    settle.set_ylabel("fb - ref at each edge (ps)")
    settle.set_title(f"Loop bench settling run, {corner}, fitted to the {loop_netlist} oscillator", fontsize=9)
    settle.grid(True, alpha=0.3)
    settle.legend(fontsize=8)
    step.plot(data["step_time"] * 1e9, data["step_vctrl"] * 1e3, "ko-", label="transistor run")
    step.plot(data["step_time"] * 1e9, data["model_vctrl"] * 1e3, "r^--", label="linear model")
    step.set_xlabel("time after the 1 ns step (ns)")
    step.set_ylabel("vctrl change (mV)")
    step.set_title(f"Loop bench transistor run, {corner}, {loop_netlist} oscillator", fontsize=9)
    step.grid(True, alpha=0.3)
    step.legend(fontsize=8)

    params_run = "/".join(pathlib.Path(source["params"]).parts[-5:])
    loop_run = "/".join(loop_path.parts[-5:])
    figure.text(0.01, 0.005, f"doc/plots/lock_transient.py: doc/plots/coldstart_run.py on {params_run}, "
                f"and {loop_run}", fontsize=6)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(args.out, dpi=80)
    print(f"lock_transient: wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
