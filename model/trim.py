import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import preamp_dc  # noqa: E402
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

CODES = np.arange(32)
TRIM_BITS = 5
CODE_BITS = (CODES[:, None] >> np.arange(TRIM_BITS)) & 1  # code x weight of 1, 2, 4, 8 and 16 units
HYST_CODES = (0, 1, 2, 3)
FIT_CODE = 16
# The midpoint's offset from the calibration threshold is walked at these codes and follows a parabola in the code
# between them, within 0.03 mV at typical against a walk of every code. A walk of every code costs four times as
# much and at fast stops at half the codes.
OFFSET_CODES = (8, 12, 16, 20, 24)
DELTA = 3e-3  # V of threshold shift on the one device of a perturbed copy
# Midpoint sensitivities are run for the devices whose calibration sensitivity is at least MID_SELECT, and for the
# output inverters and the feedback pass gates on outp and outn, which carry signal only with hysteresis on. The
# others are the trim switches, the rounding unit, the readout's inverters, the static control logic and the
# hysteresis select switches behind the pass gates: in a run of every device at typical their sensitivities stayed
# below 0.003 in both modes and matched within 0.001, and the select switches' midpoint sensitivity stayed within
# 0.0008 of their calibration one at all three corners, so their midpoint sensitivity is taken equal to the
# calibration one.
MID_SELECT = 0.01
HYSTERESIS_PATH = ("outp", "outn")  # nodes of the output inverters and feedback pass gates
# A copy's midpoint is walked at the two end hysteresis codes and taken on the straight line between them at the
# others. Against walks at every code that line was within 0.0022 of each sensitivity at the three corners, 0.05 mV
# rms of midpoint at 8.5 mV a device, and it halves the copies' walks.
WALKED_HYST = (0, 3)


class TrimError(BenchError):
    pass


@dataclass(frozen=True)
class TrimFit:
    trim_devices: np.ndarray  # weight x switch, positions in netlist order
    trim_weight_mv: np.ndarray  # each weight's step at the calibration threshold
    trim_weight_sensitivity: np.ndarray  # weight x switch, mV of step per mV of threshold shift
    cal_sensitivity: np.ndarray  # a device, mV per mV, trim code 16
    mid_sensitivity: np.ndarray  # hysteresis code x device, mV per mV, trim code 16
    cal_code0_mv: float
    mid_minus_cal_mv: np.ndarray  # hysteresis code x trim code


@dataclass(frozen=True)
class Trimmed:
    code: int
    failure: str | None  # "high at code 0" or "never high"
    cal_mv: np.ndarray  # calibration threshold at every trim code
    mid_mv: np.ndarray  # hysteresis-on midpoint at the kept code, by hysteresis code


# MODEL
def checked_fit(fit):
    """The fit's arrays, their shapes checked against one another."""
    try:
        devices = np.asarray(fit.trim_devices)
        values = {name: np.asarray(getattr(fit, name), dtype=float)
                  for name in ("trim_weight_mv", "trim_weight_sensitivity", "cal_sensitivity", "mid_sensitivity",
                               "cal_code0_mv", "mid_minus_cal_mv")}
    except (AttributeError, TypeError, ValueError) as error:
        raise TrimError(f"trim fit: {error}") from error
    count = values["cal_sensitivity"].shape[0] if values["cal_sensitivity"].ndim == 1 else -1
    shapes = {"trim_weight_mv": (TRIM_BITS,), "trim_weight_sensitivity": devices.shape, "cal_sensitivity": (count,),
              "mid_sensitivity": (len(HYST_CODES), count), "cal_code0_mv": (),
              "mid_minus_cal_mv": (len(HYST_CODES), len(CODES))}
    if devices.ndim != 2 or devices.shape[0] != TRIM_BITS or count < 1:
        raise TrimError(f"trim fit: trim_devices of shape {devices.shape}, cal_sensitivity of shape "
                        f"{values['cal_sensitivity'].shape}")
    for name, shape in shapes.items():
        if values[name].shape != shape:
            raise TrimError(f"trim fit: {name} of shape {values[name].shape}, expected {shape}")
        if not np.all(np.isfinite(values[name])):
            raise TrimError(f"trim fit: {name} is not finite")
    if not np.issubdtype(devices.dtype, np.integer) or devices.min() < 0 or devices.max() >= count:
        raise TrimError(f"trim fit: trim_devices must be device positions below {count}")
    return devices, values


def shift_vector(shifts_mv, count):
    try:
        x = np.asarray(shifts_mv, dtype=float)
    except (TypeError, ValueError) as error:
        raise TrimError(f"threshold shifts: {error}") from error
    if x.shape != (count,):
        raise TrimError(f"{x.size} threshold shifts for {count} devices")
    if not np.all(np.isfinite(x)):
        raise TrimError("threshold shifts are not finite")
    return x


def trimmed(fit, shifts_mv):
    """Calibration and the trimmed midpoints of one pre-amplifier whose transistors carry shifts_mv (mV, netlist
    order), as the logic's rule keeps the first code from 0 upward whose calibration threshold lies below zero."""
    devices, values = checked_fit(fit)
    s_cal, s_mid = values["cal_sensitivity"], values["mid_sensitivity"]
    x = shift_vector(shifts_mv, len(s_cal))
    w, W = values["trim_weight_mv"], values["trim_weight_sensitivity"]
    T_cal0, d = values["cal_code0_mv"], values["mid_minus_cal_mv"]

    # weights at this pre-amplifier's shifts
    W_x = np.sum(W * x[devices], axis=1)

    # s_cal was taken at code 16, where the 16-unit switches already move the threshold; carried back to code 0
    # so that the weight's own term adds them again
    s_cal0 = s_cal.copy()
    np.add.at(s_cal0, devices, CODE_BITS[FIT_CODE][:, None] * W)

    T_cal = T_cal0 - CODE_BITS @ (w + W_x) + s_cal0 @ x
    high = np.flatnonzero(T_cal < 0)
    if len(high) == 0:
        code, failure = int(CODES[-1]), "never high"
    elif high[0] == 0:
        code, failure = 0, "high at code 0"
    else:
        code, failure = int(high[0]), None
    mid = T_cal[code] + d[:, code] + (s_mid - s_cal) @ x
    return Trimmed(code=code, failure=failure, cal_mv=T_cal, mid_mv=mid)


def worst_midpoint(fit, shift_vectors):
    """The key, hysteresis code and midpoint (mV) of largest magnitude over {key: shifts_mv}; on a tie the first
    key in sorted order and the lowest hysteresis code."""
    if not shift_vectors:
        raise TrimError("no pre-amplifiers to pick a worst from")
    found = None
    for key in sorted(shift_vectors):
        mid = trimmed(fit, shift_vectors[key]).mid_mv
        hyst = int(np.argmax(np.abs(mid)))
        if found is None or abs(mid[hyst]) > abs(found[2]):
            found = (key, HYST_CODES[hyst], float(mid[hyst]))
    return found


# NETLIST
def switch_devices(body, names):
    """Positions of each weight's switch transistors: gated by trimK or trimbK, with a channel end on a node that
    a resistor reaches."""
    resistor_nodes = {node for line in body[1:-1] if line.strip()[:1].lower() == "r" for node in line.split()[1:3]}
    switches = []
    for bit in range(TRIM_BITS):
        gates = {f"trim{bit}", f"trimb{bit}"}
        found = []
        for line in body[1:-1]:
            fields = line.split()
            if fields and fields[0][:1].lower() == "n" and fields[2] in gates \
                    and {fields[1], fields[3]} & resistor_nodes:
                found.append(names.index(fields[0]))
        switches.append(found)
    if len({len(found) for found in switches}) != 1 or not switches[0]:
        raise TrimError(f"trim switches of each weight: {[len(found) for found in switches]}, expected the same "
                        "number on every weight")
    return np.array(switches)


def on_hysteresis_path(body, names):
    """Positions of the transistors with a channel end on a node that carries signal only with hysteresis on."""
    positions = []
    for line in body[1:-1]:
        fields = line.split()
        if fields and fields[0][:1].lower() == "n" and {fields[1], fields[3]} & set(HYSTERESIS_PATH):
            positions.append(names.index(fields[0]))
    return positions


# RUNS
class Runner:
    """Decks of one fit in the corner's folder, named trim_*, with each process's own CPU time."""

    def __init__(self, corner, jobs):
        self.folder = Path(corner["folder"])
        self.jobs = jobs
        self.copies = self.folder / "trim_copies"
        self.copies.mkdir(parents=True, exist_ok=True)
        self.decks = []

    def run(self, deck_name, text, result):
        deck = self.folder / deck_name
        deck.write_text(text)
        (self.folder / result).unlink(missing_ok=True)
        spice.run_ngspice(deck, minutes=10)
        self.decks.append(deck.name)
        if not (self.folder / result).exists():
            raise BenchError(f"{deck.name} wrote no {result}")
        return self.folder / result

    def cpu(self):
        return sum(spice.CPU_SECONDS.get(name, 0.0) for name in self.decks)

    def each(self, function, items):
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            return list(pool.map(function, items))


def read_thresholds(path, count, vdd):
    table = preamp_dc.read_sweep(path, ["v-sweep", "diff", "v(cal_out)"])
    return preamp_dc.thresholds(table["diff"], table["v(cal_out)"], count, vdd)


def offset_curve(codes, offsets):
    """The midpoint's offset from the threshold at every code, from a parabola through the walked codes that got
    through; a constant from one code."""
    codes, offsets = np.asarray(codes, dtype=float), np.asarray(offsets, dtype=float)
    known = np.isfinite(offsets)
    if not np.any(known):
        raise TrimError("no walked code to give the midpoint's offset")
    degree = min(2, np.count_nonzero(known) - 1)
    return np.polyval(np.polyfit(codes[known], offsets[known], degree), CODES)


def midpoint_sensitivities(ends, cal):
    """A copy's midpoint sensitivity at every hysteresis code, on the line through its walks at WALKED_HYST; a walk
    that no retry got through counts as the calibration sensitivity cal."""
    ends = np.asarray(ends, dtype=float)
    if ends.shape != (len(WALKED_HYST),):
        raise TrimError(f"{ends.size} walked midpoints, expected {len(WALKED_HYST)}")
    return np.interp(HYST_CODES, WALKED_HYST, np.where(np.isnan(ends), cal, ends))


def centred_pair(thresholds, bit):
    """The two codes that differ in one bit only and whose thresholds lie most evenly about zero."""
    step = 1 << bit
    lows = [code for code in CODES if not code & step]
    low = min(lows, key=lambda code: (abs(thresholds[code] + thresholds[code + step]), code))
    return int(low), int(low + step)


# FIT
def fit_trim(corner, jobs=4, every_device=False, nominal=None):
    """The trim fitted at the corner from DC runs of the rx_preamp block and its perturbed copies, on the nominal runs
    of nominal_runs when given. Prints the CPU seconds of its ngspice runs."""
    try:
        return fit_runs(corner, jobs, every_device, nominal or nominal_runs(corner, jobs))
    except TrimError:
        raise
    except BenchError as error:
        raise TrimError(str(error)) from error


@dataclass(frozen=True)
class Nominal:
    thresholds: np.ndarray  # V, calibration threshold at every trim code
    walked: tuple  # trim codes of the walks, FIT_CODE first
    trips: np.ndarray  # V, hysteresis code x walked code x (up, down), NaN where no walk got through
    decks: tuple  # names of the decks run
    cpu_s: float

    def trip_points(self, hyst):
        """(up, down) trip points in V at FIT_CODE and the hysteresis code."""
        return self.trips[HYST_CODES.index(hyst), 0]


def nominal_runs(corner, jobs=4):
    """Calibration thresholds of the nominal rx_preamp at every code, and its trip points at the walked codes and
    every hysteresis code. The operating points at FIT_CODE are written for the shifted copies to start from."""
    try:
        return nominal_decks(corner, jobs)
    except TrimError:
        raise
    except BenchError as error:
        raise TrimError(str(error)) from error


def nominal_decks(corner, jobs):
    runner = Runner(corner, jobs)
    vdd = corner["vdd"]
    title = f"rx_preamp trim fit at {corner['name']}"

    # code 16 first, so that its operating points start every shifted copy
    order = [FIT_CODE] + [code for code in preamp_dc.GRAY_CODES if code != FIT_CODE]
    walked = [FIT_CODE] + [code for code in OFFSET_CODES if code != FIT_CODE]

    def nominal_run(hyst):
        if hyst is None:
            path = runner.run("trim_nominal_thresholds.sp",
                              preamp_dc.threshold_deck(corner, f"{title}: nominal thresholds", "rx_preamp", [], order,
                                                       "trim_nominal_thresholds.txt",
                                                       nodes_file="trim_nominal_cal_op.txt"),
                              "trim_nominal_thresholds.txt")
            return read_thresholds(path, len(order), vdd)

        def deck_of(settings, result, walk):
            nodes = "trim_nominal_fold_op.txt" if settings[0] == (FIT_CODE, HYST_CODES[0]) else None
            return preamp_dc.fold_deck(corner, f"{title}: nominal trip points, hysteresis code {hyst}", "rx_preamp",
                                       [], settings, result, nodes_file=nodes, walk=walk)

        return preamp_dc.walked_trips(runner.run, deck_of, [(code, hyst) for code in walked],
                                      f"trim_nominal_folds_h{hyst}", runner.folder)

    runs = runner.each(nominal_run, [None] + list(HYST_CODES))
    thresholds = np.empty(len(CODES))
    thresholds[order] = runs[0]
    trips = np.array(runs[1:])
    if np.any(np.isnan(trips[:, 0])):
        raise TrimError(f"no walk got through the nominal trip points at code {FIT_CODE}")
    return Nominal(thresholds=thresholds, walked=tuple(walked), trips=trips, decks=tuple(runner.decks),
                   cpu_s=runner.cpu())


def fit_runs(corner, jobs, every_device, nominal_fit):
    runner = Runner(corner, jobs)
    body = preamp_dc.preamp_subcircuit(Path(corner["netlist"]).read_text())
    names = preamp_dc.device_names(body)
    switches = switch_devices(body, names)
    title = f"rx_preamp trim fit at {corner['name']}"
    vdd = corner["vdd"]
    nominal, walked = nominal_fit.thresholds, list(nominal_fit.walked)
    walked_mid = nominal_fit.trips.mean(axis=2)
    missing = int(np.count_nonzero(np.isnan(walked_mid)))
    mid_minus_cal = np.array([offset_curve(walked, row - nominal[walked]) for row in walked_mid])
    nominal_mid16 = walked_mid[:, 0]
    cal_start = preamp_dc.nodesets(runner.folder / "trim_nominal_cal_op.txt")
    fold_start = preamp_dc.nodesets(runner.folder / "trim_nominal_fold_op.txt")

    # Weights come from pairs of codes centred on zero, where calibration lands, and code 0 from the straight line
    # through code 16. The threshold curves by up to 0.6 mV at the ends of the range, so code 0's own threshold
    # would put every code near zero off by that much.
    pairs = [centred_pair(nominal, bit) for bit in range(TRIM_BITS)]
    weights = np.array([nominal[low] - nominal[high] for low, high in pairs])
    cal_code0 = nominal[FIT_CODE] + CODE_BITS[FIT_CODE] @ weights

    def copy(index):
        shifts = np.zeros(len(names))
        shifts[index] = DELTA
        unit = f"rx_preamp_trim_{names[index].lower()}"
        path = runner.copies / f"{unit}.sp"
        path.write_text(preamp_dc.mismatched_copy(body, unit, shifts))
        return unit, [path]

    # calibration thresholds of every shifted copy at code 16, and for a switch its own weight
    def first_pass(index):
        unit, includes = copy(index)
        bit = next((bit for bit in range(TRIM_BITS) if index in switches[bit]), None)
        codes = [FIT_CODE] + (list(pairs[bit]) if bit is not None else [])
        result = f"trim_{unit}_thresholds.txt"
        path = runner.run(f"trim_{unit}_thresholds.sp",
                          preamp_dc.threshold_deck(corner, f"{title}: {names[index]} shifted", unit, includes, codes,
                                                   result, start=cal_start), result)
        found = read_thresholds(path, len(codes), vdd)
        weight = found[1] - found[2] if bit is not None else None
        return found[0], weight

    firsts = runner.each(first_pass, range(len(names)))
    cal_sensitivity = np.array([(found - nominal[FIT_CODE]) / DELTA for found, _ in firsts])
    weight_sensitivity = np.array([[(firsts[index][1] - weights[bit]) / DELTA for index in switches[bit]]
                                   for bit in range(TRIM_BITS)])

    # hysteresis-on midpoints of the copies that can move them
    selected = sorted(set(np.flatnonzero(np.abs(cal_sensitivity) >= MID_SELECT)) | set(on_hysteresis_path(body, names)))
    if every_device:
        selected = list(range(len(names)))

    def second_pass(index):
        unit, includes = copy(index)

        def deck_of(settings, result, walk):
            return preamp_dc.fold_deck(corner, f"{title}: {names[index]} shifted", unit, includes, settings, result,
                                       start=fold_start, walk=walk)

        found = preamp_dc.walked_midpoints(runner.run, deck_of, [(FIT_CODE, hyst) for hyst in WALKED_HYST],
                                           f"trim_{unit}_folds", runner.folder)
        return (found - nominal_mid16[list(WALKED_HYST)]) / DELTA

    # a copy whose walk stopped keeps the calibration sensitivity at that hysteresis code
    mid_sensitivity = np.tile(cal_sensitivity, (len(HYST_CODES), 1))
    for index, ends in zip(selected, runner.each(second_pass, selected)):
        missing += int(np.count_nonzero(np.isnan(ends)))
        mid_sensitivity[:, index] = midpoint_sensitivities(ends, cal_sensitivity[index])

    details = {"names": names, "pairs": pairs, "selected": selected, "nominal_mv": nominal * 1e3,
               "walked_mid_mv": walked_mid * 1e3, "decks": len(runner.decks) + len(nominal_fit.decks),
               "cpu_s": runner.cpu() + nominal_fit.cpu_s, "walks_missing": missing}
    fit = TrimFit(trim_devices=switches, trim_weight_mv=weights * 1e3, trim_weight_sensitivity=weight_sensitivity,
                  cal_sensitivity=cal_sensitivity, mid_sensitivity=mid_sensitivity, cal_code0_mv=float(cal_code0 * 1e3),
                  mid_minus_cal_mv=mid_minus_cal * 1e3)
    print(f"trim fit at {corner['name']}: {details['cpu_s']:.1f} CPU seconds, {details['decks']} decks, "
          f"midpoints of {len(selected)} of {len(names)} devices, {missing} walks that no retry got through",
          flush=True)
    return fit, details


# PARAMETER GROUP
def group_fields(fit):
    return {"trim_devices": fit.trim_devices.tolist(),
            "trim_weight_mv": [round(float(value), 4) for value in fit.trim_weight_mv],
            "trim_weight_sensitivity": [[round(float(value), 5) for value in row] for row in fit.trim_weight_sensitivity],
            "cal_sensitivity": [round(float(value), 5) for value in fit.cal_sensitivity],
            "mid_sensitivity": [[round(float(value), 5) for value in row] for row in fit.mid_sensitivity],
            "cal_code0_mv": round(fit.cal_code0_mv, 4),
            "mid_minus_cal_mv": [[round(float(value), 4) for value in row] for row in fit.mid_minus_cal_mv]}


def main():
    parser = argparse.ArgumentParser(description="Fit the pre-amplifier's trim at one corner of the specification "
                                                 "and print it.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--jobs", type=int, default=4, help="ngspice processes at once")
    parser.add_argument("--every-device", action="store_true", help="midpoint sensitivities of every device, for "
                                                                     "checking which ones the fit may skip")
    arguments = parser.parse_args()
    sys.path.insert(0, str(ROOT / "model"))
    from fit import FitError, development_corner
    try:
        fit, details = fit_trim(development_corner(arguments.corner), arguments.jobs, arguments.every_device)
    except (FitError, TrimError, BenchError, measure.MeasureError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"weights {np.round(fit.trim_weight_mv, 3)} mV from pairs {details['pairs']}")
    print(f"code 0 threshold {fit.cal_code0_mv:.3f} mV (measured {details['nominal_mv'][0]:.3f} mV)")
    print(f"midpoint minus threshold at codes 0, 8, 16, 24, 31:\n{np.round(fit.mid_minus_cal_mv[:, ::8], 3)} mV")
    order = np.argsort(-np.abs(fit.cal_sensitivity))
    for index in order:
        print(f"{details['names'][index]:8s} cal {fit.cal_sensitivity[index]:+.4f}  mid "
              + " ".join(f"{value:+.4f}" for value in fit.mid_sensitivity[:, index])
              + ("" if index in details["selected"] else "  skipped"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
