import ctypes
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from driver import bringup, host
from driver.scripts import relock_after_ref_loss
from model import events

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "cuylo.limits.toml"

# Figures each script must print, and the specification row that bounds each time
FIGURES = {
    "cold_start": ("cold_start_600_us", "cold_start_800_us", "cold_start_900_us", "cold_start_us"),
    "retune": ("cold_start_us", "retune_us"),
    "bad_write": ("cold_start_us", "refused_writes", "changed_registers", "unlocked_samples"),
    "relock_after_ref_loss": ("cold_start_us", "unlock_flag_us", "relock_us"),
    "relock_restart": ("cold_start_us", "unlock_flag_us", "restart_lock_us"),
}
LIMIT_ROWS = {
    "cold_start_600_us": "cold_start",
    "cold_start_800_us": "cold_start",
    "cold_start_900_us": "cold_start",
    "cold_start_us": "cold_start",
    "retune_us": "cold_start",
    "restart_lock_us": "cold_start",
    "relock_us": "relock",
    "unlock_flag_us": "unlock_flag",
}
EXACT = {"refused_writes": 3, "changed_registers": 0, "unlocked_samples": 0}

SCRIPT_TIMEOUT_S = 600


def spec_limit(path, row):
    """Upper limit of one specification row."""
    table = tomllib.loads(Path(path).read_text())
    for spec in table.get("spec", []):
        if spec.get("name") == row:
            if "max" not in spec:
                raise KeyError(f"row {row} has no upper limit")
            return float(spec["max"])
    raise KeyError(f"no row {row} in {path}")


def run_bringup(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "driver.bringup", *arguments],
        cwd=ROOT, capture_output=True, text=True, timeout=SCRIPT_TIMEOUT_S,
    )


@pytest.fixture(scope="session")
def library():
    print("building the driver library")
    build = subprocess.run(["make", "-s", "bringup-library"], cwd=ROOT, capture_output=True, text=True, timeout=SCRIPT_TIMEOUT_S)
    assert build.returncode == 0, build.stdout + build.stderr
    return host.LIBRARY


@pytest.fixture()
def bench(library):
    table = events.load(host.parameter_file())
    lines = []
    bench = host.Bench(host.load_library(library), table, out=lines.append)
    bench.lines = lines
    yield bench
    bench.close()


# Scripts against the specification

def test_every_script_is_listed():
    assert set(FIGURES) == set(bringup.SCRIPTS)


@pytest.mark.parametrize("script", bringup.SCRIPTS)
def test_script(library, script):
    print(f"running {script}")
    result = run_bringup(script, "--library", str(library))
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    assert f"== {script} pass" in result.stdout
    figures = host.read_figures(result.stdout)
    missing = [name for name in FIGURES[script] if name not in figures]
    assert not missing, f"{script} printed no {missing}"
    for name in FIGURES[script]:
        if name in LIMIT_ROWS:
            limit = spec_limit(LIMITS, LIMIT_ROWS[name])
            assert 0 < figures[name] <= limit, f"{name} {figures[name]} us against {limit} us"
        if name in EXACT:
            assert figures[name] == EXACT[name], f"{name} {figures[name]}"


def test_unknown_script_fails(library):
    result = run_bringup("nokit_script", "--library", str(library))
    assert result.returncode == 2
    assert "no bring-up script" in result.stderr


# A missing or damaged library

def test_missing_library_fails(tmp_path):
    result = run_bringup("cold_start", "--library", str(tmp_path / "libcuylo_bringup.so"))
    assert result.returncode == 2
    assert "no driver library" in result.stderr


@pytest.mark.parametrize("keep", [1 / 3, 2 / 3, 0.999])
def test_truncated_library_fails(library, tmp_path, keep):
    data = Path(library).read_bytes()
    truncated = tmp_path / "libcuylo_bringup.so"
    truncated.write_bytes(data[: int(len(data) * keep)])
    result = run_bringup("cold_start", "--library", str(truncated))
    assert result.returncode == 2
    assert "is truncated" in result.stderr
    assert "figure" not in result.stdout


def test_text_library_fails(tmp_path):
    garbled = tmp_path / "libcuylo_bringup.so"
    garbled.write_text("not a shared object\n")
    with pytest.raises(host.LibraryError, match="not an ELF file"):
        host.load_library(garbled)


def test_foreign_library_fails(tmp_path):
    source = tmp_path / "other.c"
    source.write_text("int other_function(void) { return 1; }\n")
    foreign = tmp_path / "libcuylo_bringup.so"
    subprocess.run(["g++", "-shared", "-fPIC", "-o", str(foreign), str(source)], check=True, timeout=SCRIPT_TIMEOUT_S)
    with pytest.raises(host.LibraryError, match="has no function cuylo_board_abi"):
        host.load_library(foreign)


# Reading the printed figures

def test_figures_read():
    text = "t=   1.000 us  write DIV_INT 16\nfigure relock_us 2.960 (driver)\nfigure refused_writes 3 (driver)\n"
    assert host.read_figures(text) == {"relock_us": 2.96, "refused_writes": 3.0}


def test_negative_figure_read():
    assert host.read_figures("figure offset_us -0.500 (driver)\n") == {"offset_us": -0.5}


@pytest.mark.parametrize("line", ["figure relock_us fast", "figure relock_us", "figure  relock_us 2.9", "figures relock_us 2.9"])
def test_garbled_figure_fails(line):
    with pytest.raises(ValueError, match="unreadable"):
        host.read_figures(line + "\n")


def test_repeated_figure_fails():
    with pytest.raises(ValueError, match="twice"):
        host.read_figures("figure relock_us 2.9\nfigure relock_us 3.1\n")


def test_worst_in_both_orders():
    assert host.worst([20.26, 22.10, 20.12]) == 22.10
    assert host.worst([22.10, 20.26, 20.12]) == 22.10


@pytest.mark.parametrize("values", [[], [20.26, None]])
def test_worst_of_missing_fails(values):
    with pytest.raises(ValueError):
        host.worst(values)


def test_limits_read():
    assert spec_limit(LIMITS, "cold_start") == 30
    assert spec_limit(LIMITS, "relock") == 6
    assert spec_limit(LIMITS, "unlock_flag") == 3


def test_missing_limit_fails():
    with pytest.raises(KeyError):
        spec_limit(LIMITS, "nokit_row")


def test_divide_word():
    assert host.divide_word(16.04) == (16, 2621)
    assert host.divide_word(17.9999999) == (18, 0)
    assert host.divide_word(12.5) == (12, 32768)


# Board and bus

def test_registers_read_back(bench):
    bench.power_up()
    assert bench.read(host.LOCK_CFG) == 0x2420
    assert bench.write(host.DIV_FRAC, 0x1234) == host.OK
    assert bench.read(host.DIV_FRAC) == 0x1234
    assert bench.read(0x0A) == 0


def test_refused_write_code(bench):
    bench.power_up()
    assert bench.write(host.SPREAD, 328) == host.ERR_REFUSED
    assert bench.read(host.SPREAD) == 0
    assert not bench.read(host.STATUS) & host.WRITE_REFUSED
    assert bench.write(host.SPREAD, 327) == host.OK
    assert bench.read(host.SPREAD) == 327


def test_reference_gap_edges(bench):
    bench.power_up()
    bench.wait(1e-6)
    period = bench.board.period
    t_last, t_return = bench.stop_reference(2e-6)
    bench.wait(3e-6)
    present = {round(t / period): reference for t, reference, _ in bench.board.samples}
    last, back = round(t_last / period), round(t_return / period)
    assert back - last == 101
    assert present[last] and present[back]
    assert not any(present[k] for k in range(last + 1, back))


def test_times_agree_with_pins(bench):
    print("running relock_after_ref_loss in process")
    relock_after_ref_loss.run(bench)
    assert bench.failures == 0, "\n".join(bench.lines)
    t_last, t_return = bench.gaps[0]
    t_start = bench.device.contents.start_ns * 1e-9
    pins = {
        "cold_start_us": bench.first_sample("lock", t_start) - t_start,
        "unlock_flag_us": bench.first_sample("lol", t_last) - t_last,
        "relock_us": bench.first_sample("lock", t_return) - t_return,
    }

    # The driver sees each pin at most a few bus transfers late, and never early
    for name, pin_s in pins.items():
        late_us = bench.figures[name] - pin_s * 1e6
        assert -1e-6 <= late_us <= 0.2, f"{name}: driver {bench.figures[name]} us, pin {pin_s * 1e6:.3f} us"


def test_bus_times_out_without_reference(bench):
    bench.power_up()
    bench.stop_reference(2 * host.BUS_TIMEOUT_SLOTS * bench.board.period)
    value = ctypes.c_uint16(0)
    code = bench.library.cuylo_read(bench.device, host.STATUS, ctypes.byref(value))
    assert code == host.ERR_BUS
    assert bench.board.samples[-1][0] >= (host.BUS_TIMEOUT_SLOTS - 1) * bench.board.period


def test_model_error_reaches_the_script(bench):
    bench.power_up()

    def broken_step(outputs, before=None):
        raise RuntimeError("model stopped")

    bench.board.loop.step = broken_step
    with pytest.raises(RuntimeError, match="model stopped"):
        bench.read(host.STATUS)
    value = ctypes.c_uint16(0)
    assert bench.library.cuylo_read(bench.device, host.STATUS, ctypes.byref(value)) == host.ERR_BUS
