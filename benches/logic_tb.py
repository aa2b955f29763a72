import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge

from tanphi import model, phase, trim

PERIOD_NS = 125
CLOCK_HZ = 8e6
HOLD_CYCLES = 2048
SETTLE_CYCLES = 16
COARSE_PERIODS, FINE_PERIODS = 248, 496
LIMIT_CYCLES = HOLD_CYCLES + 3 * (SETTLE_CYCLES + 2304) + 3 * (SETTLE_CYCLES + 4352)
AMPLITUDE = 0.15
LIMIT_3MS = 24000  # cycles; an unfinished calibration reports one more
# The slowest tone that the datasheet allows
SLOWEST_RATIO = model.TONE_RATIO - trim.TOLERANCE_HZ / CLOCK_HZ
# A calibrated path lies within half a step of zero, plus the count error of whole tone periods (0.4 mV) and
# noise (0.2 mV)
COUNT_ALLOWANCE = 0.6e-3
STUCK_CYCLES = 80  # 10 us after reset
# Injected I and Q offsets, both signs, beyond and inside the step
CASES = [(0.020, -0.020), (-0.020, 0.020), (0.0123, 0.0071), (-0.0077, -0.0152), (0.0004, -0.0006)]


def bench_parameters():
    parameters = model.ideal(node_gain=1.56)  # 234 mV at the node for 150 mV
    parameters.input_noise = 0.3e-3
    parameters.offset_i, parameters.offset_q = 1.7e-3, -2.3e-3
    return parameters


def record(name, checks, failed, **figures):
    """Each test's count of checks and failures, for the logic bench's figures."""
    folder = Path(os.environ.get("LOGIC_OUT", "."))
    (folder / f"{name}.json").write_text(json.dumps({"checks": int(checks), "failed": int(failed), **figures}))
    assert failed == 0, f"{name}: {failed} of {checks} checks failed"


def clock(dut):
    cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start())


async def start(dut, cycles=4):
    await FallingEdge(dut.clk)
    dut.rst_n.value = 0
    dut.d.value = 0
    await ClockCycles(dut.clk, cycles)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


def nominal_cycles(ratio=model.TONE_RATIO):
    """Cycles from reset to cal_done on a tone, each window opened on its first sign change."""
    periods = 3 * (COARSE_PERIODS + FINE_PERIODS)
    return HOLD_CYCLES + 6 * SETTLE_CYCLES + periods / ratio


# Each window waits up to a tone period for its first sign change and ends on a whole sample
CYCLES_SPREAD = 6 * 10


class NoTone:
    """The words of a converter with no calibration tone: both sign bits held."""

    def __init__(self, word):
        self.value = word

    def word(self, codes):
        return self.value


def codes_of(dut):
    return int(dut.trim_i.value), int(dut.trim_q.value)


async def calibrate(dut, tone, stuck=None, limit=LIMIT_CYCLES + 100, trace=None):
    """Drive the tone's words on every rising edge until cal_done. Returns the cycles since reset and the codes.

    With stuck = (d0, d4), those two bits are held for the first STUCK_CYCLES, as a bias that has not started
    holds them.
    """
    for cycle in range(1, limit + 1):
        await RisingEdge(dut.clk)
        word = tone.word(codes_of(dut))
        if stuck is not None and cycle <= STUCK_CYCLES:
            word = (word & ~0x11) | stuck[0] | stuck[1] << 4
        dut.d.value = word
        await ReadOnly()
        if trace is not None and (not trace or trace[-1][1:] != codes_of(dut)):
            trace.append((cycle, *codes_of(dut)))
        if dut.cal_done.value == 1:
            return cycle, codes_of(dut)
    return None, codes_of(dut)


def judge(parameters, injected, codes):
    """Failed checks of a calibrated pair of codes: each residual within half a step and the count error."""
    residuals = model.residual(parameters, codes, injected)
    half = [abs(model.dac_level(steps, 16) - model.dac_level(steps, 15)) / 2
            for steps in (parameters.steps_i, parameters.steps_q)]
    return sum(abs(value) > limit + COUNT_ALLOWANCE for value, limit in zip(residuals, half)), residuals


# ---- ENCODER --------------------------------------------------------------------------------------------

@cocotb.test()
async def encoder_against_the_product_decode(dut):
    clock(dut)
    await start(dut)
    failed = 0
    for word in range(256):
        await RisingEdge(dut.clk)
        dut.d.value = word
        await FallingEdge(dut.clk)
        await RisingEdge(dut.clk)
        await ReadOnly()
        expected = phase.decode(word)
        if expected is None:
            expected = phase.sector_of_ones(phase.repair(word))
        if int(dut.code.value) != expected:
            failed += 1
            dut._log.error(f"word {word:08b}: code {int(dut.code.value)}, decode gives {expected}")
    record("encoder", 256, failed)


# ---- CALIBRATION ----------------------------------------------------------------------------------------

@cocotb.test()
async def calibration_against_the_model(dut):
    clock(dut)
    parameters = bench_parameters()
    failed = checks = 0
    for number, injected in enumerate(CASES):
        await start(dut)
        tone = model.Tone(parameters, AMPLITUDE, start_deg=40.0 * number, injected=injected, seed=number)
        cycles, codes = await calibrate(dut, tone)
        checks += 3
        if cycles is None or abs(cycles - nominal_cycles()) > CYCLES_SPREAD:
            failed += 1
            dut._log.error(f"case {injected}: cal_done after {cycles} cycles, not {nominal_cycles():.0f}")
            continue
        misses, residuals = judge(parameters, injected, codes)
        failed += misses
        dut._log.info(f"case {injected}: codes {codes}, residuals {residuals[0] * 1e3:+.3f} {residuals[1] * 1e3:+.3f} mV")
    record("calibration", checks, failed)


@cocotb.test()
async def sign_comparators_stuck_after_reset(dut):
    clock(dut)
    parameters = bench_parameters()
    injected = (0.0123, -0.0152)
    results = {}
    failed = checks = 0
    for stuck in (None, (1, 1), (0, 0), (1, 0)):
        await start(dut)
        tone = model.Tone(parameters, AMPLITUDE, injected=injected, seed=11)
        _, results[stuck] = await calibrate(dut, tone, stuck)
        checks += 1
        if results[stuck] != results[None]:
            failed += 1
            dut._log.error(f"d0, d4 stuck at {stuck} for 10 us: codes {results[stuck]}, not {results[None]}")

    # NO TONE
    # With no sign change every window ends on its cycle limit, and the search still finishes.
    for word in (0x00, 0x11, 0x01, 0x10):
        await start(dut)
        cycles, codes = await calibrate(dut, NoTone(word))
        checks += 1
        if cycles is None or abs(cycles - LIMIT_CYCLES) > 1:
            failed += 1
            dut._log.error(f"no tone, word {word:02x}: cal_done after {cycles} cycles, not {LIMIT_CYCLES}")
    record("stuck", checks, failed)


@cocotb.test()
async def reset_in_the_middle_of_calibration(dut):
    clock(dut)
    parameters = bench_parameters()
    injected = (-0.0077, 0.0071)
    await start(dut)
    tone = model.Tone(parameters, AMPLITUDE, injected=injected, seed=5)
    for _ in range(HOLD_CYCLES + 2 * (SETTLE_CYCLES + 2048) + 500):
        await RisingEdge(dut.clk)
        dut.d.value = tone.word(codes_of(dut))
    await FallingEdge(dut.clk)
    dut.rst_n.value = 0
    await ReadOnly()
    failed = int(codes_of(dut) != (16, 16)) + int(dut.cal_done.value != 0)
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    cycles, codes = await calibrate(dut, tone)
    failed += cycles is None or abs(cycles - nominal_cycles()) > CYCLES_SPREAD
    if cycles is not None:
        failed += judge(parameters, injected, codes)[0]
    record("reset", 5, failed)


@cocotb.test()
async def calibration_time_on_the_tone(dut):
    clock(dut)
    parameters = bench_parameters()
    await start(dut)
    trace = []
    tone = model.Tone(parameters, AMPLITUDE, ratio=SLOWEST_RATIO, injected=(0.02, 0.02), seed=3)
    cycles, _ = await calibrate(dut, tone, limit=LIMIT_3MS, trace=trace)
    failed = cycles is None or abs(cycles - nominal_cycles(SLOWEST_RATIO)) > CYCLES_SPREAD
    # Trim codes against time, for the datasheet
    folder = Path(os.environ.get("LOGIC_OUT", "."))
    lines = ["cycle trim_i trim_q"] + [" ".join(str(value) for value in entry) for entry in trace + [(cycles, *trace[-1][1:])]]
    (folder / "calibration_trace.txt").write_text("\n".join(lines) + "\n")
    time_ms = (cycles or LIMIT_3MS + 1) * PERIOD_NS * 1e-6
    record("time", 1, int(failed), cal_time_ms=time_ms)
