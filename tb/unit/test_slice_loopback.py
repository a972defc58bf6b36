import cocotb
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

READY_STATE = 12
LANES = 16


class Apb:
    def __init__(self, dut):
        self.dut = dut

    async def _transfer(self, address, data, write):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = data
        await FallingEdge(dut.clk)
        dut.penable.value = 1
        await RisingEdge(dut.clk)
        await ReadOnly()
        value = int(dut.prdata.value)
        error = int(dut.pslverr.value)
        await FallingEdge(dut.clk)
        dut.psel.value = 0
        dut.penable.value = 0
        return value, error

    async def write(self, address, data):
        value, error = await self._transfer(address, data, True)
        assert not error, f"write 0x{address:03x}: pslverr"

    async def read(self, address):
        value, error = await self._transfer(address, 0, False)
        assert not error, f"read 0x{address:03x}: pslverr"
        return value


def outputs_known(dut):
    for name in ("tx_data", "tx_en", "tx_idle", "slew", "trim", "hyst", "hyst_en", "delay", "half",
                 "prdata", "pready", "pslverr", "ready"):
        value = getattr(dut.dut, name).value
        assert value.is_resolvable, f"{name} is {value} after reset"


async def bring_up(dut, apb, limit_cycles):
    await apb.write(0x000, 0x11)
    for _ in range(limit_cycles // 200):
        await ClockCycles(dut.clk, 200)
        status = await apb.read(0x008)
        if status & 0x1F in (READY_STATE, 16):
            return status
    raise AssertionError(f"no ready state after {limit_cycles} cycles, status 0x{status:08x}")


async def reset(dut):
    for lane in range(17):
        dut.flip_code[lane].value = 10 + lane
    for lane in range(LANES):
        dut.skew_steps[lane].value = (lane * 7) % 24
        dut.latency_bits[lane].value = 20 + (lane * 5) % 16
        dut.stuck[lane].value = -1
        dut.steps_ui[lane].value = 24
        dut.inject[lane].value = 0
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, 4)
    await ReadOnly()
    outputs_known(dut)
    await Timer(1, unit="fs")
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 4)


@cocotb.test()
async def bring_up_reaches_ready_with_clean_lanes(dut):
    apb = Apb(dut)
    await reset(dut)
    status = await bring_up(dut, apb, 20000)
    codes = [await apb.read(0x100 + 4 * lane) for lane in range(17)]
    failures = await apb.read(0x00C)
    dut._log.info("status 0x%08x lanes 0x%08x", status, failures)
    for lane, code in enumerate(codes):
        dut._log.info("lane %2d trim %2d hyst %d delay %2d half %d slew %d", lane, code & 31,
                      (code >> 8) & 3, (code >> 16) & 63, (code >> 24) & 1, (code >> 28) & 3)
    for name, address in (("calibration", 0x010), ("deskew, hysteresis", 0x014), ("alignment, check", 0x018)):
        dut._log.info("%s fail 0x%08x", name, await apb.read(address))
    assert status & 0x1F == READY_STATE, f"status 0x{status:08x}"
    assert status & 0x100, "ready is low"
    for lane in range(17):
        assert codes[lane] & 31 == int(dut.flip_code[lane].value), f"lane {lane} trim"

    await apb.write(0x000, 0x08)
    await ClockCycles(dut.clk, 300)
    counts = [await apb.read(0x200 + 4 * lane) for lane in range(LANES)]
    assert counts == [0] * LANES, f"errors {counts}"



async def read_codes(apb):
    codes = []
    for lane in range(17):
        code = await apb.read(0x100 + 4 * lane)
        codes.append({"trim": code & 31, "hyst": (code >> 8) & 3, "delay": (code >> 16) & 63,
                      "half": (code >> 24) & 1, "slew": (code >> 28) & 3})
    return codes


@cocotb.test()
async def failed_lanes_are_flagged_and_the_others_go_on(dut):
    apb = Apb(dut)
    await reset(dut)
    dut.stuck[6].value = 0
    dut.flip_code[9].value = 32      # never flips
    dut.steps_ui[5].value = 80       # no run clear of both ends without half
    dut.skew_steps[5].value = 50
    status = await bring_up(dut, apb, 20000)
    lanes = await apb.read(0x00C)
    calibration = await apb.read(0x010)
    training = await apb.read(0x014)
    codes = await read_codes(apb)
    assert status & 0x1F == READY_STATE and not status & 0x100
    assert calibration == 1 << 9, f"calibration fail 0x{calibration:05x}"
    assert training & 0xFFFF == 1 << 6, f"deskew fail 0x{training:08x}"
    assert lanes >> 16 == (1 << 6) | (1 << 9), f"lane status 0x{lanes:08x}"
    assert lanes & 0xFFFF == 0xFFFF & ~((1 << 6) | (1 << 9))
    assert codes[5]["half"] == 1 and 25 <= codes[5]["delay"] <= 35, codes[5]
    await apb.write(0x000, 0x18)
    await ClockCycles(dut.clk, 300)
    counts = [await apb.read(0x200 + 4 * lane) for lane in range(LANES)]
    assert all(counts[lane] == 0 for lane in range(LANES) if lane not in (6, 9)), counts


@cocotb.test()
async def injected_errors_are_counted_exactly_and_prbs15_checks_clean(dut):
    apb = Apb(dut)
    await reset(dut)
    await bring_up(dut, apb, 20000)
    await apb.write(0x000, 0x18)
    dut.inject[2].value = 5
    dut.inject[11].value = 1
    await ClockCycles(dut.clk, 200)
    counts = [await apb.read(0x200 + 4 * lane) for lane in range(LANES)]
    assert counts == [5 if lane == 2 else 1 if lane == 11 else 0 for lane in range(LANES)], f"{counts}"
    await apb.write(0x204 + 4, 0)     # clears lane 2 alone
    assert await apb.read(0x208) == 0 and await apb.read(0x22C) == 1

    await apb.write(0x000, 0x14)      # PRBS15
    await ClockCycles(dut.clk, 400)
    status = await apb.read(0x008)
    assert status & 0x1F == READY_STATE and status & 0x100 and status & (1 << 22), f"status 0x{status:08x}"
    await apb.write(0x000, 0x1C)
    await ClockCycles(dut.clk, 300)
    counts = [await apb.read(0x200 + 4 * lane) for lane in range(LANES)]
    assert counts == [0] * LANES, counts


@cocotb.test()
async def retrain_follows_drift_without_leaving_the_run(dut):
    apb = Apb(dut)
    await reset(dut)
    await bring_up(dut, apb, 20000)
    before = await read_codes(apb)
    for lane in (0, 4, 12):
        dut.skew_steps[lane].value = int(dut.skew_steps[lane].value) + 3
    await apb.write(0x000, 0x12)
    await ClockCycles(dut.clk, 400)
    for _ in range(60):
        status = await apb.read(0x008)
        if status & 0x1F == READY_STATE:
            break
        await ClockCycles(dut.clk, 200)
    after = await read_codes(apb)
    for name, address in (("lanes", 0x00C), ("calibration", 0x010), ("deskew, hysteresis", 0x014), ("alignment, check", 0x018)):
        dut._log.info("%s 0x%08x", name, await apb.read(address))
    for lane in range(LANES):
        dut._log.info("lane %d before %s after %s", lane, before[lane], after[lane])
    assert status & 0x100, f"status 0x{status:08x}"
    # lanes 0 and 12 walk to the centre of the moved run; lane 4's run now holds code 0 (skew 7,
    # error-free codes 0 to 12), so it is deskewed again and takes the next run, 22 to 36
    for lane in range(LANES):
        if lane == 4:
            expected = 29
        else:
            expected = before[lane]["delay"] - (3 if lane in (0, 12) else 0)
        assert after[lane]["delay"] == expected, (lane, before[lane], after[lane])
        assert after[lane]["half"] == before[lane]["half"]
    await apb.write(0x000, 0x18)
    await ClockCycles(dut.clk, 300)
    counts = [await apb.read(0x200 + 4 * lane) for lane in range(LANES)]
    assert counts == [0] * LANES, counts


async def watch_steps(dut, lane, record):
    previous = None
    while True:
        await RisingEdge(dut.clk)
        await ReadOnly()
        codes = (int(dut.delay.value) >> (6 * lane)) & 63, (int(dut.trim.value) >> (5 * lane)) & 31
        if previous is not None and (abs(codes[0] - previous[0]) > 1 or abs(codes[1] - previous[1]) > 1):
            record.append((previous, codes))
        previous = codes


@cocotb.test()
async def scan_keeps_the_run_around_the_trained_delay(dut):
    apb = Apb(dut)
    await reset(dut)
    await bring_up(dut, apb, 20000)
    codes = await read_codes(apb)
    assert codes[3]["delay"] == 15

    jumps = []
    watcher = cocotb.start_soon(watch_steps(dut, 3, jumps))
    await apb.write(0x024, 0x103)
    cycles = 0
    while True:
        await ClockCycles(dut.clk, 1000)
        cycles += 1000
        scan = await apb.read(0x024)
        if scan & (1 << 17):
            break
        assert cycles < 80000, "scan did not finish"
    watcher.cancel()
    assert not jumps, f"codes moved by more than one step: {jumps[:4]}"
    assert cycles <= 75000

    # lane 3: skew 21, error-free delay codes 8 to 22 around the trained 15, trim 13 +- 8
    for row in range(32):
        result = await apb.read(0x300 + 4 * row)
        valid, high, low = (result >> 16) & 1, (result >> 8) & 63, result & 63
        if 5 <= row <= 21:
            assert (valid, low, high) == (1, 8, 22), f"trim {row}: 0x{result:08x}"
        else:
            assert valid == 0, f"trim {row}: 0x{result:08x}"

    for _ in range(10):
        status = await apb.read(0x008)
        if status & 0x1F == READY_STATE:
            break
        await ClockCycles(dut.clk, 100)
    assert status & 0x100, f"status 0x{status:08x}"
    after = await read_codes(apb)
    assert after[3] == codes[3]
    await apb.write(0x000, 0x18)
    await ClockCycles(dut.clk, 300)
    counts = [await apb.read(0x200 + 4 * lane) for lane in range(LANES)]
    assert counts == [0] * LANES, counts


@cocotb.test()
async def step_lengths_of_the_bring_up(dut):
    apb = Apb(dut)
    await reset(dut)
    await apb.write(0x000, 0x11)
    lengths = {}
    state, cycles, total = None, 0, 0
    while state != READY_STATE:
        await RisingEdge(dut.clk)
        await ReadOnly()
        now = int(dut.dut.state.value)
        if now != state:
            if state is not None:
                lengths[state] = lengths.get(state, 0) + cycles
            state, cycles = now, 0
        cycles += 1
        total += 1
        assert total < 20000
    dut._log.info("word cycles a step: %s, total %d", lengths, total)
    assert lengths[1] + lengths[5] <= 7500
