import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane  # noqa: E402
import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Eye plot of a lane run: receiver pad and pre-amplifier output")
    parser.add_argument("run", type=Path, help="the lane bench's run folder (holds lane_a.txt and lane_b.txt)")
    parser.add_argument("--piece", default=lane.PIECES[0].name, choices=[piece.name for piece in lane.PIECES])
    parser.add_argument("out", type=Path)
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    piece = next(piece for piece in lane.PIECES if piece.name == args.piece)
    table = measure.read_table(args.run / f"{piece.name}.txt", lane.SAVES)
    time = table["time"]
    words, captures, _ = lane.deck_timing(piece)
    sent = lane.serial_stream(words)
    start = captures[0] + lane.FIRST_COMPARED * lane.UI
    stop = start + piece.compared_bits * lane.UI

    pad = table["v(rx_padp)"] - table["v(rx_padn)"]
    edges, signs = measure.transitions(sent, captures[0], lane.UI)
    keep = (edges >= start) & (edges < stop)
    latency = measure.find_latency(time, pad, edges[keep], signs[keep], np.arange(0, 1.5e-9, 1e-12))
    preamp = table["v(xrx.outp)"] - table["v(xrx.outn)"]
    clock = measure.crossings(time, table["v(xrx.ck)"], table["v(xrx.ck)"].max() / 2, "both")

    # fold two UI at a time, with the pulse peaks in the middle of the first UI
    origin = captures[0] + latency - lane.UI / 2
    inside = (time >= start + latency) & (time < stop + latency)
    phase = ((time[inside] - origin) % (2 * lane.UI)) * 1e12
    cuts = np.nonzero(np.diff(phase) < 0)[0] + 1

    figure, axes = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for axis, signal, scale, label in ((axes[0], pad, 1e3, "RX pad, differential (mV)"),
                                       (axes[1], preamp, 1.0, "pre-amplifier output, differential (V)")):
        for piece_t, piece_v in zip(np.split(phase, cuts), np.split(signal[inside] * scale, cuts)):
            axis.plot(piece_t, piece_v, color="tab:blue", linewidth=0.5, alpha=0.5)
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    sampling = clock[(clock >= start + latency) & (clock < stop + latency)]
    for edge in np.unique(np.round(((sampling - origin) % (2 * lane.UI)) * 1e12, 0)):
        axes[1].axvline(edge, color="tab:red", linewidth=0.8, alpha=0.2)
    axes[1].set_xlabel("time in two UI (ps); red: SAFF clock edges")
    axes[0].set_title(args.title or f"{piece.compared_bits} PRBS7 bits at 12 Gb/s, 6 dB channel")
    figure.tight_layout()
    figure.savefig(args.out, dpi=72)


if __name__ == "__main__":
    main()
