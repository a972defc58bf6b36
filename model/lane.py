import numpy as np

from .parameters import CURSORS, DELAY_CODES, HYSTERESIS_CODES, SLEW_CODES, SPACINGS

UI_PS = 1e12 / 12e9
BITS = 8  # bits a lane a 1.5 GHz cycle
DATA_LANES = 16
CLOCK = 16  # index of the clock lane
LANES = DATA_LANES + 1
TRIM_CODES = 32
TRIM_BITS = 5
OFFSET_SIGMA_MV = 12.0  # a drawn midpoint, for a parameter set without the fitted trim
DEVICE_SIGMA_MV = 8.5  # threshold shift of one transistor, 12 mV a pair
BASE_LATENCY_BITS = 16
HISTORY = 64  # latched slots kept for sampling
DELAY_TABLE_MV, DELAY_TABLE_PER_MV = 1000, 10  # pre-amplifier delay looked up in 0.1 mV steps
CLOCK_LOCK_SLOTS = 24  # tracked clock-lane slots before the forwarded clock counts as running
CONTROLS = {"trim": (LANES, TRIM_CODES), "hyst": (LANES, HYSTERESIS_CODES), "hyst_en": (LANES, 2),
            "tx_idle": (LANES, 2), "tx_en": (LANES, 2), "slew": (LANES, SLEW_CODES),
            "delay": (DATA_LANES, DELAY_CODES), "half": (DATA_LANES, 2)}
NEAR_SLOTS = np.arange(-2, 2)
DECISION_COLUMNS = np.arange(BITS + 1)
DECISION_ROWS = np.arange(LANES)[:, None] * (BITS + 1)
WINDOWS = np.arange(BITS)[:, None] + np.arange(CURSORS)[None, :]
CONTROL_LIMITS = np.concatenate([np.full(size, limit) for size, limit in CONTROLS.values()])
LEVELS = 2.0 * np.unpackbits(np.arange(256, dtype=np.uint8)[:, None], axis=1, bitorder="little") - 1.0
BYTE_WEIGHTS = 1 << np.arange(BITS)


# TRIM
# A fitted parameter set carries the trim of the transistor cell: each weight's step and its sensitivity to its
# switches' thresholds, and the calibration threshold's and each hysteresis code's midpoint sensitivity to every
# transistor. A lane then draws one threshold shift a transistor and is trimmed through them. A parameter set
# without that fit trims with an ideal linear DAC and a drawn midpoint.
def trim_bits():
    """Code x weight: which of the five weights a trim code switches."""
    return (np.arange(TRIM_CODES)[:, None] >> np.arange(TRIM_BITS)) & 1


def fitted_trim(parameters):
    return getattr(parameters, "cal_sensitivity", None) is not None


def trim_curves(parameters, shifts_mv=None):
    """(offset, curve, mode) of pre-amplifiers whose transistors carry shifts_mv (lanes x transistors, mV, or None
    for one without mismatch): the calibration threshold at code c is offset + curve[c], and the midpoint with
    hysteresis at code h is that plus mode[h, c], all in mV, as model/trim.py takes them."""
    codes = np.arange(TRIM_CODES)
    if not fitted_trim(parameters):
        curve = parameters.trim_step_mv * (parameters.trim_mid_code - codes)
        return np.zeros(1), curve[None, :], np.zeros((1, HYSTERESIS_CODES, TRIM_CODES))
    devices = len(parameters.cal_sensitivity)
    shifts = np.zeros((1, devices)) if shifts_mv is None else np.atleast_2d(np.asarray(shifts_mv, dtype=float))
    if shifts.shape[1] != devices or not np.all(np.isfinite(shifts)):
        raise ValueError(f"shifts: expected finite values for {devices} transistors, got shape {shifts.shape}")
    switches, sensitivity = parameters.trim_devices, parameters.trim_weight_sensitivity
    weights = parameters.trim_weight_mv[None, :] + np.einsum("kj,lkj->lk", sensitivity, shifts[:, switches])

    # the calibration sensitivity was taken at code 16, where the 16-unit weight's switches already move the
    # threshold; carried back to code 0, so that the weight's own term adds them again
    at_code0 = np.array(parameters.cal_sensitivity, dtype=float)
    np.add.at(at_code0, switches, trim_bits()[16][:, None] * sensitivity)

    offset = shifts @ at_code0
    curve = parameters.cal_code0_mv - weights @ trim_bits().T
    spread = shifts @ (parameters.mid_sensitivity - parameters.cal_sensitivity).T
    mode = parameters.mid_minus_cal_mv[None, :, :] + spread[:, :, None]
    return offset, curve, mode


# The lane bench's data and clock pre-amplifiers carry the offset bench's draw of this seed, and model lanes 0 and 16
# carry the same shifts. Seed 9 leaves both cells about 1.5 sigma off, on opposite sides (+15 to +18 mV and -20 to
# -23 mV untrimmed over the corners), so their trims move several codes each way from 16 and a slip in sign or device
# order shows, with neither cell at the run's extremes.
DECK_SEED = 9


def deck_shifts_mv(count, seed=DECK_SEED):
    """(data, clock): threshold shifts in mV, netlist order, of the transistor lane's two pre-amplifiers, drawn as
    the offset bench draws one seed's pair."""
    draw = np.random.default_rng(seed)
    return draw.normal(0.0, DEVICE_SIGMA_MV, count), draw.normal(0.0, DEVICE_SIGMA_MV, count)


def lane_shifts_mv(parameters, setup):
    """Threshold shifts (lanes x transistors, mV) of the 17 lanes: seeded draws from setup, with lanes 0 and 16
    replaced by the transistor deck's own data and clock pre-amplifiers."""
    shifts = setup.normal(0.0, DEVICE_SIGMA_MV, (LANES, len(parameters.cal_sensitivity)))
    shifts[0], shifts[CLOCK] = deck_shifts_mv(shifts.shape[1])
    return shifts


def lane_trims(parameters, setup):
    """Offset, curve and mode of the 17 lanes, drawn from setup; lanes 0 and 16 are the transistor deck's own data
    and clock pre-amplifiers. A parameter set without the fitted trim can't carry the deck's devices, and its lane 0
    draws no offset."""
    if not fitted_trim(parameters):
        offset = setup.normal(0.0, OFFSET_SIGMA_MV, LANES)
        offset[0] = 0.0
        _, curve, mode = trim_curves(parameters)
        return offset, np.repeat(curve, LANES, axis=0), np.repeat(mode, LANES, axis=0)
    return trim_curves(parameters, lane_shifts_mv(parameters, setup))


def calibrated_code(offset_mv, curve_mv):
    """The logic's calibration rule: from code 0 upward, the first trim code whose calibration threshold lies below
    the idle input after a code whose threshold lies above it. A pre-amplifier with no such code, high at code 0 or
    never high, fails calibration (ValueError naming the lanes), as the logic flags it."""
    threshold = np.asarray(offset_mv, dtype=float)[..., None] + np.asarray(curve_mv, dtype=float)
    high = threshold < 0

    # The sweep proves a code only by the flip it sees. High at code 0 holds for a midpoint half a step inside
    # the range and for one far beyond it alike, since the rounding unit takes half a step off the threshold.
    low_before = np.cumsum(~high, axis=-1) - ~high > 0
    flips = high & low_before
    failed = ~flips.any(axis=-1)
    if np.any(failed):
        lanes = np.flatnonzero(np.atleast_1d(failed)).tolist()
        raise ValueError(f"trim calibration fails on lanes {lanes}: high at code 0 or never high")
    return flips.argmax(axis=-1)


# PLAIN FUNCTIONS
def offset_after_trim_mv(parameters, trim_code, offset_mv):
    """Trip point of the nominal latch without hysteresis; it falls as the trim code rises."""
    _, curve, _ = trim_curves(parameters)
    return np.asarray(offset_mv) + np.interp(trim_code, np.arange(TRIM_CODES), curve[0])


def trip_points_mv(parameters, hyst_code, trim_code, offset_mv, hysteresis_scale=1.0, hysteresis=True, curve_mv=None,
                   mode_mv=None):
    """(up, down): the pad voltage that sets the latch, and the one that clears it. curve_mv (trim code) and mode_mv
    (hysteresis code x trim code) are one lane's own (trim_curves); without them the lane is the nominal cell."""
    if curve_mv is None or mode_mv is None:
        _, curve, mode = trim_curves(parameters)
        curve_mv, mode_mv = curve[0], mode[0]
    on = np.asarray(hysteresis, bool)
    # a code between two codes takes the curves between them, as the ideal DAC did
    codes = np.arange(TRIM_CODES)
    mode = np.asarray(mode_mv, dtype=float)[np.asarray(hyst_code)]
    mode = np.interp(trim_code, codes, mode) if mode.ndim == 1 else \
        np.array([np.interp(code, codes, row) for code, row in zip(np.broadcast_to(trim_code, len(mode)), mode)])
    centre = np.asarray(offset_mv) + np.interp(trim_code, codes, np.asarray(curve_mv, dtype=float)) + on * mode
    half_width = parameters.hysteresis_mv[np.asarray(hyst_code)] * hysteresis_scale * on
    return centre + half_width, centre - half_width


def sampling_phase_ps(parameters, delay_code, half):
    """Clock edge at the SAFF after the data edge, when both pre-amplifiers switch with equal delay."""
    return parameters.clock_path_ps[np.asarray(half), np.asarray(delay_code)] - parameters.data_path_ps


def pulse_response(parameters, slew_code):
    """Differential pulse at the RX pad of one rising transition, times from its peak."""
    return parameters.pulse_shape_ps.copy(), parameters.pulse_shape_mv[slew_code] / 1000


def preamp_delay_ps(parameters, overdrive_mv):
    """Pulse peak to output edge: log-linear between the fitted points, rising below the smallest overdrive and
    held above the largest, and never more than 1 UI past the fastest point, so that a late edge stays within
    the samplers' reach."""
    log_points = np.log(parameters.delay_overdrive_mv)
    delays = parameters.delay_ps
    log_overdrive = np.log(np.maximum(overdrive_mv, 0.01))
    slope = (delays[1] - delays[0]) / (log_points[1] - log_points[0])
    below = delays[0] + slope * (log_overdrive - log_points[0])
    delay = np.where(log_overdrive < log_points[0], below, np.interp(log_overdrive, log_points, delays))
    return np.minimum(delay, delays.min() + UI_PS)


def charge_time_ps(step_ps, overdrive_mv, charge_mv_ps, regeneration_per_ps):
    """Time from the first sample of overdrive_mv (the pad's excess over the trip point it must pass, sampled
    every step_ps from where it passes it) until its integral reaches charge_mv_ps; NaN if it never does. The
    latch's positive feedback grows what has been integrated at regeneration_per_ps (a negative rate is a leak),
    and the integral never falls below zero."""
    overdrive = np.asarray(overdrive_mv, dtype=float)
    if overdrive.ndim != 1 or len(overdrive) < 2 or not np.all(np.isfinite(overdrive)):
        raise ValueError("overdrive must be at least two finite samples")
    if not (step_ps > 0 and charge_mv_ps > 0 and np.isfinite(regeneration_per_ps)):
        raise ValueError(f"step {step_ps} and charge {charge_mv_ps} must be positive, regeneration "
                         f"{regeneration_per_ps} finite")
    growth = np.exp(regeneration_per_ps * step_ps)
    gained = 0.5 * (overdrive[1:] + overdrive[:-1]) * step_ps
    charge = 0.0
    for index, gain in enumerate(gained):
        after = max(charge * growth + gain, 0.0)
        if after >= charge_mv_ps:
            return (index + (charge_mv_ps - charge) / (after - charge)) * step_ps
        charge = after
    return float("nan")


# SLICE
class SliceModel:
    """16 data lanes and the clock lane, bit by bit, one 1.5 GHz cycle a call."""

    def __init__(self, parameters, seed=1):
        self.parameters = parameters
        setup = np.random.default_rng([seed, 0])
        self._random = np.random.default_rng([seed, 1])

        # knobs
        # each lane's calibration threshold is offset_mv + trim_curve_mv[code], and its midpoint with hysteresis
        # adds mode_mv[hysteresis code]; lanes 0 and 16 carry the transistor deck's own pre-amplifiers' shifts
        self.offset_mv, self.trim_curve_mv, self.mode_mv = lane_trims(parameters, setup)
        self.hysteresis_scale = 1.0
        self.rotation = np.zeros(DATA_LANES, dtype=int)
        self.latch_state = setup.integers(0, 2, LANES)
        self.stuck = np.full(DATA_LANES, -1)
        self.clock_shift_ps = np.zeros(DATA_LANES)
        self.errors_injected = np.zeros(DATA_LANES, dtype=int)
        self._errors_pending = np.zeros(DATA_LANES, dtype=int)

        # lane skew: lane k on RX spine tap 15 - k, so lane 0 sits on the deck's own tap, and a data lane that
        # leaves the TX spine later than the clock lane is sampled that much earlier in its eye
        routing = setup.uniform(-parameters.routing_skew_ps, parameters.routing_skew_ps, DATA_LANES)
        routing[0] = 0.0
        tx_skew = parameters.tx_path_ps[CLOCK] - parameters.tx_path_ps[:DATA_LANES]
        self.lane_skew_ps = parameters.spine_tap_ps[15 - np.arange(DATA_LANES)] + tx_skew + routing

        # histories; the last column of the latched ones is the slot before the newest TX slot
        self._level = np.zeros(LANES)  # driver level of the newest TX slot
        self._transitions = np.zeros((LANES, BITS + CURSORS - 1))
        self._spacing = np.full((LANES, BITS + CURSORS - 1), SPACINGS - 1)  # pulse row of each transition
        self._since_edge = np.full(LANES, SPACINGS)  # UIs from the last transition to the newest slot
        self._state = np.repeat(self.latch_state[:, None], HISTORY, axis=1)
        self._edge_ps = np.zeros((LANES, HISTORY))
        self._flip = np.zeros((LANES, HISTORY), dtype=bool)
        self._clock_tracked = 0
        self.clock_running = False

        # fixed per parameter set
        # slew code x spacing x cursor, reversed: a transition 1 or 2 UI after the one before gives its own pulse,
        # since the driver has not settled, and a later one the lone transition's
        lone = parameters.pulse_cursors_mv[:, None, :]
        edges = getattr(parameters, "edge_cursors_mv", None)
        stacked = lone.repeat(SPACINGS, axis=1) if edges is None else np.concatenate([edges, lone], axis=1)
        self._cursors_reversed = stacked[:, :, ::-1].copy()
        self._crosstalk_reversed = parameters.crosstalk_cursors_mv[:, ::-1].copy()
        self._earliest_edge_ps = (parameters.pulse_latency_ps.min() + min(parameters.data_path_ps, 0.0)
                                  + parameters.delay_ps.min() - 1.0)
        self._nominal_delay = float(np.median(parameters.delay_ps))
        self._lane_rows = np.arange(DATA_LANES)[:, None] * HISTORY
        self._sample_columns = np.arange(BITS)[None, :] + HISTORY - BITS + 1 - BASE_LATENCY_BITS
        self._data_path = np.concatenate([np.full(DATA_LANES, parameters.data_path_ps), [0.0]])
        self._delay_table = preamp_delay_ps(parameters, (np.arange(DELAY_TABLE_MV * DELAY_TABLE_PER_MV) + 0.5)
                                            / DELAY_TABLE_PER_MV)
        self._settings_key = None
        self._settings = None
        self._sampling_key = None
        self._sampling = None

    @property
    def corner(self):
        return self.parameters.corner

    def lane_trip_points_mv(self, lane, hyst_code, trim_code, hysteresis=True):
        """(up, down) of one lane's pre-amplifier at the given codes, with its own offset and trim."""
        return trip_points_mv(self.parameters, hyst_code, trim_code, self.offset_mv[lane], self.hysteresis_scale,
                              hysteresis, self.trim_curve_mv[lane], self.mode_mv[lane])

    def inject_errors(self, lane, count):
        if not 0 <= lane < DATA_LANES or count < 0:
            raise ValueError(f"inject_errors: lane {lane}, count {count}")
        self._errors_pending[lane] += int(count)

    # CONTROLS
    def _controls(self, controls):
        checked = {}
        for name, (size, limit) in CONTROLS.items():
            if name not in controls:
                raise ValueError(f"controls: '{name}' missing")
            value = np.asarray(controls[name])
            if value.shape != (size,) or value.dtype.kind not in "iu":
                raise ValueError(f"controls: '{name}' must be {size} integers, got {value.dtype} {value.shape}")
            checked[name] = value
        values = np.concatenate(list(checked.values()))
        if values.min() < 0 or np.any(values >= CONTROL_LIMITS):
            bad = [name for name, (_, limit) in CONTROLS.items()
                   if checked[name].min() < 0 or checked[name].max() >= limit]
            raise ValueError(f"controls: {', '.join(bad)} out of range")
        return checked

    def _prepare(self, controls):
        """What depends only on the controls, the parameters, the offsets and the hysteresis scale, computed again
        only when one of them changes. A controls table that can't be keyed is checked and prepared every call."""
        try:
            key = (id(self.parameters), self.hysteresis_scale, self.offset_mv.tobytes(), self.trim_curve_mv.tobytes(),
                   self.mode_mv.tobytes(),
                   *((controls[name].dtype.char, controls[name].tobytes()) for name in CONTROLS))
        except (KeyError, AttributeError, TypeError):
            key = None
        if key is not None and key == self._settings_key:
            return self._settings

        parameters = self.parameters
        checked = self._controls(controls)
        slew = checked["slew"]
        hysteresis = checked["hyst_en"] == 1
        active = (checked["tx_en"] == 1) & (checked["tx_idle"] == 0)
        lanes = np.arange(LANES)
        centre = (self.offset_mv + self.trim_curve_mv[lanes, checked["trim"]]
                  + hysteresis * self.mode_mv[lanes, checked["hyst"], checked["trim"]])
        settings = {
            "controls": checked,
            "active": active,
            "all_active": bool(active.all()),
            "leave_ratio": parameters.idle_leave_ratio[slew][:, None],
            "enter_ratio": parameters.idle_enter_ratio[slew][:, None],
            "cursors": self._cursors_reversed[slew],
            "crosstalk": self._crosstalk_reversed[slew],
            "centre": centre,
            "centre_column": centre[:, None],
            "half_width": (parameters.hysteresis_mv[checked["hyst"]] * self.hysteresis_scale * hysteresis)[:, None],
            "switching": (hysteresis * parameters.switch_overdrive_mv)[:, None],
            "latency": (parameters.pulse_latency_ps[slew] + self._data_path)[:, None],
            "clock_path": parameters.clock_path_ps[checked["half"], checked["delay"]],
            "comparing": (checked["hyst_en"] == 0) & ((checked["tx_idle"] == 1) | (checked["tx_en"] == 0)),
        }
        self._settings_key = key
        self._settings = settings
        return settings

    def _tx_bytes(self, tx_bytes):
        if isinstance(tx_bytes, (bytes, bytearray)):
            if len(tx_bytes) != LANES:
                raise ValueError(f"tx_bytes: expected {LANES} bytes, got {tx_bytes!r}")
            return np.frombuffer(tx_bytes, dtype=np.uint8)
        tx_bytes = np.asarray(tx_bytes)
        if tx_bytes.shape != (LANES,) or tx_bytes.min() < 0 or tx_bytes.max() > 255:
            raise ValueError(f"tx_bytes: expected {LANES} bytes, got {tx_bytes!r}")
        return tx_bytes.astype(np.uint8)

    # ONE CYCLE
    def step(self, tx_bytes, controls):
        parameters = self.parameters
        settings = self._prepare(controls)
        tx_bytes = self._tx_bytes(tx_bytes)

        # driver levels and transitions: a step from or to VTT is a smaller pulse
        level = LEVELS[tx_bytes]
        if not settings["all_active"]:
            level = np.where(settings["active"][:, None], level, 0.0)
        previous = np.empty((LANES, BITS))
        previous[:, 0] = self._level
        previous[:, 1:] = level[:, :-1]
        step = (level - previous) / 2
        if not settings["all_active"] or (self._level == 0).any():
            leaving = (step != 0) & (previous == 0)
            entering = (step != 0) & (level == 0)
            step = np.where(leaving, np.sign(step) * settings["leave_ratio"], step)
            step = np.where(entering, np.sign(step) * settings["enter_ratio"], step)
        transitions = self._transitions
        transitions[:, :CURSORS - 1] = transitions[:, BITS:]
        transitions[:, CURSORS - 1:] = step
        spacing = self._spacing
        spacing[:, :CURSORS - 1] = spacing[:, BITS:]
        since = self._since_edge
        for bit in range(BITS):
            edge = step[:, bit] != 0
            spacing[:, CURSORS - 1 + bit] = np.minimum(since, SPACINGS) - 1
            since = np.where(edge, 1, since + 1)
        self._since_edge = np.minimum(since, SPACINGS)

        # pad voltage at the peak of slots S-1 to S+6, S the first slot of this call
        windows = transitions[:, WINDOWS]
        pulses = np.take_along_axis(settings["cursors"][:, None, :, :], spacing[:, WINDOWS][:, :, None, :], axis=2)
        pad = np.einsum("lwj,lwj->lw", windows, pulses[:, :, 0, :])
        aggressor = np.einsum("lwj,lj->lw", windows, settings["crosstalk"])
        pad[1:] += aggressor[:-1]
        pad[:-1] += aggressor[1:]
        pad += self._random.normal(0.0, parameters.noise_mv_rms, pad.shape)

        # latch with two trip points: each slot sets, clears or holds
        # A pulse must pass a trip point by the switching overdrive, the slower residue between pulses only
        # has to reach it.
        half_width = settings["half_width"]
        above = pad - settings["centre_column"]
        needed = half_width + (transitions[:, BITS:2 * BITS] != 0) * settings["switching"]
        decided = np.empty((LANES, BITS + 1), dtype=int)
        decided[:, 0] = self.latch_state
        decided[:, 1:] = 2 * (above > needed) + (above < -needed) - 1
        last_decision = np.maximum.accumulate((decided >= 0) * DECISION_COLUMNS, axis=1)
        history = decided.take(last_decision + DECISION_ROWS)
        state = history[:, 1:]
        flip = state != history[:, :-1]
        overdrive = (2 * state - 1) * above - half_width
        if self.stuck.max() >= 0:
            stuck = np.flatnonzero(self.stuck >= 0)
            state[stuck] = self.stuck[stuck, None]
            flip[stuck] = False
        self.latch_state = state[:, -1].copy()
        # overdrive is positive wherever the latch flipped, and unused elsewhere
        index = np.abs((overdrive * DELAY_TABLE_PER_MV).astype(int))
        delay = self._delay_table[np.minimum(index, len(self._delay_table) - 1, out=index)]
        edge = settings["latency"] + np.where(flip, delay, self._nominal_delay)

        self._state = np.concatenate([self._state[:, BITS:], state], axis=1)
        self._edge_ps = np.concatenate([self._edge_ps[:, BITS:], edge], axis=1)
        self._flip = np.concatenate([self._flip[:, BITS:], flip], axis=1)

        # forwarded clock: runs once its latch has followed its own bits for a while
        clock_level = previous[CLOCK]
        tracked = (clock_level != 0) & ((clock_level > 0) == (state[CLOCK] == 1))
        if tracked.all():
            self._clock_tracked += BITS
        else:
            self._clock_tracked = BITS - 1 - int(np.flatnonzero(~tracked)[-1])
        self.clock_running = bool(self._clock_tracked >= CLOCK_LOCK_SLOTS)
        self._level = level[:, -1].copy()

        if not self.clock_running:
            return np.zeros(DATA_LANES, dtype=int)
        return self._demultiplex(self._sample(settings["controls"]))

    # SAMPLERS
    def _sampling_columns(self):
        """Columns of the history each lane's SAFFs sample, and what follows from them, kept while the rotation
        stays."""
        key = self.rotation.tobytes()
        if key != self._sampling_key:
            column = self._sample_columns - self.rotation[:, None]
            self._sampling = (column, CLOCK * HISTORY + column, column * UI_PS)
            self._sampling_key = key
        return self._sampling

    def _sample(self, controls):
        """Each data lane's SAFF decisions for the byte due this call, in columns of the latched history."""
        parameters = self.parameters
        settings = self._prepare(controls)

        # the clock-lane flip of slot m samples: rising flips clock the even SAFF, falling ones the odd
        column, clock, column_ps = self._sampling_columns()
        falling = self._state.take(clock) == 0
        time = (column_ps + self._edge_ps.take(clock)
                + (settings["clock_path"] + self.clock_shift_ps + self.lane_skew_ps)[:, None]
                + falling * parameters.duty_error_ps
                + self._random.normal(0.0, parameters.jitter_ps_rms, column.shape))

        # latch state at that time: the newest slot that can have switched, less flips still to come
        slot = np.floor((time - self._earliest_edge_ps) / UI_PS).astype(int)
        if slot.max() + 1 >= HISTORY or slot.min() - 2 < 0:
            raise ValueError("sampling phase outside the model's history; clock_shift_ps too large")
        flat = self._lane_rows + slot
        candidates = flat[:, :, None] + NEAR_SLOTS
        flips = self._flip.take(candidates)
        after_edge = time[:, :, None] - (slot[:, :, None] + NEAR_SLOTS) * UI_PS - self._edge_ps.take(candidates)
        late = flips[:, :, :3] & (after_edge[:, :, :3] < 0)
        value = self._state.take(flat) ^ (late.sum(axis=2) & 1)

        # a flip inside the aperture leaves the SAFF's decision to chance
        metastable = np.any(flips & (np.abs(after_edge) < parameters.aperture_ps / 2), axis=2)
        if metastable.any():
            value = np.where(metastable, self._random.integers(0, 2, value.shape), value)
        return value

    def _demultiplex(self, received):
        if self._errors_pending.any():
            pending = np.minimum(self._errors_pending, BITS)
            flips = np.arange(BITS)[None, :] < pending[:, None]
            self._errors_pending -= pending
            self.errors_injected += pending
            received = received ^ flips
        return received @ BYTE_WEIGHTS

    # CALIBRATION READ-OUT
    def cal_out(self, controls):
        """Each pre-amplifier's output. With hysteresis off and the driver idle it compares VTT with its trip point."""
        settings = self._prepare(controls)
        noise = self._random.normal(0.0, self.parameters.cal_noise_mv_rms, LANES)
        self.latch_state = np.where(settings["comparing"], (noise > settings["centre"]).astype(int), self.latch_state)
        stuck = np.nonzero(self.stuck >= 0)[0]
        self.latch_state[stuck] = self.stuck[stuck]
        return self.latch_state.copy()
