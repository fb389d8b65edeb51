"""Logic closed around the loop model"""

import json
import os
from dataclasses import dataclass, fields
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model import events, params as model_params

# Register word addresses
CTRL, DIV_INT, DIV_FRAC, SPREAD, LOCK_CFG, WD_BOUND, STATUS, CODES = range(8)

# CTRL bits
START = 1 << 0
SPREAD_EN = 1 << 1
LOL_CLR = 1 << 2
TRACK_EN = 1 << 3
REFUSED_CLR = 1 << 4

# STATUS bits
LOCK = 1 << 0
LOL = 1 << 1
BUSY = 1 << 2
BAND_FAIL = 1 << 3
GAIN_FAIL = 1 << 4
TRACK_LIMIT = 1 << 5
WRITE_REFUSED = 1 << 6

RESET_VALUES = {CTRL: TRACK_EN, DIV_INT: 16, DIV_FRAC: 0, SPREAD: 0, LOCK_CFG: 0x2420, WD_BOUND: 1}

OUTPUT_PINS = [field.name for field in fields(events.Outputs)]


@dataclass
class Sample:
    """What the bench saw just after one reference edge."""

    slot: int
    t: float
    reference: bool
    outputs: events.Outputs
    lock: int
    lol: int
    vctrl: float
    vtune: float
    frequency: float
    late: int


def parameter_file():
    path = os.environ.get("LOGIC_PARAMS")
    if not path:
        raise model_params.ParameterError("LOGIC_PARAMS names no parameter file")
    return path


def divide_word(n_value):
    """Integer part and 16-bit fraction of a divide ratio."""
    integer = int(n_value)
    fraction = round((n_value - integer) * 65536)
    if fraction == 65536:
        integer, fraction = integer + 1, 0
    return integer, fraction


class Harness:
    def __init__(self, dut, params=None):
        self.dut = dut
        self.params = params if params is not None else events.load(parameter_file())
        self.loop = events.Loop(self.params)
        self.period_ps = round(1e12 / self.params["ref_hz"])
        self.samples = []
        self.checks = []
        self.figures = {}
        self.unknown = 0
        self.bus = (0, 0, 0, 0, 0)
        self.late_watch = None

        # Start the model on a reference edge at the present simulation time
        now = get_sim_time(unit="ps")
        self.base_ps = -(-now // self.period_ps) * self.period_ps

    # Pins

    async def _until(self, t_ps):
        now = get_sim_time(unit="ps")
        if t_ps > now:
            await Timer(t_ps - now, unit="ps")

    def _read(self, name):
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            self.unknown += 1
            if self.unknown <= 5:
                self.dut._log.error(f"{name} is unknown ({value}) at {get_sim_time(unit='ns')} ns")
            return 0
        return int(value)

    def _outputs(self):
        values = {name: self._read(name) for name in OUTPUT_PINS}
        for name in ("hold", "realign", "late_clr", "en", "settle"):
            values[name] = bool(values[name])
        return events.Outputs(**values)

    def _clear_late(self):
        """Clear late while late_clr is high, once no pulse holds it set."""
        dut = self.dut
        if dut.late_clr.value == 1 and dut.late.value == 1:
            if self.loop.clear_late((get_sim_time(unit="ps") - self.base_ps) * 1e-12):
                dut.late.value = 0

    async def _watch_late_clr(self):
        while True:
            await RisingEdge(self.dut.late_clr)
            self._clear_late()

    def start(self):
        """Drive every input to a known level at time zero."""
        dut = self.dut
        for name in ("ref_clk", "fb", "late", "vlow", "vhigh", "psel", "penable", "pwrite", "paddr", "pwdata"):
            getattr(dut, name).value = 0
        dut.fb.value = 1
        dut.rst_n.value = 0
        self.late_watch = cocotb.start_soon(self._watch_late_clr())

    def stop(self):
        if self.late_watch is not None:
            self.late_watch.cancel()
            self.late_watch = None

    # One reference cycle

    async def slot(self):
        dut = self.dut
        loop = self.loop
        t0 = self.base_ps + loop.slot * self.period_ps
        await self._until(t0)
        before = self._outputs() if loop.slot else None
        reference = loop.reference_present()
        if reference:
            dut.ref_clk.value = 1
        await ReadOnly()
        outputs = self._outputs()
        lock = self._read("lock")
        lol = self._read("lol")
        self.samples.append(
            Sample(loop.slot, loop.slot * self.period_ps * 1e-12, reference, outputs, lock, lol, loop.vctrl, loop.vtune, loop.frequency(), self._read("late"))
        )
        await Timer(1, unit="ps")

        # Drive the bus and the drift monitor for this cycle
        psel, penable, pwrite, paddr, pwdata = self.bus
        dut.psel.value = psel
        dut.penable.value = penable
        dut.pwrite.value = pwrite
        dut.paddr.value = paddr
        dut.pwdata.value = pwdata
        vlow, vhigh = loop.vmon()
        dut.vlow.value = int(vlow)
        dut.vhigh.value = int(vhigh)

        # Apply the model's edges in time order
        # late_clr is a level, so look at it again at every edge
        for t, pin, level in loop.step(outputs, before):
            await self._until(self.base_ps + round(t * 1e12))
            self._clear_late()
            getattr(dut, pin).value = level
        await self._until(t0 + self.period_ps)
        return self._read("prdata")

    async def cycles(self, count):
        for _ in range(count):
            await self.slot()

    async def run_for(self, seconds):
        await self.cycles(round(seconds * self.params["ref_hz"]))

    async def run_until(self, predicate, limit_s):
        """Run until predicate(sample) holds; return the time in s, or None."""
        stop = self.loop.slot + round(limit_s * self.params["ref_hz"])
        while self.loop.slot < stop:
            await self.slot()
            if predicate(self.samples[-1]):
                return self.samples[-1].t
        return None

    # Reset and register port

    async def reset(self, cycles=6):
        self.start()
        await self.cycles(cycles)
        self.dut.rst_n.value = 1
        await self.cycles(2)

    async def _transfer(self, address, data, write):
        self.bus = (1, 0, int(write), address, data)
        await self.slot()
        self.bus = (1, 1, int(write), address, data)
        value = await self.slot()
        self.bus = (0, 0, 0, 0, 0)
        return value

    async def write(self, address, data):
        await self._transfer(address, data, True)
        return self.samples[-1].t + 1 / self.params["ref_hz"]

    async def read(self, address):
        return await self._transfer(address, 0, False)

    async def program(self, n_value, spread=0, spread_en=False, track=True, windows=None, bound=None):
        """Write the divide word and options, then start; return the time of the start write."""
        integer, fraction = divide_word(n_value)
        await self.write(DIV_INT, integer)
        await self.write(DIV_FRAC, fraction)
        await self.write(SPREAD, spread)
        if windows is not None:
            await self.write(LOCK_CFG, windows)
        if bound is not None:
            await self.write(WD_BOUND, bound)
        return await self.write(CTRL, START | (SPREAD_EN if spread_en else 0) | (TRACK_EN if track else 0))

    # Checks and results

    def check(self, name, passed, detail=""):
        passed = bool(passed)
        self.checks.append({"name": name, "passed": passed, "detail": detail})
        log = self.dut._log.info if passed else self.dut._log.error
        log(f"{'pass' if passed else 'FAIL'} {name} {detail}")
        return passed

    def figure(self, name, value):
        self.figures[name] = value
        self.dut._log.info(f"figure {name} is {value}")

    def write_trace(self, path):
        """One row a reference cycle, for reading a case that failed."""
        names = ["slot", "t_us", "reference", *OUTPUT_PINS, "lock", "lol", "late", "vctrl", "vtune", "frequency_mhz"]
        rows = [",".join(names)]
        for sample in self.samples:
            values = [sample.slot, f"{sample.t * 1e6:.3f}", int(sample.reference)]
            values += [int(getattr(sample.outputs, name)) for name in OUTPUT_PINS]
            values += [sample.lock, sample.lol, sample.late, f"{sample.vctrl:.4f}", f"{sample.vtune:.4f}", f"{sample.frequency / 1e6:.3f}"]
            rows.append(",".join(str(value) for value in values))
        path.write_text("\n".join(rows) + "\n")

    def save(self, case):
        """Write this case's checks and figures where the runner looks for them."""
        if self.unknown:
            self.check("outputs_known", False, f"{self.unknown} unknown output reads")
        folder = os.environ.get("LOGIC_RESULTS")
        if not folder:
            raise RuntimeError("LOGIC_RESULTS names no folder")
        path = Path(folder) / f"{case}.json"
        if os.environ.get("LOGIC_TRACE"):
            self.write_trace(Path(folder) / f"{case}.csv")
        path.write_text(json.dumps({"case": case, "checks": self.checks, "figures": self.figures}, indent=1))
        failed = [item["name"] for item in self.checks if not item["passed"]]
        assert not failed, f"{case}: failed {failed}"
