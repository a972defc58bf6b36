import cocotb
import numpy as np

from harness import DATA_LANES, read_int
from slice import PRBS15, READY, RETRAIN, Slice, case_seed, load_model, record
from test_training import trained_without_errors

SPACING = 40  # word cycles between two injected errors of a lane
SEED_LANE = 5
SEED_ATTEMPTS = 24
FIRST_ADVANCE = 11  # tx_clk15 cycles from an injection to its byte at the checker, a guess the first attempt corrects


def next_prbs15(word):
    """The 16 bits that follow a word under b[n] = b[n-15] ^ b[n-14], bit 0 the oldest."""
    bits = [(word >> i) & 1 for i in range(16)]
    for n in range(16, 32):
        bits.append(bits[n - 15] ^ bits[n - 14])
    return sum(bit << i for i, bit in enumerate(bits[16:]))


@cocotb.test()
async def prbs15_injected_errors(dut):
    """PRBS15 against the TX seed: lane k takes k + 1 single-bit errors, each counted exactly once."""
    model = load_model(seed=case_seed("prbs15_injected_errors"))
    bench = Slice(dut, model)
    bench.set_rx_phase_ps([67 * lane for lane in range(DATA_LANES)])
    await bench.bring_up()
    bench.mode |= PRBS15
    await bench.control()
    await bench.wait_state(READY, 400, poll=1)
    status = await bench.status()
    assert status["poly"] == 1, f"checker not on PRBS15: {status}"
    await trained_without_errors(bench)

    wanted = np.arange(1, DATA_LANES + 1)
    injected = np.zeros(DATA_LANES, dtype=int)
    start = {}

    def inject(bench_, tx_word, rx_bytes):
        if bench_.cycle & 1:
            return
        cycle = bench_.word_cycle - start.setdefault("cycle", bench_.word_cycle)
        lane = (cycle % SPACING) // 2
        if cycle % 2 == 0 and lane < DATA_LANES and injected[lane] < wanted[lane]:
            model.inject_errors(lane, 1)
            injected[lane] += 1

    already = model.errors_injected.copy()
    from slice import CLEAR_ERRORS
    await bench.control(CLEAR_ERRORS)
    bench.observers.append(inject)
    await bench.word_cycles(SPACING * (DATA_LANES + 2) + 200)
    bench.observers.remove(inject)
    counted = np.array(await bench.error_counts())
    made = model.errors_injected - already
    record(injected=[int(value) for value in made], counted=[int(value) for value in counted])
    assert (made == wanted).all(), f"the model injected {list(made)}"
    assert (counted == made).all(), f"counted {list(counted)} against injected {list(made)}"


class SeedWatch:
    """One lane's checker every word cycle (its data, the seed request, its flag and the errors it charges), and one
    injected error at a chosen tx_clk15 cycle."""

    def __init__(self, bench, lane):
        device = bench.dut.dut
        checker = device.receive[lane].lane_checker
        self.lane = lane
        self.handles = (checker.data, device.seed, checker.word_error, checker.errors)
        self.words = {}
        self.seeds = []
        self.inject_at = None
        self.injected = []

    def __call__(self, bench, tx_word, rx_bytes):
        if bench.cycle == self.inject_at:
            bench.model.inject_errors(self.lane, 1)
            self.injected.append(bench.cycle)
        if bench.cycle & 1:
            return
        values = tuple(read_int(handle) for handle in self.handles)
        self.words[bench.word_cycle] = values
        if values[1]:
            self.seeds.append(bench.word_cycle)


def landing(watch, start, end):
    """The first word from start whose data breaks the PRBS15 sequence of the word before, and the bits it breaks."""
    for word in range(start, end):
        broken = watch.words[word][0] ^ next_prbs15(watch.words[word - 1][0])
        if broken:
            return word, broken
    return None, 0


@cocotb.test()
async def prbs15_seed_word_error(dut):
    """A retrain on PRBS15 with one bit error in the word that seeds a lane's checker: the checker seeds again, and
    up to the next seed it charges only the seed word, the error's footprint in the next word and the word that
    seeds again."""
    model = load_model(seed=case_seed("prbs15_seed_word_error"))
    bench = Slice(dut, model)
    bench.set_rx_phase_ps([53 * lane for lane in range(DATA_LANES)])
    bench.mode |= PRBS15
    await bench.bring_up()
    status = await bench.status()
    assert status["state"] == READY and status["poly"] == 1, f"not ready on PRBS15: {bench.state_names()}"

    watch = SeedWatch(bench, SEED_LANE)
    bench.observers.append(watch)
    await bench.control(RETRAIN)

    # Two seeds give the period of the points and the next seed is aimed at, in the later byte of its word, which
    # PRBS15 reads into the state. Each attempt measures where its error landed and corrects how far ahead it injects.
    advance = FIRST_ADVANCE
    hit = None
    for attempt in range(1, SEED_ATTEMPTS + 1):
        known = len(watch.seeds)
        waited = 0
        while len(watch.seeds) < known + 2:
            await bench.word_cycles(1)
            waited += 1
            assert waited < 400, f"no seed request for 400 word cycles: {bench.state_names()}"
        previous, last = watch.seeds[-2:]
        target = 2 * last - previous
        watch.inject_at = 2 * target + 1 - advance
        while bench.word_cycle < target + (last - previous) + 3:
            await bench.word_cycles(1)
        injected = watch.injected[-1] if watch.injected else None
        assert injected == watch.inject_at, f"attempt {attempt}: the injection at cycle {watch.inject_at} was missed"

        # an attempt whose point has errors of its own can't show where the injection landed
        word, broken = landing(watch, injected // 2, bench.word_cycle - 1)
        if word is None or bin(broken).count("1") != 1:
            continue
        bit = broken.bit_length() - 1
        advance = 2 * word + (bit >= 8) - injected
        following = [seed for seed in watch.seeds if seed > target]
        if word != target or target not in watch.seeds or not following or bit == 0:
            continue
        end = following[0]
        while bench.word_cycle < end + 2:
            await bench.word_cycles(1)
        corrected = watch.words[target][0] ^ broken
        clean = (watch.words[target + 1][0] == next_prbs15(corrected) and
                 all(watch.words[w][0] == next_prbs15(watch.words[w - 1][0]) for w in range(target + 2, end)))
        if clean:
            hit = (target, bit, end, corrected)
            break
    assert hit is not None, f"no clean seed word took the error in {SEED_ATTEMPTS} attempts"

    # Word w's flag is read a word cycle later.
    target, bit, end, corrected = hit
    footprint = bin(watch.words[target + 1][0] ^ next_prbs15(watch.words[target][0])).count("1")
    flagged = [w for w in range(target, end) if watch.words[w + 1][2]]
    counted = sum(watch.words[w][3] for w in range(target, end))
    record(attempts=attempt, seed_word_bit=bit, window_words=end - target, flagged_words=len(flagged),
           footprint_bits=footprint, counted=counted)
    assert flagged == [target, target + 1, target + 2], \
        f"flagged words {[w - target for w in flagged]} after the seed, of {end - target}"
    assert counted == footprint + 2, f"{counted} errors charged, against the seed, {footprint} and the new seed"
