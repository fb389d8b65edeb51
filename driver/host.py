"""Bring-up host for the driver library"""

import ctypes
import re
import struct
from pathlib import Path

from model import events

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "driver" / "libcuylo_bringup.so"
GENERATED_PARAMS = ROOT / "model" / "params" / "tt.json"
FALLBACK_PARAMS = ROOT / "tests" / "cases" / "logic_params.json"

# Register word addresses
CTRL, DIV_INT, DIV_FRAC, SPREAD, LOCK_CFG, WD_BOUND, STATUS, CODES = range(8)

# STATUS bits
LOCK = 1 << 0
LOL = 1 << 1
WRITE_REFUSED = 1 << 6

# Error codes of the driver
OK = 0
ERR_REFUSED = -1
ERR_BUS = -2
ERR_LOCK_TIMEOUT = -3

OUTPUT_NAMES = ("band", "fine", "cp_code", "n", "force_tap", "hold", "realign", "late_clr", "wd_bound", "en", "settle", "lock", "lol")
PINS = {"ref_clk": 0, "fb": 1, "late": 2, "vlow": 3, "vhigh": 4, "rst_n": 5}
CODE_NAMES = ("band", "cp_code", "fine", "force_tap", "en", "settle")

# The bus stalls while the reference is missing, so allow a gap of 100 us
BUS_TIMEOUT_SLOTS = 5000

# Longest run of one board, in reference periods
MAX_SLOTS = 40000

FIGURE_LINE = re.compile(r"^figure (\w+) (-?\d+(?:\.\d+)?)(?: \S.*)?$")


class LibraryError(RuntimeError):
    pass


class DriverError(RuntimeError):
    pass


class Config(ctypes.Structure):
    _fields_ = [
        ("divide_integer", ctypes.c_uint16),
        ("divide_fraction", ctypes.c_uint16),
        ("spread_depth", ctypes.c_uint16),
        ("window_length", ctypes.c_uint16),
        ("lock_windows", ctypes.c_uint16),
        ("unlock_windows", ctypes.c_uint16),
        ("spread_enable", ctypes.c_int),
        ("track_enable", ctypes.c_int),
    ]


class Device(ctypes.Structure):
    _fields_ = [
        ("port", ctypes.c_void_p),
        ("control", ctypes.c_uint16),
        ("poll_ns", ctypes.c_uint32),
        ("lock_limit_ns", ctypes.c_uint32),
        ("relock_limit_ns", ctypes.c_uint32),
        ("flag_delay_ns", ctypes.c_uint32),
        ("start_ns", ctypes.c_uint64),
    ]


class Recovery(ctypes.Structure):
    _fields_ = [
        ("bus_back_ns", ctypes.c_uint64),
        ("lock_ns", ctypes.c_uint64),
        ("status", ctypes.c_uint16),
        ("restarted", ctypes.c_int),
    ]


ADVANCE = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32)
LOG = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_char_p)

PROTOTYPES = {
    "cuylo_board_abi": (ctypes.c_char_p, []),
    "cuylo_board_output_names": (ctypes.c_char_p, []),
    "cuylo_board_open": (ctypes.c_void_p, [ctypes.c_uint32, ctypes.c_uint32, ADVANCE, LOG, ctypes.c_void_p]),
    "cuylo_board_close": (None, [ctypes.c_void_p]),
    "cuylo_board_device": (ctypes.POINTER(Device), [ctypes.c_void_p]),
    "cuylo_board_abort": (None, [ctypes.c_void_p]),
    "cuylo_board_set": (None, [ctypes.c_void_p, ctypes.c_int, ctypes.c_int]),
    "cuylo_board_eval": (None, [ctypes.c_void_p]),
    "cuylo_board_outputs": (None, [ctypes.c_void_p, ctypes.POINTER(ctypes.c_int32)]),
    "cuylo_board_edge": (None, [ctypes.c_void_p, ctypes.c_int]),
    "cuylo_board_drive": (None, [ctypes.c_void_p]),
    "cuylo_error_name": (ctypes.c_char_p, [ctypes.c_int]),
    "cuylo_default_config": (None, [ctypes.POINTER(Config)]),
    "cuylo_read": (ctypes.c_int, [ctypes.POINTER(Device), ctypes.c_uint, ctypes.POINTER(ctypes.c_uint16)]),
    "cuylo_write": (ctypes.c_int, [ctypes.POINTER(Device), ctypes.c_uint, ctypes.c_uint16]),
    "cuylo_configure": (ctypes.c_int, [ctypes.POINTER(Device), ctypes.POINTER(Config)]),
    "cuylo_start": (ctypes.c_int, [ctypes.POINTER(Device)]),
    "cuylo_wait_lock": (ctypes.c_int, [ctypes.POINTER(Device), ctypes.c_uint32, ctypes.POINTER(ctypes.c_uint64)]),
    "cuylo_program": (ctypes.c_int, [ctypes.POINTER(Device), ctypes.POINTER(Config), ctypes.POINTER(ctypes.c_uint64)]),
    "cuylo_wait_loss": (ctypes.c_int, [ctypes.POINTER(Device), ctypes.c_uint32, ctypes.POINTER(ctypes.c_uint64)]),
    "cuylo_recover": (ctypes.c_int, [ctypes.POINTER(Device), ctypes.POINTER(Recovery)]),
    "cuylo_clear_lol": (ctypes.c_int, [ctypes.POINTER(Device)]),
}


def abi_text():
    sizes = (ctypes.sizeof(Device), ctypes.sizeof(Config), ctypes.sizeof(Recovery))
    return "cuylo-bringup 1 device={} config={} recovery={}".format(*sizes)


def check_elf(path):
    """Refuse a file that is not a whole 64-bit shared object.

    dlopen maps a truncated object without complaint and the process then dies
    of SIGBUS on the first page past the end, so check every extent first.
    """
    data = Path(path).read_bytes()
    if len(data) < 64 or data[:4] != b"\x7fELF":
        raise LibraryError(f"{path} is not an ELF file")
    if data[4] != 2 or data[5] != 1:
        raise LibraryError(f"{path} is not a 64-bit little-endian ELF file")
    header = struct.unpack_from("<HHIQQQIHHHHHH", data, 16)
    kind, phoff, shoff = header[0], header[4], header[5]
    phentsize, phnum, shentsize, shnum = header[8], header[9], header[10], header[11]
    if kind != 3:
        raise LibraryError(f"{path} is not a shared object")
    if phentsize < 56 or phoff + phnum * phentsize > len(data):
        raise LibraryError(f"{path} is truncated: its program headers end past {len(data)} bytes")
    if shoff and shoff + shnum * shentsize > len(data):
        raise LibraryError(f"{path} is truncated: its section headers end past {len(data)} bytes")
    for k in range(phnum):
        segment, _, offset, _, _, size, _, _ = struct.unpack_from("<IIQQQQQQ", data, phoff + k * phentsize)
        if segment in (1, 2) and offset + size > len(data):
            raise LibraryError(f"{path} is truncated: segment {k} ends at {offset + size} of {len(data)} bytes")


def load_library(path=LIBRARY):
    """Open the driver library and check that it is the one this host was written for."""
    path = Path(path)
    if not path.is_file():
        raise LibraryError(f"no driver library at {path} (make bringup-library builds it)")
    check_elf(path)
    try:
        library = ctypes.CDLL(str(path.resolve()))
    except OSError as error:
        raise LibraryError(f"cannot load the driver library {path}: {error}") from None

    # Bind every call, so a stale or foreign library stops here
    for name, (result, arguments) in PROTOTYPES.items():
        try:
            function = getattr(library, name)
        except AttributeError:
            raise LibraryError(f"the driver library {path} has no function {name}") from None
        function.restype = result
        function.argtypes = arguments
    abi = library.cuylo_board_abi().decode()
    if abi != abi_text():
        raise LibraryError(f"the driver library {path} reads '{abi}', the host expects '{abi_text()}'")
    names = tuple(library.cuylo_board_output_names().decode().split(","))
    if names != OUTPUT_NAMES:
        raise LibraryError(f"the driver library {path} gives the outputs {names}, the host expects {OUTPUT_NAMES}")
    return library


def parameter_file():
    """The model bench's generated parameters at tt when present, else the logic bench's own."""
    return GENERATED_PARAMS if GENERATED_PARAMS.exists() else FALLBACK_PARAMS


def divide_word(n_value):
    """Integer part and 16-bit fraction of a divide ratio."""
    integer = int(n_value)
    fraction = round((n_value - integer) * 65536)
    if fraction == 65536:
        integer, fraction = integer + 1, 0
    return integer, fraction


def read_figures(text):
    """Figures printed by the scripts, by name; a garbled figure line is an error."""
    figures = {}
    for line in text.splitlines():
        if not line.startswith("figure"):
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise ValueError(f"unreadable figure line: {line!r}")
        name, value = match.group(1), float(match.group(2))
        if name in figures:
            raise ValueError(f"figure {name} is printed twice")
        figures[name] = value
    return figures


def worst(values):
    """Largest of a list of times; an empty list or a missing time is an error."""
    values = list(values)
    if not values or any(value is None for value in values):
        raise ValueError("a time is missing")
    return max(values)


class Board:
    """The Verilated logic with the loop model on its pins, stepped one reference period at a time."""

    def __init__(self, library, params, log):
        self.library = library
        self.params = params
        self.loop = events.Loop(params)
        self.period = 1.0 / params["ref_hz"]
        self.print_log = log
        self.samples = []
        self.error = None
        self.late = 0
        self.late_clr = 0
        self.values = (ctypes.c_int32 * len(OUTPUT_NAMES))()

        # Keep the callbacks referenced for as long as the library holds them
        self.advance_callback = ADVANCE(self._advance)
        self.log_callback = LOG(self._log)
        self.handle = library.cuylo_board_open(round(self.period * 1e12), BUS_TIMEOUT_SLOTS, self.advance_callback, self.log_callback, None)
        if not self.handle:
            raise LibraryError("the driver library could not open a board")
        self.device = library.cuylo_board_device(self.handle)

    def close(self):
        if self.handle:
            self.library.cuylo_board_close(self.handle)
            self.handle = None

    @property
    def now(self):
        return self.loop.slot * self.period

    # Callbacks from the library

    def _advance(self, _host, slots):
        if self.error is not None:
            return
        # Keep the error for after the driver call, since ctypes drops exceptions raised in callbacks
        try:
            for _ in range(slots):
                self.slot()
        except BaseException as error:
            self.error = error
            self.library.cuylo_board_abort(self.handle)

    def _log(self, _host, message):
        self.print_log(self.now, message.decode(errors="replace"))

    # Pins

    def outputs(self):
        self.library.cuylo_board_outputs(self.handle, self.values)
        return dict(zip(OUTPUT_NAMES, self.values))

    def model_outputs(self, values):
        fields = {name: values[name] for name in ("band", "fine", "cp_code", "n", "force_tap", "wd_bound")}
        fields.update({name: bool(values[name]) for name in ("hold", "realign", "late_clr", "en", "settle")})
        return events.Outputs(**fields)

    def set_pin(self, name, level):
        self.library.cuylo_board_set(self.handle, PINS[name], int(level))
        if name == "late":
            self.late = int(level)

    def _clear_late(self, t):
        """Clear late while late_clr is high, once no pulse holds it set."""
        if self.late_clr and self.late and self.loop.clear_late(t):
            self.set_pin("late", 0)
            return True
        return False

    def _watch_late_clr(self, t):
        """Act on a rising late_clr, as the logic bench does."""
        level = self.outputs()["late_clr"]
        rose = level and not self.late_clr
        self.late_clr = level
        if rose and self._clear_late(t):
            self.library.cuylo_board_eval(self.handle)

    def slot(self):
        """One reference period: edge, samples, bus and drift monitor, then the model's edges."""
        loop = self.loop
        if loop.slot >= MAX_SLOTS:
            raise RuntimeError(f"board ran past {MAX_SLOTS} reference periods")
        t0 = loop.slot * self.period
        before = self.model_outputs(self.outputs()) if loop.slot else None
        reference = loop.reference_present()
        self.library.cuylo_board_edge(self.handle, int(reference))
        values = self.outputs()
        outputs = self.model_outputs(values)
        self.samples.append((t0, reference, values))
        self._watch_late_clr(t0)

        # Drive the drift monitor beside the bus
        vlow, vhigh = loop.vmon()
        self.set_pin("vlow", vlow)
        self.set_pin("vhigh", vhigh)
        self.library.cuylo_board_drive(self.handle)
        self._watch_late_clr(t0)

        # Apply the model's edges, those of one picosecond together
        pending = loop.step(outputs, before)
        k = 0
        while k < len(pending):
            stamp = round(pending[k][0] * 1e12)
            t = pending[k][0]
            self._clear_late(t)
            while k < len(pending) and round(pending[k][0] * 1e12) == stamp:
                _, pin, level = pending[k]
                self.set_pin(pin, level)
                k += 1
            self.library.cuylo_board_eval(self.handle)
            self._watch_late_clr(t)

    def run(self, slots):
        for _ in range(slots):
            self.slot()

    def reset(self, cycles=6):
        self.set_pin("rst_n", 0)
        self.library.cuylo_board_eval(self.handle)
        self.run(cycles)
        self.set_pin("rst_n", 1)
        self.library.cuylo_board_eval(self.handle)
        self.run(2)


class Bench:
    """What a script sees: the driver calls, a delay, the reference and the board's samples."""

    def __init__(self, library, params, out=print):
        self.library = library
        self.params = params
        self.out = out
        self.board = None
        self.failures = 0
        self.figures = {}
        self.gaps = []

    # Reporting

    def say(self, message, t=None):
        if t is None:
            t = self.board.now if self.board else 0.0
        self.out(f"t={t * 1e6:8.3f} us  {message}")

    def figure(self, name, value):
        self.figures[name] = value
        text = str(value) if isinstance(value, int) else f"{value:.3f}"
        self.out(f"figure {name} {text} (model at {self.params['corner']} with the Verilated logic, as the driver saw it)")

    def check(self, name, passed, detail=""):
        if not passed:
            self.failures += 1
        self.out(f"check {name} {'pass' if passed else 'FAIL'} {detail}".rstrip())
        return bool(passed)

    # Board

    def power_up(self):
        """A fresh board, with the logic reset and the loop at rest."""
        self.close()
        self.board = Board(self.library, self.params, lambda t, message: self.say(message, t))
        self.say("power up, reset released after 6 reference periods")
        self.board.reset()

    def close(self):
        if self.board is not None:
            self.board.close()
            self.board = None

    @property
    def device(self):
        return self.board.device

    def _call(self, name, *arguments):
        result = getattr(self.library, name)(self.device, *arguments)
        if self.board.error is not None:
            raise self.board.error
        return result

    def error_name(self, code):
        return self.library.cuylo_error_name(code).decode()

    def expect(self, code, wanted, what):
        if code != wanted:
            raise DriverError(f"{what} returned {code} ({self.error_name(code)}), expected {wanted} ({self.error_name(wanted)})")

    def wait(self, seconds):
        self.board.run(round(seconds / self.board.period))
        if self.board.error is not None:
            raise self.board.error

    def stop_reference(self, seconds):
        """Drop the reference from the next period on; return the last edge and the returning edge."""
        period = self.board.period
        t_stop = self.board.loop.slot * period
        self.board.loop.add_reference_gap(t_stop, t_stop + seconds)
        t_return = t_stop + round(seconds / period) * period
        self.gaps.append((t_stop - period, t_return))
        self.say(f"reference stopped for {seconds * 1e6:g} us", t_stop)
        return t_stop - period, t_return

    def first_sample(self, name, since):
        """Time of the first sample at or after since with the output high, or None."""
        return next((t for t, _, values in self.board.samples if t >= since and values[name]), None)

    def samples_between(self, start, stop):
        return [values for t, _, values in self.board.samples if start <= t < stop]

    def frequency_error(self, n_value, seconds=1e-6):
        """Mean oscillator frequency over the last stretch against N times the reference."""
        loop = self.board.loop
        target = n_value * self.params["ref_hz"]
        slots = round(seconds / self.board.period)
        total = 0.0
        for _ in range(slots):
            self.wait(self.board.period)
            total += loop.frequency()
        return (total / slots) / target - 1

    # Driver calls

    def first_lock(self, config, what):
        """Power up, program the first target and start; False when it does not lock."""
        self.power_up()
        self.say(f"program {what} and start")
        code, lock_s = self.program(config)
        if not self.check("first_lock", code == OK, self.error_name(code)):
            return False
        self.figure("cold_start_us", lock_s * 1e6)
        return True

    def config(self, n_value, spread=0, spread_enable=False, track_enable=True):
        config = Config()
        self.library.cuylo_default_config(ctypes.byref(config))
        config.divide_integer, config.divide_fraction = divide_word(n_value)
        config.spread_depth = spread
        config.spread_enable = int(spread_enable)
        config.track_enable = int(track_enable)
        return config

    def program(self, config):
        """Configure, start and wait for lock; return the code and the lock time from the start write in s."""
        lock_ns = ctypes.c_uint64(0)
        code = self._call("cuylo_program", ctypes.byref(config), ctypes.byref(lock_ns))
        if code != OK:
            return code, None
        return code, (lock_ns.value - self.device.contents.start_ns) * 1e-9

    def read(self, address):
        value = ctypes.c_uint16(0)
        code = self._call("cuylo_read", address, ctypes.byref(value))
        self.expect(code, OK, f"read of 0x{address:02x}")
        return value.value

    def write(self, address, value):
        return self._call("cuylo_write", address, value)

    def wait_loss(self, limit_s):
        lol_ns = ctypes.c_uint64(0)
        code = self._call("cuylo_wait_loss", round(limit_s * 1e9), ctypes.byref(lol_ns))
        return code, lol_ns.value * 1e-9

    def recover(self):
        recovery = Recovery()
        code = self._call("cuylo_recover", ctypes.byref(recovery))
        return code, recovery
