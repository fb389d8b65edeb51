#!/usr/bin/env python3
"""Window detector bench: the deck benches/window.sp run for two ranges of bound codes side by side"""

import math
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import spice  # noqa: E402
from benches.spice import BenchError, measured  # noqa: E402

DECK = pathlib.Path(__file__).resolve().parent / "window.sp"
CODES = 4
# codes 0 and 1, then 2 and 3; the runs take about the same time, and the power is read at code 1
RANGES = ((0, 2), (2, 4))
POWER_CODE = 1
COUNTS = ("missed", "false_sets", "clear_failures", "missed_nominal", "failed_runs")
PRINTED = tuple(f"bound{code}_ns" for code in range(CODES)) + ("bound_skew_ps",) + COUNTS + ("power_uw",)


def deck_for(text, first, end):
    """The deck's text with its code range set to first up to, not including, end."""
    for name, value in (("code_first", first), ("code_end", end)):
        pattern = rf"^let {name} = \d+$"
        if len(re.findall(pattern, text, re.MULTILINE)) != 1:
            raise BenchError(f"the window deck has no single line 'let {name} = N'")
        text = re.sub(pattern, f"let {name} = {value}", text, flags=re.MULTILINE)
    return text


def with_circuit(text, header, netlist):
    """The deck with the corner's header and the netlist included after its title line."""
    title, _, body = text.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def parse_figures(text):
    """Every printed 'name = number' of the deck; a missing or garbled one is an error."""
    return {name: measured(text, name) for name in PRINTED}


def merge(parts):
    """The whole bench's figures from [(first, end, figures), ...] of runs over code ranges.

    Each bound comes from the run that bisected its code, the skew is the largest, the
    counts add up, and the power comes from the run that held code 1.
    """
    covered = sorted(code for first, end, _ in parts for code in range(first, end))
    if covered != list(range(CODES)):
        raise BenchError(f"the runs cover codes {covered}, not each of 0 to {CODES - 1} once")
    merged = {name: 0 for name in COUNTS}
    merged["bound_skew_ps"] = -math.inf
    for first, end, figures in parts:
        for code in range(first, end):
            merged[f"bound{code}_ns"] = figures[f"bound{code}_ns"]
        merged["bound_skew_ps"] = max(merged["bound_skew_ps"], figures["bound_skew_ps"])
        for name in COUNTS:
            merged[name] += figures[name]
        if first <= POWER_CODE < end:
            merged["power_uw"] = figures["power_uw"]
    return merged


def main():
    settings = spice.environment()
    text = DECK.read_text()

    def run(first, end):
        deck = with_circuit(deck_for(text, first, end), settings["header"], settings["netlist"])
        log = spice.run(settings["dir"], f"window_codes{first}{end - 1}", deck)
        return first, end, parse_figures(log)

    with ThreadPoolExecutor(max_workers=len(RANGES)) as pool:
        parts = [result.result() for result in [pool.submit(run, *codes) for codes in RANGES]]
    for name, value in merge(parts).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"window: {error}", file=sys.stderr)
        sys.exit(1)
