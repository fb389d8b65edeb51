"""MASH 1-1-1 bench on Icarus"""

import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest
from cocotb_tools.runner import get_runner

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parents[1]
SOURCE = ROOT / "rtl" / "mash111.sv"
BUILD = ROOT / "build" / "mash"
CASES = ROOT / "tests" / "cases"
TOP = "mash111"

if str(BENCH) not in sys.path:
    sys.path.insert(0, str(BENCH))

FRACTIONS = [0x0000, 0x0001, 0x8000, 0xFFFF, 0x3039, 0x5555, 0xA001]
ODD_FRACTIONS = [0x3039, 0x5555]

# Checks that each deliberate bug must trip, by patch name
MUTANTS = {
    "mash_lost_stage": {"spectrum_check", "model_check"},
    "mash_swapped_sign": {"mean_2_17_check", "model_check"},
    "mash_negated_term": {"spectrum_check", "model_check"},
}
MUTANT_CHECKS = ["reset_check", "range_check", "model_check", "mean_2_17_check", "spectrum_check"]
MUTANT_FRACTION = "0x3039"

MEAN_WINDOW_MISS = (
    "the third accumulator repeats every 2^17 cycles for an odd fraction, "
    "so a 2^16 window from reset ends one count off"
)


def build(source, build_dir):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on PATH")
    runner = get_runner("icarus")
    runner.build(
        sources=[source],
        hdl_toplevel=TOP,
        build_dir=build_dir,
        build_args=["-g2012"],
        timescale=("1ns", "1ps"),
        always=True,
    )
    return runner


def outcomes(results):
    """Map each test case in a cocotb results file to True when it passed."""
    path = Path(results)
    if not path.is_file():
        raise FileNotFoundError(f"no results file at {path}")
    try:
        cases = ElementTree.parse(path).getroot().iter("testcase")
    except ElementTree.ParseError as error:
        raise ValueError(f"results file {path} is not XML: {error}") from None
    found = {}
    for case in cases:
        name = case.get("name")
        if not name:
            raise ValueError(f"results file {path} has a test case without a name")
        failed = case.find("failure") is not None or case.find("error") is not None
        found[name] = not failed and case.find("skipped") is None
    if not found:
        raise ValueError(f"results file {path} lists no test case")
    return found


def run(runner, build_dir, checks, fractions, label):
    results = Path(build_dir) / f"{label}.results.xml"
    print(f"running {', '.join(checks)} on frac {fractions}")
    try:
        runner.test(
            test_module="mash_bench",
            hdl_toplevel=TOP,
            testcase=checks,
            build_dir=build_dir,
            test_dir=build_dir,
            results_xml=str(results),
            extra_env={"MASH_FRACTIONS": fractions},
            seed=1,
        )
    except SystemExit:
        # The runner exits on any failed case under pytest; the results file says which
        pass
    found = outcomes(results)
    missing = set(checks) - set(found)
    if missing:
        raise AssertionError(f"no result for {sorted(missing)} in {results}")
    return found


@pytest.fixture(scope="module")
def product():
    print(f"building {SOURCE.relative_to(ROOT)} into {BUILD.relative_to(ROOT)}")
    return build(SOURCE, BUILD / "sim")


def check(product, name, fractions="0x3039"):
    label = f"{name}-{fractions.replace(',', '-')}"
    found = run(product, BUILD / "sim", [name], fractions, label)
    assert found[name], f"{name} failed at frac {fractions}, see the log above"


def hex_id(value):
    return f"0x{value:04X}"


def test_reset(product):
    check(product, "reset_check")


@pytest.mark.parametrize("fraction", FRACTIONS, ids=hex_id)
def test_range(product, fraction):
    check(product, "range_check", hex_id(fraction))


@pytest.mark.parametrize("fraction", FRACTIONS, ids=hex_id)
def test_reference(product, fraction):
    check(product, "model_check", hex_id(fraction))


@pytest.mark.parametrize(
    "fraction",
    [
        pytest.param(value, marks=pytest.mark.xfail(strict=True, reason=MEAN_WINDOW_MISS))
        if value % 2
        else value
        for value in FRACTIONS
    ],
    ids=hex_id,
)
def test_mean_over_2_16(product, fraction):
    check(product, "mean_2_16_check", hex_id(fraction))


@pytest.mark.parametrize("fraction", FRACTIONS, ids=hex_id)
def test_mean_over_2_17(product, fraction):
    check(product, "mean_2_17_check", hex_id(fraction))


@pytest.mark.parametrize("fraction", ODD_FRACTIONS, ids=hex_id)
def test_spectrum(product, fraction):
    check(product, "spectrum_check", hex_id(fraction))


def mutant_outcomes(tmp_path, patch):
    copy = tmp_path / "rtl" / SOURCE.name
    copy.parent.mkdir(parents=True)
    shutil.copyfile(SOURCE, copy)
    if patch is not None:
        if shutil.which("patch") is None:
            pytest.fail("GNU patch must be on PATH")
        print(f"applying {patch.relative_to(ROOT)} to a copy in {tmp_path}")
        applied = subprocess.run(
            ["patch", "--batch", "--forward", "-p1", "-d", str(tmp_path), "-i", str(patch)],
            capture_output=True,
            text=True,
        )
        assert applied.returncode == 0, f"{patch.name} does not apply:\n{applied.stdout}{applied.stderr}"
        assert copy.read_text() != SOURCE.read_text(), f"{patch.name} left the copy unchanged"
    runner = build(copy, tmp_path / "sim")
    return run(runner, tmp_path / "sim", MUTANT_CHECKS, MUTANT_FRACTION, "mutant")


def test_mutants_are_listed():
    patches = {path.stem for path in CASES.glob("mash_*.patch")}
    print(f"patches in tests/cases: {sorted(patches)}")
    assert patches == set(MUTANTS), f"patches {sorted(patches)} against expectations {sorted(MUTANTS)}"
    for name in patches:
        header = (CASES / f"{name}.patch").read_text().splitlines()[0]
        assert header.lower().startswith("deliberate test bug"), f"{name}.patch must open by saying it is a test bug"


def test_unpatched_copy_passes(tmp_path):
    found = mutant_outcomes(tmp_path, None)
    print(f"unpatched copy: {found}")
    assert all(found.values()), f"checks failed on the unpatched copy: {found}"


@pytest.mark.parametrize("name", sorted(MUTANTS))
def test_bench_fails_on_mutant(tmp_path, name):
    found = mutant_outcomes(tmp_path, CASES / f"{name}.patch")
    failed = {check_name for check_name, passed in found.items() if not passed}
    print(f"{name}: failed {sorted(failed)}, passed {sorted(set(found) - failed)}")
    assert failed, f"the bench passes on {name}"
    assert MUTANTS[name] <= failed, f"{name} must fail {sorted(MUTANTS[name])}, failed {sorted(failed)}"


def test_outcomes_rejects_missing_and_garbled_results(tmp_path):
    print("checking the results reader on missing, garbled and empty files")
    with pytest.raises(FileNotFoundError):
        outcomes(tmp_path / "absent.xml")
    garbled = tmp_path / "garbled.xml"
    garbled.write_text("<testsuites><testcase name=")
    with pytest.raises(ValueError):
        outcomes(garbled)
    empty = tmp_path / "empty.xml"
    empty.write_text("<testsuites><testsuite/></testsuites>")
    with pytest.raises(ValueError):
        outcomes(empty)
    mixed = tmp_path / "mixed.xml"
    mixed.write_text(
        '<testsuites><testsuite><testcase name="a"/>'
        '<testcase name="b"><failure message="x"/></testcase></testsuite></testsuites>'
    )
    assert outcomes(mixed) == {"a": True, "b": False}


def test_bench_rejects_garbled_fractions(monkeypatch):
    import mash_bench

    print("checking the bench refuses garbled, empty and out-of-range fraction lists")
    for text in ("0x3039,zz", " , ", "0x10000", "-1"):
        monkeypatch.setenv("MASH_FRACTIONS", text)
        with pytest.raises(ValueError):
            mash_bench.fractions_under_test()
    monkeypatch.setenv("MASH_FRACTIONS", "0x0001, 0x8000")
    assert mash_bench.fractions_under_test() == [1, 0x8000]
