#!/usr/bin/env python3
"""Oscillator tuning curves"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from benches import vco_post  # noqa: E402
from benches.spice import BenchError  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import runs  # noqa: E402

OUTPUT = HERE / "tuning_curves.png"


def main(argv):
    if len(argv) != 2:
        print("usage: tuning_curves.py RUN_LOG (run.log of a vco bench run folder)", file=sys.stderr)
        return 2
    log = pathlib.Path(argv[1])
    print(f"tuning_curves: reading {log}")
    if not log.is_file():
        print(f"tuning_curves: no run log {log}", file=sys.stderr)
        return 1
    netlist = runs.oscillator_netlist(log.parent)
    corner = log.parent.name
    run = "/".join(log.parts[-5:])
    table = vco_post.parse_points(log.read_text(errors="replace"))

    # draw one curve a band, numbered at its right end
    figure, axes = plt.subplots(figsize=(7, 5))
    colours = plt.get_cmap("viridis")
    for band in range(vco_post.BANDS):
        freqs = [vco_post.frequency(table, band, tune) / 1e6 for tune in vco_post.TUNE_POINTS]
        axes.plot(vco_post.TUNE_POINTS, freqs, marker=".", linewidth=1, color=colours(band / (vco_post.BANDS - 1)))
        axes.annotate(f"{band}", (vco_post.TUNE_POINTS[-1], freqs[-1]), xytext=(4, -3),
                      textcoords="offset points", fontsize=7)

    # mark the range and the window
    axes.axhspan(600, 900, color="0.9", zorder=0)
    axes.axvline(0.55, color="0.6", linestyle=":")
    axes.axvline(1.15, color="0.6", linestyle=":")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"Oscillator bands 0 to {vco_post.BANDS - 1} at fine 64, {corner}, {netlist} oscillator")
    figure.text(0.01, 0.01, f"doc/plots/tuning_curves.py from the vco bench's {run}", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(OUTPUT, dpi=90)
    print(f"tuning_curves: {netlist} oscillator at {corner}, wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, runs.RunError) as error:
        print(f"tuning_curves: {error}", file=sys.stderr)
        sys.exit(1)
