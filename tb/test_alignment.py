import cocotb
import numpy as np

from eye import error_free_runs, model_eye, run_containing, touches_an_end
from harness import DATA_LANES, LANES
from slice import (ALIGNMENT_FAIL, FULL_DESKEW, READY, RETRAIN_ENABLE, RETRAIN_INTERVAL,
                   RETRAIN_HYSTERESIS, Slice, bits, case_seed, delivered_words, load_model, record, word_latency)
from test_training import ERROR_WORDS, expected_trim, trained_without_errors

# The timing budget allows 6 ps of drift of the untracked spine and delay line between two retrainings. The
# bench compresses time: the drift of one stated interval is applied over DRIFT_PERIOD word cycles, and the
# retrain interval is programmed short enough that a retraining always falls inside that period.
DRIFT_PER_INTERVAL_PS = 6.0
DRIFT_PERIOD = 2400
SHORT_INTERVAL = 300
DRIFT_PERIOD_UNTRAINED = 600  # with retraining off nothing has to keep up, so the same drift runs faster
WORD_CHECK_CYCLES = 96


async def check_alignment(bench, name):
    """Every lane delivers the TX generator's words at one latency, so in the same cycle."""
    tx_words, rx_words = await delivered_words(bench, WORD_CHECK_CYCLES)
    latency = word_latency(tx_words, rx_words)
    if latency is None:
        per_lane = {lane: word_latency(tx_words, rx_words, lanes=[lane]) for lane in range(DATA_LANES)}
        raise AssertionError(f"{name}: lanes deliver the TX words at different latencies: {per_lane}")
    return latency


class Drift:
    """Clock path delay of every lane ramping by rate_ps a word cycle from the cycle it starts."""

    def __init__(self, model, rate_ps):
        self.model = model
        self.rate_ps = rate_ps
        self.base = np.array(model.clock_shift_ps, dtype=float)
        self.start = None

    def __call__(self, bench, tx_word, rx_bytes):
        if bench.cycle & 1:
            return
        if self.start is None:
            self.start = bench.word_cycle
        self.model.clock_shift_ps = self.base + self.rate_ps * (bench.word_cycle - self.start)

    @property
    def drift_ps(self):
        return float(self.model.clock_shift_ps[0] - self.base[0])


# CASES
@cocotb.test()
async def unequal_rotations(dut):
    """DR-06: every lane's divider starts at a different bit; after alignment all deliver the TX words together."""
    model = load_model(seed=case_seed("unequal_rotations"))
    random = np.random.default_rng(case_seed("unequal_rotations"))
    model.rotation = random.permutation(DATA_LANES)
    bench = Slice(dut, model)
    bench.set_rx_phase_ps([37 * lane for lane in range(DATA_LANES)])
    await bench.bring_up()
    status = await bench.status()
    fails = await bench.apb_read(ALIGNMENT_FAIL)
    latency = await check_alignment(bench, "after alignment")
    record(rotation=[int(value) for value in model.rotation], word_latency=latency,
           aligned_latency=status["latency"], **bench.training_figures())
    assert fails == 0, f"alignment or check failed on lanes {bits(fails & 0xFFFF)}, {bits(fails >> 16)}"
    await trained_without_errors(bench)


async def drift_case(dut, name, retrain, corner="typical", direction=1, end=None):
    model = load_model(corner, seed=case_seed(name))
    bench = Slice(dut, model)
    bench.set_rx_phase_ps([19 * lane for lane in range(DATA_LANES)])
    if end is not None:
        bench.observers.append(FirstDeskewErrors(model, end))
    await bench.bring_up()
    assert (await bench.status())["state"] == READY, f"not ready: {bench.state_names()}"
    trained = [code["delay"] for code in await bench.all_codes()][:DATA_LANES]
    if end is not None:
        near = nearest_runs(bench, model, end)
        record(trained_delay=trained, lanes_on_the_run_nearest_the_end=near)
        assert near, f"no lane trained on the run nearest code {end}: {trained}"

    if retrain:
        await bench.apb_write(RETRAIN_INTERVAL, SHORT_INTERVAL)
    else:
        bench.mode &= ~RETRAIN_ENABLE
    await bench.control()
    drift = Drift(model, direction * DRIFT_PER_INTERVAL_PS / (DRIFT_PERIOD if retrain else DRIFT_PERIOD_UNTRAINED))
    bench.observers.append(drift)
    return bench, model, drift, trained


async def run_drift(bench, drift, total_ps, stop_on_errors=False, step=1000):
    """Runs the drift until total_ps; returns the error counts and the word cycle of the first error seen."""
    from slice import CLEAR_ERRORS
    await bench.control(CLEAR_ERRORS)
    first_error = None
    errors = [0] * DATA_LANES
    while abs(drift.drift_ps) < total_ps:
        await bench.word_cycles(step)
        errors = await bench.error_counts()
        if sum(errors) and first_error is None:
            first_error = (bench.word_cycle, round(drift.drift_ps, 1))
            if stop_on_errors:
                break
    return errors, first_error


def retrain_count(bench):
    return sum(1 for _, state in bench.state_log if state == RETRAIN_HYSTERESIS)


@cocotb.test()
async def drift_without_retraining(dut):
    """R2-1, the live half: the same drift with retraining off must give errors."""
    bench, model, drift, trained = await drift_case(dut, "drift_without_retraining", retrain=False)
    errors, first_error = await run_drift(bench, drift, 7 * DRIFT_PER_INTERVAL_PS, stop_on_errors=True, step=250)
    record(first_error_cycle_and_drift_ps=first_error, errors=sum(errors), retrains=retrain_count(bench))
    assert retrain_count(bench) == 0, "retrained with retraining off"
    assert first_error is not None, f"no error after {drift.drift_ps:.1f} ps of drift: the case is not live"


@cocotb.test()
async def drift_with_retraining(dut):
    """R2-1: retraining at the interval keeps every lane error-free and aligned through the same drift."""
    bench, model, drift, trained = await drift_case(dut, "drift_with_retraining", retrain=True)
    latency_before = await check_alignment(bench, "after training")
    errors, first_error = await run_drift(bench, drift, 7 * DRIFT_PER_INTERVAL_PS)
    await bench.wait_state(READY, 4000)
    latency_after = await check_alignment(bench, "after the drift")
    final = [code["delay"] for code in await bench.all_codes()][:DATA_LANES]
    trained_lanes, failed = await bench.lane_status()
    record(drift_ps=round(drift.drift_ps, 1), retrains=retrain_count(bench), errors=sum(errors),
           full_deskews=sum(1 for _, state in bench.state_log if state == FULL_DESKEW),
           delay_before=trained, delay_after=final, word_latency=[latency_before, latency_after])
    assert retrain_count(bench) >= 6, f"only {retrain_count(bench)} retrains"
    assert sum(errors) == 0, f"errors between retrainings: {errors}"
    assert failed == 0, f"lanes failed: {bits(failed)}"


# RUNS NEXT TO A RANGE END
CLOCK_BYTE = 0xAA  # the clock lane's 0101..., bit 0 first


def estimated_controls(model):
    """Controls as training will leave them, to find the eye on the model before training."""
    return {"trim": np.array([expected_trim(model, lane) or 16 for lane in range(LANES)]),
            "hyst": np.zeros(LANES, dtype=int), "hyst_en": np.ones(LANES, dtype=int),
            "tx_idle": np.zeros(LANES, dtype=int), "tx_en": np.ones(LANES, dtype=int),
            "slew": np.full(LANES, 1), "delay": np.zeros(DATA_LANES, dtype=int),
            "half": np.zeros(DATA_LANES, dtype=int)}


def active_controls(bench):
    """The controls in force, with every driver out of idle and hysteresis on, as during deskew."""
    controls = {name: np.array(value, copy=True) for name, value in bench.controls.items()}
    controls["hyst_en"][:] = 1
    controls["tx_idle"][:] = 0
    return controls


def end_run(runs, end):
    return min(runs, key=lambda run: run[0]) if end == 0 else max(runs, key=lambda run: run[1])


class FirstDeskewErrors:
    """During the first deskew, errors on every code outside each lane's whole run nearest the range end,
    measured on the model as deskew starts, so that training takes that run even where a copy one UI away is
    as wide."""

    def __init__(self, model, end):
        self.model = model
        self.end = end
        self.keep = None
        self.done = False

    def __call__(self, bench, tx_word, rx_bytes):
        from slice import DESKEW, SLEW
        if self.done or bench._last_state != DESKEW:
            self.done = self.done or bench._last_state == SLEW
            return
        if self.keep is None:
            clean = model_eye(self.model, active_controls(bench), CLOCK_BYTE, warmup_cycles=8)
            self.keep = {}
            for lane in range(DATA_LANES):
                runs = [run for run in error_free_runs(clean[lane]) if not touches_an_end(run)]
                self.keep[lane] = end_run(runs, self.end) if runs else (0, 63)
        for lane, (low, high) in self.keep.items():
            if not low <= int(bench.controls["delay"][lane]) <= high:
                self.model.inject_errors(lane, 8)


def nearest_runs(bench, model, end):
    """Lanes whose trained code sits in the model's whole run nearest the range end."""
    clean = model_eye(model, bench.controls, CLOCK_BYTE)
    lanes = []
    for lane in range(DATA_LANES):
        runs = [run for run in error_free_runs(clean[lane]) if not touches_an_end(run)]
        run = run_containing(clean[lane], int(bench.controls["delay"][lane]))
        if run and runs and run == end_run(runs, end):
            lanes.append(lane)
    return lanes


async def drift_to_end(dut, name, corner, end):
    direction = 1 if end == 0 else -1
    bench, model, drift, trained = await drift_case(dut, name, retrain=True, corner=corner, direction=direction,
                                                    end=end)
    bench.observers = [observer for observer in bench.observers if not isinstance(observer, FirstDeskewErrors)]
    latency_before = await check_alignment(bench, "after training")
    ends_seen = 0
    errors = [0] * DATA_LANES
    while abs(drift.drift_ps) < 12 * DRIFT_PER_INTERVAL_PS and not bench.entered(FULL_DESKEW):
        errors_now, _ = await run_drift(bench, drift, abs(drift.drift_ps) + DRIFT_PER_INTERVAL_PS)
        errors = [total + now for total, now in zip(errors, errors_now)]
    full_deskew = bench.entered(FULL_DESKEW)
    if full_deskew is not None:
        await bench.wait_state(READY, 8000)
        ends_seen = 1
    latency_after = await check_alignment(bench, "after the range end")
    final = [code["delay"] for code in await bench.all_codes()][:DATA_LANES]
    halves = [code["half"] for code in await bench.all_codes()][:DATA_LANES]
    trained_lanes, failed = await bench.lane_status()
    check = await bench.measure_errors(ERROR_WORDS)
    record(corner=corner, drift_ps=round(drift.drift_ps, 1), retrains=retrain_count(bench),
           full_deskew_cycle=full_deskew, delay_before=trained, delay_after=final, half_after=halves,
           word_latency=[latency_before, latency_after], errors_after=sum(check))
    assert ends_seen, f"no retrain reached the range end after {drift.drift_ps:.1f} ps: {bench.state_names()}"
    assert failed == 0, f"lanes failed: {bits(failed)}"
    assert sum(check) == 0, f"errors after the full deskew: {check}"


@cocotb.test()
async def drift_toward_code_0(dut):
    """DR-14: a run just above code 0 at typical drifts down; the retrain at the end realigns."""
    await drift_to_end(dut, "drift_toward_code_0", "typical", 0)


@cocotb.test()
async def drift_toward_code_63(dut):
    """DR-14: a run just below code 63 drifts up. Fast parameters, where one run fits the range, so training
    takes the run at the top."""
    await drift_to_end(dut, "drift_toward_code_63", "fast", 63)
