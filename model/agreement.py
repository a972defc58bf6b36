import math
import sys
from pathlib import Path

import numpy as np

from .lane import UI_PS, charge_time_ps, fitted_trim, pulse_response, trim_curves, trip_points_mv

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
def _figures(name, **sides):
    for side, value in sides.items():
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                or not math.isfinite(value):
            raise AgreementError(f"{name}: the {side} figure is {value!r}")


def _error_pct(model, transistor, name):
    _figures(name, model=model, transistor=transistor)
    if transistor == 0:
        raise AgreementError(f"{name}: the transistor figure is zero")
    return 100 * abs(model - transistor) / abs(transistor)


def peak_error_pct(model, transistor):
    return _error_pct(model, transistor, "pulse peak")


def margin_error_pct(model, transistor):
    return _error_pct(model, transistor, "sampling margin")


def peak_excess_pct(budget_mv, transistor_mv):
    """How far the budget's worst peak stands above the transistor lane's worst pulse, in % of the latter; below
    it, the budget is conservative and the figure negative."""
    _figures("budget peak", budget=budget_mv, transistor=transistor_mv)
    if transistor_mv <= 0:
        raise AgreementError(f"budget peak: the transistor lane's worst pulse is {transistor_mv} mV")
    return 100 * (budget_mv - transistor_mv) / transistor_mv


# PAD AND PRE-AMPLIFIER
def pulse_of_transition(parameters, slew, after_bit=False):
    """One rising transition's pad pulse, times in s from its peak: the fitted shape, then the fitted cursors out
    to 8 UI, since the shape stops about 2.4 UI after the peak while its tail still carries about 7 mV. With
    after_bit, the fitted pulse of a lone bit's second edge, times from where a lone transition would peak."""
    if after_bit and (parameters.bit_shape_mv is None or parameters.bit_cursors_mv is None):
        raise AgreementError(f"the {parameters.corner} parameters hold no pulse of a lone bit's second edge")
    shape_ps, shape_v = pulse_response(parameters, slew)
    cursors_mv = parameters.pulse_cursors_mv[slew]
    if after_bit:
        shape_v, cursors_mv = parameters.bit_shape_mv[slew] / 1000, parameters.bit_cursors_mv[slew]
    cursors = np.arange(len(cursors_mv)) - 1
    later = cursors * UI_PS > shape_ps[-1]
    time = np.concatenate([shape_ps, cursors[later] * UI_PS]) * 1e-12
    values = np.concatenate([shape_v, cursors_mv[later] / 1000])
    return time, values


def reversals(edge_times):
    """Transitions 1 UI after the one before, which the driver starts before it has settled."""
    after = np.zeros(len(edge_times), dtype=bool)
    after[1:] = np.isclose(np.diff(edge_times) / UI, 1.0)
    return after


def pad_waveform(parameters, bits, slew, latency, time):
    """Sum of one fitted pulse a transition, each peaking latency after its bit boundary (bit k at k UI). A
    transition 1 UI after the one before takes the pulse of a lone bit's second edge. At 650 fF and slew code 0
    the pad's peaks then stay within about 4 mV of the transistor lane's, against 20 mV with lone-transition
    pulses throughout."""
    edge_times, signs = measure.transitions(bits, 0.0, UI)
    after = reversals(edge_times)
    pad = np.zeros_like(time)
    for kind in (False, True):
        if not np.any(after == kind):
            continue
        pulse_time, pulse = pulse_of_transition(parameters, slew, kind)
        for edge, sign in zip(edge_times[after == kind], signs[after == kind]):
            pad += sign * np.interp(time - edge - latency, pulse_time, pulse, left=0.0, right=0.0)
    return pad, edge_times, signs


def preamp_edges(parameters, time, pad, edge_times, signs, trim_code, hyst_code, kind, shifts_mv):
    """Each transition's pre-amplifier output edge (kind 0 for the differential data output, 1 for the clock
    lane's outp at mid-supply) and its pulse's overdrive at the peak, for a pre-amplifier whose transistors carry
    shifts_mv (mV, netlist order). The pad's overdrive past the far trip point is integrated from where it passes
    it until the fitted charge is reached, then the fitted delay follows. A pulse short of the switching overdrive,
    or whose integral never reaches the charge, does not switch the latch, which fails the comparison."""
    if parameters.charge_mv_ps is None or parameters.regeneration_per_ps is None \
            or parameters.charge_delay_ps is None:
        raise AgreementError(f"the {parameters.corner} parameters hold no charge fit of the pre-amplifier")
    up, down = own_trip_points_mv(parameters, hyst_code, trim_code, shifts_mv)
    charge, rate = parameters.charge_mv_ps[hyst_code], parameters.regeneration_per_ps[hyst_code]
    step = time[1] - time[0]
    edges, overdrives = np.empty(len(edge_times)), np.empty(len(edge_times))
    unswitched = 0
    for index, (start, sign) in enumerate(zip(edge_times, signs)):
        inside = np.flatnonzero((time >= start - UI / 4) & (time <= start + UI / 4))
        if not len(inside):
            raise AgreementError("a pulse falls outside the pad waveform")
        far = up if sign > 0 else -down
        peak = inside[np.argmax(sign * pad[inside])]
        overdrives[index] = sign * pad[peak] * 1e3 - far
        lead = np.arange(max(peak - int(UI / step), 0), peak + 1)
        below = lead[sign * pad[lead] * 1e3 - far < 0]
        if overdrives[index] <= 0 or not len(below):
            unswitched += 1
            edges[index] = np.nan
            continue
        # from where the pad passes the trip point, between the last sample below it and the next
        after = sign * pad[below[-1]:below[-1] + int(2 * UI / step) + 1] * 1e3 - far
        fraction = -after[0] / (after[1] - after[0])
        passed = time[below[-1]] + fraction * step
        trace = after[:-1] + fraction * np.diff(after)
        switched = charge_time_ps(step * 1e12, trace, charge, rate)
        if not np.isfinite(switched):
            unswitched += 1
        delay = parameters.charge_delay_ps[hyst_code, kind, 0 if sign > 0 else 1]
        edges[index] = passed + (switched + delay) * 1e-12
    short = np.count_nonzero(overdrives < parameters.switch_overdrive_mv)
    if short or unswitched:
        raise AgreementError(f"{max(short, unswitched)} pulses fall short of the {parameters.switch_overdrive_mv:.1f} mV"
                             " switching overdrive or of the switching charge")
    return edges, overdrives


def own_trip_points_mv(parameters, hyst_code, trim_code, shifts_mv):
    """(up, down) of one pre-amplifier whose transistors carry shifts_mv, at its codes. Only a fitted trim can carry
    them, so a parameter set without it takes no shift but zeros."""
    try:
        shifts = np.asarray(shifts_mv, dtype=float)
    except (TypeError, ValueError) as error:
        raise AgreementError(f"threshold shifts: {error}") from error
    if shifts.ndim != 1 or not np.all(np.isfinite(shifts)):
        raise AgreementError(f"threshold shifts must be one finite value a transistor, got shape {shifts.shape}")
    if not fitted_trim(parameters):
        if np.any(shifts != 0):
            raise AgreementError(f"the {parameters.corner} parameters hold no fitted trim to carry threshold shifts")
        return trip_points_mv(parameters, hyst_code, trim_code, 0.0)
    if len(shifts) != len(parameters.cal_sensitivity):
        raise AgreementError(f"{len(shifts)} threshold shifts for {len(parameters.cal_sensitivity)} transistors")
    offset, curve, mode = trim_curves(parameters, shifts)
    return trip_points_mv(parameters, hyst_code, trim_code, offset[0], curve_mv=curve[0], mode_mv=mode[0])


# MODEL SIDE OF THE AGREEMENT
def model_lane(parameters, data_bits, clock_bits, window, codes, *, tx_skew_ps, shifts_mv):
    """The lane's pulse peak and sampling margin from the fitted parameters, for the bits both lanes sent.

    Bit k of either lane leaves the TX at k UI; window is the (first, stop) bit range that is compared. The
    sampling instant is the clock lane's pre-amplifier edge plus the clock path at the delay code and half to the
    SAFF clock pin (falling edges later by the duty-cycle error), plus tx_skew_ps, the clock lane's TX launch
    after the data lane's, plus the SAFF's aperture centre after its clock crossing, as on transistors.
    shifts_mv holds the "data" and "clock" pre-amplifiers' threshold shifts (mV, netlist order), the deck's own.
    """
    missing = [name for name in CODE_NAMES if name not in codes]
    if missing:
        raise AgreementError(f"codes: {', '.join(missing)} missing")
    if not isinstance(shifts_mv, dict) or not {"data", "clock"} <= set(shifts_mv):
        raise AgreementError(f"shifts_mv must hold the data and the clock pre-amplifier's shifts, got {shifts_mv!r}")
    if tx_skew_ps is None or isinstance(tx_skew_ps, bool) or not isinstance(tx_skew_ps, (int, float)) \
            or not math.isfinite(tx_skew_ps):
        raise AgreementError(f"tx_skew_ps must be a number of ps, got {tx_skew_ps!r}")
    centre = parameters.aperture_centre_ps
    if centre is None or not math.isfinite(centre):
        raise AgreementError(f"the {parameters.corner} parameters hold no aperture centre of the SAFF")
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
                                              codes["trim_data"], hyst, 0, shifts_mv["data"])

    # clock lane and the sampling edges
    clock_pad, clock_times, clock_signs = pad_waveform(parameters, clock_bits, codes["slew_clock"], clock_latency,
                                                       time)
    clock_edges, clock_overdrive = preamp_edges(parameters, time, clock_pad, clock_times + clock_latency,
                                                clock_signs, codes["trim_clock"], codes["hyst_clock"], 1,
                                                shifts_mv["clock"])
    clock_path = parameters.clock_path_ps[half, delay]
    duty = np.where(clock_signs < 0, parameters.duty_error_ps, 0.0)
    sampling = clock_edges + (clock_path + duty + tx_skew_ps + centre) * 1e-12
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
            "tx_skew_ps": float(tx_skew_ps), "aperture_centre_ps": float(centre)}
