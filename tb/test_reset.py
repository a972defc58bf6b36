import cocotb
from cocotb.triggers import FallingEdge, ReadOnly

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
