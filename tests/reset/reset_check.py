"""Reset test of cuylo_logic on Icarus"""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent / "reset_bench.sv"
TOP = "reset_bench"
TIME_LIMIT_S = 300

SUMMARY = re.compile(r"^checked (\d+) bits from cycle \d+ to \d+ after release, (\d+) unknown$")


class ResetTestError(RuntimeError):
    """The reset test could not run or its output could not be read."""


def source_files(root):
    """Read the RTL source list of a tree, in compile order."""
    listing = Path(root) / "rtl" / "files.f"
    if not listing.is_file():
        raise ResetTestError(f"no source list at {listing}")
    files = [Path(root) / line.strip() for line in listing.read_text().splitlines() if line.strip()]
    if not files:
        raise ResetTestError(f"{listing} lists no source")
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise ResetTestError(f"{listing} names missing files: {', '.join(missing)}")
    return files


def parse(text):
    """Return the count of unknown output bits from the bench's log."""
    found = [SUMMARY.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise ResetTestError(f"expected one summary line in the bench log, found {len(found)}")
    checked, unknown = (int(value) for value in found[0].groups())
    if checked == 0 or unknown > checked:
        raise ResetTestError(f"summary line is inconsistent: {found[0].group(0)}")
    return unknown


def count_unknown_outputs(root=ROOT, build_dir=None):
    """Build the tree's logic with the reset bench and count unknown output bits.

    Raises ResetTestError when Icarus is missing, the build fails, the run
    fails or its log has no readable summary.
    """
    root = Path(root)
    build_dir = Path(build_dir) if build_dir else root / "build" / "reset"
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not on PATH")

    # Compile with a common timescale, since the RTL carries none
    files = source_files(root)
    build_dir.mkdir(parents=True, exist_ok=True)
    commands = build_dir / "commands.f"
    commands.write_text("+timescale+1ns/1ps\n")
    image = build_dir / "reset_bench.vvp"
    print(f"building {len(files)} sources from {root} into {build_dir}")
    built = subprocess.run(
        ["iverilog", "-g2012", "-c", str(commands), "-s", TOP, "-o", str(image), str(BENCH)]
        + [str(path) for path in files],
        capture_output=True,
        text=True,
        timeout=TIME_LIMIT_S,
    )
    if built.returncode != 0 or not image.is_file():
        raise ResetTestError(f"iverilog failed:\n{built.stdout}{built.stderr}")

    # Run and read the summary
    print("running the reset bench")
    try:
        ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise ResetTestError(f"vvp did not finish in {TIME_LIMIT_S} s") from None
    print(ran.stdout, end="")
    if ran.returncode != 0:
        raise ResetTestError(f"vvp exited with {ran.returncode}:\n{ran.stderr}")
    return parse(ran.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=str(ROOT), help="tree holding rtl/files.f")
    parser.add_argument("--build", default=None, help="build folder, build/reset by default")
    arguments = parser.parse_args(argv)
    try:
        unknown = count_unknown_outputs(arguments.root, arguments.build)
    except (ResetTestError, OSError, subprocess.SubprocessError) as error:
        print(f"reset test could not run: {error}", file=sys.stderr)
        return 2
    print(f"reset_unknown = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
