import argparse
import json
import sys
import tomllib
from dataclasses import fields
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from .budget import (CALIBRATION_NOISE_SIGMAS, CLOCK_HYST, SLEW_SELECT_HYST, SLEW_TARGET_CODES, TARGET_BER,
                     BudgetError, bathtub_ber, budget, retrain_default_cycles, retrain_interval_cycles,
                     run_target_codes)
from .lane import UI_PS
from .parameters import DEFAULT_FILE, ParameterError, load_parameters

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typical", "slow", "fast")
LIMIT_MV, LIMIT_UI = 20.0, 0.2  # the specification's margin rows at 6 dB; at 9 dB the stretch rows ask for 0
COLOURS = {"typical": "tab:green", "slow": "tab:blue", "fast": "tab:red"}


# PARAMETERS
def load_budget_parameters(corner, path=DEFAULT_FILE):
    """One corner of a parameter file, with any [corner.stand_in] group laid over it; (parameters, stand-in note)."""
    parameters = load_parameters(corner, path)
    try:
        extra = tomllib.loads(Path(path).read_text())[corner].get("stand_in")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ParameterError(f"{path}: {error}")
    if not extra:
        return parameters, None
    values = {field.name: getattr(parameters, field.name) for field in fields(parameters)}
    note = extra.pop("run", None)
    if not isinstance(note, str) or not note.strip():
        raise ParameterError(f"{path} [{corner}.stand_in]: no run named")
    for name, value in extra.items():
        values[name] = np.array(value, dtype=float) if isinstance(value, list) else float(value)
    return SimpleNamespace(**values), note


def load_codes(path, corners):
    """The logic's final codes at each corner from a JSON file: {corner: {trim, delay, half, hyst, slew, clock}}."""
    try:
        table = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise BudgetError(f"{path}: {error}")
    missing = [corner for corner in corners if not isinstance(table, dict) or corner not in table]
    if missing:
        raise BudgetError(f"{path}: no codes for {', '.join(missing)}")
    codes = {}
    for corner in corners:
        entry = table[corner]
        if not isinstance(entry, dict):
            raise BudgetError(f"{path}: codes for {corner} are not a table")
        codes[corner] = {name: (value if name == "clock" else np.asarray(value)) for name, value in entry.items()}
    return codes


# PRINTING
def bits(pattern):
    """Bits oldest first, the transition's two bits and the bit after set apart."""
    text = "".join(str(bit) for bit in pattern)
    return f"{text[:-3]} {text[-3:-1]} {text[-1]}"


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    lines = ["  ".join(str(cell).rjust(width) for cell, width in zip(line, widths)) for line in [header, *rows]]
    return "\n".join(lines)


def verdict(value, limit, unit):
    return f"met against {limit:g} {unit}" if value >= limit else f"missed against {limit:g} {unit} by {limit - value:.3g}"


def report(result, source, stand_in, loss_db):
    voltage, timing, codes = result["voltage"], result["timing"], result["codes"]
    lanes = range(result["lanes"])
    lines = [f"== {result['corner']}, {loss_db} dB channel: model, {source}"]
    if stand_in:
        lines.append(f"   stand-in fields laid over the file ({stand_in}); these figures are not results")
    if result["codes_from"] == "budget":
        lines.append(f"   codes are the budget's own, not the logic's: trim by the calibration rule (residual plus "
                     f"{CALIBRATION_NOISE_SIGMAS:g} sigma of calibration noise), slew at hysteresis code "
                     f"{SLEW_SELECT_HYST} on both margins (offset range against {SLEW_TARGET_CODES} trim codes, delay "
                     f"run against {run_target_codes()} delay codes), the hysteresis code of the "
                     f"offset range best centred on the trim, the clock lane at code {CLOCK_HYST} and the lanes' slew code, delay nearest "
                     f"the eye centre")
    elif result["recentred"]:
        lines.append("   codes are the logic's, with delay and half re-centred on this channel's eye")
    else:
        lines.append("   codes are the logic's")

    # peak-distortion eye
    distortion = result["eye"]["distortion"]
    crosstalk, crosstalk_pattern = result["eye"]["crosstalk"][result["eye"]["slew"]]
    lines += [f"Peak-distortion eye at the RX pad, slew code {result['eye']['slew']} (bits oldest first, "
              f"transition, next bit)",
              f"  worst peak   {distortion.worst_peak_mv:7.1f} mV  {bits(distortion.worst_pattern)}",
              f"  best peak    {distortion.best_peak_mv:7.1f} mV  {bits(distortion.best_pattern)}",
              f"  residue      {distortion.residue_mv:7.1f} mV  {bits(distortion.residue_pattern)} (held high)",
              f"  crosstalk    {crosstalk:7.1f} mV  {bits(crosstalk_pattern)} (one neighbour at the same code)",
              f"  clock 0101   {voltage['clock_peak_mv']:7.1f} mV"]

    # voltage
    header = ["lane", "slew", "hyst", "trim", "peak", "hyst_mv", "switch", "offset", "xtalk", "noise", "residue",
              "pulse", "hold"]
    rows = [[lane, codes["slew"][lane], codes["hyst"][lane], codes["trim"][lane], f"{voltage['peak_mv'][lane]:.1f}",
             f"{voltage['hysteresis_mv'][lane]:.1f}", f"{voltage['switch_overdrive_mv']:.1f}",
             f"{voltage['offset_mv'][lane]:.1f}", f"{voltage['crosstalk_mv'][lane]:.1f}",
             f"{voltage['noise_mv']:.1f}", f"{voltage['residue_mv'][lane]:.1f}",
             f"{voltage['pulse_side_mv'][lane]:.1f}", f"{voltage['hold_side_mv'][lane]:.1f}"] for lane in lanes]
    clock = codes["clock"]
    rows.append(["clock", clock["slew"], clock["hyst"], clock["trim"], f"{voltage['clock_peak_mv']:.1f}", "", "",
                 f"{abs(clock['offset_mv']):.1f}", f"{clock['crosstalk_mv']:.1f}", f"{voltage['noise_mv']:.1f}", "",
                 f"{voltage['clock_pulse_side_mv']:.1f}", ""])
    lines += [f"Voltage budget (mV, noise {voltage['noise_mv'] / result['q']:g} mV rms x {result['q']:.2f}; "
              "pulse = peak - hyst - switch - offset - xtalk - noise, hold = hyst - residue - offset - xtalk - noise)",
              table(header, rows)]

    # timing
    header = ["lane", "half", "delay", "off", "eye", "isi", "offset", "xtalk", "clock", "position", "aperture/2",
              "jitter", "drift", "left", "right", "margin_ps", "margin_ui"]
    rows = [[lane, codes["half"][lane], codes["delay"][lane], f"{timing['code_offset'][lane]:+d}"]
            + [f"{timing[key][lane]:.1f}" for key in ("eye_ps", "isi_ps", "offset_ps", "crosstalk_ps",
                                                       "clock_spread_ps", "position_ps")]
            + [f"{timing['aperture_ps'] / 2:.1f}", f"{timing['jitter_ps']:.1f}", f"{timing['drift_ps'][lane]:.1f}",
               f"{timing['left_ps'][lane]:.1f}", f"{timing['right_ps'][lane]:.1f}", f"{timing['margin_ps'][lane]:.1f}",
               f"{timing['margin_ui'][lane]:.3f}"] for lane in lanes]
    jitter_rms = timing["jitter_ps"] / result["q"]
    lines += [f"Timing budget (ps, UI {UI_PS:.1f}; eye at the pre-amplifier output = UI less isi, offset and xtalk "
              f"in time; off = delay code less the code nearest the eye centre; clock = spread of the sampling "
              f"edges from the clock lane's duty-cycle error and crosstalk; "
              f"each side loses half the clock spread, half the aperture, jitter {jitter_rms:g} ps rms x "
              f"{result['q']:.2f} and the drift at the lane's own delay code)",
              table(header, rows)]

    if result["unswitched"]:
        lines.append(f"The worst pulse does not pass the far trip point by the switching overdrive on lane(s) {', '.join(result['unswitched'])}: "
                     "their eyes are closed and their timing figures only bound the delay.")

    # margins
    sides = (f"pulse side {result['pulse_side_mv']:.1f} mV, hold side {result['hold_side_mv']:.1f} mV")
    limit_mv, limit_ui = (LIMIT_MV, LIMIT_UI) if loss_db == 6 else (0.0, 0.0)
    lines += [f"margin_mv {result['margin_mv']:.1f} (lane {result['worst_lane_voltage']}; {sides}), "
              f"{verdict(result['margin_mv'], limit_mv, 'mV')}",
              f"margin_ui {result['margin_ui']:.3f} ({result['margin_ps']:.1f} ps, lane {result['worst_lane_timing']}), "
              f"{verdict(result['margin_ui'], limit_ui, 'UI')}"]
    return "\n".join(lines)


def retrain_lines(retrain, intervals, interval):
    lines = [f"Retrain interval: drift of the untracked clock path at delay code {retrain['fit_code']} = supply "
             f"sensitivity x {retrain['supply_change_pct']:g} % + temperature sensitivity x "
             f"{retrain['temperature_slew_c_per_ms']:g} degC/ms x interval, charged to each lane in proportion to "
             f"its path's delay at its own code; the longest interval that holds it within {retrain['share_ps']:g} "
             f"ps at code {retrain['fit_code']}:"]
    for corner, cycles in intervals.items():
        note = " (the supply term alone exceeds the share)" if cycles == 0 else ""
        lines.append(f"  {corner:8s} {cycles:>12,d} word cycles ({cycles / 750e3:.3f} ms){note}")
    lines.append(f"  in use   {interval:>12,d} word cycles ({interval / 750e3:.3f} ms), the RETRAIN_INTERVAL reset "
                 f"value, over which the drift term is charged at every corner")
    return lines


# BATHTUB
def plot_bathtub(results, path, source, stand_in, loss_db):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 5.4))
    figure.subplots_adjust(bottom=0.17)
    from_centre_ps = np.linspace(-UI_PS / 2, UI_PS / 2, 801)
    for result in results:
        lane = result["worst_lane_timing"]
        centre = result["timing"]["eye_ps"][lane] / 2
        ber = bathtub_ber(result, lane, centre + from_centre_ps)
        colour = COLOURS.get(result["corner"], None)
        axes.semilogy(from_centre_ps / UI_PS, ber, color=colour,
                      label=f"{result['corner']}, lane {lane}, margin {result['margin_ui']:.3f} UI")
        axes.axvline(result["timing"]["position_ps"][lane] / UI_PS, color=colour, linestyle=":")
    axes.axhline(TARGET_BER, color="black", linestyle="--", label="1e-12")
    axes.set_ylim(1e-20, 1)
    axes.set_xlim(-0.5, 0.5)
    axes.set_xlabel("sampling phase from the centre of the eye at the pre-amplifier output (UI)")
    axes.set_ylabel("bit error rate (estimate)")
    title = f"Bathtub of the worst lane at {loss_db} dB, model timing budget, {source}"
    if stand_in:
        title += "\nwith stand-in fields (TX paths, drift, 9 dB channel), not a result"
    axes.set_title(title, fontsize=9)
    jitter = results[0]["timing"]["jitter_ps"] / results[0]["q"]
    figure.text(0.01, 0.01, f"Made by model/report.py (make budget LOSS_DB={loss_db}). Random jitter {jitter:g} ps rms and "
                f"the budget's deterministic terms on each side.\nDotted lines mark each lane's sampling edges.",
                fontsize=7)
    axes.legend(fontsize=8, loc="lower center")
    axes.grid(True, which="both", alpha=0.3)
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main(argv=None):
    options = argparse.ArgumentParser(description="Voltage and timing budget of the slice from the model")
    options.add_argument("--loss-db", type=int, default=6, choices=(6, 9))
    options.add_argument("--corner", nargs="+", default=list(CORNERS), choices=CORNERS)
    options.add_argument("--parameters", type=Path, default=DEFAULT_FILE)
    options.add_argument("--seed", type=int, default=1)
    options.add_argument("--plot", type=Path, help="bathtub PNG to write")
    options.add_argument("--codes", type=Path, help="the logic's final codes (JSON, by corner)")
    arguments = options.parse_args(argv)
    try:
        source = arguments.parameters.resolve().relative_to(ROOT)
    except ValueError:
        source = arguments.parameters

    try:
        loaded = {corner: load_budget_parameters(corner, arguments.parameters) for corner in arguments.corner}
        intervals = {corner: retrain_interval_cycles(parameters) for corner, (parameters, _) in loaded.items()}
        interval = retrain_default_cycles()
        codes = load_codes(arguments.codes, arguments.corner) if arguments.codes else {}
        results = {corner: budget(parameters, codes.get(corner), loss_db=arguments.loss_db, seed=arguments.seed,
                                  retrain_cycles=interval) for corner, (parameters, _) in loaded.items()}
    except (ParameterError, ValueError, BudgetError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1

    stand_in = any(note for _, note in loaded.values())
    for corner, result in results.items():
        print(report(result, source, loaded[corner][1], arguments.loss_db))
        print()
    print("\n".join(retrain_lines(next(iter(results.values()))["retrain"], intervals, interval)))
    print()
    print("Summary (model estimates at 1e-12, each lane held to it, worst lane reported)")
    for corner, result in results.items():
        print(f"  {corner:8s} margin_mv {result['margin_mv']:6.1f}  margin_ui {result['margin_ui']:6.3f}")
    if arguments.plot:
        plot_bathtub(list(results.values()), arguments.plot, source, stand_in, arguments.loss_db)
        print(f"wrote {arguments.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
