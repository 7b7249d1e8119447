"""Serial divider against Python's division."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, RisingEdge

CASES = [(16000 * 1764, 54325, 519), (16000 * 836, 26471, 505), (7, 3, 2), (5, 7, 0),
         (0xFFFF_FFFF, 1, 0xFFFF), (123, 0, 0xFFFF), (65535 * 3, 3, 65535)]


@cocotb.test()
async def quotients(dut):
    cocotb.start_soon(Clock(dut.clk, 8, unit="ns").start())
    dut.rst_n.value = 0
    dut.start.value = 0
    await ClockCycles(dut.clk, 2)
    dut.rst_n.value = 1
    for dividend, divisor, expected in CASES:
        dut.dividend.value = dividend
        dut.divisor.value = divisor
        dut.start.value = 1
        await RisingEdge(dut.clk)
        dut.start.value = 0
        await RisingEdge(dut.clk)
        for _ in range(40):
            if dut.busy.value == 0:
                break
            await RisingEdge(dut.clk)
        got = dut.quotient.value.to_unsigned()
        assert got == expected, f"{dividend} / {divisor}: {got}, expected {expected}"
