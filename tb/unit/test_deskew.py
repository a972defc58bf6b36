import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from clocks import CLK_FS, reset, start_clock

LANES = 16
SETTLE = 10
POINT = SETTLE + 16
PROBES = 8


class Lanes:
    """Error flags from each lane's delay code, seen a fixed number of word cycles later."""

    def __init__(self, dut, clean, latency):
        self.dut = dut
        self.clean = clean          # lane -> (half -> set of error-free codes)
        self.latency = latency
        self.history = []
        self.jumps = []
        self.cycles = 0

    async def run(self):
        dut = self.dut
        previous = None
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            delay = int(dut.delay.value)
            half = int(dut.half.value)
            codes = [(delay >> (6 * lane)) & 63 for lane in range(LANES)]
            if previous is not None:
                self.jumps += [lane for lane in range(LANES) if abs(codes[lane] - previous[lane]) > 1]
            previous = codes
            self.history.append([(codes[lane], (half >> lane) & 1) for lane in range(LANES)])
            flags = 0
            if len(self.history) > self.latency:
                seen = self.history[-1 - self.latency]
                for lane in range(LANES):
                    code, lane_half = seen[lane]
                    if code not in self.clean.get(lane, {}).get(lane_half, set()):
                        flags |= 1 << lane
            await Timer(1, unit="fs")
            dut.word_error.value = flags
            self.cycles += 1


async def start(dut, lanes, mode="full", select=(1 << LANES) - 1):
    if not lanes.history:
        cocotb.start_soon(lanes.run())
        await RisingEdge(dut.clk)
    dut.lane_select.value = select
    getattr(dut, "start_" + mode).value = 1
    await RisingEdge(dut.clk)
    getattr(dut, "start_" + mode).value = 0
    begin = lanes.cycles
    while True:
        await RisingEdge(dut.clk)
        await ReadOnly()
        if int(dut.done.value):
            break
        await Timer(1, unit="fs")
        assert lanes.cycles - begin < 5000, "deskew did not finish"
    codes = [(int(dut.delay.value) >> (6 * lane)) & 63 for lane in range(LANES)]
    halves = [(int(dut.half.value) >> lane) & 1 for lane in range(LANES)]
    await Timer(1, unit="fs")
    return codes, halves, lanes.cycles - begin


async def prepare(dut):
    start_clock(dut.clk, CLK_FS)
    dut.start_full.value = 0
    dut.start_retrain.value = 0
    dut.start_probe.value = 0
    dut.start_recentre.value = 0
    dut.lane_select.value = 0
    dut.word_error.value = 0
    await reset(dut.rst_n, dut.clk)


def runs(*ranges):
    return {code for low, high in ranges for code in range(low, high + 1)}


@cocotb.test()
@cocotb.parametrize(latency=[4, 8, 10, 11])
async def errors_of_the_previous_code_are_never_charged(dut, latency):
    # error-free codes 20 to 35, an even width, so that a run shortened at its start by one code
    # moves the centre from 27 to 28
    await prepare(dut)
    lanes = Lanes(dut, {lane: {0: runs((20, 35))} for lane in range(LANES)}, latency)
    codes, halves, cycles = await start(dut, lanes)
    expected = 27 if latency <= SETTLE else 28
    assert codes == [expected] * LANES, f"latency {latency}: {codes}"
    assert not lanes.jumps
    assert cycles <= 64 * POINT + 64 + 4, cycles


@cocotb.test()
async def widest_run_clear_of_both_ends_and_half(dut):
    await prepare(dut)
    clean = {
        0: {0: runs((0, 30), (40, 50))},            # the wider run holds code 0
        1: {0: runs((3, 10), (30, 63))},             # the wider run holds code 63
        2: {0: runs((5, 12), (20, 33), (50, 60))},   # widest of three
        3: {0: runs((0, 20), (44, 63)), 1: runs((12, 40))},   # only with half
        4: {0: set(), 1: set()},                     # stuck lane
    }
    for lane in range(5, LANES):
        clean[lane] = {0: runs((8, 22), (32, 46))}
    lanes = Lanes(dut, clean, 8)
    codes, halves, cycles = await start(dut, lanes)
    assert codes[0] == 45 and halves[0] == 0
    assert codes[1] == 6 and halves[1] == 0
    assert codes[2] == 26 and halves[2] == 0
    assert codes[3] == 26 and halves[3] == 1
    assert int(dut.fail.value) == 1 << 4
    assert codes[5:] == [15] * (LANES - 5)
    assert not lanes.jumps
    assert cycles <= 2 * 64 * POINT + 2 * 64 + 4, cycles


@cocotb.test()
async def retrain_walks_to_the_centre_of_the_run_it_is_in(dut):
    await prepare(dut)
    lanes = Lanes(dut, {lane: {0: runs((10, 25), (40, 55))} for lane in range(LANES)}, 8)
    codes, _, _ = await start(dut, lanes)
    assert codes == [17] * LANES

    # drift: the runs move down by 4 codes on lanes 0 to 7 and up by 3 on the others; lane 15's
    # run now reaches code 0, which stops it for a full deskew
    moved = {lane: {0: runs((6, 21), (36, 51)) if lane < 8 else runs((13, 28), (43, 58))} for lane in range(LANES)}
    moved[15] = {0: runs((0, 20), (40, 55))}
    lanes.clean = moved
    codes, _, cycles = await start(dut, lanes, "retrain")
    assert codes[:8] == [13] * 8, codes
    assert codes[8:15] == [20] * 7, codes
    assert int(dut.range_end.value) == 1 << 15
    assert not lanes.jumps


def probed_runs(dut):
    low, high = int(dut.probe_low.value), int(dut.probe_high.value)
    return [((low >> (6 * lane)) & 63, (high >> (6 * lane)) & 63) for lane in range(LANES)]


@cocotb.test()
async def probes_find_the_edges_near_those_of_the_sweep(dut):
    # the full sweep finds codes 20 to 40 on every lane but lane 9, which finds 3 to 25
    await prepare(dut)
    swept = {lane: {0: runs((20, 40))} for lane in range(LANES)}
    swept[9] = {0: runs((3, 25))}
    lanes = Lanes(dut, swept, 8)
    codes, _, _ = await start(dut, lanes)
    assert codes == [30] * 9 + [14] + [30] * 6, codes

    # then the runs move: down by 3 (lane 4), up by 3 at the low end and 4 at the high end (lane 5), narrower
    # (lane 6), a high end 12 codes out, past the probes' reach (lane 7), the current code in error (lane 8),
    # and a run that reaches code 0 (lane 9)
    moved = dict(swept)
    moved[4] = {0: runs((17, 37))}
    moved[5] = {0: runs((23, 44))}
    moved[6] = {0: runs((21, 39))}
    moved[7] = {0: runs((6, 18), (26, 52))}
    moved[8] = {0: runs((0, 10), (40, 60))}
    moved[9] = {0: runs((0, 25))}
    lanes.clean = moved
    wanted = {lane: (20, 40) for lane in range(LANES)}
    wanted.update({4: (17, 37), 5: (23, 44), 6: (21, 39)})

    codes, _, cycles = await start(dut, lanes, "probe")
    found = probed_runs(dut)
    lost = int(dut.probe_lost.value)
    assert codes == [30] * 9 + [14] + [30] * 6, f"a probe walks back to the code it started from: {codes}"
    assert lost == 1 << 7 | 1 << 8, f"lost lanes {lost:016b}"
    misses = {lane: found[lane] for lane in wanted if lane not in (7, 8, 9) and found[lane] != wanted[lane]}
    assert not misses, f"runs found by lane: {misses}"
    assert found[9] == (1, 25), found[9]
    assert int(dut.range_end.value) == 0
    assert cycles <= 2 * (PROBES + 1) * POINT + 4 * 64, cycles

    # lane 9's run reaches code 0, so half is toggled and the run probed again around codes 24 to 46, where
    # this lane has none: it stays at that run's centre with half on, for the full deskew
    codes, halves, _ = await start(dut, lanes, "recentre")
    centres = [30] * 9 + [35] + [30] * 6
    centres[4], centres[5], centres[6] = 27, 33, 30
    assert codes == centres, codes
    assert halves == [0] * 9 + [1] + [0] * 6, halves
    assert int(dut.range_end.value) == 1 << 7 | 1 << 8 | 1 << 9, f"range ends {int(dut.range_end.value):016b}"
    assert not lanes.jumps


@cocotb.test()
async def recentring_at_a_range_end_toggles_half(dut):
    # the sweep finds codes 25 to 56 with half off, and lane 2 finds no run clear of both ends but 8 to 43 with
    # half on
    await prepare(dut)
    swept = {lane: {0: runs((25, 56))} for lane in range(LANES)}
    swept[2] = {0: runs((0, 20), (44, 63)), 1: runs((8, 43))}
    lanes = Lanes(dut, swept, 8)
    codes, halves, _ = await start(dut, lanes)
    assert codes == [40] * 2 + [25] + [40] * 13 and halves == [0] * 2 + [1] + [0] * 13, (codes, halves)

    # The runs then reach a range end. Lane 0: 28 to 63, and 7 to 38 with half on, exactly 21 codes down. Lane 1:
    # 30 to 63, and 5 to 36 with half on, 25 codes down. Lane 2: 0 to 36 with half on, and 20 to 56 with half off,
    # 20 codes up. Lane 3 has no run with half on, and lane 4's low edge, 22, would move to code 1.
    moved = dict(swept)
    moved[0] = {0: runs((28, 63)), 1: runs((7, 38))}
    moved[1] = {0: runs((30, 63)), 1: runs((5, 36))}
    moved[2] = {0: runs((20, 56)), 1: runs((0, 36))}
    moved[3] = {0: runs((28, 63)), 1: set()}
    moved[4] = {0: runs((22, 63)), 1: runs((1, 40))}
    lanes.clean = moved
    codes, halves, cycles = await start(dut, lanes, "recentre")
    found = probed_runs(dut)
    assert found[:3] == [(7, 38), (5, 36), (20, 56)], found[:3]
    assert codes[:3] == [22, 20, 38] and halves[:3] == [1, 1, 0], (codes[:3], halves[:3])
    assert codes[5:] == [40] * (LANES - 5) and halves[5:] == [0] * (LANES - 5), (codes, halves)
    assert int(dut.range_end.value) == 1 << 3 | 1 << 4, f"range ends {int(dut.range_end.value):016b}"
    assert halves[3:5] == [1, 0], "lane 3 toggles half and loses its run, lane 4 keeps half off"
    assert not lanes.jumps
    # two rounds of probes of at most PROBES + 1 points a side, and the walks between them
    assert cycles <= 4 * (PROBES + 1) * POINT + 6 * 64, cycles
