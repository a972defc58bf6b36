import cocotb
import numpy as np

from harness import DATA_LANES
from slice import PRBS15, READY, Slice, case_seed, load_model, record
from test_training import trained_without_errors

SPACING = 40  # word cycles between two injected errors of a lane


@cocotb.test()
async def prbs15_injected_errors(dut):
    """PRBS15 against the TX seed: lane k takes k + 1 single-bit errors, each counted exactly once."""
    model = load_model(seed=case_seed("prbs15_injected_errors"))
    bench = Slice(dut, model)
    bench.set_rx_phase_ps([67 * lane for lane in range(DATA_LANES)])
    await bench.bring_up()
    bench.mode |= PRBS15
    await bench.control()
    await bench.wait_state(READY, 400, poll=1)
    status = await bench.status()
    assert status["poly"] == 1, f"checker not on PRBS15: {status}"
    await trained_without_errors(bench)

    wanted = np.arange(1, DATA_LANES + 1)
    injected = np.zeros(DATA_LANES, dtype=int)
    start = {}

    def inject(bench_, tx_word, rx_bytes):
        if bench_.cycle & 1:
            return
        cycle = bench_.word_cycle - start.setdefault("cycle", bench_.word_cycle)
        lane = (cycle % SPACING) // 2
        if cycle % 2 == 0 and lane < DATA_LANES and injected[lane] < wanted[lane]:
            model.inject_errors(lane, 1)
            injected[lane] += 1

    already = model.errors_injected.copy()
    from slice import CLEAR_ERRORS
    await bench.control(CLEAR_ERRORS)
    bench.observers.append(inject)
    await bench.word_cycles(SPACING * (DATA_LANES + 2) + 200)
    bench.observers.remove(inject)
    counted = np.array(await bench.error_counts())
    made = model.errors_injected - already
    record(injected=[int(value) for value in made], counted=[int(value) for value in counted])
    assert (made == wanted).all(), f"the model injected {list(made)}"
    assert (counted == made).all(), f"counted {list(counted)} against injected {list(made)}"
