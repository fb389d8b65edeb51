import pathlib

import numpy as np
import pytest

from benches import noise as bench
from benches import model as model_bench
from benches import spice
from model import noise

CASES = pathlib.Path(__file__).resolve().parent / "cases"
ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_flat_phase_noise_integrates_to_known_jitter():
    print("-120 dBc/Hz flat from 10 kHz to 25 MHz at 800 MHz: 1.406 ps rms")
    f = noise.offset_grid()
    flat = np.full_like(f, 1e-12)
    expected = np.sqrt(2 * 1e-12 * (25e6 - 10e3)) / (2 * np.pi * 800e6)
    assert expected == pytest.approx(1.406e-12, rel=1e-3)
    assert noise.integrated_jitter(f, flat, 800e6) == pytest.approx(expected, rel=1e-4)

    print("1/f^2 noise integrates to A (1/f1 - 1/f2)")
    slope = 1e-2 / f**2
    expected = np.sqrt(2 * 1e-2 * (1 / 10e3 - 1 / 25e6)) / (2 * np.pi * 800e6)
    assert noise.integrated_jitter(f, slope, 800e6) == pytest.approx(expected, rel=1e-3)


def test_integration_refuses_short_or_garbled_spectra():
    print("a spectrum that misses the band, or holds NaN, fails")
    f = noise.offset_grid(20e3, 25e6)
    with pytest.raises(ValueError):
        noise.integrated_jitter(f, np.ones_like(f) * 1e-12, 800e6)
    f = noise.offset_grid()
    garbled = np.full_like(f, 1e-12)
    garbled[10] = np.nan
    with pytest.raises(ValueError):
        noise.integrated_jitter(f, garbled, 800e6)
    with pytest.raises(ValueError):
        noise.integrated_jitter(f, -np.ones_like(f), 800e6)


def test_sinusoidal_isf_gives_textbook_ratio():
    print("Gamma = cos x: Gamma_rms^2 = 1/2, so L = S / (4 qmax^2 w^2)")
    points = 36
    x = (np.arange(points) + 0.5) / points
    q_max = 100e-15
    white = np.full(points, 4e-23)
    f = noise.offset_grid()
    isf = np.cos(2 * np.pi * x) / q_max
    white_part, flicker_part = noise.isf_phase_noise(f, isf, white)
    expected = 0.5 * 4e-23 / q_max**2 / (2 * (2 * np.pi * f) ** 2)
    assert np.allclose(white_part, expected, rtol=1e-9)
    assert not flicker_part.any()

    print("the same with six equal nodes is six times the noise")
    six, _ = noise.isf_phase_noise(f, isf, white, nodes=6)
    assert np.allclose(six, 6 * expected, rtol=1e-9)

    print("a zero-mean function upconverts no flicker; a mean c0 gives the 1/f^3 corner f_c c0^2 / Gamma_rms^2")
    corner = 1e6
    flicker = white[:, None] * corner / f[None, :]
    _, none = noise.isf_phase_noise(f, isf, white, [flicker])
    assert np.max(none / white_part) < 1e-20
    c0 = 0.3
    shifted = (np.cos(2 * np.pi * x) + c0) / q_max
    white_part, flicker_part = noise.isf_phase_noise(f, shifted, white, [flicker])
    gamma_rms2 = 0.5 + c0**2
    crossing = f[np.argmin(np.abs(flicker_part / white_part - 1))]
    assert crossing == pytest.approx(corner * c0**2 / gamma_rms2, rel=0.02)


def test_isf_rejects_mismatched_points():
    print("white noise on other points than the function fails")
    f = noise.offset_grid()
    with pytest.raises(ValueError):
        noise.isf_phase_noise(f, np.ones(10), np.ones(12))
    with pytest.raises(ValueError):
        noise.isf_phase_noise(f, np.ones(10), np.ones(10), [np.ones((10, 3))])


def first_order_loop(f):
    return 1e6 / (1j * f)


def test_oscillator_noise_through_known_loop():
    print("A/f^2 through 1/(1+L), L = fc/(j f): A/(f^2 + fc^2), an arctangent integral")
    f = noise.offset_grid()
    level = 1e-2
    shaped = noise.shaped_sources(f, first_order_loop, {"vco": (level / f**2, "oscillator")})["vco"]
    assert np.allclose(shaped, level / (f**2 + 1e12), rtol=1e-9)
    power = 2 * level / 1e6 * (np.arctan(25e6 / 1e6) - np.arctan(10e3 / 1e6))
    expected = np.sqrt(power) / (2 * np.pi * 800e6)
    assert noise.integrated_jitter(f, shaped, 800e6) == pytest.approx(expected, rel=1e-3)

    print("a flat source through L/(1+L) keeps its level in band and falls as fc^2/f^2 above")
    flat = noise.shaped_sources(f, first_order_loop, {"pump": (np.ones_like(f), "reference")})["pump"]
    assert flat[0] == pytest.approx(1.0, rel=1e-3)
    assert flat[-1] == pytest.approx(1 / (1 + 25**2), rel=1e-6)


def test_loop_table_matches_callable_and_must_cover_band():
    print("a table of L(f) interpolates to the callable's values")
    f = noise.offset_grid()
    table_f = np.logspace(3, 8, 501)
    from_table = noise.open_loop_response((table_f, first_order_loop(table_f)), f)
    assert np.allclose(from_table, first_order_loop(f), rtol=1e-6)

    print("a table short of the band, a garbled one or a wrong transfer fails")
    short = np.logspace(5, 8, 301)
    with pytest.raises(ValueError):
        noise.open_loop_response((short, first_order_loop(short)), f)
    gains = first_order_loop(table_f)
    gains[3] = np.nan
    with pytest.raises(ValueError):
        noise.open_loop_response((table_f, gains), f)
    with pytest.raises(ValueError):
        noise.open_loop_response("loop", f)
    with pytest.raises(ValueError):
        noise.shaped_sources(f, first_order_loop, {"x": (np.ones_like(f), "sideways")})


def test_pump_mash_and_edge_formulas():
    print("pump: N^2 S (2 pi / Icp)^2 / 2 with white at duty and flicker at duty^2")
    value = noise.pump_phase_noise(np.array([1e-24]), np.array([1e-22]), 10e-6, 16, 0.02)
    expected = 256 * (0.02 * 1e-24 + 0.02**2 * 1e-22) * (2 * np.pi / 10e-6) ** 2 / 2
    assert value[0] == pytest.approx(expected, rel=1e-12)
    with pytest.raises(ValueError):
        noise.pump_phase_noise(np.array([1e-24]), np.array([0.0]), 10e-6, 16, 0.0)

    print("MASH 1-1-1 at 1 MHz from 50 MHz: (2 pi)^2 / (12 fref) (2 pi f / fref)^4")
    value = noise.mash_phase_noise(np.array([1e6]))[0]
    assert value == pytest.approx((2 * np.pi) ** 2 / 12 / 50e6 * (2 * np.pi / 50) ** 4, rel=0.01)

    print("edge: 2e-24 A^2/Hz over 180 ps into 100 uA gives 0.190 ps")
    assert noise.edge_jitter(4e-24, 100e-6, 20e-15, 1.8) == pytest.approx(1.897e-13, rel=1e-3)
    print("edge jitter of 1 ps at 50 MHz: flat (2 pi fc)^2 1e-24 / 50 MHz")
    f = noise.offset_grid()
    value = noise.edge_jitter_phase_noise(f, 1e-12, 50e6, 800e6)
    assert value[0] == pytest.approx((2 * np.pi * 800e6) ** 2 * 1e-24 / 50e6, rel=1e-12)


def edge_trains(h, phases, period=1.25e-9, charge=1e-15, cycles=6):
    """Edges of a run without and with kicks that leave the phase shifts of h."""
    count = len(phases) * cycles + 8
    reference = 40e-9 + period * np.arange(count)
    centres = [reference[0] + (k * cycles + phases[k]) * period for k in range(len(phases))]
    kicked = reference.copy()
    for centre, sensitivity in zip(centres, h):
        kicked[reference > centre] -= sensitivity * charge * period / (2 * np.pi)
    return reference, kicked, centres


def test_isf_from_edges_recovers_the_function():
    print("phase shifts from a cosine function are read back with sign and phase")
    phases = (np.arange(24) + 0.5) / 24
    h = 1e12 * (np.cos(2 * np.pi * phases) + 0.2)
    reference, kicked, centres = edge_trains(h, phases)
    found_phases, found, spread = bench.isf_from_edges(reference, kicked, centres, 1.25e-9, 1e-15)
    assert np.allclose(found_phases, phases, atol=1e-3)
    assert np.allclose(found, h, rtol=1e-6)
    assert np.max(spread) < 1e-18

    print("later edges read as a phase lag, so swapping the runs negates the function")
    _, swapped, _ = bench.isf_from_edges(kicked, reference, centres, 1.25e-9, 1e-15)
    assert np.mean(swapped) == pytest.approx(-np.mean(found), rel=0.02)


def test_isf_from_edges_refuses_unpaired_runs():
    print("runs whose edges do not pair fail")
    phases = (np.arange(8) + 0.5) / 8
    reference, kicked, centres = edge_trains(np.ones(8) * 1e12, phases)
    with pytest.raises(ValueError):
        bench.isf_from_edges(reference, kicked[:-5], centres, 1.25e-9, 1e-15)
    with pytest.raises(ValueError):
        bench.isf_from_edges(reference, kicked + 0.5e-9, centres, 1.25e-9, 1e-15)


def test_noise_raw_splits_devices_into_white_and_flicker():
    print("device totals and their flicker parts, parts not counted twice")
    vectors = bench.read_noise_raw(CASES / "noise_point.txt")
    devices = bench.device_noise(vectors)
    assert sorted(devices) == ["m.xvco.xst2.xnn.msky130_fd_pr__nfet_01v8_lvt", "r.xvco.xrf.rbody", "rsense"]
    total, flicker = devices["m.xvco.xst2.xnn.msky130_fd_pr__nfet_01v8_lvt"]
    assert total[0] - flicker[0] == pytest.approx(9e-24, rel=1e-6)
    assert flicker[1] == pytest.approx(9e-20 / 100, rel=1e-6)
    assert bench.instance_path("m.xvco.xst2.xnn.msky130_fd_pr__nfet_01v8_lvt") == ["xvco", "xst2", "xnn"]
    assert bench.instance_path("rsense") == []
    power = sum(total for total, _ in devices.values())
    assert np.allclose(power, vectors["onoise_spectrum"] ** 2, rtol=1e-9)


def test_garbled_or_missing_noise_raw_fails():
    print("a truncated rawfile and a missing one fail")
    with pytest.raises(ValueError):
        bench.read_noise_raw(CASES / "noise_point_truncated.txt")
    with pytest.raises(FileNotFoundError):
        bench.read_noise_raw(CASES / "noise_missing.txt")


def test_ring_structure_of_the_oscillator():
    print("six ring nodes on one supply, an internal node kicked")
    ring = bench.ring_structure((ROOT / "circuits" / "vco.spice").read_text())
    assert len(ring["nodes"]) == 6
    assert ring["supply"].startswith("xvco.")
    assert ring["kicked"].startswith("xvco.") and ring["complement"].startswith("xvco.")
    assert ring["kicked"] != ring["complement"]

    print("a netlist without the oscillator fails")
    with pytest.raises(spice.BenchError):
        bench.ring_structure((ROOT / "circuits" / "lpf.spice").read_text())


def test_ring_structure_of_a_flat_extracted_ring():
    print("a flat ring is traced from its outputs, a2 kicked against b2")
    text = (CASES / "vco_flat_ring.spice").read_text()
    ring = bench.ring_structure(text)
    assert ring["nodes"] == ["outp", "outn", "xvco.a2", "xvco.b2", "xvco.a3", "xvco.b3"]
    assert ring["supply"] == "xvco.vring"
    assert (ring["kicked"], ring["complement"]) == ("xvco.a2", "xvco.b2")
    assert ring["ring_instances"] == {f"x{k}" for k in range(1, 21)}

    print("the stages in the other order move the kick to the node driven from outn")
    swapped = text.replace("X9 a2 outn", "X9 a2 outp").replace("X7 b2 outp", "X7 b2 outn")
    swapped = swapped.replace("X10 a2 outn", "X10 a2 outp").replace("X8 b2 outp", "X8 b2 outn")
    ring = bench.ring_structure(swapped)
    assert (ring["kicked"], ring["complement"]) == ("xvco.b2", "xvco.a2")

    print("a ring with a latch device missing fails")
    with pytest.raises(spice.BenchError):
        bench.ring_structure(text.replace("X12 a2 b2 vring", "X12 a2 vdd vring"))

    print("a stage on another supply fails")
    with pytest.raises(spice.BenchError):
        bench.ring_structure(text.replace("X3 outp a3 vring vring", "X3 outp a3 vdd vdd"))


def test_oscillator_circuit_drives_fine_code_and_refuses_unknown_ports():
    print("a vco with fine ports runs at code 64, MSB high")
    settings = {"vdd": 1.8}
    ports = ["vtune", "ib_vco", "en", "band0", "band1", "band2", "band3"] + [f"fine{k}" for k in range(7)]
    ring = {"ports": ports + ["outp", "outn", "vdd", "vss"]}
    text = bench.oscillator_circuit(settings, ring, 5, 0.82)
    assert "v_fine6 fine6_src 0 1.8" in text
    assert all(f"v_fine{k} fine{k}_src 0 0.0\n" in text for k in range(6))
    assert "v_band0 band0_src 0 1.8" in text and "v_band1 band1_src 0 0.0\n" in text

    print("a port the bench does not know fails")
    ring = {"ports": ports + ["trim0", "outp", "outn", "vdd", "vss"]}
    with pytest.raises(spice.BenchError):
        bench.oscillator_circuit(settings, ring, 5, 0.82)


def test_ring_devices_on_the_supply_take_the_supply_kicks():
    print("schematic: the four pfets of each stage return their noise to vring")
    ring = bench.ring_structure((ROOT / "circuits" / "vco.spice").read_text())
    expected = {(stage, device) for stage in ("xst1", "xst2", "xst3") for device in ("xpp", "xpn", "xpl", "xpr")}
    assert ring["supply_devices"] == expected
    assert bench.device_group("m.xvco.xst2.xpn.msky130_fd_pr__pfet_01v8", ring) == "supply"
    assert bench.device_group("m.xvco.xst2.xnn.msky130_fd_pr__nfet_01v8_lvt", ring) == "ground"
    assert bench.device_group("m.xvco.xbank_a2.xs3.msky130_fd_pr__nfet_01v8", ring) == "ground"
    assert bench.device_group("m.xvco.xphf_a.msky130_fd_pr__pfet_01v8_lvt", ring) == "header"
    assert bench.device_group("m.xbias.xm1.msky130_fd_pr__nfet_01v8", ring) == "header"
    assert bench.device_group("m.xbuf.xm1.msky130_fd_pr__nfet_01v8", ring) is None

    print("flat ring: the stage pfets on vring, not the header or the band switch")
    ring = bench.ring_structure((CASES / "vco_flat_ring.spice").read_text())
    pfets = {1, 3, 5, 6, 7, 9, 11, 12, 13, 15, 17, 18}
    assert ring["supply_devices"] == {(f"x{k}",) for k in pfets}
    assert bench.device_group("m.xvco.x9.msky130_fd_pr__pfet_01v8", ring) == "supply"
    assert bench.device_group("m.xvco.x10.msky130_fd_pr__nfet_01v8_lvt", ring) == "ground"
    assert bench.device_group("m.xvco.x20.msky130_fd_pr__nfet_01v8", ring) == "ground"
    assert bench.device_group("m.xvco.x21.msky130_fd_pr__pfet_01v8_lvt", ring) == "header"


def test_kick_source_carries_the_charge_in_its_direction():
    print("three 1 fC triangles from vring into a2: 1 fC each, vring named first")
    text = bench.kick_source("xvco.a2", [1e-9, 2e-9, 3e-9], 1e-15, 20e-12, origin="xvco.vring")
    assert text.startswith("ikick xvco.vring xvco.a2 pwl(")
    numbers = [float(x) for x in text.split("pwl(", 1)[1].replace("+", " ").replace(")", " ").split()]
    times, currents = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.trapezoid(currents, times) == pytest.approx(3e-15, rel=1e-9)
    assert bench.kick_source("xvco.a2", [1e-9]).startswith("ikick 0 xvco.a2 pwl(")


def test_ring_phase_noise_takes_each_group_through_its_own_function():
    print("the same function for both groups equals one group holding all the noise")
    f = noise.offset_grid()
    x = (np.arange(24) + 0.5) / 24
    ground = 1e13 * (np.cos(2 * np.pi * x) + 0.5)
    supply = 1e13 * (np.cos(2 * np.pi * x) - 0.1)
    white = {"ground": np.full(24, 2e-23), "supply": np.full(24, 1e-23)}
    flicker = {"ground": {"n": np.full((24, f.size), 1e-21)}, "supply": {"p": np.full((24, f.size), 4e-21)}}
    same_white, same_flicker = bench.ring_phase_noise(f, {"ground": ground, "supply": ground}, white, flicker, 6)
    one_white, one_flicker = noise.isf_phase_noise(f, ground, white["ground"] + white["supply"],
                                                   list(flicker["ground"].values()) + list(flicker["supply"].values()),
                                                   6)
    assert np.allclose(same_white, one_white, rtol=1e-12)
    assert np.allclose(same_flicker, one_flicker, rtol=1e-12)

    print("known answer: white 6 mean(h^2 S) / (2 w^2), flicker 6 mean(h)^2 S_f / (2 w^2), each group its own h")
    both_white, both_flicker = bench.ring_phase_noise(f, {"ground": ground, "supply": supply}, white, flicker, 6)
    omega = 2 * np.pi * f
    expected_white = 6 * (np.mean(ground**2) * 2e-23 + np.mean(supply**2) * 1e-23) / (2 * omega**2)
    expected_flicker = 6 * (np.mean(ground) ** 2 * 1e-21 + np.mean(supply) ** 2 * 4e-21) / (2 * omega**2)
    assert np.allclose(both_white, expected_white, rtol=1e-9)
    assert np.allclose(both_flicker, expected_flicker, rtol=1e-9)

    print("swapping the groups' functions changes the answer")
    swapped_white, swapped_flicker = bench.ring_phase_noise(f, {"ground": supply, "supply": ground}, white, flicker, 6)
    assert swapped_flicker[0] / both_flicker[0] > 1.5

    print("a missing group fails")
    with pytest.raises(ValueError):
        bench.ring_phase_noise(f, {"ground": ground}, white, flicker, 6)


def test_filtered_nodes_of_the_oscillator():
    print("the header gate behind pfd and the cascode gate behind vcas")
    pairs = bench.filtered_nodes((ROOT / "circuits" / "vco.spice").read_text())
    assert pairs == [("xvco.pfg", "xvco.pfd"), ("xvco.vcasf", "xvco.vcas")]

    print("an oscillator without the cascode filter fails")
    with pytest.raises(spice.BenchError):
        bench.filtered_nodes((CASES / "vco_flat_ring.spice").read_text())


def test_mean_offset_of_a_filtered_node():
    print("0.3 mV over its source with 50 mV of ripple, on uneven steps: 0.3 mV")
    time = np.sort(np.concatenate([np.linspace(0, 100e-9, 4001), np.linspace(20e-9, 30e-9, 777)]))
    source = 1.0 + 0.02 * np.sin(2 * np.pi * 1e9 * time)
    node = source + 3e-4 + 0.05 * np.sin(2 * np.pi * 800e6 * time)
    assert bench.mean_offset(time, node, source, 10e-9, 85e-9) == pytest.approx(3e-4, abs=2e-6)

    print("the node below its source reads negative")
    assert bench.mean_offset(time, source - 3e-4, source, 10e-9, 85e-9) == pytest.approx(-3e-4, rel=1e-6)

    print("a garbled wave or an empty window fails")
    garbled = node.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        bench.mean_offset(time, garbled, source, 10e-9, 85e-9)
    with pytest.raises(ValueError):
        bench.mean_offset(time, node[:-1], source, 10e-9, 85e-9)
    with pytest.raises(ValueError):
        bench.mean_offset(time, node, source, 200e-9, 300e-9)


def test_settled_levels_take_out_the_offset():
    print("pfg 0.29 mV below pfd and vcasf 3.6 mV below vcas: each starts that much higher")
    time = np.linspace(0, 60e-9, 3001)
    ripple = 0.01 * np.sin(2 * np.pi * 600e6 * time)
    waves = {"pfg": 1.1 - 2.9e-4 + ripple, "pfd": np.full_like(time, 1.1),
             "vcasf": 0.9 - 3.6e-3 + ripple, "vcas": np.full_like(time, 0.9)}
    levels = bench.settled_levels(time, waves, [("pfg", "pfd"), ("vcasf", "vcas")], 20e-9)
    assert levels["pfg"] == pytest.approx(1.1, abs=3e-6)
    assert levels["vcasf"] == pytest.approx(0.9, abs=3e-6)

    print("a missing node fails")
    with pytest.raises(KeyError):
        bench.settled_levels(time, {"pfg": waves["pfg"]}, [("pfg", "pfd")], 20e-9)


def test_settling_error_from_a_probe_run():
    print("a 3 mV probe that slows 800 MHz by 3 MHz: 0.1 mV high reads -125 ppm")
    assert bench.settling_error_ppm(1e-4, 3e-3, 797e6, 800e6) == pytest.approx(-125, rel=1e-9)
    print("0.1 mV low reads +125 ppm, and a probe that sped the ring up flips the sign")
    assert bench.settling_error_ppm(-1e-4, 3e-3, 797e6, 800e6) == pytest.approx(125, rel=1e-9)
    assert bench.settling_error_ppm(1e-4, 3e-3, 803e6, 800e6) == pytest.approx(125, rel=1e-9)

    print("a probe that did not move the node, or a garbled value, fails")
    with pytest.raises(ValueError):
        bench.settling_error_ppm(1e-4, 1e-7, 797e6, 800e6)
    with pytest.raises(ValueError):
        bench.settling_error_ppm(float("nan"), 3e-3, 797e6, 800e6)
    with pytest.raises(ValueError):
        bench.settling_error_ppm(1e-4, 3e-3, 797e6, 0.0)


@pytest.mark.parametrize("order", [(600e6, 800e6, 900e6), (900e6, 800e6, 600e6)])
def test_narrowest_loop_in_either_order(order):
    print(f"bandwidths 1.08, 0.93 and 1.10 MHz given in the order {order}: 800 MHz is narrowest")
    bandwidths = {600e6: 1.08e6, 800e6: 0.93e6, 900e6: 1.10e6}
    loops = {target: {"bw_hz": bandwidths[target], "band": int(target / 1e8)} for target in order}
    target, loop = bench.narrowest(loops)
    assert target == 800e6 and loop["band"] == 8

    print("a missing or garbled bandwidth fails")
    with pytest.raises(ValueError):
        bench.narrowest({})
    loops[600e6]["bw_hz"] = float("nan")
    with pytest.raises(ValueError):
        bench.narrowest(loops)


def tuning_table():
    vtune = np.array(model_bench.VTUNE_POINTS)
    return np.array([1.4e9 * 0.92 ** band * (1 + 0.6 * (vtune - 0.5)) for band in range(model_bench.BANDS)])


def test_loop_bands_measures_only_the_bands_the_calibration_keeps():
    print("middle-tap readings first, then full rows of the bands kept: same picks as the full table")
    full = tuning_table()
    taps = [0.55, 0.85, 1.15]
    coarse = {band: float(model_bench.spline_of(full, band)(taps[1])) for band in range(model_bench.BANDS)}
    table = np.full_like(full, np.nan)
    picks, missing = bench.loop_bands(coarse, table, taps)
    assert missing and len(missing) <= len(model_bench.TARGETS)
    assert picks == {}
    rows = sorted(missing)
    table[rows] = full[rows]
    picks, missing = bench.loop_bands(coarse, table, taps)
    assert missing == set()
    for target, n in model_bench.TARGETS.items():
        assert picks[target] == model_bench.calibrate(full, taps, target, n)[:2]

    print("a band without a middle-tap reading fails")
    del coarse[rows[0]]
    with pytest.raises(ValueError):
        bench.loop_bands(coarse, np.full_like(full, np.nan), taps)


def test_trimmed_loop_matches_the_model_bench():
    print("loop figures from the picked band and code equal the model bench's own at each target")
    full = tuning_table()
    taps = [0.55, 0.85, 1.15]
    pump = {(code, level): (6.5e-6 * 4 ** (code / 7), 6.4e-6 * 4 ** (code / 7))
            for code in range(model_bench.CODES) for level in model_bench.PUMP_POINTS}
    network = {"r1": 27e3, "c1": 53e-12, "c2": 1.5e-12, "r3": 20e3, "c3": 0.69e-12}
    for target, n in model_bench.TARGETS.items():
        expected = model_bench.loop_at({"taps": taps, "filter": network}, full, pump, target, n)
        band, code = expected["band"], expected["code"]
        figures = bench.trimmed_loop(full, pump, taps, network, target, n, band, code)
        assert figures["bw_hz"] == pytest.approx(expected["bw_hz"], rel=1e-9)
        assert figures["vtune"] == pytest.approx(expected["vtune"], rel=1e-9)
        assert figures["icp"] == pytest.approx(expected["icp"], rel=1e-9)
        assert figures["n"] == n

    print("a band outside the window of the target fails")
    with pytest.raises(model_bench.ModelError):
        bench.trimmed_loop(full, pump, taps, network, 600e6, 12, 0, 0)


def test_short_step_follows_the_target_frequency():
    print("800 MHz at 200 steps a cycle with 5 % to spare: 5.952 ps, and 600 MHz a third longer")
    step = bench.short_step(800e6)
    assert step == pytest.approx(5.952e-12, rel=1e-3)
    assert bench.short_step(600e6) == pytest.approx(step * 800 / 600, rel=1e-12)

    print("a ring 1.2 % above the target keeps 200 steps a cycle, one 6 % above fails")
    bench.check_steps("supply_up", 809.6e6, step)
    with pytest.raises(spice.BenchError):
        bench.check_steps("supply_up", 848e6, step)
    with pytest.raises(spice.BenchError):
        bench.check_steps("isf_start_1", 809.6e6, 4 * step)

    print("a garbled target or ring frequency fails")
    for target in (0.0, -800e6, float("nan")):
        with pytest.raises(ValueError):
            bench.short_step(target)
    for frequency in (0.0, float("nan"), float("inf")):
        with pytest.raises(ValueError):
            bench.check_steps("supply_up", frequency, step)


def test_transient_deck_runs_at_the_step_given():
    print("a 60 ns run at 5.952 ps: tran and largest step both 5.952 ps, filtered node held at its level")
    settings = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.8}
    ring = {"kicked": "xvco.a2", "complement": "xvco.b2"}
    deck = bench.transient_deck(settings, ring, "", 60e-9, ["outp", "outn"], "run.txt", 5.952e-12,
                                initial={"xvco.pfg": 1.2813})
    assert ".tran 5.952e-12 6e-08 0 5.952e-12" in deck.splitlines()
    assert ".ic v(xvco.a2)=0 v(xvco.b2)=1.8 v(xvco.pfg)=1.281300" in deck.splitlines()
    assert "wrdata run.txt v(outp) v(outn)" in deck.splitlines()
