import argparse
import datetime
import json
import os
import re
import resource
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from clock_path import LANE_TAP, delay_table_deck  # noqa: E402
from codes import SLEW_CODE  # noqa: E402
from spice import CLOCK_PERIOD, POWER_UP, UI, bit_source, pwl, tie  # noqa: E402
from tx_clock_path import measure_tx_path  # noqa: E402

sys.path.insert(0, str(ROOT))
from model.lane import charge_time_ps  # noqa: E402
from model.trim import TrimError, fit_trim, group_fields  # noqa: E402

BUILD = ROOT / "build" / "fit"
LIMITS = ROOT / "signoff" / "pawpulselane.limits.toml"
CONFIG = ROOT / "signoff" / "pawpulselane.toml"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"
PROCESS_FILE = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

SLEW_CODES = range(4)
CURSORS = np.arange(-1, 9)  # pulse samples at the peak and whole UIs around it
SHAPE_PS = np.arange(-96.0, 208.0, 8.0)  # from before the slowest edge starts to rise
CHANNELS = {"pulse": "channel_6db", "pulse_9db": "channel_9db"}
TRIM_CODES = (0, 8, 16, 24, 31)
ROUTING_SKEW_PS = 5.0
NOISE_MV_RMS = 1.0
JITTER_PS_RMS = 0.7
CAL_NOISE_MV_RMS = 1.0
WIRE_PS = 0.1  # one 0.15 fF local net between the pre-amplifier output and the SAFF pins


class FitError(Exception):
    pass


# CORNERS
def corner_table():
    return {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def leaf_cells():
    return tomllib.loads(CONFIG.read_text())["library"]["cells"]


def header_text(corner):
    """The lines signoff's header holds: models, temperature, supply and the four scales."""
    lines = [f"* {corner['name']}", f".include {PDK / 'ngspice' / PROCESS_FILE[corner['process']]}",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def development_corner(name, folder=None):
    """A corner as signoff's corner_from_environment gives it, built from the specification's corner table and
    the listed cells, with its own header, netlist and .spiceinit in build/fit/NAME."""
    table = corner_table()
    if name not in table:
        raise FitError(f"no corner '{name}' in {LIMITS.relative_to(ROOT)}")
    corner = table[name]
    folder = Path(folder or BUILD / name)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {PDK / 'osdi' / 'bsimcmg.osdi'}\n")
    (folder / "header.spice").write_text(header_text(corner))
    cells = [f"* {cell}\n" + (ROOT / "cells" / f"{cell}.sp").read_text() for cell in leaf_cells()]
    (folder / "cells.spice").write_text("".join(cells))
    return {"folder": folder, "header": folder / "header.spice", "netlist": folder / "cells.spice",
            "name": name, "vdd": float(corner["vdd"])}


def corner_temperature(corner):
    found = re.findall(r"^\.temp\s+(\S+)", Path(corner["header"]).read_text(), flags=re.MULTILINE)
    if len(found) != 1:
        raise FitError(f"{corner['header']} sets the temperature {len(found)} times")
    return float(found[0])


def retargeted_corner(corner, name, vdd=None, temperature=None):
    """The corner's header with its supply or temperature changed, and a measure that echoes the supply so the
    log shows that the change took effect."""
    text = Path(corner["header"]).read_text()
    vdd = corner["vdd"] if vdd is None else vdd
    temperature = corner_temperature(corner) if temperature is None else temperature
    text, supplies = re.subn(r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd:.6g}", text, flags=re.MULTILINE)
    text, temperatures = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temperature:.6g}", text, flags=re.MULTILINE)
    if supplies != 1 or temperatures != 1:
        raise FitError(f"{corner['header']} has {supplies} '.param vdd=' and {temperatures} '.temp' lines, "
                       "not one each")
    text += f".meas tran fit_supply find v(vdd) at={POWER_UP * 1.5 * 1e12:.0f}p\n"
    header = Path(corner["folder"]) / f"{name}_header.spice"
    header.write_text(text)
    return dict(corner, header=header, vdd=vdd, temperature=temperature)


def check_retargeted(log, corner, deck):
    """Every analysis of the log at the retargeted temperature, and the supply measured at the retargeted vdd."""
    temperatures = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    supplies = [float(value) for value in re.findall(r"^fit_supply\s*=\s*(\S+)", log, flags=re.MULTILINE)]
    if not temperatures or any(abs(value - corner["temperature"]) > 1e-3 for value in temperatures):
        raise FitError(f"{deck}: analyses at {sorted(set(temperatures))} C, not at {corner['temperature']} C")
    if not supplies or any(abs(value - corner["vdd"]) > 1e-4 for value in supplies):
        raise FitError(f"{deck}: supply measured at {sorted(set(supplies))} V, not at {corner['vdd']} V")


# NGSPICE
CPU_SECONDS = {}  # deck name: CPU seconds of its ngspice run


def run_ngspice(deck):
    path = deck.with_suffix(".log")
    with open(path, "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log_file,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    CPU_SECONDS[deck.name] = usage.ru_utime + usage.ru_stime
    code = os.waitstatus_to_exitcode(status)
    log = path.read_text(errors="replace")
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small", line)]
    if code != 0 or bad:
        raise FitError(f"ngspice failed on {deck}: {(bad or ['exit code %d' % code])[0].strip()}")
    return log


def echoed(log, deck):
    """The 'name = value' lines a deck echoes."""
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    if not figures:
        raise FitError(f"{deck} printed no figures")
    return figures


def require(figures, names, deck):
    missing = [name for name in names if name not in figures or not np.isfinite(figures[name])]
    if missing:
        raise FitError(f"{deck} printed no {', '.join(missing)}")


def read_waveforms(path, columns, stop):
    """Columns of a wrdata file that must reach the deck's stop time."""
    try:
        table = measure.read_table(path, columns)
    except measure.MeasureError as error:
        raise FitError(f"unreadable run: {error}")
    if table["time"][-1] < stop - 1e-12:
        raise FitError(f"{path} stops at {table['time'][-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    return table


def bench_circuit(source, corner, drop=()):
    """The circuit of a deck in benches/ on the corner's header and netlist: its own models, cell includes,
    supply, scales and temperature taken out, and lines starting with any of drop left out with their
    continuations."""
    lines, skipping = [], False
    text = (ROOT / "benches" / source).read_text().split("\n.control", 1)[0]
    for number, line in enumerate(text.splitlines()):
        if number == 0:
            lines += [line, f".include {corner['header']}", f".include {corner['netlist']}"]
            continue
        if line.startswith("+") and skipping:
            continue
        skipping = line.startswith(drop) if drop else False
        if skipping or re.match(r"^\.include\s", line) or re.match(r"^\.param\s+vdd\s*=", line) \
                or line.startswith(".temp"):
            continue
        lines.append(line)
    return lines


def peak_time(time, signal, index):
    """The time of a sampled maximum, refined by a parabola through it and its neighbours."""
    if index <= 0 or index >= len(time) - 1:
        return time[index]
    window = slice(index - 1, index + 2)
    a, b, _ = np.polyfit(time[window] - time[index], signal[window], 2)
    if a >= 0:
        return time[index]
    return time[index] + float(np.clip(-b / (2 * a), time[index - 1] - time[index], time[index + 1] - time[index]))


# PULSE RESPONSE
# Every driver starts active from the operating point, except the 6 dB victim, which starts idle. Both
# neighbours rise together first, so the crosstalk of one neighbour is half of what the quiet victim sees. The
# victim then rises and falls once, and the 6 dB one leaves idle before and enters it after. Rise and fall are
# averaged, since their peaks differ by up to 3 ps at slew code 3. Events are 12 UI apart, where the pulse's
# tail is under 0.5 % of its peak. As in the pulse bench, the neighbours' pads carry their terminations but no
# pre-amplifiers, which move the victim's pad by under 0.01 mV.
# The victim then sends two lone bits, 1 and 2 UI long, each 12 UI after the edge before. A bit's second edge
# comes while the driver may still be on its first, and at the low slew codes the pulse of an edge 1 UI after the
# one before is up to 26 % smaller at the lone transition's peak (slow, slew code 0) and 8 ps earlier, which no
# sum of lone transitions gives. Each second edge's own pulse is the bit's less the lone rising transition's, taken for either sign and
# for every transition that far after the one before.
# From 3 UI on the driver has settled: at slow and slew code 0, the slowest edge, a 3 UI bit added to this deck
# gave the lone transition's pulse within 0.6 mV at every cursor, and within 0.3 mV at slew code 1 and at
# typical. The lone transition therefore stands for every spacing of 3 UI or more.
START = 0.1e-9
EVENTS = {"pulse": {"neighbours": 1, "release": 13, "rise": 25, "fall": 37, "bits": {1: 49, 2: 62}, "enter": 76,
                    "slots": 88},
          "pulse_9db": {"neighbours": 1, "rise": 13, "fall": 25, "bits": {1: 37, 2: 50}, "slots": 64}}
EDGE_SPACINGS = (1, 2)  # UI after the transition before
PULSE_STEP = 2e-12


def slot_time(slot):
    return START + slot * UI


# The pre-amplifier holds either state at zero input, so the operating point has three solutions, and with the
# drivers and the channel around it no one start finds it at every corner and code. Each deck tries these in
# turn: initial conditions on the outputs and comparison nodes, a nodeset on them, one on the outputs, and none.
# A nodeset only starts Newton: with the feedback branches tied, the slow delay deck's operating point came out
# at the balanced solution, both outputs near 0.15 V, and its first test switched 0.15 mV below the trip point;
# initial conditions hold the low state through the operating point. A start can also be one from which the first
# time steps fail: the fast delay deck at hysteresis code 3 stopped at 14.6 ps on "Timestep too small" from the
# first start, and ran from the other two.
PREAMP_NODESETS = ([".ic v(preamp_outp)=0 v(preamp_outn)={vdd} v(xpreamp.op)={vdd} v(xpreamp.on)=0"],
                   [".nodeset v(preamp_outp)=0 v(preamp_outn)={vdd} v(xpreamp.op)={vdd} v(xpreamp.on)=0"],
                   [".nodeset v(preamp_outp)=0 v(preamp_outn)={vdd}"], [])
OPERATING_POINT_FAILURE = "Transient op failed"
START_FAILURES = (OPERATING_POINT_FAILURE, "Timestep too small")


def start_failed(error):
    """Whether a deck stopped where another start of the operating point may get through."""
    return any(failure in str(error) for failure in START_FAILURES)


def pulse_deck(corner, group, slew, data_file, nodeset=0):
    vdd = corner["vdd"]
    channel = CHANNELS[group]
    events = EVENTS[group]
    slots = range(events["slots"])
    lines = [f"* pawpulselane pulse response through {channel} at {corner['name']}, slew code {slew}",
             f".include {corner['header']}", f".include {corner['netlist']}",
             f".include {ROOT / 'channel' / channel}.sp",
             "Vdd_tx vdd_tx 0 {vdd}", "Vdd_rx vdd_rx 0 {vdd}",
             "Xvtt_tx vtt_tx vdd_tx 0 vtt_source", "Xvtt_rx vtt_rx vdd_rx 0 vtt_source",
             "Xbias vbn vbp vdd_rx 0 bias_source", "", "* TRANSMITTERS"]
    for lane, rise, fall in (("v", events["rise"], events["fall"]), ("a1", events["neighbours"], len(slots)),
                             ("a3", events["neighbours"], len(slots))):
        bits = [1 if rise <= slot < fall or (lane == "v" and any(start <= slot < start + spacing
                                                                 for spacing, start in events["bits"].items()))
                else 0 for slot in slots]
        lines += bit_source(f"d_{lane}", f"d_{lane}", bits, START, vdd, 200)
        lines += bit_source(f"db_{lane}", f"db_{lane}", bits, START, vdd, 200, complement=True)
        if lane == "v" and "release" in events:
            lines += pwl("idle_v", "idle_v_src", "idle_v",
                         [0, slot_time(events["release"]), slot_time(events["enter"])], [1, 0, 1], vdd, 200)
        else:
            lines.append(tie(f"idle_{lane}", f"idle_{lane}", 0, "vdd_tx"))
        lines += [tie(f"en_{lane}", f"en_{lane}", 1, "vdd_tx"),
                  tie(f"slew0_{lane}", f"slew0_{lane}", slew & 1, "vdd_tx"),
                  tie(f"slew1_{lane}", f"slew1_{lane}", slew >> 1 & 1, "vdd_tx"),
                  f"Xdriver_{lane} d_{lane} db_{lane} en_{lane} idle_{lane} slew0_{lane} slew1_{lane} vtt_tx"
                  f" outp_{lane} outn_{lane} vdd_tx 0 tx_driver",
                  f"Xcoupler_{lane} outp_{lane} outn_{lane} vtt_tx txp_{lane} txn_{lane} 0 tx_coupler",
                  f"Cw_outp_{lane} outp_{lane} 0 {{0.15f*cap_scale*wire_scale}}",
                  f"Cw_outn_{lane} outn_{lane} 0 {{0.15f*cap_scale*wire_scale}}"]
    lines += ["", "* CHANNEL",
              f"Xchannel txp_a1 txn_a1 txp_v txn_v txp_a3 txn_a3 rxp_a1 rxn_a1 rxp_v rxn_v rxp_a3 rxn_a3 {channel}",
              "", "* RECEIVERS"]
    lines += [tie(f"trim{bit}", f"trim{bit}", 16 >> bit & 1, "vdd_rx") for bit in range(5)]
    lines += [tie("hyst0", "hyst0", 0, "vdd_rx"), tie("hyst1", "hyst1", 1, "vdd_rx"),
              tie("hyst_en", "hyst_en", 1, "vdd_rx"), tie("en_rx", "en_rx", 1, "vdd_rx")]
    lines += [f"Xtermination_{lane} rxp_{lane} rxn_{lane} vtt_rx 0 rx_termination" for lane in ("v", "a1", "a3")]
    lines += ["Xpreamp rxp_v rxn_v trim0 trim1 trim2 trim3 trim4 hyst0 hyst1 hyst_en en_rx vbn preamp_outp"
              " preamp_outn cal vdd_rx 0 rx_preamp",
              "Cload_p preamp_outp 0 {2f*cap_scale}", "Cload_n preamp_outn 0 {2f*cap_scale}",
              "Ccal cal 0 {0.6f*cap_scale}"]
    lines += PREAMP_NODESETS[nodeset]
    saves = ["v(rxp_v)", "v(rxn_v)"]
    lines += ["", "* ANALYSIS", ".options rshunt=1e12 klu", ".save " + " ".join(saves),
              f".tran 1p {slot_time(events['slots']) * 1e12:.1f}p 0 {PULSE_STEP * 1e12:.0f}p", ".control",
              "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {data_file} " + " ".join(saves), ".endc",
              ".end", ""]
    return "\n".join(lines)


def pulse_figures(time, pad, group="pulse"):
    """Cursors, shape and latency of the victim's own pulse, the crosstalk of one neighbour, and with the 6 dB
    channel the idle half pulses."""
    events = EVENTS[group]
    at = lambda when: np.interp(when, time, pad) * 1e3  # noqa: E731
    if time[-1] < slot_time(events["slots"]) - 1e-12:
        raise FitError(f"the pulse run stopped at {time[-1] * 1e9:.3f} ns")

    def peak_after(slot, sign):
        window = np.flatnonzero((time > slot_time(slot)) & (time < slot_time(slot) + 4 * UI))
        index = window[np.argmax(sign * pad[window])]
        return peak_time(time, sign * pad, index) - slot_time(slot)

    rise, fall = slot_time(events["rise"]), slot_time(events["fall"])
    latency_rise, latency_fall = peak_after(events["rise"], +1), peak_after(events["fall"], -1)
    cursors = (at(rise + latency_rise + CURSORS * UI) - at(fall + latency_fall + CURSORS * UI)) / 2
    if cursors[1] <= 0:
        raise FitError("the victim's pulse has no positive peak")
    latency = (latency_rise + latency_fall) / 2
    figures = {"cursors_mv": cursors.tolist(),
               "shape_mv": ((at(rise + latency_rise + SHAPE_PS * 1e-12)
                             - at(fall + latency_fall + SHAPE_PS * 1e-12)) / 2).tolist(),
               "latency_ps": latency * 1e12, "latency_rise_ps": latency_rise * 1e12,
               "latency_fall_ps": latency_fall * 1e12,
               "crosstalk_mv": (at(slot_time(events["neighbours"]) + latency + CURSORS * UI) / 2).tolist()}
    # the lone rise comes 12 UI after the release and each bit 12 UI after the edge before, whose tails there
    # differ by under 0.5 mV
    def second_edge(spacing, offsets):
        second = slot_time(events["bits"][spacing] + spacing) + latency
        return -(at(second + offsets) - at(rise + latency + spacing * UI + offsets))

    figures["edge_cursors_mv"] = [second_edge(spacing, CURSORS * UI).tolist() for spacing in EDGE_SPACINGS]
    if group == "pulse":
        figures["bit_cursors_mv"] = figures["edge_cursors_mv"][0]
        figures["bit_shape_mv"] = second_edge(1, SHAPE_PS * 1e-12).tolist()
    if "release" in events:
        leave = -at(slot_time(events["release"]) + peak_after(events["release"], -1))
        enter = at(slot_time(events["enter"]) + peak_after(events["enter"], +1))
        figures.update(idle_leave_ratio=leave / cursors[1], idle_enter_ratio=enter / cursors[1])
    return figures


def run_pulse(corner, group, slew):
    name = f"fit_{group}_slew{slew}"
    deck = Path(corner["folder"]) / f"{name}.sp"
    data = deck.with_suffix(".txt")
    for nodeset in range(len(PREAMP_NODESETS)):
        data.unlink(missing_ok=True)
        deck.write_text(pulse_deck(corner, group, slew, data.name, nodeset))
        try:
            run_ngspice(deck)
            break
        except FitError as error:
            if not start_failed(error) or nodeset == len(PREAMP_NODESETS) - 1:
                raise
    table = read_waveforms(data, ["v(rxp_v)", "v(rxn_v)"], slot_time(EVENTS[group]["slots"]))
    return pulse_figures(table["time"], table["v(rxp_v)"] - table["v(rxn_v)"], group)


# PRE-AMPLIFIER
# The bench deck's dc sweeps give the trip points at each hysteresis code and the trim step. The delay runs then
# put test pulses in the channel's own pulse shape on the pad, at set overdrives past the trip points just
# found, at the lowest and highest hysteresis codes. Tests alternate in sign so each one finds the output in the
# state it must leave; a test that finds it in the other state (the test before did not switch) tells nothing.
PULSE_SPACING = 350e-12
TRAIN_START = 0.2e-9
PREAMP_STEP = 2e-12
DELAY_CODES = (0, 3)
CHARGE_CODES = (0, 1, 2, 3)  # the delay table pools the first two, the charge fit takes each code alone
# The first two overdrives of each code bracket the switching threshold at fast, where the pre-amplifier with
# resistor-shared loads switched on every test from 8 mV up.
OVERDRIVES_MV = {0: (2, 5, 8, 16, 24, 32, 40, 60, 90, 140, 200), 1: (2, 5, 10, 18, 26, 34, 42, 64, 100, 150),
                 2: (2, 5, 11, 19, 27, 35, 43, 67, 105, 160), 3: (2, 5, 12, 20, 28, 36, 44, 70, 110, 170)}
SETTLED_BEFORE = 70e-12  # the output is judged this long before the next test's centre, ahead of its pulse
SWEEP = (-0.2, 0.2, 0.001)  # V; every trip point lies within 0.15 V


def train_times(count):
    return TRAIN_START + np.arange(count) * PULSE_SPACING


def train_stop(count):
    return TRAIN_START + count * PULSE_SPACING - SETTLED_BEFORE + 10e-12


def train_peaks(overdrives_mv, trip_up_mv, trip_down_mv):
    """Pad peaks in mV of the tests, each overdrive first positive and then negative."""
    return [peak for overdrive in overdrives_mv for peak in (trip_up_mv + overdrive, trip_down_mv - overdrive)]


def train_source(shape_mv, peaks_mv):
    shape = np.asarray(shape_mv, dtype=float)
    if shape.shape != SHAPE_PS.shape or not np.all(np.isfinite(shape)) or shape.max() <= 0:
        raise FitError("the pulse shape for the pre-amplifier runs is missing or garbled")
    shape = shape / shape.max()
    points = [(0.0, 0.0)]
    for centre, peak in zip(train_times(len(peaks_mv)), peaks_mv):
        points.append((centre + (SHAPE_PS[0] - 16) * 1e-12, 0.0))
        points += [(centre + time * 1e-12, peak * value / 1000) for time, value in zip(SHAPE_PS, shape)]
        points.append((centre + (SHAPE_PS[-1] + 60) * 1e-12, 0.0))
    return "Vpulse sum ramp pwl(" + " ".join(f"{time * 1e12:.2f}p {value:.5f}" for time, value in points) + ")"


def preamp_circuit(corner, source):
    """The bench deck's circuit with its slow ramp after 4 ns taken out, which the delay runs outlast."""
    lines = bench_circuit("rx_preamp_tb.sp", corner, drop=(".param peak", ".param drive", "Vpulse", "Vramp"))
    return lines + ["Vramp ramp 0 dc 0", source]


def trip_deck(corner):
    sweep = "{} {} {}".format(*SWEEP)
    lines = preamp_circuit(corner, "Vpulse sum ramp 0")
    lines += [".control", "op", "let supply = v(vdd)", 'set vhi = "$&supply"', "let half = v(vdd)/2",
              'set vmid = "$&half"', "", "* TRIP POINTS WITH HYSTERESIS",
              "foreach code 0 1 2 3",
              "  let bit0 = $code - 2*floor($code/2)", "  let bit1 = floor($code/2)",
              "  let level = bit0*$vhi", "  alter vh0 dc = $&level", "  let level = bit1*$vhi",
              "  alter vh1 dc = $&level",
              f"  dc vramp {sweep}", "  let pad = v(padp) - v(padn)", "  meas dc up find pad when v(outp)=$vmid rise=1", '  set upper = "$&up"',
              "  dc vramp {1} {0} -{2}".format(*SWEEP), "  let pad = v(padp) - v(padn)",
              "  meas dc down find pad when v(outp)=$vmid fall=1", '  set lower = "$&down"',
              "  let hyst = ($upper - $lower)/2*1000", "  let upper_mv = $upper*1000", "  let lower_mv = $lower*1000",
              '  echo "trip_up_h$code = $&upper_mv"', '  echo "trip_down_h$code = $&lower_mv"',
              '  echo "hysteresis_h$code = $&hyst"', "end", "", "* TRIM STEP",
              "alter vh0 dc = 0", "alter vh1 dc = 0", "alter vhen dc = 0",
              "foreach code " + " ".join(map(str, TRIM_CODES))]
    for bit in range(5):
        lines += [f"  let level = (floor($code/{1 << bit}) - 2*floor($code/{2 << bit}))*$vhi",
                  f"  alter vt{bit} dc = $&level"]
    # with hysteresis off the logic reads cal_out, which compares both comparison halves
    lines += [f"  dc vramp {sweep}", "  let pad = v(padp) - v(padn)", "  meas dc up find pad when v(cal_out)=$vmid rise=1",
              "  let trip_mv = up*1000", '  echo "trim_trip_c$code = $&trip_mv"', "end", ".endc", ".end", ""]
    return "\n".join(lines)


# the characterisation deck's pre-amplifier, started from either held state or from none, as PREAMP_NODESETS
DECK_NODESETS = ([".ic v(outp)=0 v(outn)={vdd} v(xpreamp.op)={vdd} v(xpreamp.on)=0"],
                 [".nodeset v(outp)=0 v(outn)={vdd} v(xpreamp.op)={vdd} v(xpreamp.on)=0"],
                 [".nodeset v(outp)=0 v(outn)={vdd}"], [])


def delay_deck(corner, shape_mv, code, peaks_mv, data_file, nodeset=0):
    vdd = corner["vdd"]
    lines = preamp_circuit(corner, train_source(shape_mv, peaks_mv)) + DECK_NODESETS[nodeset]
    for bit in range(2):
        found = [index for index, line in enumerate(lines) if line.split()[:3] == [f"Vh{bit}", f"h{bit}", "0"]]
        if len(found) != 1:
            raise FitError(f"the pre-amplifier deck has {len(found)} sources Vh{bit}, not one")
        lines[found[0]] = f"Vh{bit} h{bit} 0 {vdd * (code >> bit & 1)}"
    lines += [".control", f"tran 1p {train_stop(len(peaks_mv)) * 1e12:.0f}p 0 {PREAMP_STEP * 1e12:.0f}p",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {data_file} v(padp) v(padn) v(outp) v(outn)", ".endc", ".end",
              ""]
    return "\n".join(lines)


def train_points(time, pad, out, vdd, peaks_mv, trip_up_mv, trip_down_mv):
    """(overdrive, delay from the pad's peak or None) for each test that found the output in the state it must
    leave; None where the output did not change."""
    points = []
    for centre, peak in zip(train_times(len(peaks_mv)), peaks_mv):
        sign = 1 if peak > 0 else -1
        before = centre + (SHAPE_PS[0] - 16) * 1e-12
        if (np.interp(before, time, out) > vdd / 2) == (sign > 0):
            continue
        window = np.flatnonzero((time > centre - PULSE_SPACING / 2) & (time < centre + PULSE_SPACING / 2))
        index = window[np.argmax(sign * pad[window])]
        peak_at = peak_time(time, sign * pad, index)
        edges = measure.crossings(time, out, vdd / 2, "rise" if sign > 0 else "fall")
        edges = edges[(edges > before) & (edges < centre + PULSE_SPACING * 0.75)]
        delay = (edges[0] - peak_at) * 1e12 if len(edges) else None
        # a runt or a slow decision that crosses mid-rail and falls back before the next test has not switched
        settled = (np.interp(centre + PULSE_SPACING - SETTLED_BEFORE, time, out) > vdd / 2) == (sign > 0)
        switched = delay is not None and settled and -UI * 1e12 < delay < 2 * UI * 1e12
        overdrive = sign * pad[index] * 1e3 - (trip_up_mv if sign > 0 else -trip_down_mv)
        points.append((overdrive, delay if switched else None))
    return points


def run_preamp(corner, shape_mv):
    folder = Path(corner["folder"])
    deck = folder / "fit_preamp_trips.sp"
    deck.write_text(trip_deck(corner))
    figures = echoed(run_ngspice(deck), deck)
    require(figures, [f"{kind}_h{code}" for kind in ("trip_up", "trip_down", "hysteresis") for code in range(4)]
            + [f"trim_trip_c{code}" for code in TRIM_CODES], deck)
    points, tests = [], {}
    for code in CHARGE_CODES:
        up, down = figures[f"trip_up_h{code}"], figures[f"trip_down_h{code}"]
        peaks = train_peaks(OVERDRIVES_MV[code], up, down)
        deck = folder / f"fit_preamp_delay_h{code}.sp"
        data = deck.with_suffix(".txt")
        for nodeset in range(len(DECK_NODESETS)):
            data.unlink(missing_ok=True)
            deck.write_text(delay_deck(corner, shape_mv, code, peaks, data.name, nodeset))
            try:
                run_ngspice(deck)
                break
            except FitError as error:
                if not start_failed(error) or nodeset == len(DECK_NODESETS) - 1:
                    raise
        table = read_waveforms(data, ["v(padp)", "v(padn)", "v(outp)", "v(outn)"], train_stop(len(peaks)))
        pad = table["v(padp)"] - table["v(padn)"]
        found = train_points(table["time"], pad, table["v(outp)"], corner["vdd"], peaks, up, down)
        if len(found) < len(peaks) // 2:
            raise FitError(f"{deck}: only {len(found)} of {len(peaks)} tests found the output in the state to leave")
        if code in DELAY_CODES:
            points += found
        tests[code] = charge_tests(table["time"], pad, table["v(outp)"], table["v(outn)"], corner["vdd"], peaks,
                                   up, down)
    return figures, points, tests


def delay_fit(points, count=7):
    """Delay against overdrive: the runs averaged in log-spaced overdrive bins, then made non-increasing, since
    the delay varies a little with the pulse peak at equal overdrive."""
    overdrive, delay = np.array(sorted(points)).T
    if len(overdrive) < 3:
        raise FitError("fewer than 3 pre-amplifier delay points")
    if overdrive[0] <= 0:
        raise FitError(f"a test switched {-overdrive[0]:.2f} mV short of the trip point: the deck did not start "
                       "from a held state")
    edges = np.geomspace(overdrive[0], overdrive[-1] * 1.0001, count + 1)
    bins = np.digitize(overdrive, edges) - 1
    filled = [index for index in range(count) if np.any(bins == index)]
    centres = np.exp([np.log(overdrive[bins == index]).mean() for index in filled])
    delays = np.minimum.accumulate([delay[bins == index].mean() for index in filled])
    return centres, delays


# The output edge follows the pad's overdrive past the trip point, integrated from where the pad passes it and
# grown by the latch's own positive feedback, rather than the pulse's peak: a pulse that rides on the tail of the
# one before passes the trip point later for the same peak. Each hysteresis code has its own feedback, so each is
# fitted alone. Data edges are taken where outp and outn cross, as the SAFFs compare them, and clock edges where
# outp crosses mid-supply, as the clock spine's first inverter sees it.
CHARGE_STEP = 0.25e-12
CHARGE_LEAD = 100e-12  # before a test's centre, where the pad is back at rest
REGENERATION_BOUND = 0.3  # per ps, either sign
CHARGE_STARTS = [(rate, charge) for rate in (-0.02, 0.0, 0.02, 0.05) for charge in (300.0, 1000.0, 3000.0)]


def charge_tests(time, pad, outp, outn, vdd, peaks_mv, trip_up_mv, trip_down_mv):
    """(sign, overdrive in mV from where the pad passes the far trip point, on a CHARGE_STEP grid, and the
    differential and outp edges after that point in ps) of each test that found the output in the state it must
    leave and left it for good."""
    tests = []
    for centre, peak in zip(train_times(len(peaks_mv)), peaks_mv):
        sign = 1 if peak > 0 else -1
        end = centre + PULSE_SPACING - SETTLED_BEFORE
        if (np.interp(centre - CHARGE_LEAD, time, outp) > vdd / 2) == (sign > 0):
            continue
        if (np.interp(end, time, outp) > vdd / 2) != (sign > 0):
            continue
        grid = np.arange(centre - CHARGE_LEAD, end, CHARGE_STEP)
        overdrive = sign * np.interp(grid, time, pad) * 1e3 - (trip_up_mv if sign > 0 else -trip_down_mv)
        top = int(np.argmax(overdrive))
        below = np.flatnonzero(overdrive[:top] < 0)
        if overdrive[top] <= 0 or not len(below):
            continue
        index = below[-1]
        passed = grid[index] + overdrive[index] / (overdrive[index] - overdrive[index + 1]) * CHARGE_STEP
        direction = "rise" if sign > 0 else "fall"
        edges = []
        for signal, level in ((outp - outn, 0.0), (outp, vdd / 2)):
            found = measure.crossings(time, signal, level, direction)
            found = found[(found > passed) & (found < end)]
            edges.append((found[0] - passed) * 1e12 if len(found) else None)
        if None in edges:
            continue
        trace = np.interp(passed + np.arange(0, end - passed, CHARGE_STEP), grid, overdrive)
        tests.append((sign, trace, edges[0], edges[1]))
    return tests


def charge_fit(tests):
    """The regeneration and charge that best place the differential edges of one hysteresis code's tests, then
    each edge kind's delay for rising and falling outputs: (regeneration_per_ps, charge_mv_ps, [[data rise, data
    fall], [clock rise, clock fall]], rms residual in ps)."""
    signs = np.array([test[0] for test in tests])
    if np.count_nonzero(signs > 0) < 3 or np.count_nonzero(signs < 0) < 3:
        raise FitError(f"{len(tests)} pre-amplifier tests for the charge fit, at least 3 of each sign needed")
    step_ps = CHARGE_STEP * 1e12

    def times(rate, charge):
        return np.array([charge_time_ps(step_ps, trace, charge, rate) for _, trace, *_ in tests])

    def delays(switched, column):
        edges = np.array([test[column] for test in tests])
        return [float(np.mean((edges - switched)[signs == sign])) for sign in (1, -1)]

    def residual(parameters):
        switched = times(parameters[0], np.exp(parameters[1]))
        if not np.all(np.isfinite(switched)):
            return np.full(len(tests), 1e3)
        rise, fall = delays(switched, 2)
        return np.array([test[2] for test in tests]) - switched - np.where(signs > 0, rise, fall)

    bounds = ([-REGENERATION_BOUND, 0.0], [REGENERATION_BOUND, np.log(1e5)])
    best = min((least_squares(residual, [rate, np.log(charge)], bounds=bounds) for rate, charge in CHARGE_STARTS),
               key=lambda result: result.cost)
    rate, charge = best.x[0], np.exp(best.x[1])
    switched = times(rate, charge)
    if not np.all(np.isfinite(switched)):
        raise FitError("no regeneration and charge switch every pre-amplifier test that switched")
    rms = float(np.sqrt(np.mean(residual(best.x) ** 2)))
    return float(rate), float(charge), [delays(switched, 2), delays(switched, 3)], rms


def switch_threshold(points):
    """Midway between the largest overdrive that did not switch and the smallest that did, below it."""
    switched = [overdrive for overdrive, delay in points if delay is not None]
    if not switched:
        raise FitError("no pulse switched the pre-amplifier")
    failed = [overdrive for overdrive, delay in points if delay is None and overdrive < min(switched)]
    if not failed:
        raise FitError("every pulse switched the pre-amplifier, so its switching threshold is not bracketed")
    return (max(failed) + min(switched)) / 2, min(switched) - max(failed)


def trim_fit(preamp):
    codes = np.array(TRIM_CODES)
    trips = np.array([preamp[f"trim_trip_c{code}"] for code in codes])
    slope, intercept = np.polyfit(codes, trips, 1)
    step = -slope
    if step <= 0:
        raise FitError("the trip point does not fall as the trim code rises")
    return step, intercept / step  # trip(code) = step (mid - code)


# SAMPLER
# The bench deck's setup and hold searches, started nearer the aperture, stopped at a 0.125 ps step and run at
# a 1 ps step limit, which quarters the deck's own search. A search whose first run fails leaves its 1 s start
# value, which the aperture check below rejects.
SEARCH = [("let step = 2e-12\nlet offset = -30e-12", "let step = 2e-12\nlet offset = -12e-12"),
          ("let step = 2e-12\nlet offset = 30e-12", "let step = 2e-12\nlet offset = 18e-12"),
          ("if step lt 0.1e-12", "if step lt 0.2e-12"), ("  tran 0.5p 460p", "  tran 1p 460p")]


def run_saff(corner):
    deck = Path(corner["folder"]) / "fit_rx_saff.sp"
    control = (ROOT / "benches" / "rx_saff_tb.sp").read_text().split("\n.control", 1)[1]
    for old, new in SEARCH:
        if old not in control:
            raise FitError(f"benches/rx_saff_tb.sp no longer holds '{old.splitlines()[-1]}'")
        control = control.replace(old, new)
    deck.write_text("\n".join(bench_circuit("rx_saff_tb.sp", corner)) + "\n.control" + control)
    figures = echoed(run_ngspice(deck), deck)
    require(figures, ["aperture", "setup", "hold", "clock_to_q_rise", "clock_to_q_fall", "small_differential_errors"],
            deck)
    if figures["small_differential_errors"] != 0 or not 0 < figures["aperture"] < UI:
        raise FitError(f"{deck}: small differential errors or an aperture of {figures['aperture'] * 1e12:.1f} ps")
    return figures


def aperture_centre_ps(saff):
    """Where the SAFF decides against its clock crossing, later when positive: the middle of the window from the
    latest data that it still takes ahead of the crossing (setup) to the earliest that it still holds after it."""
    try:
        setup, hold = float(saff["setup"]), float(saff["hold"])
    except (KeyError, TypeError, ValueError):
        raise FitError(f"the SAFF deck gave no setup and hold: {saff!r}")
    if not (np.isfinite(setup) and np.isfinite(hold)) or not 0 < setup + hold < UI:
        raise FitError(f"the SAFF deck's setup {setup!r} and hold {hold!r} do not make an aperture")
    return (hold - setup) / 2 * 1e12


# CLOCK PATH
# One transient steps the delay line through its codes on the clock path deck's circuit, since a power-up and a
# settling time for every code would cost more than twice as much. Each code holds for whole input periods from
# a quarter period before a rising input edge, so that edge and the falling one after it pass the whole line on
# that code; a pair whose ck edge comes after the next code change fails the run.
#
# The switched loads are binary groups, but a unit adds more delay behind slow edges than behind fast ones, so
# the bit weights do not add: a sum of the six weights measured alone misses code 63 by 17 to 26 ps. The delay
# is the code's load L, the weighted sum of its bits, through a law whose slope rises from 1 to 1 + gain as L
# passes the knee. Ten codes fit it and one more checks it.
FIT_CODES = (0, 1, 2, 4, 8, 16, 24, 32, 48, 63)
CHECK_CODE = 39
CHECK_BOUND_PS = 1.5  # below the smallest step of the delay line at any corner
HALF_CODES = (0, 63)  # half adds a nearly constant delay ahead of the loaded stages; clock_settings runs these
MIDDLE_CODE = 32
CODE_BITS = ((np.arange(64)[:, None] >> np.arange(6)) & 1).astype(float)
FIRST_EDGE = POWER_UP + 250e-12  # the clock path deck's first input edge
PATH_BOUND = (230e-12, 3.6e-12, 75e-12)  # longest path at code 0, per code and for half, with slow's own margin
CLOCK_STEP = 1e-12  # as the delay bench and the lane, since 2 ps stops in the power-up at fast and -60 C
TAIL = 30e-12
PREAMP_OUTPUT_FINS = 3  # rx_preamp's outp inverter, which drives the clock spine in the clock lane


def hold_periods(code, half, extra=0):
    bound = PATH_BOUND[0] + code * PATH_BOUND[1] + half * PATH_BOUND[2]
    return int(np.ceil((0.75 * CLOCK_PERIOD + bound) / CLOCK_PERIOD)) + extra


def clock_schedule(settings):
    """(code, half, switch time, first input rise) for each (code, half, periods) held in turn."""
    schedule, rise = [], FIRST_EDGE
    for code, half, periods in settings:
        schedule.append((code, half, 0.0 if not schedule else rise - CLOCK_PERIOD / 4, rise))
        rise += periods * CLOCK_PERIOD
    return schedule, rise - CLOCK_PERIOD / 4


def step_source(name, node, levels, switches, vdd):
    points = [(0.0, levels[0])]
    for time, level in zip(switches[1:], levels[1:]):
        if level != points[-1][1]:
            points += [(time - 10e-12, points[-1][1]), (time + 10e-12, level)]
    text = " ".join(f"{time * 1e12:.3f}p {level * vdd:.4f}" for time, level in points)
    return f"V{name} {node}_src 0 PWL({text})"


def clock_deck(corner, settings, data_file, max_step=CLOCK_STEP):
    """The clock path deck's circuit (spine with its loads, the lane's delay line, both SAFFs and the divider)
    with its code and half sources stepped through the settings, and the input, every tap, ck and ckb written."""
    circuit = delay_table_deck(corner, [0], "unused.txt", False).split("\n.control", 1)[0].splitlines()
    schedule, stop = clock_schedule(settings)
    switches = [switch for *_, switch, _ in schedule]
    sources = {f"Vcode{bit}": step_source(f"code{bit}", f"code{bit}", [code >> bit & 1 for code, *_ in schedule],
                                          switches, corner["vdd"]) for bit in range(6)}
    sources["Vhalf"] = step_source("half", "half", [half for _, half, *_ in schedule], switches, corner["vdd"])
    # The spine input is driven as the clock pre-amplifier drives it, through an inverter of its output stage's
    # size, from an inverted source. Its edge then follows the corner as the pre-amplifier's does (20 to 80 % in
    # 5 ps at typical against 12 ps from the bench's ramp), and the spine's first stages switch 1.4 to 2.1 ps
    # sooner than from the ramp, as in the lane.
    inverted = f"PULSE(0 {corner['vdd']} "
    sources["Vin"] = next((line.replace(inverted, f"PULSE({corner['vdd']} 0 ", 1) for line in circuit
                           if line.startswith("Vin ") and inverted in line), None)
    sources["Rin"] = "\n".join([f"Nin_n in in_src 0 0 nmos_slvt l=20n nfin={PREAMP_OUTPUT_FINS}",
                                f"Nin_p in in_src vdd vdd pmos_slvt l=20n nfin={PREAMP_OUTPUT_FINS}",
                                "Cw_in in 0 {0.15f*cap_scale*wire_scale}"])
    if sources["Vin"] is None:
        raise FitError("the clock path deck has no ramp source Vin to invert")
    lines = []
    for line in circuit:
        name = line.split(" ", 1)[0]
        lines.append(sources.pop(name) if name in sources else line)
    if sources:
        raise FitError(f"the clock path deck has no source {', '.join(sources)}")
    vectors = " ".join(["v(in)"] + [f"v(tap{tap})" for tap in range(16)] + ["v(ck)", "v(ckb)"])
    lines += [".control", f"tran 1p {stop * 1e12:.0f}p 0 {max_step * 1e12:.1f}p uic", "set wr_singlescale",
              "set wr_vecnames", f"wrdata {data_file} {vectors}", ".endc", ".end", ""]
    return "\n".join(lines), schedule, stop


def edge_after(times, start, what):
    later = times[times > start]
    if not len(later) or later[0] - start > CLOCK_PERIOD * 4:
        raise FitError(f"no {what} within four periods of {start * 1e9:.3f} ns")
    return later[0]


def paired_edges(inputs, outputs, what):
    """The output edge of every input edge. The line neither drops nor adds an edge once the first input edge has
    entered, so the first output edge after the first input edge is its own and the rest follow in order."""
    inputs = inputs[inputs > FIRST_EDGE - CLOCK_PERIOD / 4]
    if not len(inputs):
        raise FitError(f"the input has no {what} edge")
    first = np.searchsorted(outputs, inputs[0], side="right")
    paired = outputs[first:first + len(inputs)]
    return inputs[:len(paired)], paired


def clock_pair_delays(table, schedule, stop, vdd):
    """{(code, half): delay in ps} of the first rising and falling input edges after each code change to their
    own ck edges, the two averaged. Rise and fall must agree, so that an edge of the settling line is not taken
    for the input's."""
    time = table["time"]
    rising = paired_edges(measure.crossings(time, table["v(in)"], vdd / 2, "rise"),
                          measure.crossings(time, table["v(ck)"], vdd / 2, "rise"), "rising")
    falling = paired_edges(measure.crossings(time, table["v(in)"], vdd / 2, "fall"),
                           measure.crossings(time, table["v(ck)"], vdd / 2, "fall"), "falling")
    ends = [switch for _, _, switch, _ in schedule[1:]] + [stop]
    delays = {}
    for (code, half, _, rise), end in zip(schedule, ends):
        name = f"code {code} with half {'high' if half else 'low'}"
        rise_index = np.flatnonzero(rising[0] > rise - CLOCK_PERIOD / 4)
        fall_index = np.flatnonzero(falling[0] > rise)
        if not len(rise_index) or not len(fall_index):
            raise FitError(f"{name}: ck has no edge for the input edges after the code change")
        (rise_in, rise_out), (fall_in, fall_out) = [(pair[0][index[0]], pair[1][index[0]])
                                                    for pair, index in ((rising, rise_index), (falling, fall_index))]
        if max(rise_out, fall_out) > end - TAIL:
            raise FitError(f"{name} is held too short: ck's edge at {max(rise_out, fall_out) * 1e9:.3f} ns comes "
                           f"after the next change at {end * 1e9:.3f} ns")
        if abs((fall_out - fall_in) - (rise_out - rise_in)) > UI / 4:
            raise FitError(f"{name}: ck's fall is {abs((fall_out - fall_in) - (rise_out - rise_in)) * 1e12:.0f} ps "
                           "from its rise, so one of them is not the input's")
        delays[(code, half)] = ((rise_out - rise_in) + (fall_out - fall_in)) / 2 * 1e12
    return delays


def load_law(parameters, codes):
    start, gain, knee, *weights = parameters
    load = CODE_BITS[np.asarray(codes)] @ np.asarray(weights)
    return start + load + gain * (load - knee * (1 - np.exp(-load / knee)))


def fit_clock_path(delays, bound=CHECK_BOUND_PS):
    """All 64 codes from the measured ones {code: ps}: the fitted table, its largest residual at the fitted
    codes and its error at the check code, which fails the fit beyond bound."""
    missing = [code for code in FIT_CODES + (CHECK_CODE,) if code not in delays]
    if missing:
        raise FitError(f"the clock path has no delay at codes {missing}")
    codes = np.array(FIT_CODES)
    measured = np.array([delays[code] for code in FIT_CODES], dtype=float)
    if not np.all(np.isfinite(measured)) or not np.isfinite(delays[CHECK_CODE]):
        raise FitError("the clock path delays are not all numbers")
    weights = np.array([delays[1 << bit] - delays[0] for bit in range(6)])
    if np.any(weights <= 0):
        raise FitError(f"a code bit that does not add delay: {np.round(weights, 2).tolist()} ps")
    guess = np.r_[measured[0], 0.5, 0.2 * weights[-1], weights]
    lower = [-np.inf, -0.5, 0.5] + [0.0] * 6
    upper = [np.inf, 5.0, 1e4] + [np.inf] * 6
    result = least_squares(lambda parameters: load_law(parameters, codes) - measured, guess, bounds=(lower, upper))
    table = load_law(result.x, np.arange(64))
    residual = float(np.abs(table[codes] - measured).max())
    check = float(table[CHECK_CODE] - delays[CHECK_CODE])
    if abs(check) > bound:
        raise FitError(f"the clock path fit misses check code {CHECK_CODE} by {check:.2f} ps, beyond {bound} ps")
    if np.any(np.diff(table) <= 0):
        raise FitError("the fitted clock path does not rise with the code")
    return table, residual, check


def half_table(low_table, high_delays):
    """The table with half high: the low table plus half's own delay, interpolated between the measured codes."""
    missing = [code for code in HALF_CODES if code not in high_delays]
    if missing:
        raise FitError(f"the clock path with half high has no delay at codes {missing}")
    extra = [high_delays[code] - low_table[code] for code in HALF_CODES]
    return low_table + np.interp(np.arange(64), HALF_CODES, extra)


def duty_error_ps(time, ck, ckb, vdd, within=None):
    """How late the odd SAFF's clock edge (ckb rising) is against the middle of two rising edges of ck: half the
    difference of the two half periods, averaged over the pairs of ck rises within (start, stop)."""
    ck_rises = measure.crossings(time, ck, vdd / 2, "rise")
    ckb_rises = measure.crossings(time, ckb, vdd / 2, "rise")
    if within is not None:
        ck_rises = ck_rises[(ck_rises > within[0]) & (ck_rises < within[1])]
    if len(ck_rises) < 2:
        raise FitError(f"ck rises {len(ck_rises)} times, fewer than the 2 needed")
    errors = []
    for first, second in zip(ck_rises[:-1], ck_rises[1:]):
        between = ckb_rises[(ckb_rises > first) & (ckb_rises < second)]
        if len(between) != 1:
            raise FitError(f"ckb rises {len(between)} times between two rises of ck")
        errors.append(((between[0] - first) - (second - between[0])) / 2)
    return float(np.mean(errors))


def tap_delays(table, vdd, within):
    """Each spine tap's delay from the input, rising and falling edges averaged over the input edges in within."""
    time = table["time"]
    delays = []
    for tap in range(16):
        values = []
        for direction in ("rise", "fall"):
            starts = measure.crossings(time, table["v(in)"], vdd / 2, direction)
            ends = measure.crossings(time, table[f"v(tap{tap})"], vdd / 2, direction)
            for start in starts[(starts > within[0]) & (starts < within[1])]:
                values.append(edge_after(ends, start, f"edge at tap {tap}") - start)
        if not values:
            raise FitError(f"no input edge between {within[0] * 1e9:.3f} and {within[1] * 1e9:.3f} ns")
        delays.append(float(np.mean(values)) * 1e12)
    return delays


CLOCK_COLUMNS = ["v(in)"] + [f"v(tap{tap})" for tap in range(16)] + ["v(ck)", "v(ckb)"]
DUTY_PERIODS = 2  # more periods at the middle code, for ck's rises around ckb's


def clock_settings():
    """Half high at code 0 first, as the delay bench starts its half table, then the codes with half low in
    rising order, then half high at code 63, so that no change moves the delay by more than about 70 ps."""
    settings = [(code, 0, hold_periods(code, 0, DUTY_PERIODS if code == MIDDLE_CODE else 0))
                for code in sorted(FIT_CODES + (CHECK_CODE,))]
    return [(0, 1, hold_periods(0, 1))] + settings + [(63, 1, hold_periods(63, 1))]


def run_clock(corner, settings, name):
    deck = Path(corner["folder"]) / f"{name}.sp"
    data = deck.with_suffix(".txt")
    data.unlink(missing_ok=True)
    text, schedule, stop = clock_deck(corner, settings, data.name)
    deck.write_text(text)
    log = run_ngspice(deck)
    table = read_waveforms(data, CLOCK_COLUMNS, stop)
    return log, table, schedule, stop


def run_clock_path(corner):
    _, table, schedule, stop = run_clock(corner, clock_settings(), "fit_clock_path")
    vdd = corner["vdd"]
    delays = clock_pair_delays(table, schedule, stop, vdd)
    ends = [switch for _, _, switch, _ in schedule[1:]] + [stop]
    middle = [(rise, end) for (code, half, _, rise), end in zip(schedule, ends) if (code, half) == (MIDDLE_CODE, 0)][0]
    # the ck rises of the middle code's last periods, after the edges launched on the code before it
    within = (middle[0] + hold_periods(MIDDLE_CODE, 0) * CLOCK_PERIOD - CLOCK_PERIOD, middle[1])
    return {"low": {code: value for (code, half), value in delays.items() if not half},
            "high": {code: value for (code, half), value in delays.items() if half},
            "tap_ps": tap_delays(table, vdd, (FIRST_EDGE, stop - CLOCK_PERIOD)),
            "duty_error_ps": duty_error_ps(table["time"], table["v(ck)"], table["v(ckb)"], vdd, within) * 1e12}


# DRIFT
# The untracked path is the RX spine and the delay line to the SAFF clock pin, at the middle code with half low.
SUPPLY_STEP_PCT = 2.0
TEMPERATURE_STEP_C = 20.0


def run_drift(corner, side, quantity):
    name = f"fit_drift_{quantity}_{'high' if side > 0 else 'low'}"
    if quantity == "supply":
        moved = retargeted_corner(corner, name, vdd=corner["vdd"] * (1 + side * SUPPLY_STEP_PCT / 100))
    else:
        moved = retargeted_corner(corner, name, temperature=corner_temperature(corner) + side * TEMPERATURE_STEP_C)
    log, table, schedule, stop = run_clock(moved, [(MIDDLE_CODE, 0, hold_periods(MIDDLE_CODE, 0))], name)
    check_retargeted(log, moved, name)
    return clock_pair_delays(table, schedule, stop, moved["vdd"])[(MIDDLE_CODE, 0)]


# GROUPS
def today():
    return datetime.datetime.now(datetime.timezone.utc).date().isoformat()


def pulse_group(pulses, group, name):
    run = (f"model/fit.py pulse decks, tx_driver at slew 0 to 3 through tx_coupler, {CHANNELS[group]} and "
           f"rx_termination into rx_preamp, both neighbours on their own drivers at the same slew code, {name}, "
           f"{today()}, schematic")
    fields = {"run": run,
              "cursors_mv": [[round(value, 3) for value in pulse["cursors_mv"]] for pulse in pulses],
              "crosstalk_mv": [[round(value, 3) for value in pulse["crosstalk_mv"]] for pulse in pulses],
              "latency_ps": [round(pulse["latency_ps"], 2) for pulse in pulses]}
    if group == "pulse":
        fields["idle_leave_ratio"] = [round(pulse["idle_leave_ratio"], 3) for pulse in pulses]
        fields["idle_enter_ratio"] = [round(pulse["idle_enter_ratio"], 3) for pulse in pulses]
        fields["shape_ps"] = SHAPE_PS.tolist()
    fields["shape_mv"] = [[round(value, 2) for value in pulse["shape_mv"]] for pulse in pulses]
    fields["edge_cursors_mv"] = [[[round(value, 3) for value in edge] for edge in pulse["edge_cursors_mv"]]
                                 for pulse in pulses]
    if group == "pulse":
        fields["bit_cursors_mv"] = [[round(value, 3) for value in pulse["bit_cursors_mv"]] for pulse in pulses]
        fields["bit_shape_mv"] = [[round(value, 2) for value in pulse["bit_shape_mv"]] for pulse in pulses]
    return fields


def groups_of(corner, results):
    name = corner["name"]
    preamp, points, tests = results["preamp"]
    charges = [charge_fit(tests[code]) for code in CHARGE_CODES]
    saff, clock = results["saff"], results["clock"]
    threshold, bracket = switch_threshold(points)
    overdrive, delay = delay_fit([point for point in points if point[1] is not None])
    step, mid = trim_fit(preamp)
    low, residual, check = fit_clock_path(clock["low"])
    path = np.array([low, half_table(low, clock["high"])])
    tap = np.array(clock["tap_ps"])
    aperture_centre = aperture_centre_ps(saff)
    supply = (results[("drift", "supply", 1)] - results[("drift", "supply", -1)]) / (2 * SUPPLY_STEP_PCT)
    temperature = ((results[("drift", "temperature", 1)] - results[("drift", "temperature", -1)])
                   / (2 * TEMPERATURE_STEP_C))
    schematic = f"{name}, {today()}, schematic"
    return {
        "pulse": pulse_group([results[("pulse", slew)] for slew in SLEW_CODES], "pulse", name),
        "pulse_9db": pulse_group([results[("pulse_9db", slew)] for slew in SLEW_CODES], "pulse_9db", name),
        "preamp": {
            "run": f"rx_preamp_tb.sp circuit through model/fit.py: dc trip points, and test pulses of both signs "
                   f"in the channel's pulse shape at slew code {SLEW_CODE[name]} at hysteresis codes "
                   f"{', '.join(map(str, CHARGE_CODES))}, {schematic}; delay table from codes "
                   f"{' and '.join(map(str, DELAY_CODES))}, switching overdrive bracketed within {bracket:.1f} mV, "
                   f"charge fitted at each code within {max(charge[3] for charge in charges):.2f} ps rms",
            "hysteresis_mv": [round(preamp[f"hysteresis_h{code}"], 2) for code in range(4)],
            "trim_step_mv": round(step, 3),
            "trim_mid_code": round(mid, 3),
            "switch_overdrive_mv": round(threshold, 2),
            "delay_overdrive_mv": [round(value, 2) for value in overdrive],
            "delay_ps": [round(value, 2) for value in delay],
            "regeneration_per_ps": [round(charge[0], 5) for charge in charges],
            "charge_mv_ps": [round(charge[1], 1) for charge in charges],
            "charge_delay_ps": [[[round(value, 2) for value in row] for row in charge[2]] for charge in charges],
        },
        "sampler": {
            "run": f"rx_saff_tb.sp through model/fit.py, {schematic}",
            "aperture_ps": round(saff["aperture"] * 1e12, 2),
            "clock_to_q_ps": round(max(saff["clock_to_q_rise"], saff["clock_to_q_fall"]) * 1e12, 2),
            "data_path_ps": round(WIRE_PS - aperture_centre, 2),
            "aperture_centre_ps": round(aperture_centre, 2),
        },
        "clock": {
            "run": f"path_ps fitted by model/fit.py to one run of the clock path circuit of benches/clock_path.py "
                   f"stepped through codes {', '.join(map(str, FIT_CODES))} with half low ({residual:.2f} ps largest "
                   f"residual, check code {CHECK_CODE} off by {check:+.2f} ps against a {CHECK_BOUND_PS} ps bound) "
                   f"and codes {', '.join(map(str, HALF_CODES))} with half high; spine taps and the duty error at "
                   f"the SAFF clock pins (code {MIDDLE_CODE}) from the same run, {schematic}; routing skew bound "
                   f"from pawpulselane architecture, section Budgets, an assumption",
            "path_ps": [[round(value, 2) for value in row] for row in path],
            "spine_tap_ps": [round(value - tap[LANE_TAP], 2) for value in tap],
            "duty_error_ps": round(clock["duty_error_ps"], 2),
            "routing_skew_ps": ROUTING_SKEW_PS,
        },
        "drift": {
            "run": f"clock path circuit of benches/clock_path.py at code {MIDDLE_CODE} with half low, header "
                   f"retargeted to vdd +-{SUPPLY_STEP_PCT:g} % and to the corner's temperature "
                   f"+-{TEMPERATURE_STEP_C:g} C, through model/fit.py, {schematic}",
            "supply_ps_per_pct": round(supply, 3),
            "temperature_ps_per_c": round(temperature, 4),
        },
        "tx": {
            "run": f"TX clock spine, local clock buffers and one serializer through benches/tx_clock_path.py, from "
                   f"the spine input to each lane position's serializer output, data lanes 0 to 15 then the clock "
                   f"lane, {schematic}",
            "path_ps": [round(value, 2) for value in results["tx"]["path_ps"]],
        },
        "assumed": {
            "run": "assumptions, not runs: random jitter 0.7 ps rms and voltage noise 1 mV rms from pawpulselane "
                   "architecture, section Budgets, and calibration noise 1 mV rms",
            "noise_mv_rms": NOISE_MV_RMS,
            "jitter_ps_rms": JITTER_PS_RMS,
            "cal_noise_mv_rms": CAL_NOISE_MV_RMS,
        },
    }


# FIT
def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def fit_corner(corner, jobs=2):
    """The parameter groups of one corner, from block runs through the corner's header and netlist in its folder.
    Prints the CPU seconds that the runs used."""
    start = cpu_seconds()
    CPU_SECONDS.clear()
    if corner["name"] not in SLEW_CODE:
        raise FitError(f"no slew code for the pre-amplifier runs at corner '{corner['name']}'")
    slew = SLEW_CODE[corner["name"]]
    # the longest runs first (clock path about 160 CPU seconds, TX path about 80), so that they set the wall time
    # alone once there are four jobs
    work = [(("pulse", slew), run_pulse, (corner, "pulse", slew)), ("clock", run_clock_path, (corner,)),
            ("tx", measure_tx_path, (corner, "fit_tx_clock_path"))]
    work += [(("pulse", code), run_pulse, (corner, "pulse", code)) for code in SLEW_CODES if code != slew]
    work += [(("pulse_9db", code), run_pulse, (corner, "pulse_9db", code)) for code in SLEW_CODES]
    work += [("saff", run_saff, (corner,))]
    work += [(("drift", quantity, side), run_drift, (corner, side, quantity))
             for quantity in ("supply", "temperature") for side in (1, -1)]
    results = {}
    # the pre-amplifier runs in the pulse shape of the lane's slew code, so it is queued once that is known
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(function, *args) for key, function, args in work[:jobs]}
        shape = futures[("pulse", slew)].result()
        futures["preamp"] = pool.submit(run_preamp, corner, shape["shape_mv"])
        futures.update({key: pool.submit(function, *args) for key, function, args in work[jobs:]})
        for key, future in futures.items():
            results[key] = future.result()
    groups = groups_of(corner, results)
    groups["trim"] = trim_group(corner, jobs)
    decks = ", ".join(f"{name[4:-3]} {seconds:.0f}" for name, seconds in CPU_SECONDS.items())
    print(f"model fit at {corner['name']}: {cpu_seconds() - start:.0f} CPU seconds ({decks})", flush=True)
    return groups


def trim_group(corner, jobs):
    """The pre-amplifier's trim, fitted by model/trim.py from DC runs of the block and of one copy a transistor."""
    try:
        fit, details = fit_trim(corner, jobs)
    except (TrimError, measure.MeasureError) as error:
        raise FitError(f"trim: {error}")
    run = (f"model/trim.py: DC runs of rx_preamp and of one copy a transistor shifted by 3 mV, calibration "
           f"thresholds at every code with a servo on cal_out, trip points at every code and hysteresis code with a "
           f"servo on a - b, midpoints of {len(details['selected'])} of {len(details['names'])} transistors, "
           f"{corner['name']}, {today()}, schematic")
    return {"run": run, **group_fields(fit)}


# TOML
def toml_value(value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(float(value))


def write_parameters(path, corners_groups, generator="model/fit.py"):
    """A parameter file of one or more corners, {corner: {group: {field: value}}}."""
    lines = [f"# Generated by {generator} from block runs at each corner; do not edit by hand.", ""]
    for corner, groups in corners_groups.items():
        for group, fields in groups.items():
            lines.append(f"[{corner}.{group}]")
            lines += [f"{field} = {toml_value(value)}" for field, value in fields.items()]
            lines.append("")
    Path(path).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description="Fit the model's parameters at one corner and write them beside "
                                                 "the runs: in build/fit/CORNER, or in signoff's run folder.")
    where = parser.add_mutually_exclusive_group(required=True)
    where.add_argument("--corner", help="a corner of the specification, outside signoff")
    where.add_argument("--signoff", action="store_true", help="signoff's corner, from its environment")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    try:
        if arguments.signoff:
            from spice import BenchError, corner_from_environment
            try:
                corner = corner_from_environment()
            except BenchError as error:
                raise FitError(str(error))
        else:
            corner = development_corner(arguments.corner)
        groups = fit_corner(corner, arguments.jobs)
    except FitError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    path = Path(corner["folder"]) / "parameters.toml"
    write_parameters(path, {corner["name"]: groups})
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
