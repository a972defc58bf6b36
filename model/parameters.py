import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

DEFAULT_FILE = Path(__file__).resolve().parent / "parameters.toml"
SLEW_CODES = 4
HYSTERESIS_CODES = 4
CURSORS = 10  # h(-1 UI) to h(8 UI), the peak at index 1
SPACINGS = 3  # a transition 1, 2, and 3 or more UI after the one before, the last giving the lone pulse
DELAY_CODES = 64
TAPS = 16
TRIM_BITS = 5
TRIM_CODES = 32


class ParameterError(Exception):
    pass


# FIELDS
# group, field, attribute, shape (None for a scalar, 0 for a length of at least 2 shared within the group)
FIELDS = [
    ("pulse", "cursors_mv", "pulse_cursors_mv", (SLEW_CODES, CURSORS)),
    ("pulse", "crosstalk_mv", "crosstalk_cursors_mv", (SLEW_CODES, CURSORS)),
    ("pulse", "latency_ps", "pulse_latency_ps", (SLEW_CODES,)),
    ("pulse", "idle_leave_ratio", "idle_leave_ratio", (SLEW_CODES,)),
    ("pulse", "idle_enter_ratio", "idle_enter_ratio", (SLEW_CODES,)),
    ("pulse", "shape_ps", "pulse_shape_ps", (0,)),
    ("pulse", "shape_mv", "pulse_shape_mv", (SLEW_CODES, 0)),
    ("pulse_9db", "cursors_mv", "cursors_9db_mv", (SLEW_CODES, CURSORS)),
    ("pulse_9db", "crosstalk_mv", "crosstalk_9db_mv", (SLEW_CODES, CURSORS)),
    ("pulse_9db", "latency_ps", "latency_9db_ps", (SLEW_CODES,)),
    ("pulse_9db", "shape_mv", "shape_9db_mv", (SLEW_CODES, 0)),
    ("preamp", "hysteresis_mv", "hysteresis_mv", (HYSTERESIS_CODES,)),
    ("preamp", "trim_step_mv", "trim_step_mv", None),
    ("preamp", "trim_mid_code", "trim_mid_code", None),
    ("preamp", "switch_overdrive_mv", "switch_overdrive_mv", None),
    ("preamp", "delay_overdrive_mv", "delay_overdrive_mv", (0,)),
    ("preamp", "delay_ps", "delay_ps", (0,)),
    ("sampler", "aperture_ps", "aperture_ps", None),
    ("sampler", "clock_to_q_ps", "clock_to_q_ps", None),
    ("sampler", "data_path_ps", "data_path_ps", None),
    ("clock", "path_ps", "clock_path_ps", (2, DELAY_CODES)),
    ("clock", "spine_tap_ps", "spine_tap_ps", (TAPS,)),
    ("clock", "duty_error_ps", "duty_error_ps", None),
    ("clock", "routing_skew_ps", "routing_skew_ps", None),
    ("drift", "supply_ps_per_pct", "drift_supply_ps_per_pct", None),
    ("drift", "temperature_ps_per_c", "drift_temperature_ps_per_c", None),
    ("tx", "path_ps", "tx_path_ps", (TAPS + 1,)),
    ("assumed", "noise_mv_rms", "noise_mv_rms", None),
    ("assumed", "jitter_ps_rms", "jitter_ps_rms", None),
    ("assumed", "cal_noise_mv_rms", "cal_noise_mv_rms", None),
]
# fields that a file fitted before them lacks; it loads with None there, and the agreement with the transistor
# lane and the budget refuse it
OPTIONAL_FIELDS = [
    ("pulse", "edge_cursors_mv", "edge_cursors_mv", (SLEW_CODES, SPACINGS - 1, CURSORS)),
    ("pulse_9db", "edge_cursors_mv", "edge_cursors_9db_mv", (SLEW_CODES, SPACINGS - 1, CURSORS)),
    ("pulse", "bit_cursors_mv", "bit_cursors_mv", (SLEW_CODES, CURSORS)),
    ("pulse", "bit_shape_mv", "bit_shape_mv", (SLEW_CODES, 0)),
    ("preamp", "regeneration_per_ps", "regeneration_per_ps", (HYSTERESIS_CODES,)),
    ("preamp", "charge_mv_ps", "charge_mv_ps", (HYSTERESIS_CODES,)),
    ("preamp", "charge_delay_ps", "charge_delay_ps", (HYSTERESIS_CODES, 2, 2)),
    ("sampler", "aperture_centre_ps", "aperture_centre_ps", None),
]
# the trim fitted by model/trim.py; a file without the group loads with None in each
TRIM_FIELDS = [
    ("trim", "trim_devices", "trim_devices", (TRIM_BITS, 0)),
    ("trim", "trim_weight_mv", "trim_weight_mv", (TRIM_BITS,)),
    ("trim", "trim_weight_sensitivity", "trim_weight_sensitivity", (TRIM_BITS, 0)),
    ("trim", "cal_sensitivity", "cal_sensitivity", (0,)),
    ("trim", "mid_sensitivity", "mid_sensitivity", (HYSTERESIS_CODES, 0)),
    ("trim", "cal_code0_mv", "cal_code0_mv", None),
    ("trim", "mid_minus_cal_mv", "mid_minus_cal_mv", (HYSTERESIS_CODES, TRIM_CODES)),
]


@dataclass(frozen=True)
class Parameters:
    corner: str
    pulse_cursors_mv: np.ndarray  # slew code x cursor, the peak at index 1
    crosstalk_cursors_mv: np.ndarray  # at the victim's pad, by the aggressor's slew code
    pulse_latency_ps: np.ndarray  # TX edge to the pad peak, by slew code
    idle_leave_ratio: np.ndarray  # first transition from VTT against a full one, by slew code
    idle_enter_ratio: np.ndarray  # return to VTT against a full one, by slew code
    pulse_shape_ps: np.ndarray  # from the peak
    pulse_shape_mv: np.ndarray
    cursors_9db_mv: np.ndarray  # as above, through the 9 dB channel
    crosstalk_9db_mv: np.ndarray
    latency_9db_ps: np.ndarray
    shape_9db_mv: np.ndarray  # on pulse_shape_ps
    hysteresis_mv: np.ndarray  # half the trip point separation, by hysteresis code
    trim_step_mv: float
    trim_mid_code: float  # trim code where the deck's trip point crosses zero
    switch_overdrive_mv: float  # a pulse must pass the trip point by this much to switch the latch
    delay_overdrive_mv: np.ndarray
    delay_ps: np.ndarray  # pulse peak to pre-amplifier output edge
    aperture_ps: float
    clock_to_q_ps: float
    data_path_ps: float  # pre-amplifier output to the SAFF's decision point
    clock_path_ps: np.ndarray  # half x delay code, clock pre-amplifier output to SAFF clock pin
    spine_tap_ps: np.ndarray  # each spine tap against the deck's tap 15
    duty_error_ps: float  # falling clock edges late by this much
    routing_skew_ps: float  # lane-to-lane routing skew bound
    drift_supply_ps_per_pct: float  # untracked clock path, RX spine and delay line at a middle code
    drift_temperature_ps_per_c: float
    tx_path_ps: np.ndarray  # TX spine input to the serializer output, data lanes 0 to 15 and the clock lane
    noise_mv_rms: float
    jitter_ps_rms: float
    cal_noise_mv_rms: float
    edge_cursors_mv: np.ndarray | None = None  # slew code x 1 and 2 UI after the edge before x cursor
    edge_cursors_9db_mv: np.ndarray | None = None  # as above, through the 9 dB channel
    bit_cursors_mv: np.ndarray | None = None  # the second edge of a lone bit, as pulse_cursors_mv
    bit_shape_mv: np.ndarray | None = None  # the second edge of a lone bit, on pulse_shape_ps
    regeneration_per_ps: np.ndarray | None = None  # latch feedback on the integrated overdrive, by hysteresis code
    charge_mv_ps: np.ndarray | None = None  # integrated overdrive that switches the latch, by hysteresis code
    charge_delay_ps: np.ndarray | None = None  # hysteresis code x data, clock x rising, falling output
    aperture_centre_ps: float | None = None  # the SAFF's decision point after its clock crossing
    trim_devices: np.ndarray | None = None  # weight x switch, transistor positions in the netlist
    trim_weight_mv: np.ndarray | None = None  # step of each weight at the calibration threshold
    trim_weight_sensitivity: np.ndarray | None = None  # weight x switch, mV of step per mV of threshold shift
    cal_sensitivity: np.ndarray | None = None  # calibration threshold per mV of each transistor's shift, code 16
    mid_sensitivity: np.ndarray | None = None  # hysteresis code x transistor, the midpoint's, code 16
    cal_code0_mv: float | None = None  # code 0 of the straight trim line through the nominal code 16
    mid_minus_cal_mv: np.ndarray | None = None  # hysteresis code x trim code, nominal
    runs: dict = field(default_factory=dict, compare=False)


def _array(value, shape, where):
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"{where}: not numeric")
    if shape is None:
        if array.ndim != 0:
            raise ParameterError(f"{where}: expected a number")
        if not np.isfinite(array):
            raise ParameterError(f"{where}: not finite")
        return float(array)
    if array.ndim != len(shape):
        raise ParameterError(f"{where}: expected {len(shape)} dimensions, got shape {array.shape}")
    for size, wanted in zip(array.shape, shape):
        if (wanted and size != wanted) or (not wanted and size < 2):
            raise ParameterError(f"{where}: shape {array.shape} against {tuple(w or 'n' for w in shape)}")
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"{where}: not finite")
    array.setflags(write=False)
    return array


def load_parameters(corner, path=DEFAULT_FILE):
    """One corner of the parameter file; ParameterError on a missing, garbled or incomplete file or corner."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror or error}")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: {error}")
    if corner not in table or not isinstance(table[corner], dict):
        raise ParameterError(f"{path}: no corner '{corner}'")
    groups = table[corner]
    values, runs = {}, {}
    for group, name, attribute, shape in FIELDS:
        where = f"{path.name} [{corner}.{group}] {name}"
        if not isinstance(groups.get(group), dict):
            raise ParameterError(f"{path.name}: no group [{corner}.{group}]")
        if name not in groups[group]:
            raise ParameterError(f"{where}: missing")
        values[attribute] = _array(groups[group][name], shape, where)
        run = groups[group].get("run")
        if not isinstance(run, str) or not run.strip():
            raise ParameterError(f"{path.name} [{corner}.{group}]: no run named")
        runs[group] = run
    for group, name, attribute, shape in OPTIONAL_FIELDS:
        if name in groups[group]:
            values[attribute] = _array(groups[group][name], shape, f"{path.name} [{corner}.{group}] {name}")

    if values["pulse_shape_mv"].shape[1] != len(values["pulse_shape_ps"]):
        raise ParameterError(f"{path.name} [{corner}.pulse]: shape_mv and shape_ps differ in length")
    if "bit_shape_mv" in values and values["bit_shape_mv"].shape[1] != len(values["pulse_shape_ps"]):
        raise ParameterError(f"{path.name} [{corner}.pulse]: bit_shape_mv and shape_ps differ in length")
    values.update(_trim_values(groups, path, corner, runs))
    if values["shape_9db_mv"].shape[1] != len(values["pulse_shape_ps"]):
        raise ParameterError(f"{path.name} [{corner}.pulse_9db]: shape_mv and [{corner}.pulse] shape_ps differ in length")
    if len(values["delay_ps"]) != len(values["delay_overdrive_mv"]):
        raise ParameterError(f"{path.name} [{corner}.preamp]: delay_ps and delay_overdrive_mv differ in length")
    if np.any(np.diff(values["delay_overdrive_mv"]) <= 0) or values["delay_overdrive_mv"][0] <= 0:
        raise ParameterError(f"{path.name} [{corner}.preamp]: delay_overdrive_mv must be positive and rising")
    return Parameters(corner=corner, runs=runs, **values)


def _trim_values(groups, path, corner, runs):
    """The trim group, whole or absent, with its sizes checked against one another."""
    if "trim" not in groups:
        return {}
    where = f"{path.name} [{corner}.trim]"
    group = groups["trim"]
    if not isinstance(group, dict):
        raise ParameterError(f"{where}: not a group")
    run = group.get("run")
    if not isinstance(run, str) or not run.strip():
        raise ParameterError(f"{where}: no run named")
    runs["trim"] = run
    values = {}
    for _, name, attribute, shape in TRIM_FIELDS:
        if name not in group:
            raise ParameterError(f"{where} {name}: missing")
        values[attribute] = _array(group[name], shape, f"{where} {name}")
    devices, count = values["trim_devices"], len(values["cal_sensitivity"])
    if values["trim_weight_sensitivity"].shape != devices.shape:
        raise ParameterError(f"{where}: trim_weight_sensitivity and trim_devices differ in shape")
    if values["mid_sensitivity"].shape[1] != count:
        raise ParameterError(f"{where}: mid_sensitivity and cal_sensitivity differ in length")
    if np.any(devices != np.round(devices)) or devices.min() < 0 or devices.max() >= count:
        raise ParameterError(f"{where}: trim_devices must be transistor positions below {count}")
    values["trim_devices"] = devices.astype(int)
    values["trim_devices"].setflags(write=False)
    return values
