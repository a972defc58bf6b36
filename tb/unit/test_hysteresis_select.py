import csv
import os
from collections import deque

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from clocks import CLK_FS, reset, start_clock

LANES = 16
CODES = 4
POINT_CYCLES = 18      # SETTLE 10 and 8 words
PATH_LATENCY = 8       # word cycles from a code change to the first error flag it causes
STEPS = 5              # bisection steps on each side
MOST_POINTS = 1 + 2 * STEPS


# CASES
def parse_runs(text, where):
    """Error-free trim codes from 'low-high' ranges separated by spaces; an empty field has none."""
    clean = set()
    for part in text.split():
        try:
            low, high = (int(value) for value in part.split("-"))
        except ValueError:
            raise ValueError(f"{where}: {part!r} is not a range low-high") from None
        if not 0 <= low <= high <= 31:
            raise ValueError(f"{where}: range {part} outside 0 to 31 or reversed")
        clean.update(range(low, high + 1))
    return clean


def load_cases(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if [row.get("lane") for row in rows] != [str(lane) for lane in range(LANES)]:
        raise ValueError(f"{path}: expected lanes 0 to {LANES - 1} in order")
    cases = []
    for row in rows:
        where = f"{path} lane {row['lane']}"
        try:
            case = {key: int(row[key]) for key in ("lane", "trimmed", "selected", "expected_hyst", "expected_fail")}
        except (TypeError, ValueError):
            raise ValueError(f"{where}: a code is missing or not a whole number") from None
        if not 0 <= case["trimmed"] <= 31 or not 0 <= case["expected_hyst"] < CODES:
            raise ValueError(f"{where}: trimmed or expected_hyst out of range")
        if row.get(f"clean_{CODES - 1}") is None:
            raise ValueError(f"{where}: clean ranges missing")
        case["clean"] = [parse_runs(row[f"clean_{code}"], where) for code in range(CODES)]
        cases.append(case)
    return cases


def bisection(clean, trimmed):
    """The codes the search probes after the trimmed point, five below it and five above, and the range it
    finds, or None when the trimmed point is in error. Each side steps 16, 8, 4, 2 and 1 codes out from the
    farthest error-free code so far, keeping a step whose code is error-free; a step past the trim range is not
    taken and the lane holds its last error-free code."""
    if trimmed not in clean:
        return [trimmed] * STEPS, [trimmed] * STEPS, None
    below, above = [], []
    low = high = trimmed
    for step in (16, 8, 4, 2, 1):
        if low - step >= 0:
            below.append(low - step)
            if low - step in clean:
                low -= step
        else:
            below.append(low)
    for step in (16, 8, 4, 2, 1):
        if high + step <= 31:
            above.append(high + step)
            if high + step in clean:
                high += step
        else:
            above.append(high)
    return below, above, (low, high)


def centred_choice(case):
    """(code, failed) by the centring rule on the ranges the bisection finds: the largest smaller distance from
    the trimmed point to the range's ends, the higher code on a tie."""
    best = None
    for code in range(CODES):
        found = bisection(case["clean"][code], case["trimmed"])[2]
        if found is not None:
            centring = min(case["trimmed"] - found[0], found[1] - case["trimmed"])
            if best is None or centring >= best[1]:
                best = (code, centring)
    return (2, True) if best is None else (best[0], False)


def widest_choice(case):
    """The code with the widest range through the trimmed point, the lower code on a tie."""
    widths = []
    for code in range(CODES):
        found = bisection(case["clean"][code], case["trimmed"])[2]
        widths.append(0 if found is None else found[1] - found[0] + 1)
    return widths.index(max(widths))


# BENCH
async def drive_errors(dut, cases):
    # A lane's checker flags the words sampled with its code pair PATH_LATENCY cycles earlier, so every code
    # change carries the previous point's errors into the settling time of the next.
    line = deque([(1 << LANES) - 1] * PATH_LATENCY)
    while True:
        await RisingEdge(dut.clk)
        await ReadOnly()
        trims = int(dut.trim.value)
        hyst = int(dut.hyst.value)
        errors = 0
        for case in cases:
            code = hyst >> (2 * case["lane"]) & 3
            trim = trims >> (5 * case["lane"]) & 31
            errors |= int(trim not in case["clean"][code]) << case["lane"]
        line.append(errors)
        await Timer(CLK_FS // 3, unit="fs")
        dut.word_error.value = line.popleft()


async def sweep(dut):
    """Cycles to done and, for every point, the hysteresis code and each lane's trim code."""
    dut.start.value = 1
    await RisingEdge(dut.clk)
    dut.start.value = 0
    points = []
    for cycle in range(CODES * MOST_POINTS * POINT_CYCLES + 16):
        await RisingEdge(dut.clk)
        await ReadOnly()
        if int(dut.seed.value):
            trims = int(dut.trim.value)
            points.append((int(dut.hyst.value) & 3, [trims >> (5 * lane) & 31 for lane in range(LANES)]))
        if int(dut.done.value):
            await Timer(1, unit="fs")
            return cycle, points
        await Timer(1, unit="fs")
    raise AssertionError("no done after the longest search")


@cocotb.test()
async def keeps_the_code_best_centred_on_the_trimmed_point(dut):
    cases = load_cases(os.environ["HYSTERESIS_CASES"])
    start_clock(dut.clk, CLK_FS)
    dut.start.value = 0
    dut.lane_select.value = sum(case["selected"] << case["lane"] for case in cases)
    dut.trimmed.value = sum(case["trimmed"] << (5 * case["lane"]) for case in cases)
    dut.word_error.value = 0
    await reset(dut.rst_n, dut.clk)
    cocotb.start_soon(drive_errors(dut, cases))

    # the case file against both rules, so that it stays a test of the rule
    for case in cases:
        if case["selected"]:
            assert centred_choice(case) == (case["expected_hyst"], bool(case["expected_fail"])), \
                f"lane {case['lane']}: case file disagrees with the centring rule"
    differ = [case["lane"] for case in cases if case["selected"] and widest_choice(case) != case["expected_hyst"]]
    assert {0, 1, 11, 15} <= set(differ), f"the widest range picks the expected code on lanes {differ}"

    for attempt in range(2):
        cycles, points = await sweep(dut)

        # each lane probes its trimmed point, then exactly the bisection's codes, five on each side, unless no
        # lane holds its trimmed point
        expected_points = 0
        misses = {}
        for code in range(CODES):
            rows = [trims for hyst, trims in points if hyst == code]
            searches = {case["lane"]: bisection(case["clean"][code], case["trimmed"]) for case in cases
                        if case["selected"]}
            searched = any(search[2] is not None for search in searches.values())
            count = MOST_POINTS if searched else 1
            expected_points += count
            assert len(rows) == count, f"code {code}: {len(rows)} points, {count} expected"
            for case in cases:
                lane = case["lane"]
                unsearched = ([case["trimmed"]] * STEPS, [case["trimmed"]] * STEPS, None)
                below, above, _ = searches.get(lane, unsearched)
                wanted = ([case["trimmed"]] + below + above)[:count]
                probed = [row[lane] for row in rows]
                if probed != wanted:
                    misses[(code, lane)] = (probed, wanted)
        assert not misses, f"sweep {attempt}: probed and bisection's codes by (code, lane): {misses}"
        assert cycles <= expected_points * POINT_CYCLES + 4 * CODES + 2, f"{cycles} cycles"

        hyst = int(dut.hyst.value)
        fail = int(dut.fail.value)
        misses = {}
        for case in cases:
            lane = case["lane"]
            found = (hyst >> (2 * lane) & 3, fail >> lane & 1)
            if found != (case["expected_hyst"], case["expected_fail"]):
                misses[lane] = found
        assert not misses, f"sweep {attempt}: (hyst, fail) by lane: {misses}"
