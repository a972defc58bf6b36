import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import preamp_dc  # noqa: E402
from preamp_dc import CONTROLS, device_names, mismatched_copy, preamp_subcircuit  # noqa: E402
from spice import ROOT, BenchError, run_bench, run_ngspice, tie  # noqa: E402

sys.path.insert(0, str(ROOT))
from model import trim as trim_model  # noqa: E402

# MISMATCH RUN
# 8.5 mV a device is 12 mV a pair. The same seeds serve every corner, so a corner sees the same devices.
SIGMA = 8.5e-3
SEEDS = tuple(range(1, 21))
KINDS = ("data", "clock")
WORKERS = 2

# CODES
CODES = tuple(range(32))
MID_CODE = 16
HYST_CODES = (0, 1, 2, 3)
WIDEST_HYST = 3
UNTRIMMED_HYST = 3

# TRIP POINTS
# Trip points are static: preamp_dc's servo walks a - b through each setting's S-shaped transfer and each trip is a
# turning point of the input along it, as in the model's fit. Slow ramps at 0.05 V/ns, used before, lagged up trips more
# than down trips where the front end regenerates slowly, and put the midpoints of the mismatch run at slow up to
# 2.0 mV above the static ones (design notes, Offset measured on ramps).
# The sweep of every trim code checks that both output states are reached from a step of the input to either end of
# the range and held, on a transient deck.
# Each pre-amplifier's walks are centred on the a - b at which its comparison stage balanced in calibration, at its
# kept code. The mismatch run's folds at slow lay up to 55 mV from zero, and their half width in a - b went from 14 to
# 43 mV, against 21 mV for the nominal device, so a walk whose trip lies at its end is walked again, wider.
WALK_SPANS = (0.05, 0.08)  # V of a - b either side of the centre, the first walk and the wider one
SWEEP_RATE = 14e9  # V/s
SWEEP_LIMIT = 0.35  # V
SWEEP_HOLD = 100e-12
SETTLE = 100e-12
CONTROL_EDGE = 20e-12
MAX_STEPS = (10e-12, 5e-12, 2e-12)
NOMINAL_OPERATING_POINT = "nominal_calibration_op.txt"
NOMINAL_FOLD_POINT = "nominal_fold_op.txt"


# MEASUREMENT
def read_thresholds(path, vdd, codes=preamp_dc.GRAY_CODES):
    """The calibration threshold at every code, in code order, from a sweep through codes in the order given."""
    table = preamp_dc.read_sweep(path, ["v-sweep", "diff", "v(cal_out)"])
    found = preamp_dc.thresholds(table["diff"], table["v(cal_out)"], len(codes), vdd)
    if sorted(codes) != list(CODES):
        raise measure.MeasureError(f"a sweep through codes {codes}, not every code once")
    thresholds = np.empty(len(CODES))
    thresholds[list(codes)] = found
    return thresholds


def calibration_code(thresholds):
    """The calibration rule: the first code from 0 upward at which cal_out is high with the pads at rest, that is,
    whose calibration threshold lies below zero. With hyst_en low the front end's loop gain is below one, so
    cal_out rises through its threshold once and the threshold's sign gives its level at rest.

    Returns (code, failure). A failure still returns the code the sweep ends on: 0 when the output is high
    there already, 31 when it never goes high.
    """
    thresholds = measure._vector(thresholds, "thresholds")
    if len(thresholds) != len(CODES):
        raise measure.MeasureError(f"{len(thresholds)} calibration thresholds, expected {len(CODES)}")
    high = np.flatnonzero(thresholds < 0)
    if len(high) == 0:
        return CODES[-1], "never high"
    if high[0] == 0:
        return 0, "high at code 0"
    return int(high[0]), None


def trip_point(time, diff, out, vdd, start, stop, rising):
    """The input difference at the first crossing of vdd/2 by the output between start and stop, or None."""
    time, diff = measure._waveform(time, diff, "diff")
    out = measure._vector(out, "out")
    if len(out) != len(time):
        raise measure.MeasureError(f"out: {len(out)} samples against {len(time)} time points")
    if not start < stop or start < time[0] or stop > time[-1]:
        raise measure.MeasureError(f"trip window {start:.6e} to {stop:.6e} s lies outside the record")
    times = measure.crossings(time, out, vdd / 2, "rise" if rising else "fall")
    times = times[(times >= start) & (times <= stop)]
    if len(times) == 0:
        return None
    return float(np.interp(times[0], time, diff))


def read_ramp(path):
    table = measure.read_table(path, ["diff", "v(outp)"])
    return table["time"], table["diff"], table["v(outp)"]


def midpoint(up, down):
    if up is None or down is None:
        return None
    if not up > down:
        raise measure.MeasureError(f"trip points out of order: up {up * 1e3:.3f} mV is not above down {down * 1e3:.3f} mV")
    return 0.5 * (up + down)


def worst(values):
    """The key and value of largest magnitude; on a tie the first key in sorted order."""
    if not values:
        raise measure.MeasureError("nothing to pick a worst from")
    for key, value in values.items():
        if value is None or not np.isfinite(value):
            raise measure.MeasureError(f"{key}: no value")
    key = max(sorted(values), key=lambda item: abs(values[item]))
    return key, values[key]


def states_exist(levels, vdd):
    """Both trip points exist when the output is low before the up ramp, high at the top and low again after."""
    low_before, high_top, low_after = levels
    return low_before < vdd / 2 < high_top and low_after < vdd / 2


# MISMATCH COPIES
def draw_shifts(seed, count):
    """Threshold shifts in volts for the data and the clock pre-amplifier of one seed."""
    rng = np.random.default_rng(seed)
    return {"data": rng.normal(0.0, SIGMA, count), "clock": rng.normal(0.0, SIGMA, count)}


# DELVTRAND
def check_delvtrand(corner):
    """A threshold shift of +10 mV must move a device's current as 10 mV more gate voltage does."""
    folder = corner["folder"]
    result = folder / "delvtrand.txt"
    lines = [f"* delvtrand check at {corner['name']}", f".include {corner['header']}",
             "Vd d 0 {vdd/2}", "Vg g 0 0.3", "Vg_up g_up 0 0.31",
             "Vplain d_plain 0 {vdd/2}", "Vshift d_shift 0 {vdd/2}", "Vraised d_raised 0 {vdd/2}",
             "Nplain d_plain g 0 0 nmos_slvt l=20n nfin=1",
             "Nshift d_shift g 0 0 nmos_slvt l=20n nfin=1 delvtrand=0.01",
             "Nraised d_raised g_up 0 0 nmos_slvt l=20n nfin=1",
             ".control", "op", f"echo $&i(vplain) $&i(vshift) $&i(vraised) > {result.name}", ".endc", ".end", ""]
    run_deck(folder / "delvtrand.sp", "\n".join(lines), result)
    try:
        plain, shifted, raised = np.loadtxt(result)
    except ValueError as error:
        raise BenchError(f"{result.name}: {error}") from error
    if not abs(shifted - raised) < 0.01 * abs(raised) or not abs(shifted - plain) > 0.05 * abs(plain):
        raise BenchError(f"delvtrand does not reach the device: {plain:.4e}, {shifted:.4e} and {raised:.4e} A")


# DECKS
def preamble(corner, title, subcircuits):
    lines = [f"* {title}", f".include {corner['header']}", f".include {corner['netlist']}"]
    lines += [f".include {path}" for path in subcircuits]
    lines += ["", "* SUPPLY AND BIAS", "Vdd vdd 0 {vdd}", "Xvtt vtt vdd 0 vtt_source", "Xbias vbn vbp vdd 0 bias_source", ""]
    return lines


def preamp_lines(unit, kind, hyst_en):
    # data: two SAFF inputs; clock: the spine's first inverter on outp
    # The clock lane leaves outn on its wire alone. It carries 1 fF here because the time step fails on a node
    # that small at a 10 ps step limit; whether both states are reached does not depend on the load.
    load_p, load_n = ("{2f*cap_scale}", "{2f*cap_scale}") if kind == "data" else ("{1f*cap_scale}", "{1f*cap_scale}")
    return [tie("hen", "hyst_en", hyst_en, "vdd"), tie("en", "en", 1, "vdd"),
            "Xterm padp padn vtt 0 rx_termination",
            f"Xpreamp padp padn {' '.join(CONTROLS)} hyst_en en vbn outp outn cal_out vdd 0 {unit}",
            f"Cload_p outp 0 {load_p}", f"Cload_n outn 0 {load_n}", "Ccal cal_out 0 {0.6f*cap_scale}"]


def calibration_deck(corner, instance, thresholds_file, start=(), nodes_file=None):
    """Every trim code with hyst_en low and hysteresis code 3, the servo holding the calibration threshold."""
    # With every input at DC the 16 synchronized samples of the logic's majority vote are equal, so one
    # operating point a code stands for the vote.
    return preamp_dc.threshold_deck(corner, f"{instance['label']} calibration at {corner['name']}", instance["unit"],
                                    instance["includes"], preamp_dc.GRAY_CODES, thresholds_file, start=start,
                                    nodes_file=nodes_file)


def ramp_schedule(segments, vdd):
    """Breakpoints of the pad difference and the control levels for a list of step segments.

    Each segment sets its codes with the input held low, steps the input to its top and holds it there, then steps
    it back to its low level and holds it again.
    """
    diff = [(0.0, segments[0]["low"])]
    controls = {name: [(0.0, 0.0)] for name in CONTROLS}
    marks = []
    time = 0.0

    def ramp_to(level):
        nonlocal time
        time += abs(level - diff[-1][1]) / SWEEP_RATE
        diff.append((time, level))

    def hold(duration):
        nonlocal time
        time += duration
        diff.append((time, diff[-1][1]))

    for segment in segments:
        ramp_to(segment["low"])
        hold(CONTROL_EDGE)
        bits = {f"trim{bit}": segment["trim"] >> bit & 1 for bit in range(5)}
        bits.update({f"hyst{bit}": segment["hyst"] >> bit & 1 for bit in range(2)})
        for name, bit in bits.items():
            level = bit * vdd
            if controls[name][-1][1] != level:
                controls[name] += [(time, controls[name][-1][1]), (time + CONTROL_EDGE, level)]
        hold(SETTLE)
        mark = {"segment": segment, "low_before": time}
        ramp_to(segment["top"])
        hold(SWEEP_HOLD)
        mark["top"] = time
        ramp_to(segment["low"])
        hold(SWEEP_HOLD)
        mark["low_after"] = time
        marks.append(mark)
    return diff, controls, marks, time


def pwl_text(points, scale=1.0):
    return " ".join(f"{t * 1e12:.4f}p {v * scale:.6f}" for t, v in points)


# Every step starts below the down trip point, with the output low. A start from the operating point with
# hysteresis on has three solutions, so the deck first sets the low state by nodeset, and without it on a retry.
LOW_STATE = ".nodeset v(outp)=0 v(outn)={vdd} v(xpreamp.op)={vdd} v(xpreamp.on)=0"
OPERATING_POINT_FAILURE = "Transient op failed"


def ramp_deck(corner, instance, segments, result_file, max_step, nodeset=True):
    """Pads driven by a floating source of 100 ohm differential impedance, so the common mode stays at vtt."""
    diff, controls, marks, stop = ramp_schedule(segments, corner["vdd"])
    lines = preamble(corner, f"{instance['label']} trip points at {corner['name']}", instance["includes"])
    lines += ["* DIFFERENTIAL DRIVE",
              # the floating source sees its own 100 ohm and the two 50 ohm terminations, so it moves twice the pad difference
              f"Vdrive srcp srcn pwl({pwl_text(diff, 2.0)})",
              "Rlinep srcp padp 50", "Rlinen srcn padn 50", "", "* CONTROLS"]
    lines += [f"V{name} {name}_src 0 pwl({pwl_text(points)})" for name, points in controls.items()]
    lines += [f"R{name} {name}_src {name} 1k" for name in CONTROLS]
    lines += preamp_lines(instance["unit"], instance["kind"], 1)
    # The 1 Tohm shunt on every node lets the operating point converge with hysteresis on, where one seed at
    # typical found none; it draws under 1 pA a node. With the default 100 and 50 Newton iterations one seed at fast
    # found no operating point on any of the four attempts, and with 500 it did.
    lines += [LOW_STATE] if nodeset else []
    lines += ["", ".options rshunt=1e12 itl1=500 itl2=500", ".control",
              f"tran {max_step * 1e12:g}p {stop * 1e12 + 1:.3f}p 0 {max_step * 1e12:g}p",
              "let diff = v(padp) - v(padn)", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {result_file} diff v(outp)", ".endc", ".end", ""]
    return "\n".join(lines), marks, stop


# RUNS
def run_deck(path, text, result, minutes=10):
    path.write_text(text)
    result.unlink(missing_ok=True)
    run_ngspice(path, minutes=minutes)
    if not result.exists():
        raise BenchError(f"{path.name} wrote no {result.name}")


def calibrate(corner, instance, start=(), nodes_file=None):
    folder = corner["folder"]
    result = folder / f"{instance['label']}_calibration.txt"
    run_deck(folder / f"{instance['label']}_calibration.sp", calibration_deck(corner, instance, result.name, start, nodes_file),
             result)
    thresholds = read_thresholds(result, corner["vdd"])
    code, failure = calibration_code(thresholds)
    balance = np.empty(len(CODES))
    balance[list(preamp_dc.GRAY_CODES)] = preamp_dc.balance_points(result, len(CODES))
    instance.update(code=code, failure=failure, thresholds=thresholds, centre=float(balance[code]))
    return instance


def measure_segments(corner, instance, segments, name):
    """Trip points of every segment; a run that stops on a time step is repeated with a shorter step limit."""
    folder = corner["folder"]
    deck = folder / f"{instance['label']}_{name}.sp"
    result = folder / f"{instance['label']}_{name}.txt"
    attempts = [(max_step, True) for max_step in MAX_STEPS] + [(MAX_STEPS[-1], False)]
    for attempt, (max_step, nodeset) in enumerate(attempts):
        text, marks, stop = ramp_deck(corner, instance, segments, result.name, max_step, nodeset)
        try:
            run_deck(deck, text, result)
            break
        except BenchError:
            log = deck.with_suffix(".log")
            text = log.read_text() if log.exists() else ""
            if attempt == len(attempts) - 1 or not ("Timestep too small" in text or OPERATING_POINT_FAILURE in text):
                raise
            instance["shorter_steps"] = instance.get("shorter_steps", 0) + 1
    time, diff, out = read_ramp(result)
    if time[-1] < stop:
        raise BenchError(f"{result.name} stops at {time[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    vdd = corner["vdd"]
    trips = []
    for mark in marks:
        segment = mark["segment"]
        levels = measure.sample(time, out, [mark["low_before"], mark["top"], mark["low_after"]])
        up = trip_point(time, diff, out, vdd, mark["low_before"], mark["top"], True)
        down = trip_point(time, diff, out, vdd, mark["top"], mark["low_after"], False)
        trips.append({"trim": segment["trim"], "hyst": segment["hyst"], "up": up, "down": down,
                      "exists": states_exist(levels, vdd) and up is not None and down is not None})
    return trips


def sweep(trim):
    """Hysteresis code 3 with the input stepped to either end of the range and held, for the existence of both trips."""
    return {"trim": trim, "hyst": WIDEST_HYST, "low": -SWEEP_LIMIT, "top": SWEEP_LIMIT}


def static_trips(corner, instance, settings, name, start=(), nodes_file=None):
    """Static up and down trips of each (trim, hysteresis) setting, None where no walk got through. With nodes_file
    the first deck writes its starting operating point there."""
    folder = corner["folder"]

    def deck_of(part, result, walk, span):
        return preamp_dc.fold_deck(corner, f"{instance['label']} trip points at {corner['name']}", instance["unit"],
                                   instance["includes"], part, result, start=start,
                                   nodes_file=nodes_file if part[0] == settings[0] else None, walk=walk,
                                   centre=instance["centre"], span=span)

    def run(deck_name, text, result):
        run_deck(folder / deck_name, text, folder / result)

    for attempt, span in enumerate(WALK_SPANS):
        try:
            found = preamp_dc.walked_trips(run, partial(deck_of, span=span), settings,
                                           f"{instance['label']}_{name}" + ("_wide" if attempt else ""), folder, span)
            break
        except preamp_dc.FoldAtEnd:
            if attempt == len(WALK_SPANS) - 1:
                raise
            instance["wide_walks"] = instance.get("wide_walks", 0) + 1
    trips = []
    for (trim, hyst), (up, down) in zip(settings, found):
        known = bool(np.isfinite(up) and np.isfinite(down))
        trips.append({"trim": trim, "hyst": hyst, "up": float(up) if known else None,
                      "down": float(down) if known else None})
    return trips


# NOMINAL DEVICE
def characterise_nominal(corner, nominal):
    """Trip points of the nominal device at code 16 and at the ends of the trim range. Its calibration and its first
    trip deck write the operating points that start every seed's."""
    calibrate(corner, nominal, nodes_file=NOMINAL_OPERATING_POINT)
    if nominal["failure"]:
        raise BenchError(f"the nominal pre-amplifier fails calibration ({nominal['failure']})")
    codes = [(MID_CODE, hyst) for hyst in HYST_CODES] + [(CODES[0], WIDEST_HYST), (CODES[-1], WIDEST_HYST)]
    trips = static_trips(corner, nominal, codes, "trips", nodes_file=NOMINAL_FOLD_POINT)
    missing = [trip for trip in trips if trip["up"] is None or trip["down"] is None]
    if missing:
        raise BenchError(f"the nominal pre-amplifier has no trip point at trim code {missing[0]['trim']}, "
                         f"hysteresis code {missing[0]['hyst']}")
    nominal["untrimmed"] = {trip["hyst"]: trip for trip in trips[:len(HYST_CODES)]}
    first, last = (midpoint(trip["up"], trip["down"]) for trip in trips[len(HYST_CODES):])
    nominal["ends"] = (first, last)
    nominal["slope"] = (last - first) / (CODES[-1] - CODES[0])
    return nominal


def check_all_codes(corner, instance):
    trips = measure_segments(corner, instance, [sweep(code) for code in CODES], "all_codes")
    instance["all_codes"] = trips
    return instance


# MISMATCH SEEDS
def seed_trips(corner, instance):
    """Calibration, then the trips at code 16 and at every hysteresis code at the kept code, in one walk."""
    folder = corner["folder"]
    calibrate(corner, instance, preamp_dc.nodesets(folder / NOMINAL_OPERATING_POINT))
    settings = [(MID_CODE, UNTRIMMED_HYST)] + [(instance["code"], hyst) for hyst in HYST_CODES]
    trips = static_trips(corner, instance, settings, "trips", start=preamp_dc.nodesets(folder / NOMINAL_FOLD_POINT))
    instance["untrimmed"] = trips[0]
    instance["trimmed"] = {trip["hyst"]: trip for trip in trips[1:]}
    return instance


def extremes(instances):
    """The pre-amplifiers of most positive and most negative untrimmed midpoint, and any without one."""
    values = {item["label"]: midpoint(item["untrimmed"]["up"], item["untrimmed"]["down"]) for item in instances}
    known = {label: value for label, value in values.items() if value is not None}
    picks = {label for label, value in values.items() if value is None}
    if known:
        picks |= {max(sorted(known), key=lambda label: known[label]), min(sorted(known), key=lambda label: known[label])}
    return [item for item in instances if item["label"] in picks]


def run_offset(corner):
    folder = corner["folder"]
    body = preamp_subcircuit(corner["netlist"].read_text())
    count = len(device_names(body))

    # mismatched copies, one file a seed
    copies = folder / "mismatch"
    copies.mkdir(exist_ok=True)
    instances = []
    for seed in SEEDS:
        shifts = draw_shifts(seed, count)
        path = copies / f"rx_preamp_seed{seed:02d}.sp"
        path.write_text("".join(mismatched_copy(body, f"rx_preamp_seed{seed:02d}_{kind}", shifts[kind]) for kind in KINDS))
        for kind in KINDS:
            instances.append({"label": f"seed{seed:02d}_{kind}", "seed": seed, "kind": kind, "shifts": shifts[kind],
                              "unit": f"rx_preamp_seed{seed:02d}_{kind}", "includes": [path]})
    nominal = {"label": "nominal", "seed": 0, "kind": "data", "unit": "rx_preamp", "includes": []}

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    check_delvtrand(corner)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        # the nominal device first, beside its own sweep of every trim code
        sweep_job = pool.submit(check_all_codes, corner, nominal)
        characterise_nominal(corner, nominal)
        jobs = [pool.submit(seed_trips, corner, instance) for instance in instances]
        sweep_job.result()
        for job in jobs:
            job.result()

        # every trim code again on the seeds of largest offset
        checked = extremes(instances)
        for job in [pool.submit(check_all_codes, corner, instance) for instance in checked]:
            job.result()

    # the model's trim, fitted on the nominal cell, on each seed's own draws
    fit, details = trim_model.fit_trim(corner, jobs=WORKERS)
    model = {instance["label"]: trim_model.trimmed(fit, instance["shifts"] * 1e3) for instance in instances}
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    write_summary(folder / "offset_seeds.csv", instances, model)
    results = figures(nominal, instances, checked, after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime)
    results.update(model_figures(instances, fit, model, results.get("trimmed_mv")))
    results["trim_fit_cpu_s"] = details["cpu_s"]
    return results


def write_summary(path, instances, model):
    rows = [f"seed,kind,trim_code,calibration,untrimmed_h{UNTRIMMED_HYST}_mv,"
            + ",".join(f"trimmed_h{hyst}_mv" for hyst in HYST_CODES) + ",dnl_lsb,model_trim_code,"
            + ",".join(f"model_trimmed_h{hyst}_mv" for hyst in HYST_CODES)]
    for instance in instances:
        values = []
        for trip in [instance["untrimmed"]] + [instance["trimmed"][hyst] for hyst in HYST_CODES]:
            value = midpoint(trip["up"], trip["down"])
            values.append("" if value is None else f"{value * 1e3:.3f}")
        values.append(f"{np.max(np.abs(dnl(instance['thresholds']))):.4f}")
        predicted = model[instance["label"]]
        values += [str(predicted.code)] + [f"{value:.3f}" for value in predicted.mid_mv]
        rows.append(f"{instance['seed']},{instance['kind']},{instance['code']},{instance['failure'] or 'ok'}," + ",".join(values))
    path.write_text("\n".join(rows) + "\n")


# FIGURES
def figures(nominal, instances, checked, cpu):
    mv = 1e3
    missing = 0
    trimmed, untrimmed = {}, {}
    for instance in instances:
        trips = [(trimmed, hyst, instance["trimmed"][hyst]) for hyst in HYST_CODES]
        for store, hyst, trip in trips + [(untrimmed, UNTRIMMED_HYST, instance["untrimmed"])]:
            value = midpoint(trip["up"], trip["down"])
            missing += (trip["up"] is None) + (trip["down"] is None)
            if value is not None:
                store[(instance["kind"], instance["seed"], hyst)] = value
    sweeps = [nominal] + checked
    missing += sum(not trip["exists"] for instance in sweeps for trip in instance["all_codes"])
    failures = [instance for instance in instances if instance["failure"]]
    for instance in failures:
        print(f"calibration failure: seed {instance['seed']} {instance['kind']}, {instance['failure']}")

    results = {"trip_points_missing": missing,
               "trim_codes_checked": sum(len(instance["all_codes"]) for instance in sweeps),
               "calibration_failures": len(failures),
               "trim_step_mv": abs(nominal["slope"]) * mv,
               "nominal_trim_code": nominal["code"]}
    # the nominal device's calibration threshold at the two ends of the trim: the largest offsets of either sign
    # that calibration can cancel
    high, low = trim_range(nominal["thresholds"])
    results.update(trim_range_high_mv=high * mv, trim_range_low_mv=low * mv, trim_range_mv=min(high, -low) * mv)
    for hyst in HYST_CODES:
        trip = nominal["untrimmed"][hyst]
        results[f"nominal_trip_up_h{hyst}_mv"] = trip["up"] * mv
        results[f"nominal_trip_down_h{hyst}_mv"] = trip["down"] * mv

    expected = len(instances) * len(HYST_CODES)
    if len(trimmed) == expected:
        (kind, seed, hyst), value = worst(trimmed)
        code = next(item["code"] for item in instances if item["kind"] == kind and item["seed"] == seed)
        print(f"worst trimmed offset: seed {seed} {kind}, hysteresis code {hyst}, trim code {code}")
        results["trimmed_mv"] = abs(value) * mv
        results["worst_trim_code"] = code
        for name in KINDS:
            results[f"trimmed_{name}_mv"] = abs(worst({key: v for key, v in trimmed.items() if key[0] == name})[1]) * mv
    else:
        print(f"trimmed offset not reported: {expected - len(trimmed)} of {expected} midpoints lack a trip point")
    if len(untrimmed) == len(instances):
        (kind, seed, hyst), value = worst(untrimmed)
        print(f"worst untrimmed offset: seed {seed} {kind}, trim code 16, hysteresis code {hyst}")
        results["untrimmed_mv"] = abs(value) * mv
        for name in KINDS:
            results[f"untrimmed_{name}_mv"] = abs(worst({key: v for key, v in untrimmed.items() if key[0] == name})[1]) * mv
    dnls = {(instance["kind"], instance["seed"], step): value
            for instance in instances for step, value in enumerate(dnl(instance["thresholds"]))}
    (kind, seed, step), value = worst(dnls)
    print(f"largest trim DNL: seed {seed} {kind}, code {step} to {step + 1}")
    results["dnl_lsb"] = abs(value)
    if len(trimmed) == expected:
        modes = {key: mode_difference(instance["thresholds"], instance["code"], trimmed[key])
                 for instance in instances for key in [(instance["kind"], instance["seed"], hyst) for hyst in HYST_CODES]}
        (kind, seed, hyst), value = worst(modes)
        print(f"largest calibration mode difference: seed {seed} {kind}, hysteresis code {hyst}")
        results["mode_difference_mv"] = abs(value) * mv
    codes = [instance["code"] for instance in instances]
    results["trim_code_min"] = min(codes)
    results["trim_code_max"] = max(codes)
    results["shorter_steps"] = sum(instance.get("shorter_steps", 0) for instance in instances + [nominal])
    results["wide_walks"] = sum(instance.get("wide_walks", 0) for instance in instances + [nominal])
    results["cpu_s"] = cpu
    print("trip points checked at every trim code on: nominal, " +
          ", ".join(f"seed {instance['seed']} {instance['kind']}" for instance in checked))
    return results




def model_figures(instances, fit, model, transistors_mv):
    """The model's trimmed offset on each seed's own draws, worst over the same pre-amplifiers and hysteresis codes,
    and its error against the transistors' figure."""
    (kind, seed), hyst, value = trim_model.worst_midpoint(fit, {(instance["kind"], instance["seed"]): instance["shifts"] * 1e3
                                                                for instance in instances})
    print(f"model's worst trimmed offset: seed {seed} {kind}, hysteresis code {hyst}")
    results = {"model_trimmed_mv": abs(value),
               "model_code_mismatches": sum(model[instance["label"]].code != instance["code"] for instance in instances),
               "model_calibration_failures": sum(model[instance["label"]].failure is not None for instance in instances)}
    if transistors_mv is not None:
        results["model_error_pct"] = model_error_pct(abs(value), transistors_mv)
    return results


# TRIM LINEARITY AND CALIBRATION MODE
def dnl(thresholds):
    """Each code step of the calibration threshold against the pre-amplifier's own mean step, less one (LSB)."""
    values = measure._vector(thresholds, "thresholds")
    if len(values) != len(CODES):
        raise measure.MeasureError(f"{len(values)} calibration thresholds, expected {len(CODES)}")
    mean = (values[0] - values[-1]) / (len(values) - 1)
    if not mean > 0:
        raise measure.MeasureError("the calibration threshold does not fall as the trim code rises")
    return (values[:-1] - values[1:]) / mean - 1


def trim_range(thresholds):
    """The calibration threshold at code 0 and at code 31 (V): positive at code 0 and negative at code 31 on a
    trim that can cancel offsets of both signs."""
    values = measure._vector(thresholds, "thresholds")
    if len(values) != len(CODES):
        raise measure.MeasureError(f"{len(values)} calibration thresholds, expected {len(CODES)}")
    if not values[0] > 0 > values[-1]:
        raise measure.MeasureError(f"trim ends at {values[0] * 1e3:.2f} and {values[-1] * 1e3:.2f} mV do not straddle zero")
    return float(values[0]), float(values[-1])


def local_step(thresholds, code):
    """The threshold's step about a code, one-sided at the ends of the range."""
    values = measure._vector(thresholds, "thresholds")
    if len(values) != len(CODES) or code not in CODES:
        raise measure.MeasureError(f"code {code} of {len(values)} calibration thresholds")
    low, high = max(code - 1, CODES[0]), min(code + 1, CODES[-1])
    return (values[low] - values[high]) / (high - low)


def mode_difference(thresholds, code, mid):
    """The calibration threshold at the kept code with the rounding half step taken out, less the hysteresis-on
    midpoint there."""
    if mid is None or not np.isfinite(mid):
        raise measure.MeasureError(f"no midpoint at code {code}")
    return thresholds[code] + 0.5 * local_step(thresholds, code) - mid


def model_error_pct(model, transistors):
    if not (np.isfinite(model) and np.isfinite(transistors) and transistors > 0):
        raise measure.MeasureError(f"model error of {model} against {transistors}")
    return 100 * abs(model - transistors) / transistors


if __name__ == "__main__":
    sys.exit(run_bench("offset", run_offset))
