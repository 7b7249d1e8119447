"""PRBS7 checker on a known stream."""
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from revolvingphase.prbs import prbs7  # noqa: E402

SEQUENCE = prbs7(127)


def word(index):
    """Return 32 bits of the endless PRBS7, oldest in bit 0."""
    return sum(SEQUENCE[(32 * index + bit) % 127] << bit for bit in range(32))


async def start(dut):
    cocotb.start_soon(Clock(dut.clk, 2, unit="ns").start())
    dut.rst_n.value = 0
    dut.arm.value = 1
    dut.count_enable.value = 0
    dut.clear.value = 0
    dut.data_word.value = word(0)
    await ClockCycles(dut.clk, 3)
    dut.rst_n.value = 1


async def feed(dut, first, count, flip=None):
    for index in range(first, first + count):
        value = word(index)
        if flip is not None and index == flip[0]:
            value ^= 1 << flip[1]
        dut.data_word.value = value
        await RisingEdge(dut.clk)


@cocotb.test()
async def clean_stream_locks_after_256_words(dut):
    await start(dut)
    await feed(dut, 0, 250)
    assert dut.locked.value == 0
    await feed(dut, 250, 20)
    assert dut.locked.value == 1


@cocotb.test()
async def one_flipped_bit_counts_three_flags(dut):
    await start(dut)
    await feed(dut, 0, 20)
    dut.count_enable.value = 1
    await feed(dut, 20, 280)
    assert dut.error_count.value.to_unsigned() == 0
    bits = dut.bit_count.value.to_unsigned()
    assert 32 * 270 <= bits <= 32 * 280
    await feed(dut, 300, 10, flip=(303, 5))
    await ClockCycles(dut.clk, 3)
    assert dut.error_count.value.to_unsigned() == 3
    assert dut.locked.value == 0
    await feed(dut, 310, 260)
    assert dut.locked.value == 1
    dut.clear.value = 1
    await RisingEdge(dut.clk)
    dut.clear.value = 0
    await RisingEdge(dut.clk)
    assert dut.error_count.value.to_unsigned() == 0


@cocotb.test()
async def alternating_data_never_locks(dut):
    await start(dut)
    dut.count_enable.value = 1
    for _ in range(300):
        dut.data_word.value = 0x3333_3333
        await RisingEdge(dut.clk)
    assert dut.locked.value == 0
    assert dut.error_count.value.to_unsigned() > 1000


@cocotb.test()
async def bit_count_steps_by_one_word_across_carries(dut):
    await start(dut)
    await feed(dut, 0, 20)
    dut.count_enable.value = 1
    await feed(dut, 20, 2)
    previous = dut.bit_count.value.to_unsigned()
    for index in range(22, 1222):
        await feed(dut, index, 1)
        bits = dut.bit_count.value.to_unsigned()
        assert bits == previous + 32, f"word {index}: {previous} then {bits}"
        previous = bits
    assert previous > 1024 * 32


@cocotb.test()
async def bit_count_saturates_and_clears(dut):
    await start(dut)
    dut.count_enable.value = 1
    await feed(dut, 0, 4)

    # Load the count five words below its top, and read it between edges
    top = (1 << 27) - 1
    await FallingEdge(dut.clk)
    dut.word_count.value = top - 5
    dut.word_count_full.value = 0b110
    counts = []
    for _ in range(8):
        await FallingEdge(dut.clk)
        counts.append(dut.bit_count.value.to_unsigned() >> 5)
    assert counts == [top - 4, top - 3, top - 2, top - 1, top, top, top, top]
    assert dut.bit_count.value.to_unsigned() == 0xFFFF_FFE0

    dut.clear.value = 1
    await FallingEdge(dut.clk)
    assert dut.bit_count.value.to_unsigned() == 0
    dut.clear.value = 0
    await FallingEdge(dut.clk)
    assert dut.bit_count.value.to_unsigned() == 32
