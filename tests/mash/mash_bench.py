"""MASH 1-1-1 cocotb bench"""

import os

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer
from cocotb.utils import get_sim_time

import mash_model as model

REFERENCE_PERIOD_NS = 20
DEFAULT_FRACTIONS = "0x0000,0x0001,0x8000,0xFFFF,0x3039,0x5555,0xA001"
ODD_FRACTIONS = "0x3039,0x5555"
SPECTRUM_BAND = (0.002, 0.02)
SLOPE_TARGET = 60.0
SLOPE_TOLERANCE = 8.0
LEVEL_TOLERANCE_DB = 1.5


def fractions_under_test(default=DEFAULT_FRACTIONS):
    text = os.environ.get("MASH_FRACTIONS", default)
    values = [model.check_fraction(int(item, 0)) for item in text.split(",") if item.strip()]
    if not values:
        raise ValueError(f"MASH_FRACTIONS holds no fraction: {text!r}")
    return values


def read_offset(dut):
    value = dut.offset.value
    if not value.is_resolvable:
        raise AssertionError(f"offset is unknown ({value}) at {get_sim_time(unit='ns')} ns")
    return value.to_signed()


def start_clock(dut):
    Clock(dut.clk, REFERENCE_PERIOD_NS, unit="ns").start()


async def reset(dut, fraction):
    dut.rst_n.value = 0
    dut.en.value = 1
    dut.frac.value = fraction
    for _ in range(3):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def collect(dut, count, fractions=None):
    """Sample offset mid-cycle after each of the next count reference edges."""
    samples = np.zeros(count, dtype=np.int64)
    for k in range(count):
        if fractions is not None:
            dut.frac.value = int(fractions[k])
        await FallingEdge(dut.clk)
        samples[k] = read_offset(dut)
    return samples


async def run_constant(dut, fraction, count):
    await reset(dut, fraction)
    samples = await collect(dut, count + model.LATENCY)
    fill = samples[: model.LATENCY]
    assert np.all(fill == 0), f"offset {fill} before the first fraction reaches it"
    return samples[model.LATENCY :]


@cocotb.test()
async def reset_check(dut):
    # Hold reset from time zero so the asynchronous clear alone sets the output
    dut.rst_n.value = 0
    dut.en.value = 1
    dut.frac.value = 0x3039
    dut.clk.value = 0
    await Timer(1, unit="ns")
    dut._log.info("checking offset is known and zero in reset before any clock edge")
    assert read_offset(dut) == 0

    start_clock(dut)
    for _ in range(4):
        await FallingEdge(dut.clk)
        assert read_offset(dut) == 0, "offset left zero while reset is asserted"

    dut._log.info("checking 512 cycles after release are known and match the reference")
    dut.rst_n.value = 1
    samples = await collect(dut, 512)
    expected = np.concatenate([np.zeros(model.LATENCY, dtype=np.int64), model.constant(0x3039, 512 - model.LATENCY)])
    assert np.array_equal(samples, expected), "offset after reset differs from the reference"

    dut._log.info("checking en low clears the output and en high restarts the sequence")
    dut.en.value = 0
    cleared = await collect(dut, 8)
    assert np.all(cleared == 0), f"offset {cleared} with en low"
    dut.en.value = 1
    restarted = await collect(dut, 512)
    assert np.array_equal(restarted, expected), "sequence after en differs from the one after reset"

    dut._log.info("checking asynchronous reset mid-cycle clears the output at once")
    for _ in range(64):
        if read_offset(dut) != 0:
            break
        await FallingEdge(dut.clk)
    assert read_offset(dut) != 0, "offset stayed zero for 64 cycles at frac 0x3039"
    await Timer(REFERENCE_PERIOD_NS // 4, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    assert read_offset(dut) == 0, "offset left nonzero by the asynchronous reset"


@cocotb.test()
async def range_check(dut):
    start_clock(dut)
    count = 8192
    for fraction in fractions_under_test():
        samples = await run_constant(dut, fraction, count)
        low, high = int(samples.min()), int(samples.max())
        dut._log.info(f"frac 0x{fraction:04X}: offset spans {low} to {high} over {count} cycles")
        assert model.OFFSET_MIN <= low and high <= model.OFFSET_MAX, (
            f"frac 0x{fraction:04X}: offset {low} to {high} leaves {model.OFFSET_MIN} to {model.OFFSET_MAX}"
        )


@cocotb.test()
async def model_check(dut):
    start_clock(dut)
    count = 4096
    for fraction in fractions_under_test():
        samples = await run_constant(dut, fraction, count)
        expected = model.constant(fraction, count)
        mismatch = np.flatnonzero(samples != expected)
        dut._log.info(f"frac 0x{fraction:04X}: {len(mismatch)} of {count} offsets differ from the reference")
        assert len(mismatch) == 0, (
            f"frac 0x{fraction:04X}: first mismatch at cycle {mismatch[0]}, "
            f"offset {samples[mismatch[0]]} against {expected[mismatch[0]]}"
        )

    # Drive a new fraction every cycle, as the spread generator does
    generator = np.random.default_rng(20240611)
    changing = generator.integers(0, model.MODULUS, size=count)
    await reset(dut, int(changing[0]))
    samples = await collect(dut, count, changing)
    expected = model.reference(changing[: count - model.LATENCY])
    mismatch = np.flatnonzero(samples[model.LATENCY :] != expected)
    dut._log.info(f"fraction changed every cycle: {len(mismatch)} of {len(expected)} offsets differ")
    assert len(mismatch) == 0, f"first mismatch at cycle {mismatch[0]} with a changing fraction"


async def check_sum(dut, cycles):
    start_clock(dut)
    for fraction in fractions_under_test():
        samples = await run_constant(dut, fraction, cycles)
        total = int(samples.sum())
        dut._log.info(f"frac 0x{fraction:04X}: offsets over {cycles} cycles sum to {total}, expected {fraction * cycles // model.MODULUS}")
        assert total * model.MODULUS == fraction * cycles, (
            f"frac 0x{fraction:04X}: sum {total} over {cycles} cycles, mean {total / cycles * model.MODULUS:.3f} fraction LSBs"
        )


@cocotb.test()
async def mean_2_16_check(dut):
    await check_sum(dut, 1 << 16)


@cocotb.test()
async def mean_2_17_check(dut):
    await check_sum(dut, 1 << 17)


@cocotb.test()
async def spectrum_check(dut):
    start_clock(dut)
    low, high = SPECTRUM_BAND
    for fraction in fractions_under_test(ODD_FRACTIONS):
        assert fraction % 2 == 1, f"frac 0x{fraction:04X} is even, the slope needs an odd fraction"
        samples = await run_constant(dut, fraction, 1 << 16)
        frequency, density = model.power_spectrum(samples)
        slope = model.slope_db_per_decade(frequency, density, low, high)
        level = model.level_error_db(frequency, density, low, high)
        dut._log.info(
            f"frac 0x{fraction:04X}: slope {slope:.1f} dB/decade from {low} to {high} fs, "
            f"level {level:+.2f} dB from third-order shaping"
        )
        assert abs(slope - SLOPE_TARGET) <= SLOPE_TOLERANCE, f"frac 0x{fraction:04X}: slope {slope:.1f} dB/decade"
        assert abs(level) <= LEVEL_TOLERANCE_DB, f"frac 0x{fraction:04X}: level {level:+.2f} dB"
