import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import agreement  # noqa: E402
import measure  # noqa: E402
import offset  # noqa: E402
import prbs  # noqa: E402
import preamp_dc  # noqa: E402
from clock_path import LANE_TAP  # noqa: E402
from tx_clock_path import TX_TAP, clock_load_lines, spine_lines, tap_nets  # noqa: E402
from spice import (BIT_RATE, CLOCK_PERIOD, EDGE, MAX_STEP, POWER_UP, ROOT, SOLVER_OPTIONS, UI,  # noqa: E402
                   WORD_PERIOD, CPU_SECONDS, BenchError, bit_source, pwl, run_ngspice, tie)

sys.path.insert(0, str(ROOT))
from model.lane import DECK_SEED, deck_shifts_mv  # noqa: E402


# TIMING OF THE RUN
# Nothing is compared before the first compared bit or after the RX word that holds the last one, so the run
# starts sending the preamble at the first word clock after reset and stops once that word is sampled.
CLOCK_START = 50e-12
TX_RESET_END = 0.43e-9 - CLOCK_PERIOD  # between the second and third ck rises, the first with the supplies up
CLOCK_LANE_START = 0.75e-9 - CLOCK_PERIOD
RX_RESET_END = 1.9e-9 - CLOCK_PERIOD
CK15_FIRST_RISE = 0  # ck cycles from the first ck rise after reset to the first ck15 rise
PREAMBLE = [0] * 8 + [1] * 8
SETTLING_BITS = 40
COMPARED_BITS = 127
FIRST_COMPARED = len(PREAMBLE) + SETTLING_BITS  # serial position of the first compared bit
# The RX divider's word boundary falls anywhere against the data, so the RX word that holds the last compared bit
# can end up to 7 bits after it. From the TX capture time of a word's last bit to the RX sampling that word
# (ck15 rise and half a word) took 1.45, 1.49 and 1.54 ns at fast, typical and slow on trained codes.
ALIGNMENT_BITS = 7
RECEIVE_LATENCY = 1.65e-9
OTHER_TX_LANES = 15  # TX lane positions loaded with a clock buffer and pin loads alone
METHOD = "gear"  # the integration method of the lane's runs at every corner
RETRY_STEPS = (MAX_STEP, MAX_STEP / 2)  # step limits a deck tries in turn


# PIECES
# The lane runs as two decks side by side, each with its own reset, preamble and 40 settling bits, that compare
# the first 64 and the last 63 of the 127 bits. The deck's run is the longest chain of a signoff run, and two
# decks of about 152 simulated bits each end in 71 % of the wall time of one deck of 213.
@dataclass(frozen=True)
class Piece:
    name: str  # the deck's file name
    prbs_start: int  # the bit of the PRBS7 sequence sent first after the preamble
    compared_bits: int

    @property
    def compared_range(self):
        """The compared bits' indices in the PRBS7 sequence."""
        start = self.prbs_start + SETTLING_BITS
        return range(start, start + self.compared_bits)


WHOLE = Piece("lane", 0, COMPARED_BITS)
PIECES = (Piece("lane_a", 0, 64), Piece("lane_b", 64, COMPARED_BITS - 64))


def check_pieces(pieces):
    """The pieces must compare the whole deck's bits once each."""
    compared = sorted(bit for piece in pieces for bit in piece.compared_range)
    if compared != list(WHOLE.compared_range):
        raise BenchError("the lane pieces do not compare the whole deck's bits once each")


# STREAMS
def data_words(piece=WHOLE):
    """Serial bits of the data lane word by word: preamble, then PRBS7 from the piece's start to the last bit that
    can share an RX word with its last compared bit, filled to a whole word."""
    bits = FIRST_COMPARED + piece.compared_bits + ALIGNMENT_BITS
    words = -(-bits // 8)
    sequence = list(prbs.prbs7(piece.prbs_start + 8 * words - len(PREAMBLE), seed=0x7F))[piece.prbs_start:]
    stream = PREAMBLE + sequence
    return [stream[8 * k:8 * k + 8] for k in range(words)]


def first_capture():
    """The first rising edge of the TX ck15 after reset, by the divider's documented start."""
    first_ck_rise = CLOCK_START + EDGE / 2 + np.ceil((TX_RESET_END - CLOCK_START) / CLOCK_PERIOD) * CLOCK_PERIOD
    return first_ck_rise + CK15_FIRST_RISE * CLOCK_PERIOD


def deck_timing(piece=WHOLE):
    """The data words, their TX capture times and the stop time of the run."""
    words = data_words(piece)
    first = first_capture()
    capture_times = [first + k * WORD_PERIOD for k in range(len(words))]
    last = FIRST_COMPARED + piece.compared_bits - 1 + ALIGNMENT_BITS
    return words, capture_times, first + last * UI + RECEIVE_LATENCY


# LANE DECK
def tx_lane_lines(lane, data_nodes, slew, pads, position):
    """A TX lane on the spine taps of its slice position, enabled, at a slew code, leaving idle on the idle_<lane>
    net."""
    return [tie(f"en_{lane}", f"en_{lane}", 1, "vdd_tx"), tie(f"slew0_{lane}", f"slew0_{lane}", slew & 1, "vdd_tx"),
            tie(f"slew1_{lane}", f"slew1_{lane}", slew >> 1 & 1, "vdd_tx"),
            f"Xtx_{lane} " + " ".join(data_nodes) + " " + " ".join(tap_nets("tx_", position)) +
            f" en_{lane} idle_{lane} slew0_{lane} slew1_{lane} vtt_tx {pads} vdd_tx 0 tx_lane", ""]


# STARTING STATE
# The runs start from transient initial conditions, where every node without one starts at 0 V. The channels' pads
# and ladder nodes sit at vtt in the settled link, and charging them from 0 V drew the vtt sources down to about
# 0.25 V within 100 ps; with the sources' 20 ns time constant the pre-amplifiers then worked at a common mode 80 mV
# low for the whole run, and at slow the clock lane's pre-amplifier did not switch cleanly for 4 ns.
CHANNEL_INSTANCES = (("Xchannel", "channel_6db", "channel/channel_6db.sp",
                      "agg1_padp agg1_padn tx_padp tx_padn agg3_padp agg3_padn agg1_rxp agg1_rxn rx_padp rx_padn "
                      "agg3_rxp agg3_rxn"),
                     ("Xchannel_clock", "channel_pair_6db", "channel/pair_6db.sp", "txc_padp txc_padn rxc_padp rxc_padn"))


def subckt_nodes(text, name):
    """Ports and internal nodes of a subcircuit, the internal ones from its R, C and L lines."""
    body = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text.replace("\n+", " "), re.M | re.S | re.I)
    if body is None:
        raise BenchError(f"no subcircuit {name}")
    ports = body.group(1).split()
    internal = []
    for line in body.group(2).splitlines():
        fields = line.split()
        if fields and fields[0][0].lower() in "rcl":
            for node in fields[1:3]:
                if node != "0" and node not in ports and node not in internal:
                    internal.append(node)
    return ports, internal


def channel_initial_conditions(root=ROOT):
    """.ic lines that start every pad and channel node at vtt, as in the settled link."""
    names = []
    for instance, name, path, connections in CHANNEL_INSTANCES:
        ports, internal = subckt_nodes((Path(root) / path).read_text(), name)
        if len(ports) != len(connections.split()):
            raise BenchError(f"{name} has {len(ports)} ports, {len(connections.split())} connected")
        names += connections.split() + [f"{instance.lower()}.{node}" for node in internal]
    return [".ic " + " ".join(f"v({node})={{vdd/2}}" for node in names[start:start + 8])
            for start in range(0, len(names), 8)]


# DECK PRE-AMPLIFIERS
# The deck's data and clock pre-amplifiers are copies of the corner's rx_preamp whose transistors carry the offset
# bench's draw of seed DECK_SEED, as model lanes 0 and 16 do, and the RX lane levels above them are copies that
# hold them.
KINDS = ("data", "clock")
DECK_PREAMPS = {"data": "rx_preamp_deck_data", "clock": "rx_preamp_deck_clock"}
DECK_LEVELS = {"data": ("rx_lane", "rx_lane_deck"), "clock": ("rx_clock_lane", "rx_clock_lane_deck")}
DECK_COPIES = ({copy: cell for cell, copy in DECK_LEVELS.values()}
               | {unit: "rx_preamp" for unit in DECK_PREAMPS.values()})


def deck_shifts(netlist_text):
    """The rx_preamp body of the netlist and the deck pre-amplifiers' threshold shifts in V, netlist order, drawn as
    the offset bench draws seed DECK_SEED; the model's lanes 0 and 16 must carry the same in mV."""
    body = preamp_dc.preamp_subcircuit(netlist_text)
    count = len(preamp_dc.device_names(body))
    shifts = offset.draw_shifts(DECK_SEED, count)
    for kind, model in zip(KINDS, deck_shifts_mv(count)):
        if not np.allclose(shifts[kind] * 1e3, model, rtol=0, atol=1e-9):
            raise BenchError(f"the model's {kind} lane does not carry the deck's threshold shifts")
    return body, shifts


def level_copy(text, cell, copy, preamp):
    """The subcircuit cell of text renamed copy, with its one rx_preamp instance on the subcircuit preamp."""
    lines, named, placed = [], 0, 0
    for line in text.splitlines():
        words = re.sub(r"\s\$\s.*$", "", line).split()
        if len(words) >= 2 and words[0].lower() in (".subckt", ".ends") and words[1] == cell:
            named += words[0].lower() == ".subckt"
            line = line.replace(cell, copy, 1)
        elif words and words[0][0].upper() == "X" and words[-1] == "rx_preamp":
            placed += 1
            line = line[:line.rindex("rx_preamp")] + preamp + line[line.rindex("rx_preamp") + len("rx_preamp"):]
        lines.append(line)
    if (named, placed) != (1, 1):
        raise BenchError(f"{cell}: {named} subcircuits and {placed} rx_preamp instances, expected one of each")
    return "\n".join(lines) + "\n"


def write_deck_cells(corner):
    """The deck's mismatched pre-amplifiers and the RX lane levels that hold them, written to the corner's folder:
    {"preamps": path, "levels": path, "shifts": {kind: V a transistor}}."""
    body, shifts = deck_shifts(Path(corner["netlist"]).read_text())
    folder = Path(corner["folder"])
    preamps, levels = folder / "deck_preamps.sp", folder / "deck_levels.sp"
    preamps.write_text("".join(preamp_dc.mismatched_copy(body, DECK_PREAMPS[kind], shifts[kind]) for kind in KINDS))
    levels.write_text("".join(level_copy((ROOT / "cells" / f"{cell}.sp").read_text(), cell, copy, DECK_PREAMPS[kind])
                              for kind, (cell, copy) in DECK_LEVELS.items()))
    return {"preamps": preamps, "levels": levels, "shifts": shifts}


def lane_deck(corner, codes, words, capture_times, tstop, saves, data_file, method="trap", max_step=MAX_STEP, *,
              cells):
    vdd = corner["vdd"]
    lines = [f"* pawpulselane lane at {corner['name']}",
             f".include {corner['header']}",
             f".include {corner['netlist']}",
             f".include {ROOT}/cells/tx_lane.sp",
             f".include {cells['preamps']}",
             f".include {cells['levels']}",
             f".include {ROOT}/channel/channel_6db.sp",
             f".include {ROOT}/channel/pair_6db.sp",
             "",
             "* SUPPLIES",
             f"Vdd_tx vdd_tx 0 PWL(0 0 {POWER_UP * 1e12:.0f}p {{vdd}})",
             f"Vdd_rx vdd_rx 0 PWL(0 0 {POWER_UP * 1e12:.0f}p {{vdd}})",
             f"Vdd_txclk vdd_txclk 0 PWL(0 0 {POWER_UP * 1e12:.0f}p {{vdd}})",
             f"Vdd_txload vdd_txload 0 PWL(0 0 {POWER_UP * 1e12:.0f}p {{vdd}})",
             ".ic v(vtt_tx)={vdd/2} v(vtt_rx)={vdd/2}",
             *channel_initial_conditions(),
             "",
             "* TX CLOCK",
             f"Vck ck_src 0 PULSE(0 {vdd} {CLOCK_START * 1e12:.3f}p {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p "
             f"{(CLOCK_PERIOD / 2 - EDGE) * 1e12:.3f}p {CLOCK_PERIOD * 1e12:.3f}p)",
             "Rck ck_src tx_ck 100",
             f"Vckb ckb_src 0 PULSE({vdd} 0 {CLOCK_START * 1e12:.3f}p {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p "
             f"{(CLOCK_PERIOD / 2 - EDGE) * 1e12:.3f}p {CLOCK_PERIOD * 1e12:.3f}p)",
             "Rckb ckb_src tx_ckb 100",
             *pwl("rst_tx", "rst_tx_src", "rst_tx", [0, TX_RESET_END], [1, 0], vdd, 200),
             "Xdivider tx_ck tx_ckb rst_tx tx_ck3 tx_ck3b tx_ck15 tx_ck15b tx_word vdd_tx 0 tx_divider",
             "Xvtt_tx vtt_tx vdd_tx 0 vtt_source",
             "",
             "* TX CLOCK SPINES",
             *spine_lines("tx_", "vdd_txclk"),
             ""]

    # every other lane position loads the spines with its local clock buffer, on a supply of its own
    lines.append("* OTHER TX LANES' CLOCK LOADS")
    for position in range(len(TX_TAP)):
        if position not in (TX_TAP[0], TX_TAP[16]):
            lines += clock_load_lines("tx_", position, "vdd_txload")
    lines.append("")

    # data lane TX, logic lane 0 at its own slice position: each word is captured on a ck15 rising edge, so its
    # bits change half a word earlier
    lines.append("* DATA LANE TX")
    for bit in range(8):
        levels = [word[bit] for word in words]
        times = [t - WORD_PERIOD / 2 for t in capture_times[:len(words)]]
        lines += pwl(f"d{bit}", f"d{bit}_src", f"tx_d{bit}", times, levels, vdd, 200)
    lines += pwl("idle_data", "idle_data_src", "idle_data", [0, capture_times[0]], [1, 0], vdd, 200)
    lines += tx_lane_lines("data", [f"tx_d{bit}" for bit in range(8)], codes["slew_data"], "tx_padp tx_padn", TX_TAP[0])

    lines.append("* CLOCK LANE TX")
    lines += [tie(f"dclk{bit}", f"tx_dclk{bit}", bit % 2, "vdd_tx") for bit in range(8)]
    lines += pwl("idle_clock", "idle_clock_src", "idle_clock", [0, CLOCK_LANE_START], [1, 0], vdd, 200)
    lines += tx_lane_lines("clock", [f"tx_dclk{bit}" for bit in range(8)], codes["slew_clock"], "txc_padp txc_padn",
                           TX_TAP[16])

    # neighbours: bench sources with their own PRBS behind a driver's output resistance
    lines.append("* NEIGHBOURS")
    neighbour_bits = int(np.ceil(tstop / UI)) + 2
    for index, seed in ((1, 0x25), (3, 0x5A)):
        bits = list(prbs.prbs7(neighbour_bits, seed=seed))
        lines += bit_source(f"agg{index}p", f"agg{index}_outp", bits, CLOCK_LANE_START, vdd, 25)
        lines += bit_source(f"agg{index}n", f"agg{index}_outn", bits, CLOCK_LANE_START, vdd, 25, complement=True)
        lines.append(f"Xcoupler_agg{index} agg{index}_outp agg{index}_outn vtt_tx agg{index}_padp agg{index}_padn 0 tx_coupler")
        lines.append(f"Xtermination_agg{index} agg{index}_rxp agg{index}_rxn vtt_rx 0 rx_termination")
    lines.append("")

    lines += ["* CHANNELS"] + [f"{instance} {connections} {name}" for instance, name, _, connections in CHANNEL_INSTANCES]
    lines.append("")

    lines += ["* RX DIE",
              "Xvtt_rx vtt_rx vdd_rx 0 vtt_source",
              "Xbias vbn vbp vdd_rx 0 bias_source"]
    for lane in ("data", "clock"):
        trim, hyst = codes[f"trim_{lane}"], codes[f"hyst_{lane}"]
        lines += [tie(f"trim{bit}_{lane}", f"trim{bit}_{lane}", trim >> bit & 1, "vdd_rx") for bit in range(5)]
        lines += [tie(f"hyst{bit}_{lane}", f"hyst{bit}_{lane}", hyst >> bit & 1, "vdd_rx") for bit in range(2)]
        lines += [tie(f"hyst_en_{lane}", f"hyst_en_{lane}", 1, "vdd_rx"), tie(f"en_rx_{lane}", f"en_rx_{lane}", 1, "vdd_rx")]
    lines += [tie(f"code{bit}", f"code{bit}", codes["delay"] >> bit & 1, "vdd_rx") for bit in range(6)]
    lines.append(tie("half", "half", codes["half"], "vdd_rx"))
    lines += pwl("rst_rx", "rst_rx_src", "rst_rx", [0, RX_RESET_END], [1, 0], vdd, 200)
    taps = " ".join(f"tap{k}" for k in range(16))
    lines += ["Xrx_clock rxc_padp rxc_padn vtt_rx vbn " + " ".join(f"trim{bit}_clock" for bit in range(5)) +
              " hyst0_clock hyst1_clock hyst_en_clock en_rx_clock " + taps + " cal_clock vdd_rx 0 "
              + DECK_LEVELS["clock"][1],
              "Xrx rx_padp rx_padn vtt_rx vbn " + f"tap{LANE_TAP} " + " ".join(f"trim{bit}_data" for bit in range(5)) +
              " hyst0_data hyst1_data hyst_en_data en_rx_data " + " ".join(f"code{bit}" for bit in range(6)) +
              " half rst_rx " + " ".join(f"rx_q{bit}" for bit in range(8)) + " rx_ck15 cal_data vdd_rx 0 "
              + DECK_LEVELS["data"][1]]
    # the other fifteen delay lines load the spine with their first stage
    for tap in range(16):
        if tap != LANE_TAP:
            lines.append(f"Xspine_load{tap} tap{tap} spine_load{tap} vdd_rx 0 rx_delay_line_input")
    lines += [f"Ccal_data cal_data 0 {{0.6f*cap_scale}}", f"Ccal_clock cal_clock 0 {{0.6f*cap_scale}}"]
    lines += [f"Cq{bit} rx_q{bit} 0 {{0.6f*cap_scale}}" for bit in range(8)]
    lines += [f"Cspine_load{tap} spine_load{tap} 0 {{0.15f*cap_scale*wire_scale}}" for tap in range(16) if tap != LANE_TAP]
    lines.append("")

    lines += ["* ANALYSIS",
              SOLVER_OPTIONS + ("" if method == "trap" else f" method={method}"),
              ".save " + " ".join(saves),
              f".tran 1p {tstop * 1e12:.1f}p 0 {max_step * 1e12:.0f}p uic",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "run",
              f"wrdata {data_file} " + " ".join(saves),
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def circular_phase(times):
    angles = 2 * np.pi * (np.asarray(times) % UI) / UI
    return (np.angle(np.mean(np.exp(1j * angles))) % (2 * np.pi)) * UI / (2 * np.pi)


# MAIN
# Both lanes' TX pads, the clock lane's RX pad and pre-amplifier output, and the lane's spine tap split the
# sampling edge into the terms that the model's agreement is checked on.
AGREEMENT_SAVES = ["v(tx_padp)", "v(tx_padn)", "v(txc_padp)", "v(txc_padn)", "v(rxc_padp)", "v(rxc_padn)",
                   "v(xrx_clock.outp)", "v(xrx_clock.outn)", f"v(tap{LANE_TAP})"]
SAVES = (["v(tx_ck15)", "v(rx_ck15)", "v(rx_padp)", "v(rx_padn)", "v(xrx.outp)", "v(xrx.outn)", "v(xrx.ck)",
          "v(xrx.ckb)", "i(vdd_tx)", "i(vdd_rx)", "i(vdd_txclk)", "i(vdd_txload)"]
         + [f"v(tx_d{bit})" for bit in range(8)] + [f"v(rx_q{bit})" for bit in range(8)]
         + AGREEMENT_SAVES)


def simulate_lane(corner, codes, cells, piece=WHOLE):
    """Runs one deck of the lane on the deck's own pre-amplifiers (write_deck_cells) and returns its waveforms,
    words, capture times, stop time and the CPU seconds of its ngspice runs."""
    name = piece.name
    words, capture_times, tstop = deck_timing(piece)
    folder = corner["folder"]
    # gear integration at every corner: the trapezoidal rule stops at fast ("Timestep too small" at 7.55 ns), and
    # the two agree at typical on every figure the bench prints (doc/lane_cost.md)
    # A deck that stops on its time step at 2 ps runs again at 1 ps: at fast one deck of the logic's codes stopped
    # at 6.9 ns on an aggressor's pad.
    data_file = f"{name}.txt"
    deck = folder / f"{name}.sp"
    cpu = 0.0
    for max_step in RETRY_STEPS:
        (folder / data_file).unlink(missing_ok=True)
        deck.write_text(lane_deck(corner, codes, words, capture_times, tstop, SAVES, data_file, METHOD,
                                  max_step=max_step, cells=cells))
        try:
            run_ngspice(deck, minutes=55)
            cpu += CPU_SECONDS[deck.name]
            break
        except BenchError as error:
            cpu += CPU_SECONDS.get(deck.name, 0.0)
            if "Timestep too small" not in str(error) or max_step == RETRY_STEPS[-1]:
                raise
    table = measure.read_table(folder / data_file, SAVES)
    if table["time"][-1] < tstop * 0.999:
        raise BenchError(f"{name} stopped at {table['time'][-1] * 1e9:.3f} ns of {tstop * 1e9:.3f} ns")
    table["gear"] = METHOD == "gear"
    return table, words, capture_times, tstop, cpu


# OFFSET AFTER TRIM
# Each deck pre-amplifier is measured on transistors as the offset bench measures its seeds: calibration, which
# centres the walks and gives the transistors' own code, then the static trip points with hysteresis on at the
# trained trim and hysteresis codes, and untrimmed at code 16 and hysteresis code 3.
UNTRIMMED = (offset.MID_CODE, offset.UNTRIMMED_HYST)


def offset_figures(kind, trips, calibration_code, failure):
    """Figures of one deck pre-amplifier from its trips at its trained codes and untrimmed, in that order (up and
    down in V): magnitudes and signed midpoints in mV, and the transistors' own calibration code."""
    if len(trips) != 2:
        raise measure.MeasureError(f"{kind} pre-amplifier: {len(trips)} trip settings, expected 2")
    midpoints = []
    for trip in trips:
        value = offset.midpoint(trip["up"], trip["down"])
        if value is None or not np.isfinite(value):
            raise measure.MeasureError(f"{kind} pre-amplifier: no trip point at trim code {trip['trim']}, "
                                       f"hysteresis code {trip['hyst']}")
        midpoints.append(value * 1e3)
    after, untrimmed = midpoints
    return {f"{kind}_offset_after_trim_mv": abs(after), f"{kind}_midpoint_after_trim_mv": after,
            f"{kind}_offset_untrimmed_mv": abs(untrimmed), f"{kind}_midpoint_untrimmed_mv": untrimmed,
            f"{kind}_calibration_code": int(calibration_code), f"{kind}_calibration_failure": int(failure is not None)}


def preamp_offsets(corner, cells, codes):
    """Each deck pre-amplifier's offset after trim at its trained codes and untrimmed, on transistors at the corner,
    one DC run at a time. The delvtrand check comes first, since the shifts must reach the devices."""
    offset.check_delvtrand(corner)
    figures = {}
    for kind in KINDS:
        instance = {"label": f"deck_{kind}", "kind": kind, "unit": DECK_PREAMPS[kind], "includes": [cells["preamps"]]}
        offset.calibrate(corner, instance)
        trained = (codes[f"trim_{kind}"], codes[f"hyst_{kind}"])
        trips = offset.static_trips(corner, instance, [trained, UNTRIMMED], "trips")
        figures |= offset_figures(kind, trips, instance["code"], instance["failure"])
    decks = [name for name in CPU_SECONDS if name.startswith("deck_") or name == "delvtrand.sp"]
    return figures | {"deck_seed": DECK_SEED, "preamp_dc_cpu_s": sum(CPU_SECONDS[name] for name in decks)}


def check_capture_timing(table, vdd):
    """The bench changes d at ck15's falling edge by the divider's documented start; check it against the run."""
    time = table["time"]
    captures = measure.crossings(time, table["v(tx_ck15)"], vdd / 2, "rise")
    changes = np.concatenate([measure.crossings(time, table[f"v(tx_d{bit})"], vdd / 2, "both") for bit in range(8)])
    if len(captures) < 4:
        raise BenchError("the TX divider gave fewer than 4 word clocks")
    if len(changes):
        closest = np.min(np.abs(changes[:, None] - captures[None, :]))
        if closest < WORD_PERIOD / 4:
            raise BenchError(f"parallel data changes {closest * 1e12:.0f} ps from a ck15 capture edge")
    return captures


def received_bits(table, vdd):
    time = table["time"]
    rises = measure.crossings(time, table["v(rx_ck15)"], vdd / 2, "rise")
    rises = rises[rises > RX_RESET_END + 2 * WORD_PERIOD]
    at = rises + WORD_PERIOD / 2
    at = at[at < time[-1]]
    if len(at) < 4:
        raise BenchError("the RX divider gave fewer than 4 word clocks after reset")
    bits = np.stack([measure.sample(time, table[f"v(rx_q{bit})"], at) > vdd / 2 for bit in range(8)], axis=1)
    return bits.astype(np.uint8).reshape(-1)


def serial_stream(words):
    return np.array([bit for word in words for bit in word], dtype=np.uint8)


def align(received, compared):
    """(lag, errors): where the compared bits begin in the received stream, found on their first half, and the
    errors over all of them there. A stream that ends before the last compared bit fails."""
    half = len(compared) // 2
    if half < 8 or len(received) < half:
        raise BenchError(f"{len(received)} bits received against {len(compared)} to compare")
    lag, _, _ = measure.compare_bits(received, compared[:half], max_lag=len(received) - half)
    missing = lag + len(compared) - len(received)
    if missing > 0:
        raise BenchError(f"the run stopped {missing} bits short of the RX word that holds the last compared bit")
    return lag, int(np.count_nonzero(received[lag:lag + len(compared)] != compared))


# SAMPLING INSTANT
def circular_phase(times):
    angles = 2 * np.pi * (np.asarray(times) % UI) / UI
    return (np.angle(np.mean(np.exp(1j * angles))) % (2 * np.pi)) * UI / (2 * np.pi)


def sampling_instants(time, ck, ckb, vdd, aperture_centre):
    """Where the SAFFs decide: the rising mid-supply crossings of each one's clock pin (ck for the even SAFF, ckb
    for the odd one), later by the aperture centre in s that the SAFF deck gives against that crossing."""
    if aperture_centre is None or isinstance(aperture_centre, bool) \
            or not isinstance(aperture_centre, (int, float, np.floating)) or not np.isfinite(aperture_centre):
        raise BenchError(f"the SAFF's aperture centre is {aperture_centre!r}")
    if abs(aperture_centre) >= UI / 2:
        raise BenchError(f"an aperture centre of {aperture_centre * 1e12:.3g} ps lies half a UI or more from the "
                         "clock crossing")
    edges = np.concatenate([measure.crossings(time, ck, vdd / 2, "rise"), measure.crossings(time, ckb, vdd / 2, "rise")])
    return np.sort(edges) + float(aperture_centre)


def sampling_figures(crossings, instants, window):
    """(offset, margin, before, after) in s, from the pre-amplifier output's zero crossings and the sampling
    instants inside the window. offset is the instants' mean phase against the middle of the eye, negative when
    they come early; before and after are the worst distances back and on to the eye's edges, margin the smaller."""
    start, stop = window
    crossings = np.asarray(crossings, dtype=float)
    instants = np.asarray(instants, dtype=float)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    instants = instants[(instants >= start) & (instants <= stop)]
    if len(instants) < 4:
        raise BenchError(f"{len(instants)} sampling instants in the compared window, at least 4 needed")
    if len(crossings) < 2:
        raise measure.MeasureError(f"{len(crossings)} eye crossings in the compared window, at least 2 needed")
    offset = (circular_phase(instants) - circular_phase(crossings)) % UI - UI / 2
    return (offset, *agreement.eye_edge_distances(crossings, instants, UI))


# FIGURES
def measures(table, words, capture_times, vdd, aperture_centre, compared_bits=COMPARED_BITS):
    """One run's errors over its compared bits, energy per bit over them, worst pulse at the receiver pad, and the
    eye crossings at the pre-amplifier output with the SAFFs' sampling instants among them, each at its aperture
    centre (s after the clock crossing, from the fit at the same corner). pooled turns them into figures."""
    time = table["time"]
    check_capture_timing(table, vdd)

    # bits
    sent = serial_stream(words)
    compared = sent[FIRST_COMPARED:FIRST_COMPARED + compared_bits]
    if len(compared) < compared_bits:
        raise BenchError(f"the run sends {len(compared)} of the {compared_bits} bits to compare")
    lag, errors = align(received_bits(table, vdd), compared)

    # energy over the compared bits at the transmitter
    window_start = capture_times[0] + FIRST_COMPARED * UI
    window_stop = window_start + compared_bits * UI
    energy = {name: measure.energy_pj_per_bit(time, -vdd * sum(table[f"i({supply})"] for supply in supplies),
                                              window_start, window_stop, BIT_RATE)
              for name, supplies in (("lane_deck_pj", ("vdd_tx", "vdd_rx")), ("tx_spine_pj", ("vdd_txclk",)),
                                     ("tx_clock_loads_pj", ("vdd_txload",)))}

    # pulses at the receiver pad
    pad = table["v(rx_padp)"] - table["v(rx_padn)"]
    edge_times, signs = measure.transitions(sent, capture_times[0], UI)
    keep = (edge_times >= window_start) & (edge_times < window_stop)
    latency = measure.find_latency(time, pad, edge_times[keep], signs[keep], np.arange(0, 1.5e-9, 1e-12))
    peak_mv = measure.worst_pulse_peak_mv(time, pad, edge_times[keep] + latency - UI / 4, signs[keep], UI / 2)

    # eye crossings at the pre-amplifier output and the sampling instants, inside the compared window
    start, stop = window_start + latency, window_stop + latency
    crossings = measure.crossings(time, table["v(xrx.outp)"] - table["v(xrx.outn)"], 0.0, "both")
    instants = sampling_instants(time, table["v(xrx.ck)"], table["v(xrx.ckb)"], vdd, aperture_centre)
    return {"errors": errors, "bits": len(compared), "lag": lag, "energy": energy, "peak_mv": peak_mv,
            "crossings": crossings[(crossings >= start) & (crossings <= stop)],
            "instants": instants[(instants >= start) & (instants <= stop)]}


def pooled(runs):
    """The lane's figures from the measures of its runs: errors and bits summed, energy per bit over every compared
    bit, the worst pulse of all, and the eye and sampling figures of every run's crossings and instants together.
    The runs share one time base (the same reset, clocks and preamble), so their crossings fold on one UI."""
    lags = {run["lag"] for run in runs}
    if len(lags) != 1:
        raise BenchError(f"the runs of the lane disagree on the received bits' alignment: {sorted(lags)}")
    bits = sum(run["bits"] for run in runs)
    energy = {name: sum(run["energy"][name] * run["bits"] for run in runs) / bits for name in runs[0]["energy"]}
    crossings = np.concatenate([run["crossings"] for run in runs])
    instants = np.concatenate([run["instants"] for run in runs])
    if len(crossings) < 2:
        raise measure.MeasureError(f"eye width: {len(crossings)} zero crossings in the compared windows, "
                                   "at least 2 needed")
    eye = measure.eye_width_of_crossings(crossings, UI)
    offset, margin, before, after = sampling_figures(crossings, instants, (-np.inf, np.inf))

    # the other lanes' TX clock buffers sit on their own supply, one fifteenth of it a lane
    tx_clock_fj = energy.pop("tx_clock_loads_pj") * 1e3 / OTHER_TX_LANES
    return energy | {"tx_clock_fj": tx_clock_fj, "errors": sum(run["errors"] for run in runs), "bits": bits,
                     "eye_width_ui": eye, "peak_mv": min(run["peak_mv"] for run in runs),
                     "sample_offset_ps": offset * 1e12, "sampling_margin_ps": margin * 1e12,
                     "sampling_before_ps": before * 1e12, "sampling_after_ps": after * 1e12,
                     "alignment_lag_bits": lags.pop()}


def analyse(table, words, capture_times, vdd, aperture_centre):
    """The lane's figures from one run of the whole deck."""
    return pooled([measures(table, words, capture_times, vdd, aperture_centre)])
