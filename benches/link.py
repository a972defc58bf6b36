import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(HERE), str(ROOT), str(ROOT / "tb")]
import lane  # noqa: E402
from clock_load import energy_parts, rx_clock_load_energy  # noqa: E402
from corner import DRAW_SEEDS, CornerRunError, train_draws  # noqa: E402
from spice import UI, BenchError, run_bench  # noqa: E402

from model import ParameterError, load_parameters  # noqa: E402
from model.agreement import (AgreementError, margin_error_pct, model_lane, peak_error_pct,  # noqa: E402
                             peak_excess_pct)
from model.budget import (BudgetError, budget, check_parameters, drift_ps, edge_responses, peak_distortion,  # noqa: E402
                          retrain_default_cycles, retrain_interval_cycles)
from model.fit import FitError, development_corner, fit_corner, write_parameters  # noqa: E402
from model.lane import fitted_trim, trim_curves  # noqa: E402

FIT_JOBS = 4  # ngspice processes of the fit at once
SCAN_LANE = 3
CLOCK = 16  # the clock lane's index in the model and the TX path table
DECK_LANE = 0  # the logic lane that the transistor deck carries


# MODEL AT THE CORNER
def fitted_parameters(corner):
    """Fits the model from block runs at the corner and writes them where the logic's run can read them. Each bench
    fits for itself and keeps no store."""
    path = corner["folder"] / "parameters.toml"
    groups = fit_corner(corner, jobs=FIT_JOBS)
    write_parameters(path, {corner["name"]: groups}, generator="benches/link.py")
    return path, load_parameters(corner["name"], path)


def trained(corner, path, scan, seeds=DRAW_SEEDS[:1], jobs=1, keep_failed=False):
    # a draw fails when bring-up does not reach ready or a lane counts an error once ready; without keep_failed
    # that ends the run
    return train_draws(path, corner["name"], corner["folder"] / "logic", seeds=seeds,
                       scan_lane=SCAN_LANE if scan else None, jobs=jobs, keep_failed=keep_failed)


def draw_figures(parameters, logic, interval):
    """Margins of one draw on the codes the logic trained on it, the 9 dB channel on the budget's own codes, and
    where its lanes sample against their eye centres."""
    six = budget(parameters, logic["codes"], loss_db=6, seed=logic["seed"], retrain_cycles=interval)
    nine = budget(parameters, None, loss_db=9, seed=logic["seed"], retrain_cycles=interval)
    timing = six["timing"]
    lane = six["worst_lane_timing"]
    # for comparison only: every lane on the delay code nearest its eye centre, and sampling at the centre itself
    centred_codes = dict(six["codes"], delay=timing["centred_delay"])
    centred = budget(parameters, centred_codes, loss_db=6, seed=logic["seed"], retrain_cycles=interval)
    figures = {
        "seed": logic["seed"], "margin_mv": six["margin_mv"], "margin_ui": six["margin_ui"],
        "margin_9db_mv": nine["margin_mv"], "margin_9db_ui": nine["margin_ui"],
        "pulse_side_mv": six["pulse_side_mv"], "hold_side_mv": six["hold_side_mv"],
        "training_us": logic["training_us"], "bringup_us": logic["bringup_us"],
        "training_cycles": logic["training_cycles"], "bringup_cycles": logic["bringup_cycles"],
        "worst_lane": lane, "worst_lane_position_ps": float(timing["position_ps"][lane]),
        "worst_lane_delay": int(six["codes"]["delay"][lane]), "worst_lane_half": int(six["codes"]["half"][lane]),
        "worst_lane_drift_ps": float(timing["drift_ps"][lane]), "drift_ps": six["retrain"]["drift_ps"],
        "nearest_code_margin_ui": centred["margin_ui"],
        "eye_centre_margin_ui": float(np.min(timing["left_ps"] + timing["right_ps"]) / 2 / timing["ui_ps"]),
        "lanes_off_centre": int(np.count_nonzero(timing["code_offset"])),
        "errors_once_ready": sum(logic["errors"]), "logic_cpu_s": logic["cpu_s"],
    }
    figures |= {f"lane{lane}_code_offset": int(offset) for lane, offset in enumerate(timing["code_offset"]) if offset}
    return figures, six


def worst_of_draws(draws):
    """The specification's figures as the worst over the draws: the smallest margins, the longest times."""
    smallest = ("margin_mv", "margin_ui", "margin_9db_mv", "margin_9db_ui", "pulse_side_mv", "hold_side_mv")
    largest = ("training_us", "bringup_us", "training_cycles", "bringup_cycles", "drift_ps")
    figures = {name: min(draw[name] for draw in draws) for name in smallest}
    figures |= {name: max(draw[name] for draw in draws) for name in largest}
    for name in ("margin_mv", "margin_ui", "training_us"):
        pick = min if name.startswith("margin") else max
        figures[f"{name}_draw"] = 1 + [draw[name] for draw in draws].index(pick(draw[name] for draw in draws))
    figures["errors_once_ready"] = sum(draw["errors_once_ready"] for draw in draws)
    return figures


def draws_figures(parameters, draws, built, interval):
    """The worst of the draws that trained, then each draw's own figures under draw1_ to drawN_, and the count of
    draws whose bring-up failed, each named on stderr. A slice whose logic fails a lane has no margin to give, so
    its draw is counted, not budgeted; with no draw trained there is nothing to report."""
    failed = [number for number, logic in enumerate(draws, 1) if logic.get("failed")]
    for number in failed:
        print(f"draw {number} (seed {draws[number - 1]['seed']}) failed to train: {draws[number - 1]['message']}",
              file=sys.stderr)
    if len(failed) == len(draws):
        raise BenchError(f"no draw of {len(draws)} trained")
    each = {number: draw_figures(parameters, logic, interval)[0]
            for number, logic in enumerate(draws, 1) if number not in failed}
    figures = {"draws": len(draws), "failed_draws": len(failed)} | worst_of_draws(list(each.values()))
    for number in range(1, len(draws) + 1):
        if number in failed:
            figures |= {f"draw{number}_seed": draws[number - 1]["seed"], f"draw{number}_failed": 1}
        else:
            figures |= {f"draw{number}_{name}": value for name, value in each[number].items()}
    figures |= {"logic_build_cpu_s": built.cpu_s,
                "logic_cpu_s": built.cpu_s + sum(logic["cpu_s"] for logic in draws if not logic.get("failed"))}
    return figures


def model_figures(corner, scan, seeds=DRAW_SEEDS[:1]):
    """The fit at the corner and the logic trained on each draw of seeds; the figures are the worst over them, and
    the codes are the first draw's."""
    path, parameters = fitted_parameters(corner)
    # the draws run side by side, so that a planted fault's rerun of this bench at each corner waits on the
    # scan's draw alone
    draws, built = trained(corner, path, scan, seeds, jobs=len(seeds), keep_failed=len(seeds) > 1)
    if draws[0].get("failed"):
        raise BenchError(f"the first draw, whose codes and scan the bench reports, failed to train: "
                         f"{draws[0]['message']}")
    interval = retrain_default_cycles()
    figures = draws_figures(parameters, draws, built, interval)
    figures |= {"retrain_interval_cycles": interval, "drift_fit_ps": drift_ps(parameters, interval),
                "drift_bound_interval_cycles": retrain_interval_cycles(parameters),
                "error_words": draws[0]["error_words"]}
    if scan:
        figures |= {"scan_us": draws[0]["scan_us"], "scan_cycles": draws[0]["scan_cycles"]}
    return figures, parameters, draws[0]["codes"]


def run_model(corner):
    figures, _, _ = model_figures(corner, scan=True, seeds=DRAW_SEEDS)
    return figures


# LANE ON TRANSISTORS
def deck_codes(codes):
    """The codes of logic lane 0 and the clock lane, as the transistor deck takes them."""
    clock = codes["clock"]
    return {"trim_data": codes["trim"][DECK_LANE], "delay": codes["delay"][DECK_LANE],
            "half": codes["half"][DECK_LANE], "hyst_data": codes["hyst"][DECK_LANE],
            "slew_data": codes["slew"][DECK_LANE], "trim_clock": clock["trim"], "hyst_clock": clock["hyst"],
            "slew_clock": clock["slew"]}


def model_preamps(parameters, deck, shifts_mv):
    """The signed midpoint after trim (mV) that the model gives each deck pre-amplifier at its trained codes."""
    offsets, curves, modes = trim_curves(parameters, np.stack([shifts_mv[kind] for kind in lane.KINDS]))
    figures = {}
    for kind, offset, curve, mode in zip(lane.KINDS, offsets, curves, modes):
        trim, hyst = deck[f"trim_{kind}"], deck[f"hyst_{kind}"]
        figures[f"model_{kind}_midpoint_after_trim_mv"] = float(offset + curve[trim] + mode[hyst, trim])
    return figures


def run_lane(corner):
    model, parameters, codes = model_figures(corner, scan=False)
    deck = deck_codes(codes)
    if parameters.aperture_centre_ps is None:
        raise BenchError(f"the fit at {corner['name']} gave no aperture centre of the SAFF")
    if not fitted_trim(parameters):
        raise BenchError(f"the fit at {corner['name']} gave no trim to carry the deck's pre-amplifiers")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    lane.check_pieces(lane.PIECES)
    cells = lane.write_deck_cells(corner)
    shifts_mv = {kind: cells["shifts"][kind] * 1e3 for kind in lane.KINDS}
    # the lane's decks, the RX clock load deck and the pre-amplifiers' DC runs need only the codes, so they run
    # side by side
    with ThreadPoolExecutor(max_workers=len(lane.PIECES) + 2) as pool:
        runs = [pool.submit(lane.simulate_lane, corner, deck, cells, piece) for piece in lane.PIECES]
        load = pool.submit(rx_clock_load_energy, corner, deck["delay"], deck["half"])
        preamps = pool.submit(lane.preamp_offsets, corner, cells, deck)
        runs = [run.result() for run in runs]
        rx_load = load.result()
        preamps = preamps.result()
    figures = lane.pooled([lane.measures(table, words, capture_times, corner["vdd"],
                                         parameters.aperture_centre_ps * 1e-12, piece.compared_bits)
                           for piece, (table, words, capture_times, _, _) in zip(lane.PIECES, runs)])
    simulated_bits = sum(int(tstop / UI) for *_, tstop, _ in runs)
    deck_cpu = sum(cpu for *_, cpu in runs)

    # the whole clock path charged to the bit
    energy = energy_parts(figures["lane_deck_pj"], figures["tx_spine_pj"], rx_load["fj_per_bit"],
                          figures["tx_clock_fj"]) | {"rx_clock_fj": rx_load["fj_per_bit"]}

    # the model on the whole deck's bits and codes
    words, _, _ = lane.deck_timing()
    data_bits = lane.serial_stream(words)
    tx_skew = parameters.tx_path_ps[CLOCK] - parameters.tx_path_ps[DECK_LANE]
    modelled = model_lane(parameters, data_bits, np.arange(len(data_bits)) % 2,
                          (lane.FIRST_COMPARED, lane.FIRST_COMPARED + lane.COMPARED_BITS), deck,
                          tx_skew_ps=float(tx_skew), shifts_mv=shifts_mv)

    # the budget's worst peak over every history, at the deck's slew code
    budget_peak = peak_distortion(edge_responses(parameters)[deck["slew_data"]]).worst_peak_mv
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return model | figures | energy | preamps | model_preamps(parameters, deck, shifts_mv) | {
        "peak_error_pct": peak_error_pct(modelled["peak_mv"], figures["peak_mv"]),
        "peak_excess_pct": peak_excess_pct(budget_peak, figures["peak_mv"]), "budget_peak_mv": budget_peak,
        "margin_error_pct": margin_error_pct(modelled["margin_ps"], figures["sampling_margin_ps"]),
        "model_peak_mv": modelled["peak_mv"], "model_margin_ps": modelled["margin_ps"],
        "model_before_ps": modelled["before_ps"], "model_after_ps": modelled["after_ps"],
        "aperture_centre_ps": parameters.aperture_centre_ps,
        "cpu_s_per_bit": deck_cpu / simulated_bits, "simulated_bits": simulated_bits, "deck_cpu_s": deck_cpu,
        "gear_integration": int(all(table["gear"] for table, *_ in runs)), "lane_decks": len(runs),
        "bench_cpu_s": (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime),
        **{f"{name}_code": value for name, value in deck.items()},
    }


# BUDGET ALONE
def run_budget(corner):
    """The model fitted at a corner and its budget on the budget's own codes, with no logic run."""
    path, parameters = fitted_parameters(corner)
    interval = retrain_default_cycles()
    six = budget(parameters, None, loss_db=6, retrain_cycles=interval)
    return {"margin_mv": six["margin_mv"], "margin_ui": six["margin_ui"], "pulse_side_mv": six["pulse_side_mv"],
            "hold_side_mv": six["hold_side_mv"], "unswitched_lanes": len(six["unswitched"])}


# DRAWS ON A GIVEN PARAMETER FILE
def run_draws(path, corner_name, work_dir, seeds=DRAW_SEEDS, jobs=1):
    """The logic trained on each draw on a parameter file, with no fit, and the budget on its codes."""
    parameters = load_parameters(corner_name, path)
    for loss_db in (6, 9):
        check_parameters(parameters, loss_db)  # a file the budget can't read fails before the logic runs
    draws, built = train_draws(path, corner_name, work_dir, seeds=seeds, jobs=jobs, keep_failed=True)
    interval = retrain_default_cycles()
    return draws_figures(parameters, draws, built, interval) | {"drift_fit_ps": drift_ps(parameters, interval)}


def draws_table(figures):
    """One line a draw, for reading at a glance beside the figures."""
    header = ("draw", "seed", "margin_mv", "margin_ui", "nearest_ui", "centre_ui", "9db_mv", "9db_ui", "training_us",
              "worst_lane", "from_centre_ps", "lanes_off_centre")
    rows = [header]
    for number in range(1, figures["draws"] + 1):
        draw = {name[len(f"draw{number}_"):]: value for name, value in figures.items()
                if name.startswith(f"draw{number}_")}
        if draw.get("failed"):
            rows.append((str(number), str(draw["seed"]), "failed to train", *[""] * (len(header) - 3)))
            continue
        off = " ".join(f"{name[4:-12]}:{value:+d}" for name, value in draw.items() if name.endswith("_code_offset"))
        rows.append((str(number), str(draw["seed"]), f"{draw['margin_mv']:.1f}", f"{draw['margin_ui']:.3f}",
                     f"{draw['nearest_code_margin_ui']:.3f}", f"{draw['eye_centre_margin_ui']:.3f}",
                     f"{draw['margin_9db_mv']:.1f}", f"{draw['margin_9db_ui']:.3f}",
                     f"{draw['training_us']:.2f}", str(draw["worst_lane"]), f"{draw['worst_lane_position_ps']:+.2f}",
                     off or "-"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in rows)


def print_figures(figures):
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}" if isinstance(value, float) else f"{figure} = {value}")


def main():
    parser = argparse.ArgumentParser(description="The model fitted at the corner, its margins and the logic on it; "
                                                 "as lane, the transistor lane on the logic's codes; as draws, the "
                                                 "logic and the budget on the draws of a given parameter file")
    parser.add_argument("bench", choices=("model", "lane", "budget", "draws"))
    parser.add_argument("--corner", help="budget and draws: a corner of the specification, outside signoff")
    parser.add_argument("--parameters", type=Path, default=ROOT / "model" / "parameters.toml",
                        help="draws: the parameter file")
    parser.add_argument("--jobs", type=int, default=1, help="draws: logic runs at once")
    arguments = parser.parse_args()
    bench = arguments.bench
    try:
        if bench == "budget":
            name = arguments.corner or "slow"
            corner = development_corner(name, ROOT / "build" / "link" / name)
            print_figures(run_budget(corner))
            return 0
        if bench == "draws":
            name = arguments.corner or "slow"
            figures = run_draws(arguments.parameters, name, ROOT / "build" / "draws" / name, jobs=arguments.jobs)
            print(f"parameters = {arguments.parameters}")
            print(f"corner = {name}")
            print_figures(figures)
            print(draws_table(figures))
            used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
            print(f"cpu_total_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")
            return 0
        return run_bench(bench, run_model if bench == "model" else run_lane, yielding=bench != "lane")
    except (FitError, CornerRunError, BudgetError, ParameterError, AgreementError, BenchError, ValueError) as error:
        print(f"{bench} bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
