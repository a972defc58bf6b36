import argparse
import datetime
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from codes import HYST_CODE, SLEW_CODE  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "crossed"
REPORT = ROOT / "runs" / "crossed_corners.txt"
CONFIG = "signoff/pawpulselane.toml"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"
PROCESS_FILE = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


class CrossedError(Exception):
    pass


# CROSSINGS
# Each crossing shares its process with a locked corner, which gives signoff's base corner and the stand-in
# slew and hysteresis codes of benches/codes.py.
PASSIVES = {"slow": {"res_scale": 0.85, "cap_scale": 1.15, "coupling_scale": 0.85, "wire_scale": 1.0},
            "fast": {"res_scale": 1.15, "cap_scale": 0.85, "coupling_scale": 1.15, "wire_scale": 1.0}}
CROSSINGS = {
    "slow_cold": {"base": "slow", "process": "ss", "vdd": 0.665, "temp": -40, **PASSIVES["slow"]},
    "fast_hot_low_supply": {"base": "fast", "process": "ff", "vdd": 0.665, "temp": 125, **PASSIVES["fast"]},
    "slow_fast_passives": {"base": "slow", "process": "ss", "vdd": 0.665, "temp": 125, **PASSIVES["fast"]},
    "fast_slow_passives": {"base": "fast", "process": "ff", "vdd": 0.735, "temp": -40, **PASSIVES["slow"]},
}
SCALES = ("res_scale", "cap_scale", "coupling_scale", "wire_scale")
SLOW_SIDE = ("slow_cold", "slow_fast_passives")
FAST_SIDE = ("fast_hot_low_supply", "fast_slow_passives")

# BENCHES
# The pulse at the pre-amplifier deck's input is the slow corner's at every crossing, the smallest, so its
# delay is the longest.
PREAMP_PEAK = 0.130
# At ss, 0.665 V and -40 C the pre-amplifier deck's Newton runs to NaN node voltages with hysteresis on under its
# 1 Tohm shunt, and a 1 Gohm shunt gets its dc sweeps through. The shunt draws under 1 nA a node but adds about
# 0.11 uA to the power-down current, and at typical it moved one trip point by one 0.5 mV sweep step, so the deck
# keeps 1 Tohm elsewhere.
GOHM_SHUNT = ("slow_cold",)
DECKS = {
    "tx_divider": "tx_divider_tb.sp",
    "tx_serializer": "tx_serializer_tb.sp",
    "tx_driver": "tx_driver_tb.sp",
    "rx_preamp": "rx_preamp_tb.sp",
    "rx_preamp_cal": "rx_preamp_cal_tb.sp",
    "rx_saff": "rx_saff_tb.sp",
    "rx_demux": "rx_demux_tb.sp",
    "rx_divider": "rx_divider_tb.sp",
    "clock_spine": "clock_spine_tb.sp",
    "rx_delay_line": "rx_delay_line_tb.sp",
}
COMMANDS = ("pulse", "offset", "clock_path", "calibration")
DETAILED = ("calibration",)  # benches whose every figure the record lists
BENCHES = tuple(DECKS) + COMMANDS
OFFSET_CELLS = ("rx_preamp", "bias_source", "vtt_source", "rx_termination")
CLOCK_PATH_CELLS = ("clock_spine", "rx_delay_line", "rx_saff", "rx_divider")
# The ends of the range and the pairs around the largest step at slow (code 28), half low
CLOCK_PATH_CODES = (0, 1, 27, 28, 62, 63)

# The dividers' and the serializer's edge loops end on a measure past the last edge. A pre-amplifier that does
# not switch on the slow pulse at a hysteresis code other than the lane's fails that code's delay measures.
# Nothing else may print an error.
LOOP_END = r"Error: measure\s+teb?\s+when\(WHEN\) : out of interval"
MAY_FAIL = {"tx_divider": LOOP_END, "rx_divider": LOOP_END, "tx_serializer": LOOP_END,
            "rx_preamp": r"Error: (measure\s+(rise|fall)_time .*out of interval|RHS .*_time - peak_time.* invalid"
                         r"|&delay(_n)?: no such variable)"}


# BUDGETS
# One row a bound: block, bench, figure, min, max, unit, the deck's value times scale gives the unit, and where it
# binds ("all", a tuple of crossings, or () for a figure that is reported only). Bounds from pawpulselane
# architecture, section Analog blocks, and the specification's pulse and offset rows. A bound stated at slow or
# fast is the worst case of that side, so it binds at every crossing. Energy and current are stated at typical
# and only reported. The TX pad pulse of 340 mV is the single edge of tx_driver_tb.sp.
def row(block, bench, figure, low=None, high=None, unit="", scale=1.0, binds="all", note=""):
    return {"block": block, "bench": bench, "figure": figure, "min": low, "max": high, "unit": unit,
            "scale": scale, "binds": binds, "note": note}


PULSE_BLOCKS = "tx_coupler, rx_termination, vtt_source, bias_source"
# The clock path codes run only where the delay line's own deck gives no figures.
CLOCK_PATH_BLOCK = "rx_delay_line, clock path"
BUDGET = [
    row("tx_divider", "tx_divider", "sim_end_ps", 4199, unit="ps"),
    row("tx_divider", "tx_divider", "ck3_edge_error_ps", high=3, unit="ps"),
    row("tx_divider", "tx_divider", "ck3b_edge_error_ps", high=3, unit="ps"),
    row("tx_divider", "tx_divider", "ck15_edge_error_ps", high=3, unit="ps"),
    row("tx_divider", "tx_divider", "ck15b_edge_error_ps", high=3, unit="ps"),
    row("tx_divider", "tx_divider", "ck3_ck3b_skew_ps", -3, 3, unit="ps"),
    row("tx_divider", "tx_divider", "divider_energy_fj_per_bit", unit="fJ/bit", binds=()),

    row("tx_serializer", "tx_serializer", "sim_end_ps", 5392, unit="ps"),
    row("tx_serializer", "tx_serializer", "serial_errors", high=0),
    row("tx_serializer", "tx_serializer", "serial_errors_qb", high=0),
    row("tx_serializer", "tx_serializer", "clock_lane_errors", high=0),
    row("tx_serializer", "tx_serializer", "q_jitter_pkpk_ps", high=2, unit="ps"),
    row("tx_serializer", "tx_serializer", "clock_lane_edge_pkpk_ps", high=2, unit="ps"),
    row("tx_serializer", "tx_serializer", "serializer_energy_fj_per_bit", high=25, unit="fJ/bit", binds=(),
        note="stated at typical"),

    row("tx_driver", "tx_driver", "measure_failures", high=0),
    row("tx_driver", "tx_driver", "pad_pulse_mv", 340, unit="mV", note="TX pad pulse, tx_coupler's budget"),
    row("tx_driver", "tx_driver", "idle_error_start_mv", high=10, unit="mV"),
    row("tx_driver", "tx_driver", "idle_error_end_mv", high=10, unit="mV"),
    row("tx_driver", "tx_driver", "edge_rise_ps", unit="ps", binds=(), note="about 18 ps at slow, a target"),
    row("tx_driver", "tx_driver", "edge_fall_ps", unit="ps", binds=(), note="about 18 ps at slow, a target"),

    row("rx_preamp", "rx_preamp", "hysteresis_h0", 0, unit="mV"),
    row("rx_preamp", "rx_preamp", "hysteresis_h1", 0, unit="mV"),
    row("rx_preamp", "rx_preamp", "hysteresis_h2", 0, unit="mV"),
    row("rx_preamp", "rx_preamp", "hysteresis_h3", 0, unit="mV"),
    row("rx_preamp", "rx_preamp", "trim_half_range_mv", 64, unit="mV"),
    row("rx_preamp", "rx_preamp", "full_trim_trip_up_c0", unit="mV"),
    row("rx_preamp", "rx_preamp", "full_trim_trip_down_c0", unit="mV"),
    row("rx_preamp", "rx_preamp", "full_trim_trip_up_c31", unit="mV"),
    row("rx_preamp", "rx_preamp", "full_trim_trip_down_c31", unit="mV"),
    row("rx_preamp", "rx_preamp", "delay_outp_ps_lane_code", high=30, unit="ps"),
    row("rx_preamp", "rx_preamp", "delay_outn_ps_lane_code", high=30, unit="ps"),
    row("rx_preamp", "rx_preamp", "supply_ua", high=150, unit="uA", binds=(), note="stated at typical"),
    row("rx_preamp", "rx_preamp_cal", "cal_code", 1, 31),

    row("rx_saff", "rx_saff", "small_differential_errors", high=0),
    row("rx_saff", "rx_saff", "aperture", high=10, unit="ps", scale=1e12),
    row("rx_saff", "rx_saff", "clock_to_q_rise", high=40, unit="ps", scale=1e12),
    row("rx_saff", "rx_saff", "clock_to_q_fall", high=40, unit="ps", scale=1e12),

    row("rx_demux", "rx_demux", "words_checked", 8),
    row("rx_demux", "rx_demux", "demux_errors", high=0),

    row("rx_divider", "rx_divider", "sim_end_ps", 4199, unit="ps"),
    row("rx_divider", "rx_divider", "ck3_edge_error_ps", high=3, unit="ps", note="as tx_divider"),
    row("rx_divider", "rx_divider", "ck3b_edge_error_ps", high=3, unit="ps", note="as tx_divider"),
    row("rx_divider", "rx_divider", "ck15_edge_error_ps", high=3, unit="ps", note="as tx_divider"),
    row("rx_divider", "rx_divider", "ck15b_edge_error_ps", high=3, unit="ps", note="as tx_divider"),

    row("clock_spine", "clock_spine", "failed_measures", high=0),
    row("clock_spine", "clock_spine", "skew_rise_ps", high=10, unit="ps"),
    row("clock_spine", "clock_spine", "skew_fall_ps", high=10, unit="ps"),
    row("clock_spine", "clock_spine", "duty_min_percent", unit="%", binds=()),

    row("rx_delay_line", "rx_delay_line", "failed_measures", high=0),
    row("rx_delay_line", "rx_delay_line", "min_step_ps", 0, unit="ps"),
    row("rx_delay_line", "rx_delay_line", "max_step_ps", high=5, unit="ps"),
    row("rx_delay_line", "rx_delay_line", "range_ps", 90, unit="ps"),
    row("rx_delay_line", "rx_delay_line", "half_code0_ps", 33.3, 50, unit="ps", binds=FAST_SIDE,
        note="half serves the fast side"),
    row("rx_delay_line", "rx_delay_line", "half_code63_ps", 33.3, 50, unit="ps", binds=FAST_SIDE,
        note="half serves the fast side"),

    row(CLOCK_PATH_BLOCK, "clock_path", "min_step_ps", 0, unit="ps"),
    row(CLOCK_PATH_BLOCK, "clock_path", "max_step_ps", high=5, unit="ps"),
    row(CLOCK_PATH_BLOCK, "clock_path", "range_ps", 90, unit="ps"),

    row(PULSE_BLOCKS, "pulse", "peak_mv", 80, unit="mV", note="the specification's limit"),
    row(PULSE_BLOCKS, "pulse", "tx_peak_mv", unit="mV", binds=(),
        note="worst of a pattern, 326.8 mV at the locked slow corner; the budget's single edge is tx_driver's"),
    row(PULSE_BLOCKS, "pulse", "latency_ps", unit="ps", binds=()),

    row("rx_preamp", "offset", "calibration_failures", high=0),
    row("rx_preamp", "offset", "trip_points_missing", high=0),
    row("rx_preamp", "offset", "trim_codes_checked", 96),
    row("rx_preamp", "offset", "trimmed_mv", high=10, unit="mV", binds=(),
        note="unmet at the locked corners after three attempts"),
    row("rx_preamp", "offset", "untrimmed_mv", unit="mV", binds=()),

    row("rx_preamp", "calibration", "preamps_failed", high=0),
    row("rx_preamp", "calibration", "trim_range_mv", 64, unit="mV", note="the nominal cell's narrower side"),
    row("rx_preamp", "calibration", "calibration_failures", high=0),
    row("rx_preamp", "calibration", "mode_difference_mv", high=3, unit="mV",
        note="the project row's 3 mV at the locked corners"),
]


def derived(bench, figures, base):
    """Figures a deck's echoes give by arithmetic."""
    figures = dict(figures)
    if bench == "rx_preamp":
        if "trim_trip_c0" in figures and "trim_trip_c31" in figures:
            figures["trim_half_range_mv"] = (figures["trim_trip_c0"] - figures["trim_trip_c31"]) / 2
        code = HYST_CODE[base]
        for side in ("outp", "outn"):
            if f"delay_{side}_ps_h{code}" in figures:
                figures[f"delay_{side}_ps_lane_code"] = figures[f"delay_{side}_ps_h{code}"]
    return figures


# JUDGING
def binds(bound, crossing):
    return bound["binds"] == "all" or crossing in bound["binds"]


def judge(bound, figures, crossing):
    """(value in the bound's unit or None, verdict) for one bound; a figure the bench did not print fails."""
    value = figures.get(bound["figure"])
    if value is None:
        return None, "fail"
    value = value * bound["scale"]
    if not binds(bound, crossing):
        return value, "report"
    if (bound["min"] is not None and not value >= bound["min"]) or (bound["max"] is not None and not value <= bound["max"]):
        return value, "fail"
    return value, "pass"


def bound_text(bound):
    if bound["min"] is not None and bound["max"] is not None:
        text = f"{bound['min']:g} to {bound['max']:g}"
    elif bound["min"] is not None:
        text = f">= {bound['min']:g}"
    elif bound["max"] is not None:
        text = f"<= {bound['max']:g}"
    else:
        text = "exists"
    return f"{text} {bound['unit']}".strip()


def judge_block(block, crossing, runs, benches=BENCHES):
    """Verdict and figure lines of one block at one crossing, from the results of those of its benches named."""
    deck = runs.get((crossing, "rx_delay_line"))
    if block == CLOCK_PATH_BLOCK and (crossing, "clock_path") not in runs and deck and not deck.get("error"):
        return "n/a", ["    not run: rx_delay_line_tb.sp gave its figures here"]
    lines, verdict = [], "pass"
    for bound in [item for item in BUDGET if item["block"] == block and item["bench"] in benches]:
        run = runs.get((crossing, bound["bench"]))
        if run is None:
            value, result, detail = None, "fail", "not run"
        elif run.get("error"):
            value, result, detail = None, "fail", run["error"]
        else:
            value, result = judge(bound, run["figures"], crossing)
            detail = "not printed" if value is None else ""
        if bound["binds"] != "all" and result != "fail" and not binds(bound, crossing):
            result = "report"
        if result == "fail":
            verdict = "fail"
        shown = f"{value:.4g}" if value is not None else detail
        where = bound_text(bound) if binds(bound, crossing) else "reported"
        lines.append(f"    {bound['bench'] + '.' + bound['figure']:<44} {shown:>12}  {where:<22} {result}")
    return verdict, lines


def block_names(benches=BENCHES):
    names = []
    for bound in BUDGET:
        if bound["block"] not in names and bound["bench"] in benches:
            names.append(bound["block"])
    return names


# DECKS
def header(crossing):
    setting = CROSSINGS[crossing]
    params = " ".join(f"{name}={setting[name]}" for name in SCALES)
    return [f".include {PDK / 'ngspice' / PROCESS_FILE[setting['process']]}", f".temp {setting['temp']}",
            f".param vdd={setting['vdd']} {params}"]


def retarget(text, crossing, replace=()):
    """A deck of benches/ at the crossing: its kit, supply, temperature, scales and absolute includes."""
    lines = []
    for line in text.splitlines():
        if re.match(r"^\.include .*7nm_(TT|SS|FF)\.pm", line):
            continue
        if line.startswith(".param vdd="):
            lines += header(crossing)
            continue
        if line.startswith(".temp"):
            continue
        match = re.match(r"^\.include \.\./(\S+)$", line)
        if match:
            line = f".include {ROOT / match.group(1)}"
        for old, new in replace:
            if line.startswith(old):
                line = new
        lines.append(line)
    if sum(line.startswith(".param vdd=") for line in lines) != 1:
        raise CrossedError("the deck has no single .param vdd= line to retarget")
    return "\n".join(lines) + "\n"


def deck_replacements(bench, crossing):
    base = CROSSINGS[crossing]["base"]
    if bench == "tx_driver":
        slew = SLEW_CODE[base]
        return [(".param slew0=", f".param slew0={slew & 1} slew1={slew >> 1 & 1}")]
    if bench == "rx_preamp":
        replacements = [(".param peak=", f".param peak={PREAMP_PEAK}")]
        if crossing in GOHM_SHUNT:
            replacements.append((".options rshunt=", ".options rshunt=1e9 itl1=500 itl2=500"))
        return replacements
    return []


def folder_of(crossing):
    folder = BUILD / crossing
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {PDK / 'osdi' / 'bsimcmg.osdi'}\n")
    return folder


def echoed(log):
    """The 'name = number' lines of a log; a later line of the same name wins."""
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            if math.isfinite(value):
                figures[match.group(1)] = value
    return figures


def log_errors(log, may_fail=None):
    return [line.strip() for line in log.splitlines()
            if re.search(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small", line)
            and not (may_fail and re.search(may_fail, line))]


def run_deck(bench, crossing):
    folder = folder_of(crossing)
    deck = folder / DECKS[bench]
    source = (ROOT / "benches" / DECKS[bench]).read_text()
    deck.write_text(retarget(source, crossing, deck_replacements(bench, crossing)))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    return read_deck_log(bench, crossing, {"log": str(deck.with_suffix(".log").relative_to(ROOT)),
                                           "returncode": done.returncode})


def read_deck_log(bench, crossing, result):
    """Figures and the first unexpected error of a deck's stored log."""
    path = ROOT / result["log"]
    if not path.is_file():
        return {**result, "figures": {}, "error": f"{result['log']} is missing"}
    log = path.read_text()
    result = {key: value for key, value in result.items() if key not in ("figures", "error")}
    result["figures"] = derived(bench, echoed(log), CROSSINGS[crossing]["base"])
    errors = log_errors(log, MAY_FAIL.get(bench))
    if result["returncode"] != 0 or errors:
        result["error"] = f"ngspice: {(errors or ['exit code %d' % result['returncode']])[0]}"
    return result


# COMMAND BENCHES
def signoff_at(crossing):
    setting = CROSSINGS[crossing]
    options = []
    for name in ("vdd", "temp") + SCALES:
        options += ["--at", f"{name}={setting[name]}"]
    return options


def check_signoff_header(path, crossing):
    """The header signoff wrote must name the crossing's models, supply, temperature and scales."""
    setting = CROSSINGS[crossing]
    text = path.read_text()
    wanted = [PROCESS_FILE[setting["process"]], f".temp {float(setting['temp'])}"]
    values = dict(re.findall(r"^\.param (\w+)=(\S+)", text, flags=re.MULTILINE))
    wrong = [item for item in wanted if item not in text]
    wrong += [name for name in ("vdd",) + SCALES if abs(float(values.get(name, "nan")) - setting[name]) > 1e-9
              or name not in values]
    if wrong:
        raise CrossedError(f"{path} is not at {crossing}: {', '.join(wrong)}")


def run_pulse(crossing):
    """The pulse bench through signoff at the crossing."""
    setting = CROSSINGS[crossing]
    command = ["signoff", "sim", CONFIG, "pulse", "--corner", setting["base"], *signoff_at(crossing)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder = folder_of(crossing)
    (folder / "pulse_signoff.log").write_text(done.stdout + done.stderr)
    runs = sorted((ROOT / "build" / "signoff").glob("pawpulselane.sim.pulse/spec/pulse/*/command.log"),
                  key=lambda path: path.stat().st_mtime)
    result = {"figures": {}, "log": str((folder / "pulse_signoff.log").relative_to(ROOT))}
    if done.returncode != 0 or not runs:
        result["error"] = f"signoff sim pulse: exit code {done.returncode}"
        return result
    check_signoff_header(runs[-1].parent / "header.spice", crossing)
    result["figures"] = echoed(runs[-1].read_text())
    return result


def netlist_of(cells):
    """The cells as signoff includes them, comments dropped, so a device line ends with its parameters."""
    lines = []
    for cell in cells:
        for line in (ROOT / "cells" / f"{cell}.sp").read_text().splitlines():
            line = line.split(" $ ", 1)[0].rstrip()
            if line and not line.lstrip().startswith("*"):
                lines.append(line)
    return "\n".join(lines) + "\n"


def command_corner(crossing, name, cells):
    """The corner a bench script takes from signoff, written here: its folder, header and netlist."""
    folder = folder_of(crossing) / name
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text((folder.parent / ".spiceinit").read_text())
    (folder / "header.spice").write_text("\n".join(header(crossing)) + "\n")
    (folder / "cells.spice").write_text(netlist_of(cells))
    return {"folder": folder, "header": folder / "header.spice", "netlist": folder / "cells.spice",
            "name": crossing, "vdd": CROSSINGS[crossing]["vdd"]}


def run_offset(crossing):
    """The offset bench at the crossing, on one ngspice at a time.

    signoff runs this bench on two ngspice processes, so it is called here with its own corner."""
    import offset
    import spice

    corner = command_corner(crossing, "offset", OFFSET_CELLS)
    folder = corner["folder"]
    offset.WORKERS = 1
    result = {"figures": {}, "log": str(folder.relative_to(ROOT))}
    try:
        result["figures"] = {name: float(value) for name, value in offset.run_offset(corner).items()}
    except (spice.BenchError, offset.measure.MeasureError) as error:
        result["error"] = f"offset bench: {error}"
    return result


def clock_path_figures(delays):
    """Steps at the measured code pairs and the range, in ps, from {code: delay in s}."""
    pairs = [(code, code + 1) for code in CLOCK_PATH_CODES if code + 1 in CLOCK_PATH_CODES]
    steps = [(delays[high] - delays[low]) * 1e12 for low, high in pairs]
    return {"min_step_ps": min(steps), "max_step_ps": max(steps),
            "range_ps": (delays[max(CLOCK_PATH_CODES)] - delays[min(CLOCK_PATH_CODES)]) * 1e12,
            **{f"delay_code{code}_ps": delays[code] * 1e12 for code in CLOCK_PATH_CODES}}


def run_clock_path(crossing):
    """A few codes of the clock path through benches/clock_path.py, from power-up rather than an operating point."""
    import clock_path
    import spice

    corner = command_corner(crossing, "clock_path", CLOCK_PATH_CELLS)
    result = {"figures": {}, "log": str(corner["folder"].relative_to(ROOT))}
    try:
        result["figures"] = clock_path_figures(clock_path.measure_delays(corner, list(CLOCK_PATH_CODES), "clock_path",
                                                                         minutes=60))
    except spice.BenchError as error:
        result["error"] = f"clock path: {error}"
    return result


# PRE-AMPLIFIER FROM POWER-UP
# At ss, 0.665 V and -40 C no operating point is found with hysteresis on, so these decks ramp the supply from 0
# and start from transient initial conditions, as the lane and clock path decks do. The pads and vtt start at
# vdd/2, since vtt_source's 20 ns time constant would otherwise hold the common mode low for the whole run.
# Each pre-amplifier runs two decks. The first steps the trim code from 0 upward with the pads at rest, as the
# logic's calibration does, and for the nominal cell ramps the pads through the calibration threshold at codes 0
# and 31. The second ramps through the threshold at the kept code and its neighbours, then through both trip
# points at the kept code at each hysteresis code. A threshold is the mean of the up and down ramps' crossings,
# which takes the ramp's lag out; with hyst_en low the front end's loop gain is below one, so both cross at one
# static point.
CALIBRATION_SEEDS = (1, 2, 3)  # the offset bench's seeds, a data and a clock pre-amplifier each
CALIBRATION_WORKERS = 2
POWER_UP_SETTLE = 2e-9
# A code change from 7 to 8 lifted seed 3 clock's cal_out for about 250 ps at ss, 0.665 V and -40 C, where its
# threshold lies near zero, so each code is held for 2 ns; the logic waits 8 word cycles (5.3 ns) before it samples.
CODE_HOLD = 2e-9
CODE_CHECK = 0.6  # cal_out is read here in each hold as well as at its end, and both must agree
CONTROL_EDGE = 20e-12
RAMP_SETTLE = 300e-12
RAMP_HOLD = 200e-12
MOVE_RATE = 0.5e9  # V/s between ramps
RANGE_RAMP = {"span": 0.2, "rate": 20e6}  # codes 0 and 31, hysteresis off
NEAR_RAMP = {"span": 0.06, "rate": 10e6}  # the kept code and its neighbours, hysteresis off
TRIP_RAMP = {"span": 0.15, "rate": 5e6}  # the kept code at each hysteresis code, hysteresis on
CALIBRATION_STEP = 10e-12
CALIBRATION_HYST = 3
HYST_CODES = (0, 1, 2, 3)
TRIM_CODES = tuple(range(32))
DECK_CONTROLS = ("trim0", "trim1", "trim2", "trim3", "trim4", "hyst0", "hyst1", "hyst_en")


def control_levels(trim, hyst, hyst_en):
    levels = {f"trim{bit}": trim >> bit & 1 for bit in range(5)}
    levels.update({f"hyst{bit}": hyst >> bit & 1 for bit in range(2)})
    levels["hyst_en"] = int(bool(hyst_en))
    return levels


def code_step(trim):
    return {"kind": "code", "trim": trim, "hyst": CALIBRATION_HYST, "hyst_en": 0}


def ramp_step(trim, hyst, hyst_en, ramp):
    return {"kind": "ramp", "trim": trim, "hyst": hyst, "hyst_en": hyst_en, "low": -ramp["span"],
            "top": ramp["span"], "rate": ramp["rate"]}


def power_up_schedule(steps, vdd):
    """Breakpoints of the pad difference and of each control for a list of code and ramp steps, after the supply's
    ramp and POWER_UP_SETTLE, and the marks that each step is read at.

    A code step sets its codes with the pads at rest and holds them for CODE_HOLD. A ramp step moves the pads to its
    low level, sets its codes, ramps up to its top, holds, and ramps back to its low level."""
    from spice import POWER_UP

    if not steps:
        raise CrossedError("a power-up deck needs at least one step")
    first = control_levels(steps[0]["trim"], steps[0]["hyst"], steps[0]["hyst_en"])
    controls = {name: [(0.0, 0.0), (POWER_UP, first[name] * vdd)] for name in DECK_CONTROLS}
    diff = [(0.0, 0.0)]
    time = POWER_UP + POWER_UP_SETTLE
    marks = []

    def move(level, rate):
        nonlocal time
        if level != diff[-1][1]:
            diff.append((time, diff[-1][1]))
            time += abs(level - diff[-1][1]) / rate
            diff.append((time, level))

    def set_codes(step):
        levels = control_levels(step["trim"], step["hyst"], step["hyst_en"])
        for name in DECK_CONTROLS:
            level = levels[name] * vdd
            if controls[name][-1][1] != level:
                controls[name] += [(time, controls[name][-1][1]), (time + CONTROL_EDGE, level)]

    for index, step in enumerate(steps):
        if step["kind"] == "code":
            move(0.0, MOVE_RATE)
            if index:
                set_codes(step)
            start = time
            time += CODE_HOLD
            marks.append({"step": step, "check": start + CODE_CHECK * CODE_HOLD, "end": time})
        elif step["kind"] == "ramp":
            move(step["low"], MOVE_RATE)
            time += RAMP_SETTLE
            if index:
                set_codes(step)
            time += RAMP_SETTLE
            mark = {"step": step, "start": time}
            move(step["top"], step["rate"])
            time += RAMP_HOLD
            mark["top"] = time
            move(step["low"], step["rate"])
            time += RAMP_HOLD
            mark["end"] = time
            marks.append(mark)
        else:
            raise CrossedError(f"no step of kind {step['kind']}")
    diff.append((time, diff[-1][1]))
    for points in controls.values():
        points.append((time, points[-1][1]))
    return diff, controls, marks, time


def pwl_points(points, scale=1.0):
    return " ".join(f"{t * 1e12:.4f}p {v * scale:.6f}" for t, v in points)


def power_up_deck(corner, instance, steps, result_file, max_step=CALIBRATION_STEP):
    """The offset bench's pre-amplifier circuit and loads, from power-up through a list of steps."""
    from spice import POWER_UP, SOLVER_OPTIONS

    vdd = corner["vdd"]
    diff, controls, marks, stop = power_up_schedule(steps, vdd)
    load = "{2f*cap_scale}" if instance["kind"] == "data" else "{1f*cap_scale}"
    lines = [f"* {instance['label']} calibration from power-up at {corner['name']}", f".include {corner['header']}",
             f".include {corner['netlist']}", *[f".include {path}" for path in instance["includes"]], "",
             "* SUPPLY AND BIAS", f"Vdd vdd 0 PWL(0 0 {POWER_UP * 1e12:.0f}p {{vdd}})",
             "Xvtt vtt vdd 0 vtt_source", "Xbias vbn vbp vdd 0 bias_source",
             ".ic v(vtt)={vdd/2} v(padp)={vdd/2} v(padn)={vdd/2} v(srcp)={vdd/2} v(srcn)={vdd/2}", "",
             "* DIFFERENTIAL DRIVE",
             # the floating source sees its own 100 ohm and the two 50 ohm terminations
             f"Vdrive srcp srcn pwl({pwl_points(diff, 2.0)})", "Rlinep srcp padp 50", "Rlinen srcn padn 50",
             "Xterm padp padn vtt 0 rx_termination", "", "* CONTROLS THROUGH 1K"]
    lines += [f"V{name} {name}_src 0 pwl({pwl_points(points)})" for name, points in controls.items()]
    lines += [f"R{name} {name}_src {name} 1k" for name in DECK_CONTROLS] + ["Ren en vdd 1k", ""]
    lines += ["* DEVICE UNDER TEST",
              f"Xpreamp padp padn {' '.join(DECK_CONTROLS)} en vbn outp outn cal_out vdd 0 {instance['unit']}",
              f"Cload_p outp 0 {load}", f"Cload_n outn 0 {load}", "Ccal cal_out 0 {0.6f*cap_scale}", "",
              SOLVER_OPTIONS, ".control", f"tran 1p {stop * 1e12 + 1:.3f}p 0 {max_step * 1e12:g}p uic",
              "let diff = v(padp) - v(padn)", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {result_file} diff v(cal_out) v(outp)", ".endc", ".end", ""]
    return "\n".join(lines), marks, stop


def read_power_up(path, stop):
    table = measure.read_table(path, ["diff", "v(cal_out)", "v(outp)"])
    if table["time"][-1] < stop:
        raise measure.MeasureError(f"{path} stops at {table['time'][-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    return table


def kept_code(high):
    """The calibration rule on cal_out's level at each code from 0 upward: the first code at which it is high.
    Returns (code, failure) as the offset bench does: 0 when it is high at code 0 already, 31 when never."""
    high = [bool(level) for level in high]
    if len(high) != len(TRIM_CODES):
        raise CrossedError(f"cal_out read at {len(high)} codes, expected {len(TRIM_CODES)}")
    if high[0]:
        return 0, "high at code 0"
    if not any(high):
        return TRIM_CODES[-1], "never high"
    return high.index(True), None


def code_levels(table, marks, vdd):
    """cal_out high or low at each code step, read late in its hold and at its end, which must agree."""
    levels = []
    for mark in marks:
        check, end = measure.sample(table["time"], table["v(cal_out)"], [mark["check"], mark["end"]]) > vdd / 2
        if check != end:
            raise measure.MeasureError(f"cal_out still moving at trim code {mark['step']['trim']}")
        levels.append(bool(end))
    return levels


def ramp_crossings(table, mark, signal, vdd):
    """The pad difference where signal first rises through vdd/2 on the up ramp and first falls on the down ramp.
    The signal must be low at the ramp's start and end and high at its top."""
    time, diff, level = table["time"], table["diff"], table[signal]
    before, top, after = measure.sample(time, level, [mark["start"], mark["top"], mark["end"]])
    step = mark["step"]
    if not before < vdd / 2 < top or not after < vdd / 2:
        raise measure.MeasureError(f"{signal} at trim code {step['trim']}, hysteresis code {step['hyst']}: "
                                   f"{before:.3f}, {top:.3f} and {after:.3f} V at the ramp's start, top and end, "
                                   f"no crossing within +-{step['top'] * 1e3:.0f} mV")
    rising = measure.crossings(time, level, vdd / 2, "rise")
    falling = measure.crossings(time, level, vdd / 2, "fall")
    rising = rising[(rising >= mark["start"]) & (rising <= mark["top"])]
    falling = falling[(falling >= mark["top"]) & (falling <= mark["end"])]
    if not len(rising) or not len(falling):
        raise measure.MeasureError(f"{signal} at trim code {step['trim']}: no crossing between the ramp's marks")
    up, down = (float(np.interp(times[0], time, diff)) for times in (rising, falling))
    return up, down


def local_step(thresholds, code):
    """The threshold's step about a code from the codes either side, one-sided at the ends of the range."""
    low, high = max(code - 1, TRIM_CODES[0]), min(code + 1, TRIM_CODES[-1])
    missing = [item for item in (low, code, high) if item not in thresholds]
    if missing:
        raise CrossedError(f"no calibration threshold at trim code {missing[0]}")
    return (thresholds[low] - thresholds[high]) / (high - low)


def mode_differences(thresholds, code, midpoints):
    """The calibration threshold at the kept code with the rounding half step taken out, less the hysteresis-on
    midpoint there, at each hysteresis code (the offset bench's calibration mode)."""
    step = local_step(thresholds, code)
    return {hyst: thresholds[code] + 0.5 * step - middle for hyst, middle in midpoints.items()}


def worst_of(values):
    """The key and value of largest magnitude; on a tie the first key in sorted order."""
    if not values:
        raise CrossedError("nothing to pick a worst from")
    key = max(sorted(values), key=lambda item: abs(values[item]))
    return key, values[key]


def calibration_instances(body):
    """The nominal cell and the offset bench's mismatched copies of CALIBRATION_SEEDS, each in its own file."""
    import offset
    import preamp_dc

    instances = [{"label": "nominal", "kind": "data", "unit": "rx_preamp", "includes": []}]
    count = len(preamp_dc.device_names(body))
    for seed in CALIBRATION_SEEDS:
        shifts = offset.draw_shifts(seed, count)
        for kind in offset.KINDS:
            unit = f"rx_preamp_seed{seed:02d}_{kind}"
            instances.append({"label": f"seed{seed:02d}_{kind}", "kind": kind, "unit": unit, "body": body,
                              "shifts": shifts[kind]})
    return instances


def run_power_up(corner, instance, name, steps):
    """One deck of an instance; returns its table and marks."""
    from offset import run_deck

    folder = corner["folder"]
    result = folder / f"{instance['label']}_{name}.txt"
    text, marks, stop = power_up_deck(corner, instance, steps, result.name)
    run_deck(folder / f"{instance['label']}_{name}.sp", text, result, minutes=60)
    return read_power_up(result, stop), marks


def calibrate_from_power_up(corner, instance):
    """Kept code, calibration thresholds and trip points of one pre-amplifier; thresholds and trips in V."""
    import preamp_dc

    folder = corner["folder"]
    if "body" in instance:
        path = folder / f"{instance['unit']}.sp"
        path.write_text(preamp_dc.mismatched_copy(instance["body"], instance["unit"], instance["shifts"]))
        instance["includes"] = [path]
    vdd = corner["vdd"]
    nominal = instance["label"] == "nominal"
    steps = [code_step(code) for code in TRIM_CODES]
    if nominal:
        steps += [ramp_step(code, CALIBRATION_HYST, 0, RANGE_RAMP) for code in (TRIM_CODES[0], TRIM_CODES[-1])]
    table, marks = run_power_up(corner, instance, "codes", steps)
    code, failure = kept_code(code_levels(table, marks[:len(TRIM_CODES)], vdd))
    thresholds = {}
    for mark in marks[len(TRIM_CODES):]:
        thresholds[mark["step"]["trim"]] = float(np.mean(ramp_crossings(table, mark, "v(cal_out)", vdd)))

    near = sorted({max(code - 1, TRIM_CODES[0]), code, min(code + 1, TRIM_CODES[-1])} - set(thresholds))
    steps = [ramp_step(item, CALIBRATION_HYST, 0, NEAR_RAMP) for item in near]
    steps += [ramp_step(code, hyst, 1, TRIP_RAMP) for hyst in HYST_CODES]
    table, marks = run_power_up(corner, instance, "trips", steps)
    for mark in marks[:len(near)]:
        thresholds[mark["step"]["trim"]] = float(np.mean(ramp_crossings(table, mark, "v(cal_out)", vdd)))
    trips = {mark["step"]["hyst"]: ramp_crossings(table, mark, "v(outp)", vdd) for mark in marks[len(near):]}
    midpoints = {hyst: 0.5 * (up + down) for hyst, (up, down) in trips.items()}
    return {"code": code, "failure": failure, "thresholds": thresholds, "trips": trips,
            "modes": mode_differences(thresholds, code, midpoints)}


def calibration_figures(results):
    """The bench's figures in mV from each pre-amplifier's result, or its error as a string."""
    mv = 1e3
    figures = {"preamps_measured": float(sum(not isinstance(item, str) for item in results.values())),
               "preamps_failed": float(sum(isinstance(item, str) for item in results.values()))}
    nominal = results.get("nominal")
    if isinstance(nominal, dict):
        high, low = (nominal["thresholds"].get(code) for code in (TRIM_CODES[0], TRIM_CODES[-1]))
        if high is not None and low is not None:
            figures.update(trim_range_high_mv=high * mv, trim_range_low_mv=low * mv,
                           trim_range_mv=min(high, -low) * mv)
    measured = {label: item for label, item in results.items() if not isinstance(item, str)}
    if measured:
        figures["calibration_failures"] = float(sum(item["failure"] is not None for item in measured.values()))
        modes = {(label, hyst): value for label, item in measured.items() for hyst, value in item["modes"].items()}
        figures["mode_difference_mv"] = abs(worst_of(modes)[1]) * mv
    for label, item in measured.items():
        figures[f"{label}_trim_code"] = float(item["code"])
        for code, value in sorted(item["thresholds"].items()):
            figures[f"{label}_threshold_c{code}_mv"] = value * mv
        for hyst, (up, down) in sorted(item["trips"].items()):
            figures[f"{label}_trip_up_h{hyst}_mv"] = up * mv
            figures[f"{label}_trip_down_h{hyst}_mv"] = down * mv
            figures[f"{label}_mode_h{hyst}_mv"] = item["modes"][hyst] * mv
    return figures


def run_calibration(crossing):
    """Trim range and calibration of the nominal pre-amplifier and the seeds' copies, every deck from power-up."""
    from concurrent.futures import ThreadPoolExecutor

    import preamp_dc
    import spice

    corner = command_corner(crossing, "calibration", OFFSET_CELLS)
    body = preamp_dc.preamp_subcircuit(corner["netlist"].read_text())
    instances = calibration_instances(body)

    def attempt(instance):
        try:
            return calibrate_from_power_up(corner, instance)
        except (spice.BenchError, measure.MeasureError, CrossedError) as error:
            return f"{type(error).__name__}: {error}"

    with ThreadPoolExecutor(max_workers=CALIBRATION_WORKERS) as pool:
        results = dict(zip([item["label"] for item in instances], pool.map(attempt, instances)))
    failures = [f"{label}: {item}" for label, item in results.items() if isinstance(item, str)]
    failures += [f"{label}: calibration {item['failure']} (kept code {item['code']})"
                 for label, item in results.items() if not isinstance(item, str) and item["failure"]]
    return {"figures": calibration_figures(results), "failures": failures,
            "log": str(corner["folder"].relative_to(ROOT))}


# RUNS
def stored(crossing, bench):
    path = BUILD / crossing / f"{bench}.json"
    if not path.is_file():
        return None
    result = json.loads(path.read_text())
    return read_deck_log(bench, crossing, result) if bench in DECKS and "returncode" in result else result


def run(bench, crossing):
    print(f"{bench} at {crossing}", flush=True)
    try:
        if bench == "pulse":
            result = run_pulse(crossing)
        elif bench == "offset":
            result = run_offset(crossing)
        elif bench == "clock_path":
            result = run_clock_path(crossing)
        elif bench == "calibration":
            result = run_calibration(crossing)
        else:
            result = run_deck(bench, crossing)
    except (CrossedError, OSError, ValueError, KeyError) as error:
        result = {"figures": {}, "error": f"{type(error).__name__}: {error}"}
    result["finished"] = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    (folder_of(crossing) / f"{bench}.json").write_text(json.dumps(result, indent=1))
    print(f"  {result.get('error', 'done')}", flush=True)
    return result


def describe(crossing):
    setting = CROSSINGS[crossing]
    return (f"{setting['process']}, {setting['vdd']} V, {setting['temp']} C, res_scale {setting['res_scale']}, "
            f"cap_scale {setting['cap_scale']}, coupling_scale {setting['coupling_scale']}, "
            f"wire_scale {setting['wire_scale']}; codes of {setting['base']} (slew {SLEW_CODE[setting['base']]}, "
            f"hysteresis {HYST_CODE[setting['base']]})")


def report(runs, command, date, crossings=tuple(CROSSINGS), benches=BENCHES):
    """The record of the runs of the crossings and benches named, judged against the budget."""
    lines = [f"# Written by {command}", f"# {date}, schematic", "",
             "CROSSINGS"]
    lines += [f"  {name:<20} {describe(name)}" for name in crossings]
    lines += ["", "RUNS"]
    for crossing in crossings:
        for bench in benches:
            run_result = runs.get((crossing, bench))
            state = "not run" if run_result is None else run_result.get("error") or "ok"
            when = "" if run_result is None else run_result["finished"]
            lines.append(f"  {crossing:<20} {bench:<14} {when:<22} {state}")
            lines += [f"    {failure}" for failure in (run_result or {}).get("failures", [])]
    lines += ["", "BLOCKS"]
    summary = []
    for block in block_names(benches):
        for crossing in crossings:
            verdict, figure_lines = judge_block(block, crossing, runs, benches)
            lines.append(f"  {block:<24} {crossing:<20} {verdict.upper()}")
            lines += figure_lines
            summary.append(verdict)
    judged = [item for item in summary if item != "n/a"]
    lines += ["", f"SUMMARY {judged.count('pass')} of {len(judged)} block and crossing pairs pass", ""]
    detailed = [(crossing, bench) for crossing in crossings for bench in benches
                if bench in DETAILED and runs.get((crossing, bench), {}).get("figures")]
    if detailed:
        lines.append("FIGURES")
        for crossing, bench in detailed:
            lines.append(f"  {crossing} {bench}")
            lines += [f"    {name:<40} {value:.6g}" for name, value in runs[(crossing, bench)]["figures"].items()]
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Every block's shortest bench at the crossed corners.")
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS))
    parser.add_argument("--bench", action="append", choices=list(BENCHES))
    parser.add_argument("--report-only", action="store_true", help="judge the runs stored in build/crossed")
    parser.add_argument("--report", type=Path,
                        help="write the record of the crossings and benches named to this file, rather than that of "
                             "every one to runs/crossed_corners.txt")
    arguments = parser.parse_args(argv)
    crossings = arguments.crossing or list(CROSSINGS)
    benches = arguments.bench or list(BENCHES)

    runs = {}
    for crossing in CROSSINGS:
        for bench in BENCHES:
            if not arguments.report_only and crossing in crossings and bench in benches:
                runs[(crossing, bench)] = run(bench, crossing)
            elif stored(crossing, bench) is not None:
                runs[(crossing, bench)] = stored(crossing, bench)
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    command = " ".join(["benches/crossed.py", *(sys.argv[1:] if argv is None else argv)])
    if arguments.report:
        selected = [name for name in CROSSINGS if name in crossings], [name for name in BENCHES if name in benches]
        text = report(runs, command, date, *selected)
        path = arguments.report if arguments.report.is_absolute() else ROOT / arguments.report
    else:
        text, path = report(runs, command, date), REPORT
    path.write_text(text)
    print(text)
    return 0 if "FAIL" not in text.split("BLOCKS", 1)[1] else 1


if __name__ == "__main__":
    sys.exit(main())
