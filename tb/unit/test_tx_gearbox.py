import random

import cocotb
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer

from clocks import CLK15_FS, bits_of, start_clock

WORDS = 64


@cocotb.test()
async def bytes_leave_low_first_bit_zero_first(dut):
    start_clock(dut.tx_clk15, CLK15_FS)
    dut.word.value = 0
    dut.tx_rst_n.value = 0
    await ClockCycles(dut.tx_clk15, 3)
    dut.tx_rst_n.value = 1
    await ClockCycles(dut.tx_clk15, 1)

    generator = random.Random(11)
    words = [generator.randrange(1 << 16) for _ in range(WORDS)]
    received = []

    # the word changes on every other tx_clk15 edge, as a word clock register would
    for edge in range(2 * WORDS + 8):
        if edge % 2 == 0 and edge // 2 < WORDS:
            dut.word.value = words[edge // 2]
        await RisingEdge(dut.tx_clk15)
        await ReadOnly()
        received.extend(bits_of(int(dut.byte_out.value), 8))
        await Timer(1, unit="fs")

    sent = [bit for word in words for bit in bits_of(word)]
    starts = [offset for offset in range(0, 64, 8) if received[offset:offset + len(sent)] == sent]
    assert starts, "the sent words never appear in order on byte_out"
