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
from spice import CLOCK_PERIOD, EDGE, POWER_UP, UI, bit_source, pwl, tie  # noqa: E402
from tx_clock_path import measure_tx_path  # noqa: E402

sys.path.insert(0, str(ROOT))
from model.lane import charge_time_ps  # noqa: E402
from model.trim import WALKED_HYST, TrimError, fit_trim, group_fields, nominal_runs  # noqa: E402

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
# Every driver starts active from the operating point, except the 6 dB victim, which starts idle and leaves it
# first. The victim rises and falls once, sends lone bits and the 6 dB one enters idle last. Rise and fall are
# averaged, since their peaks differ by up to 3 ps at slew code 3. The neighbours hold their outputs on their own
# drivers throughout, and the crosstalk of one neighbour is read on their pads from the victim's rise and fall:
# the coupled channel is the same from either end and each lane is terminated alike, so the victim puts on a
# neighbour what that neighbour would put on the victim. As in the pulse bench, the neighbours' pads carry their
# terminations but no pre-amplifiers, which move the victim's pad by under 0.01 mV.
# A bit's second edge comes while the driver may still be on its first, and at the low slew codes the pulse of an
# edge 1 UI after the one before is up to 26 % smaller at the lone transition's peak (slow, slew code 0) and 8 ps
# earlier, which no sum of lone transitions gives. Each second edge's own pulse is the bit's less the lone rising
# transition's, taken for either sign and for every transition that far after the one before.
# An edge 2 UI after the one before gave the lone transition's pulse within 0.5 % of the peak at slew codes 1 to 3
# at every corner, against 1.8 % at slow and slew code 0, so the 2 UI bit is sent at slew code 0 only.
# From 3 UI on the driver has settled: at slow and slew code 0, the slowest edge, a 3 UI bit gave the lone
# transition's pulse within 0.6 mV at every cursor, and within 0.3 mV at slew code 1 and at typical. The lone
# transition therefore stands for every spacing of 3 UI or more, and at slew codes 1 to 3 for 2 UI.
# Events are 10 UI apart: the last cursor lies at most 10.4 UI after an edge and the next edge's pulse starts
# over 1 UI after that edge. The lone rise is read up to 8 UI past the second edge's peak of each bit, so the
# fall comes 10 UI plus the widest bit after it.
START = 0.1e-9
EDGE_SPACINGS = (1, 2)  # UI after the transition before
TWO_UI_SLEW_CODES = (0,)
EVENTS = {("pulse", (1, 2)): {"release": 1, "rise": 11, "fall": 23, "bits": {1: 33, 2: 44}, "enter": 56,
                              "slots": 61},
          ("pulse", (1,)): {"release": 1, "rise": 11, "fall": 22, "bits": {1: 32}, "enter": 43, "slots": 48},
          ("pulse_9db", (1, 2)): {"rise": 1, "fall": 13, "bits": {1: 23, 2: 34}, "slots": 48},
          ("pulse_9db", (1,)): {"rise": 1, "fall": 12, "bits": {1: 22}, "slots": 35}}
PULSE_STEP = 2e-12


def slot_time(slot):
    return START + slot * UI


def pulse_events(group, slew):
    return EVENTS[group, EDGE_SPACINGS if slew in TWO_UI_SLEW_CODES else EDGE_SPACINGS[:1]]


# The pre-amplifier holds either state at zero input, so the operating point has three solutions, and with the
# drivers and the channel around it no one start finds it at every corner and code. Each deck tries these in
# turn: initial conditions on the outputs and comparison nodes, a nodeset on them, one on the outputs, and none.
# A nodeset only starts Newton: with the feedback branches tied, the slow delay deck's operating point came out
# at the balanced solution, both outputs near 0.15 V, and its first test switched 0.15 mV below the trip point;
# initial conditions hold the low state through the operating point. A start can also be one from which the first
# time steps fail: the fast delay deck at hysteresis code 3 stopped at 14.6 ps on "Timestep too small" from the
# first start, and ran from the other two.
# The first start goes straight to source stepping: in the pulse decks gmin stepping took 2.5 of the operating
# point's 2.9 CPU seconds, and source stepping found the same point in 0.75.
SOURCE_STEPPING = ".options gminsteps=0"
PREAMP_NODESETS = ([".ic v(preamp_outp)=0 v(preamp_outn)={vdd} v(xpreamp.op)={vdd} v(xpreamp.on)=0",
                    SOURCE_STEPPING],
                   [".ic v(preamp_outp)=0 v(preamp_outn)={vdd} v(xpreamp.op)={vdd} v(xpreamp.on)=0"],
                   [".nodeset v(preamp_outp)=0 v(preamp_outn)={vdd} v(xpreamp.op)={vdd} v(xpreamp.on)=0"],
                   [".nodeset v(preamp_outp)=0 v(preamp_outn)={vdd}"], [])
OPERATING_POINT_FAILURE = "Transient op failed"
START_FAILURES = (OPERATING_POINT_FAILURE, "Timestep too small")
PULSE_SAVES = ["v(rxp_v)", "v(rxn_v)", "v(rxp_a1)", "v(rxn_a1)", "v(rxp_a3)", "v(rxn_a3)"]


def start_failed(error):
    """Whether a deck stopped where another start of the operating point may get through."""
    return any(failure in str(error) for failure in START_FAILURES)


def pulse_deck(corner, group, slew, data_file, nodeset=0):
    vdd = corner["vdd"]
    channel = CHANNELS[group]
    events = pulse_events(group, slew)
    slots = range(events["slots"])
    lines = [f"* pawpulselane pulse response through {channel} at {corner['name']}, slew code {slew}",
             f".include {corner['header']}", f".include {corner['netlist']}",
             f".include {ROOT / 'channel' / channel}.sp",
             "Vdd_tx vdd_tx 0 {vdd}", "Vdd_rx vdd_rx 0 {vdd}",
             "Xvtt_tx vtt_tx vdd_tx 0 vtt_source", "Xvtt_rx vtt_rx vdd_rx 0 vtt_source",
             "Xbias vbn vbp vdd_rx 0 bias_source", "", "* TRANSMITTERS"]
    for lane in ("v", "a1", "a3"):
        bits = [1 if lane == "v" and (events["rise"] <= slot < events["fall"]
                                      or any(start <= slot < start + spacing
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
    lines += ["", "* ANALYSIS", ".options rshunt=1e12 klu", ".save " + " ".join(PULSE_SAVES),
              f".tran 1p {slot_time(events['slots']) * 1e12:.1f}p 0 {PULSE_STEP * 1e12:.0f}p", ".control",
              "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {data_file} " + " ".join(PULSE_SAVES),
              ".endc", ".end", ""]
    return "\n".join(lines)


def pulse_figures(time, pad, neighbour, group="pulse", slew=0):
    """Cursors, shape and latency of the victim's own pulse, the crosstalk of one neighbour from neighbour (the
    mean of both neighbours' pads), the second edges and with the 6 dB channel the idle half pulses."""
    events = pulse_events(group, slew)
    at = lambda when, signal=pad: np.interp(when, time, signal) * 1e3  # noqa: E731
    if time[-1] < slot_time(events["slots"]) - 1e-12:
        raise FitError(f"the pulse run stopped at {time[-1] * 1e9:.3f} ns")

    def peak_after(slot, sign):
        window = np.flatnonzero((time > slot_time(slot)) & (time < slot_time(slot) + 4 * UI))
        index = window[np.argmax(sign * pad[window])]
        return peak_time(time, sign * pad, index) - slot_time(slot)

    rise, fall = slot_time(events["rise"]), slot_time(events["fall"])
    latency_rise, latency_fall = peak_after(events["rise"], +1), peak_after(events["fall"], -1)

    def averaged(offsets, signal=pad):
        return (at(rise + latency_rise + offsets, signal) - at(fall + latency_fall + offsets, signal)) / 2

    cursors = averaged(CURSORS * UI)
    if cursors[1] <= 0:
        raise FitError("the victim's pulse has no positive peak")
    latency = (latency_rise + latency_fall) / 2
    figures = {"cursors_mv": cursors.tolist(), "shape_mv": averaged(SHAPE_PS * 1e-12).tolist(),
               "latency_ps": latency * 1e12, "latency_rise_ps": latency_rise * 1e12,
               "latency_fall_ps": latency_fall * 1e12, "crosstalk_mv": averaged(CURSORS * UI, neighbour).tolist()}

    def second_edge(spacing, offsets):
        second = slot_time(events["bits"][spacing] + spacing) + latency
        return -(at(second + offsets) - at(rise + latency + spacing * UI + offsets))

    figures["edge_cursors_mv"] = [second_edge(spacing, CURSORS * UI).tolist() if spacing in events["bits"]
                                  else cursors.tolist() for spacing in EDGE_SPACINGS]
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
    table = read_waveforms(data, PULSE_SAVES, slot_time(pulse_events(group, slew)["slots"]))
    neighbour = (table["v(rxp_a1)"] - table["v(rxn_a1)"] + table["v(rxp_a3)"] - table["v(rxn_a3)"]) / 2
    return pulse_figures(table["time"], table["v(rxp_v)"] - table["v(rxn_v)"], neighbour, group, slew)


# PRE-AMPLIFIER
# The trim fit's nominal walks give the static trip points at each hysteresis code and its servo the calibration
# threshold at every trim code, from which the trim step comes. A dc sweep of the bench deck at 1 mV steps cost 55
# CPU seconds for the same figures, and every walked trip point lay inside the sweep's own 1 mV step at typical
# and fast. The delay runs then put test pulses in the channel's own pulse shape on the pad, at set overdrives
# past those trip points, at every hysteresis code. Tests alternate in sign so each one finds the output in the
# state it must leave; a test that finds it in the other state (the test before did not switch) tells nothing.
PULSE_SPACING = 350e-12
TRAIN_START = 0.2e-9
PREAMP_STEP = 2e-12
DELAY_CODES = (0, 3)
CHARGE_CODES = (0, 1, 2, 3)  # the delay table pools the first two, the charge fit takes each code alone
OVERDRIVES_MV = {0: (8, 16, 24, 32, 40, 60, 90, 140, 200), 1: (10, 18, 26, 34, 42, 64, 100, 150),
                 2: (11, 19, 27, 35, 43, 67, 105, 160), 3: (12, 20, 28, 36, 44, 70, 110, 170)}
# At the delay table's codes two positive tests come first, which bracket the switching threshold at fast, where
# the pre-amplifier with resistor-shared loads switched on every test from 8 mV up. No test this small switched
# at any corner (the switching overdrive is 8.7 to 19.4 mV), so a negative test after one always found the output
# low and told nothing, and the other codes' charge fits take only tests that switch; without those tests the
# delay runs hold 12 fewer tests in 82.
BRACKET_MV = (2, 5)
SETTLED_BEFORE = 70e-12  # the output is judged this long before the next test's centre, ahead of its pulse


def train_times(count):
    return TRAIN_START + np.arange(count) * PULSE_SPACING


def train_stop(count):
    return TRAIN_START + count * PULSE_SPACING - SETTLED_BEFORE + 10e-12


def train_peaks(overdrives_mv, trip_up_mv, trip_down_mv):
    """Pad peaks in mV of the tests, each overdrive first positive and then negative."""
    return [peak for overdrive in overdrives_mv for peak in (trip_up_mv + overdrive, trip_down_mv - overdrive)]


def code_peaks(code, trip_up_mv, trip_down_mv):
    """Pad peaks in mV of one hysteresis code's delay run: the positive bracket tests at the delay table's codes,
    then every overdrive of the code in both signs."""
    bracket = [trip_up_mv + overdrive for overdrive in BRACKET_MV] if code in DELAY_CODES else []
    return bracket + train_peaks(OVERDRIVES_MV[code], trip_up_mv, trip_down_mv)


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


def nominal_figures(nominal):
    """Trip points and hysteresis at every hysteresis code (trim code 16) and the calibration threshold at the trim
    codes of TRIM_CODES, in mV, from the trim fit's nominal runs."""
    figures = {}
    for code in range(4):
        up, down = np.asarray(nominal.trip_points(code), dtype=float) * 1e3
        if not (np.isfinite(up) and np.isfinite(down)) or up <= down:
            raise FitError(f"the nominal trip points at hysteresis code {code} are missing or crossed "
                           f"(up {up:.3f} mV, down {down:.3f} mV)")
        figures.update({f"trip_up_h{code}": up, f"trip_down_h{code}": down, f"hysteresis_h{code}": (up - down) / 2})
    thresholds = np.asarray(nominal.thresholds, dtype=float) * 1e3
    if thresholds.shape != (32,) or not np.all(np.isfinite(thresholds)):
        raise FitError("the nominal calibration thresholds are missing or garbled")
    figures.update({f"trim_trip_c{code}": float(thresholds[code]) for code in TRIM_CODES})
    return figures


def run_preamp(corner, shape_mv, code, up, down):
    """The delay run at one hysteresis code: (overdrive, delay) points and the charge fit's tests."""
    deck = Path(corner["folder"]) / f"fit_preamp_delay_h{code}.sp"
    data = deck.with_suffix(".txt")
    peaks = code_peaks(code, up, down)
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
    return found, charge_tests(table["time"], pad, table["v(outp)"], table["v(outn)"], corner["vdd"], peaks, up, down)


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
# that code; a pair whose ck edge comes after the next code change fails the run. Holds of half periods, with the
# falling edge first on every other code, would cut the run by 8 %, but read codes 0.1 ps and half 0.5 ps short
# of the rising edge first at typical.
#
# Each hold covers the longest path the code may have. The path at any code and half, over the path at the middle
# code, stood within 1 % of the same share at all three corners (0.64 at code 0, 1.40 at code 63, 1.65 at code 63
# with half high), so the holds scale with the heated drift run's delay at the middle code, which is about 2 %
# longer than the corner's own. Without that delay, or when a code comes out held too short, the run takes the
# bound that holds at every corner, whose run is 16 % longer at typical and 27 % longer at fast.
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
PATH_SHARE = (0.66, 0.0122, 0.26)  # path at code 0, per code and for half over the middle code's, with 2 % margin
SHARE_MARGIN = 10e-12
CLOCK_STEP = 1e-12  # as the delay bench and the lane, since 2 ps stops in the power-up at fast and -60 C
TAIL = 30e-12
PREAMP_OUTPUT_FINS = 3  # rx_preamp's outp inverter, which drives the clock spine in the clock lane


def path_bound(code, half, middle=None):
    """The longest path a code may have with the ck edge's tail after it: the bound of every corner, or the
    smaller of that and the bound from the middle code's delay (s) when given."""
    bound = PATH_BOUND[0] + code * PATH_BOUND[1] + half * PATH_BOUND[2]
    if middle is None:
        return bound
    return min(bound, middle * (PATH_SHARE[0] + code * PATH_SHARE[1] + half * PATH_SHARE[2]) + TAIL + SHARE_MARGIN)


def hold_periods(code, half, extra=0, middle=None):
    """Input periods that a code holds: its rising edge and the falling one after it must pass the line."""
    return int(np.ceil((0.75 * CLOCK_PERIOD + path_bound(code, half, middle)) / CLOCK_PERIOD)) + extra


def clock_schedule(settings):
    """(code, half, switch time, first input rise) for each (code, half, periods) or (code, half, periods, supply)
    held in turn."""
    schedule, rise = [], FIRST_EDGE
    for code, half, periods, *_ in settings:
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


def supply_factors(settings):
    """Each setting's supply as a share of the corner's, 1 where a setting gives none."""
    return [setting[3] if len(setting) > 3 else 1.0 for setting in settings]


def supply_source(switches, factors, vdd):
    """The supply: a ramp from 0 over POWER_UP, then each setting's share of vdd from its switch time on."""
    points = [(0.0, 0.0), (POWER_UP, factors[0])]
    for time, factor in zip(switches[1:], factors[1:]):
        if factor != points[-1][1]:
            points += [(time - 10e-12, points[-1][1]), (time + 10e-12, factor)]
    return "Vdd vdd 0 PWL(" + " ".join(f"{time * 1e12:.3f}p {factor * vdd:.5f}" for time, factor in points) + ")"


def inverted_clock(switches, factors, vdd, stop):
    """The inverted input clock as a PWL source: falling at FIRST_EDGE - EDGE / 2 and every period after, low for
    half a period less one edge, its high level the supply's at the time."""
    def high(time):
        if len(switches) < 2:
            return vdd * factors[0]
        return vdd * np.interp(time, [point for switch in switches[1:] for point in (switch - 10e-12, switch + 10e-12)],
                               [factor for pair in zip(factors[:-1], factors[1:]) for factor in pair],
                               left=factors[0], right=factors[-1])

    times = [0.0]
    start = FIRST_EDGE - EDGE / 2
    while start < stop:
        times += [start, start + EDGE, start + CLOCK_PERIOD / 2, start + CLOCK_PERIOD / 2 + EDGE]
        start += CLOCK_PERIOD
    times += [switch + offset for switch in switches[1:] for offset in (-10e-12, 10e-12)]
    times = sorted(time for time in set(times) if time <= stop)
    low = [(start, start + CLOCK_PERIOD / 2 + EDGE) for start in np.arange(FIRST_EDGE - EDGE / 2, stop, CLOCK_PERIOD)]

    def level(time):
        for first, last in low:
            if first <= time <= last:
                share = min(time - first, last - time, EDGE) / EDGE
                return high(time) * (1 - share)
        return high(time)

    return "Vin in_src 0 PWL(" + " ".join(f"{time * 1e12:.3f}p {level(time):.5f}" for time in times) + ")"


def clock_deck(corner, settings, data_file, max_step=CLOCK_STEP):
    """The clock path deck's circuit (spine with its loads, the lane's delay line, both SAFFs and the divider)
    with its code and half sources stepped through the settings, and the input, every tap, ck, ckb and the supply
    written. A setting with a supply share moves the supply and every source's high level with it."""
    circuit = delay_table_deck(corner, [0], "unused.txt", False).split("\n.control", 1)[0].splitlines()
    schedule, stop = clock_schedule(settings)
    switches = [switch for *_, switch, _ in schedule]
    factors = supply_factors(settings)
    vdd = corner["vdd"]
    sources = {f"Vcode{bit}": step_source(f"code{bit}", f"code{bit}",
                                          [(code >> bit & 1) * factor for (code, *_), factor in zip(schedule, factors)],
                                          switches, vdd) for bit in range(6)}
    sources["Vhalf"] = step_source("half", "half", [half * factor for (_, half, *_), factor in zip(schedule, factors)],
                                   switches, vdd)
    sources["Vdd"] = supply_source(switches, factors, vdd)
    # The spine input is driven as the clock pre-amplifier drives it, through an inverter of its output stage's
    # size, from an inverted source. Its edge then follows the corner as the pre-amplifier's does (20 to 80 % in
    # 5 ps at typical against 12 ps from the bench's ramp), and the spine's first stages switch 1.4 to 2.1 ps
    # sooner than from the ramp, as in the lane.
    if not any(line.startswith("Vin ") and f"PULSE(0 {vdd} " in line for line in circuit):
        raise FitError("the clock path deck has no ramp source Vin to invert")
    sources["Vin"] = inverted_clock(switches, factors, vdd, stop)
    sources["Rin"] = "\n".join([f"Nin_n in in_src 0 0 nmos_slvt l=20n nfin={PREAMP_OUTPUT_FINS}",
                                f"Nin_p in in_src vdd vdd pmos_slvt l=20n nfin={PREAMP_OUTPUT_FINS}",
                                "Cw_in in 0 {0.15f*cap_scale*wire_scale}"])
    lines = []
    for line in circuit:
        name = line.split(" ", 1)[0]
        lines.append(sources.pop(name) if name in sources else line)
    if sources:
        raise FitError(f"the clock path deck has no source {', '.join(sources)}")
    lines += [".control", f"tran 1p {stop * 1e12:.0f}p 0 {max_step * 1e12:.1f}p uic", "set wr_singlescale",
              "set wr_vecnames", f"wrdata {data_file} {' '.join(CLOCK_COLUMNS)}", ".endc", ".end", ""]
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
    """{(code, half): delay in ps} of each setting of the schedule (see setting_delays)."""
    return dict(zip([(code, half) for code, half, *_ in schedule], setting_delays(table, schedule, stop, vdd)))


def setting_delays(table, schedule, stop, vdd):
    """The delay in ps of each setting of the schedule: the first rising and falling input edges after its change
    to their own ck edges, the two averaged. Rise and fall must agree, so that an edge of the settling line is not
    taken for the input's. Edges are taken at half the supply, the run's own where it holds v(vdd)."""
    time = table["time"]
    level = table["v(vdd)"] / 2 if "v(vdd)" in table else vdd / 2
    rising = paired_edges(measure.crossings(time, table["v(in)"] - level, 0.0, "rise"),
                          measure.crossings(time, table["v(ck)"] - level, 0.0, "rise"), "rising")
    falling = paired_edges(measure.crossings(time, table["v(in)"] - level, 0.0, "fall"),
                           measure.crossings(time, table["v(ck)"] - level, 0.0, "fall"), "falling")
    ends = [switch for _, _, switch, _ in schedule[1:]] + [stop]
    delays = []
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
        delays.append(((rise_out - rise_in) + (fall_out - fall_in)) / 2 * 1e12)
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


CLOCK_COLUMNS = ["v(in)"] + [f"v(tap{tap})" for tap in range(16)] + ["v(ck)", "v(ckb)", "v(vdd)"]
DUTY_PERIODS = 2  # more periods at the middle code, for ck's rises around ckb's


def clock_settings(middle=None):
    """Half high at code 0 first, as the delay bench starts its half table, then the codes with half low in
    rising order, the middle code again at either side of the supply after its own, then half high at code 63, so
    that no change moves the delay by more than about 70 ps. Holds scale with the middle code's delay (s) when
    given. Half goes low only at the first change: at slow a change from half high at code 63 to the middle code
    put an extra pulse on ck."""
    settings = [(0, 1, hold_periods(0, 1, 0, middle))]
    for code in sorted(FIT_CODES + (CHECK_CODE,)):
        settings.append((code, 0, hold_periods(code, 0, DUTY_PERIODS if code == MIDDLE_CODE else 0, middle)))
        if code == MIDDLE_CODE:
            settings += [(code, 0, hold_periods(code, 0, 0, middle), 1 + side * SUPPLY_STEP_PCT / 100)
                         for side in (1, -1)]
    return settings + [(63, 1, hold_periods(63, 1, 0, middle))]


def run_clock(corner, settings, name):
    deck = Path(corner["folder"]) / f"{name}.sp"
    data = deck.with_suffix(".txt")
    data.unlink(missing_ok=True)
    text, schedule, stop = clock_deck(corner, settings, data.name)
    deck.write_text(text)
    log = run_ngspice(deck)
    table = read_waveforms(data, CLOCK_COLUMNS, stop)
    return log, table, schedule, stop


HELD_TOO_SHORT = "is held too short"


def run_clock_path(corner, middle_ps=None):
    """The clock path run, its holds scaled with the middle code's delay middle_ps when given; run again on the
    bound of every corner when a code comes out held too short."""
    settings = clock_settings(None if middle_ps is None else middle_ps * 1e-12)
    try:
        return clock_path_run(corner, settings)
    except FitError as error:
        if HELD_TOO_SHORT not in str(error) or settings == clock_settings():
            raise
        print(f"clock path at {corner['name']}: {error}; run again on the bound of every corner", flush=True)
        return clock_path_run(corner, clock_settings())


def clock_path_run(corner, settings):
    _, table, schedule, stop = run_clock(corner, settings, "fit_clock_path")
    vdd = corner["vdd"]
    delays = setting_delays(table, schedule, stop, vdd)
    factors = supply_factors(settings)
    ends = [switch for _, _, switch, _ in schedule[1:]] + [stop]
    nominal = [(entry, setting[2], delay, end) for entry, setting, delay, end, factor
               in zip(schedule, settings, delays, ends, factors) if factor == 1.0]
    moved = {factor: delay for delay, factor in zip(delays, factors) if factor != 1.0}
    rise, periods, middle, end = [(entry[3], periods, delay, end) for entry, periods, delay, end in nominal
                                  if entry[:2] == (MIDDLE_CODE, 0)][0]
    # the ck rises of the middle code's last periods, after the edges launched on the code before it
    within = (rise + (periods - DUTY_PERIODS - 1) * CLOCK_PERIOD, end)
    # taps while the supply is the corner's
    moved_at = [entry[2] for entry, factor in zip(schedule, factors) if factor != 1.0]
    taps = (FIRST_EDGE, moved_at[0] - CLOCK_PERIOD)
    return {"low": {entry[0]: delay for entry, _, delay, _ in nominal if not entry[1]},
            "high": {entry[0]: delay for entry, _, delay, _ in nominal if entry[1]},
            "tap_ps": tap_delays(table, vdd, taps),
            "duty_error_ps": duty_error_ps(table["time"], table["v(ck)"], table["v(ckb)"], vdd, within) * 1e12,
            "middle_ps": middle,
            "supply_ps": {side: moved[1 + side * SUPPLY_STEP_PCT / 100] for side in (1, -1)}}


# DRIFT
# The untracked path is the RX spine and the delay line to the SAFF clock pin, at the middle code with half low.
# Supply moves within the clock path run, at the middle code on either side of the corner's supply. Temperature
# can't move within a run, so one run at the corner's temperature plus TEMPERATURE_STEP_C is set against the
# clock path run. The delay curves with supply, and a difference on one side missed the two-sided one by 11 % at
# typical and 15 % at fast, while on temperature it missed by 2 % and 3 %. The heated run reads the second pair
# of edges after power-up, as the clock path run reads edges that follow others.
SUPPLY_STEP_PCT = 2.0
TEMPERATURE_STEP_C = 20.0


def run_drift(corner):
    name = "fit_drift_temperature"
    moved = retargeted_corner(corner, name, temperature=corner_temperature(corner) + TEMPERATURE_STEP_C)
    settings = [(MIDDLE_CODE, 0, 1), (MIDDLE_CODE, 0, hold_periods(MIDDLE_CODE, 0))]
    log, table, schedule, stop = run_clock(moved, settings, name)
    check_retargeted(log, moved, name)
    return setting_delays(table, schedule[1:], stop, moved["vdd"])[0]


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
    supply = (clock["supply_ps"][1] - clock["supply_ps"][-1]) / (2 * SUPPLY_STEP_PCT)
    temperature = (results["drift"] - clock["middle_ps"]) / TEMPERATURE_STEP_C
    schematic = f"{name}, {today()}, schematic"
    return {
        "pulse": pulse_group([results[("pulse", slew)] for slew in SLEW_CODES], "pulse", name),
        "pulse_9db": pulse_group([results[("pulse_9db", slew)] for slew in SLEW_CODES], "pulse_9db", name),
        "preamp": {
            "run": f"static trip points at trim code 16 and calibration thresholds at trim codes "
                   f"{', '.join(map(str, TRIM_CODES))} from the nominal runs of model/trim.py; rx_preamp_tb.sp circuit "
                   f"through model/fit.py with test pulses of both signs in the channel's pulse shape at slew code "
                   f"{SLEW_CODE[name]} at hysteresis codes {', '.join(map(str, CHARGE_CODES))}, {schematic}; delay "
                   f"table from codes "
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
            "run": f"clock path circuit of benches/clock_path.py at code {MIDDLE_CODE} with half low through "
                   f"model/fit.py: supply stepped to vdd +-{SUPPLY_STEP_PCT:g} % within the clock path run, and "
                   f"one run with the header retargeted to the corner's temperature +{TEMPERATURE_STEP_C:g} C "
                   f"against the clock path run's delay at that code, {schematic}",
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
    # the trim fit's nominal runs give the trip points that the delay runs test against
    try:
        nominal = nominal_runs(corner, jobs)
    except (TrimError, measure.MeasureError) as error:
        raise FitError(f"trim: {error}")
    preamp = nominal_figures(nominal)

    # the longest runs first, so that they set the wall time alone once there are four jobs; the heated drift run
    # sets the clock path run's holds, so that run is queued once it is done
    work = [("drift", run_drift, (corner,)), (("pulse", slew), run_pulse, (corner, "pulse", slew)),
            ("tx", measure_tx_path, (corner, "fit_tx_clock_path"))]
    work += [(("pulse", code), run_pulse, (corner, "pulse", code)) for code in SLEW_CODES if code != slew]
    work += [(("pulse_9db", code), run_pulse, (corner, "pulse_9db", code)) for code in SLEW_CODES]
    work += [("saff", run_saff, (corner,))]
    results = {}
    # the pre-amplifier runs in the pulse shape of the lane's slew code, so they are queued once that is known
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        first = max(jobs - 1, 2)
        futures = {key: pool.submit(function, *args) for key, function, args in work[:first]}
        futures["clock"] = pool.submit(lambda: run_clock_path(corner, futures["drift"].result()))
        shape = futures[("pulse", slew)].result()["shape_mv"]
        futures.update({("preamp", code): pool.submit(run_preamp, corner, shape, code, preamp[f"trip_up_h{code}"],
                                                      preamp[f"trip_down_h{code}"]) for code in CHARGE_CODES})
        futures.update({key: pool.submit(function, *args) for key, function, args in work[first:]})
        for key, future in futures.items():
            results[key] = future.result()
    results["preamp"] = (preamp, [point for code in DELAY_CODES for point in results[("preamp", code)][0]],
                         {code: results[("preamp", code)][1] for code in CHARGE_CODES})
    groups = groups_of(corner, results)
    groups["trim"] = trim_group(corner, jobs, nominal)
    decks = ", ".join(f"{name[4:-3]} {seconds:.0f}" for name, seconds in CPU_SECONDS.items())
    print(f"model fit at {corner['name']}: {cpu_seconds() - start:.0f} CPU seconds ({decks})", flush=True)
    return groups


def trim_group(corner, jobs, nominal):
    """The pre-amplifier's trim, fitted by model/trim.py from DC runs of the block and of one copy a transistor."""
    try:
        fit, details = fit_trim(corner, jobs, nominal=nominal)
    except (TrimError, measure.MeasureError) as error:
        raise FitError(f"trim: {error}")
    run = (f"model/trim.py: DC runs of rx_preamp and of one copy a transistor shifted by 3 mV, calibration "
           f"thresholds at every code with a servo on cal_out, trip points at every code and hysteresis code with a "
           f"servo on a - b, midpoints of {len(details['selected'])} of {len(details['names'])} transistors walked at "
           f"hysteresis codes {' and '.join(map(str, WALKED_HYST))} and taken on the line between them at the others, "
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
