import argparse
import json
import os
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

TB = Path(__file__).resolve().parent
ROOT = TB.parent
for folder in (ROOT, TB):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))
from results import case_outcome  # noqa: E402
from simulation import build, missing_tools, run_test  # noqa: E402

SIMULATOR = "verilator"
MODULE, TESTCASE = "test_corner", "train_at_corner"
SEED = 20261220
# Five fixed mismatch draws, the first the one that the lane bench trains on
DRAW_SEEDS = tuple(SEED + draw for draw in range(5))
WORD_CLOCK_MHZ = 750.0
DATA_LANES = 16
SCAN_CODES = (32, 64)  # offset (trim) codes, delay codes
LANE_CODES = {"trim": 32, "delay": 64, "half": 2, "hyst": 4, "slew": 4}
CLOCK_CODES = {"trim": 32, "hyst": 4, "slew": 4}


class CornerRunError(Exception):
    """The logic did not train on the model, the simulation failed or a figure is missing. results holds what the
    run wrote, if anything."""

    def __init__(self, message, results=None, outcome=None):
        super().__init__(message)
        self.results = results
        self.outcome = outcome

    @property
    def training_failed(self):
        """The bring-up ran to its end and failed its assertions (a lane not trained, a time-out or an error once
        ready), as opposed to a run that crashed or wrote nothing."""
        return self.outcome == "failed" and isinstance(self.results, dict) and bool(self.results.get("states"))


# RESULTS FILE
def _whole(value, where, low=0, high=None):
    if not isinstance(value, int) or isinstance(value, bool) or value < low or (high is not None and value >= high):
        raise ValueError(f"{where}: {value!r} is not a whole number in [{low}, {high})")
    return value


def _codes(table, limits, count, where):
    if not isinstance(table, dict):
        raise ValueError(f"{where}: not a table")
    codes = {}
    for name, limit in limits.items():
        value = table.get(name)
        if count is None:
            codes[name] = _whole(value, f"{where}.{name}", 0, limit)
        else:
            if not isinstance(value, list) or len(value) != count:
                raise ValueError(f"{where}.{name}: expected {count} codes, got {value!r}")
            codes[name] = [_whole(code, f"{where}.{name}[{lane}]", 0, limit) for lane, code in enumerate(value)]
    return codes


def parse_results(text, scan=False, trace=False):
    """The figures of one corner run from the text of its results file; ValueError when the text is garbled, the
    run stopped early or a figure is missing. Times are added in microseconds of the 750 MHz word clock."""
    try:
        stored = json.loads(text)
    except (TypeError, json.JSONDecodeError) as error:
        raise ValueError(f"results file garbled: {error}") from None
    if not isinstance(stored, dict):
        raise ValueError("results file is not a table")
    if stored.get("complete") is not True:
        raise ValueError("results file is from a run that did not complete")

    results = {"complete": True, "corner": stored.get("corner"), "parameters": stored.get("parameters")}
    for key in ("corner", "parameters"):
        if not isinstance(results[key], str) or not results[key]:
            raise ValueError(f"{key}: missing")
    for key in ("seed", "calibration_cycles", "training_cycles", "bringup_cycles", "error_words"):
        results[key] = _whole(stored.get(key), key, 1 if key != "seed" else 0)
    if not results["calibration_cycles"] < results["training_cycles"] < results["bringup_cycles"]:
        raise ValueError("calibration, training and bring-up cycles out of order: "
                         f"{[results[key] for key in ('calibration_cycles', 'training_cycles', 'bringup_cycles')]}")
    results["training_us"] = results["training_cycles"] / WORD_CLOCK_MHZ
    results["bringup_us"] = results["bringup_cycles"] / WORD_CLOCK_MHZ

    codes = stored.get("codes")
    results["codes"] = _codes(codes, LANE_CODES, DATA_LANES, "codes")
    results["codes"]["clock"] = _codes(codes.get("clock"), CLOCK_CODES, None, "codes.clock")
    errors = stored.get("errors")
    if not isinstance(errors, list) or len(errors) != DATA_LANES:
        raise ValueError(f"errors: expected {DATA_LANES} counts, got {errors!r}")
    results["errors"] = [_whole(count, f"errors[{lane}]") for lane, count in enumerate(errors)]
    states = stored.get("states")
    if not isinstance(states, list) or not states:
        raise ValueError("states: missing")
    results["states"] = states

    if scan:
        results["scan_lane"] = _whole(stored.get("scan_lane"), "scan_lane", 0, DATA_LANES)
        results["scan_cycles"] = _whole(stored.get("scan_cycles"), "scan_cycles", 1)
        results["scan_us"] = results["scan_cycles"] / WORD_CLOCK_MHZ
        trained = stored.get("scan_trained")
        if not isinstance(trained, list) or len(trained) != 2:
            raise ValueError(f"scan_trained: {trained!r}")
        results["scan_trained"] = [_whole(trained[0], "scan_trained trim", 0, SCAN_CODES[0]),
                                   _whole(trained[1], "scan_trained delay", 0, SCAN_CODES[1])]
        rows = stored.get("scan_rows")
        if not isinstance(rows, list) or len(rows) != SCAN_CODES[0]:
            raise ValueError(f"scan_rows: expected {SCAN_CODES[0]} rows")
        results["scan_rows"] = []
        for trim, row in enumerate(rows):
            if row is not None:
                if not isinstance(row, list) or len(row) != 2:
                    raise ValueError(f"scan_rows[{trim}]: {row!r}")
                low, high = (_whole(code, f"scan_rows[{trim}]", 0, SCAN_CODES[1]) for code in row)
                if low > high:
                    raise ValueError(f"scan_rows[{trim}]: run {low} to {high} is reversed")
                row = [low, high]
            results["scan_rows"].append(row)
        results["scan_map"] = scan_map(results["scan_rows"])

    if trace:
        found = stored.get("trace")
        if not isinstance(found, dict):
            raise ValueError("trace: missing")
        lane = _whole(found.get("lane"), "trace.lane", 0, DATA_LANES)
        error_bin = _whole(found.get("error_bin"), "trace.error_bin", 1)
        codes_seen, counts = found.get("codes"), found.get("errors")
        if not isinstance(codes_seen, list) or not codes_seen or not isinstance(counts, list) or not counts:
            raise ValueError("trace: no codes or no error counts")
        points = []
        for point in codes_seen:
            if not isinstance(point, list) or len(point) != 5:
                raise ValueError(f"trace.codes: {point!r}")
            points.append([_whole(point[0], "trace cycle"),
                           *(_whole(code, f"trace {name}", 0, LANE_CODES[name])
                             for name, code in zip(("trim", "delay", "half", "hyst"), point[1:]))])
        cycles = [point[0] for point in points]
        if cycles != sorted(cycles):
            raise ValueError("trace.codes: cycles not in order")
        results["trace"] = {"lane": lane, "error_bin": error_bin, "codes": points,
                            "errors": [_whole(count, "trace errors", 0, error_bin + 1) for count in counts]}
    return results


def earlier_run(path, scan=False, trace=False):
    """The figures of an earlier run as written by --json, read and checked again."""
    text = Path(path).read_text()
    results = parse_results(text, scan=scan, trace=trace)
    stored = json.loads(text)
    for key in ("cpu_s", "wall_s", "build_cpu_s", "build_wall_s"):
        if isinstance(stored.get(key), (int, float)):
            results[key] = float(stored[key])
    return results


def scan_map(rows):
    """Offset code x delay code: True where the scan found the point error-free, in the run around the trained
    delay code that the logic keeps for each offset code."""
    return [[row is not None and row[0] <= delay <= row[1] for delay in range(SCAN_CODES[1])] for row in rows]


def failure_message(results_xml):
    """The failure or error text of the corner case in its xUnit file, or None."""
    try:
        root = ElementTree.fromstring(results_xml)
    except (ElementTree.ParseError, TypeError):
        return None
    for element in root.iter("testcase"):
        for kind in ("failure", "error"):
            found = element.find(kind)
            if found is not None:
                return found.get("message") or found.text or kind
    return None


def collect(run_dir, corner, returncode, scan=False, trace=False, seed=None):
    """The figures of a finished run from its xUnit file and results file; CornerRunError when the case did not
    pass, whatever the results file holds, or when the results file is missing, garbled, short of a figure or
    from another corner or seed."""
    run_dir = Path(run_dir)
    xml_path = run_dir / "results.xml"
    results_path = run_dir / "corner.json"
    xml_text = xml_path.read_text() if xml_path.exists() else None
    outcome = case_outcome(xml_text, TESTCASE, returncode)
    stored = None
    if results_path.exists():
        try:
            stored = json.loads(results_path.read_text())
        except json.JSONDecodeError:
            stored = None
    if outcome != "passed":
        reason = failure_message(xml_text) if xml_text else None
        raise CornerRunError(f"{corner}: the corner case {outcome}" + (f": {reason}" if reason else "")
                             + f" (log {run_dir / 'simulation.log'})", stored, outcome)
    try:
        results = parse_results(results_path.read_text() if results_path.exists() else None, scan=scan, trace=trace)
    except ValueError as error:
        raise CornerRunError(f"{corner}: {error} ({results_path})", stored) from None
    if results["corner"] != corner:
        raise CornerRunError(f"{corner}: the results file is from a run at {results['corner']}", stored)
    if seed is not None and results["seed"] != seed:
        raise CornerRunError(f"{corner}: the results file is from seed {results['seed']}, not {seed}", stored)
    return results


# SIMULATION
def simulate(build_dir, run_dir):
    """Runs the corner case in this process; the settings arrive in CORNER_RUN."""
    # The runner hands its own sys.path to the simulator's Python, so the bench and the model go there.
    sys.path[:0] = [str(TB), str(ROOT)]
    run_test(SIMULATOR, build_dir, run_dir, MODULE, TESTCASE, SEED, {"CORNER_RUN": os.environ["CORNER_RUN"]})


@dataclass(frozen=True)
class Build:
    """slice_logic and its harness compiled for Verilator, and what the compile cost."""
    folder: Path
    cpu_s: float
    wall_s: float


def build_logic(work_dir):
    """Compiles slice_logic and its harness into work_dir/sim_build, once for every run that shares it."""
    missing = missing_tools(SIMULATOR)
    if missing:
        raise CornerRunError(f"{', '.join(missing)} not installed, so the logic can't run in {SIMULATOR}")
    build_dir = Path(work_dir).resolve() / "sim_build"
    # the compiler's CPU time is that of the children reaped while it runs
    began, before = time.perf_counter(), resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        build(SIMULATOR, build_dir)
    except Exception as error:  # the runner raises on a compiler error
        raise CornerRunError(f"the RTL did not build ({error}), see {build_dir / 'build.log'}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return Build(build_dir, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime),
                 time.perf_counter() - began)


def _checked_file(parameters_path, corner):
    parameters_path = Path(parameters_path).resolve()
    from model import ParameterError, load_parameters
    try:
        load_parameters(corner, parameters_path)  # a bad file fails here, before the simulator starts
    except ParameterError as error:
        raise CornerRunError(f"{corner}: {error}") from None
    return parameters_path


def _checked_lanes(scan_lane, trace_lane):
    for lane, name in ((scan_lane, "scan_lane"), (trace_lane, "trace_lane")):
        if lane is not None and not 0 <= lane < DATA_LANES:
            raise ValueError(f"{name} {lane} is not a data lane")


def train_at_corner(parameters_path, corner, work_dir, scan_lane=None, trace_lane=None, seed=SEED, built=None):
    """slice_logic from reset to ready on SliceModel(load_parameters(corner, parameters_path), seed) in Verilator,
    then an error check, and with scan_lane a margin scan of that lane, with trace_lane a trace of its codes and
    errors. Without built, the logic is compiled first and its cost is charged to this run. Returns the figures of
    parse_results with the run's CPU and wall seconds (the compile included, and given alone as well); raises
    CornerRunError when the logic does not reach ready, the case fails or a figure is missing."""
    if built is None and missing_tools(SIMULATOR):
        raise CornerRunError(f"{', '.join(missing_tools(SIMULATOR))} not installed, so the logic can't run in "
                             f"{SIMULATOR}")
    _checked_lanes(scan_lane, trace_lane)
    parameters_path = _checked_file(parameters_path, corner)

    work_dir = Path(work_dir).resolve()
    run_dir = work_dir / f"run_{corner}_{seed}"
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    own_build = built is None
    if own_build:
        built = build_logic(work_dir)

    results_path = run_dir / "corner.json"
    settings = {"parameters": str(parameters_path), "corner": corner, "seed": int(seed), "scan_lane": scan_lane,
                "trace_lane": trace_lane, "results": str(results_path)}
    environment = dict(os.environ, CORNER_RUN=json.dumps(settings))
    began = time.perf_counter()
    with open(run_dir / "simulation.log", "w") as log:
        process = subprocess.Popen([sys.executable, str(Path(__file__).resolve()), "--simulate",
                                    "--build-dir", str(built.folder), "--run-dir", str(run_dir)],
                                   stdout=log, stderr=subprocess.STDOUT, cwd=ROOT, env=environment)
        # wait4 charges the run its own CPU time and that of the simulator under it, and nothing else
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.perf_counter() - began

    results = collect(run_dir, corner, process.returncode, scan=scan_lane is not None, trace=trace_lane is not None,
                      seed=int(seed))
    build_cpu, build_wall = (built.cpu_s, built.wall_s) if own_build else (0.0, 0.0)
    results["build_cpu_s"] = build_cpu
    results["build_wall_s"] = build_wall
    results["cpu_s"] = build_cpu + usage.ru_utime + usage.ru_stime
    results["wall_s"] = build_wall + wall
    return results


def train_draws(parameters_path, corner, work_dir, seeds=DRAW_SEEDS, scan_lane=None, jobs=1, keep_failed=False):
    """The logic trained on each mismatch draw (the model's seed) on one build, at most jobs runs at once, with the
    scan on the first draw only. Returns (results of each draw in the order of seeds, the build); each draw's
    cpu_s is its own run's, and the build's is given once. With keep_failed a draw whose bring-up failed stands
    in the list as {"seed", "failed": True, "message"}; a run that crashed raises whatever keep_failed is."""
    seeds = [int(seed) for seed in seeds]
    if not seeds or len(set(seeds)) != len(seeds):
        raise ValueError(f"draws {seeds}: at least one, each seed once")
    if jobs < 1:
        raise ValueError(f"jobs {jobs}: at least 1")
    _checked_lanes(scan_lane, None)
    _checked_file(parameters_path, corner)
    built = build_logic(work_dir)

    def one(index):
        try:
            return train_at_corner(parameters_path, corner, work_dir, scan_lane=scan_lane if index == 0 else None,
                                   seed=seeds[index], built=built)
        except CornerRunError as error:
            if not (keep_failed and error.training_failed):
                raise
            return {"seed": seeds[index], "failed": True, "message": str(error)}

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = [pool.submit(one, index) for index in range(len(seeds))]
        return [run.result() for run in runs], built


# PRINTING
def format_codes(codes):
    lines = [" ".join(f"{name:>5}" for name in ("lane", *LANE_CODES))]
    for lane in range(DATA_LANES):
        lines.append(" ".join(f"{value:>5}" for value in (lane, *(codes[name][lane] for name in LANE_CODES))))
    clock = codes["clock"]
    lines.append(f"{'clock':>5} {clock['trim']:>5} {'':>5} {'':>5} {clock['hyst']:>5} {clock['slew']:>5}")
    return "\n".join(lines)


def format_map(rows, trained):
    """The scan map as text: offset code rows, delay code columns, '#' error-free, '.' not, '@' the trained point."""
    trim_trained, delay_trained = trained
    lines = ["trim  delay " + "".join(str(delay // 10) if delay % 10 == 0 else " " for delay in range(SCAN_CODES[1]))]
    for trim, line in enumerate(scan_map(rows)):
        marks = ["#" if clean else "." for clean in line]
        if trim == trim_trained:
            marks[delay_trained] = "@"
        lines.append(f"{trim:>4}        " + "".join(marks))
    return "\n".join(lines)


def summary(results):
    lines = [f"corner = {results['corner']}",
             f"parameters = {results['parameters']}",
             f"training_cycles = {results['training_cycles']}",
             f"training_us = {results['training_us']:.2f}",
             f"bringup_cycles = {results['bringup_cycles']}",
             f"bringup_us = {results['bringup_us']:.2f}"]
    if "scan_cycles" in results:
        lines += [f"scan_lane = {results['scan_lane']}", f"scan_cycles = {results['scan_cycles']}",
                  f"scan_us = {results['scan_us']:.2f}"]
    lines.append(f"errors_once_ready = {sum(results['errors'])} in {results['error_words']} words a lane")
    lines += [f"{key} = {results[key]:.1f}" for key in ("cpu_s", "wall_s", "build_cpu_s", "build_wall_s")
              if key in results]
    lines.append(format_codes(results["codes"]))
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="The logic trained on the model fitted at one corner.")
    parser.add_argument("--parameters", default=str(ROOT / "model" / "parameters.toml"))
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--work-dir", default=str(ROOT / "build" / "corner"))
    parser.add_argument("--scan-lane", type=int)
    parser.add_argument("--trace-lane", type=int)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--json", help="also write the figures to this file")
    parser.add_argument("--simulate", action="store_true", help=argparse.SUPPRESS)
    parser.add_argument("--build-dir", help=argparse.SUPPRESS)
    parser.add_argument("--run-dir", help=argparse.SUPPRESS)
    arguments = parser.parse_args()

    if arguments.simulate:
        simulate(Path(arguments.build_dir), Path(arguments.run_dir))
        return 0

    try:
        results = train_at_corner(arguments.parameters, arguments.corner, arguments.work_dir,
                                  scan_lane=arguments.scan_lane, trace_lane=arguments.trace_lane, seed=arguments.seed)
    except Exception as error:
        print(f"corner: {error}", file=sys.stderr)
        return 1
    print(summary(results))
    if "scan_rows" in results:
        print(format_map(results["scan_rows"], results["scan_trained"]))
    if arguments.json:
        Path(arguments.json).write_text(json.dumps(results, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
