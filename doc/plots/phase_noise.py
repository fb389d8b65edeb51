#!/usr/bin/env python3
"""Phase-noise plot"""

import argparse
import pathlib
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent


def main():
    parser = argparse.ArgumentParser(description="plot the spectra saved by the noise bench")
    parser.add_argument("spectra", help="spectra.npz of a noise bench run folder")
    parser.add_argument("--out", default=str(HERE / "phase_noise.png"))
    args = parser.parse_args()

    # read the run
    print(f"phase_noise: reading {args.spectra}", flush=True)
    if not pathlib.Path(args.spectra).is_file():
        print(f"phase_noise: no spectra at {args.spectra}; the noise bench writes them in its run folder",
              file=sys.stderr)
        return 1
    data = np.load(args.spectra)
    f = data["offsets"]
    label = str(data["label"])
    names = [k[len("integer_"):] for k in data.files if k.startswith("integer_")]
    if not names:
        print("phase_noise: no integer-mode spectra in the file", file=sys.stderr)
        return 1

    # draw free-running and closed-loop spectra
    figure, axis = plt.subplots(figsize=(8, 5))
    free = sum(data[k] for k in data.files if k.startswith("free_"))
    axis.semilogx(f, 10 * np.log10(free), "k--", label="oscillator, free-running")
    total = sum(data[f"integer_{name}"] for name in names)
    axis.semilogx(f, 10 * np.log10(total), "k", linewidth=2, label="output, integer mode")
    for name in names:
        axis.semilogx(f, 10 * np.log10(data[f"integer_{name}"]), label=name)
    if "fractional_mash" in data.files:
        axis.semilogx(f, 10 * np.log10(data["fractional_mash"]), ":", label="MASH 1-1-1, fractional")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_ylim(-170, -40)
    axis.grid(True, which="both", alpha=0.3)
    axis.set_title(f"Estimated phase noise ({label})", fontsize=10)
    axis.legend(fontsize=8, ncol=2)
    parts = pathlib.Path(args.spectra).parts
    run = "/".join(parts[-5:]) if "spec" in parts else args.spectra
    figure.text(0.01, 0.01, f"doc/plots/phase_noise.py from {run}; "
                "an estimate from ISF kicks and .noise at frozen points", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(args.out, dpi=90)
    print(f"phase_noise: wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
