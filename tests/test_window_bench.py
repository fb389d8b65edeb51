"""Window bench search and counts"""

import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "window.sp"
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

HEADER = """.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {pdk}/continuous/parameters_fet_tt.spice
.include {pdk}/continuous/parameters_res_nom.spice
.include {pdk}/continuous/parameters_cap_nom.spice
.include {pdk}/continuous/models_global.spice
.include {pdk}/continuous/models_fet.spice
.include {pdk}/continuous/models_resistors.spice
.include {pdk}/continuous/models_capacitors.spice
.include {pdk}/corners/tt.spice
.temp 27
.param vdd=1.8
"""

# The bench's own bias loads need a source, so the stand-in bias feeds every port through a resistor.
BIAS = """.subckt bias en ib_vco ib_cp ib_wd icp_ref iwd_ref vdd vss
r1 vdd ib_vco 100k
r2 vdd ib_cp 100k
r3 vdd ib_wd 100k
r4 vdd icp_ref 100k
r5 vdd iwd_ref 100k
.ends bias
"""

# Each ramp rises 1 V per ns while exactly one input is high, so a threshold in volts is a bound in ns.
WINDOW = """.subckt window up dn late_clr wd0 wd1 iwd_ref ib_wd late vdd vss
bcode code vss v = u(v(wd0)-0.9) + 2*u(v(wd1)-0.9)
bxu xu vss v = u(v(up)-0.9)*(1-u(v(dn)-0.9))
bxd xd vss v = u(v(dn)-0.9)*(1-u(v(up)-0.9))
cru ru vss 1p
bru vss ru i = v(xu) > 0.5 ? 1e-3 : -0.1*v(ru)
crd rd vss 1p
brd vss rd i = v(xd) > 0.5 ? 1e-3 : -0.1*v(rd)
bthu thu vss v = v(code) < 0.5 ? {up[0]} : (v(code) < 1.5 ? {up[1]} : (v(code) < 2.5 ? {up[2]} : {up[3]}))
bthd thd vss v = v(code) < 0.5 ? {dn[0]} : (v(code) < 1.5 ? {dn[1]} : (v(code) < 2.5 ? {dn[2]} : {dn[3]}))
bfire fire vss v = u(v(ru)-v(thu)) + u(v(rd)-v(thd))
clate late vss 10f
rlate late vss 1e12
blate vss late i = v(fire) > 0.5 ? 1e-3*(v(vdd)-v(late)) : {rest}
.ends window
"""

LATCH = "(v(late_clr) > 0.9 ? -1e-3*v(late) : 0)"
NO_CLEAR = "0"
NO_HOLD = "-1e-3*v(late)"


def run_bench(tmp_path, up, dn, rest=LATCH, with_window=True):
    """Run the bench deck on the stand-in and return its printed figures."""
    lines = BENCH.read_text().splitlines()
    parts = [lines[0], HEADER.format(pdk=PDK), BIAS]
    if with_window:
        parts.append(WINDOW.format(up=up, dn=dn, rest=rest))
    parts.extend(lines[1:])
    deck = tmp_path / "window.sp"
    deck.write_text("\n".join(parts) + "\n")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    print(f"running the bench on the stand-in in {tmp_path}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=900)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    print(figures)
    return figures


def test_known_bounds_with_the_worst_skew_at_code_0(tmp_path):
    figures = run_bench(tmp_path, up=[2.0, 4.0, 6.0, 8.0], dn=[2.4, 4.2, 6.1, 8.05])
    for code, expected in enumerate([2.2, 4.1, 6.05, 8.025]):
        assert figures[f"bound{code}_ns"] == pytest.approx(expected, rel=0.01)
    assert figures["bound_skew_ps"] == pytest.approx(400, abs=25)
    assert figures["missed"] == 0
    assert figures["false_sets"] == 0
    assert figures["clear_failures"] == 0
    assert figures["failed_runs"] == 0
    assert figures["missed_nominal"] == 0
    assert "false_sets_nominal" not in figures


def test_known_bounds_with_the_worst_skew_at_code_3(tmp_path):
    figures = run_bench(tmp_path, up=[2.45, 4.4, 6.5, 8.0], dn=[2.5, 4.5, 6.7, 8.4])
    for code, expected in enumerate([2.475, 4.45, 6.6, 8.2]):
        assert figures[f"bound{code}_ns"] == pytest.approx(expected, rel=0.01)
    assert figures["bound_skew_ps"] == pytest.approx(400, abs=25)
    assert figures["missed"] == 0
    assert figures["false_sets"] == 0


def test_skewed_signs_count_false_sets_and_misses(tmp_path):
    # The mean bound is nominal, so 0.9 times it sets the early sign and 1.1 times it misses the late one.
    figures = run_bench(tmp_path, up=[1.5, 3.0, 4.5, 6.0], dn=[3.5, 7.0, 10.5, 14.0])
    for code, expected in enumerate([2.5, 5.0, 7.5, 10.0]):
        assert figures[f"bound{code}_ns"] == pytest.approx(expected, rel=0.01)
    assert figures["false_sets"] == 4
    assert figures["missed"] == 4
    assert figures["missed_nominal"] == 4
    assert figures["clear_failures"] == 0
    assert figures["failed_runs"] == 0


def test_flag_that_never_sets_fails_both_rows(tmp_path):
    figures = run_bench(tmp_path, up=[100] * 4, dn=[100] * 4)
    assert figures["failed_runs"] >= 8
    assert figures["missed"] > 0
    assert figures["false_sets"] > 0


def test_flag_that_is_not_held_counts_as_missed(tmp_path):
    figures = run_bench(tmp_path, up=[2.0, 4.0, 6.0, 8.0], dn=[2.0, 4.0, 6.0, 8.0], rest=NO_HOLD)
    assert figures["missed"] >= 8


def test_flag_that_never_clears_is_counted(tmp_path):
    figures = run_bench(tmp_path, up=[2.0, 4.0, 6.0, 8.0], dn=[2.0, 4.0, 6.0, 8.0], rest=NO_CLEAR)
    # Every 1.1 times case checks the clear, against the measured and the nominal bound.
    assert figures["clear_failures"] == 16


def test_missing_block_never_reads_as_a_pass(tmp_path):
    figures = run_bench(tmp_path, up=None, dn=None, with_window=False)
    passed = (figures.get("missed") == 0 and figures.get("false_sets") == 0
              and 3.7 <= figures.get("bound1_ns", 0) <= 6.7)
    assert not passed
