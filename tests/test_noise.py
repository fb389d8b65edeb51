import pathlib

import numpy as np
import pytest

from benches import noise as bench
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


def test_operating_point_search_finds_band_and_vtune():
    print("sixteen bands 8 % apart, 30 % span each: the band nearest 800 MHz and its vtune")
    calls = []

    def frequency_at(band, vtune):
        calls.append((band, vtune))
        return 1400e6 / 1.08**band * (1 + 0.3 * (vtune - 0.85))

    band, vtune, frequency = bench.find_operating_point(frequency_at)
    centres = [1400e6 / 1.08**b for b in range(16)]
    assert band == int(np.argmin([abs(c - 800e6) for c in centres]))
    assert frequency == pytest.approx(800e6, rel=1e-6)
    assert 1400e6 / 1.08**band * (1 + 0.3 * (vtune - 0.85)) == pytest.approx(800e6, rel=1e-6)
    assert len(calls) <= 9

    print("a band that does not tune fails")
    with pytest.raises(spice.BenchError):
        bench.find_operating_point(lambda band, vtune: 1400e6 / 1.08**band)
