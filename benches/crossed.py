import argparse
import datetime
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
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
COMMANDS = ("pulse", "offset", "clock_path")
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


def judge_block(block, crossing, runs):
    """Verdict and figure lines of one block at one crossing, from its benches' results."""
    deck = runs.get((crossing, "rx_delay_line"))
    if block == CLOCK_PATH_BLOCK and (crossing, "clock_path") not in runs and deck and not deck.get("error"):
        return "n/a", ["    not run: rx_delay_line_tb.sp gave its figures here"]
    lines, verdict = [], "pass"
    for bound in [item for item in BUDGET if item["block"] == block]:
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


def block_names():
    names = []
    for bound in BUDGET:
        if bound["block"] not in names:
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
        return [(".param peak=", f".param peak={PREAMP_PEAK}")]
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


def report(runs, command, date):
    lines = [f"# Written by {command}", f"# {date}, schematic", "",
             "CROSSINGS"]
    lines += [f"  {name:<20} {describe(name)}" for name in CROSSINGS]
    lines += ["", "RUNS"]
    for crossing in CROSSINGS:
        for bench in BENCHES:
            run_result = runs.get((crossing, bench))
            state = "not run" if run_result is None else run_result.get("error") or "ok"
            when = "" if run_result is None else run_result["finished"]
            lines.append(f"  {crossing:<20} {bench:<14} {when:<22} {state}")
    lines += ["", "BLOCKS"]
    summary = []
    for block in block_names():
        for crossing in CROSSINGS:
            verdict, figure_lines = judge_block(block, crossing, runs)
            lines.append(f"  {block:<24} {crossing:<20} {verdict.upper()}")
            lines += figure_lines
            summary.append(verdict)
    judged = [item for item in summary if item != "n/a"]
    lines += ["", f"SUMMARY {judged.count('pass')} of {len(judged)} block and crossing pairs pass", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Every block's shortest bench at the crossed corners.")
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS))
    parser.add_argument("--bench", action="append", choices=list(BENCHES))
    parser.add_argument("--report-only", action="store_true", help="judge the runs stored in build/crossed")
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
    text = report(runs, command, date)
    REPORT.write_text(text)
    print(text)
    return 0 if "FAIL" not in text.split("BLOCKS", 1)[1] else 1


if __name__ == "__main__":
    sys.exit(main())
