import random

import cocotb
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer

from clocks import CLK15_FS, CLK_FS, bits_of, start_clock

BYTES = 5000


def find_offset(words, stream):
    """Bit offset of the stream at which the words appear one after another, or None."""
    bits = "".join(str(bit) for word in words for bit in bits_of(word))
    offset = "".join(str(bit) for bit in stream).find(bits)
    return None if offset < 0 else offset


async def feed(dut, stream):
    for index in range(len(stream) // 8):
        await RisingEdge(dut.rx_clk15)
        await Timer(CLK15_FS // 2, unit="fs")
        dut.rx_data.value = sum(bit << i for i, bit in enumerate(stream[8 * index:8 * index + 8]))


async def collect(dut, signal, count):
    words = []
    for _ in range(count):
        await RisingEdge(dut.clk)
        await ReadOnly()
        words.append(int(signal.value))
        await Timer(1, unit="fs")
    return words


async def start(dut, phase_fs, seed):
    start_clock(dut.clk, CLK_FS)
    start_clock(dut.rx_clk15, CLK15_FS, phase_fs)
    dut.rx_data.value = 0
    dut.restart.value = 0
    dut.slip.value = 0
    dut.word_delay.value = 0
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, 3)
    dut.rst_n.value = 1
    generator = random.Random(seed)
    stream = [generator.randrange(2) for _ in range(8 * BYTES)]
    cocotb.start_soon(feed(dut, stream))
    await ClockCycles(dut.clk, 12)
    assert int(dut.started.value) == 1, "the FIFO read side did not start"
    return stream


@cocotb.test()
@cocotb.parametrize(phase_fs=[1, 123_457, 333_333, 590_001, 666_665])
async def fifo_passes_every_word_at_unrelated_phases(dut, phase_fs):
    stream = await start(dut, phase_fs, phase_fs)
    words = await collect(dut, dut.raw, 150)
    offset = find_offset(words, stream)
    assert offset is not None, f"phase {phase_fs} fs: raw words lost or repeated"
    assert offset % 8 == 0, f"phase {phase_fs} fs: raw words start inside a byte"


@cocotb.test()
async def every_slip_moves_the_stream_by_its_bits(dut):
    stream = await start(dut, 211_111, 5)
    raw_offset = find_offset(await collect(dut, dut.raw, 20), stream)
    assert raw_offset is not None
    for delay in range(4):
        dut.word_delay.value = delay
        for slip in range(16):
            dut.slip.value = slip
            await ClockCycles(dut.clk, 6)
            await Timer(1, unit="fs")
            offset = find_offset(await collect(dut, dut.aligned, 24), stream)
            assert offset is not None, f"slip {slip} delay {delay}: aligned words not in order"
            # the aligned word is two word cycles behind the raw one, plus the delay
            assert (offset - raw_offset) % 16 == slip, f"slip {slip}: moved by {offset - raw_offset}"


@cocotb.test()
async def word_delay_holds_words_back(dut):
    stream = await start(dut, 77_777, 9)
    for delay in range(4):
        dut.word_delay.value = delay
        await ClockCycles(dut.clk, 6)
        await Timer(1, unit="fs")
        raw_words = []
        aligned_words = []
        for _ in range(12):
            await RisingEdge(dut.clk)
            await ReadOnly()
            raw_words.append(int(dut.raw.value))
            aligned_words.append(int(dut.aligned.value))
            await Timer(1, unit="fs")
        # slip 0: the aligned word is the raw word of 2 + delay cycles before
        lag = 2 + delay
        assert aligned_words[lag:] == raw_words[:len(raw_words) - lag], f"delay {delay}"


@cocotb.test()
async def restart_rearms_with_clocks_running(dut):
    stream = await start(dut, 400_000, 3)
    dut.restart.value = 1
    await RisingEdge(dut.clk)
    dut.restart.value = 0
    await ClockCycles(dut.clk, 8)
    assert int(dut.started.value) == 1
    words = await collect(dut, dut.raw, 100)
    assert find_offset(words, stream) is not None
