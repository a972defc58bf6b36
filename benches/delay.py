import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
from clock_path import TABLE_STEP, delay_table_deck  # noqa: E402
from fit import CPU_SECONDS, FIRST_EDGE, PATH_BOUND, FitError, paired_edges, read_waveforms, run_ngspice, \
    step_source  # noqa: E402
from spice import CLOCK_PERIOD, UI, BenchError, pwl, run_bench  # noqa: E402

CODES = 64
TABLE = "clock_path.csv"
TABLE_HEADER = "code,half,delay_ps"


def every_code(delays, table):
    missing = [code for code in range(CODES) if code not in delays]
    if missing:
        raise BenchError(f"the delay line has no delay with half {table} at codes {missing[:8]}")
    return np.array([delays[code] for code in range(CODES)])


def delay_figures(off, on):
    """Steps and range of the delay line over every code with half low, steps with half high, and half's own
    delay (half high less half low) at its smallest and largest over the codes, in ps."""
    values = every_code(off, "low")
    values_half = every_code(on, "high")
    steps = np.diff(values)
    steps_half = np.diff(values_half)
    half = values_half - values
    return {"min_step_ps": steps.min() * 1e12, "max_step_ps": steps.max() * 1e12,
            "range_ps": (values[-1] - values[0]) * 1e12, "delay_code0_ps": values[0] * 1e12,
            "worst_step_code": int(np.argmax(steps)) + 1,
            "min_step_half_ps": steps_half.min() * 1e12, "max_step_half_ps": steps_half.max() * 1e12,
            "half_ps": half.min() * 1e12, "half_max_ps": half.max() * 1e12}


def table_text(corner_name, off, on, date):
    """The clock path table as the bit-level model reads it: notes, then code, half and delay in ps."""
    every_code(off, "low")
    every_code(on, "high")
    lines = ["# Clock path delay from the spine input through tap 15 and rx_delay_line to the SAFF clock pin,"
             " ck and ckb averaged",
             "# From the schematic (transistors), made by"
             f" signoff sim signoff/pawpulselane.toml delay --corner {corner_name}",
             f"# Corner: {corner_name}",
             f"# Date: {date}",
             TABLE_HEADER]
    for half, delays in ((0, off), (1, on)):
        lines += [f"{code},{half},{delays[code] * 1e12:.3f}" for code in range(CODES)]
    return "\n".join(lines) + "\n"


# STEPPED RUN
# One transient a half setting steps the code sources from 0 to 63, so every change moves the delay by one
# step. Each code sees one rising and one falling input edge half a period apart, and the code changes only
# while neither is in the loaded stages: after the falling edge has left the last one (d16) and long enough
# before the next rising edge reaches the first (d0 switches d1) for the switched units to settle. A short probe
# run at codes 0 and 63 gives the corner's own times for that schedule.
#
# Code 0 runs twice and the second is kept. The first edges after power-up read 0.1 to 0.2 ps longer than edges
# that follow others, and that offset would fall on the first step alone.
FIRST_LOADED = "v(xdelay.d0)"
LAST_LOADED = "v(xdelay.d16)"
COLUMNS = ["v(in)", "v(ck)", FIRST_LOADED, LAST_LOADED]
# Code change to the first loaded stage. The code buffers of the widest group that switches drive its units'
# gates, so the time grows with the group. A flat 100 ps read the step from 31 to 32 0.24 ps short at slow.
SETTLE = 60e-12
SETTLE_UNIT = 6e-12
GUARD = 10e-12  # falling edge out of the loaded stages to the next code change
MARGIN = 5e-12  # on the chord through codes 0 and 63, which lies above every code
TAIL = 80e-12  # last falling edge from the loaded stages out to ck
PROBE = ((0, 0), (0, 1), (63, 1))


def stepped_schedule(settings, enter, leave):
    """(code, half, switch, rise) for each (code, half) in turn, and the stop time. enter(code, half) is the
    earliest a rising input edge reaches the first loaded stage and leave(code, half) the latest its falling edge
    leaves the last one, both from the rising input edge."""
    schedule, switch, rise = [], 0.0, FIRST_EDGE
    for code, half in settings:
        if schedule:
            rise = max(switch + settle(schedule[-1][0], code) - enter(code, half), schedule[-1][3] + CLOCK_PERIOD)
        schedule.append((code, half, switch, rise))
        switch = rise + leave(code, half) + GUARD
    return schedule, switch + TAIL


def settle(previous, code):
    """Time from a code change to the first loaded stage."""
    widest = 1 << ((previous ^ code).bit_length() - 1) if previous != code else 0
    return SETTLE + widest * SETTLE_UNIT


def stepped_deck(corner, schedule, stop, data_file):
    """The clock path deck's circuit with its input giving one clock period a code and its code and half
    sources stepped through the schedule."""
    vdd = corner["vdd"]
    circuit = delay_table_deck(corner, [0], "unused.txt", False).split("\n.control", 1)[0].splitlines()
    switches = [switch for _, _, switch, _ in schedule]
    sources = {f"Vcode{bit}": step_source(f"code{bit}", f"code{bit}", [code >> bit & 1 for code, *_ in schedule],
                                          switches, vdd) for bit in range(6)}
    sources["Vhalf"] = step_source("half", "half", [half for _, half, *_ in schedule], switches, vdd)
    edges = [time for *_, rise in schedule for time in (rise, rise + CLOCK_PERIOD / 2)]
    sources["Vin"] = pwl("in", "in_src", "in", [0.0] + edges, [0] + [1, 0] * len(schedule), vdd, 100)[0]
    lines = []
    for line in circuit:
        name = line.split(" ", 1)[0]
        lines.append(sources.pop(name) if name in sources else line)
    if sources:
        raise BenchError(f"the clock path deck has no source {', '.join(sources)}")
    lines += [".control", f"tran 1p {stop * 1e12:.0f}p 0 {TABLE_STEP * 1e12:.1f}p uic", "set wr_singlescale",
              "set wr_vecnames", f"wrdata {data_file} {' '.join(COLUMNS)}", ".endc", ".end", ""]
    return "\n".join(lines)


def edge_pairs(time, source, target, level, direction, count):
    """Each of count input edges and its own edge at target, paired in order from the first input edge; an edge
    missing or added fails."""
    inputs = measure.crossings(time, source, level, direction)
    outputs = measure.crossings(time, target, level, direction)
    if len(inputs) != count:
        raise BenchError(f"the input has {len(inputs)} {direction} edges for {count} codes")
    later = int(np.sum(outputs > inputs[0]))
    if later != count:
        raise BenchError(f"{later} {direction} edges follow the first input edge for {count} input edges")
    return paired_edges(inputs, outputs, direction)


def stepped_timing(table, schedule, stop, vdd):
    """Per (code, half), the last where one comes twice: the delay to ck in s, rise and fall averaged, and the
    times from the rising input edge at which it entered the loaded stages and its falling edge left them.

    Both edges of a code must reach the first loaded stage after its code change, the rising one no sooner than
    the settling time, and leave the last one before the next change. The first code holds from power-up, so its
    hold is taken from a quarter period before its rising edge. A change of half toggles the first loaded stage's
    input before the edges come, so the last two of its edges in the hold are taken.
    """
    time, count = table["time"], len(schedule)
    rise_in, rise_ck = edge_pairs(time, table["v(in)"], table["v(ck)"], vdd / 2, "rise", count)
    fall_in, fall_ck = edge_pairs(time, table["v(in)"], table["v(ck)"], vdd / 2, "fall", count)
    first = measure.crossings(time, table[FIRST_LOADED], vdd / 2, "both")
    last = measure.crossings(time, table[LAST_LOADED], vdd / 2, "both")
    ends = [switch for _, _, switch, _ in schedule[1:]] + [stop - TAIL]
    timing = {}
    for index, ((code, half, switch, rise), end) in enumerate(zip(schedule, ends)):
        name = f"code {code} with half {'high' if half else 'low'}"
        if abs(rise_in[index] - rise) > UI / 4:
            raise BenchError(f"{name}: the input rises at {rise_in[index] * 1e9:.4f} ns, not at {rise * 1e9:.4f} ns")
        rising, falling = rise_ck[index] - rise_in[index], fall_ck[index] - fall_in[index]
        if abs(falling - rising) > UI / 4:
            raise BenchError(f"{name}: ck's fall is {abs(falling - rising) * 1e12:.0f} ps from its rise, so one of "
                             "them is not the input's")
        start = switch if index else rise - CLOCK_PERIOD / 4
        entered = first[(first > start) & (first <= end)]
        left = last[(last > start) & (last <= end)]
        if len(entered) < 2 or len(left) != 2:
            raise BenchError(f"{name}: {len(entered)} edges enter and {len(left)} leave the loaded stages while it is "
                             "held, not 2, so it is held too short or an edge came before the code change")
        needed = settle(schedule[index - 1][0], code) if index else 0.0
        if entered[-2] < switch + needed - GUARD / 2:
            raise BenchError(f"{name}: the rising edge enters the loaded stages {(entered[-2] - switch) * 1e12:.0f} ps "
                             f"after the code change, short of {needed * 1e12:.0f} ps")
        timing[code, half] = ((rising + falling) / 2, entered[-2] - rise_in[index], left[-1] - rise_in[index])
    return timing


def run_stepped(corner, settings, name, enter, leave):
    folder = Path(corner["folder"])
    deck, data = folder / f"{name}.sp", folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    schedule, stop = stepped_schedule(settings, enter, leave)
    deck.write_text(stepped_deck(corner, schedule, stop, data.name))
    try:
        run_ngspice(deck)
        table = read_waveforms(data, COLUMNS, stop)
    except FitError as error:
        raise BenchError(str(error))
    return stepped_timing(table, schedule, stop, corner["vdd"])


def probe_leave(code, half):
    return CLOCK_PERIOD / 2 + PATH_BOUND[0] + code * PATH_BOUND[1] + half * PATH_BOUND[2]


def corner_timing(probe):
    """enter(code, half) and leave(code, half) for the main runs from the probe run's timing."""
    def enter(code, half):
        return min(probe[0, 1][1], probe[63, 1][1]) if half else probe[0, 0][1]

    slope = (probe[63, 1][2] - probe[0, 1][2]) / 63

    def leave(code, half):
        return probe[0, half][2] + code * slope + MARGIN

    return enter, leave


def run_delay(corner):
    CPU_SECONDS.clear()
    probe = run_stepped(corner, PROBE, "delay_probe", lambda code, half: 0.0, probe_leave)
    enter, leave = corner_timing(probe)
    # the two half settings run as two ngspice processes side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(run_stepped, corner, [(0, half)] + [(code, half) for code in range(CODES)], name, enter,
                            leave)
                for name, half in (("delay", 0), ("delay_half", 1))]
        off, on = [{code: delay for (code, _), (delay, *_) in run.result().items()} for run in runs]
    figures = delay_figures(off, on)
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    (corner["folder"] / TABLE).write_text(table_text(corner["name"], off, on, date))
    seconds = ", ".join(f"{deck[:-3]} {value:.0f}" for deck, value in CPU_SECONDS.items())
    print(f"delay bench at {corner['name']}: {sum(CPU_SECONDS.values()):.0f} CPU seconds ({seconds})",
          file=sys.stderr)
    return figures


if __name__ == "__main__":
    sys.exit(run_bench("delay", run_delay))
