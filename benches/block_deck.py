import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from fit import PDK, FitError, corner_table, echoed, header_text, run_ngspice  # noqa: E402

BUILD = ROOT / "build" / "decks"
# Figures a deck must print; a deck not named here must print failed_measures.
REQUIRED = {
    "tx_clock_spine_tb.sp": ["failed_measures", "tap_skew_ps", "tap_edge_max_ps", "spine_power_uw"],
    "tx_serializer_pins_tb.sp": ["failed_measures", "ck_pin_ff", "ckb_pin_ff", "ck3_pin_ff", "ck3b_pin_ff",
                                 "ck15_pin_ff", "ck15b_pin_ff"],
    "tx_serializer_tb.sp": ["serial_errors", "serial_errors_qb", "clock_lane_errors", "q_edges", "q_jitter_pkpk_ps",
                            "clock_lane_edge_pkpk_ps", "clock_buffer_energy_fj_per_bit"],
}


class DeckError(Exception):
    pass


def retargeted(source, corner):
    """A deck of benches/, written at typical, on the corner's models, temperature, supply and scales, with its
    cells included from cells/."""
    lines = []
    for line in (ROOT / "benches" / source).read_text().splitlines():
        if re.match(r"^\.include .*7nm_TT\.pm", line) or line.startswith(".temp"):
            continue
        if line.startswith(".include ../cells/"):
            line = f".include {ROOT / 'cells' / line.split('/')[-1]}"
        elif line.startswith(".param vdd="):
            lines.append(header_text(corner).rstrip())
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_at_corner(source, corner_name):
    """A block deck of benches/ at one corner of the limits file; returns its echoed figures and its log."""
    table = corner_table()
    if corner_name not in table:
        raise DeckError(f"no corner {corner_name}; the corners are {', '.join(table)}")
    folder = BUILD / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {PDK / 'osdi' / 'bsimcmg.osdi'}\n")
    deck = folder / Path(source).name
    deck.write_text(retargeted(Path(source).name, table[corner_name] | {"name": corner_name}))
    log = run_ngspice(deck)
    figures = echoed(log, deck)
    missing = [name for name in REQUIRED.get(deck.name, ["failed_measures"]) if name not in figures]
    if missing:
        raise DeckError(f"{deck} did not print {', '.join(missing)}")
    if figures.get("failed_measures", 0) != 0:
        raise DeckError(f"{deck}: {figures['failed_measures']:.0f} measures failed")
    return figures, log


def main():
    parser = argparse.ArgumentParser(description="Run a block deck of benches/ at a corner and print its figures")
    parser.add_argument("deck", help="a deck in benches/, for example tx_clock_spine_tb.sp")
    parser.add_argument("--corner", default="typical")
    arguments = parser.parse_args()
    try:
        figures, _ = run_at_corner(arguments.deck, arguments.corner)
    except (DeckError, FitError) as error:
        print(f"{arguments.deck} failed at {arguments.corner}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
