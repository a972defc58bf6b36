import sys
from pathlib import Path

import numpy as np

import measure
from spice import BIT_RATE, CLOCK_PERIOD, EDGE, MAX_STEP, POWER_UP, SOLVER_OPTIONS, UI, BenchError, run_ngspice, tie

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "cells"))
from make_slice import CLOCKS, TX_TAP  # noqa: E402

POSITIONS = len(TX_TAP)
# Charge a serializer clock pin draws at its rising edge in operation, as a capacitance, from
# benches/tx_serializer_pins_tb.sp at typical. It stands in for the serializers of the lanes a deck leaves out.
PIN_FF = {"ck": 0.52, "ckb": 0.49, "ck3": 0.38, "ck3b": 0.47, "ck15": 1.85, "ck15b": 1.64}
LANE_WIRE_FF = 0.15

# TIMING OF THE DECKS
CLOCK_START = 50e-12
RESET_END = 0.43e-9  # mid low phase of ck, as in the lane deck
PATH_START = 0.8e-9  # the serializer's pipeline is full and q toggles every UI
PATH_STOP = 1.3e-9
# The path deck runs at a 2 ps step limit and again at 1 ps if that stops. Against 1 ps, 2 ps moved every lane's
# path by up to 0.28 ps and the lanes' skews to the clock lane, which is what the model reads, by up to 0.08 ps,
# at half the CPU time.
PATH_STEPS = (2e-12, 1e-12)
LOAD_START = 1.5e-9
LOAD_WINDOW = 96 * UI  # 8 ns, twelve words
SERIALIZER_POSITION = TX_TAP[0]  # data lane 0, at the end of the slice
PATTERN = [0, 1] * 4  # the clock lane's word, so q toggles every UI with both edges of ck


# NETLIST PIECES
def clock_source_lines(ck, ckb, vdd):
    """The 6 GHz pair through 100 ohm each, as the lane deck drives it."""
    period = f"{(CLOCK_PERIOD / 2 - EDGE) * 1e12:.3f}p {CLOCK_PERIOD * 1e12:.3f}p"
    start = f"{CLOCK_START * 1e12:.3f}p {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p"
    return [f"Vck {ck}_src 0 PULSE(0 {vdd} {start} {period})", f"Rck {ck}_src {ck} 100",
            f"Vckb {ckb}_src 0 PULSE({vdd} 0 {start} {period})", f"Rckb {ckb}_src {ckb} 100"]


def tap_nets(prefix, position):
    return [f"{prefix}{clock}_tap{position}" for clock in CLOCKS]


def spine_lines(prefix, supply):
    """The six TX clock spines, each from the net named prefix + clock."""
    return [f"Xtx_spine_{clock} {prefix}{clock} " + " ".join(f"{prefix}{clock}_tap{tap}" for tap in range(POSITIONS))
            + f" {supply} 0 tx_clock_spine" for clock in CLOCKS]


def pin_load_lines(outputs, name):
    """The serializer's clock pins and the lane's own wire on a local buffer's six outputs."""
    lines = []
    for clock, net in zip(CLOCKS, outputs):
        lines += [f"Cpin_{clock}_{name} {net} 0 {{{PIN_FF[clock]}f*cap_scale}}",
                  f"Cwire_{clock}_{name} {net} 0 {{{LANE_WIRE_FF}f*cap_scale*wire_scale}}"]
    return lines


def clock_load_lines(prefix, position, supply):
    """A lane's local clock buffer on its spine taps, loaded with its serializer's clock pins."""
    outputs = [f"{prefix}{clock}_out{position}" for clock in CLOCKS]
    buffer = f"Xtx_clock_load{position} " + " ".join(tap_nets(prefix, position) + outputs)
    return [f"{buffer} {supply} 0 tx_clock_buffer", *pin_load_lines(outputs, f"load{position}")]


def serializer_lines(clocks, supply, name):
    """A serializer on the given clock nets sending PATTERN, its q and qb into a driver and coupler."""
    lines = [tie(f"d{bit}_{name}", f"d{bit}_{name}", level, "vdd") for bit, level in enumerate(PATTERN)]
    lines += [f"Xserializer_{name} " + " ".join(f"d{bit}_{name}" for bit in range(8)) + " " + " ".join(clocks)
              + f" q_{name} qb_{name} {supply} 0 tx_serializer",
              tie(f"en_{name}", f"en_{name}", 1, "vdd"), tie(f"idle_{name}", f"idle_{name}", 0, "vdd"),
              tie(f"slew0_{name}", f"slew0_{name}", 1, "vdd"), tie(f"slew1_{name}", f"slew1_{name}", 0, "vdd"),
              f"Xdriver_{name} q_{name} qb_{name} en_{name} idle_{name} slew0_{name} slew1_{name} vtt"
              f" outp_{name} outn_{name} vdd 0 tx_driver",
              f"Xcoupler_{name} outp_{name} outn_{name} vtt padp_{name} padn_{name} 0 tx_coupler",
              *(f"Cw_{net}_{name} {net}_{name} 0 {{0.15f*cap_scale*wire_scale}}"
                for net in ("q", "qb", "outp", "outn"))]
    return lines


def divider_lines(ck, ckb, vdd, outputs):
    release = f"{(RESET_END - EDGE / 2) * 1e12:.0f}p {vdd} {(RESET_END + EDGE / 2) * 1e12:.0f}p 0"
    return [f"Vrst rst_src 0 PWL(0 {vdd} {release})",
            "Rrst rst_src rst 200",
            f"Xdivider {ck} {ckb} rst " + " ".join(outputs) + " word vdd 0 tx_divider",
            "Cword word 0 {2f*cap_scale}"]


# ABSOLUTE PATH
def path_saves():
    saves = ["v(ck)", "v(q_lane)", "v(qb_lane)"]
    for position in range(POSITIONS):
        saves += [f"v(ck_tap{position})", f"v(ck_out{position})", f"v(ckb_out{position})"]
    return saves


def path_deck(corner, data_file, max_step=PATH_STEPS[0]):
    """The six spines from the 6 GHz source and the divider, a local buffer on every tap, and one serializer with
    its driver on the buffer at SERIALIZER_POSITION; the other buffers drive the serializer's clock pins as
    capacitances."""
    vdd = corner["vdd"]
    lines = [f"* TX clock path at {corner['name']}",
             f".include {corner['header']}", f".include {corner['netlist']}",
             f"Vdd vdd 0 PWL(0 0 {POWER_UP * 1e12:.0f}p {{vdd}})",
             *clock_source_lines("ck", "ckb", vdd),
             *divider_lines("ck", "ckb", vdd, ["ck3", "ck3b", "ck15", "ck15b"]),
             "Xvtt vtt vdd 0 vtt_source",
             *spine_lines("", "vdd")]
    for position in range(POSITIONS):
        outputs = [f"{clock}_out{position}" for clock in CLOCKS]
        lines.append(f"Xbuffer{position} " + " ".join(tap_nets("", position) + outputs) + " vdd 0 tx_clock_buffer")
        if position == SERIALIZER_POSITION:
            lines += [f"Cw_{net} {net} 0 {{0.15f*cap_scale*wire_scale}}" for net in outputs]
            lines += serializer_lines(outputs, "vdd", "lane")
        else:
            lines += pin_load_lines(outputs, str(position))
    saves = path_saves()
    lines += [SOLVER_OPTIONS, ".ic v(vtt)={vdd/2}", ".save " + " ".join(saves),
              f".tran 1p {PATH_STOP * 1e12:.0f}p 0 {max_step * 1e12:.0f}p uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {data_file} " + " ".join(saves), ".endc", ".end", ""]
    return "\n".join(lines)


def first_after(times, after):
    """The first time in times after each of the given times; NaN where none follows."""
    index = np.searchsorted(times, after, side="right")
    found = np.full(len(after), np.nan)
    inside = index < len(times)
    found[inside] = times[index[inside]]
    return found


def clock_events(time, ck_in, ck_pin, ckb_pin, half, start, stop):
    """Delay from each ck crossing at the spine input to the crossing of ck and ckb that it makes at a serializer's
    pins, the two pins averaged; returns (event times at the pins, delays, True where ck rose)."""
    events, delays, rising = [], [], []
    for direction, other, up in (("rise", "fall", True), ("fall", "rise", False)):
        inputs = measure.crossings(time, ck_in, half, direction)
        inputs = inputs[(inputs >= start) & (inputs <= stop)]
        at_ck = first_after(measure.crossings(time, ck_pin, half, direction), inputs)
        at_ckb = first_after(measure.crossings(time, ckb_pin, half, other), inputs)
        pin = (at_ck + at_ckb) / 2
        delay = pin - inputs
        if len(inputs) == 0 or not np.all(np.isfinite(delay)) or np.any(delay >= CLOCK_PERIOD / 2):
            raise BenchError(f"ck at the spine input has {len(inputs)} {direction} crossings from "
                             f"{start * 1e12:.0f} ps whose pin edges are missing or later than half a period")
        if np.any(np.abs(at_ck - at_ckb) > UI / 4):
            raise BenchError("ck and ckb cross more than a quarter UI apart at a lane's pins")
        events += list(pin)
        delays += list(delay)
        rising += [up] * len(inputs)
    order = np.argsort(events)
    return np.array(events)[order], np.array(delays)[order], np.array(rising)[order]


def path_delays(table, vdd, start=PATH_START, stop=PATH_STOP):
    """Absolute TX clock path of every lane position, from the waveforms of path_deck.

    One serializer is simulated: each position's delay is its own spine and buffer delay to the serializer's
    ck and ckb pins, plus the delay from those pins to the q - qb crossing measured on that one serializer.
    """
    time = table["time"]
    half = vdd / 2
    last_input = stop - CLOCK_PERIOD
    buffer_ps, tap_ps = [], []
    for position in range(POSITIONS):
        _, delays, _ = clock_events(time, table["v(ck)"], table[f"v(ck_out{position})"],
                                    table[f"v(ckb_out{position})"], half, start, last_input)
        buffer_ps.append(np.mean(delays) * 1e12)
        tap_ps.append(np.mean(edge_delays(time, table["v(ck)"], table[f"v(ck_tap{position})"], half, start,
                                          last_input)) * 1e12)

    # the serializer's own delay from its pins
    events, _, _ = clock_events(time, table["v(ck)"], table[f"v(ck_out{SERIALIZER_POSITION})"],
                                table[f"v(ckb_out{SERIALIZER_POSITION})"], half, start - CLOCK_PERIOD, last_input)
    output = table["v(q_lane)"] - table["v(qb_lane)"]
    serializer = {}
    for direction in ("rise", "fall"):
        edges = window(measure.crossings(time, output, 0.0, direction), start, last_input)
        if len(edges) < 2:
            raise BenchError(f"q - qb {direction}s {len(edges)} times from {start * 1e12:.0f} ps, fewer than 2")
        launch = np.searchsorted(events, edges) - 1
        if np.any(launch < 0):
            raise BenchError("a q edge comes before any clock edge at the serializer's pins")
        delays = edges - events[launch]
        if np.any(delays > UI):
            raise BenchError(f"a q {direction} lies {delays.max() * 1e12:.0f} ps after the last clock edge, over a UI")
        serializer[direction] = float(np.mean(delays)) * 1e12
    all_edges = np.sort(window(measure.crossings(time, output, 0.0, "both"), start, last_input))
    spacing = np.diff(all_edges)
    if np.any(np.abs(spacing - UI) > UI / 4):
        raise BenchError("q - qb does not toggle every UI in the measured window")

    serializer_ps = (serializer["rise"] + serializer["fall"]) / 2
    position_ps = np.array(buffer_ps) + serializer_ps
    path_ps = [float(position_ps[TX_TAP[lane]]) for lane in range(POSITIONS)]
    return {"path_ps": path_ps, "skew_ps": float(max(path_ps) - min(path_ps)),
            "buffer_ps": [float(buffer_ps[TX_TAP[lane]]) for lane in range(POSITIONS)],
            "tap_ps": [float(tap_ps[TX_TAP[lane]]) for lane in range(POSITIONS)],
            "tap_skew_ps": float(max(tap_ps) - min(tap_ps)),
            "serializer_ps": serializer_ps, "serializer_rise_ps": serializer["rise"],
            "serializer_fall_ps": serializer["fall"]}


def window(times, start, stop):
    return times[(times >= start) & (times <= stop)]


def edge_delays(time, source, target, level, start, stop):
    """Delay from each crossing of source between start and stop to the next crossing of target in the same
    direction, rises and falls together."""
    delays = []
    for direction in ("rise", "fall"):
        inputs = window(measure.crossings(time, source, level, direction), start, stop)
        found = first_after(measure.crossings(time, target, level, direction), inputs) - inputs
        if len(inputs) == 0 or not np.all(np.isfinite(found)) or np.any(found >= CLOCK_PERIOD / 2):
            raise BenchError(f"{len(inputs)} {direction} crossings from {start * 1e12:.0f} ps, with a tap edge "
                             "missing or later than half a period")
        delays += list(found)
    return np.array(delays)


def path_from_file(path, vdd, stop=PATH_STOP):
    table = measure.read_table(path, path_saves())
    if table["time"][-1] < stop * 0.999:
        raise BenchError(f"{path} stops at {table['time'][-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    return path_delays(table, vdd)


def measure_tx_path(corner, name="tx_clock_path"):
    """Absolute delays from ck at the TX spine input to the serializer's output, one a lane position; index 0 to 15
    the data lanes, 16 the clock lane."""
    folder = corner["folder"]
    data_file = f"{name}.txt"
    (folder / data_file).unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    for max_step in PATH_STEPS:
        deck.write_text(path_deck(corner, data_file, max_step))
        try:
            run_ngspice(deck, minutes=20)
            break
        except BenchError as error:
            if "Timestep too small" not in str(error) or max_step == PATH_STEPS[-1]:
                raise
    return path_from_file(folder / data_file, corner["vdd"])


# CLOCK LOAD OF ONE MORE LANE
LOAD_SAVES = ["i(vload)", "i(vbare)", "v(ck)"]


def load_deck(corner, data_file):
    """A lane's local clock buffer driving a running serializer, and beside it a buffer with only the lane's wire on
    its outputs, each on its own supply. Two inverters on each of ck and ckb and the divider's own outputs stand in
    for the spine taps."""
    vdd = corner["vdd"]
    stop = LOAD_START + LOAD_WINDOW + CLOCK_PERIOD
    taps = [f"{clock}_tap" for clock in CLOCKS]
    lines = [f"* TX clock load of one lane at {corner['name']}",
             f".include {corner['header']}", f".include {corner['netlist']}",
             *(f"V{name} {supply} 0 PWL(0 0 {POWER_UP * 1e12:.0f}p {{vdd}})"
               for name, supply in (("dd", "vdd"), ("load", "vdd_load"), ("bare", "vdd_bare"))),
             *clock_source_lines("ck", "ckb", vdd),
             *divider_lines("ck", "ckb", vdd, taps[2:]),
             "Xvtt vtt vdd 0 vtt_source"]
    for clock in ("ck", "ckb"):
        lines += [f"Ntap_{clock}_1p {clock}_mid {clock} vdd vdd pmos_slvt l=20n nfin=4",
                  f"Ntap_{clock}_1n {clock}_mid {clock} 0 0 nmos_slvt l=20n nfin=4",
                  f"Ntap_{clock}_2p {clock}_tap {clock}_mid vdd vdd pmos_slvt l=20n nfin=8",
                  f"Ntap_{clock}_2n {clock}_tap {clock}_mid 0 0 nmos_slvt l=20n nfin=8"]
    loaded = [f"{clock}_lane" for clock in CLOCKS]
    bare = [f"{clock}_bare" for clock in CLOCKS]
    lines += ["Xload " + " ".join(taps + loaded) + " vdd_load 0 tx_clock_buffer",
              "Xbare " + " ".join(taps + bare) + " vdd_bare 0 tx_clock_buffer",
              *(f"Cw_{net} {net} 0 {{0.15f*cap_scale*wire_scale}}" for net in loaded + bare),
              *serializer_lines(loaded, "vdd", "lane")]
    lines += [SOLVER_OPTIONS, ".ic v(vtt)={vdd/2}", ".save " + " ".join(LOAD_SAVES),
              f".tran 1p {stop * 1e12:.0f}p 0 {MAX_STEP * 1e12:.0f}p uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {data_file} " + " ".join(LOAD_SAVES), ".endc", ".end", ""]
    return "\n".join(lines)


def load_energy(table, vdd, start=LOAD_START, length=LOAD_WINDOW):
    """Energy a 12 Gb/s bit of the loaded buffer's supply, split into the buffer itself and the clock pins."""
    time = table["time"]
    edges = window(measure.crossings(time, table["v(ck)"], vdd / 2, "rise"), start, start + length)
    if len(edges) < length / CLOCK_PERIOD - 1:
        raise BenchError(f"ck rose {len(edges)} times in the energy window, fewer than its "
                         f"{length / CLOCK_PERIOD:.0f} periods")
    begin = edges[0]
    end = begin + length
    loaded = measure.energy_pj_per_bit(time, -vdd * table["i(vload)"], begin, end, BIT_RATE) * 1e3
    buffer = measure.energy_pj_per_bit(time, -vdd * table["i(vbare)"], begin, end, BIT_RATE) * 1e3
    if not 0 < buffer < loaded:
        raise BenchError(f"the loaded buffer draws {loaded:.3f} fJ a bit and the bare one {buffer:.3f}, "
                         "which is not a positive load")
    return {"fj_per_bit": float(loaded), "buffer_fj": float(buffer), "clock_pins_fj": float(loaded - buffer),
            "power_uw": float(loaded * 1e-15 * BIT_RATE * 1e6)}


def load_from_file(path, vdd, start=LOAD_START, length=LOAD_WINDOW):
    return load_energy(measure.read_table(path, LOAD_SAVES), vdd, start, length)


def tx_clock_load_energy(corner, name="tx_clock_load"):
    """Energy a 12 Gb/s bit that one more lane's local clock buffer and serializer clock pins draw."""
    folder = corner["folder"]
    data_file = f"{name}.txt"
    (folder / data_file).unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(load_deck(corner, data_file))
    run_ngspice(deck, minutes=20)
    return load_from_file(folder / data_file, corner["vdd"])
