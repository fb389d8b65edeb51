"""Lock sequences of the logic on the loop model"""

import json
import shutil
import sys
import tempfile
from pathlib import Path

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
}
TARGETS_MHZ = (600.0, 800.0, 900.0)


class ScenarioError(RuntimeError):
    pass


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


def run_case(runner, build_dir, case, parameter_file, settings=None):
    """Run one case of the bench and return its checks and figures."""
    build_dir = Path(build_dir)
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
            test_module=MODULE,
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


def run(parameter_file, scenario, target_mhz=800.0, build_dir=None):
    """Run one lock sequence of the logic on the loop model and return its figures.

    parameter_file is a corner's parameter JSON (model/params.py checks it first).
    scenario is one of:

      "coldstart"      coldstart_us, from the start write after reset to the lock flag,
                       at target_mhz (the model bench takes the worst of 600, 800, 900)
      "relock"         relock_us and unlock_flag_us from one run locked at target_mhz:
                       the reference stops for 20 us with the codes kept, lol is timed
                       from the last reference edge and relock from the first returning
                       edge to the lock flag
      "unlock_flag"    the same run as "relock"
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
    model_params.load(parameter_file)
    owned = build_dir is None
    folder = Path(tempfile.mkdtemp(prefix="cuylo_logic_")) if owned else Path(build_dir)
    try:
        runner = build(folder)
        settings = {"LOGIC_SCENARIO": scenario, "LOGIC_TARGET_MHZ": target_mhz}
        record = run_case(runner, folder, "scenario", parameter_file, settings)
    finally:
        if owned:
            shutil.rmtree(folder, ignore_errors=True)
    figures = record.get("figures", {})
    missing = [name for name in SCENARIOS[scenario] if name not in figures]
    if missing:
        raise ScenarioError(f"scenario {scenario} returned no {missing}")
    return {name: figures[name] for name in SCENARIOS[scenario]}
