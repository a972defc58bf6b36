import cocotb
import numpy as np

from eye import error_free_runs, model_eye, run_containing, touches_an_end
from harness import DATA_LANES
from slice import FULL_DESKEW, READY, SLEW, Slice, bits, case_seed, load_model, record
from test_alignment import CLOCK_BYTE, estimated_controls
from test_training import trained_without_errors

CENTRE_TOLERANCE = 2  # codes; the model's eye edges move by a code with its noise and jitter
TRAINING_LIMIT = 7500  # word cycles from calibration to the end of re-centring, 10 us at 750 MHz


def centred_runs(bench, model, half=None):
    """For every lane: the run of the trained code on the model with the final controls, its centre and the miss."""
    clean = model_eye(model, bench.controls, CLOCK_BYTE, half=half)
    found = []
    for lane in range(DATA_LANES):
        code = int(bench.controls["delay"][lane])
        run = run_containing(clean[lane], code)
        centre = None if run is None else (run[0] + run[1]) / 2
        found.append((code, run, centre))
    return clean, found


def off_centre(found):
    """Lanes whose trained code sits in no run, in a run at a range end, or off its centre."""
    misses = {}
    for lane, (code, run, centre) in enumerate(found):
        if run is None or touches_an_end(run) or abs(code - centre) > CENTRE_TOLERANCE:
            misses[lane] = (code, run)
    return misses


# CASES
@cocotb.test()
async def repeated_and_cut_eyes(dut):
    """DR-08: even lanes have a run cut by code 0 below a whole copy of it, odd lanes one cut by code 63 above a
    whole copy. During the first deskew the model narrows the widest whole run by six codes at either end, so
    the cut run is the wider, and makes any other whole run erroneous: deskew must still take the narrowed
    whole run, and the final code is centred on the whole run."""
    from slice import DESKEW
    model = load_model(seed=case_seed("repeated_and_cut_eyes"))
    step_ps = float(np.mean(np.diff(model.parameters.clock_path_ps[0])))
    clean = model_eye(model, estimated_controls(model), CLOCK_BYTE, warmup_cycles=8)
    shifts = np.zeros(DATA_LANES)
    for lane in range(DATA_LANES):
        runs = [run for run in error_free_runs(clean[lane]) if not touches_an_end(run)]
        assert runs, f"lane {lane}: no whole run on the model"
        width = runs[0][1] - runs[0][0] + 1
        if lane % 2 == 0:
            shifts[lane] = (runs[0][0] + width // 3) * step_ps
        else:
            shifts[lane] = (runs[-1][1] - 63 - width // 3) * step_ps
    model.clock_shift_ps = shifts

    # whole and cut runs after the shift, and the codes made erroneous during the first deskew
    clean = model_eye(model, estimated_controls(model), CLOCK_BYTE, warmup_cycles=8)
    whole_runs, narrowed, cut_widths, others = {}, {}, {}, {}
    for lane in range(DATA_LANES):
        whole = [run for run in error_free_runs(clean[lane]) if not touches_an_end(run)]
        cut = [run for run in error_free_runs(clean[lane]) if touches_an_end(run)]
        if whole:
            low, high = max(whole, key=lambda run: run[1] - run[0])
            whole_runs[lane] = (low, high)
            narrowed[lane] = (low + 6, high - 6)
            others[lane] = {code for run in whole if run != (low, high) for code in range(run[0], run[1] + 1)}
        cut_widths[lane] = max((run[1] - run[0] + 1 for run in cut), default=0)

    bench = Slice(dut, model)
    bench.set_rx_phase_ps([43 * lane for lane in range(DATA_LANES)])
    taken = {}

    def narrow(bench_, tx_word, rx_bytes):
        state = bench_._last_state
        if state == DESKEW and not taken:
            for lane, (low, high) in whole_runs.items():
                code = int(bench_.controls["delay"][lane])
                if low <= code < low + 6 or high - 6 < code <= high or code in others[lane]:
                    model.inject_errors(lane, 8)
        if state == SLEW and not taken:
            taken["delay"] = [int(code) for code in bench_.controls["delay"]]

    bench.observers.append(narrow)
    await bench.bring_up()
    clean, found = centred_runs(bench, model)
    sharp = [lane for lane in range(DATA_LANES) if lane in narrowed
             and cut_widths[lane] > narrowed[lane][1] - narrowed[lane][0] + 1]
    record(narrowed_runs=[list(narrowed.get(lane, ())) for lane in range(DATA_LANES)],
           cut_run_widths=[cut_widths[lane] for lane in range(DATA_LANES)], deskew_delay=taken.get("delay"),
           delay=[code for code, _, _ in found], lanes_with_a_wider_cut_run=sharp, **bench.training_figures())

    assert len(narrowed) == DATA_LANES, f"lanes with no whole run after the shift: {set(range(DATA_LANES)) - set(narrowed)}"
    assert len(sharp) >= 4, f"only lanes {sharp} have a cut run wider than the narrowed whole one: the case is not live"
    wrong = {lane: (taken["delay"][lane], narrowed[lane]) for lane in range(DATA_LANES)
             if taken["delay"][lane] != narrowed[lane][0] + (narrowed[lane][1] - narrowed[lane][0]) // 2}
    assert not wrong, f"deskew code against the narrowed whole run, by lane: {wrong}"
    misses = off_centre(found)
    assert not misses, f"final code and its run, off centre or at an end: {misses}"
    await trained_without_errors(bench)


async def phases(dut, name, first, last):
    """R2-2: fast parameters with the clock path shifted 1 ps a phase; lane k takes phase first + 16 t + k in
    training t. Half must be used exactly where no run at half off qualifies, and every training must end its
    re-centring within TRAINING_LIMIT word cycles (DR-36)."""
    summary = {"phases": 0, "with_half": [], "half_with_a_run": [], "training_cycles": [], "full_deskews": 0}
    bench = None
    failures = []
    for start in range(first, last + 1, DATA_LANES):
        model = load_model("fast", seed=case_seed(name) + start)
        shifts = np.array([min(start + lane, last) for lane in range(DATA_LANES)], dtype=float)
        model.clock_shift_ps = shifts
        if bench is None:
            bench = Slice(dut, model)
            bench.set_rx_phase_ps([47 * lane for lane in range(DATA_LANES)])
        else:
            bench.model = model
        await bench.bring_up()
        status = await bench.status()
        trained, failed = await bench.lane_status()
        if status["state"] != READY or failed:
            failures.append((start, f"failed lanes {bits(failed)}, {bench.state_names()}"))
            continue
        training = bench.training_figures()["training_cycles"]
        summary["training_cycles"].append(training)
        if bench.entered(FULL_DESKEW) is not None:
            summary["full_deskews"] += 1
        if training > TRAINING_LIMIT:
            failures.append((start, f"training took {training} word cycles: {bench.state_names()}"))
        off_half = model_eye(model, bench.controls, CLOCK_BYTE, half=0)
        clean, found = centred_runs(bench, model)
        for lane in range(DATA_LANES):
            phase = int(shifts[lane])
            qualifies = any(not touches_an_end(run) for run in error_free_runs(off_half[lane]))
            half = int(bench.controls["half"][lane])
            if half:
                summary["with_half"].append(phase)
            if not half and not qualifies:
                failures.append((phase, "half off where no run at half off qualifies"))
            if half and qualifies:
                summary["half_with_a_run"].append(phase)
        misses = off_centre(found)
        failures += [(int(shifts[lane]), f"code and run {miss}") for lane, miss in misses.items()]
        errors = await bench.measure_errors(500)
        failures += [(int(shifts[lane]), f"{count} errors") for lane, count in enumerate(errors) if count]
        summary["phases"] = int(shifts.max()) - first + 1
    record(first_phase_ps=first, last_phase_ps=last, phases=summary["phases"],
           phases_with_half=sorted(set(summary["with_half"])),
           half_where_the_model_sees_a_run=sorted(set(summary["half_with_a_run"])),
           training_cycles=summary["training_cycles"], longest_training_cycles=max(summary["training_cycles"], default=None),
           trainings_with_a_full_deskew=summary["full_deskews"], failures=len(failures))
    assert not failures, f"phases that failed (ps, why): {failures}"


@cocotb.test()
async def fast_phases_low(dut):
    await phases(dut, "fast_phases_low", 0, 47)


@cocotb.test()
async def fast_phases_high(dut):
    await phases(dut, "fast_phases_high", 48, 82)


@cocotb.test()
async def hysteresis_moves_eye(dut):
    """DR-15: hysteresis select changes the code that deskew ran with, which moves the eye through the
    pre-amplifier's delay against overdrive; the final delay code is centred on the final code's eye. Fast
    parameters, where selection moves every lane off the code of the first deskew."""
    from slice import DESKEW
    model = load_model("fast", seed=case_seed("hysteresis_moves_eye"))
    bench = Slice(dut, model)
    bench.set_rx_phase_ps([13 * lane for lane in range(DATA_LANES)])
    first = {}

    def deskew_codes(bench_, tx_word, rx_bytes):
        if not first and bench_._last_state == DESKEW:
            first.update({name: np.array(value, copy=True) for name, value in bench_.controls.items()})

    bench.observers.append(deskew_codes)
    await bench.bring_up()
    clean, found = centred_runs(bench, model)

    # the same lanes with the hysteresis code of the first deskew, to show how far the eye moved
    earlier = {name: np.array(value, copy=True) for name, value in bench.controls.items()}
    earlier["hyst"][:DATA_LANES] = first["hyst"][:DATA_LANES]
    clean_first = model_eye(model, earlier, CLOCK_BYTE)
    moved = []
    for lane in range(DATA_LANES):
        code, run, centre = found[lane]
        run_first = run_containing(clean_first[lane], code)
        if run and run_first and bench.controls["hyst"][lane] != first["hyst"][lane]:
            moved.append(centre - (run_first[0] + run_first[1]) / 2)
    record(hyst_at_deskew=[int(code) for code in first["hyst"][:DATA_LANES]],
           hyst=[int(code) for code in bench.controls["hyst"][:DATA_LANES]],
           delay=[code for code, _, _ in found], centre_moved_codes=[round(value, 1) for value in moved],
           **bench.training_figures())
    misses = off_centre(found)
    assert not misses, f"trained code and its run, off centre or at an end: {misses}"
    assert moved and max(abs(value) for value in moved) >= 1, \
        "no lane's eye moved by a code with its hysteresis code: the case is not live"
    await trained_without_errors(bench)


@cocotb.test()
async def previous_code_errors(dut):
    """DR-10: during the deskew sweep the model makes every code outside a window of six clean codes erroneous.
    Errors of the code before the window must not be charged to its first code, so the sweep's centre must be
    exactly two codes above the window's low end; a charged first code gives three."""
    from slice import DESKEW
    model = load_model(seed=case_seed("previous_code_errors"))
    bench = Slice(dut, model)
    bench.set_rx_phase_ps([59 * lane for lane in range(DATA_LANES)])
    windows = {}
    injected = {"cycles": 0}
    taken = {}

    def inject(bench_, tx_word, rx_bytes):
        state = bench_._last_state
        if state == DESKEW and not windows:
            # the window sits inside each lane's own error-free run, measured on the model as deskew starts
            controls = {name: np.array(value, copy=True) for name, value in bench_.controls.items()}
            controls["hyst_en"][:] = 1
            controls["tx_idle"][:] = 0
            clean = model_eye(model, controls, CLOCK_BYTE, warmup_cycles=8)
            for lane in range(DATA_LANES):
                runs = [run for run in error_free_runs(clean[lane]) if not touches_an_end(run)
                        and run[1] - run[0] >= 9]
                windows[lane] = (runs[0][0] + 2, runs[0][0] + 7) if runs else None
        if state == DESKEW and windows:
            for lane, window in windows.items():
                code = int(bench_.controls["delay"][lane])
                if window is not None and not window[0] <= code <= window[1]:
                    model.inject_errors(lane, 8)
                    injected["cycles"] += 1
        if state == SLEW and not taken:
            taken["delay"] = [int(code) for code in bench_.controls["delay"]]
            taken["half"] = [int(half) for half in bench_.controls["half"]]

    bench.observers.append(inject)
    await bench.reset()
    await bench.control(1)
    await bench.wait_state(SLEW, 8000)
    await bench.word_cycles(4)
    record(windows=[list(window) if window else None for window in windows.values()], delay=taken.get("delay"),
           injected_cycles=injected["cycles"], errors_injected=int(np.sum(model.errors_injected)))
    assert windows and all(window is not None for window in windows.values()), f"no window on some lane: {windows}"
    expected = {lane: window[0] + 2 for lane, window in windows.items()}
    misses = {lane: (taken["delay"][lane], expected[lane]) for lane in range(DATA_LANES)
              if taken["delay"][lane] != expected[lane] or taken["half"][lane]}
    assert not misses, f"deskew code against the window's centre, by lane: {misses}"


@cocotb.test()
async def neighbours_out_of_step(dut):
    """DR-37: in training every lane would send the same word, so each victim's neighbours would switch in step
    with it and its crosstalk would always take one sign. The odd lanes send the sequence one word later than
    the even lanes during deskew, the selects, re-centring and a retrain, and every lane is in step from
    alignment on, in the check and in ready. Slow parameters, where the step leaves the least room."""
    from slice import (ALIGN, CHECK, DESKEW, HYSTERESIS, RECENTRE, RETRAIN, RETRAIN_DESKEW, RETRAIN_HYSTERESIS,
                       STATE_NAMES)
    from eye import byte_lags
    model = load_model("slow", seed=case_seed("neighbours_out_of_step"))
    bench = Slice(dut, model)
    bench.set_rx_phase_ps([29 * lane for lane in range(DATA_LANES)])
    sent = []  # (sequencer state, the 16 data lanes' bytes), one a 1.5 GHz cycle

    def watch(bench_, tx_word, rx_bytes):
        sent.append((bench_._last_state, tx_word.to_bytes(17, "little")[:DATA_LANES]))

    bench.observers.append(watch)
    await bench.bring_up()
    clean, found = centred_runs(bench, model)
    trained = bench.training_figures()
    await bench.control(RETRAIN)
    await bench.wait_state(RETRAIN_DESKEW, 4000)
    await bench.wait_state(READY, 4000)
    await bench.word_cycles(64)

    # each stretch of one state, without its first 16 and last 4 cycles, where the word register changes source
    staggered = {DESKEW, SLEW, HYSTERESIS, RECENTRE, RETRAIN_HYSTERESIS, RETRAIN_DESKEW}
    in_step = {ALIGN, CHECK, READY}
    lags, wrong = {}, []
    start = 0
    for end in range(1, len(sent) + 1):
        if end < len(sent) and sent[end][0] == sent[start][0]:
            continue
        state = sent[start][0]
        rows = np.array([list(row) for _, row in sent[start + 16:end - 4]], dtype=int)
        start = end
        if state not in staggered | in_step or len(rows) < 40:
            continue
        found_lags = [byte_lags(rows[:, 0], rows[:, lane]) for lane in range(DATA_LANES)]
        wanted = [[2] if lane % 2 and state in staggered else [0] for lane in range(DATA_LANES)]
        lags.setdefault(STATE_NAMES[state], found_lags[1])
        if found_lags != wanted:
            wrong.append((STATE_NAMES[state], len(rows), found_lags))
    offsets = [round(code - centre, 1) if centre is not None else None for code, _, centre in found]
    record(odd_lane_lag_bytes=lags, stretches_wrong=len(wrong), code_minus_eye_centre=offsets, **trained)

    assert set(lags) == {STATE_NAMES[state] for state in staggered | in_step}, f"states seen: {sorted(lags)}"
    assert not wrong, f"stretches with lanes out of place (state, cycles, lags by lane): {wrong[:4]}"
    misses = off_centre(found)
    assert not misses, f"trained code and its traffic eye, off centre or at an end: {misses}"
    await trained_without_errors(bench)


@cocotb.test()
async def recentring_at_a_range_end(dut):
    """DR-36: fast parameters, every lane's run that ends below code 63 placed to end at code 60 for the first
    deskew, which leaves it whole from about code 25 at half off. As the re-centring starts, the clock path of each
    lane that allows it moves, so that its run now reaches code 63 and its low edge stays within the probes' reach.
    Such a lane toggles half and re-centres by probe: no full deskew, training within TRAINING_LIMIT word cycles,
    and every lane at the centre of its run on the model."""
    from slice import RECENTRE
    from test_alignment import active_controls
    model = load_model("fast", seed=case_seed("recentring_at_a_range_end"))
    step_ps = float(np.mean(np.diff(model.parameters.clock_path_ps[0])))
    controls = estimated_controls(model)
    controls["slew"][:] = 2  # the slew code of the first deskew
    clean = model_eye(model, controls, CLOCK_BYTE, warmup_cycles=8)
    shifts = np.zeros(DATA_LANES)
    for lane in range(DATA_LANES):
        runs = [run for run in error_free_runs(clean[lane]) if run[1] < 63]
        if runs:
            shifts[lane] = (runs[-1][1] - 60) * step_ps
    model.clock_shift_ps = shifts

    bench = Slice(dut, model)
    bench.set_rx_phase_ps([19 * lane for lane in range(DATA_LANES)])
    marks = {}

    def move(bench_, tx_word, rx_bytes):
        state = bench_._last_state
        if state == SLEW and "swept" not in marks:
            controls = active_controls(bench_)
            eye = model_eye(model, controls, CLOCK_BYTE)
            marks["swept"] = [run_containing(eye[lane], int(controls["delay"][lane])) for lane in range(DATA_LANES)]
            marks["swept_half"] = [int(half) for half in controls["half"]]
        if state == RECENTRE and "moved" not in marks:
            controls = active_controls(bench_)
            eye = model_eye(model, controls, CLOCK_BYTE)
            moved = []
            marks["before_move"] = [run_containing(eye[lane], int(controls["delay"][lane])) for lane in range(DATA_LANES)]
            for lane in range(DATA_LANES):
                swept, now = marks["swept"][lane], marks["before_move"][lane]
                if swept is None or now is None or marks["swept_half"][lane] or swept[1] < 56:
                    continue
                up = 63 - now[1]
                if 0 < up <= 7 and abs(now[0] + up - swept[0]) <= 7 and now[0] + up - 21 > 3:
                    model.clock_shift_ps[lane] -= up * step_ps
                    moved.append(lane)
            eye = model_eye(model, controls, CLOCK_BYTE, codes=range(54, 64))
            marks["moved"] = [lane for lane in moved if eye[lane, 62] and eye[lane, 63]]

    bench.observers.append(move)
    await bench.bring_up()
    figures = bench.training_figures()
    clean, found = centred_runs(bench, model)
    halves = [int(half) for half in bench.controls["half"]]
    moved = marks.get("moved", [])
    record(runs_swept=marks.get("swept"), runs_at_recentring=marks.get("before_move"),
           lanes_moved_to_code_63=moved, half=halves, delay=[code for code, _, _ in found],
           full_deskew=int(bench.entered(FULL_DESKEW) is not None), **figures)

    assert len(moved) >= 4, f"only lanes {moved} had their run moved to code 63: the case is not live"
    assert bench.entered(FULL_DESKEW) is None, f"a full deskew ran: {bench.state_names()}"
    assert figures["training_cycles"] <= TRAINING_LIMIT, f"training took {figures['training_cycles']} word cycles"
    assert all(halves[lane] for lane in moved), f"half by lane {halves}, lanes moved {moved}"
    misses = off_centre(found)
    assert not misses, f"final code and its run, off centre or at an end: {misses}"
    await trained_without_errors(bench)
