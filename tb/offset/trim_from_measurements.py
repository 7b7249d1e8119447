"""Trim search on decisions that follow the measured sampler edges."""
import json
import os
from collections import deque
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, RisingEdge

from revolvingphase.offset import TrimModel

SAMPLERS = 8
CYCLES_PER_WORD = 8
WORD_LIMIT = 4000


def signed7(value):
    return value - 128 if value & 0x40 else value


def read_codes(dut):
    packed = dut.codes.value.to_unsigned()
    return [signed7((packed >> (7 * index)) & 0x7F) for index in range(SAMPLERS)]


def pack(bits):
    """Return the data and edge words for eight samplers' bits, bit j of a sampler in cycle j."""
    data = edge = 0
    for sampler, decisions in enumerate(bits):
        for cycle, bit in enumerate(decisions):
            if sampler < 4:
                data |= bit << (4 * cycle + sampler)
            else:
                edge |= bit << (4 * cycle + sampler - 4)
    return data, edge


async def search_group(dut, models, initial_state, latency):
    """Reset the search, run it on one group of eight samplers and return its codes and its word count."""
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

    # Decide each sampler's bits at the codes that reached it, one cycle after another
    states = [initial_state] * SAMPLERS
    pipeline = deque([[0] * SAMPLERS] * latency)
    visited = [set() for _ in range(SAMPLERS)]
    for word in range(WORD_LIMIT):
        pipeline.append(read_codes(dut))
        applied = pipeline.popleft()
        bits = []
        for index, model in enumerate(models):
            visited[index].add(applied[index])
            decisions = []
            for _ in range(CYCLES_PER_WORD):
                states[index] = model.decide(applied[index], states[index])
                decisions.append(states[index])
            bits.append(decisions)
        dut.data_word.value, dut.edge_word.value = pack(bits)
        await RisingEdge(dut.clk)
        if word > latency and dut.done.value == 1 and dut.busy.value == 0:
            return read_codes(dut), word + 1, [sorted(codes) for codes in visited]
    raise AssertionError(f"the search did not finish in {WORD_LIMIT} words")


@cocotb.test()
async def search_measured(dut):
    request = json.loads(Path(os.environ["OFFSET_SEARCH_REQUEST"]).read_text())
    models = [TrimModel.from_dict(entry) for entry in request["models"]]
    cocotb.start_soon(Clock(dut.clk, 2, unit="ns").start())

    # Search the samplers eight at a time; a short last group repeats its last model
    codes, words, visited = [], [], []
    for first in range(0, len(models), SAMPLERS):
        group = models[first:first + SAMPLERS]
        padded = group + [group[-1]] * (SAMPLERS - len(group))
        found, count, seen = await search_group(dut, padded, request["initial_state"], request["latency_words"])
        codes += found[:len(group)]
        visited += seen[:len(group)]
        words.append(count)
        dut._log.info("group from %d: codes %s after %d words", first, found[:len(group)], count)
    Path(os.environ["OFFSET_SEARCH_RESULT"]).write_text(
        json.dumps({"codes": codes, "words": words, "visited": visited}))
