"""Eye scan on a sampler stream of known bursts."""
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, RisingEdge

BEAT = 200
CHANGES = 3
SAMPLER = 6
CENTRE = 5
REACH = 20
BEATS = 256


def signed(value):
    return value - 128 if value & 0x40 else value


def decision(cycle, resolving):
    """Return the sampler's decision: the bit flips once a beat, with CHANGES changes around the flip."""
    if not resolving:
        return 0
    beat, offset = divmod(cycle, BEAT)
    level = beat % 2
    if offset < CHANGES and offset % 2 == 1:
        return 1 - level
    return level


@cocotb.test()
async def window_beat_and_trim_span(dut):
    cocotb.start_soon(Clock(dut.clk, 2, unit="ns").start())
    noise = random.Random(3)
    dut.rst_n.value = 0
    dut.run.value = 0
    dut.sampler.value = SAMPLER
    dut.centre_code.value = CENTRE & 0x7F
    dut.data_word.value = 0
    dut.edge_word.value = 0
    await ClockCycles(dut.clk, 3)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 2)
    dut.run.value = 1

    # Drive the sampler under test from the trim it is given, and the others at random
    for word in range(20000):
        code = signed(dut.trim_code.value.to_unsigned())
        resolving = abs(code - CENTRE) <= REACH
        bits = 0
        for cycle in range(8):
            bits |= decision(8 * word + cycle, resolving) << (4 * cycle + SAMPLER - 4)
        others = noise.getrandbits(32) & ~(0x1111_1111 << (SAMPLER - 4)) & 0xFFFF_FFFF
        dut.edge_word.value = bits | others
        dut.data_word.value = noise.getrandbits(32)
        await RisingEdge(dut.clk)
        if dut.done.value == 1:
            break
    assert dut.done.value == 1, "scan never finished"
    assert dut.valid.value == 1
    assert dut.period_sum.value.to_unsigned() == BEAT * BEATS
    assert dut.window_sum.value.to_unsigned() == (2 * CHANGES - 1) * BEATS
    assert dut.error_sum.value.to_unsigned() == CHANGES * BEATS
    assert signed(dut.code_high.value.to_unsigned()) == CENTRE + REACH
    assert signed(dut.code_low.value.to_unsigned()) == CENTRE - REACH
    assert signed(dut.trim_code.value.to_unsigned()) == CENTRE
