"""Bring-up scripts on the driver library"""

import argparse
import importlib
import sys
import time

from model import events, params as model_params

from driver import host

SCRIPTS = ("cold_start", "retune", "bad_write", "relock_after_ref_loss", "relock_restart")


def run_script(name, library, params):
    module = importlib.import_module(f"driver.scripts.{name}")
    bench = host.Bench(library, params, out=lambda line: print(line, flush=True))
    print(f"== {name}", flush=True)
    started = time.perf_counter()
    try:
        module.run(bench)
    finally:
        bench.close()
    verdict = "pass" if bench.failures == 0 else f"FAIL ({bench.failures} checks)"
    print(f"== {name} {verdict} in {time.perf_counter() - started:.1f} s of host time", flush=True)
    return bench.failures == 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run bring-up scripts of the driver against the Verilated logic and the loop model.")
    parser.add_argument("script", help=f"one of {', '.join(SCRIPTS)}, or all")
    parser.add_argument("--library", default=str(host.LIBRARY), help="driver library built by make bringup-library")
    parser.add_argument("--params", help="model parameter file (default: the model bench's tt file, else the logic bench's own)")
    arguments = parser.parse_args(argv)

    names = SCRIPTS if arguments.script == "all" else (arguments.script,)
    unknown = [name for name in names if name not in SCRIPTS]
    if unknown:
        print(f"error: no bring-up script {unknown[0]}; choose from {', '.join(SCRIPTS)} or all", file=sys.stderr)
        return 2

    # Load the library and the parameters before any script runs
    try:
        library = host.load_library(arguments.library)
        parameter_path = arguments.params or host.parameter_file()
        params = events.load(parameter_path)
    except (host.LibraryError, model_params.ParameterError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"library {arguments.library}", flush=True)
    print(f"parameters {parameter_path} (corner {params['corner']})", flush=True)

    passed = True
    for name in names:
        try:
            passed &= run_script(name, library, params)
        except host.DriverError as error:
            print(f"error: {name}: {error}", flush=True)
            passed = False
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
