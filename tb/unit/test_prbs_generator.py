import cocotb
from cocotb.triggers import ClockCycles, RisingEdge, ReadOnly

from clocks import CLK_FS, bits_of, reset, start_clock
from prbs import prbs7, prbs15

WORDS = 200


async def run_sequence(dut, poly):
    dut.poly.value = poly
    dut.restart.value = 1
    await RisingEdge(dut.clk)
    dut.restart.value = 0
    stream = []
    for _ in range(WORDS):
        await ReadOnly()
        stream.extend(bits_of(int(dut.word.value)))
        await RisingEdge(dut.clk)
    return stream


@cocotb.test()
async def prbs7_matches_reference_bit_order(dut):
    start_clock(dut.clk, CLK_FS)
    dut.restart.value = 0
    dut.poly.value = 0
    await reset(dut.rst_n, dut.clk)
    stream = await run_sequence(dut, 0)
    expected = [int(bit) for bit in prbs7(16 * WORDS, seed=0x7F)]
    assert stream[:28] == expected[:28], f"first bits {stream[:28]} against {expected[:28]}"
    assert stream == expected


@cocotb.test()
async def prbs15_matches_reference_bit_order(dut):
    start_clock(dut.clk, CLK_FS)
    dut.restart.value = 0
    dut.poly.value = 1
    await reset(dut.rst_n, dut.clk)
    stream = await run_sequence(dut, 1)
    expected = [int(bit) for bit in prbs15(16 * WORDS, seed=0x7FFF)]
    assert stream[:32] == expected[:32], f"first bits {stream[:32]} against {expected[:32]}"
    assert stream == expected


@cocotb.test()
async def restart_mid_sequence_starts_again(dut):
    start_clock(dut.clk, CLK_FS)
    dut.restart.value = 0
    dut.poly.value = 0
    await reset(dut.rst_n, dut.clk)
    await ClockCycles(dut.clk, 37)
    stream = await run_sequence(dut, 0)
    assert stream == [int(bit) for bit in prbs7(16 * WORDS, seed=0x7F)]
