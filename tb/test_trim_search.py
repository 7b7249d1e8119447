"""Trim search driven by samplers with known offsets."""
import os

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, RisingEdge

LSB_MV = 1.7
NOISE_MV = 0.8
LATENCY_WORDS = 3


def signed7(value):
    return value - 128 if value & 0x40 else value


@cocotb.test()
async def residual_within_one_step(dut):
    rng = np.random.default_rng(int(os.environ.get("TRIM_SEED", "7")))
    offsets = rng.uniform(-60.0, 60.0, 8)
    offsets[0], offsets[1] = 59.0, -59.0
    cocotb.start_soon(Clock(dut.clk, 2, unit="ns").start())
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.data_word.value = 0
    dut.edge_word.value = 0
    await ClockCycles(dut.clk, 4)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 4)
    dut.start.value = 1
    await RisingEdge(dut.clk)
    dut.start.value = 0

    # Decide each sampler's bits from its offset less its trim
    history = [np.zeros(8, dtype=int)] * LATENCY_WORDS
    weights = 1 << (4 * np.arange(8))
    for word in range(4000):
        packed = dut.codes.value.to_unsigned()
        codes = np.array([signed7((packed >> (7 * i)) & 0x7F) for i in range(8)])
        history.append(codes)
        applied = history.pop(0)
        level = offsets[:, None] - applied[:, None] * LSB_MV + rng.normal(0, NOISE_MV, (8, 8))
        ones = (level > 0).astype(np.int64)
        data = int(sum(int((ones[k] * weights).sum()) << k for k in range(4)))
        edge = int(sum(int((ones[4 + k] * weights).sum()) << k for k in range(4)))
        dut.data_word.value = data
        dut.edge_word.value = edge
        await RisingEdge(dut.clk)
        if word > 10 and dut.done.value == 1 and dut.busy.value == 0:
            break
    assert dut.done.value == 1, "search never finished"

    packed = dut.codes.value.to_unsigned()
    codes = np.array([signed7((packed >> (7 * i)) & 0x7F) for i in range(8)])
    residual = offsets - codes * LSB_MV
    dut._log.info("words %d, codes %s", word, codes.tolist())
    dut._log.info("residual mV %s", np.round(residual, 2).tolist())
    assert np.all(np.abs(residual) <= LSB_MV), "a residual exceeds one trim step"
