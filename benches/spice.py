import os
import re
import resource
import subprocess
import sys
import threading
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parent.parent
BIT_RATE = 12e9
UI = 1 / BIT_RATE
CLOCK_PERIOD = 2 * UI
WORD_PERIOD = 8 * UI
EDGE = 20e-12
# A 1 Tohm shunt on every node lets the operating point of the latches converge; it draws under 1 pA a node.
# KLU and a 2 ps step limit halve the lane's CPU time against the default solver at 1 ps.
SOLVER_OPTIONS = ".options rshunt=1e12 klu"
MAX_STEP = 2e-12
YIELD_NICE = 3  # niceness of every bench but the lane
# Decks start from power-up rather than an operating point, which gmin and source stepping do not find with
# this many latches.
POWER_UP = 100e-12


class BenchError(Exception):
    pass


# CORNER
def corner_from_environment():
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run through signoff: {', '.join(missing)} not set")
    return {
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "name": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
    }


# CPU ALLOTMENTS
# CPU seconds a bench may take at one corner, so that a whole signoff run with the flow and four faults fits about
# 12,000 CPU seconds, 30 minutes on 8 cores. Fit and training take about 350 s of the model and lane benches, the
# margin scan about 200 s more, and the lane deck about 950 s near its 183-bit minimum. The model bench's four
# further mismatch draws took 63 s in all at slow on the shared build.
CPU_ALLOTMENT_S = {"model": 615, "lane": 1300, "delay": 450, "pulse": 60, "offset": 280, "logic": 1100,
                   "clock_load": 200}


def cpu_lines(name):
    """The CPU seconds that this process and every child it has waited for used, beside the bench's allotment."""
    used = sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))
    if name not in CPU_ALLOTMENT_S:
        raise BenchError(f"{name} has no CPU allotment")
    return [f"cpu_total_s = {used:.1f}", f"cpu_allotment_s = {CPU_ALLOTMENT_S[name]}"]


# NGSPICE
CPU_SECONDS = {}  # deck name: CPU seconds of its last ngspice run, that process's own, so runs may overlap


def run_ngspice(deck_path, minutes=30):
    """Runs one deck in its folder, writes the log beside it and returns it. The run's CPU time is taken from
    the process itself (wait4), so decks run side by side in threads each get their own."""
    log_path = deck_path.with_suffix(".log")
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, stdout=log_file,
                                   stderr=subprocess.STDOUT)
        timed_out = threading.Event()

        def kill():
            timed_out.set()
            process.kill()

        timer = threading.Timer(minutes * 60, kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[deck_path.name] = usage.ru_utime + usage.ru_stime
    if timed_out.is_set():
        raise BenchError(f"ngspice timed out after {minutes} minutes on {deck_path}")
    log = log_path.read_text(errors="replace")
    bad = [line for line in log.split("\n")
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small", line)]
    if process.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck_path.name}: {(bad or ['exit code %d' % process.returncode])[0].strip()}")
    return log


def tie(name, node, level, supply):
    return f"R{name} {node} {supply if level else '0'} 1k"


def pwl(name, node_source, node, times, levels, vdd, resistance):
    """A PWL source with EDGE-wide ramps, behind a series resistance."""
    points = [(0.0, levels[0])]
    for time, level in zip(times, levels):
        if level != points[-1][1]:
            start = max(time - EDGE / 2, points[-1][0] + 1e-15)
            points += [(start, points[-1][1]), (start + EDGE, level)]
    text = " ".join(f"{t * 1e12:.3f}p {v * vdd:.4f}" for t, v in points)
    return [f"V{name} {node_source} 0 PWL({text})", f"R{name} {node_source} {node} {resistance}"]


def bit_source(name, node, bits, t0, vdd, resistance, complement=False):
    levels = [1 - b if complement else b for b in bits]
    times = [t0 + k * UI for k in range(len(bits))]
    return pwl(name, f"{node}_src", node, times, levels, vdd, resistance)


def yield_to_lane():
    """Lowers this process, and every thread and simulation it starts from now on, below the lane bench. The lane's
    decks are the longest runs of a signoff run, which sets its wall time, so the other benches fill the cores
    around them."""
    os.nice(YIELD_NICE)


def run_bench(name, figures_of, yielding=True):
    """Run a command bench at signoff's corner and print its figures; a failed simulation exits non-zero. A
    yielding bench runs below the lane bench."""
    if yielding:
        yield_to_lane()
    try:
        figures = figures_of(corner_from_environment())
    except (BenchError, measure.MeasureError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}" if isinstance(value, float) else f"{figure} = {value}")
    print("\n".join(cpu_lines(name)))
    return 0
