"""Trim search driven by samplers with known offsets."""
import os

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, RisingEdge

LSB_MV = 1.7
NOISE_MV = 0.8
LATENCY_WORDS = 3
DATA_MV = 150.0


def signed7(value):
    return value - 128 if value & 0x40 else value


def read_codes(dut):
    packed = dut.codes.value.to_unsigned()
    return np.array([signed7((packed >> (7 * i)) & 0x7F) for i in range(8)])


async def reset(dut):
    cocotb.start_soon(Clock(dut.clk, 2, unit="ns").start())
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.abort.value = 0
    dut.data_word.value = 0
    dut.edge_word.value = 0
    await ClockCycles(dut.clk, 4)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 4)


async def start(dut):
    dut.start.value = 1
    await RisingEdge(dut.clk)
    dut.start.value = 0


async def run_search(dut, rng, offsets, data=False, words=4000, abort_at=None):
    """Feed decisions from offset less trim, with random data on the line if asked; return the words used."""
    history = [np.zeros(8, dtype=int)] * LATENCY_WORDS
    weights = 1 << (4 * np.arange(8))
    for word in range(words):
        codes = read_codes(dut)
        history.append(codes)
        applied = history.pop(0)
        level = offsets[:, None] - applied[:, None] * LSB_MV + rng.normal(0, NOISE_MV, (8, 8))
        if data:
            level += DATA_MV * rng.choice((-1.0, 1.0), (1, 8))
        ones = (level > 0).astype(np.int64)
        dut.data_word.value = int(sum(int((ones[k] * weights).sum()) << k for k in range(4)))
        dut.edge_word.value = int(sum(int((ones[4 + k] * weights).sum()) << k for k in range(4)))
        dut.abort.value = int(abort_at is not None and word >= abort_at)
        await RisingEdge(dut.clk)
        if word > 10 and dut.busy.value == 0:
            break
    dut.abort.value = 0
    return word


@cocotb.test()
async def residual_within_one_step(dut):
    rng = np.random.default_rng(int(os.environ.get("TRIM_SEED", "7")))
    offsets = rng.uniform(-60.0, 60.0, 8)
    offsets[0], offsets[1] = 59.0, -59.0

    # Put one sampler at balance on each probe code
    offsets[2], offsets[3] = 40 * LSB_MV, -40 * LSB_MV
    await reset(dut)
    await start(dut)
    word = await run_search(dut, rng, offsets)
    assert dut.done.value == 1 and dut.refused.value == 0, "search never finished"

    codes = read_codes(dut)
    residual = offsets - codes * LSB_MV
    dut._log.info("words %d, codes %s", word, codes.tolist())
    dut._log.info("residual mV %s", np.round(residual, 2).tolist())
    assert np.all(np.abs(residual) <= LSB_MV), "a residual exceeds one trim step"


@cocotb.test()
async def data_is_refused_and_codes_restored(dut):
    rng = np.random.default_rng(8)
    offsets = rng.uniform(-20.0, 20.0, 8)
    await reset(dut)
    await start(dut)
    await run_search(dut, rng, offsets)
    good = read_codes(dut)
    assert dut.done.value == 1

    # Search again with data on the line
    await start(dut)
    word = await run_search(dut, rng, offsets, data=True)
    codes = read_codes(dut)
    dut._log.info("refused after %d words, codes %s against %s", word, codes.tolist(), good.tolist())
    assert dut.refused.value == 1 and dut.done.value == 0, "data on the line was not refused"
    assert word < 2 * (64 + 16) + 10, "the refusal came after the probes"
    assert np.array_equal(codes, good), "the codes were not restored"


@cocotb.test()
async def abort_restores_codes(dut):
    rng = np.random.default_rng(9)
    offsets = rng.uniform(-20.0, 20.0, 8)
    await reset(dut)
    assert np.array_equal(read_codes(dut), np.zeros(8)), "codes after reset are not 0"
    await start(dut)
    await run_search(dut, rng, offsets)
    good = read_codes(dut)

    # Abort a second search in its search windows, after the probes
    offsets = offsets + 15.0
    await start(dut)
    await run_search(dut, rng, offsets, abort_at=300)
    codes = read_codes(dut)
    assert dut.busy.value == 0 and dut.done.value == 0 and dut.refused.value == 0
    assert np.array_equal(codes, good), f"codes {codes.tolist()} after the abort, last good {good.tolist()}"
