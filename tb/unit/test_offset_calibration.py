import csv
import os
import random

import cocotb
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer

from clocks import CLK_FS, reset, start_clock

LANES = 17
CODES = 32
CYCLES_PER_CODE = 24


def load_cases():
    path = os.environ["CALIBRATION_CASES"]
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) != LANES:
        raise ValueError(f"{path}: {len(rows)} lanes, expected {LANES}")
    return [{key: int(value) for key, value in row.items()} for row in rows]


async def drive_cal_out(dut, cases, generator):
    # Each pre-amplifier goes high at and above its flip code; a noisy one is high 9 times in 10
    # at its flip code and once in 10 just below it.
    while True:
        await RisingEdge(dut.clk)
        await ReadOnly()
        trim = int(dut.trim.value)
        await Timer(CLK_FS // 3, unit="fs")
        value = 0
        for case in cases:
            code = (trim >> (5 * case["lane"])) & 31
            flip = case["flip_code"]
            if case["noisy"] and code == flip:
                high = generator.random() < 0.9
            elif case["noisy"] and code == flip - 1:
                high = generator.random() < 0.1
            else:
                high = code >= flip
            value |= int(high) << case["lane"]
        dut.cal_out.value = value


@cocotb.test()
async def takes_each_flip_code_and_fails_the_lanes_without_one(dut):
    cases = load_cases()
    start_clock(dut.clk, CLK_FS)
    dut.start.value = 0
    dut.lane_enable.value = (1 << LANES) - 1
    dut.cal_out.value = 0
    await reset(dut.rst_n, dut.clk)
    cocotb.start_soon(drive_cal_out(dut, cases, random.Random(3)))

    dut.start.value = 1
    cycles = 0
    sweep = []
    while True:
        await RisingEdge(dut.clk)
        dut.start.value = 0
        await ReadOnly()
        cycles += 1
        sweep.append((int(dut.trim.value) >> (5 * 3)) & 31)
        if int(dut.done.value):
            break
        assert cycles < CODES * CYCLES_PER_CODE + 16, "no done at the time-out"
        await Timer(1, unit="fs")

    assert cycles <= CODES * CYCLES_PER_CODE + 2, f"{cycles} cycles"
    assert sweep[:CYCLES_PER_CODE] == [0] * CYCLES_PER_CODE
    assert all(later - earlier in (0, 1) for earlier, later in zip(sweep, sweep[1:-1])), "trim skipped a code"

    trim = int(dut.trim.value)
    fail = int(dut.fail.value)
    for case in cases:
        lane = case["lane"]
        assert (fail >> lane) & 1 == case["expected_fail"], f"lane {lane} fail"
        assert (trim >> (5 * lane)) & 31 == case["expected_trim"], f"lane {lane} trim"


@cocotb.test()
async def a_disabled_lane_reports_no_failure(dut):
    cases = load_cases()
    start_clock(dut.clk, CLK_FS)
    dut.start.value = 0
    dut.lane_enable.value = ((1 << LANES) - 1) & ~(1 << 3)
    dut.cal_out.value = 0
    await reset(dut.rst_n, dut.clk)
    cocotb.start_soon(drive_cal_out(dut, cases, random.Random(4)))
    dut.start.value = 1
    await RisingEdge(dut.clk)
    dut.start.value = 0
    await ClockCycles(dut.clk, CODES * CYCLES_PER_CODE + 4)
    await ReadOnly()
    fail = int(dut.fail.value)
    assert (fail >> 3) & 1 == 0
    assert (fail >> 11) & 1 == 1
