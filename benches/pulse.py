import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import prbs  # noqa: E402
from codes import HYST_CODE, SLEW_CODE  # noqa: E402
from spice import ROOT, UI, BenchError, bit_source, pwl, run_bench, run_ngspice, tie  # noqa: E402

LEAD_BITS = 6  # zeros after leaving idle, so the half-size first transition is not counted
PATTERN_BITS = 48
START = 0.2e-9


# The pre-amplifier holds either state at zero input, so the operating point has three solutions; the deck tries
# a nodeset on the outputs and comparison nodes, one on the outputs, and none, in turn.
PREAMP_NODESETS = ([".nodeset v(rx_outp)=0 v(rx_outn)={vdd} v(xpreamp.op)={vdd} v(xpreamp.on)=0"],
                   [".nodeset v(rx_outp)=0 v(rx_outn)={vdd}"], [])
OPERATING_POINT_FAILURE = "Transient op failed"


def pulse_deck(corner, bits, tstop, saves, data_file, nodeset=0):
    vdd = corner["vdd"]
    slew = SLEW_CODE[corner["name"]]
    hyst = HYST_CODE[corner["name"]]
    lines = [f"* pawpulselane pulse at {corner['name']}",
             f".include {corner['header']}", f".include {corner['netlist']}",
             f".include {ROOT}/channel/channel_6db.sp",
             "Vdd_tx vdd_tx 0 {vdd}", "Vdd_rx vdd_rx 0 {vdd}",
             "Xvtt_tx vtt_tx vdd_tx 0 vtt_source", "Xvtt_rx vtt_rx vdd_rx 0 vtt_source",
             "Xbias vbn vbp vdd_rx 0 bias_source", ""]

    # victim driver, fed like the serializer's output stage
    lines.append("* VICTIM")
    lines += bit_source("d", "d", bits, START, vdd, 200)
    lines += bit_source("db", "db", bits, START, vdd, 200, complement=True)
    lines += pwl("idle", "idle_src", "idle", [0, START + UI], [1, 0], vdd, 200)
    lines += [tie("en", "en", 1, "vdd_tx"), tie("slew0", "slew0", slew & 1, "vdd_tx"),
              tie("slew1", "slew1", slew >> 1 & 1, "vdd_tx"),
              "Xdriver d db en idle slew0 slew1 vtt_tx outp outn vdd_tx 0 tx_driver",
              "Xcoupler outp outn vtt_tx tx_padp tx_padn 0 tx_coupler",
              "Cw_outp outp 0 {0.15f*cap_scale*wire_scale}", "Cw_outn outn 0 {0.15f*cap_scale*wire_scale}", ""]

    lines.append("* NEIGHBOURS")
    for index, seed in ((1, 0x25), (3, 0x5A)):
        other = list(prbs.prbs7(len(bits), seed=seed))
        lines += bit_source(f"agg{index}p", f"agg{index}_outp", other, START, vdd, 25)
        lines += bit_source(f"agg{index}n", f"agg{index}_outn", other, START, vdd, 25, complement=True)
        lines += [f"Xcoupler_agg{index} agg{index}_outp agg{index}_outn vtt_tx agg{index}_padp agg{index}_padn 0 tx_coupler",
                  f"Xtermination_agg{index} agg{index}_rxp agg{index}_rxn vtt_rx 0 rx_termination"]
    lines += ["Xchannel agg1_padp agg1_padn tx_padp tx_padn agg3_padp agg3_padn"
              " agg1_rxp agg1_rxn rx_padp rx_padn agg3_rxp agg3_rxn channel_6db", ""]

    # receiver pad, loaded by its termination and pre-amplifier
    lines.append("* RECEIVER")
    lines += [tie(f"trim{bit}", f"trim{bit}", 16 >> bit & 1, "vdd_rx") for bit in range(5)]
    lines += [tie(f"hyst{bit}", f"hyst{bit}", hyst >> bit & 1, "vdd_rx") for bit in range(2)]
    lines += [tie("hyst_en", "hyst_en", 1, "vdd_rx"), tie("en_rx", "en_rx", 1, "vdd_rx"),
              "Xtermination rx_padp rx_padn vtt_rx 0 rx_termination",
              "Xpreamp rx_padp rx_padn trim0 trim1 trim2 trim3 trim4 hyst0 hyst1 hyst_en en_rx vbn rx_outp rx_outn"
              " cal vdd_rx 0 rx_preamp",
              "Cload_p rx_outp 0 {2f*cap_scale}", "Cload_n rx_outn 0 {2f*cap_scale}", "Ccal cal 0 {0.6f*cap_scale}"]
    lines += PREAMP_NODESETS[nodeset] + [""]

    lines += ["* ANALYSIS", ".save " + " ".join(saves), f".tran 1p {tstop * 1e12:.1f}p 0 1p", ".control",
              "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {data_file} " + " ".join(saves),
              ".endc", ".end", ""]
    return "\n".join(lines)


def run_pulse(corner):
    bits = [0] * LEAD_BITS + list(prbs.prbs7(PATTERN_BITS, seed=0x7F))
    tstop = START + (len(bits) + 12) * UI
    saves = ["v(rx_padp)", "v(rx_padn)", "v(tx_padp)", "v(tx_padn)"]
    folder = corner["folder"]
    deck = folder / "pulse.sp"
    (folder / "pulse.txt").unlink(missing_ok=True)
    for nodeset in range(len(PREAMP_NODESETS)):
        deck.write_text(pulse_deck(corner, bits, tstop, saves, "pulse.txt", nodeset))
        try:
            run_ngspice(deck, minutes=10)
            break
        except BenchError as error:
            if OPERATING_POINT_FAILURE not in str(error) or nodeset == len(PREAMP_NODESETS) - 1:
                raise
    table = measure.read_table(folder / "pulse.txt", saves)
    if table["time"][-1] < tstop * 0.999:
        raise BenchError(f"the pulse run stopped at {table['time'][-1] * 1e9:.3f} ns")

    time = table["time"]
    edge_times, signs = measure.transitions(np.array(bits), START, UI)
    keep = edge_times > START + LEAD_BITS * UI - UI / 2
    edge_times, signs = edge_times[keep], signs[keep]
    figures = {}
    for name, plus, minus, lags in (("tx_peak_mv", "v(tx_padp)", "v(tx_padn)", np.arange(0, 0.3e-9, 0.5e-12)),
                                    ("peak_mv", "v(rx_padp)", "v(rx_padn)", np.arange(0, 0.6e-9, 0.5e-12))):
        pad = table[plus] - table[minus]
        latency = measure.find_latency(time, pad, edge_times, signs, lags)
        figures[name] = measure.worst_pulse_peak_mv(time, pad, edge_times + latency - UI / 4, signs, UI / 2)
        figures[name.replace("peak_mv", "latency_ps")] = latency * 1e12
    figures["pulses"] = len(edge_times)
    return figures


if __name__ == "__main__":
    sys.exit(run_bench("pulse", run_pulse))
