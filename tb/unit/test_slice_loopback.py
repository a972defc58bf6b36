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

