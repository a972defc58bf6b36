import argparse
import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

TB = Path(__file__).resolve().parent
ROOT = TB.parent
sys.path[:0] = [str(TB), str(ROOT / "benches")]
from results import case_outcome, read_figures  # noqa: E402
from spice import cpu_lines, yield_to_lane  # noqa: E402
from simulation import SIMULATORS, build, missing_tools, run_test  # noqa: E402

WORKERS = int(os.environ.get("LOGIC_WORKERS", "3"))  # simulator processes at once
SEED = 20261219
OUTPUT_BITS = 487  # every output bit of slice_logic, charged as unknown when the reset test can't run

# CASES
# name: (test module, cocotb test)
# Every case runs in Verilator but the reset test, which must see X and Z and so stays in Icarus.
FOUR_STATE_CASES = ("reset_outputs",)
CASES = {
    # longest first, so that the pool's last cases are short
    "scan_keeps_alignment": ("test_scan", "scan_keeps_alignment"),
    "fast_phases_low": ("test_deskew", "fast_phases_low"),
    "fast_phases_high": ("test_deskew", "fast_phases_high"),
    "drift_with_retraining": ("test_alignment", "drift_with_retraining"),
    "drift_without_retraining": ("test_alignment", "drift_without_retraining"),
    "drift_toward_code_0": ("test_alignment", "drift_toward_code_0"),
    "prbs15_seed_word_error": ("test_prbs", "prbs15_seed_word_error"),
    "register_reset_values": ("test_reset", "register_reset_values"),
    "drift_toward_code_63": ("test_alignment", "drift_toward_code_63"),
    "calibration_idle": ("test_training", "calibration_idle"),
    "trim_out_of_range": ("test_training", "trim_out_of_range"),
    "trim_end_code_31": ("test_training", "trim_end_code_31"),
    "hysteresis_scale_low": ("test_training", "hysteresis_scale_low"),
    "hysteresis_scale_high": ("test_training", "hysteresis_scale_high"),
    "unequal_rotations": ("test_alignment", "unequal_rotations"),
    "random_latch_states": ("test_training", "random_latch_states"),
    "repeated_and_cut_eyes": ("test_deskew", "repeated_and_cut_eyes"),
    "stuck_lane_hysteresis": ("test_training", "stuck_lane_hysteresis"),
    "prbs15_injected_errors": ("test_prbs", "prbs15_injected_errors"),
    "hysteresis_moves_eye": ("test_deskew", "hysteresis_moves_eye"),
    "neighbours_out_of_step": ("test_deskew", "neighbours_out_of_step"),
    "recentring_at_a_range_end": ("test_deskew", "recentring_at_a_range_end"),
    "slew_select_slow": ("test_training", "slew_select_slow"),
    "slew_select_fast": ("test_training", "slew_select_fast"),
    "slew_both_margins": ("test_training", "slew_both_margins"),
    "slew_tied_runs": ("test_training", "slew_tied_runs"),
    "previous_code_errors": ("test_deskew", "previous_code_errors"),
    "trim_end_code_0": ("test_training", "trim_end_code_0"),
    "reset_outputs": ("test_reset", "reset_outputs"),
}


def simulator_of(name):
    return "icarus" if name in FOUR_STATE_CASES else "verilator"


def build_dir_of(work, simulator):
    return work / f"sim_build_{simulator}"


def run_case(name, build_dir, case_dir):
    module, testcase = CASES[name]
    # The runner hands its own sys.path to the simulator's Python, so the cases and the model go there.
    sys.path[:0] = [str(TB), str(ROOT)]
    run_test(simulator_of(name), build_dir, case_dir, module, testcase, SEED,
             {"LOGIC_FIGURES": str(case_dir / "figures.json")})


def launch(name, work):
    case_dir = work / name
    if case_dir.exists():
        shutil.rmtree(case_dir)
    case_dir.mkdir(parents=True)
    build_dir = build_dir_of(work, simulator_of(name))
    with open(case_dir / "case.log", "w") as log:
        process = subprocess.run([sys.executable, str(Path(__file__).resolve()), "--case", name,
                                  "--build-dir", str(build_dir), "--case-dir", str(case_dir)],
                                 stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
    results = case_dir / "results.xml"
    text = results.read_text() if results.exists() else None
    outcome = case_outcome(text, CASES[name][1], process.returncode)
    try:
        figures = read_figures(case_dir / "figures.json")
    except ValueError:
        figures = {}
        outcome = "crashed" if outcome == "passed" else outcome
    return name, outcome, figures


def summary_line(name, outcome, figures):
    numbers = "; ".join(f"{key} {value}" for key, value in figures.items())
    return f"case {name}: {outcome}" + (f" ({numbers})" if numbers else "")


def whole_number(figures, key):
    value = figures.get(key)
    return int(value) if isinstance(value, (int, float)) and not isinstance(value, bool) else None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--case", help="run one case in this process (used by the bench itself)")
    parser.add_argument("--build-dir")
    parser.add_argument("--case-dir")
    parser.add_argument("--only", nargs="*", help="cases to run; default every case")
    parser.add_argument("--strict", action="store_true", help="exit with 1 when a case fails, as an own test")
    arguments = parser.parse_args()

    if arguments.case:
        run_case(arguments.case, Path(arguments.build_dir), Path(arguments.case_dir))
        return 0

    yield_to_lane()
    names = arguments.only or list(CASES)
    unknown = [name for name in names if name not in CASES]
    if unknown:
        print(f"logic: no such case: {', '.join(unknown)}")
        return 2
    simulators = sorted({simulator_of(name) for name in names}, key=SIMULATORS.index)

    # TOOLS
    for simulator in simulators:
        missing = missing_tools(simulator)
        if missing:
            print(f"logic: {', '.join(missing)} not installed, so the {simulator} cases can't run")
            return 2
    try:
        import cocotb_tools.runner  # noqa: F401
    except ImportError:
        print("logic: cocotb is not installed, so the bench can't run")
        return 2

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # BUILD
    # Each simulator compiles once and every case reuses its build. An RTL that does not compile fails every case
    # of that simulator; the bench itself still ran, so it exits with 0.
    built = []
    for simulator in simulators:
        build_dir = build_dir_of(work, simulator)
        try:
            build(simulator, build_dir)
            built.append(simulator)
        except Exception as error:  # the runner raises on a compiler error
            print(f"logic: the RTL did not build in {simulator} ({error}); its cases count as failed, "
                  f"see {build_dir / 'build.log'}")

    results = {}
    runnable = [name for name in names if simulator_of(name) in built]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for name, outcome, figures in pool.map(lambda name: launch(name, work), runnable):
            results[name] = (outcome, figures)
            print(summary_line(name, outcome, figures), flush=True)
    for name in names:
        results.setdefault(name, ("not built", {}))

    # FIGURES
    failures = sum(1 for outcome, _ in results.values() if outcome != "passed")
    stuck_outcome, stuck_figures = results.get("trim_out_of_range", ("missing", {}))
    flagged = 1 if stuck_outcome == "passed" and stuck_figures.get("stuck_lane_flagged") == 1 else 0
    reset_outcome, reset_figures = results.get("reset_outputs", ("missing", {}))
    unknown_outputs = whole_number(reset_figures, "unknown_outputs")
    if reset_outcome in ("crashed", "missing", "not built") or unknown_outputs is None:
        unknown_outputs = OUTPUT_BITS
    training = whole_number(results.get("calibration_idle", ("", {}))[1], "training_cycles")
    bringup = whole_number(results.get("calibration_idle", ("", {}))[1], "bringup_cycles")
    scan = whole_number(results.get("scan_keeps_alignment", ("", {}))[1], "scan_cycles")

    print(f"cases = {len(names)}")
    print(f"failures = {failures}")
    print(f"stuck_lane_flagged = {flagged}")
    print(f"unknown_outputs = {unknown_outputs}")
    for key, value in (("training_cycles", training), ("bringup_cycles", bringup), ("scan_cycles", scan)):
        if value is None:
            print(f"logic: {key} not measured, its case did not pass")
        else:
            print(f"{key} = {value}")
    print("\n".join(cpu_lines("logic")))
    (work / "summary.json").write_text(json.dumps({name: {"outcome": outcome, "figures": figures}
                                                  for name, (outcome, figures) in results.items()}, indent=1))
    return 1 if arguments.strict and failures else 0


if __name__ == "__main__":
    sys.exit(main())
