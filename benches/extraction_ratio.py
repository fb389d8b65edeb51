"""Extracted over schematic oscillator frequency, band by band"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import vco_post  # noqa: E402
from benches.spice import BenchError  # noqa: E402


def ratios(schematic, extracted):
    """Per band, the extracted over schematic frequency at every tuning point."""
    result = {}
    for band in range(vco_post.BANDS):
        result[band] = [vco_post.frequency(extracted, band, tune) / vco_post.frequency(schematic, band, tune)
                        for tune in vco_post.TUNE_POINTS]
    return result


def figures(schematic, extracted):
    table = ratios(schematic, extracted)
    every = [ratio for row in table.values() for ratio in row]
    return {
        "ratio_min": min(every),
        "ratio_max": max(every),
        "fast_1p2_schematic_mhz": vco_post.figures(schematic)["f_fast_1p2_mhz"],
        "fast_1p2_extracted_mhz": vco_post.figures(extracted)["f_fast_1p2_mhz"],
    }


def main(argv):
    if len(argv) != 3:
        print("usage: extraction_ratio.py SCHEMATIC_RUN_LOG EXTRACTED_RUN_LOG", file=sys.stderr)
        return 2
    try:
        tables = []
        for name in argv[1:]:
            print(f"reading {name}")
            tables.append(vco_post.parse_points(pathlib.Path(name).read_text(errors="replace")))
        schematic, extracted = tables

        # print the band table, then the figures
        for band, row in ratios(schematic, extracted).items():
            print(f"band {band:2d} ratio: " + " ".join(f"{ratio:.3f}" for ratio in row))
        for name, value in figures(schematic, extracted).items():
            print(f"{name} = {value:.6g}")
    except (OSError, BenchError) as error:
        print(f"extraction_ratio: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
