from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, RisingEdge, Timer

# The word clock is two 1.5 GHz periods, both even in femtoseconds.
CLK15_FS = 666_666
CLK_FS = 2 * CLK15_FS


def start_clock(signal, period_fs, delay_fs=0):
    async def run():
        if delay_fs:
            await Timer(delay_fs, unit="fs")
        await Clock(signal, period_fs, unit="fs").start()
    import cocotb
    return cocotb.start_soon(run())


async def reset(rst_n, clk, cycles=3):
    rst_n.value = 0
    await ClockCycles(clk, cycles)
    await Timer(1, unit="fs")
    rst_n.value = 1
    await ClockCycles(clk, 3)


def bits_of(word, width=16):
    return [(word >> i) & 1 for i in range(width)]


def word_of(bits):
    return sum(int(bit) << i for i, bit in enumerate(bits))


async def next_edge(clk):
    await RisingEdge(clk)
