import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from harness import record
from results import count_unknown_bits

OUTPUTS = ("tx_data", "tx_en", "tx_idle", "slew", "trim", "hyst", "hyst_en", "delay", "half",
           "prdata", "pready", "pslverr", "ready")
WORD_CYCLES_IN_RESET = 8
WORD_CYCLES_AFTER = 256


def unknown_output_bits(device):
    """Unknown bits of each output of slice_logic, and their total."""
    counts = {name: count_unknown_bits(getattr(device, name)._handle.get_signal_val_binstr()) for name in OUTPUTS}
    return counts, sum(counts.values())


@cocotb.test()
async def reset_outputs(dut):
    # No model runs here. Every RX input is held at 0, and the RX clocks stand for the first half of the run
    # and run for the second. APB idles and nothing is written.
    device = dut.dut
    dut.rst_n.value = 0
    dut.rx_run.value = 0
    dut.cal_out.value = 0
    dut.model_bytes.value = 0

    worst = {name: 0 for name in OUTPUTS}
    samples = 0

    async def sample():
        nonlocal samples
        await ReadOnly()
        counts, _ = unknown_output_bits(device)
        for name, count in counts.items():
            worst[name] = max(worst[name], count)
        samples += 1

    # in reset, once the asynchronous assert has acted
    for _ in range(WORD_CYCLES_IN_RESET):
        await FallingEdge(dut.clk)
    await sample()

    # after release, every word cycle
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    for cycle in range(WORD_CYCLES_AFTER):
        await FallingEdge(dut.clk)
        if cycle == WORD_CYCLES_AFTER // 2:
            dut.rx_run.value = (1 << 16) - 1
        await sample()

    unknown = sum(worst.values())
    record(unknown_outputs=unknown, samples=samples)
    for name, count in worst.items():
        if count:
            dut._log.error("%s: %d unknown bits", name, count)
    assert unknown == 0, f"{unknown} output bits unknown after reset"


# Every register as read over APB after reset: address, count of words, reset value.
RESET_VALUES = (
    (0x000, 1, 0x0000_0010),   # CONTROL
    (0x004, 1, 0x0000_FFFF),   # LANE_ENABLE
    (0x008, 1, 0),             # STATUS
    (0x00C, 1, 0),             # LANES
    (0x010, 1, 0),             # CALIBRATION_FAIL
    (0x014, 1, 0),             # TRAINING_FAIL
    (0x018, 1, 0),             # ALIGNMENT_FAIL
    (0x01C, 1, 750_000),       # RETRAIN_INTERVAL
    (0x020, 1, 10),            # SLEW_TARGET
    (0x024, 1, 0),             # SCAN_CONTROL
    (0x028, 1, 0),             # RX_STATUS, receive clocks stopped
    (0x100, 17, 0x2000_0010),  # LANE_CODES
    (0x200, 16, 0),            # ERROR_COUNT
    (0x300, 32, 0),            # SCAN_RESULT
)
RX_STATUS = 0x028
RX_STARTED_ALL = 0x0000_FFFF
POLL_READS = 6


async def read_every_register(bench):
    """(address, value read, reset value) of every word in the map."""
    found = []
    for base, count, expected in RESET_VALUES:
        for word in range(count):
            address = base + 4 * word
            found.append((address, await bench.apb_read(address), expected))
    return found


@cocotb.test()
async def register_reset_values(dut):
    """Every register read after reset with the receive clocks stopped, then again after a reset with them running,
    where only RX_STATUS differs."""
    from slice import Slice, case_seed, load_model

    bench = Slice(dut, load_model(seed=case_seed("register_reset_values")))
    await bench.reset()
    stopped = await read_every_register(bench)

    # The harness drives rx_run only when the model's clock lane changes, which it does not while idle. Reads take
    # three word cycles, so three resets start their reads a cycle apart.
    dut.rx_run.value = (1 << 16) - 1
    polled = []
    for delay in range(3):
        dut.rst_n.value = 0
        await bench.word_cycles(8)
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        edges = {"count": 0}

        async def count_edges():
            while True:
                await RisingEdge(dut.clk)
                edges["count"] += 1

        counter = cocotb.start_soon(count_edges())
        for _ in range(delay):
            await FallingEdge(dut.clk)
        for _ in range(POLL_READS):
            value = await bench.apb_read(RX_STATUS)
            # the read was taken at the edge before the last one
            polled.append((edges["count"] - 1, value))
        counter.cancel()
    polled.sort()
    running = await read_every_register(bench)

    wrong = [f"0x{address:03x} read 0x{value:08x} against 0x{expected:08x}"
             for address, value, expected in stopped if value != expected]
    wrong += [f"0x{address:03x} read 0x{value:08x} with the receive clocks running"
              for address, value, expected in running
              if value != (RX_STARTED_ALL if address == RX_STATUS else expected)]
    started = [cycles for cycles, value in polled if value == RX_STARTED_ALL]
    others = [(cycles, value) for cycles, value in polled
              if value != (RX_STARTED_ALL if started and cycles >= started[0] else 0)]
    dut._log.info("RX_STATUS by word-clock edge after reset: %s",
                  " ".join(f"{cycles}:{value:#x}" for cycles, value in polled))
    record(registers=len(stopped), wrong=len(wrong), rx_started_by=started[0] if started else None)
    for line in wrong:
        dut._log.error(line)
    assert not wrong, f"{len(wrong)} registers differ from their reset values"
    assert started, f"RX_STATUS never read 0x{RX_STARTED_ALL:08x} with the receive clocks running: {polled}"
    assert not others, f"RX_STATUS read other values: {others}"
