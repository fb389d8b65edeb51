"""Lock sequences of the logic on the loop model"""

import json
import os
import shutil
import sys
import tempfile
from pathlib import Path

import cocotb

from model import params as model_params

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "logic"
TOP = "cuylo_logic"
MODULE = "logic_bench"

SCENARIOS = {
    "coldstart": ["coldstart_us"],
    "relock": ["relock_us", "unlock_flag_us"],
    "unlock_flag": ["unlock_flag_us", "relock_us"],
    "false_unlocks": ["false_unlocks"],
    "relock_spread": ["relock_us", "unlock_flag_us"],
}
TARGETS_MHZ = (600.0, 800.0, 900.0)

# Reference loss with spread on
GAP_S = 20e-6
SPREAD_DEPTH = 327
SPREAD_PERIOD_S = 1 / 32e3
FRACTION = 0.04
GAP_AFTER_LOCK_S = tuple(2e-6 + k * SPREAD_PERIOD_S / 3 for k in range(3))


class ScenarioError(RuntimeError):
    pass


_runners = {}


def sources(root=ROOT):
    """RTL sources in compile order from rtl/files.f."""
    listing = Path(root) / "rtl" / "files.f"
    if not listing.is_file():
        raise ScenarioError(f"no source list at {listing}")
    names = [line.strip() for line in listing.read_text().splitlines()]
    paths = [Path(root) / name for name in names if name and not name.startswith(("#", "//"))]
    missing = [str(path) for path in paths if not path.is_file()]
    if not paths or missing:
        raise ScenarioError(f"rtl/files.f lists no sources or missing ones: {missing}")
    return paths


def build(build_dir, source_paths=None):
    """Compile the logic with Icarus and return the cocotb runner."""
    from cocotb_tools.runner import get_runner

    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ScenarioError("iverilog and vvp must be on PATH")
    runner = get_runner("icarus")
    try:
        runner.build(
            sources=list(source_paths or sources()),
            hdl_toplevel=TOP,
            build_dir=str(build_dir),
            build_args=["-g2012"],
            timescale=("1ns", "1ps"),
            always=True,
        )
    except (SystemExit, RuntimeError) as error:
        raise ScenarioError(f"the logic does not build: {error}") from None
    return runner


def run_case(runner, build_dir, case, parameter_file, settings=None, module=MODULE):
    """Run one case of the bench and return its checks and figures."""
    build_dir = Path(build_dir).resolve()
    results = build_dir / "results"
    results.mkdir(parents=True, exist_ok=True)
    record = results / f"{case}.json"
    record.unlink(missing_ok=True)
    environment = {
        "LOGIC_PARAMS": str(Path(parameter_file).resolve()),
        "LOGIC_RESULTS": str(results),
    }

    # The runner hands its own sys.path to the simulator's Python
    for folder in (str(BENCH), str(ROOT)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    environment.update({key: str(value) for key, value in (settings or {}).items()})
    try:
        runner.test(
            test_module=module,
            hdl_toplevel=TOP,
            testcase=[case],
            build_dir=str(build_dir),
            test_dir=str(build_dir),
            results_xml=str(build_dir / f"{case}.results.xml"),
            log_file=str(build_dir / f"{case}.log"),
            extra_env=environment,
            seed=1,
        )
    except SystemExit:
        # A failed check ends the runner; the record says which
        pass
    if not record.is_file():
        raise ScenarioError(f"case {case} wrote no record; see {build_dir / (case + '.log')}")
    try:
        return json.loads(record.read_text())
    except json.JSONDecodeError as error:
        raise ScenarioError(f"record of case {case} is not JSON: {error}") from None


def run(parameter_file, scenario, target_mhz=800.0, build_dir=None, gap_after_lock_s=None):
    """Run one lock sequence of the logic on the loop model and return its figures.

    parameter_file is a corner's parameter JSON (model/params.py checks it first).
    scenario is one of:

      "coldstart"      coldstart_us, from the start write after reset to the lock flag,
                       at target_mhz (the model bench takes the worst of 600, 800, 900)
      "relock"         relock_us and unlock_flag_us from one run locked at target_mhz
                       with spread off: the reference stops for 20 us with the codes
                       kept, lol is timed from the last reference edge and relock from
                       the first returning edge to the lock flag
      "unlock_flag"    the same run as "relock"
      "relock_spread"  the same figures with 0.5 % spread on and a nonzero fraction
                       (N as for "false_unlocks"), the gap starting gap_after_lock_s
                       after the lock flag, which sets its place in the spread period
      "false_unlocks"  false_unlocks, lock drops over four spread periods at 0.5 %
                       spread with a nonzero fraction, default window bound; N is
                       target / 50 MHz + 0.04, or - 0.04 where that would pass 18

    Example: run("model/params/tt.json", "coldstart", 600.0) returns
    {"coldstart_us": 21.3}. A figure that a run cannot give (no lock, for example)
    is returned as None. A missing or garbled parameter file, a logic that does not
    build or a simulation that does not finish raises an exception.
    """
    if scenario not in SCENARIOS:
        raise ScenarioError(f"unknown scenario {scenario!r}, expected one of {sorted(SCENARIOS)}")
    settings = {"LOGIC_SCENARIO": scenario, "LOGIC_TARGET_MHZ": target_mhz}
    case, module = "scenario", MODULE
    if scenario == "relock_spread":
        if gap_after_lock_s is None or not 0 <= gap_after_lock_s <= SPREAD_PERIOD_S:
            raise ScenarioError(f"relock_spread needs a gap position within the spread period, "
                                f"found {gap_after_lock_s}")
        settings["LOGIC_GAP_AFTER_LOCK_S"] = gap_after_lock_s
        case, module = "relock_spread", "model.scenarios"
    model_params.load(parameter_file)
    owned = build_dir is None
    folder = Path(tempfile.mkdtemp(prefix="cuylo_logic_")) if owned else Path(build_dir).resolve()
    try:
        # Compile the logic once for a kept build folder, because a bench runs 24 cases in it
        runner = None if owned else _runners.get(folder)
        if runner is None:
            runner = build(folder)
            if not owned:
                _runners[folder] = runner
        record = run_case(runner, folder, case, parameter_file, settings, module)
    finally:
        if owned:
            shutil.rmtree(folder, ignore_errors=True)
    figures = record.get("figures", {})
    missing = [name for name in SCENARIOS[scenario] if name not in figures]
    if missing:
        raise ScenarioError(f"scenario {scenario} returned no {missing}")
    return {name: figures[name] for name in SCENARIOS[scenario]}


def worst_relock(runs):
    """Largest relock_us and unlock_flag_us over the gap positions, with the position of each.

    runs maps a gap position in s to the figures of its run. A run without a figure
    makes that figure None, because a gap the loop never recovers from is no pass.
    """
    if not runs:
        raise ScenarioError("no relock runs to judge")
    result = {}
    for name in ("relock_us", "unlock_flag_us"):
        values = {position: figures.get(name) for position, figures in runs.items()}
        if any(value is None for value in values.values()):
            result[name], result[name + "_at_s"] = None, None
            continue
        position = max(values, key=values.get)
        result[name], result[name + "_at_s"] = values[position], position
    return result


# Cocotb case run by the simulator for "relock_spread"

@cocotb.test()
async def relock_spread(dut):
    from harness import Harness
    from logic_bench import changed_codes, lock_at

    h = Harness(dut)
    target_mhz = float(os.environ["LOGIC_TARGET_MHZ"])
    gap_after = float(os.environ["LOGIC_GAP_AFTER_LOCK_S"])
    period = 1 / h.params["ref_hz"]

    # Lock with spread and a fraction
    n_value = target_mhz * 1e6 / h.params["ref_hz"]
    n_value += FRACTION if n_value + FRACTION <= 18 else -FRACTION
    _, t_lock = await lock_at(h, n_value, spread=SPREAD_DEPTH, spread_en=True)
    relock_us = unlock_flag_us = None
    if t_lock is not None:
        await h.run_for(gap_after)
        locked = h.samples[-1]

        # Stop the reference and time lol
        t_stop = h.loop.slot * period
        h.loop.add_reference_gap(t_stop, t_stop + GAP_S)
        t_lol = await h.run_until(lambda sample: sample.lol, GAP_S)
        if t_lol is not None:
            unlock_flag_us = round((t_lol - (t_stop - period)) * 1e6, 3)

        # Time the relock from the first returning edge, codes kept
        await h.run_until(lambda sample: sample.reference, GAP_S + 1e-6)
        t_return = h.samples[-1].t
        t_relock = await h.run_until(lambda sample: sample.lock, 20e-6)
        moved = [name for name in changed_codes(h.samples[-1], locked) if name != "n"]
        if t_relock is not None and not moved:
            relock_us = round((t_relock - t_return) * 1e6, 3)
        dut._log.info(f"gap {gap_after * 1e6:.2f} us after lock: lol {unlock_flag_us} us, "
                      f"relock {relock_us} us, codes changed {moved}")
    h.figure("relock_us", relock_us)
    h.figure("unlock_flag_us", unlock_flag_us)
    h.save("relock_spread")
