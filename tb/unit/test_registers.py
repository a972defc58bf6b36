import random

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from clocks import CLK_FS, reset, start_clock

LANES = 16


async def transfer(dut, address, data=0, write=False):
    await FallingEdge(dut.clk)
    dut.psel.value = 1
    dut.penable.value = 0
    dut.pwrite.value = int(write)
    dut.paddr.value = address
    dut.pwdata.value = data
    await FallingEdge(dut.clk)
    dut.penable.value = 1
    await ReadOnly()
    assert int(dut.pready.value) == 1
    value, error = int(dut.prdata.value), int(dut.pslverr.value)
    await FallingEdge(dut.clk)
    dut.psel.value = 0
    dut.penable.value = 0
    return value, error


async def prepare(dut):
    start_clock(dut.clk, CLK_FS)
    for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "state", "ready", "timed_out", "timeout_state",
                 "lane_failed", "clock_failed", "calibration_fail", "deskew_fail", "hysteresis_fail",
                 "alignment_fail", "check_failed", "latency", "poly", "engine_busy", "rx_started", "scan_busy",
                 "scan_done", "trim", "hyst", "slew", "delay", "half", "error_count", "scan_results"):
        getattr(dut, name).value = 0
    await reset(dut.rst_n, dut.clk)


@cocotb.test()
async def reset_values_and_unmapped_addresses(dut):
    await prepare(dut)
    expected = {0x000: 0x10, 0x004: 0xFFFF, 0x01C: 750_000, 0x020: 10, 0x024: 0}
    for address, value in expected.items():
        assert await transfer(dut, address) == (value, 0), hex(address)
    for address in (0x02C, 0x0FC, 0x144, 0x240, 0x380, 0x400, 0xFFC, 0x001, 0x102):
        _, error = await transfer(dut, address)
        assert error == 1, f"read of 0x{address:03x} gave no pslverr"
        _, error = await transfer(dut, address, 0xFFFF_FFFF, write=True)
        assert error == 1, f"write to 0x{address:03x} gave no pslverr"
    assert await transfer(dut, 0x004) == (0xFFFF, 0)
    assert int(dut.code_override.value) == 0


@cocotb.test()
async def control_pulses_and_fields(dut):
    await prepare(dut)
    seen = []

    async def watch():
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            seen.append((int(dut.start.value), int(dut.retrain_request.value), int(dut.clear_errors.value),
                         int(dut.scan_request.value)))

    cocotb.start_soon(watch())
    await transfer(dut, 0x000, 0x1F, write=True)
    await transfer(dut, 0x024, 0x107, write=True)
    await Timer(1, unit="fs")
    assert seen.count((1, 1, 0xFFFF, 0)) == 1 and seen.count((0, 0, 0, 1)) == 1, seen
    assert int(dut.prbs15.value) == 1 and int(dut.retrain_enable.value) == 1
    assert int(dut.scan_lane.value) == 7
    assert await transfer(dut, 0x000) == (0x14, 0)
    await transfer(dut, 0x000, 0x00, write=True)
    assert int(dut.retrain_enable.value) == 0 and int(dut.prbs15.value) == 0

    await transfer(dut, 0x208 + 4 * 3, 5, write=True)   # clears lane 5 alone
    assert (0, 0, 1 << 5, 0) in seen


@cocotb.test()
async def status_codes_counters_and_scan_results(dut):
    await prepare(dut)
    generator = random.Random(5)
    trim = [generator.randrange(32) for _ in range(17)]
    hyst = [generator.randrange(4) for _ in range(17)]
    slew = [generator.randrange(4) for _ in range(17)]
    delay = [generator.randrange(64) for _ in range(LANES)]
    half = [generator.randrange(2) for _ in range(LANES)]
    counts = [generator.randrange(1 << 32) for _ in range(LANES)]
    results = [(generator.randrange(2), generator.randrange(64), generator.randrange(64)) for _ in range(32)]
    dut.trim.value = sum(code << (5 * lane) for lane, code in enumerate(trim))
    dut.hyst.value = sum(code << (2 * lane) for lane, code in enumerate(hyst))
    dut.slew.value = sum(code << (2 * lane) for lane, code in enumerate(slew))
    dut.delay.value = sum(code << (6 * lane) for lane, code in enumerate(delay))
    dut.half.value = sum(bit << lane for lane, bit in enumerate(half))
    dut.error_count.value = sum(count << (32 * lane) for lane, count in enumerate(counts))
    dut.scan_results.value = sum(((valid << 12) | (high << 6) | low) << (13 * row)
                                 for row, (valid, high, low) in enumerate(results))
    dut.state.value = 12
    dut.lane_failed.value = 0x0102
    dut.latency.value = 9
    dut.timeout_state.value = 5
    dut.timed_out.value = 1
    dut.ready.value = 1

    status, _ = await transfer(dut, 0x008)
    assert status == 12 | (1 << 8) | (1 << 9) | (5 << 10) | (9 << 16), hex(status)
    assert await transfer(dut, 0x00C) == ((0x0102 << 16) | (0xFFFF & ~0x0102), 0)

    for lane in range(17):
        code, _ = await transfer(dut, 0x100 + 4 * lane)
        expected = trim[lane] | (hyst[lane] << 8) | (slew[lane] << 28)
        if lane < LANES:
            expected |= (delay[lane] << 16) | (half[lane] << 24)
        assert code == expected, f"lane {lane}: 0x{code:08x} against 0x{expected:08x}"
    for lane in range(LANES):
        assert await transfer(dut, 0x200 + 4 * lane) == (counts[lane], 0), f"counter {lane}"
    for row, (valid, high, low) in enumerate(results):
        assert await transfer(dut, 0x300 + 4 * row) == ((valid << 16) | (high << 8) | low, 0), f"row {row}"

    # override of the clock lane and of lane 4
    await transfer(dut, 0x100 + 4 * 16, (1 << 31) | (2 << 28) | (3 << 8) | 21, write=True)
    await transfer(dut, 0x100 + 4 * 4, (1 << 31) | (1 << 24) | (40 << 16) | 9, write=True)
    assert int(dut.code_override.value) == (1 << 16) | (1 << 4)
    assert (int(dut.override_trim.value) >> 80) & 31 == 21
    assert (int(dut.override_slew.value) >> 32) & 3 == 2
    assert (int(dut.override_delay.value) >> 24) & 63 == 40
    assert (int(dut.override_half.value) >> 4) & 1 == 1
