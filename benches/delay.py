import re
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
# step. Each code sees one rising and one falling input edge half a period apart. The code changes once the
# falling edge has passed the last loaded stage whose units switch (d0 drives d1, d16 is the last), and long
# enough before the next rising edge reaches the first loaded stage for the units to settle. Most changes switch
# units near the start of the line only, so the next code's edges can enter while the falling edge is still in
# the later stages, and the input's rest between codes sets the pace. A short probe run at codes 0 and 63 gives
# the corner's own times for that schedule.
#
# Code 0 runs twice and the second is kept. The first edges after power-up read 0.1 to 0.2 ps longer than edges
# that follow others, and that offset would fall on the first step alone.
LAST_STAGE = 16
# The change of half in the probe run pulls d1 to half swing for a few ps, so no crossing is taken from d1.
FIRST_WATCHED = 2
# Code change to the first loaded stage. The code buffers of the widest group that switches drive its units'
# gates, so the time grows with the group. A flat 100 ps read the step from 31 to 32 0.24 ps short at slow.
SETTLE = 60e-12
SETTLE_UNIT = 6e-12
GUARD = 10e-12  # falling edge through the last stage whose units switch to the code change
MARGIN = 5e-12  # on the chords through codes 0 and 63, which lie above every code
# Input low between codes. A rising edge reads shorter the sooner it follows the falling one: with half high the
# half step's NOR keeps charge on its stack node from the falling edge, and two edges in the loaded stages at
# once pull on the same code lines. At slow and code 63 a rest of 150 ps reads 0.03 to 0.05 ps short of one of
# 500 ps, 130 ps 0.1 ps short and a running clock (83 ps) 1.1 to 1.9 ps short. With 110 ps (half low) and 130 ps
# (half high) at typical, codes above 31 read up to 0.1 ps long or short by how soon their neighbours' edges
# came, which moved the largest step by 0.11 ps.
REST = 150e-12
TAIL = 80e-12  # last falling edge from the loaded stages out to ck
PROBE = ((0, 0), (63, 1))


def stage_node(stage):
    return f"v(xdelay.d{stage})"


def unit_stages(netlist):
    """{bit: the loaded stages that carry its units}, read from rx_delay_line in the netlist."""
    stages, inside = {bit: [] for bit in range(6)}, False
    for line in netlist.splitlines():
        fields = line.lower().split()
        if fields[:2] == [".subckt", "rx_delay_line"]:
            inside = True
        elif inside and fields[:1] == [".ends"]:
            break
        elif inside and len(fields) >= 4 and fields[0].startswith("x") and fields[-1] == "rx_delay_line_load":
            gate = re.fullmatch(r"on(\d+)", fields[2])
            if not gate:
                continue
            node = re.fullmatch(r"d(\d+)", fields[1])
            bit = int(gate.group(1))
            if not node or not 1 <= int(node.group(1)) <= LAST_STAGE or bit not in stages:
                raise BenchError(f"rx_delay_line's unit {fields[0]} sits on {fields[1]} under {fields[2]}, not on a "
                                 f"loaded stage d1 to d{LAST_STAGE} under a code bit")
            stages[bit].append(int(node.group(1)))
    missing = [bit for bit, found in stages.items() if not found]
    if missing:
        raise BenchError(f"the netlist has no rx_delay_line units for code bits {missing}")
    return stages


def watched_stages(stages):
    """The stages whose crossings the runs write: the last of every bit's units from FIRST_WATCHED on, and the
    last loaded stage."""
    return sorted({max(max(found), FIRST_WATCHED) for found in stages.values()} | {LAST_STAGE})


def changed_stage(stages, previous, code):
    """The first watched stage at or after the last one whose units switch between two codes (the last loaded
    stage after the last code)."""
    if code is None:
        return LAST_STAGE
    changed = [stage for bit in range(6) if (previous ^ code) >> bit & 1 for stage in stages[bit]] + [0]
    return min(stage for stage in watched_stages(stages) if stage >= max(changed))


def load_share(stages, code, stage):
    """The share of all units up to a stage that the code switches in."""
    before = {bit: sum(1 for found in stages[bit] if found <= stage) for bit in range(6)}
    total = sum(before.values())
    return sum(count for bit, count in before.items() if code >> bit & 1) / total if total else 0.0


def stepped_schedule(settings, enter, leave, rest):
    """(code, half, switch, rise) for each (code, half) in turn, and the stop time. From the rising input edge,
    enter(code, half) is the earliest it reaches the first loaded stage, and leave(code, half, following) the
    latest its falling edge has passed the last stage whose units switch to the following code (None after the
    last code). The input stays low for at least rest between codes."""
    schedule, switch, rise = [], 0.0, FIRST_EDGE
    for index, (code, half) in enumerate(settings):
        if schedule:
            previous = schedule[-1]
            rise = max(switch + settle(previous[0], code) - enter(code, half),
                       previous[3] + CLOCK_PERIOD / 2 + rest)
        schedule.append((code, half, switch, rise))
        following = settings[index + 1][0] if index + 1 < len(settings) else None
        switch = rise + leave(code, half, following) + GUARD
    return schedule, switch + TAIL


def settle(previous, code):
    """Time from a code change to the first loaded stage."""
    widest = 1 << ((previous ^ code).bit_length() - 1) if previous != code else 0
    return SETTLE + widest * SETTLE_UNIT


def stepped_deck(corner, schedule, stop, data_file, columns):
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
              "set wr_vecnames", f"wrdata {data_file} {' '.join(columns)}", ".endc", ".end", ""]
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


def signed_crossings(time, signal, level):
    """Crossing times and their directions (+1 rising, -1 falling) in time order."""
    rising, falling = measure.crossings(time, signal, level, "rise"), measure.crossings(time, signal, level, "fall")
    order = np.argsort(np.concatenate([rising, falling]), kind="stable")
    return (np.concatenate([rising, falling])[order],
            np.concatenate([np.ones(len(rising)), -np.ones(len(falling))])[order])


def first_stage_edges(time, signal, level, schedule, stop):
    """Each setting's two crossings of d0 (falling for the rising input edge), the last two while it is held.
    The first code holds from power-up, so its crossings are taken from a quarter period before its rising edge.
    A change of half toggles d0 before the edges come."""
    times, directions = signed_crossings(time, signal, level)
    ends = [switch for _, _, switch, _ in schedule[1:]] + [stop]
    edges = []
    for index, ((code, half, switch, rise), end) in enumerate(zip(schedule, ends)):
        inside = (times > (switch if index else rise - CLOCK_PERIOD / 4)) & (times <= end)
        if inside.sum() < 2 or inside.sum() % 2 or list(directions[inside][-2:]) != [-1, 1]:
            raise BenchError(f"code {code} with half {'high' if half else 'low'}: d0 crosses {inside.sum()} times "
                             "while it is held, not its two edges, so it is held too short or an edge came before "
                             "the code change")
        edges.append(times[inside][-2:])
    return np.array(edges)


def stage_edges(time, signal, level, stage, start, count):
    """Each setting's two crossings of a later loaded stage, in order from start. The stage carries the input's
    edges alone."""
    times, directions = signed_crossings(time, signal, level)
    times, directions = times[times > start], directions[times > start]
    falling = 1 - 2 * (stage % 2)  # the rising input edge crosses an even stage falling
    if len(times) != 2 * count or np.any(directions[0::2] != -falling) or np.any(directions[1::2] != falling):
        raise BenchError(f"d{stage} crosses {len(times)} times for {count} codes, so an edge is missing or added")
    return times.reshape(count, 2)


def stepped_timing(table, schedule, stop, vdd, stages):
    """Per (code, half), the last where one comes twice: the delay to ck in s, rise and fall averaged, the time
    from the rising input edge at which it reached the first loaded stage, and {stage: time} from the rising
    input edge at which its falling edge passed d0 and each watched stage.

    The rising edge must reach the first loaded stage after the code change has settled, and the falling edge
    must have passed the last stage whose units switch before the next change.
    """
    time, count = table["time"], len(schedule)
    rise_in, rise_ck = edge_pairs(time, table["v(in)"], table["v(ck)"], vdd / 2, "rise", count)
    fall_in, fall_ck = edge_pairs(time, table["v(in)"], table["v(ck)"], vdd / 2, "fall", count)
    start = schedule[0][3] - CLOCK_PERIOD / 4
    line = {0: first_stage_edges(time, table[stage_node(0)], vdd / 2, schedule, stop)}
    line |= {stage: stage_edges(time, table[stage_node(stage)], vdd / 2, stage, start, count)
             for stage in watched_stages(stages)}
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
        path = np.array([line[stage][index] for stage in sorted(line)])
        if np.any(path[0] < (rise_in[index], fall_in[index])) or np.any(np.diff(path, axis=0) <= 0):
            raise BenchError(f"{name}: its edges do not pass the loaded stages in order")
        if index:
            needed = settle(schedule[index - 1][0], code)
            if line[0][index][0] < switch + needed - GUARD / 2:
                raise BenchError(f"{name}: the rising edge enters the loaded stages "
                                 f"{(line[0][index][0] - switch) * 1e12:.0f} ps after the code change, short of "
                                 f"{needed * 1e12:.0f} ps")
        last = changed_stage(stages, code, schedule[index + 1][0] if index + 1 < count else None)
        if line[last][index][1] > end - GUARD / 2:
            raise BenchError(f"{name}: the falling edge passes d{last} {(line[last][index][1] - end) * 1e12:.0f} ps "
                             "after the next code change, so the code is held too short")
        timing[code, half] = ((rising + falling) / 2, line[0][index][0] - rise_in[index],
                              {stage: edges[index][1] - rise_in[index] for stage, edges in line.items()})
    return timing


def run_stepped(corner, settings, name, enter, leave, rest, stages):
    folder = Path(corner["folder"])
    deck, data = folder / f"{name}.sp", folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    columns = ["v(in)", "v(ck)"] + [stage_node(stage) for stage in [0] + watched_stages(stages)]
    schedule, stop = stepped_schedule(settings, enter, leave, rest)
    deck.write_text(stepped_deck(corner, schedule, stop, data.name, columns))
    try:
        run_ngspice(deck)
        table = read_waveforms(data, columns, stop)
    except FitError as error:
        raise BenchError(str(error))
    return stepped_timing(table, schedule, stop, corner["vdd"], stages)


# The probe's own schedule takes every edge to reach the loaded stages no sooner than it leaves the input, and to
# leave them within the bounds of slow.
def probe_enter(code, half):
    return 0.0


def probe_leave(code, half, following):
    return CLOCK_PERIOD / 2 + PATH_BOUND[0] + code * PATH_BOUND[1] + half * PATH_BOUND[2]


def corner_timing(probe, stages):
    """enter(code, half) and leave(code, half, following) for the main runs from the probe run's timing at code
    0 with half low and code 63 with half high. Half adds its delay ahead of d0, so code 0 with half high is code
    0 with half low later by the difference at d0. A falling edge's time at a stage lies on the chord through
    codes 0 and 63 weighted by the units up to that stage."""
    low, high = probe[0, 0], probe[63, 1]
    later = high[2][0] - low[2][0]

    def enter(code, half):
        return high[1] if half else low[1]

    def leave(code, half, following):
        last = changed_stage(stages, code, following)
        span = high[2][last] - low[2][last] - later
        return low[2][last] + half * later + load_share(stages, code, last) * span + MARGIN

    return enter, leave


def run_delay(corner):
    CPU_SECONDS.clear()
    stages = unit_stages(Path(corner["netlist"]).read_text())
    probe = run_stepped(corner, PROBE, "delay_probe", probe_enter, probe_leave, CLOCK_PERIOD / 2, stages)
    enter, leave = corner_timing(probe, stages)
    # the two half settings run as two ngspice processes side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(run_stepped, corner, [(0, half)] + [(code, half) for code in range(CODES)], name, enter,
                            leave, REST, stages)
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
