import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from spice import BenchError  # noqa: E402

CODES = tuple(range(32))
# Codes in Gray order change one weight at a time. Counting up moves up to five at once, and at typical half the
# seeds then fell back on gmin stepping at every second code, 30 CPU seconds a sweep.
GRAY_CODES = tuple(code ^ (code >> 1) for code in CODES)
TRIM_BITS = 5
CONTROLS = ("trim0", "trim1", "trim2", "trim3", "trim4", "hyst0", "hyst1")
CALIBRATION_HYST = 3  # the logic holds the highest hysteresis code in calibration

# SERVO
# The pads are driven by a servo rather than a swept source. In calibration it holds cal_out at vdd/2, so every
# point of the sweep sits on the calibration threshold. With hysteresis on it holds a - b at a swept target, which
# walks the S-shaped transfer through its unstable middle, and each trip point is an extreme of the input along
# it. Both are single valued, so no window has to be guessed and no state has to be set up before a sweep.
SERVO_DRIVE = 0.4  # V between the sources, twice the largest pad difference
SERVO_GAIN = 2500.0  # per V of cal_out
FOLD_GAIN = 2500.0  # per V of a - b
# Controls change over CODE_RAMP sweep points, nearly all of them between 35 and 75 % of the supply, where the
# control inverters and the trim switches turn. With 8 evenly spaced points about half the seeds at typical fell back
# on gmin stepping at every second code, which costs as much as 500 points, and with 16 shaped points one seed at
# fast found no operating point at all.
CODE_RAMP = 32
CODE_POINTS = CODE_RAMP + 4
RAMP_SHAPE = ((0.0, 0.0), (0.05, 0.35), (0.95, 0.75), (1.0, 1.0))  # (share of the ramp's points, share of the swing)
FOLD_SPAN = 0.04  # V of a - b either side of the walk's centre, more than twice the nominal trip points' own
MAX_TURNS = 4  # turning points of a walk: two folds, and two more about a third branch
# Walks of a fold deck as (a - b step, options), coarse first. At fast a walk stopped on points where Newton, gmin and
# source stepping all failed with a 1 Tohm shunt on every node, on most of the mismatch run's pre-amplifiers; a
# 1 Gohm shunt, under 1 nA a node, got them through, and moves a trip point by under 0.01 mV (the trim unit is
# 0.6 uA). A walk that still stops is repeated one setting a deck, finer, and last without the shunt.
FOLD_WALKS = ((2e-3, ".options rshunt=1e9"), (1e-3, ".options rshunt=1e9 itl2=400"), (5e-4, ".options itl2=400"))
DC_OPTIONS = ".options rshunt=1e12"
HOLD_TOLERANCE = 5e-3  # cal_out within this of vdd/2 where a threshold is read


class FoldAtEnd(measure.MeasureError):
    """A trip point at the end of a walk: the walk was too short to show it."""


# MISMATCH COPIES
def preamp_subcircuit(netlist_text):
    lines = netlist_text.replace("\n+", " ").split("\n")
    start = [k for k, line in enumerate(lines) if re.match(r"\s*\.subckt\s+rx_preamp\s", line, re.I)]
    if len(start) != 1:
        raise BenchError(f"the netlist holds {len(start)} rx_preamp subcircuits, expected 1")
    end = next((k for k in range(start[0], len(lines)) if re.match(r"\s*\.ends\b", lines[k], re.I)), None)
    if end is None:
        raise BenchError("the rx_preamp subcircuit has no .ends")
    body = lines[start[0]:end + 1]
    if not any(line.strip()[:1].lower() == "n" for line in body[1:-1]):
        raise BenchError("the rx_preamp subcircuit holds no transistor")
    return body


def device_names(body):
    return [line.split()[0] for line in body[1:-1] if line.strip()[:1].lower() == "n"]


def mismatched_copy(body, name, shifts):
    devices = [k for k, line in enumerate(body) if 0 < k < len(body) - 1 and line.strip()[:1].lower() == "n"]
    if len(devices) != len(shifts):
        raise BenchError(f"{len(shifts)} shifts for {len(devices)} transistors")
    lines = list(body)
    lines[0] = re.sub(r"(\.subckt\s+)rx_preamp\b", rf"\g<1>{name}", lines[0], flags=re.I)
    for k, shift in zip(devices, shifts):
        if re.search(r"\bdelvtrand\s*=", lines[k], re.I):
            raise BenchError(f"{lines[k].split()[0]} already carries a delvtrand")
        # a shift written after an inline comment would be read as part of it
        device = re.sub(r"\s+[$;].*$", "", lines[k].rstrip())
        lines[k] = f"{device} delvtrand={shift:.7f}"
    return "\n".join(lines) + "\n"


# DECKS
def control_levels(trim, hyst):
    levels = {f"trim{bit}": trim >> bit & 1 for bit in range(TRIM_BITS)}
    levels.update({f"hyst{bit}": hyst >> bit & 1 for bit in range(2)})
    return levels


def stepped_controls(settings, points, vdd):
    """One B source a control, following a list of (trim, hyst) settings that each hold for points sweep steps
    and change over CODE_RAMP steps at the start of the next."""
    lines = []
    for name in CONTROLS:
        levels = [control_levels(*setting)[name] * vdd for setting in settings]
        if len(set(levels)) == 1:
            lines.append(f"V{name} {name} 0 {levels[0]:g}")
            continue
        corners = [(0, levels[0])]
        for index, level in enumerate(levels[1:], start=1):
            before = corners[-1][1]
            if level != before:
                start = index * points
                corners += [(start + CODE_RAMP * step, before + (level - before) * share) for step, share in RAMP_SHAPE]
        corners.append((len(levels) * points, corners[-1][1]))
        table = ", ".join(f"{step:g}, {level:g}" for step, level in corners)
        lines.append(f"B{name} {name} 0 V = pwl(v(step), {table})")
    return lines


def dc_circuit(corner, title, unit, includes, hyst_en):
    lines = [f"* {title}", f".include {corner['header']}", f".include {corner['netlist']}"]
    lines += [f".include {path}" for path in includes]
    lines += ["", "* SUPPLY AND BIAS", "Vdd vdd 0 {vdd}", "Xvtt vtt vdd 0 vtt_source",
              "Xbias vbn vbp vdd 0 bias_source", "",
              "* PRE-AMPLIFIER", f"Vhyst_en hyst_en 0 {corner['vdd'] if hyst_en else 0:g}", f"Ven en 0 {corner['vdd']:g}",
              "Xterm padp padn vtt 0 rx_termination",
              f"Xpreamp padp padn {' '.join(CONTROLS)} hyst_en en vbn outp outn cal_out vdd 0 {unit}",
              "Cload_p outp 0 {2f*cap_scale}", "Cload_n outn 0 {2f*cap_scale}", "Ccal cal_out 0 {0.6f*cap_scale}",
              "", "* SERVO", "Rlinep srcp padp 50", "Rlinen srcn padn 50"]
    return lines


def analysis(steps, result_file, columns, nodes_file=None, options=DC_OPTIONS):
    """One DC sweep of the step source. With nodes_file the operating point at the sweep's start is written there
    first, for the nodesets of decks that start from the same setting."""
    lines = ["", options, ".control", "set wr_singlescale", "set wr_vecnames"]
    if nodes_file:
        lines += ["op", "set width=200", f"print all > {nodes_file}", "destroy all"]
    return lines + [f"dc vstep 0 {steps - 1} 1", "let diff = v(padp) - v(padn)",
                    "let abdiff = v(xpreamp.a) - v(xpreamp.b)",
                    f"wrdata {result_file} {' '.join(columns)}", ".endc", ".end", ""]


def nodesets(path):
    """.nodeset lines from an operating point written by print all. A deck whose circuit differs a little from the
    one written starts Newton there and needs no gmin stepping, which costs 20 times a sweep point."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*([A-Za-z0-9_.]+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            lines.append(f".nodeset v({match.group(1)})={value:.9g}")
    if not lines:
        raise measure.MeasureError(f"{path}: no node voltages")
    return lines


def threshold_deck(corner, title, unit, includes, codes, result_file, start=(), nodes_file=None):
    """Calibration thresholds at each trim code of a list, hyst_en low and hysteresis code 3 held. start holds
    .nodeset lines for the first code."""
    if not codes:
        raise BenchError("a threshold deck needs at least one trim code")
    settings = [(code, CALIBRATION_HYST) for code in codes]
    steps = len(codes) * CODE_POINTS
    lines = dc_circuit(corner, title, unit, includes, hyst_en=False)
    lines += [f"Bservo srcp srcn V = {SERVO_DRIVE:g}*tanh({SERVO_GAIN:g}*({corner['vdd'] / 2:g} - v(cal_out)))",
              "Vstep step 0 0", "", "* CONTROLS"]
    lines += stepped_controls(settings, CODE_POINTS, corner["vdd"]) + list(start)
    lines += analysis(steps, result_file, ["diff", "v(cal_out)", "abdiff"], nodes_file)
    return "\n".join(lines)


def settled(values, count):
    """The last settled point of each code of a threshold deck's sweep."""
    values = measure._vector(values, "sweep")
    if len(values) != count * CODE_POINTS:
        raise measure.MeasureError(f"{len(values)} sweep points for {count} codes of {CODE_POINTS}")
    return values[np.arange(1, count + 1) * CODE_POINTS - 1]


def fold_points(step, span=FOLD_SPAN):
    return int(round(2 * span / step)) + 1


def fold_target_corners(count, step, centre=0.0, span=FOLD_SPAN):
    """a - b along the sweep as pwl corners: each setting's segment holds its start for CODE_RAMP points while the
    controls change, then crosses the span about centre, the next segment in the other direction."""
    points = CODE_RAMP + fold_points(step, span)
    corners = []
    for index in range(count):
        start, stop = (centre - span, centre + span) if index % 2 == 0 else (centre + span, centre - span)
        first = index * points
        corners += [(first, start), (first + CODE_RAMP, start), (first + points - 1, stop)]
    return corners, count * points


def fold_deck(corner, title, unit, includes, settings, result_file, start=(), nodes_file=None, walk=FOLD_WALKS[0],
              centre=0.0, span=FOLD_SPAN):
    """The hysteresis-on transfer at each (trim, hysteresis) setting of a list, walked by the a - b servo over span
    either side of centre. start holds .nodeset lines for the first point."""
    if not settings:
        raise BenchError("a fold deck needs at least one setting")
    step, options = walk
    corners, steps = fold_target_corners(len(settings), step, centre, span)
    table = ", ".join(f"{point}, {target:g}" for point, target in corners)
    lines = dc_circuit(corner, title, unit, includes, hyst_en=True)
    lines += [f"Btarget target 0 V = pwl(v(step), {table})",
              f"Bservo srcp srcn V = {SERVO_DRIVE:g}*tanh({FOLD_GAIN:g}*(v(xpreamp.a) - v(xpreamp.b) - v(target)))",
              "Vstep step 0 0", "", "* CONTROLS"]
    lines += stepped_controls(settings, CODE_RAMP + fold_points(step, span), corner["vdd"]) + list(start)
    lines += analysis(steps, result_file, ["diff", "v(target)", "v(outp)"], nodes_file, options)
    return "\n".join(lines)


def walked_midpoints(run, deck_of, settings, name, folder, span=FOLD_SPAN):
    """Midpoints of each setting, NaN where no walk got through (see walked_trips)."""
    return walked_trips(run, deck_of, settings, name, folder, span).mean(axis=1)


def walked_trips(run, deck_of, settings, name, folder, span=FOLD_SPAN):
    """Up and down trip points of each setting, one row a setting, NaN where no walk got through. deck_of(settings,
    result_file, walk) gives a deck's text for walks of the given span and run(deck_name, text, result_file) runs it
    in folder, raising BenchError when ngspice stops. The settings a stopped deck finished are kept, the one it
    stopped on is run alone with each finer walk in turn, and the rest go on in a deck of their own."""
    trips = np.full((len(settings), 2), np.nan)
    first, part = 0, 0
    while first < len(settings):
        result = f"{name}_part{part}.txt"
        step = FOLD_WALKS[0][0]
        try:
            run(f"{name}_part{part}.sp", deck_of(settings[first:], result, FOLD_WALKS[0]), result)
            trips[first:] = fold_trip_pairs(Path(folder) / result, len(settings) - first, step, span=span)
            break
        except BenchError:
            done = finished_settings(Path(folder) / result, step, span)
        if done:
            trips[first:first + done] = fold_trip_pairs(Path(folder) / result, done, step, stopped=True, span=span)
        stopped = first + done
        for attempt, walk in enumerate(FOLD_WALKS[1:], start=1):
            alone = f"{name}_setting{stopped}_walk{attempt}"
            try:
                run(f"{alone}.sp", deck_of([settings[stopped]], f"{alone}.txt", walk), f"{alone}.txt")
            except BenchError:
                continue
            trips[stopped] = fold_trip_pairs(Path(folder) / f"{alone}.txt", 1, walk[0], span=span)[0]
            break
        first, part = stopped + 1, part + 1
    return trips


def finished_settings(path, step, span=FOLD_SPAN):
    """Settings that a stopped fold deck walked to the end before it stopped."""
    try:
        table = read_sweep(path, ["v-sweep", "diff", "v(target)"])
    except measure.MeasureError:
        return 0
    return max(len(table["diff"]) - 1, 0) // (CODE_RAMP + fold_points(step, span))


# RESULTS
def read_sweep(path, columns):
    """Columns of a DC sweep's wrdata file, by name, with the sweep first."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise measure.MeasureError(f"{path}: cannot be read ({error})") from error
    if len(lines) < 2:
        raise measure.MeasureError(f"{path}: no data rows")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in columns if name.lower() not in header]
    if missing:
        raise measure.MeasureError(f"{path}: no column {', '.join(missing)} in header ({' '.join(lines[0])})")
    if any(len(row) != len(header) for row in lines[1:]):
        raise measure.MeasureError(f"{path}: rows of unequal length")
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise measure.MeasureError(f"{path}: {error}") from error
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: contains NaN or infinity")
    if not np.array_equal(data[:, 0], np.arange(len(data))):
        raise measure.MeasureError(f"{path}: the sweep is not 0, 1, 2 and so on")
    return {name: data[:, header.index(name.lower())] for name in columns}


def thresholds(diff, cal_out, count, vdd):
    """The pad difference at the last settled point of each code; the servo must hold cal_out there."""
    diff, cal_out = settled(diff, count), settled(cal_out, count)
    off = np.flatnonzero(np.abs(cal_out - vdd / 2) > HOLD_TOLERANCE)
    if len(off):
        raise measure.MeasureError(f"the servo lost cal_out at code position {off[0]} ({cal_out[off[0]]:.3f} V), "
                                   "a threshold beyond the servo's range")
    return diff


def extreme(target, level, index, sign):
    """The largest of sign * level between a sample's neighbours, on a quartic through the sample and two on each
    side. A parabola through three points is 10 uV off at the 2 mV step, the quartic within 1.5 uV."""
    window = slice(index - 2, index + 3)
    offsets = target[window] - target[index]
    if len(offsets) != 5:
        raise FoldAtEnd("fold walk: a trip point lies within two points of the end of the a - b span")
    poly = np.polyfit(offsets, sign * level[window], 4)
    low, high = offsets[1], offsets[3]
    roots = np.roots(np.polyder(poly))
    candidates = [low, 0.0, high] + [root.real for root in roots if abs(root.imag) < 1e-12 and low < root.real < high]
    return float(sign * max(np.polyval(poly, candidates)))


def fold_trips(target, diff):
    """Up and down trip points of one hysteresis code from the input along the a - b walk.

    On both stable branches the input falls as a - b rises, and between them it rises. The up trip is the input's
    largest turning value, where the branch of low outp (high a - b) ends, and the down trip its smallest turning
    value at lower a - b, where the other ends. A mismatched copy can hold a third stable branch between them, near
    a = b, which a ramp from either side never reaches, so the walk may turn four times. The ends of the walk are no
    trip points: away from balance the front end's gain falls to about 2, and at 100 mV of a - b the walk's far end
    can stand above the up trip. A walk that turns more than four times is no such curve and fails.
    """
    target, diff = measure._vector(target, "target"), measure._vector(diff, "diff")
    if len(target) != len(diff) or len(target) < 5:
        raise measure.MeasureError(f"fold walk: {len(target)} targets against {len(diff)} inputs")
    order = np.argsort(target, kind="stable")
    target, diff = target[order], diff[order]
    if np.any(np.diff(target) <= 0):
        raise measure.MeasureError("fold walk: targets repeat")
    inner = np.arange(1, len(diff) - 1)
    maxima = inner[(diff[inner] >= diff[inner - 1]) & (diff[inner] > diff[inner + 1])]
    minima = inner[(diff[inner] <= diff[inner - 1]) & (diff[inner] < diff[inner + 1])]
    if len(maxima) + len(minima) > MAX_TURNS:
        raise measure.MeasureError(f"fold walk: the input turns {len(maxima) + len(minima)} times, more than {MAX_TURNS}")
    if len(maxima) == 0:
        raise measure.MeasureError("fold walk: no hysteresis within the a - b span")
    up_index = int(maxima[np.argmax(diff[maxima])])
    minima = minima[minima < up_index]
    if len(minima) == 0:
        raise measure.MeasureError("fold walk: no hysteresis within the a - b span")
    down_index = int(minima[np.argmin(diff[minima])])
    return extreme(target, diff, up_index, 1), extreme(target, diff, down_index, -1)


def fold_segments(table, count, step, span=FOLD_SPAN):
    """Each setting's (target, diff) from a fold deck's sweep, the control ramps left out."""
    points = CODE_RAMP + fold_points(step, span)
    if len(table["diff"]) != count * points:
        raise measure.MeasureError(f"{len(table['diff'])} sweep points for {count} settings of {points}")
    segments = []
    for index in range(count):
        part = slice(index * points + CODE_RAMP, (index + 1) * points)
        segments.append((table["v(target)"][part], table["diff"][part]))
    return segments


def fold_trip_pairs(path, count, step, stopped=False, span=FOLD_SPAN):
    """(up, down) trip points of each setting of a fold deck's result file, or with stopped of the first count
    settings of a deck that stopped."""
    table = read_sweep(path, ["v-sweep", "diff", "v(target)"])
    if stopped:
        points = count * (CODE_RAMP + fold_points(step, span))
        table = {name: values[:points] for name, values in table.items()}
    pairs = [fold_trips(target, diff) for target, diff in fold_segments(table, count, step, span)]
    return np.array(pairs).reshape(count, 2)


def fold_midpoints(path, count, step, stopped=False, span=FOLD_SPAN):
    """Midpoints of each setting of a fold deck's result file (see fold_trip_pairs)."""
    return fold_trip_pairs(path, count, step, stopped, span).mean(axis=1)


def balance_points(path, count):
    """a - b at the last settled point of each code of a threshold deck's sweep, where the comparison stage sits at
    its balance: the middle of the S-shaped transfer that a fold deck walks."""
    table = read_sweep(path, ["v-sweep", "abdiff"])
    return settled(table["abdiff"], count)
