import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.special import erfc, erfcinv

from .lane import (CLOCK, DATA_LANES, LANES, TRIM_CODES, UI_PS, calibrated_code, lane_trims, preamp_delay_ps,
                   trim_curves)
from .parameters import CURSORS, DELAY_CODES, HYSTERESIS_CODES, SLEW_CODES, SPACINGS, ParameterError

# BIT ERROR RATE
# Every lane is held to the target rate on its own and the worst lane is reported, so noise counts Q times
# its rms on each side and random jitter 2Q times its rms across the eye (Q times on each side).
TARGET_BER = 1e-12

# DRIFT BETWEEN RETRAINS
# The supply's slow component (regulation and IR drop with load) may move by 2 %, the range of the delay
# bench's supply decks, at any time between two retrains, so it counts in full whatever the interval. The die
# temperature is taken to slew at most 2 °C per ms (a load step in the chiplet beside it). Faster supply
# noise is left to the random jitter.
SUPPLY_CHANGE_PCT = 2.0
TEMPERATURE_SLEW_C_PER_MS = 2.0
DRIFT_SHARE_PS = 6.0  # the timing budget's share for drift at slow
# The drift sensitivities are fitted at delay code 32 with half low (model/fit.py, MIDDLE_CODE). The untracked
# path is a chain of CMOS stages, the RX spine and the delay line, whose delay is taken to scale as one with supply
# and temperature, so each lane is charged the fitted drift times its own path's delay over the fitted code's.
DRIFT_FIT_CODE = 32
WORD_CLOCK_HZ = 750e6
RETRAIN_REGISTER_MAX = 2**32 - 1

# THE LOGIC'S CHOICES MIMICKED
SLEW_TARGET_CODES = 10  # error-free offset range slew select wants, in trim codes (its reset value)
SLEW_SELECT_HYST = 1  # hysteresis code in force while slew select sweeps
RUN_Q = 2.7  # a delay run's edge is its first code with an error in 128 bits
CLOCK_HYST = 0  # the clock lane keeps the weakest code
CALIBRATION_NOISE_SIGMAS = 3.0

CHANNELS = {
    6: {"cursors": "pulse_cursors_mv", "edges": "edge_cursors_mv", "crosstalk": "crosstalk_cursors_mv",
        "latency": "pulse_latency_ps"},
    9: {"cursors": "cursors_9db_mv", "edges": "edge_cursors_9db_mv", "crosstalk": "crosstalk_9db_mv",
        "latency": "latency_9db_ps"},
}
SCALARS = ["trim_step_mv", "trim_mid_code", "switch_overdrive_mv", "aperture_ps", "data_path_ps",
           "duty_error_ps", "routing_skew_ps", "noise_mv_rms", "jitter_ps_rms", "cal_noise_mv_rms",
           "drift_supply_ps_per_pct", "drift_temperature_ps_per_c"]
ARRAYS = {"hysteresis_mv": (HYSTERESIS_CODES,), "delay_overdrive_mv": (None,), "delay_ps": (None,),
          "clock_path_ps": (2, DELAY_CODES), "spine_tap_ps": (DATA_LANES,), "tx_path_ps": (LANES,)}
CODE_LIMITS = {"trim": TRIM_CODES, "delay": DELAY_CODES, "half": 2, "hyst": HYSTERESIS_CODES, "slew": SLEW_CODES}


class BudgetError(ParameterError):
    pass


# INPUTS
def _checked(parameters, name, shape):
    if getattr(parameters, name, None) is None:
        raise BudgetError(f"parameters ({getattr(parameters, 'corner', '?')}): no field '{name}'")
    try:
        value = np.asarray(getattr(parameters, name), dtype=float)
    except (TypeError, ValueError):
        raise BudgetError(f"parameters: '{name}' is not numeric")
    if shape is None and value.ndim != 0:
        raise BudgetError(f"parameters: '{name}' must be a number, got shape {value.shape}")
    if shape is not None and (value.ndim != len(shape)
                              or any(want is not None and size != want for size, want in zip(value.shape, shape))):
        raise BudgetError(f"parameters: '{name}' has shape {value.shape}, expected {shape}")
    if not np.all(np.isfinite(value)):
        raise BudgetError(f"parameters: '{name}' is not finite")
    return float(value) if shape is None else value


def check_parameters(parameters, loss_db=6):
    """Every field the budget reads, present, finite and of the right shape; BudgetError otherwise."""
    if loss_db not in CHANNELS:
        raise BudgetError(f"loss_db {loss_db}: only {sorted(CHANNELS)} dB channels are fitted")
    channel = CHANNELS[loss_db]
    _checked(parameters, channel["cursors"], (SLEW_CODES, CURSORS))
    _checked(parameters, channel["edges"], (SLEW_CODES, SPACINGS - 1, CURSORS))
    _checked(parameters, channel["crosstalk"], (SLEW_CODES, CURSORS))
    _checked(parameters, channel["latency"], (SLEW_CODES,))
    for name in SCALARS:
        _checked(parameters, name, None)
    for name, shape in ARRAYS.items():
        _checked(parameters, name, shape)
    if len(parameters.delay_ps) != len(parameters.delay_overdrive_mv) or len(parameters.delay_ps) < 2:
        raise BudgetError("parameters: delay_ps and delay_overdrive_mv differ in length")


def check_codes(codes, lanes=DATA_LANES):
    """The logic's final codes: per-lane lists and the clock lane's trim, hyst and slew; BudgetError otherwise."""
    checked = {}
    try:
        for name, limit in CODE_LIMITS.items():
            checked[name] = np.asarray(codes[name])
            if checked[name].shape != (lanes,):
                raise BudgetError(f"codes: '{name}' must hold {lanes} lanes, got shape {checked[name].shape}")
        clock = {name: np.asarray(codes["clock"][name]) for name in ("trim", "hyst", "slew")}
    except (KeyError, TypeError) as error:
        raise BudgetError(f"codes: {error!r} missing")
    for name, value in list(checked.items()) + [(f"clock {name}", value) for name, value in clock.items()]:
        limit = CODE_LIMITS[name.split()[-1]]
        if value.dtype.kind not in "iu" or value.min() < 0 or value.max() >= limit:
            raise BudgetError(f"codes: '{name}' must be integers 0 to {limit - 1}")
    checked["clock"] = {name: int(value) for name, value in clock.items()}
    return checked


def edge_responses(parameters, loss_db=6):
    """Slew code x spacing x cursor: the fitted pulses of a transition 1 and 2 UI after the one before, then the
    lone transition's for 3 UI and more."""
    check_parameters(parameters, loss_db)
    names = CHANNELS[loss_db]
    lone = np.asarray(getattr(parameters, names["cursors"]), dtype=float)
    return np.concatenate([np.asarray(getattr(parameters, names["edges"]), dtype=float), lone[:, None, :]], axis=1)


# Q AT A BIT ERROR RATE
def q_at(ber):
    """The Gaussian Q whose one-sided tail is ber: Q(1e-12) = 7.03."""
    if not 0 < ber < 0.5:
        raise ValueError(f"bit error rate {ber} outside (0, 0.5)")
    return math.sqrt(2) * float(erfcinv(2 * ber))


def ber_at(q):
    return 0.5 * erfc(np.asarray(q) / math.sqrt(2))


# PEAK DISTORTION
# A transition at bit k gives a pulse signed by its direction, and the pulse depends on the spacing d[k] from the
# transition before it, since the driver has not settled 1 or 2 UI after an edge. With e[d] the cursors of a
# transition d UI after the one before (the last row standing for every longer spacing) and the peak at cursor p,
# the pad at the peak of bit n is
#     v[n] = sum over k of (b[k] - b[k-1]) e[d[k]][n + p - k]
# A bit enters more than one term, so the bits can't be chosen one at a time. Every history is tried instead,
# over the cursors' span of transitions and, before the oldest of them, as many bits as its spacing needs.
@dataclass(frozen=True)
class PeakDistortion:
    worst_peak_mv: float  # smallest peak of a rising transition
    worst_pattern: tuple  # bits, oldest first, ending one bit after the transition
    best_peak_mv: float  # largest peak of a rising transition
    best_pattern: tuple
    residue_mv: float  # largest pad voltage against a held high level, at a bit with no transition
    residue_pattern: tuple


def _edges(edge_cursors_mv, peak_index):
    edges = np.asarray(edge_cursors_mv, dtype=float)
    if edges.ndim != 2 or edges.shape[0] != SPACINGS or edges.shape[1] < peak_index + 2 \
            or not np.all(np.isfinite(edges)):
        raise ValueError(f"edge cursors: expected {SPACINGS} rows of finite values from h(-{peak_index} UI) past the "
                         f"peak, one a spacing, got {edge_cursors_mv!r}")
    return edges


def pad_at_peak(edges, patterns):
    """v[n] of each pattern, a row of bits oldest first that ends with bit n + p: one bit for each transition in the
    cursors' span, and one for each row of edges before them."""
    spacings, cursors = edges.shape
    patterns = np.atleast_2d(patterns)
    if patterns.shape[1] != spacings + cursors:
        raise ValueError(f"patterns of {patterns.shape[1]} bits, {spacings + cursors} needed")
    pad = np.zeros(len(patterns))
    for position in range(spacings, spacings + cursors):
        transition = patterns[:, position] - patterns[:, position - 1]
        spacing = np.full(len(patterns), spacings)
        for gap in range(spacings - 1, 0, -1):
            spacing[patterns[:, position - gap] != patterns[:, position - gap - 1]] = gap
        pad += transition * edges[spacing - 1, spacings + cursors - 1 - position]
    return pad


def _histories(length):
    """Every pattern of length bits, oldest first, in counting order."""
    return (np.arange(2**length)[:, None] >> np.arange(length)[::-1]) & 1


def _extreme(pads, patterns, chosen, lowest):
    """The lowest (or highest) pad among the chosen patterns, and its pattern; the first in counting order on a
    tie."""
    index = np.flatnonzero(chosen)
    best = index[np.argmin(pads[index]) if lowest else np.argmax(pads[index])]
    return float(pads[best]), tuple(int(bit) for bit in patterns[best])


def peak_distortion(edge_cursors_mv, peak_index=1):
    """Worst and best peaks of a rising transition, and the worst residue against a held level, with their
    patterns, over every history of the edge responses (spacing x cursor, the peak at peak_index)."""
    edges = _edges(edge_cursors_mv, peak_index)
    patterns = _histories(edges.shape[0] + edges.shape[1])
    pads = pad_at_peak(edges, patterns)
    bit, before = patterns[:, -1 - peak_index], patterns[:, -2 - peak_index]
    rising, held = (bit == 1) & (before == 0), (bit == 1) & (before == 1)
    worst, worst_pattern = _extreme(pads, patterns, rising, lowest=True)
    best, best_pattern = _extreme(pads, patterns, rising, lowest=False)
    lowest_held, residue_pattern = _extreme(pads, patterns, held, lowest=True)
    # an all-ones history leaves no residue, so a negative one is rounding
    return PeakDistortion(worst, worst_pattern, best, best_pattern, max(-lowest_held, 0.0), residue_pattern)


def alternating_peak(edge_cursors_mv, peak_index=1):
    """Peak of a rising transition in 0101 (the clock lane), where every transition is 1 UI after the one
    before."""
    edges = _edges(edge_cursors_mv, peak_index)
    length = edges.shape[0] + edges.shape[1]
    pattern = (np.arange(length) - (length - 1 - peak_index) + 1) % 2
    return float(pad_at_peak(edges, pattern)[0])


# The neighbours' crosstalk is fitted from lone transitions only, so each neighbour bit is chosen on its own.
def _steps(cursors_mv, peak_index):
    cursors = np.asarray(cursors_mv, dtype=float)
    if cursors.ndim != 1 or len(cursors) < peak_index + 2 or not np.all(np.isfinite(cursors)):
        raise ValueError(f"cursors: expected finite values from h(-{peak_index} UI) past the peak, got {cursors_mv!r}")
    return np.diff(np.concatenate([[0.0], cursors, [0.0]]))


def worst_crosstalk(cursors_mv, peak_index=1):
    """Largest crosstalk from one neighbour at the victim's peak, either sign, and the neighbour's bits."""
    steps = _steps(cursors_mv, peak_index)
    high_bits, low_bits = (steps > 0).astype(int), (steps < 0).astype(int)
    high, low = float(steps @ high_bits), float(steps @ low_bits)
    high_pattern, low_pattern = tuple(high_bits[::-1].tolist()), tuple(low_bits[::-1].tolist())
    return (high, high_pattern) if high >= -low else (-low, low_pattern)


# OFFSET AND SKEW DRAWS
def lane_draws(parameters, seed, trims=False):
    """Offset (17 lanes) and routing skew (16 data lanes), drawn as the bit-level model draws them, so that the
    logic's codes found on the model fit; lanes 0 and 16 carry the transistor deck's own pre-amplifiers, and lane 0
    draws no routing skew. With trims, the lanes' trim curves and midpoint modes come too (lane_trims)."""
    draw = np.random.default_rng([seed, 0])
    offset_mv, curve_mv, mode_mv = lane_trims(parameters, draw)
    draw.integers(0, 2, LANES)  # the model's initial latch states
    routing_ps = draw.uniform(-parameters.routing_skew_ps, parameters.routing_skew_ps, DATA_LANES)
    routing_ps[0] = 0.0
    if trims:
        return offset_mv, routing_ps, curve_mv, mode_mv
    return offset_mv, routing_ps


def calibrated_trim(parameters, offset_mv, curve_mv=None):
    """The first trim code from 0 upward whose calibration threshold lies below zero, as offset calibration takes
    it; each lane on its own curve, or on the nominal cell's."""
    if curve_mv is None:
        curve_mv = trim_curves(parameters)[1][0]
    return calibrated_code(offset_mv, curve_mv)


# DRIFT AND RETRAINING
def _drift_sensitivities(parameters):
    return (abs(_checked(parameters, "drift_supply_ps_per_pct", None)),
            abs(_checked(parameters, "drift_temperature_ps_per_c", None)))


def drift_ps(parameters, interval_cycles, supply_change_pct=SUPPLY_CHANGE_PCT,
             temperature_slew_c_per_ms=TEMPERATURE_SLEW_C_PER_MS):
    """Movement of the untracked clock path over one retraining interval."""
    supply, temperature = _drift_sensitivities(parameters)
    interval_ms = interval_cycles / WORD_CLOCK_HZ * 1e3
    return supply * supply_change_pct + temperature * temperature_slew_c_per_ms * interval_ms


REGISTERS = Path(__file__).resolve().parent.parent / "rtl" / "registers.sv"
SLICE_LOGIC = Path(__file__).resolve().parent.parent / "rtl" / "slice_logic.sv"


def run_target_codes(logic=SLICE_LOGIC):
    """The error-free delay run that slew select wants, in delay codes, as the logic states it."""
    try:
        found = re.search(r"RUN_TARGET\s*=\s*6'd(\d+)", Path(logic).read_text())
    except OSError as error:
        raise BudgetError(f"{logic}: {error.strerror or error}")
    if not found:
        raise BudgetError(f"no RUN_TARGET in {logic}")
    return int(found.group(1))


def retrain_default_cycles(registers=REGISTERS):
    """The retraining interval that the register block resets to, which the drift term is charged over."""
    try:
        found = re.search(r"RETRAIN_INTERVAL\s*=\s*32'd(\d+)", Path(registers).read_text())
    except OSError as error:
        raise BudgetError(f"{registers}: {error.strerror or error}")
    if not found:
        raise BudgetError(f"no RETRAIN_INTERVAL reset value in {registers}")
    return int(found.group(1))


def lane_drift_ps(parameters, fitted_drift_ps, half, delay):
    """Drift of the untracked path at each lane's own half and delay code: the drift fitted at DRIFT_FIT_CODE with
    half low, scaled by the path's delay at the lane's codes over its delay at the fitted code."""
    path = _checked(parameters, "clock_path_ps", (2, DELAY_CODES))
    half, delay = np.asarray(half, dtype=int), np.asarray(delay, dtype=int)
    if np.any((half < 0) | (half > 1)) or np.any((delay < 0) | (delay >= DELAY_CODES)):
        raise BudgetError(f"drift: half {half!r} or delay {delay!r} outside the delay line's codes")
    fitted_path = path[0, DRIFT_FIT_CODE]
    if not fitted_path > 0:
        raise BudgetError(f"drift: the clock path at code {DRIFT_FIT_CODE} is {fitted_path} ps")
    return fitted_drift_ps * path[half, delay] / fitted_path


def retrain_interval_cycles(parameters, share_ps=DRIFT_SHARE_PS, supply_change_pct=SUPPLY_CHANGE_PCT,
                            temperature_slew_c_per_ms=TEMPERATURE_SLEW_C_PER_MS):
    """Longest interval in word cycles whose drift fits share_ps; 0 when the supply term alone exceeds it."""
    supply, temperature = _drift_sensitivities(parameters)
    supply_ps = supply * supply_change_pct
    if supply_ps >= share_ps:
        return 0
    rate_ps_per_cycle = temperature * temperature_slew_c_per_ms * 1e3 / WORD_CLOCK_HZ
    if rate_ps_per_cycle == 0:
        return RETRAIN_REGISTER_MAX
    return int(min(math.floor((share_ps - supply_ps) / rate_ps_per_cycle), RETRAIN_REGISTER_MAX))


# TIMING
def sampling_margin_ps(late_edge_ps, early_edge_ps, sampling_edges_ps, closing_ps):
    """(left, right) distances from the sampling edges to an eye that opens at late_edge_ps and closes at
    early_edge_ps one UI later, each less closing_ps; the eye is the copy that holds the edges' midpoint."""
    edges = np.asarray(sampling_edges_ps, dtype=float)
    width = UI_PS + early_edge_ps - late_edge_ps
    middle = (edges.min() + edges.max()) / 2
    copy = np.round((middle - late_edge_ps - width / 2) / UI_PS)
    opening = late_edge_ps + copy * UI_PS
    left = edges.min() - opening
    right = opening + width - edges.max()
    return float(left - closing_ps), float(right - closing_ps)


def _neighbour_crosstalk(crosstalk, slews, clock_slew):
    """Worst crosstalk at each data lane and at the clock lane from both neighbours, in the model's lane order
    (the clock lane beside lane 15); lane 0's outer neighbour belongs to the next slice and is taken at its
    worst slew code."""
    per_code = np.array([worst_crosstalk(crosstalk[code])[0] for code in range(SLEW_CODES)])
    order = np.concatenate([slews, [clock_slew]])
    below = np.concatenate([[per_code.max()], per_code[order[:-1]]])
    above = np.concatenate([per_code[order[1:]], [per_code.max()]])
    return below + above


def _eye_and_edges(parameters, channel, lane, slew, hyst, offset_mv, crosstalk_mv, routing_ps, clock):
    """Data edges (fastest, slowest) of one lane and its clock lane's sampling edges before the delay line."""
    def delay(overdrive):
        return float(preamp_delay_ps(parameters, overdrive))

    distortion = channel["distortion"][slew]
    hysteresis = parameters.hysteresis_mv[hyst]
    start = parameters.tx_path_ps[lane] + channel["latency"][slew] + parameters.data_path_ps
    slowest = start + delay(distortion.worst_peak_mv - hysteresis - abs(offset_mv) - crosstalk_mv)
    fastest = start + delay(distortion.best_peak_mv - hysteresis + abs(offset_mv) + crosstalk_mv)
    parts = {
        "isi_ps": delay(distortion.worst_peak_mv - hysteresis) - delay(distortion.best_peak_mv - hysteresis),
        "offset_ps": (delay(distortion.worst_peak_mv - hysteresis - abs(offset_mv))
                      - delay(distortion.best_peak_mv - hysteresis + abs(offset_mv))),
    }
    parts["offset_ps"] -= parts["isi_ps"]
    parts["crosstalk_ps"] = slowest - fastest - parts["isi_ps"] - parts["offset_ps"]

    clock_peak = channel["clock_peak"][clock["slew"]]
    clock_over = clock_peak - parameters.hysteresis_mv[clock["hyst"]]
    clock_start = (parameters.tx_path_ps[CLOCK] + channel["latency"][clock["slew"]]
                   + parameters.spine_tap_ps[DATA_LANES - 1 - lane] + routing_ps)
    aggressors = np.array([-1.0, 1.0]) * clock["crosstalk_mv"]
    rising = [delay(clock_over - clock["offset_mv"] + aggressor) for aggressor in aggressors]
    falling = [delay(clock_over + clock["offset_mv"] + aggressor) + parameters.duty_error_ps
               for aggressor in aggressors]
    sampling = clock_start + np.array(rising + falling)
    return fastest, slowest, sampling, parts


def _away_from_centre(parameters, edges, centre_ps):
    """Half x delay code 1 to 62: the distance of the sampling edges' midpoint from the eye centre, over copies of
    the eye one UI apart."""
    placed = edges[None, None, :] + parameters.clock_path_ps[:, 1:-1, None]
    middle = (placed.min(axis=2) + placed.max(axis=2)) / 2
    return np.abs((middle - centre_ps + UI_PS / 2) % UI_PS - UI_PS / 2)


def _centred_code(parameters, edges, centre_ps):
    """Ideal deskew: the delay code whose sampling edges' midpoint lies nearest the eye centre, on codes that
    clear both range ends, with half set only when no code without it comes within half a step. The line spans
    more than one UI, and of the eye copies whose centre a code meets within half a step, the earliest is taken,
    since its path is the shortest and drifts least."""
    away = _away_from_centre(parameters, edges, centre_ps)
    steps = np.abs(np.diff(parameters.clock_path_ps, axis=1)).max(axis=1)
    half = 0 if away[0].min() <= steps[0] / 2 else int(np.argmin(away.min(axis=1)))
    code = int(np.argmin(away[half]))
    near = np.flatnonzero(away[half] <= steps[half] / 2)
    if len(near):
        # the nearest code of the earliest copy: codes within half a step of one centre are at most two apart
        copy = near[near - near[0] <= 2]
        code = int(copy[np.argmin(away[half][copy])])
    return half, code + 1


def _centred_code_near(parameters, edges, centre_ps, half, delay):
    """The delay code, at the same half and on codes that clear both range ends, nearest the centre of the copy of
    the eye that the given code samples in. The line spans more than one UI, so another copy's centre may lie
    nearer in time but belongs to another code far away."""
    path = parameters.clock_path_ps[half]
    middle = (edges.min() + edges.max()) / 2 + path
    shift = (middle[delay] - centre_ps + UI_PS / 2) % UI_PS - UI_PS / 2
    return int(np.argmin(np.abs(middle[1:-1] - (middle[delay] - shift)))) + 1


# SLEW AND HYSTERESIS AS THE LOGIC PICKS THEM
def _offset_range_mv(parameters, distortion, hysteresis_mv, crosstalk_mv):
    """Width of the error-free offset range at one hysteresis code, both sides before offset and noise."""
    pulse = distortion.worst_peak_mv - hysteresis_mv - parameters.switch_overdrive_mv - crosstalk_mv
    hold = hysteresis_mv - distortion.residue_mv - crosstalk_mv
    return 2 * max(min(pulse, hold), 0.0)


def _delay_run_codes(parameters, channel, code, crosstalk_mv):
    """Error-free delay run of a lane with no offset at one slew code, the clock lane on the same code, as slew
    select measures it: the eye at the pre-amplifier output less the sampling edges' spread, the aperture and
    the random jitter out to a run's edge, in whole delay codes at half off."""
    clock = {"slew": code, "hyst": CLOCK_HYST, "offset_mv": 0.0, "crosstalk_mv": crosstalk_mv}
    fastest, slowest, sampling, _ = _eye_and_edges(parameters, channel, 0, code, SLEW_SELECT_HYST, 0.0,
                                                   crosstalk_mv, 0.0, clock)
    run_ps = (UI_PS + fastest - slowest - (sampling.max() - sampling.min()) - parameters.aperture_ps
              - 2 * RUN_Q * parameters.jitter_ps_rms)
    step_ps = float(np.mean(np.abs(np.diff(parameters.clock_path_ps[0]))))
    return max(int(math.floor(run_ps / step_ps)), 0)


def slew_choice(offset_codes, run_codes, offset_target=SLEW_TARGET_CODES, run_target=None):
    """Slew select's rule on each code's error-free offset range (trim codes) and delay run (delay codes): the
    code with the largest smaller excess over the two targets. Codes are taken from the slowest edge up, and a
    later code whose offset range meets its target also takes an equal score or an equal delay run."""
    run_target = run_target_codes() if run_target is None else run_target
    chosen = best_score = best_run = None
    for code, (offset, run) in enumerate(zip(offset_codes, run_codes)):
        score = min(offset - offset_target, run - run_target)
        meets = offset >= offset_target
        if chosen is None or score > best_score or (meets and (score == best_score or run == best_run)):
            chosen, best_score, best_run = code, score, run
    return chosen


def slew_figures(parameters, channel):
    """Each slew code's error-free offset range in trim codes and delay run in delay codes, as slew select sees
    them: hysteresis code 1 and both neighbours and the clock lane on the same code."""
    offsets, runs = [], []
    for code in range(SLEW_CODES):
        crosstalk = 2 * worst_crosstalk(channel["crosstalk"][code])[0]
        width = _offset_range_mv(parameters, channel["distortion"][code], parameters.hysteresis_mv[SLEW_SELECT_HYST],
                                 crosstalk)
        offsets.append(int(math.floor(width / parameters.trim_step_mv)))
        runs.append(_delay_run_codes(parameters, channel, code, crosstalk))
    return offsets, runs


def budget_slew(parameters, channel):
    """Slew select: both margins of every code, by the logic's rule (slew_choice)."""
    return slew_choice(*slew_figures(parameters, channel))


def budget_hysteresis(parameters, distortion, crosstalk_mv):
    """Hysteresis select: the code whose error-free offset range leaves the larger of its two sides about the
    trimmed point, the higher code on a tie."""
    ranges = [_offset_range_mv(parameters, distortion, hysteresis, crosstalk_mv)
              for hysteresis in parameters.hysteresis_mv]
    return len(ranges) - 1 - int(np.argmax(ranges[::-1]))


# BUDGET
def budget(parameters, codes=None, loss_db=6, lanes=DATA_LANES, seed=1, retrain_cycles=None, ber=TARGET_BER):
    """Voltage and timing budget of the slice at one corner, every term per lane and the worst lane.

    codes are the logic's final codes; without them the budget picks its own (calibration, slew and hysteresis
    select by the logic's rules, and the delay code nearest the eye centre). On the 9 dB channel the delay and
    half codes are always re-centred on that channel's eye.
    """
    check_parameters(parameters, loss_db)
    if not 1 <= lanes <= DATA_LANES:
        raise BudgetError(f"lanes {lanes}: 1 to {DATA_LANES}")
    q = q_at(ber)
    names = CHANNELS[loss_db]
    channel = {"crosstalk": np.asarray(getattr(parameters, names["crosstalk"]), dtype=float),
               "latency": np.asarray(getattr(parameters, names["latency"]), dtype=float)}
    edges = edge_responses(parameters, loss_db)
    channel["distortion"] = [peak_distortion(edges[code]) for code in range(SLEW_CODES)]
    channel["clock_peak"] = [alternating_peak(edges[code]) for code in range(SLEW_CODES)]
    offset_mv, routing_ps, curve_mv, mode_mv = lane_draws(parameters, seed, trims=True)
    data = np.arange(lanes)
    with_clock = np.concatenate([data, [CLOCK]])

    # codes
    own_codes = codes is None
    if own_codes:
        slew = np.full(lanes, budget_slew(parameters, channel))
        clock_slew = int(slew.max())
        trims = calibrated_trim(parameters, offset_mv, curve_mv)
        trim, clock_trim = trims[data], int(trims[CLOCK])
        crosstalk_mv = _neighbour_crosstalk(channel["crosstalk"], np.pad(slew, (0, DATA_LANES - lanes), mode="edge"),
                                            clock_slew)
        hyst = np.array([budget_hysteresis(parameters, channel["distortion"][slew[lane]], crosstalk_mv[lane])
                         for lane in data])
        clock = {"trim": clock_trim, "hyst": CLOCK_HYST, "slew": clock_slew}
        delay_codes, half = np.zeros(lanes, dtype=int), np.zeros(lanes, dtype=int)
    else:
        given = check_codes(codes, lanes)
        slew, trim, hyst = given["slew"], given["trim"], given["hyst"]
        delay_codes, half = given["delay"].copy(), given["half"].copy()
        clock = dict(given["clock"])
        crosstalk_mv = _neighbour_crosstalk(channel["crosstalk"], np.pad(slew, (0, DATA_LANES - lanes), mode="edge"),
                                            clock["slew"])
    recentre = own_codes or loss_db != 6

    # offset after trim
    calibration_mv = CALIBRATION_NOISE_SIGMAS * parameters.cal_noise_mv_rms if own_codes else 0.0
    trims = np.concatenate([trim, [clock["trim"]]])
    hysts = np.concatenate([hyst, [clock["hyst"]]])
    residual = (offset_mv[with_clock] + curve_mv[with_clock, trims] + mode_mv[with_clock, hysts, trims])
    residual = residual + np.copysign(calibration_mv, residual)
    clock["offset_mv"] = float(residual[-1])
    clock["crosstalk_mv"] = float(crosstalk_mv[DATA_LANES])

    # voltage, both sides
    noise_mv = q * parameters.noise_mv_rms
    peak = np.array([channel["distortion"][code].worst_peak_mv for code in slew])
    residue = np.array([channel["distortion"][code].residue_mv for code in slew])
    hysteresis = parameters.hysteresis_mv[hyst]
    offset = np.abs(residual[:-1])
    crosstalk = crosstalk_mv[data]
    pulse_side = peak - hysteresis - parameters.switch_overdrive_mv - offset - crosstalk - noise_mv
    hold_side = hysteresis - residue - offset - crosstalk - noise_mv
    clock_pulse_side = (channel["clock_peak"][clock["slew"]] - parameters.hysteresis_mv[clock["hyst"]]
                        - parameters.switch_overdrive_mv - abs(clock["offset_mv"]) - clock["crosstalk_mv"] - noise_mv)

    # timing
    drift_cycles = retrain_interval_cycles(parameters) if retrain_cycles is None else retrain_cycles
    if not 0 <= drift_cycles <= RETRAIN_REGISTER_MAX:
        raise BudgetError(f"retrain interval {drift_cycles} word cycles outside the register's range")
    fitted_drift = drift_ps(parameters, drift_cycles)
    jitter = q * parameters.jitter_ps_rms
    timing = {key: np.zeros(lanes) for key in ("eye_ps", "isi_ps", "offset_ps", "crosstalk_ps", "clock_spread_ps",
                                               "position_ps", "drift_ps", "left_ps", "right_ps")}
    centred_delay = np.zeros(lanes, dtype=int)
    for lane in data:
        fastest, slowest, edges, parts = _eye_and_edges(parameters, channel, lane, slew[lane], hyst[lane],
                                                        offset[lane], crosstalk[lane], routing_ps[lane], clock)
        width = UI_PS + fastest - slowest
        centre = slowest + width / 2
        if recentre:
            half[lane], delay_codes[lane] = _centred_code(parameters, edges, centre)
        centred_delay[lane] = _centred_code_near(parameters, edges, centre, half[lane], delay_codes[lane])
        drift = float(lane_drift_ps(parameters, fitted_drift, half[lane], delay_codes[lane]))
        sampling = edges + parameters.clock_path_ps[half[lane], delay_codes[lane]]
        left, right = sampling_margin_ps(slowest, fastest, sampling, parameters.aperture_ps / 2 + jitter + drift)
        timing["eye_ps"][lane] = width
        timing["clock_spread_ps"][lane] = sampling.max() - sampling.min()
        timing["position_ps"][lane] = (left - right) / 2
        timing["drift_ps"][lane] = drift
        timing["left_ps"][lane], timing["right_ps"][lane] = left, right
        for key, value in parts.items():
            timing[key][lane] = value
    margin_ps = np.minimum(timing["left_ps"], timing["right_ps"])
    # the logic's delay code less the one nearest the eye centre on the same half, positive when late
    code_offset = delay_codes - centred_delay
    unswitched = [str(lane) for lane in data if pulse_side[lane] + noise_mv <= 0]
    if clock_pulse_side + noise_mv <= 0:
        unswitched.append("clock")

    # worst lanes
    voltage_lane = np.minimum(pulse_side, hold_side)
    worst_voltage = int(np.argmin(voltage_lane))
    margin_mv = float(voltage_lane[worst_voltage])
    worst_voltage_name = str(worst_voltage)
    if clock_pulse_side < margin_mv:
        margin_mv, worst_voltage_name = float(clock_pulse_side), "clock"
    worst_timing = int(np.argmin(margin_ps))
    worst_slew = int(slew[worst_voltage])
    distortion = channel["distortion"][worst_slew]

    return {
        "corner": getattr(parameters, "corner", "?"), "loss_db": loss_db, "lanes": lanes, "seed": seed, "ber": ber,
        "q": q, "codes_from": "budget" if own_codes else "logic", "recentred": recentre,
        "margin_mv": margin_mv, "margin_ui": float(margin_ps[worst_timing] / UI_PS),
        "margin_ps": float(margin_ps[worst_timing]),
        "pulse_side_mv": float(min(pulse_side.min(), clock_pulse_side)), "hold_side_mv": float(hold_side.min()),
        "worst_lane_voltage": worst_voltage_name, "worst_lane_timing": worst_timing, "unswitched": unswitched,
        "voltage": {"peak_mv": peak, "hysteresis_mv": hysteresis, "switch_overdrive_mv": parameters.switch_overdrive_mv,
                    "offset_mv": offset, "crosstalk_mv": crosstalk, "noise_mv": noise_mv, "residue_mv": residue,
                    "pulse_side_mv": pulse_side, "hold_side_mv": hold_side, "clock_pulse_side_mv": clock_pulse_side,
                    "clock_peak_mv": channel["clock_peak"][clock["slew"]]},
        "timing": dict(timing, margin_ps=margin_ps, margin_ui=margin_ps / UI_PS, aperture_ps=parameters.aperture_ps,
                       jitter_ps=jitter, closing_ps=parameters.aperture_ps / 2 + jitter + timing["drift_ps"],
                       centred_delay=centred_delay, code_offset=code_offset, ui_ps=UI_PS),
        "retrain": {"interval_cycles": drift_cycles, "drift_ps": float(timing["drift_ps"].max()),
                    "fitted_drift_ps": fitted_drift, "fit_code": DRIFT_FIT_CODE, "share_ps": DRIFT_SHARE_PS,
                    "supply_change_pct": SUPPLY_CHANGE_PCT,
                    "temperature_slew_c_per_ms": TEMPERATURE_SLEW_C_PER_MS},
        "eye": {"slew": worst_slew, "distortion": distortion,
                "crosstalk": [worst_crosstalk(channel["crosstalk"][code]) for code in range(SLEW_CODES)]},
        "codes": {"trim": trim, "delay": delay_codes, "half": half, "hyst": hyst, "slew": slew, "clock": clock},
        "offset_drawn_mv": offset_mv, "routing_ps": routing_ps,
    }


# BATHTUB
def bathtub_ber(result, lane, phase_ps):
    """Bit error rate of one lane against the sampling phase, measured from the opening of its eye, with the
    budget's deterministic terms and its random jitter."""
    timing = result["timing"]
    sigma = timing["jitter_ps"] / result["q"]
    if sigma <= 0:
        raise BudgetError("bathtub: no random jitter stated")
    placed = timing["eye_ps"][lane] / 2 + timing["position_ps"][lane]
    moved = np.asarray(phase_ps, dtype=float) - placed
    left = timing["left_ps"][lane] + timing["jitter_ps"] + moved
    right = timing["right_ps"][lane] + timing["jitter_ps"] - moved
    return np.minimum(ber_at(left / sigma) + ber_at(right / sigma), 0.5)
