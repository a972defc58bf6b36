import cocotb
import numpy as np

from eye import model_eye, run_containing
from harness import DATA_LANES, LANES
from slice import (ALIGNMENT_FAIL, READY, SCAN, SCAN_RESULT, SCANNING, Slice, bits, case_seed, decode_scan_row,
                   load_model, record)
from test_alignment import CLOCK_BYTE, check_alignment
from test_training import trained_without_errors

SCAN_LANE = 3
EDGE_TOLERANCE = 2  # codes; the model's eye edges move by a code with its noise and jitter


@cocotb.test()
async def scan_keeps_alignment(dut):
    """R2-5: a scan of an aligned lane walks its codes one step at a time, restores them and leaves the lane
    aligned; each offset code's result is the run that holds the trained delay code."""
    model = load_model(seed=case_seed("scan_keeps_alignment"))
    bench = Slice(dut, model)
    bench.set_rx_phase_ps([61 * lane for lane in range(DATA_LANES)])
    await bench.bring_up()
    before = await bench.all_codes()
    latency_before = await check_alignment(bench, "before the scan")

    steps = {"delay": 0, "trim": 0, "last": None}

    def watch_steps(bench_, tx_word, rx_bytes):
        now = (int(bench_.controls["delay"][SCAN_LANE]), int(bench_.controls["trim"][SCAN_LANE]))
        if steps["last"] is not None:
            steps["delay"] = max(steps["delay"], abs(now[0] - steps["last"][0]))
            steps["trim"] = max(steps["trim"], abs(now[1] - steps["last"][1]))
        steps["last"] = now

    bench.observers.append(watch_steps)
    await bench.apb_write(SCAN, SCAN_LANE | 1 << 8)
    await bench.wait_state(SCANNING, 64, poll=1)
    await bench.wait_state(READY, 80000, poll=64)
    scan_cycles = bench.word_cycle - bench.entered(SCANNING)
    for cycle, state in reversed(bench.state_log):
        if state != SCANNING and cycle > bench.entered(SCANNING):
            scan_cycles = cycle - bench.entered(SCANNING)
    bench.observers.remove(watch_steps)

    after = await bench.all_codes()
    scan_word = await bench.apb_read(SCAN)
    rows = [decode_scan_row(await bench.apb_read(SCAN_RESULT + 4 * trim)) for trim in range(32)]
    latency_after = await check_alignment(bench, "after the scan")
    fails = await bench.apb_read(ALIGNMENT_FAIL)

    # rows against the model at the trained code and around it
    trained_delay, trained_trim = before[SCAN_LANE]["delay"], before[SCAN_LANE]["trim"]
    compared = {}
    for trim in sorted({max(0, trained_trim - 4), trained_trim, min(31, trained_trim + 4)}):
        controls = {name: np.array(value, copy=True) for name, value in bench.controls.items()}
        controls["trim"][SCAN_LANE] = trim
        clean = model_eye(model, controls, CLOCK_BYTE)
        compared[trim] = (rows[trim], run_containing(clean[SCAN_LANE], trained_delay))

    record(scan_cycles=scan_cycles, trained_delay=trained_delay, trained_trim=trained_trim,
           rows_valid=sum(1 for row in rows if row), largest_delay_step=steps["delay"], largest_trim_step=steps["trim"],
           model_rows={trim: [list(found) if found else None, list(model_run) if model_run else None]
                       for trim, (found, model_run) in compared.items()},
           word_latency=[latency_before, latency_after])

    assert scan_word >> 17 & 1, "scan never reported finished"
    assert steps["delay"] <= 1 and steps["trim"] <= 1, f"a code moved by more than one step: {steps}"
    changed = [lane for lane in range(LANES) if {key: value for key, value in before[lane].items()} != after[lane]]
    assert not changed, f"codes not restored on lanes {changed}: {[(before[lane], after[lane]) for lane in changed]}"
    assert fails == 0, f"alignment or check failed after the scan: {bits(fails & 0xFFFF)}, {bits(fails >> 16)}"
    assert latency_after == latency_before, f"word latency moved from {latency_before} to {latency_after}"
    wrong = [trim for trim, row in enumerate(rows) if row and not row[0] <= trained_delay <= row[1]]
    assert not wrong, f"rows whose run does not hold the trained code {trained_delay}: {wrong}"
    for trim, (found, model_run) in compared.items():
        assert (found is None) == (model_run is None), f"row {trim}: scan {found}, model {model_run}"
        if found:
            assert abs(found[0] - model_run[0]) <= EDGE_TOLERANCE and abs(found[1] - model_run[1]) <= EDGE_TOLERANCE, \
                f"row {trim}: scan {found}, model {model_run}"
    await trained_without_errors(bench)
