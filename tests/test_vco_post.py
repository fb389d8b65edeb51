"""Tests of the oscillator tuning figures."""

import importlib.util
import pathlib
import subprocess
import sys

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "benches" / "vco_post.py"
spec = importlib.util.spec_from_file_location("vco_post", SCRIPT)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

TUNES = post.TUNE_POINTS
DECK_TUNES = ("0.50", "0.55", "0.64", "0.745", "0.85", "0.955", "1.06", "1.15", "1.20")


def linear_bands(bottoms_mhz, gain=0.25, watts=lambda tune: 1e-3 + 1e-3 * tune):
    """Bands with f = bottom * (1 + gain * (vtune - 0.5) / 0.7), exactly linear."""
    lines = []
    for band, bottom in enumerate(bottoms_mhz):
        for text in DECK_TUNES:
            tune = float(text)
            freq = bottom * 1e6 * (1 + gain * (tune - 0.5) / 0.7)
            lines.append(f"point {band} {text} {freq:.9e} {watts(tune):.6e} 0.5e-3")
    return "\n".join(lines) + "\n"


def drift_lines(held=None, codes=None):
    """Held-band points (MHz by temperature and supply) and fine points (MHz by code)."""
    held = held or {(temp, supply): 800.0 for temp in (-40, 27, 125) for supply in ("1.71", "1.8", "1.89")}
    codes = codes or {0: 720.0, 63: 799.0, 64: 800.0, 65: 801.0, 127: 880.0}
    lines = [f"drift_point {temp} {supply} {freq * 1e6:.9e}" for (temp, supply), freq in held.items()]
    lines += [f"fine_point {code} {freq * 1e6:.9e}" for code, freq in codes.items()]
    return "\n".join(lines) + "\n"


def held_table(cold=(800.0, 800.0, 800.0), room=(800.0, 800.0, 800.0), hot=(800.0, 800.0, 800.0)):
    supplies = ("1.71", "1.8", "1.89")
    return {(temp, supply): freq for temp, row in zip((-40, 27, 125), (cold, room, hot))
            for supply, freq in zip(supplies, row)}


def geometric(top_mhz=1500.0, ratio=1.1):
    return [top_mhz / ratio ** band for band in range(16)]


def test_known_linear_bands():
    print("checking figures of sixteen exactly linear bands")
    bottoms = geometric()
    values = post.figures(post.parse_points(linear_bands(bottoms)))
    assert values["fmin_mhz"] == pytest.approx(bottoms[15])
    assert values["fmax_mhz"] == pytest.approx(bottoms[0] * 1.25)
    assert values["f_fast_1p2_mhz"] == pytest.approx(bottoms[0] * 1.25)
    # span of a 1.25 ratio over the mean is 0.25 / 1.125
    assert values["span_min_pct"] == pytest.approx(25 / 1.125 * 100 / 100)
    assert values["kvco_lin_pct"] == pytest.approx(0.0, abs=1e-4)
    # every pair has the same overlap: 1.25 / 1.1 against 1
    overlap = (1.25 / 1.1 - 1) / ((1.25 / 1.1 + 1) / 2) * 100
    assert values["overlap_min_pct"] == pytest.approx(overlap)


def test_gain_and_power_at_800():
    print("checking the 800 MHz operating point")
    bottoms = geometric()
    values = post.figures(post.parse_points(linear_bands(bottoms)))
    band = values["band_800"]
    slope = bottoms[band] * 0.25 / 0.7
    assert values["kvco_800_mhz_per_v"] == pytest.approx(slope, rel=1e-6)
    tune = 0.5 + (800 / bottoms[band] - 1) * 0.7 / 0.25
    assert values["vtune_800_v"] == pytest.approx(tune, rel=1e-6)
    assert values["power_mw"] == pytest.approx(1 + tune, rel=1e-6)
    # the chosen band is the one nearest mid-window
    other = [b for b in range(16) if bottoms[b] <= 800 <= bottoms[b] * 1.25]
    distances = {b: abs(0.5 + (800 / bottoms[b] - 1) * 0.7 / 0.25 - 0.85) for b in other}
    assert band == min(distances, key=distances.get)


def test_gain_sign_and_scale():
    print("checking that a doubled gain doubles Kvco")
    one = post.figures(post.parse_points(linear_bands(geometric(), gain=0.2)))
    two = post.figures(post.parse_points(linear_bands(geometric(), gain=0.4)))
    assert two["span_min_pct"] > one["span_min_pct"]
    table = post.parse_points(linear_bands(geometric(), gain=0.2))
    assert post.span_pct(table, 3) > 0


@pytest.mark.parametrize("narrow", [7, 10])
def test_overlap_minimum_found_in_either_position(narrow):
    print(f"checking the narrowest overlap at pair {narrow}")
    bottoms = [1400.0]
    for band in range(1, 16):
        step = 1.17 if band == narrow + 1 else 1.08
        bottoms.append(bottoms[-1] / step)
    table = post.parse_points(linear_bands(bottoms, gain=0.25))
    overlaps = post.overlaps_pct(table)
    values = post.figures(table)
    assert narrow in overlaps and len(overlaps) >= 3
    assert values["overlap_min_pct"] == pytest.approx(overlaps[narrow])
    assert overlaps[narrow] < min(v for b, v in overlaps.items() if b != narrow)


@pytest.mark.parametrize("bent", [2, 11])
def test_linearity_worst_band_in_either_position(bent):
    print(f"checking a bent tuning curve in band {bent}")
    text = linear_bands(geometric())
    lines = []
    for line in text.splitlines():
        words = line.split()
        if int(words[1]) == bent and words[2] == "0.85":
            words[3] = f"{float(words[3]) * 1.02:.9e}"
        lines.append(" ".join(words))
    values = post.figures(post.parse_points("\n".join(lines)))
    assert values["kvco_lin_pct"] > 5


def test_failed_point_fails():
    print("checking that a failed point is an error")
    text = linear_bands(geometric()).replace("point 7 0.85", "point 7 0.85 failed #", 1)
    with pytest.raises(post.BenchError):
        post.parse_points(text)


def test_missing_band_fails():
    print("checking that a missing band is an error")
    text = "\n".join(line for line in linear_bands(geometric()).splitlines() if not line.startswith("point 15 "))
    with pytest.raises(post.BenchError):
        post.parse_points(text)


def test_missing_vtune_point_fails():
    print("checking that a missing vtune point is an error")
    text = "\n".join(line for line in linear_bands(geometric()).splitlines() if not line.startswith("point 3 1.06 "))
    with pytest.raises(post.BenchError):
        post.parse_points(text)


def test_garbled_number_fails():
    print("checking that a garbled number is an error")
    text = linear_bands(geometric()).replace("point 2 0.50 ", "point 2 0.50 x", 1)
    with pytest.raises(post.BenchError):
        post.parse_points(text)


def test_no_band_reaching_800_fails():
    print("checking that a range above 800 MHz is an error")
    with pytest.raises(post.BenchError):
        post.figures(post.parse_points(linear_bands([2000.0 / 1.05 ** b for b in range(16)])))


def test_missing_log_exits_nonzero(tmp_path):
    print("checking the script on an empty folder")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0


def test_script_prints_figures(tmp_path):
    print("checking the script end to end")
    (tmp_path / "run.log").write_text("ngspice chatter\n" + linear_bands(geometric()) + drift_lines(
        held_table(cold=(790.0, 792.0, 794.0), hot=(808.0, 810.0, 812.0))))
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "fmin_mhz = " in result.stdout
    assert "overlap_min_pct = " in result.stdout
    assert "drift_pct = 2.75" in result.stdout
    assert "fine_reach_up_d = " in result.stdout


def drift_of(held, codes=None):
    return post.drift_figures(*post.parse_drift(drift_lines(held, codes)))


def test_drift_known_answer():
    print("checking drift, pushing and fine reach on a known table")
    values = drift_of(held_table(cold=(780.0, 784.0, 788.0), hot=(812.0, 816.0, 820.0)))
    # 780 to 820 MHz against 800 MHz at 27 C and 1.8 V
    assert values["drift_pct"] == pytest.approx(5.0)
    # 8 MHz over 180 mV at 784 MHz, per 100 mV
    assert values["pushing_pct_per_100mv"] == pytest.approx(8 / 784 * 100 / 1.8)
    assert values["fine_down_pct"] == pytest.approx(10.0)
    assert values["fine_up_pct"] == pytest.approx(10.0)
    assert values["fine_reach_down_d"] == pytest.approx(2.0)
    assert values["fine_step_pct"] == pytest.approx(0.125)


@pytest.mark.parametrize("where", ["cold", "hot"])
def test_pushing_worst_temperature_in_either_position(where):
    print(f"checking that the steepest supply slope is found when it is {where}")
    steep, flat = (796.0, 800.0, 804.0), (799.0, 800.0, 801.0)
    held = held_table(cold=steep, hot=flat) if where == "cold" else held_table(cold=flat, hot=steep)
    values = drift_of(held)
    assert values["pushing_pct_per_100mv"] == pytest.approx(8 / 800 * 100 / 1.8)
    assert values["drift_pct"] == pytest.approx(1.0)


def test_falling_supply_slope_counts_as_pushing():
    values = drift_of(held_table(room=(808.0, 800.0, 792.0)))
    assert values["pushing_pct_per_100mv"] == pytest.approx(16 / 800 * 100 / 1.8)


def test_reversed_fine_dac_fails():
    print("checking that a fine DAC running the wrong way is an error")
    with pytest.raises(post.BenchError):
        drift_of(held_table(hot=(810.0, 810.0, 810.0)), {0: 880.0, 63: 801.0, 64: 800.0, 65: 799.0, 127: 720.0})


def test_missing_drift_point_fails():
    text = "\n".join(line for line in drift_lines().splitlines() if not line.startswith("drift_point 125 1.89"))
    with pytest.raises(post.BenchError):
        post.parse_drift(text)


def test_missing_fine_point_fails():
    text = "\n".join(line for line in drift_lines().splitlines() if not line.startswith("fine_point 127"))
    with pytest.raises(post.BenchError):
        post.parse_drift(text)


def test_failed_drift_point_fails():
    text = drift_lines().replace("drift_point -40 1.71 ", "drift_point -40 1.71 failed #", 1)
    with pytest.raises(post.BenchError):
        post.parse_drift(text)


def test_flat_drift_fails():
    print("checking that a table with no drift cannot judge the reach")
    with pytest.raises(post.BenchError):
        drift_of(held_table())


def only_tunes(text, tunes):
    """Keep the point lines of the given vtune texts, as a shorter deck prints them."""
    return "\n".join(line for line in text.splitlines() if line.split()[2] in tunes) + "\n"


def test_ends_known_answer():
    print("checking range, overlap and span from the band ends alone")
    bottoms = geometric()
    text = only_tunes(linear_bands(bottoms), ("0.50", "1.20"))
    values = post.ends_figures(post.parse_points(text, post.SWEEPS["ends"]))
    assert values["fmin_mhz"] == pytest.approx(bottoms[15])
    assert values["fmax_mhz"] == pytest.approx(bottoms[0] * 1.25)
    assert values["span_min_pct"] == pytest.approx(25 / 1.125 * 100 / 100)
    overlap = (1.25 / 1.1 - 1) / ((1.25 / 1.1 + 1) / 2) * 100
    assert values["overlap_min_pct"] == pytest.approx(overlap)


def test_ends_match_the_whole_sweep():
    print("checking that the ends give the whole sweep's range, overlap and span")
    bottoms = [1400.0 / 1.09 ** band for band in range(16)]
    full = post.figures(post.parse_points(linear_bands(bottoms, gain=0.3)))
    ends = post.ends_figures(post.parse_points(linear_bands(bottoms, gain=0.3), post.SWEEPS["ends"]))
    for name in ends:
        assert ends[name] == pytest.approx(full[name], rel=1e-12)


@pytest.mark.parametrize("narrow", [1, 13])
def test_ends_narrowest_band_in_either_position(narrow):
    print(f"checking the narrowest band at {narrow}")
    text = []
    for line in only_tunes(linear_bands(geometric()), ("0.50", "1.20")).splitlines():
        words = line.split()
        if int(words[1]) == narrow and words[2] == "1.20":
            words[3] = f"{float(words[3]) / 1.25 * 1.1:.9e}"
        text.append(" ".join(words))
    values = post.ends_figures(post.parse_points("\n".join(text), post.SWEEPS["ends"]))
    assert values["span_min_pct"] == pytest.approx(10 / 1.05)


def test_ends_falling_band_fails():
    print("checking that a band tuning downward is an error")
    text = []
    for line in only_tunes(linear_bands(geometric()), ("0.50", "1.20")).splitlines():
        words = line.split()
        if words[1] == "6":
            words[2] = {"0.50": "1.20", "1.20": "0.50"}[words[2]]
        text.append(" ".join(words))
    with pytest.raises(post.BenchError):
        post.ends_figures(post.parse_points("\n".join(text), post.SWEEPS["ends"]))


def test_ends_missing_end_fails():
    print("checking that a band without its 1.20 V end is an error")
    text = only_tunes(linear_bands(geometric()), ("0.50", "1.20")).replace("point 9 1.20 ", "# ", 1)
    with pytest.raises(post.BenchError):
        post.parse_points(text, post.SWEEPS["ends"])


def test_slope_known_answer():
    print("checking the linearity from the slope points alone")
    slope = post.SWEEPS["slope"]
    assert slope == (0.50, 0.55, 0.64, 0.745, 0.85, 0.955, 1.06, 1.15)
    text = only_tunes(linear_bands(geometric()), DECK_TUNES[:-1])
    assert post.slope_figures(post.parse_points(text, slope))["kvco_lin_pct"] == pytest.approx(0.0, abs=1e-4)

    # 2 % high at 0.85 V: the slopes beside it move by 2 % of f(0.85) over 0.105 V against the tap slope
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[1] == "4" and words[2] == "0.85":
            words[3] = f"{float(words[3]) * 1.02:.9e}"
        lines.append(" ".join(words))
    bottom = geometric()[4]
    at_middle = bottom * (1 + 0.25 * 0.35 / 0.7)
    tap_slope = bottom * 0.25 / 0.7
    expected = 0.02 * at_middle / 0.105 / tap_slope * 100
    values = post.slope_figures(post.parse_points("\n".join(lines), slope))
    assert values["kvco_lin_pct"] == pytest.approx(expected, rel=1e-6)


def test_slope_missing_point_fails():
    print("checking that a slope log without its 1.15 V point is an error")
    text = only_tunes(linear_bands(geometric()), DECK_TUNES[:-2])
    with pytest.raises(post.BenchError):
        post.parse_points(text, post.SWEEPS["slope"])


@pytest.mark.parametrize("sweep, tunes, figure", [
    ("ends", ("0.50", "1.20"), "span_min_pct = 22.2222"),
    ("slope", DECK_TUNES[:-1], "kvco_lin_pct = "),
])
def test_script_prints_sweep_figures(tmp_path, sweep, tunes, figure):
    print(f"checking the script on a {sweep} log")
    (tmp_path / "run.log").write_text("ngspice chatter\n" + only_tunes(linear_bands(geometric()), tunes))
    result = subprocess.run([sys.executable, str(SCRIPT), "--sweep", sweep, str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert figure in result.stdout
    assert "drift_pct" not in result.stdout


@pytest.mark.parametrize("sweep", ["ends", "slope"])
def test_script_sweep_without_points_fails(tmp_path, sweep):
    print(f"checking the script on a {sweep} log with no points")
    (tmp_path / "run.log").write_text("ngspice chatter\n")
    result = subprocess.run([sys.executable, str(SCRIPT), "--sweep", sweep, str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
