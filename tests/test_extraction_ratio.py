"""Tests of the extraction ratio."""

import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "extraction_ratio.py"
spec = importlib.util.spec_from_file_location("extraction_ratio", SCRIPT)
ratio = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ratio)

DECK_TUNES = ("0.50", "0.55", "0.64", "0.745", "0.85", "0.955", "1.06", "1.15", "1.20")


def bands(scale=lambda band, tune: 1.0):
    """Sixteen bands of 700 MHz at 0.5 V rising 25 % over the window, times scale."""
    lines = []
    for band in range(16):
        for text in DECK_TUNES:
            tune = float(text)
            freq = 1500e6 / 1.1 ** band * (1 + 0.25 * (tune - 0.5) / 0.7) * scale(band, tune)
            lines.append(f"point {band} {text} {freq:.9e} 1e-3 0.5e-3")
    return "\n".join(lines) + "\n"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


def test_known_ratio(tmp_path):
    result = run(write(tmp_path, "s.log", bands()), write(tmp_path, "e.log", bands(lambda b, t: 0.8)))
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(values["ratio_min"]) == pytest.approx(0.8, rel=1e-6)
    assert float(values["ratio_max"]) == pytest.approx(0.8, rel=1e-6)
    assert float(values["fast_1p2_schematic_mhz"]) == pytest.approx(1875.0, rel=1e-6)
    assert float(values["fast_1p2_extracted_mhz"]) == pytest.approx(1500.0, rel=1e-6)


@pytest.mark.parametrize("slow_band", [0, 15])
def test_extremes_found_in_either_position(slow_band, tmp_path):
    # one band slowed to 0.6, another sped to 1.1, each at either end of the table
    fast_band = 15 - slow_band

    def scale(band, tune):
        return 0.6 if band == slow_band else 1.1 if band == fast_band else 0.9

    schematic = ratio.vco_post.parse_points(bands())
    extracted = ratio.vco_post.parse_points(bands(scale))
    figures = ratio.figures(schematic, extracted)
    assert figures["ratio_min"] == pytest.approx(0.6, rel=1e-6)
    assert figures["ratio_max"] == pytest.approx(1.1, rel=1e-6)


def test_swapped_logs_invert_the_ratio(tmp_path):
    schematic = ratio.vco_post.parse_points(bands(lambda b, t: 0.5))
    extracted = ratio.vco_post.parse_points(bands())
    assert ratio.figures(schematic, extracted)["ratio_min"] == pytest.approx(2.0, rel=1e-6)


def test_missing_log_fails(tmp_path):
    result = run(write(tmp_path, "s.log", bands()), str(tmp_path / "absent.log"))
    assert result.returncode != 0


def test_garbled_point_fails(tmp_path):
    garbled = bands().replace("point 3 0.85", "point 3 0.85x", 1)
    result = run(write(tmp_path, "s.log", bands()), write(tmp_path, "e.log", garbled))
    assert result.returncode != 0


def test_missing_band_fails(tmp_path):
    short = "\n".join(line for line in bands().splitlines() if not line.startswith("point 7 "))
    result = run(write(tmp_path, "s.log", short), write(tmp_path, "e.log", bands()))
    assert result.returncode != 0
