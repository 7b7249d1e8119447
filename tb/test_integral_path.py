"""Integral path driven by words of known votes."""
import re
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, RisingEdge

ALTERNATE = 0x5555_5555
LIMIT = int(re.search(r"parameter int LIMIT = (\d+)",
                      (Path(__file__).resolve().parent.parent / "rtl" / "integral_path.sv").read_text()).group(1))


async def start(dut, code):
    cocotb.start_soon(Clock(dut.clk, 2, unit="ns").start())
    dut.rst_n.value = 0
    dut.enable.value = 0
    dut.load.value = 0
    dut.load_code.value = 0
    dut.data_word.value = ALTERNATE
    dut.edge_word.value = ALTERNATE
    await ClockCycles(dut.clk, 3)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 2)
    dut.load_code.value = code
    dut.load.value = 1
    await RisingEdge(dut.clk)
    dut.load.value = 0
    await ClockCycles(dut.clk, 6)


def vote(dut, direction):
    """Make every edge sample vote up (edge unlike its data bit) or down (edge unlike the next)."""
    dut.data_word.value = ALTERNATE
    dut.edge_word.value = ALTERNATE ^ 0xFFFF_FFFF if direction > 0 else ALTERNATE


async def codes_over(dut, words):
    seen = []
    for _ in range(words):
        await RisingEdge(dut.clk)
        seen.append(dut.dac.value.to_unsigned())
    return seen


@cocotb.test()
async def up_votes_step_once_per_overflow_and_saturate(dut):
    top = (1 << len(dut.dac)) - 1
    await start(dut, top - 3)
    vote(dut, +1)

    # Let the down votes of the idle pattern leave the pipeline before the path integrates
    await ClockCycles(dut.clk, 5)
    dut.enable.value = 1
    seen = await codes_over(dut, 6 * LIMIT // 32 + 20)
    steps = [b - a for a, b in zip(seen, seen[1:]) if b != a]
    assert steps == [1, 1, 1], f"steps {steps}"
    assert seen[-1] == top
    assert dut.drift.value == 1, "no drift flag at the top code"


@cocotb.test()
async def down_votes_cross_the_carry(dut):
    mid = 1 << (len(dut.dac) - 1)
    await start(dut, mid + 1)
    vote(dut, -1)
    dut.enable.value = 1
    seen = await codes_over(dut, 3 * LIMIT // 32 + 10)
    assert mid - 1 in seen and mid in seen, f"codes {sorted(set(seen))}"
    assert max(abs(b - a) for a, b in zip(seen, seen[1:])) == 1
    assert dut.drift.value == 0


@cocotb.test()
async def code_zero_holds_and_flags(dut):
    await start(dut, 1)
    vote(dut, -1)
    dut.enable.value = 1
    seen = await codes_over(dut, 3 * LIMIT // 32 + 10)
    assert seen[-1] == 0 and min(seen) == 0 and max(seen) == 1
    assert dut.drift.value == 1


@cocotb.test()
async def disabled_path_holds_its_code(dut):
    await start(dut, 300)
    vote(dut, +1)
    seen = await codes_over(dut, 2 * LIMIT // 32 + 10)
    assert set(seen) == {300}
    assert dut.drift.value == 0
