import cocotb
import numpy as np

from harness import DATA_LANES, LANES, read_int
from slice import (ALL_DATA, CALIBRATE, CALIBRATION_FAIL, CLOCK, HYSTERESIS, READY, TRAINING_FAIL, Slice, bits,
                   case_seed, load_model, record)

ERROR_WORDS = 1000  # word cycles of PRBS checked after training


def expected_trim(model, lane):
    """First trim code, from 0 upward, at which the model's pre-amplifier compares VTT high."""
    for code in range(32):
        up, down = model.lane_trip_points_mv(lane, 2, code, hysteresis=False)
        if (up + down) / 2 < 0:
            return code
    return None


async def trained_without_errors(bench, lanes=ALL_DATA):
    """Every lane in lanes trained, and error-free over ERROR_WORDS word cycles against the TX seed."""
    status = await bench.status()
    trained, failed = await bench.lane_status()
    assert status["state"] == READY, f"not ready: {bench.state_names()}"
    if trained & lanes != lanes:
        from slice import ALIGNMENT_FAIL
        training = await bench.apb_read(TRAINING_FAIL)
        alignment = await bench.apb_read(ALIGNMENT_FAIL)
        raise AssertionError(f"lanes not trained: {bits(lanes & ~trained)}; deskew failed {bits(training & 0xFFFF)}, "
                             f"hysteresis {bits(training >> 16)}, alignment {bits(alignment & 0xFFFF)}, "
                             f"check {bits(alignment >> 16)}; {bench.state_names()}")
    errors = await bench.measure_errors(ERROR_WORDS)
    bad = {lane: count for lane, count in enumerate(errors) if lanes >> lane & 1 and count}
    assert not bad, f"errors after training: {bad}"
    return errors


# CASES
@cocotb.test()
async def calibration_idle(dut):
    """DR-03: 17 lanes calibrate with every driver idle and no forwarded clock."""
    model = load_model(seed=case_seed("calibration_idle"))
    bench = Slice(dut, model)
    bench.set_rx_phase_ps([29 * lane for lane in range(DATA_LANES)])

    # edges of every rx_clk15 over the calibration, and the drivers' state throughout it
    seen = {"start": None, "end": None, "not_idle": 0, "hysteresis_on": 0}

    def watch(bench_, tx_word, rx_bytes):
        # the controls are registered, so they follow the state a word cycle or two later
        if bench_._last_state == CALIBRATE and bench_.word_cycle - bench_.entered(CALIBRATE) >= 4:
            controls = bench_.controls
            seen["not_idle"] += int(np.count_nonzero(controls["tx_idle"] == 0))
            seen["hysteresis_on"] += int(np.count_nonzero(controls["hyst_en"] == 1))
            if seen["start"] is None:
                seen["start"] = sum(bench_.rx_edges())
        elif seen["start"] is not None and seen["end"] is None:
            seen["end"] = sum(bench_.rx_edges())

    bench.observers.append(watch)
    await bench.bring_up()
    figures = bench.training_figures()

    # trims against the model's own offsets
    codes = await bench.all_codes()
    misses = {}
    for lane in range(LANES):
        want = expected_trim(model, lane)
        if want is None or abs(codes[lane]["trim"] - want) > 1:
            misses[lane] = (codes[lane]["trim"], want, round(float(model.offset_mv[lane]), 1))
    calibration_fail = await bench.apb_read(CALIBRATION_FAIL)
    rx_edges = seen["end"] - seen["start"] if seen["end"] is not None else None
    record(trims=[code["trim"] for code in codes],
           expected=[expected_trim(model, lane) for lane in range(LANES)],
           calibration_cycles=bench.entered(CLOCK) - bench.entered(CALIBRATE),
           rx_edges_in_calibration=rx_edges, **figures)

    assert seen["end"] is not None, "calibration was never seen"
    assert rx_edges == 0, f"{rx_edges} rx_clk15 edges during calibration"
    assert seen["not_idle"] == 0 and seen["hysteresis_on"] == 0, f"drivers or hysteresis active: {seen}"
    assert calibration_fail == 0, f"calibration failed on lanes {bits(calibration_fail, LANES)}"
    assert not misses, f"trim code, model's code and offset (mV) by lane: {misses}"
    await trained_without_errors(bench)


@cocotb.test()
async def trim_out_of_range(dut):
    """A lane whose offset is beyond the trim range reports failure at the calibration time-out."""
    stuck_lane = 7
    model = load_model(seed=case_seed("trim_out_of_range"))
    model.offset_mv[stuck_lane] = 150.0  # the trim reaches 64 to 100 mV
    bench = Slice(dut, model)
    bench.set_rx_phase_ps([41 * lane for lane in range(DATA_LANES)])
    await bench.bring_up()

    calibration_fail = await bench.apb_read(CALIBRATION_FAIL)
    trained, failed = await bench.lane_status()
    status = await bench.status()
    calibration_cycles = bench.entered(CLOCK) - bench.entered(CALIBRATE)
    flagged = int(calibration_fail == 1 << stuck_lane and failed == 1 << stuck_lane)
    others = ALL_DATA & ~(1 << stuck_lane)
    record(stuck_lane_flagged=flagged, calibration_fail=bits(calibration_fail, LANES), failed=bits(failed),
           calibration_cycles=calibration_cycles, ready_output=int(dut.ready.value))

    # the sweep is 32 codes of 24 word cycles; the failure is reported when it ends, not before
    assert 32 * 24 <= calibration_cycles <= 32 * 24 + 16, f"calibration took {calibration_cycles} word cycles"
    assert flagged, f"calibration_fail {bits(calibration_fail, LANES)}, failed lanes {bits(failed)}"
    assert status["state"] == READY and not status["ready"], f"status {status}"
    assert int(dut.ready.value) == 0, "ready asserted with a failed lane"
    await trained_without_errors(bench, others)


# TRIM ENDS
# The lane's calibration threshold is put 0.35 of a step beyond zero at the end code, on the high side: high at
# code 0, or low at code 30 and high at code 31. The calibration noise is 1 mV rms on the committed model, against
# a step of 4.4 to 4.8 mV, so 16 samples take the threshold's side.
END_LANE = 5
END_THRESHOLD_STEPS = 0.35


def lane_at_trim_end(model, lane, code):
    """Moves the lane's offset so that its calibration threshold lies END_THRESHOLD_STEPS of a step below zero at
    code; returns the step and the lane's midpoint there at each hysteresis code, in mV."""
    curve = model.trim_curve_mv[lane]
    step = float(abs(curve[0] - curve[-1]) / (len(curve) - 1))
    model.offset_mv[lane] = -END_THRESHOLD_STEPS * step - curve[code]
    midpoints = [float(model.offset_mv[lane] + curve[code] + model.mode_mv[lane, hyst, code]) for hyst in range(4)]
    return step, midpoints


def model_calibration(model, lane):
    """The model's calibration rule on one lane: its code, or None when the rule fails it."""
    from model.lane import calibrated_code
    try:
        return int(calibrated_code(model.offset_mv[lane], model.trim_curve_mv[lane]))
    except ValueError:
        return None


@cocotb.test()
async def trim_end_code_0(dut):
    """DR-38: a lane high at code 0, whose midpoint there lies within half a step of zero. The sweep can't tell it
    from a lane far beyond the range, so the logic fails it when the sweep ends and the model's rule fails it too."""
    model = load_model(seed=case_seed("trim_end_code_0"))
    step, midpoints = lane_at_trim_end(model, END_LANE, 0)
    bench = Slice(dut, model)
    bench.set_rx_phase_ps([31 * lane for lane in range(DATA_LANES)])
    await bench.reset()
    await bench.control(1)
    await bench.wait_state(CLOCK, 2000)
    calibration_fail = await bench.apb_read(CALIBRATION_FAIL)
    codes = await bench.all_codes()
    others = {lane: (codes[lane]["trim"], model_calibration(model, lane)) for lane in range(LANES) if lane != END_LANE}
    record(trim_step_mv=round(step, 3), midpoints_at_code_0_mv=[round(value, 2) for value in midpoints],
           calibration_fail=bits(calibration_fail, LANES), model_code=model_calibration(model, END_LANE))

    assert max(abs(value) for value in midpoints) < step / 2, "the lane's midpoint is not within half a step: not live"
    assert calibration_fail == 1 << END_LANE, f"calibration failed lanes {bits(calibration_fail, LANES)}"
    assert model_calibration(model, END_LANE) is None, "the model keeps a lane that the logic fails"
    misses = {lane: pair for lane, pair in others.items() if pair[1] is None or abs(pair[0] - pair[1]) > 1}
    assert not misses, f"other lanes, logic and model codes: {misses}"


@cocotb.test()
async def trim_end_code_31(dut):
    """DR-38: a lane that flips at code 31, whose midpoint there lies within half a step of zero: logic and model keep
    code 31, and the lane trains and runs error-free."""
    model = load_model(seed=case_seed("trim_end_code_31"))
    step, midpoints = lane_at_trim_end(model, END_LANE, 31)
    bench = Slice(dut, model)
    bench.set_rx_phase_ps([37 * lane for lane in range(DATA_LANES)])
    await bench.bring_up()
    calibration_fail = await bench.apb_read(CALIBRATION_FAIL)
    codes = await bench.all_codes()
    record(trim_step_mv=round(step, 3), midpoints_at_code_31_mv=[round(value, 2) for value in midpoints],
           calibration_fail=bits(calibration_fail, LANES), trim=codes[END_LANE]["trim"],
           model_code=model_calibration(model, END_LANE), **bench.training_figures())

    assert max(abs(value) for value in midpoints) < step / 2, "the lane's midpoint is not within half a step: not live"
    assert calibration_fail == 0, f"calibration failed lanes {bits(calibration_fail, LANES)}"
    assert codes[END_LANE]["trim"] == 31 and model_calibration(model, END_LANE) == 31, \
        f"logic code {codes[END_LANE]['trim']}, model code {model_calibration(model, END_LANE)}"
    await trained_without_errors(bench)


async def hysteresis_scaled(dut, scale, name):
    model = load_model(seed=case_seed(name))
    model.hysteresis_scale = scale
    bench = Slice(dut, model)
    bench.set_rx_phase_ps([53 * lane for lane in range(DATA_LANES)])
    await bench.bring_up()
    codes = await bench.all_codes()
    try:
        errors = await trained_without_errors(bench)
    finally:
        record(hysteresis_scale=scale, hyst=[code["hyst"] for code in codes[:DATA_LANES]],
               delay=[code["delay"] for code in codes[:DATA_LANES]], **bench.training_figures())
    record(errors=sum(errors), words_checked=ERROR_WORDS)


@cocotb.test()
async def hysteresis_scale_low(dut):
    """DR-02: the model's hysteresis 0.6 times the fitted one."""
    await hysteresis_scaled(dut, 0.6, "hysteresis_scale_low")


@cocotb.test()
async def hysteresis_scale_high(dut):
    """DR-02: the model's hysteresis 1.6 times the fitted one."""
    await hysteresis_scaled(dut, 1.6, "hysteresis_scale_high")


@cocotb.test()
async def random_latch_states(dut):
    """DR-07: every latch takes a random state when calibration ends; the preamble must set it."""
    model = load_model(seed=case_seed("random_latch_states"))
    bench = Slice(dut, model)
    bench.set_rx_phase_ps([17 * lane for lane in range(DATA_LANES)])
    random = np.random.default_rng(case_seed("random_latch_states"))
    drawn = {}

    def scramble(bench_, tx_word, rx_bytes):
        if not drawn and bench_._last_state == CLOCK:
            drawn["states"] = random.integers(0, 2, LANES)
            model.latch_state = drawn["states"].copy()

    bench.observers.append(scramble)
    await bench.bring_up()
    record(latch_states=[int(state) for state in drawn.get("states", [])], **bench.training_figures())
    assert drawn, "calibration end never seen"
    await trained_without_errors(bench)


@cocotb.test()
async def stuck_lane_hysteresis(dut):
    """R2-3: a lane stuck at 0 during hysteresis selection is flagged, never passed as error-free."""
    stuck_lane = 11
    model = load_model(seed=case_seed("stuck_lane_hysteresis"))
    bench = Slice(dut, model)
    bench.set_rx_phase_ps([23 * lane for lane in range(DATA_LANES)])
    held = {}

    def hold(bench_, tx_word, rx_bytes):
        if not held and bench_._last_state == HYSTERESIS:
            held["cycle"] = bench_.word_cycle
            model.stuck[stuck_lane] = 0

    bench.observers.append(hold)
    await bench.bring_up()
    fails = await bench.apb_read(TRAINING_FAIL)
    trained, failed = await bench.lane_status()
    hysteresis_fail = fails >> 16
    record(hysteresis_fail=bits(hysteresis_fail), failed=bits(failed), trained=bits(trained),
           stuck_from_cycle=held.get("cycle"))
    assert held, "hysteresis selection never seen"
    assert hysteresis_fail >> stuck_lane & 1, f"stuck lane not flagged by hysteresis select: {bits(hysteresis_fail)}"
    assert failed >> stuck_lane & 1 and not trained >> stuck_lane & 1, "stuck lane passed"
    assert failed == 1 << stuck_lane, f"other lanes failed: {bits(failed)}"
    await trained_without_errors(bench, ALL_DATA & ~(1 << stuck_lane))


async def slew_case(dut, corner, name):
    """DR-17: the chosen slew code's weakest pulse clears the far trip point by the model's switching overdrive,
    and its largest residue stays inside the near one, on every lane, by peak distortion of the model's pulse."""
    from eye import cursors_mv, pulse_and_residue
    from model import pulse_response
    model = load_model(corner, seed=case_seed(name))
    bench = Slice(dut, model)
    bench.set_rx_phase_ps([31 * lane for lane in range(DATA_LANES)])
    await bench.bring_up()
    codes = await bench.all_codes()
    overdrive = model.parameters.switch_overdrive_mv
    report, misses = [], []
    for lane in range(DATA_LANES):
        slew = codes[lane]["slew"]
        times_ps, volts = pulse_response(model.parameters, slew)
        pulse, residue = pulse_and_residue(cursors_mv(times_ps, np.asarray(volts) * 1000))
        up, down = model.lane_trip_points_mv(lane, codes[lane]["hyst"], codes[lane]["trim"])
        far, near = max(float(up), float(-down)), min(float(up), float(-down))
        report.append([slew, codes[lane]["hyst"], round(float(pulse), 1), round(float(residue), 1), round(far, 1),
                       round(near, 1)])
        if not (pulse > far + overdrive and residue < near):
            misses.append(lane)
    record(corner=corner, slew=[code["slew"] for code in codes[:DATA_LANES]],
           hyst=[code["hyst"] for code in codes[:DATA_LANES]], switch_overdrive_mv=overdrive,
           lane0_slew_hyst_pulse_residue_far_near=report[0],
           worst_pulse_side_mv=round(min(row[2] - row[4] - overdrive for row in report), 1),
           worst_hold_side_mv=round(min(row[5] - row[3] for row in report), 1), **bench.training_figures())
    assert not misses, f"lanes whose pulse or residue fails (slew, hyst, pulse, residue, far, near): " \
                       f"{[(lane, report[lane]) for lane in misses]}"
    await trained_without_errors(bench)


@cocotb.test()
async def slew_select_slow(dut):
    await slew_case(dut, "slow", "slew_select_slow")


@cocotb.test()
async def slew_select_fast(dut):
    await slew_case(dut, "fast", "slew_select_fast")


# SLEW SELECT ON SCRIPTED MARGINS
OFFSET_TARGET = 2    # written to SLEW_TARGET, so that every scripted offset range lies inside the model's own
RUN_TARGET = 17      # the logic's delay-run target, in delay codes


class ScriptedMargins:
    """During slew select, errors wherever a lane's trim or delay code lies outside the offset range and the delay
    run scripted for the slew code in force, placed about the lane's trimmed and trained codes; and what the logic
    measured for each code, read from its offset-range engine and deskew's probe."""

    def __init__(self, model, script):
        self.model = model
        self.script = script    # slew code -> (offset range in trim codes, delay run in delay codes)
        self.origin = None      # (trimmed, trained) code of each lane
        self.measured = {}      # slew code -> lane -> [offset range, delay run]

    def window(self, lane, code):
        offset, run = self.script[code]
        trimmed, trained = self.origin[lane]
        low, first = trimmed - offset // 2, trained - run // 2
        return (low, low + offset - 1), (first, first + run - 1)

    def __call__(self, bench, tx_word, rx_bytes):
        from slice import SLEW
        if bench._last_state != SLEW:
            return
        controls = bench.controls
        if self.origin is None:
            self.origin = [(int(controls["trim"][lane]), int(controls["delay"][lane])) for lane in range(DATA_LANES)]
        for lane in range(DATA_LANES):
            (low, high), (first, last) = self.window(lane, int(controls["slew"][lane]))
            if not (low <= controls["trim"][lane] <= high and first <= controls["delay"][lane] <= last):
                self.model.inject_errors(lane, 8)
        if bench.cycle & 1:
            return
        device = bench.dut.dut
        code = read_int(device.slew_choice.code)
        if read_int(device.range_search.done):
            low, high, held = (read_int(device.range_search.low), read_int(device.range_search.high),
                               read_int(device.range_search.held))
            self.measured[code] = {lane: [(high >> 5 * lane & 31) - (low >> 5 * lane & 31) + 1
                                          if held >> lane & 1 else 0, None] for lane in range(DATA_LANES)}
        if read_int(device.slew_choice.run_done) and read_int(device.slew_choice.busy) and code in self.measured:
            low, high, lost = (read_int(device.lane_deskew.probe_low), read_int(device.lane_deskew.probe_high),
                               read_int(device.lane_deskew.probe_lost))
            for lane in range(DATA_LANES):
                self.measured[code][lane][1] = 0 if lost >> lane & 1 else \
                    (high >> 6 * lane & 63) - (low >> 6 * lane & 63) + 1


async def slew_on_script(dut, name, script, expected):
    """DR-22, DR-29: every lane's offset range and delay run at each slew code are those of the script, inside the
    typical model's own (about 11 trim codes and 25 delay codes); slew select must take the code of the rule, and
    the lanes then train error-free on it."""
    from slice import SLEW_TARGET, START, TIMEOUT
    model = load_model(seed=case_seed(name))
    bench = Slice(dut, model)
    bench.set_rx_phase_ps([37 * lane for lane in range(DATA_LANES)])
    scripted = ScriptedMargins(model, script)
    bench.observers.append(scripted)
    await bench.reset()
    await bench.apb_write(SLEW_TARGET, OFFSET_TARGET)
    await bench.control(START)
    await bench.wait_state((READY, TIMEOUT), 40000)
    codes = await bench.all_codes()
    slews = [code["slew"] for code in codes]
    wanted = {code: list(script[code]) for code in script}
    off_script = {(code, lane): found for code, lanes in scripted.measured.items() for lane, found in lanes.items()
                  if found != wanted[code]}
    windows = [scripted.window(lane, code) for lane in range(DATA_LANES) for code in script] if scripted.origin else []
    record(script=wanted, expected_slew=expected, slew=slews, lane0_measured={code: lanes[0] for code, lanes in
                                                                              scripted.measured.items()},
           off_script=len(off_script), **bench.training_figures())
    assert windows and all(0 <= low and high <= 31 for (low, high), _ in windows), "an offset range leaves the trim range"
    assert sorted(scripted.measured) == [0, 1, 2, 3], f"codes measured: {sorted(scripted.measured)}"
    assert not off_script, f"measured against scripted (offset, run) by (code, lane): {off_script}"
    assert slews == [expected] * LANES, f"slew codes {slews}, {expected} expected on every lane and the clock lane"
    await trained_without_errors(bench)


@cocotb.test()
async def slew_both_margins(dut):
    """The widest offset range (code 0) and the widest delay run (code 2) on different codes: code 1 leaves the
    most of both (scores -3, 1, 0, -1 against targets of 2 and 17 codes)."""
    await slew_on_script(dut, "slew_both_margins", {0: (8, 14), 1: (4, 18), 2: (2, 19), 3: (1, 17)}, 1)


@cocotb.test()
async def slew_tied_runs(dut):
    """Codes 2 and 3 have equal delay runs and code 3's offset range just meets its target: code 3 is kept,
    although code 2 scores higher (1 against 0)."""
    await slew_on_script(dut, "slew_tied_runs", {0: (4, 14), 1: (4, 15), 2: (7, 18), 3: (2, 18)}, 3)
