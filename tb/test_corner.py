import json
import os

import cocotb
import numpy as np

from harness import DATA_LANES, LANES, read_int
from slice import (ALIGNMENT_FAIL, CALIBRATE, CALIBRATION_FAIL, CLOCK, READY, SCAN, SCAN_RESULT, SCANNING,
                   STATE_NAMES, TIMEOUT, TRAINING_FAIL, Slice, bits, decode_scan_row, load_model)

ERROR_WORDS = 1000        # word cycles of PRBS checked once ready
BRINGUP_LIMIT = 40000     # word cycles from start to ready or time-out
SCAN_LIMIT = 80000        # word cycles of one scan
TRACE_BIN = 16            # word cycles a point of the error trace
TRACED = ("trim", "delay", "half", "hyst")


def settings():
    """The run's settings from CORNER_RUN: parameters, corner, seed, scan and trace lanes, results file."""
    text = os.environ.get("CORNER_RUN")
    if not text:
        raise RuntimeError("CORNER_RUN is not set, so there is no corner to train at")
    return json.loads(text)


class Trace:
    """One lane's codes at every change and its checker's word errors in bins, from the start of calibration."""

    def __init__(self, lane):
        self.lane = lane
        self.codes = []                 # [word cycle, trim, delay, half, hyst]
        self.errors = []                # word errors in each bin of TRACE_BIN word cycles
        self.start = None
        self._last = None
        self._word_error = None

    def __call__(self, bench, tx_word, rx_bytes):
        if bench.cycle & 1:
            return
        if self.start is None:
            if bench._last_state != CALIBRATE:
                return
            self.start = bench.word_cycle
            self._word_error = bench.dut.dut.word_error
        cycle = bench.word_cycle - self.start
        controls = bench.controls
        codes = tuple(int(controls[name][self.lane]) for name in TRACED)
        if codes != self._last:
            self._last = codes
            self.codes.append([cycle, *codes])
        if cycle % TRACE_BIN == 0:
            self.errors.append(0)
        self.errors[-1] += read_int(self._word_error) >> self.lane & 1


async def scan(bench, lane):
    """One margin scan of a lane: word cycles in the scan state and each offset code's error-free delay run."""
    await bench.apb_write(SCAN, lane | 1 << 8)
    await bench.wait_state(SCANNING, 64, poll=1)
    await bench.wait_state(READY, SCAN_LIMIT, poll=64)
    begun = bench.entered(SCANNING)
    ended = min(cycle for cycle, state in bench.state_log if cycle > begun and state != SCANNING)
    finished = await bench.apb_read(SCAN) >> 17 & 1
    assert finished, "scan never reported finished"
    rows = [decode_scan_row(await bench.apb_read(SCAN_RESULT + 4 * trim)) for trim in range(32)]
    return ended - begun, [list(row) if row else None for row in rows]


async def lane_failures(bench):
    calibration = await bench.apb_read(CALIBRATION_FAIL)
    training = await bench.apb_read(TRAINING_FAIL)
    alignment = await bench.apb_read(ALIGNMENT_FAIL)
    return {"calibration": bits(calibration, LANES), "deskew": bits(training & 0xFFFF),
            "hysteresis": bits(training >> 16), "alignment": bits(alignment & 0xFFFF), "check": bits(alignment >> 16)}


@cocotb.test()
async def train_at_corner(dut):
    """Bring-up on the model fitted at one corner; codes, times, errors once ready and, if asked, a scan."""
    run = settings()
    model = load_model(run["corner"], seed=run["seed"], path=run["parameters"])
    bench = Slice(dut, model)
    phases = np.random.default_rng([run["seed"], 2]).integers(0, 667, DATA_LANES)
    bench.set_rx_phase_ps(phases)
    trace = None
    if run.get("trace_lane") is not None:
        trace = Trace(run["trace_lane"])
        bench.observers.append(trace)

    results = {"corner": run["corner"], "parameters": run["parameters"], "seed": run["seed"],
               "rx_phase_ps": [int(phase) for phase in phases], "complete": False}
    try:
        await bench.bring_up(BRINGUP_LIMIT)
        start = bench.entered(CALIBRATE)
        results["states"] = [[cycle - start, STATE_NAMES[state]] for cycle, state in bench.state_log]
        assert bench.entered(TIMEOUT) is None, f"sequencer timed out: {bench.state_names()}"
        results.update(bench.training_figures())
        results["calibration_cycles"] = bench.entered(CLOCK) - start

        codes = await bench.all_codes()
        results["codes"] = {name: [code[name] for code in codes[:DATA_LANES]]
                            for name in ("trim", "delay", "half", "hyst", "slew")}
        results["codes"]["clock"] = {name: codes[LANES - 1][name] for name in ("trim", "hyst", "slew")}
        status = await bench.status()
        trained, failed = await bench.lane_status()
        results["trained_lanes"] = bits(trained)
        results["failures"] = await lane_failures(bench)
        assert status["ready"] and trained == (1 << DATA_LANES) - 1 and not failed, \
            f"not ready: trained {bits(trained)}, failed {bits(failed)}, {results['failures']}"

        errors = await bench.measure_errors(ERROR_WORDS)
        results["error_words"] = ERROR_WORDS
        results["errors"] = errors
        if trace is not None:
            results["trace"] = {"lane": trace.lane, "codes": trace.codes, "error_bin": TRACE_BIN,
                                "errors": trace.errors}
            bench.observers.remove(trace)

        if run.get("scan_lane") is not None:
            lane = run["scan_lane"]
            results["scan_lane"] = lane
            results["scan_cycles"], results["scan_rows"] = await scan(bench, lane)
            results["scan_trained"] = [codes[lane]["trim"], codes[lane]["delay"]]
        results["complete"] = True
    finally:
        with open(run["results"], "w") as handle:
            json.dump(results, handle, indent=1)

    bad = {lane: count for lane, count in enumerate(results["errors"]) if count}
    assert not bad, f"word errors in {ERROR_WORDS} words once ready: {bad}"
