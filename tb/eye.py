import copy

import numpy as np

DATA_LANES = 16
CODES = 64


# RUNS OF ERROR-FREE CODES
def error_free_runs(clean):
    """(first, last) of every run of True codes, in code order."""
    runs = []
    start = None
    for code, good in enumerate(clean):
        if good and start is None:
            start = code
        if not good and start is not None:
            runs.append((start, code - 1))
            start = None
    if start is not None:
        runs.append((start, len(clean) - 1))
    return runs


def run_containing(clean, code):
    for first, last in error_free_runs(clean):
        if first <= code <= last:
            return first, last
    return None


def touches_an_end(run, codes=CODES):
    return run[0] == 0 or run[1] == codes - 1


# LANES IN STEP
def byte_lags(reference, other, lags=range(5)):
    """The lags in bytes at which other repeats reference over their common cycles: other[c] == reference[c - lag].
    Both are the bytes one lane sent, one a 1.5 GHz cycle; a lane one word late repeats its reference at lag 2."""
    reference = np.asarray(reference)
    other = np.asarray(other)
    lags = list(lags)
    if reference.ndim != 1 or reference.shape != other.shape:
        raise ValueError("byte_lags: two byte sequences of one length are needed")
    if not lags or min(lags) < 0 or len(reference) < 4 * (max(lags) + 1):
        raise ValueError(f"byte_lags: {len(reference)} bytes are too few for lags up to {max(lags, default=None)}")
    if np.any((reference < 0) | (reference > 255)) or np.any((other < 0) | (other > 255)):
        raise ValueError("byte_lags: a value is no byte")
    longest = max(lags)
    return [lag for lag in lags
            if np.array_equal(other[longest:], reference[longest - lag:len(reference) - lag])]


# PRBS7 ON THE MODEL
def prbs7_bits(count, state=0x7F):
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits


def best_match_errors(sent, received, latencies):
    """Fewest mismatches of the received bits against the sent ones at any latency in bits."""
    best = None
    for latency in latencies:
        if latency > len(sent) - len(received):
            continue
        count = int(np.count_nonzero(sent[len(sent) - len(received) - latency:len(sent) - latency] != received))
        best = count if best is None else min(best, count)
    if best is None:
        raise ValueError("no latency fits the sent bits")
    return best


def model_eye(model, controls, clock_byte, codes=range(CODES), half=None, settle_cycles=8, count_cycles=24,
              max_latency_bits=96, warmup_cycles=0):
    """Error-free delay codes of every data lane on a copy of the model, PRBS7 on each lane.

    Each code is measured after settle_cycles 1.5 GHz cycles, over count_cycles cycles. The model itself is
    left untouched.
    """
    trial = copy.deepcopy(model)
    controls = {name: np.array(value, copy=True) for name, value in controls.items()}
    if half is not None:
        controls["half"][:] = half
    cycles = settle_cycles + count_cycles
    history_cycles = cycles + max_latency_bits // 8 + 2
    clean = np.zeros((DATA_LANES, CODES), dtype=bool)
    period = prbs7_bits(127)
    streams = np.tile(period, 8 * (history_cycles + 127) // 127 + 8)
    starts = [(lane * 37) % 127 for lane in range(DATA_LANES)]
    position = 0
    for _ in range(warmup_cycles):
        trial.step([0] * DATA_LANES + [clock_byte], controls)
    for code in codes:
        controls["delay"][:] = code
        sent = np.empty((DATA_LANES, 8 * history_cycles), dtype=np.uint8)
        received = np.empty((DATA_LANES, 8 * count_cycles), dtype=np.uint8)
        for cycle in range(history_cycles):
            tx_bytes = []
            for lane in range(DATA_LANES):
                start = (starts[lane] + position) % 127
                bits = streams[start:start + 8]
                sent[lane, 8 * cycle:8 * cycle + 8] = bits
                tx_bytes.append(int(np.packbits(bits, bitorder="little")[0]))
            tx_bytes.append(clock_byte)
            position += 8
            rx = trial.step(tx_bytes, controls)
            slot = cycle - (history_cycles - count_cycles)
            if slot >= 0:
                received[:, 8 * slot:8 * slot + 8] = np.unpackbits(
                    np.asarray(rx, dtype=np.uint8)[:, None], axis=1, bitorder="little")
        for lane in range(DATA_LANES):
            errors = best_match_errors(sent[lane], received[lane], range(max_latency_bits + 1))
            clean[lane, code] = errors == 0
    return clean


# PULSE AND RESIDUE BY PEAK DISTORTION
UI_PS = 1e12 / 12e9
TAIL_SLOTS = 8


def cursors_mv(times_ps, millivolts, tail_slots=TAIL_SLOTS):
    """The pulse at one UI before its peak, the peak, and tail_slots UIs after it."""
    times_ps = np.asarray(times_ps, dtype=float)
    millivolts = np.asarray(millivolts, dtype=float)
    if times_ps.ndim != 1 or times_ps.shape != millivolts.shape or len(times_ps) < 3:
        raise ValueError("a pulse needs matching time and voltage vectors")
    if np.any(np.diff(times_ps) <= 0):
        raise ValueError("pulse times must rise")
    peak = times_ps[int(np.argmax(millivolts))]
    return np.interp(peak + UI_PS * np.arange(-1, tail_slots + 1), times_ps, millivolts, left=0.0, right=0.0)


def pulse_and_residue(cursors):
    """(weakest pulse, largest residue against the held state), in the cursors' unit.

    Transitions alternate in sign. A pulse arrives after earlier transitions whose tails work against it, and
    between pulses the tails of earlier transitions work against the state that the last one set. The
    precursor of the next transition is charged against both.
    """
    cursors = np.asarray(cursors, dtype=float)
    if cursors.ndim != 1 or len(cursors) < 3:
        raise ValueError("cursors: the precursor, the peak and at least one tail slot")
    precursor, peak, tails = abs(cursors[0]), cursors[1], cursors[2:]
    strongest = 0.0   # earlier tails with the sign of the newest earlier transition
    against = 0.0
    for mask in range(1, 1 << len(tails)):
        slots = [slot for slot in range(len(tails)) if mask >> slot & 1]
        total = sum(tails[slot] * (1 if index % 2 == 0 else -1) for index, slot in enumerate(slots))
        strongest = max(strongest, total)
        against = max(against, -total)
    return peak - strongest - precursor, against + precursor
