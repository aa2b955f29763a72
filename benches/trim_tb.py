import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge

from tanphi import trim

PERIOD_NS = 125
SPARE_CYCLES = 100


def bytes_of(value, count):
    return np.frombuffer(value.to_bytes(count, "little"), dtype=np.uint8).astype(int)


@cocotb.test()
async def calibrations(dut):
    folder = Path(os.environ["TRIM_DIR"])
    table, cases = trim.read_cases(folder / "trim_cases.json")
    count = len(cases)
    stream = trim.Words([trim.tone(table, case) for case in cases])
    cycles = [None] * count

    # RESET
    cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start())
    await FallingEdge(dut.clk)
    dut.rst_n.value = 0
    dut.d.value = 0
    await ClockCycles(dut.clk, 4)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1

    # A WORD A PART A CYCLE
    for cycle in range(1, trim.CAL_CYCLES + SPARE_CYCLES + 1):
        await RisingEdge(dut.clk)
        codes_i = bytes_of(int(dut.trim_i.value), count)
        codes_q = bytes_of(int(dut.trim_q.value), count)
        words = stream.words(codes_i, codes_q).astype(np.uint8)
        dut.d.value = int.from_bytes(words.tobytes(), "little")
        await ReadOnly()
        done = int(dut.cal_done.value)
        if done:
            for part in range(count):
                if cycles[part] is None and done >> part & 1:
                    cycles[part] = cycle
            if all(value is not None for value in cycles):
                break

    await RisingEdge(dut.clk)
    codes_i = bytes_of(int(dut.trim_i.value), count)
    codes_q = bytes_of(int(dut.trim_q.value), count)
    codes = [(int(code_i), int(code_q)) for code_i, code_q in zip(codes_i, codes_q)]
    (folder / "trim_codes.json").write_text(json.dumps({"codes": codes, "cycles": cycles}))
    missing = sum(value is None for value in cycles)
    assert missing == 0, f"{missing} of {count} calibrations never finished"
