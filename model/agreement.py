import math
import sys
from pathlib import Path

import numpy as np

from .lane import UI_PS, preamp_delay_ps, pulse_response, trip_points_mv

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

UI = UI_PS * 1e-12
GRID = 0.25e-12  # pad waveform step
LATENCY_SEARCH = np.arange(0, 1.5e-9, 1e-12)  # as the lane bench searches the transistor pad
CODE_NAMES = ("slew_data", "slew_clock", "hyst_data", "hyst_clock", "trim_data", "trim_clock", "delay", "half")


class AgreementError(measure.MeasureError):
    pass


# EYE EDGES AROUND THE SAMPLING EDGES
def eye_edge_distances(crossings, sampling_edges, ui):
    """(margin, before, after): the eye's crossings folded onto one UI after each sampling edge; after is the
    earliest crossing after a sampling edge, before the latest one ahead of it, each the worst over every sampling
    edge, and margin the smaller of the two. Any one unit for all three inputs."""
    crossings = np.asarray(crossings, dtype=float)
    sampling_edges = np.asarray(sampling_edges, dtype=float)
    if crossings.ndim != 1 or sampling_edges.ndim != 1:
        raise AgreementError("crossings and sampling edges must be 1-D")
    if not (np.all(np.isfinite(crossings)) and np.all(np.isfinite(sampling_edges))):
        raise AgreementError("crossings or sampling edges are not finite")
    if len(crossings) < 2 or len(sampling_edges) < 2:
        raise AgreementError(f"{len(crossings)} eye crossings and {len(sampling_edges)} sampling edges, "
                             "at least 2 of each needed")
    if not (isinstance(ui, (int, float)) and math.isfinite(ui) and ui > 0):
        raise AgreementError(f"ui must be positive, got {ui!r}")
    phase = np.mod(crossings[None, :] - sampling_edges[:, None], ui)
    after = float(phase.min(axis=1).min())
    before = float((ui - phase.max(axis=1)).min())
    return min(before, after), before, after


def eye_width(crossings, ui):
    """UI less the spread of the crossings about their circular mean phase, in UI."""
    angle = 2 * np.pi * np.mod(crossings, ui) / ui
    centre = np.angle(np.mean(np.exp(1j * angle))) * ui / (2 * np.pi)
    deviation = np.mod(crossings - centre + ui / 2, ui) - ui / 2
    return (ui - (deviation.max() - deviation.min())) / ui


# AGREEMENT ERRORS
def _error_pct(model, transistor, name):
    for side, value in (("model", model), ("transistor", transistor)):
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                or not math.isfinite(value):
            raise AgreementError(f"{name}: the {side} figure is {value!r}")
    if transistor == 0:
        raise AgreementError(f"{name}: the transistor figure is zero")
    return 100 * abs(model - transistor) / abs(transistor)


def peak_error_pct(model, transistor):
    return _error_pct(model, transistor, "pulse peak")


def margin_error_pct(model, transistor):
    return _error_pct(model, transistor, "sampling margin")


# PAD AND PRE-AMPLIFIER
def pulse_of_transition(parameters, slew):
    """One rising transition's pad pulse, times in s from its peak: the fitted shape, then the fitted cursors out
    to 8 UI, since the shape stops about 2.4 UI after the peak while its tail still carries about 7 mV."""
    shape_ps, shape_v = pulse_response(parameters, slew)
    cursors = np.arange(len(parameters.pulse_cursors_mv[slew])) - 1
    later = cursors * UI_PS > shape_ps[-1]
    time = np.concatenate([shape_ps, cursors[later] * UI_PS]) * 1e-12
    values = np.concatenate([shape_v, parameters.pulse_cursors_mv[slew][later] / 1000])
    return time, values


def pad_waveform(parameters, bits, slew, latency, time):
    """Sum of one fitted pulse a transition, each peaking latency after its bit boundary (bit k at k UI)."""
    pulse_time, pulse = pulse_of_transition(parameters, slew)
    edge_times, signs = measure.transitions(bits, 0.0, UI)
    pad = np.zeros_like(time)
    for edge, sign in zip(edge_times, signs):
        pad += sign * np.interp(time - edge - latency, pulse_time, pulse, left=0.0, right=0.0)
    return pad, edge_times, signs


def preamp_edges(parameters, time, pad, edge_times, signs, trim_code, hyst_code):
    """Each transition's pre-amplifier output edge: its pulse's peak within a quarter UI of the pulse's expected
    peak, and the delay that its overdrive over the far trip point gives. A pulse short of the switching overdrive
    does not switch the latch, which fails the comparison."""
    up, down = trip_points_mv(parameters, hyst_code, trim_code, 0.0)
    edges, overdrives = np.empty(len(edge_times)), np.empty(len(edge_times))
    for index, (start, sign) in enumerate(zip(edge_times, signs)):
        inside = (time >= start - UI / 4) & (time <= start + UI / 4)
        if not inside.any():
            raise AgreementError("a pulse falls outside the pad waveform")
        peak = np.argmax(sign * pad[inside])
        far = up if sign > 0 else down
        overdrives[index] = sign * (pad[inside][peak] * 1e3 - far)
        edges[index] = time[inside][peak] + preamp_delay_ps(parameters, overdrives[index]) * 1e-12
    short = np.count_nonzero(overdrives < parameters.switch_overdrive_mv)
    if short:
        raise AgreementError(f"{short} pulses fall short of the {parameters.switch_overdrive_mv:.1f} mV switching"
                             " overdrive")
    return edges, overdrives


# MODEL SIDE OF THE AGREEMENT
def model_lane(parameters, data_bits, clock_bits, window, codes, *, tx_skew_ps):
    """The lane's pulse peak and sampling margin from the fitted parameters, for the bits both lanes sent.

    Bit k of either lane leaves the TX at k UI; window is the (first, stop) bit range that is compared. The
    sampling edge is the clock lane's pre-amplifier edge plus the clock path at the delay code and half to the
    SAFF clock pin (falling edges later by the duty-cycle error), plus tx_skew_ps, the clock lane's TX launch
    after the data lane's. The margin is measured at the SAFF clock pin, as on transistors, so the SAFF's own
    decision point (data_path_ps) is reported beside it and not added.
    """
    missing = [name for name in CODE_NAMES if name not in codes]
    if missing:
        raise AgreementError(f"codes: {', '.join(missing)} missing")
    if tx_skew_ps is None or isinstance(tx_skew_ps, bool) or not isinstance(tx_skew_ps, (int, float)) \
            or not math.isfinite(tx_skew_ps):
        raise AgreementError(f"tx_skew_ps must be a number of ps, got {tx_skew_ps!r}")
    data_bits = np.asarray(data_bits)
    clock_bits = np.asarray(clock_bits)
    first, stop = window
    if not (0 < first < stop <= len(data_bits)) or len(clock_bits) != len(data_bits):
        raise AgreementError(f"window {window} against {len(data_bits)} data and {len(clock_bits)} clock bits")

    slew, hyst, half, delay = codes["slew_data"], codes["hyst_data"], codes["half"], codes["delay"]
    latency = parameters.pulse_latency_ps[slew] * 1e-12
    clock_latency = parameters.pulse_latency_ps[codes["slew_clock"]] * 1e-12
    time = np.arange(-2 * UI, len(data_bits) * UI + LATENCY_SEARCH[-1] + 2 * UI, GRID)

    # data lane: pad, pulse peak as on transistors, pre-amplifier edges
    pad, edge_times, signs = pad_waveform(parameters, data_bits, slew, latency, time)
    compared = (edge_times >= first * UI) & (edge_times < stop * UI)
    if np.count_nonzero(compared) < 2:
        raise AgreementError(f"fewer than 2 data transitions in bits {first} to {stop}")
    found = measure.find_latency(time, pad, edge_times[compared], signs[compared], LATENCY_SEARCH)
    peak_mv = measure.worst_pulse_peak_mv(time, pad, edge_times[compared] + found - UI / 4, signs[compared], UI / 2)
    data_edges, data_overdrive = preamp_edges(parameters, time, pad, edge_times + latency, signs,
                                              codes["trim_data"], hyst)

    # clock lane and the sampling edges
    clock_pad, clock_times, clock_signs = pad_waveform(parameters, clock_bits, codes["slew_clock"], clock_latency,
                                                       time)
    clock_edges, clock_overdrive = preamp_edges(parameters, time, clock_pad, clock_times + clock_latency,
                                                clock_signs, codes["trim_clock"], codes["hyst_clock"])
    clock_path = parameters.clock_path_ps[half, delay]
    duty = np.where(clock_signs < 0, parameters.duty_error_ps, 0.0)
    sampling = clock_edges + (clock_path + duty + tx_skew_ps) * 1e-12
    clock_compared = (clock_times >= first * UI) & (clock_times < stop * UI)

    margin, before, after = eye_edge_distances(data_edges[compared], sampling[clock_compared], UI)
    data_delay = data_edges[compared] - edge_times[compared]
    clock_delay = clock_edges[clock_compared] - clock_times[clock_compared]
    return {"peak_mv": peak_mv, "margin_ps": margin * 1e12, "before_ps": before * 1e12, "after_ps": after * 1e12,
            "eye_width_ui": float(eye_width(data_edges[compared], UI)),
            "latency_ps": found * 1e12,
            "data_edge_ps": float(np.mean(data_delay)) * 1e12,
            "data_edge_spread_ps": float(np.ptp(data_delay)) * 1e12,
            "data_overdrive_min_mv": float(data_overdrive[compared].min()),
            "clock_edge_ps": float(np.mean(clock_delay)) * 1e12,
            "clock_overdrive_mv": float(np.median(clock_overdrive[clock_compared])),
            "clock_path_ps": float(clock_path), "duty_error_ps": parameters.duty_error_ps,
            "tx_skew_ps": float(tx_skew_ps), "data_path_ps": parameters.data_path_ps}
