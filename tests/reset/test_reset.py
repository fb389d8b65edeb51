"""Reset test of the logic, and checks that it can fail"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
CASES = ROOT / "tests" / "cases"

if str(HERE) not in sys.path:
    sys.path.insert(0, str(HERE))

import reset_check  # noqa: E402

# Unknown output bits that each deliberate bug must leave, by patch name
MUTANTS = {
    "reset_lost_cp_code": 3,
    "reset_lost_lol": 1,
    "reset_lost_settle": 1,
}


def patched_copy(tmp_path, patch):
    """Copy the RTL into tmp_path and apply a patch to the copy."""
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    if shutil.which("patch") is None:
        pytest.fail("GNU patch must be on PATH")
    print(f"applying {patch.name} to a copy in {tmp_path}")
    applied = subprocess.run(
        ["patch", "--batch", "--forward", "-p1", "-d", str(tmp_path), "-i", str(patch)],
        capture_output=True,
        text=True,
    )
    assert applied.returncode == 0, f"{patch.name} does not apply:\n{applied.stdout}{applied.stderr}"
    return tmp_path


def test_outputs_known_after_reset(tmp_path):
    unknown = reset_check.count_unknown_outputs(ROOT, tmp_path / "build")
    print(f"reset_unknown = {unknown}")
    assert unknown == 0, f"{unknown} output bits unknown after reset"


def test_mutants_are_listed():
    patches = {path.stem for path in CASES.glob("reset_*.patch")}
    print(f"reset patches in tests/cases: {sorted(patches)}")
    assert patches == set(MUTANTS)
    for name in patches:
        header = (CASES / f"{name}.patch").read_text().splitlines()[0]
        assert header.lower().startswith("deliberate test bug"), f"{name}.patch must open by saying it is a test bug"


@pytest.mark.parametrize("name", sorted(MUTANTS))
def test_mutant_is_caught(tmp_path, name):
    copy = patched_copy(tmp_path / "tree", CASES / f"{name}.patch")
    unknown = reset_check.count_unknown_outputs(copy, tmp_path / "build")
    print(f"{name}: reset_unknown = {unknown}")
    assert unknown == MUTANTS[name]


def test_command_line_prints_the_figure():
    ran = subprocess.run(
        [sys.executable, str(HERE / "reset_check.py")], capture_output=True, text=True, timeout=600
    )
    print(ran.stdout)
    assert ran.returncode == 0, ran.stderr
    assert ran.stdout.splitlines()[-1] == "reset_unknown = 0"


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(reset_check.ResetTestError, match="iverilog"):
        reset_check.count_unknown_outputs(ROOT, tmp_path / "build")
    ran = subprocess.run(
        [sys.executable, str(HERE / "reset_check.py"), "--build", str(tmp_path / "build")],
        capture_output=True,
        text=True,
        env={"PATH": str(tmp_path)},
    )
    print(ran.stderr)
    assert ran.returncode != 0
    assert "reset_unknown" not in ran.stdout


def test_broken_build_fails(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "rtl", tree / "rtl")
    top = tree / "rtl" / "cuylo_logic.sv"
    top.write_text(top.read_text().replace("endmodule", ""))
    with pytest.raises(reset_check.ResetTestError, match="iverilog failed"):
        reset_check.count_unknown_outputs(tree, tmp_path / "build")


def test_missing_source_list_fails(tmp_path):
    with pytest.raises(reset_check.ResetTestError, match="no source list"):
        reset_check.count_unknown_outputs(tmp_path, tmp_path / "build")


def test_parse_reads_the_summary():
    log = "unknown cp_code 3 of 3 bits\nchecked 47 bits from cycle 2 to 64 after release, 3 unknown\n"
    assert reset_check.parse(log) == 3
    assert reset_check.parse("checked 47 bits from cycle 2 to 64 after release, 0 unknown") == 0


@pytest.mark.parametrize(
    "log",
    [
        "",
        "checked 47 bits from cycle 2 to 64 after release, x unknown",
        "checked 0 bits from cycle 2 to 64 after release, 0 unknown",
        "checked 47 bits from cycle 2 to 64 after release, 48 unknown",
        "checked 47 bits from cycle 2 to 64 after release, 0 unknown\n"
        "checked 47 bits from cycle 2 to 64 after release, 0 unknown",
    ],
    ids=["empty", "garbled", "nothing checked", "more than checked", "two summaries"],
)
def test_parse_rejects_garbled_logs(log):
    with pytest.raises(reset_check.ResetTestError):
        reset_check.parse(log)
