import argparse
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from record_clock_path import TableError, read_table  # noqa: E402
from spice import CLOCK_PERIOD, EDGE, BenchError, run_ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DIVIDED_PERIOD = 4 * CLOCK_PERIOD
MODELS = {"tt": "TT", "ss": "SS", "ff": "FF"}
CLOCK_START = 250e-12
RESET_END = 900e-12
STEP_TIME = 2400e-12
STOP_TIME = 4400e-12
# The line holds two to four edges in flight at any time, so a step at any one time reaches some of them.
BEFORE = (1500e-12, STEP_TIME)
AFTER = (STOP_TIME - 900e-12, STOP_TIME)
SAVES = ["v(in)", "v(ck)", "v(ckb)", "v(ck15)"]
SPICEINIT = f"set num_threads=1\nosdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n"


# CORNER
def corner_settings(name):
    limits = tomllib.loads((ROOT / "signoff/pawpulselane.limits.toml").read_text())
    for corner in limits["corner"]:
        if corner["name"] == name:
            return corner
    raise BenchError(f"no corner named {name} in the specification's limits")


def header_lines(corner):
    model = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / f"asap7/models/ngspice/7nm_{MODELS[corner['process']]}.pm"
    return [f".include {model}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}",
            *(f".param {name}={value}" for name, value in corner["params"].items())]


# DECK
def step_deck(corner, before, after, data_file):
    """The lane's delay line, samplers and divider on a running clock, with code and half stepped once."""
    vdd = corner["vdd"]
    lines = [f"rx_delay_line step from code {before[0]} half {before[1]} to code {after[0]} half {after[1]}"
             f" at {corner['name']}", *header_lines(corner),
             f".include {ROOT}/cells/rx_delay_line.sp", f".include {ROOT}/cells/rx_saff.sp",
             f".include {ROOT}/cells/rx_divider.sp", "",
             "* SUPPLY AND CLOCK, AS FROM A SPINE TAP",
             "Vdd vdd 0 PWL(0 0 100p {vdd})",
             f"Vck ck_src 0 PULSE(0 {{vdd}} {CLOCK_START * 1e12:.0f}p {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p"
             f" {(CLOCK_PERIOD / 2 - EDGE) * 1e12:.3f}p {CLOCK_PERIOD * 1e12:.3f}p)",
             "Rck ck_src ck_r {100*res_scale}",
             "Xtap ck_r in vdd 0 rx_delay_line_input", "",
             "* CODE AND HALF, STEPPED TOGETHER"]
    names = [f"code{bit}" for bit in range(6)] + ["half"]
    levels_before = [before[0] >> bit & 1 for bit in range(6)] + [before[1]]
    levels_after = [after[0] >> bit & 1 for bit in range(6)] + [after[1]]
    for name, first, last in zip(names, levels_before, levels_after):
        start, stop = STEP_TIME - EDGE / 2, STEP_TIME + EDGE / 2
        lines += [f"V{name} {name}_src 0 PWL(0 {first * vdd} {start * 1e12:.1f}p {first * vdd}"
                  f" {stop * 1e12:.1f}p {last * vdd})", f"R{name} {name}_src {name} 1k"]
    lines += ["", "* DELAY LINE, SAMPLERS AND DIVIDER",
              "Xline in " + " ".join(names) + " ck ckb vdd 0 rx_delay_line",
              "Xeven pd pn ck even evenb vdd 0 rx_saff", "Xodd pd pn ckb odd oddb vdd 0 rx_saff",
              "Rpd pd 0 1k", "Rpn pn vdd 1k",
              f"Vrst rst_src 0 PWL(0 {vdd} {RESET_END * 1e12:.0f}p {vdd} {(RESET_END + EDGE) * 1e12:.0f}p 0)",
              "Rrst rst_src rst 1k",
              "Xdivider ck ckb rst ck3 ck3b ck15 ck15b vdd 0 rx_divider",
              *(f"C{net} {net} 0 {{2f*cap_scale}}" for net in ("ck3", "ck3b", "ck15", "ck15b")), "",
              ".options rshunt=1e12 klu",
              ".save " + " ".join(SAVES),
              f".tran 1p {STOP_TIME * 1e12:.0f}p 0 1p uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {data_file} " + " ".join(SAVES), ".endc", ".end", ""]
    return "\n".join(lines)


# FIGURES
def circular(value, period):
    """value folded into (-period/2, period/2]."""
    return -((-value + period / 2) % period - period / 2)


def mean_phase(edges, reference, period, window):
    """Mean phase of the edges in the window against the reference edge, modulo period, taken about the first."""
    chosen = edges[(edges >= window[0]) & (edges < window[1])]
    if len(chosen) == 0:
        raise BenchError(f"no edge between {window[0] * 1e12:.0f} and {window[1] * 1e12:.0f} ps")
    phases = (chosen - reference) % period
    return (phases[0] + np.mean(circular(phases - phases[0], period))) % period


def shortest_phase(rises, falls, window):
    """Shortest high or low time of a clock that ends inside the window."""
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    gaps = [later[0] - earlier[0] for earlier, later in zip(edges, edges[1:])
            if earlier[1] != later[1] and window[0] < later[0] <= window[1]]
    if not gaps:
        raise BenchError(f"the clock has no whole phase between {window[0] * 1e12:.0f} and {window[1] * 1e12:.0f} ps")
    return min(gaps)


def step_figures(wave, vdd, expected_shift):
    """Phase shifts of ck and ck15 across the step against the input clock, and the shortest ck or ckb phase.

    ck15_slip_periods is ck15's shift less the expected one in ck periods. Any whole number but 0 means the lane's
    divided clock slipped, whether the divider counted a runt or the line swallowed a pulse.
    """
    level = vdd / 2
    time = wave["time"]
    crossings = {name: {kind: measure.crossings(time, wave[f"v({name})"], level, kind) for kind in ("rise", "fall")}
                 for name in ("in", "ck", "ckb", "ck15")}
    reference = crossings["in"]["rise"][0]
    ck_shift = circular(mean_phase(crossings["ck"]["rise"], reference, CLOCK_PERIOD, AFTER)
                        - mean_phase(crossings["ck"]["rise"], reference, CLOCK_PERIOD, BEFORE), CLOCK_PERIOD)
    divided_shift = circular(mean_phase(crossings["ck15"]["rise"], reference, DIVIDED_PERIOD, AFTER)
                             - mean_phase(crossings["ck15"]["rise"], reference, DIVIDED_PERIOD, BEFORE),
                             DIVIDED_PERIOD)
    slip = (divided_shift - expected_shift) / CLOCK_PERIOD
    return {"expected_shift_ps": expected_shift * 1e12, "ck_shift_ps": ck_shift * 1e12,
            "ck15_shift_ps": divided_shift * 1e12, "ck15_slip_periods": slip,
            "ck_phase_before_ps": shortest(crossings, BEFORE) * 1e12,
            "ck_phase_after_step_ps": shortest(crossings, (STEP_TIME, STOP_TIME)) * 1e12}


def shortest(crossings, window):
    return min(shortest_phase(crossings[name]["rise"], crossings[name]["fall"], window) for name in ("ck", "ckb"))


def expected_shift(corner_name, before, after):
    """Change of the clock path delay between the two settings, from the recorded delay bench table."""
    path = ROOT / f"runs/clock_path_{corner_name}.csv"
    try:
        _, named, delays = read_table(path.read_text())
    except (OSError, TableError) as error:
        raise BenchError(f"{path}: {error}")
    if named != corner_name:
        raise BenchError(f"{path} is for {named}, not {corner_name}")
    return (delays[after] - delays[before]) * 1e-12


def main():
    parser = argparse.ArgumentParser(description="Step the delay line's code or half once with the clock running")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--before", required=True, type=int, nargs=2, metavar=("CODE", "HALF"))
    parser.add_argument("--after", required=True, type=int, nargs=2, metavar=("CODE", "HALF"))
    parser.add_argument("--out", type=Path, default=ROOT / "build/code_step")
    args = parser.parse_args()
    before, after = tuple(args.before), tuple(args.after)
    try:
        for code, half in (before, after):
            if not 0 <= code < 64 or half not in (0, 1):
                raise BenchError(f"code {code} half {half} is no setting of the line")
        corner = corner_settings(args.corner)
        shift = expected_shift(args.corner, before, after)
        name = f"step_{args.corner}_{before[0]}_{before[1]}_to_{after[0]}_{after[1]}"
        args.out.mkdir(parents=True, exist_ok=True)
        (args.out / ".spiceinit").write_text(SPICEINIT)
        data = args.out / f"{name}.txt"
        data.unlink(missing_ok=True)
        deck = args.out / f"{name}.sp"
        deck.write_text(step_deck(corner, before, after, data.name))
        run_ngspice(deck, minutes=60)
        figures = step_figures(measure.read_table(data, SAVES), corner["vdd"], shift)
    except (BenchError, measure.MeasureError) as error:
        print(f"code step failed: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
