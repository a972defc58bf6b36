import argparse
import datetime
import json
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from codes import SLEW_CODE  # noqa: E402
from spice import UI, bit_source, pwl, tie  # noqa: E402

BUILD = ROOT / "build" / "characterise"
OUTPUT = ROOT / "model" / "parameters.toml"
LIMITS = ROOT / "signoff" / "pawpulselane.limits.toml"
PDK = Path("/opt/pdk/asap7/models")
PROCESS_FILE = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

SLEW_CODES = range(4)
CURSORS = np.arange(-1, 9)  # pulse samples at the peak and whole UIs around it
SHAPE_PS = np.arange(-48.0, 208.0, 8.0)
PREAMP_PEAK = {"typical": 0.158, "slow": 0.130, "fast": 0.198}  # the deck's own single-bit peak setting
PEAK_FACTORS = (1.0, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 1.35)
ROUTING_SKEW_PS = 5.0
NOISE_MV_RMS = 1.0
JITTER_PS_RMS = 0.7
CAL_NOISE_MV_RMS = 1.0
WIRE_PS = 0.1  # one 0.15 fF local net between the pre-amplifier output and the SAFF pins


class CharacteriseError(Exception):
    pass


# CORNERS
def corners():
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def header(corner):
    params = " ".join(f"{name}={value}" for name, value in corner["params"].items())
    return [f".include {PDK / 'ngspice' / PROCESS_FILE[corner['process']]}",
            f".temp {corner['temp']}", f".param vdd={corner['vdd']} {params}"]


def folder_of(name):
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {PDK / 'osdi' / 'bsimcmg.osdi'}\n")
    return folder


# A pre-amplifier that does not switch on a small pulse fails its delay measures, and the figures that
# follow from them; nothing else may print an error.
MAY_FAIL = (r"Error: (measure\s+(rise|fall)_time .*out of interval|RHS .*_time - peak_time.* invalid"
            r"|&delay(_n)?: no such variable)")


def run_ngspice(deck, may_fail=False):
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small", line)
           and not (may_fail and re.search(MAY_FAIL, line))]
    if done.returncode != 0 or bad:
        raise CharacteriseError(f"ngspice failed on {deck}: {(bad or ['exit code %d' % done.returncode])[0].strip()}")
    return log


def echoed(log, deck):
    """The 'name = value' lines a characterisation deck echoes."""
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    if not figures:
        raise CharacteriseError(f"{deck} printed no figures")
    return figures


def from_bench_deck(source, corner, replace=()):
    """A deck from benches/, retargeted to the corner: its kit, supply, temperature, scales and cells."""
    lines = []
    for line in (ROOT / "benches" / source).read_text().splitlines():
        if re.match(r"^\.include .*7nm_TT\.pm", line):
            continue
        if line.startswith(".include ../cells/"):
            line = f".include {ROOT / 'cells' / line.split('/')[-1]}"
        elif line.startswith(".param vdd="):
            lines += header(corner)
            continue
        elif line.startswith(".temp"):
            continue
        for old, new in replace:
            if line.startswith(old):
                line = new
        lines.append(line)
    return "\n".join(lines) + "\n"


# PULSE RESPONSE
START = 0.5e-9
NEIGHBOUR_RELEASE = -4  # slots; the neighbours leave idle early so their half pulses have died out
VICTIM_RELEASE = 2
VICTIM_RISE, VICTIM_FALL = 16, 32
AGGRESSOR_RISE = {1: 48, 3: 64}
VICTIM_ENTER_IDLE = 80
SLOTS = 96


def victim_bits():
    return [1 if VICTIM_RISE <= slot < VICTIM_FALL else 0 for slot in range(SLOTS)]


def aggressor_bits(index):
    return [1 if slot >= AGGRESSOR_RISE[index] else 0 for slot in range(SLOTS)]


def pulse_deck(corner, slew, data_file):
    vdd = corner["vdd"]
    slot_time = lambda slot: START + slot * UI  # noqa: E731
    lines = [f"* pulse response at {corner['name']}, slew code {slew}", *header(corner),
             *(f".include {ROOT / 'cells' / name}.sp" for name in
               ("tx_driver", "tx_coupler", "rx_termination", "rx_preamp", "bias_source", "vtt_source")),
             f".include {ROOT / 'channel' / 'channel_6db.sp'}",
             "Vdd_tx vdd_tx 0 {vdd}", "Vdd_rx vdd_rx 0 {vdd}",
             "Xvtt_tx vtt_tx vdd_tx 0 vtt_source", "Xvtt_rx vtt_rx vdd_rx 0 vtt_source",
             "Xbias vbn vbp vdd_rx 0 bias_source", "",
             "* TRANSMITTERS"]
    for lane, bits, release in (("v", victim_bits(), [(0, 1), (slot_time(VICTIM_RELEASE), 0),
                                                      (slot_time(VICTIM_ENTER_IDLE), 1)]),
                                ("a1", aggressor_bits(1), [(0, 1), (slot_time(NEIGHBOUR_RELEASE), 0)]),
                                ("a3", aggressor_bits(3), [(0, 1), (slot_time(NEIGHBOUR_RELEASE), 0)])):
        lines += bit_source(f"d_{lane}", f"d_{lane}", bits, START, vdd, 200)
        lines += bit_source(f"db_{lane}", f"db_{lane}", bits, START, vdd, 200, complement=True)
        lines += pwl(f"idle_{lane}", f"idle_{lane}_src", f"idle_{lane}", [t for t, _ in release],
                     [level for _, level in release], vdd, 200)
        lines += [tie(f"en_{lane}", f"en_{lane}", 1, "vdd_tx"),
                  tie(f"slew0_{lane}", f"slew0_{lane}", slew & 1, "vdd_tx"),
                  tie(f"slew1_{lane}", f"slew1_{lane}", slew >> 1 & 1, "vdd_tx"),
                  f"Xdriver_{lane} d_{lane} db_{lane} en_{lane} idle_{lane} slew0_{lane} slew1_{lane} vtt_tx"
                  f" outp_{lane} outn_{lane} vdd_tx 0 tx_driver",
                  f"Xcoupler_{lane} outp_{lane} outn_{lane} vtt_tx txp_{lane} txn_{lane} 0 tx_coupler",
                  f"Cw_outp_{lane} outp_{lane} 0 {{0.15f*cap_scale*wire_scale}}",
                  f"Cw_outn_{lane} outn_{lane} 0 {{0.15f*cap_scale*wire_scale}}"]
    lines += ["", "* CHANNEL",
              "Xchannel txp_a1 txn_a1 txp_v txn_v txp_a3 txn_a3 rxp_a1 rxn_a1 rxp_v rxn_v rxp_a3 rxn_a3 channel_6db",
              "", "* RECEIVERS"]
    lines += [tie(f"trim{bit}", f"trim{bit}", 16 >> bit & 1, "vdd_rx") for bit in range(5)]
    lines += [tie("hyst0", "hyst0", 0, "vdd_rx"), tie("hyst1", "hyst1", 1, "vdd_rx"),
              tie("hyst_en", "hyst_en", 1, "vdd_rx"), tie("en_rx", "en_rx", 1, "vdd_rx")]
    for lane in ("v", "a1", "a3"):
        lines += [f"Xtermination_{lane} rxp_{lane} rxn_{lane} vtt_rx 0 rx_termination",
                  f"Xpreamp_{lane} rxp_{lane} rxn_{lane} trim0 trim1 trim2 trim3 trim4 hyst0 hyst1 hyst_en en_rx vbn"
                  f" preamp_outp_{lane} preamp_outn_{lane} cal_{lane} vdd_rx 0 rx_preamp",
                  f"Cload_p_{lane} preamp_outp_{lane} 0 {{2f*cap_scale}}",
                  f"Cload_n_{lane} preamp_outn_{lane} 0 {{2f*cap_scale}}",
                  f"Ccal_{lane} cal_{lane} 0 {{0.6f*cap_scale}}"]
    saves = ["v(rxp_v)", "v(rxn_v)"]
    tstop = START + SLOTS * UI
    lines += ["", "* ANALYSIS", ".options rshunt=1e12 klu", ".save " + " ".join(saves),
              f".tran 1p {tstop * 1e12:.1f}p 0 1p", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {data_file} " + " ".join(saves), ".endc", ".end", ""]
    return "\n".join(lines)


def read_waveform(path):
    try:
        table = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise CharacteriseError(f"{path} is unreadable: {error}")
    if table.ndim != 2 or table.shape[1] != 3 or table.shape[0] < 1000:
        raise CharacteriseError(f"{path} holds {table.shape} rather than time, v(rxp_v), v(rxn_v)")
    return table[:, 0], table[:, 1] - table[:, 2]


def pulse_figures(time, pad):
    """Cursors, shape and latency of the victim's own pulses, crosstalk of each neighbour, idle half pulses."""
    at = lambda when: np.interp(when, time, pad) * 1e3  # noqa: E731
    slot_time = lambda slot: START + slot * UI  # noqa: E731
    if time[-1] < slot_time(SLOTS) - 1e-12:
        raise CharacteriseError(f"the pulse run stopped at {time[-1] * 1e9:.3f} ns")

    def peak_after(slot, sign):
        window = (time > slot_time(slot)) & (time < slot_time(slot) + 4 * UI)
        index = np.argmax(sign * pad[window])
        return time[window][index] - slot_time(slot)

    latency_rise = peak_after(VICTIM_RISE, +1)
    latency_fall = peak_after(VICTIM_FALL, -1)
    rise = at(slot_time(VICTIM_RISE) + latency_rise + CURSORS * UI)
    fall = -at(slot_time(VICTIM_FALL) + latency_fall + CURSORS * UI)
    shape = (at(slot_time(VICTIM_RISE) + latency_rise + SHAPE_PS * 1e-12)
             - at(slot_time(VICTIM_FALL) + latency_fall + SHAPE_PS * 1e-12)) / 2
    latency = (latency_rise + latency_fall) / 2
    crosstalk = {index: at(slot_time(slot) + latency + CURSORS * UI) for index, slot in AGGRESSOR_RISE.items()}
    leave = -at(slot_time(VICTIM_RELEASE) + peak_after(VICTIM_RELEASE, -1))
    enter = at(slot_time(VICTIM_ENTER_IDLE) + peak_after(VICTIM_ENTER_IDLE, +1))
    cursor = (rise[1] + fall[1]) / 2
    if cursor <= 0:
        raise CharacteriseError("the victim's pulse has no positive peak")
    return {"cursors_rise_mv": rise.tolist(), "cursors_fall_mv": fall.tolist(),
            "cursors_mv": ((rise + fall) / 2).tolist(), "shape_mv": shape.tolist(),
            "latency_ps": latency * 1e12, "latency_rise_ps": latency_rise * 1e12,
            "latency_fall_ps": latency_fall * 1e12,
            "crosstalk_1_mv": crosstalk[1].tolist(), "crosstalk_3_mv": crosstalk[3].tolist(),
            "crosstalk_mv": ((crosstalk[1] + crosstalk[3]) / 2).tolist(),
            "idle_leave_ratio": leave / cursor, "idle_enter_ratio": enter / cursor}


def run_pulse(corner, slew):
    folder = folder_of(corner["name"])
    deck = folder / f"pulse_slew{slew}.sp"
    data = folder / f"pulse_slew{slew}.txt"
    data.unlink(missing_ok=True)
    deck.write_text(pulse_deck(corner, slew, data.name))
    run_ngspice(deck)
    figures = pulse_figures(*read_waveform(data))
    (folder / f"pulse_slew{slew}.json").write_text(json.dumps(figures, indent=1))
    return figures


# PRE-AMPLIFIER
DELAY_SECTION = "* DELAY FROM PULSE PEAK"
TRIP_SECTION = "* TRIP POINTS WITH HYSTERESIS"


def channel_pulse_source(shape_mv):
    """The bench deck's two pulses (negative at 1.04 ns, positive at 2.04 ns) in the channel's own shape at the
    pad, since the switching overdrive depends on the pulse width."""
    shape = np.array(shape_mv) / max(shape_mv)
    points = []
    for centre, sign in ((1040, -1), (2040, 1)):
        points.append((centre + SHAPE_PS[0] - 16, 0.0))
        points += [(centre + time, sign * value) for time, value in zip(SHAPE_PS, shape)]
        points.append((centre + SHAPE_PS[-1] + 60, 0.0))
    text = " ".join(f"{time:.1f}p {{{value:.4f}*drive}}" for time, value in points)
    return f"Vpulse sum ramp pwl(0 0 {text})"


def preamp_deck(corner, peak, delay_only, shape_mv):
    text = from_bench_deck("rx_preamp_tb.sp", corner, replace=[(".param peak=", f".param peak={peak:.4f}")])
    lines, skipping = [], False
    for line in text.splitlines():
        if line.startswith("Vpulse sum ramp"):
            lines.append(channel_pulse_source(shape_mv))
            skipping = True
        elif not (skipping and line.startswith("+")):
            lines.append(line)
            skipping = False
    text = "\n".join(lines) + "\n"
    if delay_only:
        head, rest = text.split(TRIP_SECTION, 1)
        text = head + DELAY_SECTION + rest.split(DELAY_SECTION, 1)[1]
    return text


def preamp_figures(log, deck):
    """The deck's figures, and the time of the pad's peak, which its delays are moved to."""
    figures = echoed(log, deck)
    peaks = re.findall(r"^\s*pad_peak\s*=\s*\S+\s+at=\s*(\S+)", log, flags=re.MULTILINE)
    if not peaks or "lead" not in figures or "trail" not in figures:
        raise CharacteriseError(f"{deck} printed no pulse peak time")
    figures["peak_shift_ps"] = ((figures["lead"] + figures["trail"]) / 2 - float(peaks[-1])) * 1e12
    return figures


def run_preamp(corner, factor):
    folder = folder_of(corner["name"])
    peak = PREAMP_PEAK[corner["name"]] * factor
    name = f"rx_preamp_peak{round(factor * 100)}"
    deck = folder / f"{name}.sp"
    shape = stored(corner, ("pulse", SLEW_CODE[corner["name"]]))["shape_mv"]
    deck.write_text(preamp_deck(corner, peak, factor != 1.0, shape))
    figures = preamp_figures(run_ngspice(deck, may_fail=True), deck)
    (folder / f"{name}.json").write_text(json.dumps(figures, indent=1))
    return figures


# SAMPLER AND SPINE
REQUIRED = {"rx_saff": ["aperture", "setup", "hold", "clock_to_q_rise", "clock_to_q_fall", "small_differential_errors"],
            "clock_spine": ["failed_measures"]}


def run_echo_deck(corner, source, name):
    folder = folder_of(corner["name"])
    deck = folder / f"{name}.sp"
    deck.write_text(from_bench_deck(source, corner))
    log = run_ngspice(deck)
    figures = echoed(log, deck)
    missing = [figure for figure in REQUIRED[name] if figure not in figures]
    if missing or figures.get("small_differential_errors", 0) != 0:
        raise CharacteriseError(f"{deck}: {', '.join(missing) or 'small differential errors'}")
    if name == "clock_spine":
        taps = re.findall(r"tap (\d+): rise_ps = (\S+) fall_ps = (\S+) duty_percent = (\S+)", log)
        if len(taps) != 16:
            raise CharacteriseError(f"{deck} printed {len(taps)} of 16 taps")
        figures["tap_ps"] = [(float(rise) + float(fall)) / 2 for _, rise, fall, _ in taps]
        figures["tap_duty_percent"] = [float(duty) for *_, duty in taps]
    (folder / f"{name}.json").write_text(json.dumps(figures, indent=1))
    return figures


# CLOCK PATH TABLE
def clock_path_table(path):
    """'#' lines naming the run, then code,half,delay_ps for 64 codes and both halves."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CharacteriseError(f"{path} is missing: {error}")
    comments = [line.lstrip("# ").strip() for line in lines if line.startswith("#")]
    rows = [line.split(",") for line in lines if line.strip() and not line.startswith("#")]
    if rows and rows[0][0].strip() == "code":
        rows = rows[1:]
    table = np.full((2, 64), np.nan)
    for row in rows:
        try:
            code, half, delay = int(row[0]), int(row[1]), float(row[2])
        except (ValueError, IndexError):
            raise CharacteriseError(f"{path}: bad row {','.join(row)}")
        if not (0 <= code < 64 and half in (0, 1)):
            raise CharacteriseError(f"{path}: code {code} or half {half} out of range")
        table[half, code] = delay
    if np.isnan(table).any() or len(rows) != 128 or not comments:
        raise CharacteriseError(f"{path}: needs a '#' line naming its run and 128 rows of code,half,delay_ps")
    return table, " ".join(comments)


# FITS
def delay_fit(points, count=7):
    """Delay against overdrive at a few points: the runs averaged in log-spaced overdrive bins, then made
    non-increasing, since the delay varies a little with the pulse peak at equal overdrive."""
    overdrive, delay = np.array(sorted(points)).T
    if len(overdrive) < 3:
        raise CharacteriseError("fewer than 3 pre-amplifier delay points")
    edges = np.geomspace(overdrive[0], overdrive[-1] * 1.0001, count + 1)
    bins = np.digitize(overdrive, edges) - 1
    filled = [index for index in range(count) if np.any(bins == index)]
    centres = np.exp([np.log(overdrive[bins == index]).mean() for index in filled])
    delays = np.minimum.accumulate([delay[bins == index].mean() for index in filled])
    return centres, delays


def delay_points(figures, trips):
    """(overdrive, delay from the pad's peak or None) for each hysteresis code; None where the pre-amplifier did
    not switch. A measure that failed can keep the previous code's value in ngspice, so a delay equal to the
    previous code's counts as not switched too. A wide pulse can switch the pre-amplifier before its peak."""
    points, previous = [], None
    for code in range(4):
        if f"pad_peak_mv_h{code}" not in figures:
            raise CharacteriseError(f"the pre-amplifier deck printed no pulse peak for hysteresis code {code}")
        overdrive = figures[f"pad_peak_mv_h{code}"] - trips[f"trip_up_h{code}"]
        delay = figures.get(f"delay_outp_ps_h{code}")
        switched = delay is not None and delay != previous and -UI * 1e12 < delay < 2 * UI * 1e12
        points.append((overdrive, delay + figures["peak_shift_ps"] if switched else None))
        previous = delay
    return points


def switch_threshold(points):
    """Midway between the largest overdrive that did not switch and the smallest that did, below it."""
    switched = [overdrive for overdrive, delay in points if delay is not None]
    failed = [overdrive for overdrive, delay in points if delay is None and overdrive < min(switched)]
    if not failed:
        raise CharacteriseError("every pulse switched the pre-amplifier, so its switching threshold is not bracketed")
    return (max(failed) + min(switched)) / 2, min(switched) - max(failed)


def trim_fit(preamp):
    codes = np.array([0, 8, 16, 24, 31])
    trips = np.array([preamp[f"trim_trip_c{code}"] for code in codes])
    slope, intercept = np.polyfit(codes, trips, 1)
    step = -slope
    if step <= 0:
        raise CharacteriseError("the trip point does not fall as the trim code rises")
    return step, intercept / step  # trip(code) = step (mid - code)


def corner_parameters(corner, results, today):
    name = corner["name"]
    pulses = [results[("pulse", slew)] for slew in SLEW_CODES]
    preamp = results[("preamp", 1.0)]
    saff, spine = results[("saff",)], results[("spine",)]
    cursors = [[round(value, 3) for value in pulse["cursors_mv"]] for pulse in pulses]
    crosstalk = [[round(value, 3) for value in pulse["crosstalk_mv"]] for pulse in pulses]

    points = []
    for factor in PEAK_FACTORS:
        points += delay_points(results[("preamp", factor)], preamp)
    threshold, bracket = switch_threshold(points)
    overdrive, delay = delay_fit([point for point in points if point[1] is not None])
    step, mid = trim_fit(preamp)
    clock_path, clock_path_run = clock_path_table(ROOT / "runs" / f"clock_path_{name}.csv")
    tap = np.array(spine["tap_ps"])
    duty_error = (spine["tap_duty_percent"][15] - 50) / 100 * 2 * UI * 1e12
    aperture_centre = (saff["hold"] - saff["setup"]) / 2 * 1e12
    schematic = f"{name}, {today}, schematic"
    return {
        "pulse": {
            "run": f"model/characterise.py pulse decks, tx_driver at slew 0 to 3 through tx_coupler, channel_6db and "
                   f"rx_termination into rx_preamp, neighbours on their own drivers, {schematic}",
            "cursors_mv": cursors,
            "crosstalk_mv": crosstalk,
            "latency_ps": [round(pulse["latency_ps"], 2) for pulse in pulses],
            "idle_leave_ratio": [round(pulse["idle_leave_ratio"], 3) for pulse in pulses],
            "idle_enter_ratio": [round(pulse["idle_enter_ratio"], 3) for pulse in pulses],
            "shape_ps": SHAPE_PS.tolist(),
            "shape_mv": [[round(value, 2) for value in pulse["shape_mv"]] for pulse in pulses],
        },
        "preamp": {
            "run": f"benches/rx_preamp_tb.sp through model/characterise.py at {len(PEAK_FACTORS)} pulse peaks in "
                   f"the channel's pulse shape, {schematic}; "
                   f"switching overdrive bracketed within {bracket:.1f} mV",
            "hysteresis_mv": [round(preamp[f"hysteresis_h{code}"], 2) for code in range(4)],
            "trim_step_mv": round(step, 3),
            "trim_mid_code": round(mid, 3),
            "switch_overdrive_mv": round(threshold, 2),
            "delay_overdrive_mv": [round(value, 2) for value in overdrive],
            "delay_ps": [round(value, 2) for value in delay],
        },
        "sampler": {
            "run": f"benches/rx_saff_tb.sp through model/characterise.py, {schematic}",
            "aperture_ps": round(saff["aperture"] * 1e12, 2),
            "clock_to_q_ps": round(max(saff["clock_to_q_rise"], saff["clock_to_q_fall"]) * 1e12, 2),
            "data_path_ps": round(WIRE_PS - aperture_centre, 2),
        },
        "clock": {
            "run": f"path_ps from runs/clock_path_{name}.csv ({clock_path_run.rstrip('.')}); spine taps and duty cycle "
                   f"from benches/clock_spine_tb.sp through model/characterise.py, {schematic}; routing skew bound "
                   f"from pawpulselane architecture, section Budgets, an assumption",
            "path_ps": [[round(value, 2) for value in row] for row in clock_path],
            "spine_tap_ps": [round(value - tap[15], 2) for value in tap],
            "duty_error_ps": round(duty_error, 2),
            "routing_skew_ps": ROUTING_SKEW_PS,
        },
        "assumed": {
            "run": "assumptions, not runs: random jitter 0.7 ps rms and voltage noise 1 mV rms from pawpulselane "
                   "architecture, section Budgets, and calibration noise 1 mV rms",
            "noise_mv_rms": NOISE_MV_RMS,
            "jitter_ps_rms": JITTER_PS_RMS,
            "cal_noise_mv_rms": CAL_NOISE_MV_RMS,
        },
    }


# TOML
def toml_value(value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(float(value))


def write_toml(parameters):
    lines = ["# Generated by model/characterise.py from block runs at each corner; do not edit by hand.", ""]
    for corner, groups in parameters.items():
        for group, fields in groups.items():
            lines.append(f"[{corner}.{group}]")
            lines += [f"{field} = {toml_value(value)}" for field, value in fields.items()]
            lines.append("")
    OUTPUT.write_text("\n".join(lines))


# JOBS
def jobs_of(corner):
    jobs = [(("pulse", slew), run_pulse, (corner, slew)) for slew in SLEW_CODES]
    jobs += [(("preamp", factor), run_preamp, (corner, factor)) for factor in PEAK_FACTORS]
    jobs += [(("saff",), run_echo_deck, (corner, "rx_saff_tb.sp", "rx_saff")),
             (("spine",), run_echo_deck, (corner, "clock_spine_tb.sp", "clock_spine"))]
    return jobs


def stored_path(corner, key):
    name = {"pulse": lambda: f"pulse_slew{key[1]}", "preamp": lambda: f"rx_preamp_peak{round(key[1] * 100)}",
            "saff": lambda: "rx_saff", "spine": lambda: "clock_spine"}[key[0]]()
    return BUILD / corner["name"] / f"{name}.json"


def stored(corner, key):
    path = stored_path(corner, key)
    if not path.exists():
        raise CharacteriseError(f"no stored run {path}; run without --write-only")
    return json.loads(path.read_text())


def main():
    parser = argparse.ArgumentParser(description="Block runs behind model/parameters.toml, and the writer of that "
                                                 "file. Runs already in build/characterise are reused.")
    parser.add_argument("--corner", action="append", help="simulate only these corners (default all)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--write-only", action="store_true", help="write the file from runs already in build/")
    parser.add_argument("--fresh", action="store_true", help="rerun blocks whose results are already in build/")
    arguments = parser.parse_args()
    table = corners()
    chosen = arguments.corner or list(table)
    today = datetime.date.today().isoformat()
    try:
        results = {name: {} for name in table}
        if not arguments.write_only:
            # pulses first, since the pre-amplifier decks take the pulse shape from them
            for phase in ("pulse", "blocks"):
                work = [(name, key, function, args) for name in chosen for key, function, args in jobs_of(table[name])
                        if (key[0] == "pulse") == (phase == "pulse")
                        and (arguments.fresh or not stored_path(table[name], key).exists())]
                with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
                    futures = [(name, key, pool.submit(function, *args)) for name, key, function, args in work]
                    for name, key, future in futures:
                        results[name][key] = future.result()
                        print(f"{name} {' '.join(map(str, key))}: done", flush=True)
        for name in table:
            for key, _, _ in jobs_of(table[name]):
                results[name].setdefault(key, stored(table[name], key))
        write_toml({name: corner_parameters(table[name], results[name], today) for name in table})
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"wrote {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
