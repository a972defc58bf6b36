import numpy as np

from harness import DATA_LANES, LANES, SliceBench, read_int, record

# REGISTER MAP
CONTROL = 0x000         # start, retrain request, prbs15, clear errors, retrain enable (bits 0 to 4)
LANE_ENABLE = 0x004
STATUS = 0x008
LANE_STATUS = 0x00C     # trained lanes in ready (15:0), failed lanes (31:16)
CALIBRATION_FAIL = 0x010
TRAINING_FAIL = 0x014   # deskew (15:0), hysteresis (31:16)
ALIGNMENT_FAIL = 0x018  # alignment (15:0), check (31:16)
RETRAIN_INTERVAL = 0x01C
SLEW_TARGET = 0x020
SCAN = 0x024
RX_STARTED = 0x028
CODES = 0x100           # one word a lane, the clock lane last
ERROR_COUNT = 0x200
SCAN_RESULT = 0x300     # one word a trim code

START = 1 << 0
RETRAIN = 1 << 1
PRBS15 = 1 << 2
CLEAR_ERRORS = 1 << 3
RETRAIN_ENABLE = 1 << 4

# SEQUENCER STATES
IDLE, CALIBRATE, CLOCK, PREAMBLE, PRBS, DESKEW, SLEW, HYSTERESIS, RECENTRE, FULL_DESKEW, ALIGN, CHECK, READY, \
    RETRAIN_HYSTERESIS, RETRAIN_DESKEW, SCANNING, TIMEOUT = range(17)
STATE_NAMES = ("idle", "calibrate", "clock", "preamble", "prbs", "deskew", "slew", "hysteresis", "recentre",
               "full_deskew", "align", "check", "ready", "retrain_hysteresis", "retrain_deskew", "scan", "timeout")

ALL_DATA = (1 << DATA_LANES) - 1


def bits(word, count=DATA_LANES):
    return [lane for lane in range(count) if word >> lane & 1]


def decode_status(word):
    return {"state": word & 0x1F, "ready": word >> 8 & 1, "timed_out": word >> 9 & 1,
            "timeout_state": word >> 10 & 0x1F, "clock_failed": word >> 15 & 1, "latency": word >> 16 & 0x1F,
            "poly": word >> 22 & 1, "engine_busy": word >> 31 & 1}


def decode_codes(word):
    return {"trim": word & 0x1F, "hyst": word >> 8 & 3, "delay": word >> 16 & 0x3F, "half": word >> 24 & 1,
            "slew": word >> 28 & 3, "override": word >> 31 & 1}


def decode_scan_row(word):
    if not word >> 16 & 1:
        return None
    return word & 0x3F, word >> 8 & 0x3F


def load_model(corner="typical", seed=1, path=None):
    """The model at a corner of model/parameters.toml, or of another file of the same layout."""
    from model import SliceModel, load_parameters
    parameters = load_parameters(corner) if path is None else load_parameters(corner, path)
    return SliceModel(parameters, seed=seed)


class Slice(SliceBench):
    """The bench with the slice's own flows: bring-up, status, codes, counters and the scan."""

    def __init__(self, dut, model):
        super().__init__(dut, model)
        self.state_log = []                 # (word cycle, state) at every change, from the sequencer itself
        self._state_handle = dut.dut.bring_up.state
        self._last_state = None
        self.mode = RETRAIN_ENABLE          # standing bits of the control register
        self.observers.append(Slice._watch_state)

    def _watch_state(self, tx_word, rx_bytes):
        if self.cycle & 1:
            return
        state = read_int(self._state_handle)
        if state != self._last_state:
            self._last_state = state
            self.state_log.append((self.cycle // 2, state))

    @property
    def word_cycle(self):
        return self.cycle // 2

    def entered(self, state):
        """Word cycle at which the sequencer last entered a state, or None."""
        found = [cycle for cycle, logged in self.state_log if logged == state]
        return found[-1] if found else None

    # REGISTERS
    async def status(self):
        return decode_status(await self.apb_read(STATUS))

    async def codes(self, lane):
        return decode_codes(await self.apb_read(CODES + 4 * lane))

    async def all_codes(self):
        return [await self.codes(lane) for lane in range(LANES)]

    async def lane_status(self):
        word = await self.apb_read(LANE_STATUS)
        return word & ALL_DATA, word >> 16

    async def error_counts(self):
        return [await self.apb_read(ERROR_COUNT + 4 * lane) for lane in range(DATA_LANES)]

    async def control(self, value=0):
        """Writes the control register: the standing mode bits plus the one-cycle requests in value."""
        await self.apb_write(CONTROL, self.mode | value)

    # FLOWS
    async def wait_state(self, states, limit, poll=16):
        """Word cycles until the sequencer enters one of the states, or is in one; fails past limit word cycles.
        The state log is read as well, so a state held for a single word cycle is not missed."""
        states = {states} if isinstance(states, int) else set(states)
        begun = self.word_cycle
        logged = len(self.state_log)
        while self.word_cycle - begun < limit:
            await self.word_cycles(poll)
            entered = [cycle for cycle, state in self.state_log[logged:] if state in states]
            if entered or read_int(self._state_handle) in states:
                return self.word_cycle - begun
        names = ", ".join(STATE_NAMES[state] for state in sorted(states))
        recent = " ".join(f"{STATE_NAMES[state]}@{cycle}" for cycle, state in self.state_log[-12:])
        raise AssertionError(f"sequencer not in {names} after {limit} word cycles, "
                             f"in {STATE_NAMES[read_int(self._state_handle)]}; last states {recent}")

    async def bring_up(self, limit=40000):
        """Reset, start and wait for ready or a time-out; returns the word cycles from start."""
        self.state_log = []
        self._last_state = None
        await self.reset()
        await self.control(START)
        started = self.word_cycle
        await self.wait_state((READY, TIMEOUT), limit)
        return self.word_cycle - started

    def training_figures(self):
        """Training cycles, from the start of calibration to the end of the last deskew step (the re-centring after
        the selects, or the full deskew that follows it), and the whole bring-up to ready, from the sequencer's own
        state changes."""
        start = self.entered(CALIBRATE)
        ready = self.entered(READY)
        aligned = [cycle for cycle, state in self.state_log if state == ALIGN and start is not None and cycle > start]
        if start is None or ready is None or not aligned:
            raise AssertionError(f"bring-up incomplete: {self.state_names()}")
        return {"training_cycles": aligned[0] - start, "bringup_cycles": ready - start}

    def state_names(self):
        return " ".join(f"{STATE_NAMES[state]}@{cycle}" for cycle, state in self.state_log)

    async def measure_errors(self, word_cycles):
        """Clear every error counter, run, and read them back."""
        await self.control(CLEAR_ERRORS)
        await self.word_cycles(word_cycles)
        return await self.error_counts()


# WORDS DELIVERED
async def delivered_words(bench, word_cycles):
    """Each lane's aligned word and the TX generator's word, every word cycle, read from inside slice_logic."""
    from cocotb.triggers import FallingEdge, ReadOnly
    device = bench.dut.dut
    lanes = [device.receive[lane].gearbox.aligned for lane in range(DATA_LANES)]
    tx_words, rx_words = [], []
    for _ in range(word_cycles):
        await FallingEdge(bench.dut.clk)
        await ReadOnly()
        tx_words.append(read_int(device.tx_word))
        rx_words.append([read_int(handle) for handle in lanes])
    bench.check()
    return tx_words, rx_words


def word_latency(tx_words, rx_words, lanes=range(DATA_LANES), longest=48):
    """The one latency in words at which every lane in lanes delivers the TX words, or None."""
    count = len(tx_words)
    for latency in range(longest):
        if latency >= count - 16:
            break
        if all(rx_words[cycle][lane] == tx_words[cycle - latency]
               for cycle in range(latency, count) for lane in lanes):
            return latency
    return None


def case_seed(name):
    """The model's seed of a case: fixed, and different between cases."""
    return sum((index + 1) * ord(letter) for index, letter in enumerate(name)) % 10007


__all__ = ["Slice", "load_model", "record", "case_seed", "bits", "np"]
