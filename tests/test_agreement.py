import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from agreement import margin_error_pct, peak_error_pct, sampling_margin_ps  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import load_parameters, trip_points_mv  # noqa: E402
from model.agreement import AgreementError, eye_edge_distances, model_lane, peak_excess_pct, reversals  # noqa: E402
from model.lane import charge_time_ps  # noqa: E402

UI = 1 / 12e9
PS = 1e-12
STEP = 0.1e-12


# SYNTHETIC LANE RECORDS
def nrz(time, edges, amplitude=0.3, ramp=8 * PS):
    """A differential output that crosses zero exactly at each edge, alternating in sign."""
    level = np.full_like(time, -amplitude)
    for index, edge in enumerate(edges):
        sign = 1 if index % 2 == 0 else -1
        step = np.clip((time - edge) / ramp, -0.5, 0.5) + 0.5
        level += sign * 2 * amplitude * step
    return level


def clock_wave(time, edges, vdd=0.7, ramp=10 * PS):
    return nrz(time, edges, amplitude=vdd / 2, ramp=ramp) + vdd / 2


def eye_record(before_ps, after_ps, count=40, duty_ps=0.0):
    """Sampling edges every UI (both clock edges, falling ones duty_ps late); an eye whose latest crossing lies
    before_ps ahead of a sampling edge and whose earliest lies after_ps behind one, crossings spread between."""
    sampling = 1e-9 + np.arange(count) * UI + np.where(np.arange(count) % 2, duty_ps * PS, 0.0)
    spread = UI - (before_ps + after_ps + duty_ps) * PS
    offsets = np.resize([0.0, 1.0, 0.5, 0.25, 0.75], count) * spread
    crossings = 1e-9 + np.arange(count) * UI + duty_ps * PS + after_ps * PS + offsets
    time = np.arange(0.5e-9, 1e-9 + (count + 2) * UI, STEP)
    return time, nrz(time, crossings), clock_wave(time, sampling), (0.9e-9, 1e-9 + (count + 1) * UI)


# TRANSISTOR SIDE
@pytest.mark.parametrize("before, after", [(20.0, 35.0), (35.0, 20.0)])
def test_margin_is_the_nearer_eye_edge_in_either_order(before, after):
    time, preamp, clock, window = eye_record(before, after)
    margin, measured_before, measured_after = sampling_margin_ps(time, preamp, clock, window, UI)
    assert measured_before == pytest.approx(before, abs=0.3)
    assert measured_after == pytest.approx(after, abs=0.3)
    assert margin == pytest.approx(20.0, abs=0.3)


def test_late_falling_edges_narrow_the_side_they_move_toward():
    time, preamp, clock, window = eye_record(30.0, 25.0, duty_ps=4.0)
    margin, before, after = sampling_margin_ps(time, preamp, clock, window, UI)
    assert after == pytest.approx(25.0, abs=0.3)
    assert before == pytest.approx(30.0, abs=0.3)


def test_a_centred_edge_in_a_narrower_eye_gives_a_smaller_margin():
    wide = sampling_margin_ps(*eye_record(30.0, 30.0), UI)
    narrow = sampling_margin_ps(*eye_record(15.0, 15.0), UI)
    assert wide[0] == pytest.approx(30.0, abs=0.3)
    assert narrow[0] == pytest.approx(15.0, abs=0.3)


def test_clock_level_given_or_taken_from_the_swing_agree():
    time, preamp, clock, window = eye_record(20.0, 35.0)
    assert sampling_margin_ps(time, preamp, clock, window, UI, level=0.35)[0] == \
        pytest.approx(sampling_margin_ps(time, preamp, clock, window, UI)[0], abs=0.05)


def test_window_without_crossings_fails():
    time, preamp, clock, window = eye_record(20.0, 35.0)
    with pytest.raises(MeasureError):
        sampling_margin_ps(time, np.full_like(time, 0.3), clock, window, UI)


def test_window_without_clock_edges_fails():
    time, preamp, clock, window = eye_record(20.0, 35.0)
    with pytest.raises(MeasureError):
        sampling_margin_ps(time, preamp, np.full_like(time, 0.7), window, UI)


def test_window_outside_the_record_fails():
    time, preamp, clock, window = eye_record(20.0, 35.0)
    with pytest.raises(MeasureError):
        sampling_margin_ps(time, preamp, clock, (20e-9, 21e-9), UI)
    with pytest.raises(MeasureError):
        sampling_margin_ps(time, preamp, clock, (2e-9, 1e-9), UI)


def test_garbled_record_fails():
    time, preamp, clock, window = eye_record(20.0, 35.0)
    preamp[100] = np.nan
    with pytest.raises(MeasureError):
        sampling_margin_ps(time, preamp, clock, window, UI)
    with pytest.raises(MeasureError):
        sampling_margin_ps(time, preamp[:-5], clock, window, UI)


def test_edge_distances_fold_across_the_ui():
    # crossings from 70 ps after each sampling edge to 10 ps before the next, in a 100 ps UI
    sampling = np.arange(10) * 100.0
    crossings = np.concatenate([sampling - 10.0, sampling + 70.0, sampling + 80.0])
    assert eye_edge_distances(crossings, sampling, 100.0) == pytest.approx((10.0, 10.0, 70.0))
    assert eye_edge_distances(crossings, sampling + 5.0, 100.0) == pytest.approx((15.0, 15.0, 65.0))
    assert eye_edge_distances(crossings, sampling + 50.0, 100.0) == pytest.approx((20.0, 60.0, 20.0))


@pytest.mark.parametrize("late", [0, 1])
def test_each_side_takes_its_worst_sampling_edge_in_either_order(late):
    # crossings from 70 to 90 ps in a 100 ps UI; one edge of each pair 4 ps late sets after, the other sets before
    sampling = np.arange(10) * 100.0 + np.where(np.arange(10) % 2 == late, 4.0, 0.0)
    crossings = np.concatenate([np.arange(10) * 100.0 + 70.0, np.arange(10) * 100.0 + 90.0])
    assert eye_edge_distances(crossings, sampling, 100.0) == pytest.approx((10.0, 10.0, 66.0))


# AGREEMENT ERRORS
def test_errors_are_relative_to_the_transistors():
    assert peak_error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert peak_error_pct(100.0, 110.0) == pytest.approx(100 / 11)
    assert margin_error_pct(24.0, 30.0) == pytest.approx(20.0)
    assert margin_error_pct(30.0, 24.0) == pytest.approx(25.0)
    assert margin_error_pct(-5.0, 5.0) == pytest.approx(200.0)


@pytest.mark.parametrize("transistor", [0.0, None, float("nan"), "12"])
def test_errors_fail_without_a_transistor_figure(transistor):
    with pytest.raises(AgreementError):
        peak_error_pct(100.0, transistor)
    with pytest.raises(AgreementError):
        margin_error_pct(20.0, transistor)


def test_errors_fail_without_a_model_figure():
    with pytest.raises(AgreementError):
        margin_error_pct(None, 20.0)


@pytest.mark.parametrize("budget_mv, transistor_mv, expected", [(103.0, 100.0, 3.0), (100.0, 103.0, -300 / 103),
                                                                 (93.4, 83.1, 100 * 10.3 / 83.1)])
def test_budget_peak_excess_is_signed_and_relative_to_the_transistors(budget_mv, transistor_mv, expected):
    assert peak_excess_pct(budget_mv, transistor_mv) == pytest.approx(expected)


@pytest.mark.parametrize("budget_mv, transistor_mv", [(100.0, 0.0), (100.0, -80.0), (None, 100.0),
                                                      (float("nan"), 100.0), (100.0, float("inf")), ("100", 100.0),
                                                      (True, 100.0)])
def test_budget_peak_excess_fails_on_a_missing_or_garbled_figure(budget_mv, transistor_mv):
    with pytest.raises(AgreementError):
        peak_excess_pct(budget_mv, transistor_mv)


# MODEL SIDE
CODES = {"slew_data": 1, "slew_clock": 1, "hyst_data": 3, "hyst_clock": 3, "trim_data": 16, "trim_clock": 16,
         "delay": 20, "half": 0}
NOMINAL = {"data": np.zeros(60), "clock": np.zeros(60)}  # pre-amplifiers without mismatch


@pytest.fixture(scope="module")
def typical():
    """The typical parameters with a known charge law: no regeneration, 1000 mV ps, 8 ps after it for a rising and
    6 ps for a falling data edge, the lone bit's second edge as a lone transition, and the SAFF deciding at its
    clock crossing."""
    # the nominal cell's linear trim, so that a lane without offset sits symmetric at every code
    fitted = dataclasses.replace(load_parameters("typical"), cal_sensitivity=None)
    delays = np.tile([[8.0, 6.0], [8.0, 6.0]], (4, 1, 1))
    return dataclasses.replace(fitted, regeneration_per_ps=np.zeros(4), charge_mv_ps=np.full(4, 1000.0),
                               charge_delay_ps=delays, bit_shape_mv=fitted.pulse_shape_mv,
                               bit_cursors_mv=fitted.pulse_cursors_mv, aperture_centre_ps=0.0)


def lone_pulses(count=8, run=24):
    """Runs of 24 equal bits, so every pulse stands alone and the clock lane toggles every bit."""
    data = np.resize(np.repeat([0, 1], run), count * run)
    return data, np.arange(len(data)) % 2


def lone_edge_ps(parameters, slew, far_mv, delay_ps, charge_mv_ps=1000.0):
    """A lone pulse's edge after the pulse's peak, by a plain sum over the pulse from where it passes far_mv."""
    time = np.arange(-150.0, 100.0, 0.01)
    pad = np.interp(time, parameters.pulse_shape_ps, parameters.pulse_shape_mv[slew], left=0.0)
    index = np.flatnonzero((pad[:-1] < far_mv) & (pad[1:] >= far_mv))[-1] + 1
    charge = np.cumsum(pad[index:] - far_mv) * 0.01
    return time[index] + time[np.argmax(charge >= charge_mv_ps)] - time[0] + delay_ps


def test_lone_pulses_peak_at_the_fitted_peak_and_switch_after_the_charge(typical):
    data, clock = lone_pulses()
    figures = model_lane(typical, data, clock, (24, len(data) - 24), CODES, tx_skew_ps=0.0, shifts_mv=NOMINAL)
    peak = typical.pulse_cursors_mv[1][1]
    assert figures["peak_mv"] == pytest.approx(peak, abs=0.3)
    up, down = trip_points_mv(typical, 3, 16, 0.0)
    assert figures["data_overdrive_min_mv"] == pytest.approx(peak - max(up, -down), abs=0.5)
    rising, falling = lone_edge_ps(typical, 1, up, 8.0), lone_edge_ps(typical, 1, -down, 6.0)
    assert figures["data_edge_ps"] == pytest.approx(typical.pulse_latency_ps[1] + (rising + falling) / 2, abs=0.3)
    assert figures["data_edge_spread_ps"] == pytest.approx(abs(rising - falling), abs=0.3)


def test_lone_pulses_open_the_whole_ui_less_the_duty_cycle_error(typical):
    # no trim step and equal rising and falling delays, so both trip points sit symmetric and rising and falling
    # edges switch alike
    symmetric = dataclasses.replace(typical, trim_step_mv=0.0, charge_delay_ps=np.full((4, 2, 2), 7.0))
    data, clock = lone_pulses()
    figures = model_lane(symmetric, data, clock, (24, len(data) - 24), CODES, tx_skew_ps=0.0, shifts_mv=NOMINAL)
    assert figures["eye_width_ui"] == pytest.approx(1.0, abs=0.002)
    assert figures["before_ps"] + figures["after_ps"] == pytest.approx(
        UI / PS - figures["duty_error_ps"], abs=0.3)


def test_lone_pulses_open_the_ui_less_the_edge_spreads(typical):
    # no trim step, so both trip points sit symmetric and the eye narrows by the data edges' rise-fall split alone
    symmetric = dataclasses.replace(typical, trim_step_mv=0.0)
    data, clock = lone_pulses()
    figures = model_lane(symmetric, data, clock, (24, len(data) - 24), CODES, tx_skew_ps=0.0, shifts_mv=NOMINAL)
    assert figures["eye_width_ui"] == pytest.approx(1.0 - 2.0 / (UI / PS), abs=0.002)
    clock_split = abs(figures["duty_error_ps"] - 2.0)
    assert figures["before_ps"] + figures["after_ps"] == pytest.approx(UI / PS - 2.0 - clock_split, abs=0.3)


def test_tx_skew_moves_the_sampling_edge_one_for_one(typical):
    data, clock = lone_pulses()
    window = (24, len(data) - 24)
    base = model_lane(typical, data, clock, window, CODES, tx_skew_ps=0.0, shifts_mv=NOMINAL)
    later = model_lane(typical, data, clock, window, CODES, tx_skew_ps=3.0, shifts_mv=NOMINAL)
    assert later["after_ps"] - base["after_ps"] == pytest.approx(-3.0, abs=0.3)
    assert later["before_ps"] - base["before_ps"] == pytest.approx(3.0, abs=0.3)


@pytest.mark.parametrize("centre", [4.0, -4.0])
def test_the_aperture_centre_moves_the_sampling_instant_one_for_one(typical, centre):
    data, clock = lone_pulses()
    window = (24, len(data) - 24)
    base = model_lane(typical, data, clock, window, CODES, tx_skew_ps=0.0, shifts_mv=NOMINAL)
    moved = model_lane(dataclasses.replace(typical, aperture_centre_ps=centre), data, clock, window, CODES,
                       tx_skew_ps=0.0, shifts_mv=NOMINAL)
    assert moved["after_ps"] - base["after_ps"] == pytest.approx(-centre, abs=0.3)
    assert moved["before_ps"] - base["before_ps"] == pytest.approx(centre, abs=0.3)
    assert moved["aperture_centre_ps"] == centre


def test_model_side_fails_without_the_aperture_centre(typical):
    data, clock = lone_pulses()
    for centre in (None, float("nan")):
        with pytest.raises(AgreementError, match="aperture centre"):
            model_lane(dataclasses.replace(typical, aperture_centre_ps=centre), data, clock, (24, len(data) - 24),
                       CODES, tx_skew_ps=0.0, shifts_mv=NOMINAL)


def test_a_later_delay_code_moves_the_edge_by_its_clock_path_step(typical):
    data, clock = lone_pulses()
    window = (24, len(data) - 24)
    base = model_lane(typical, data, clock, window, CODES, tx_skew_ps=0.0, shifts_mv=NOMINAL)
    later = model_lane(typical, data, clock, window, CODES | {"delay": 21}, tx_skew_ps=0.0, shifts_mv=NOMINAL)
    step = typical.clock_path_ps[0, 21] - typical.clock_path_ps[0, 20]
    assert later["before_ps"] - base["before_ps"] == pytest.approx(step, abs=0.3)
    assert later["after_ps"] - base["after_ps"] == pytest.approx(-step, abs=0.3)


def test_model_side_fails_on_missing_codes_skew_or_window(typical):
    data, clock = lone_pulses()
    window = (24, len(data) - 24)
    with pytest.raises(AgreementError):
        model_lane(typical, data, clock, window, {key: CODES[key] for key in CODES if key != "half"}, tx_skew_ps=0.0,
                   shifts_mv=NOMINAL)
    with pytest.raises(AgreementError):
        model_lane(typical, data, clock, window, CODES, tx_skew_ps=None, shifts_mv=NOMINAL)
    with pytest.raises(AgreementError):
        model_lane(typical, data, clock, (0, len(data) + 8), CODES, tx_skew_ps=0.0, shifts_mv=NOMINAL)
    with pytest.raises(TypeError):
        model_lane(typical, data, clock, window, CODES)


def test_model_side_fails_without_the_charge_law_or_the_second_edge_pulse(typical):
    data, clock = lone_pulses()
    window = (24, len(data) - 24)
    for missing in ("charge_mv_ps", "regeneration_per_ps", "charge_delay_ps"):
        with pytest.raises(AgreementError, match="charge"):
            model_lane(dataclasses.replace(typical, **{missing: None}), data, clock, window, CODES, tx_skew_ps=0.0,
                       shifts_mv=NOMINAL)
    with pytest.raises(AgreementError, match="second edge"):
        model_lane(dataclasses.replace(typical, bit_shape_mv=None), data, clock, window, CODES, tx_skew_ps=0.0,
                   shifts_mv=NOMINAL)


def test_a_larger_charge_delays_the_data_edges_by_the_longer_sum(typical):
    data, clock = lone_pulses()
    window = (24, len(data) - 24)
    base = model_lane(typical, data, clock, window, CODES, tx_skew_ps=0.0, shifts_mv=NOMINAL)
    later = model_lane(dataclasses.replace(typical, charge_mv_ps=np.full(4, 1500.0)), data, clock, window, CODES,
                       tx_skew_ps=0.0, shifts_mv=NOMINAL)
    up, down = trip_points_mv(typical, 3, 16, 0.0)
    shift = np.mean([lone_edge_ps(typical, 1, far, 0.0, 1500.0) - lone_edge_ps(typical, 1, far, 0.0)
                     for far in (up, -down)])
    assert shift > 2.0
    assert later["data_edge_ps"] - base["data_edge_ps"] == pytest.approx(shift, abs=0.3)


def test_second_edge_pulse_takes_the_place_of_a_lone_pulse_after_a_single_bit(typical):
    # a second edge pulse 0.8 times as high leaves the lone pulses alone and lowers every pulse of the clock lane,
    # whose transitions all come 1 UI after the one before
    lower = dataclasses.replace(typical, bit_shape_mv=typical.pulse_shape_mv * 0.8,
                                bit_cursors_mv=typical.pulse_cursors_mv * 0.8)
    data, clock = lone_pulses()
    window = (24, len(data) - 24)
    base = model_lane(typical, data, clock, window, CODES, tx_skew_ps=0.0, shifts_mv=NOMINAL)
    lowered = model_lane(lower, data, clock, window, CODES, tx_skew_ps=0.0, shifts_mv=NOMINAL)
    assert lowered["peak_mv"] == pytest.approx(base["peak_mv"], abs=0.01)
    assert lowered["data_edge_ps"] == pytest.approx(base["data_edge_ps"], abs=0.01)
    clock_peak = base["clock_overdrive_mv"] + trip_points_mv(typical, 3, 16, 0.0)[0]
    assert lowered["clock_overdrive_mv"] == pytest.approx(base["clock_overdrive_mv"] - 0.2 * clock_peak, abs=1.0)


@pytest.mark.parametrize("edges, expected", [
    ([0, 1, 3, 4, 5, 8], [False, True, False, True, True, False]),
    ([2, 4, 5, 7], [False, False, True, False]),
])
def test_reversals_are_transitions_one_ui_after_the_last(edges, expected):
    assert reversals(np.array(edges) * UI + 3e-9).tolist() == expected


# CHARGE LAW
@pytest.mark.parametrize("overdrive, charge, rate, expected", [
    (10.0, 100.0, 0.0, 10.0),
    (10.0, 200.0, 0.0, 20.0),
    (10.0, 100.0, 0.05, np.log(1.5) / 0.05),
    (10.0, 100.0, -0.05, -np.log(0.5) / 0.05),
])
def test_charge_time_of_a_steady_overdrive(overdrive, charge, rate, expected):
    # the 0.25 ps steps take the growth one step at a time, within 0.15 ps of the exponential law here
    assert charge_time_ps(0.25, np.full(400, overdrive), charge, rate) == pytest.approx(expected, abs=0.15)


def test_charge_time_never_counts_below_zero_and_a_leak_can_stop_it():
    trace = np.r_[np.full(20, -10.0), np.full(400, 10.0)]
    assert charge_time_ps(0.25, trace, 100.0, 0.0) == pytest.approx(15.0, abs=0.2)
    assert np.isnan(charge_time_ps(0.25, np.full(400, 4.0), 100.0, -0.05))
    assert np.isnan(charge_time_ps(0.25, np.full(10, 10.0), 100.0, 0.0))


def test_charge_time_rejects_garbled_input():
    with pytest.raises(ValueError):
        charge_time_ps(0.25, [10.0, np.nan, 10.0], 100.0, 0.0)
    with pytest.raises(ValueError):
        charge_time_ps(0.25, [10.0], 100.0, 0.0)
    with pytest.raises(ValueError):
        charge_time_ps(0.25, np.full(10, 10.0), 0.0, 0.0)
    with pytest.raises(ValueError):
        charge_time_ps(0.25, np.full(10, 10.0), 100.0, np.inf)


def test_model_side_fails_when_a_pulse_cannot_switch_the_latch(typical):
    # a switching overdrive 150 mV larger than fitted leaves every lone pulse short of it
    data, clock = lone_pulses()
    model_lane(typical, data, clock, (24, len(data) - 24), CODES, tx_skew_ps=0.0, shifts_mv=NOMINAL)
    slow_latch = dataclasses.replace(typical, switch_overdrive_mv=typical.switch_overdrive_mv + 150.0)
    with pytest.raises(AgreementError):
        model_lane(slow_latch, data, clock, (24, len(data) - 24), CODES, tx_skew_ps=0.0, shifts_mv=NOMINAL)


# THE DECK'S OWN PRE-AMPLIFIERS
def with_fitted_trim(parameters, devices=4):
    """The parameters with a fitted trim that gives the nominal cell the plain trim line's trip points, and
    transistor 0 moving the threshold and midpoint 1 mV a mV, transistor 1 0.5 mV a mV."""
    cal = np.zeros(devices)
    cal[0], cal[1] = 1.0, 0.5
    return dataclasses.replace(
        parameters, trim_devices=np.arange(2, 7).reshape(5, 1) % devices,
        trim_weight_mv=parameters.trim_step_mv * 2.0 ** np.arange(5), trim_weight_sensitivity=np.zeros((5, 1)),
        cal_sensitivity=cal, mid_sensitivity=np.tile(cal, (4, 1)),
        cal_code0_mv=parameters.trim_step_mv * parameters.trim_mid_code, mid_minus_cal_mv=np.zeros((4, 32)))


def test_own_trip_points_move_with_each_transistor_s_shift(typical):
    from model.agreement import own_trip_points_mv
    fitted = with_fitted_trim(typical)
    plain = trip_points_mv(typical, 2, 16, 0.0)
    assert own_trip_points_mv(fitted, 2, 16, np.zeros(4)) == pytest.approx(plain)
    moved = own_trip_points_mv(fitted, 2, 16, [3.0, 0.0, 0.0, 0.0])
    assert np.subtract(moved, plain) == pytest.approx([3.0, 3.0])
    moved = own_trip_points_mv(fitted, 2, 16, [0.0, -4.0, 0.0, 0.0])
    assert np.subtract(moved, plain) == pytest.approx([-2.0, -2.0])
    assert own_trip_points_mv(typical, 2, 16, np.zeros(4)) == pytest.approx(plain)


@pytest.mark.parametrize("shifts", [[1.0, 0.0, 0.0], [np.nan, 0, 0, 0], [[0.0] * 4], "none", None])
def test_own_trip_points_refuse_garbled_shifts(typical, shifts):
    from model.agreement import own_trip_points_mv
    with pytest.raises(AgreementError):
        own_trip_points_mv(with_fitted_trim(typical), 2, 16, shifts)


def test_a_parameter_set_without_the_fitted_trim_takes_no_shift(typical):
    from model.agreement import own_trip_points_mv
    with pytest.raises(AgreementError, match="no fitted trim"):
        own_trip_points_mv(typical, 2, 16, [1.0, 0.0, 0.0, 0.0])


def test_the_model_side_takes_each_pre_amplifier_s_own_shifts(typical):
    fitted = with_fitted_trim(typical)
    data, clock = lone_pulses()
    window = (24, len(data) - 24)
    zeros = np.zeros(4)
    base = model_lane(fitted, data, clock, window, CODES, tx_skew_ps=0.0, shifts_mv={"data": zeros, "clock": zeros})
    assert base["data_overdrive_min_mv"] == pytest.approx(
        model_lane(typical, data, clock, window, CODES, tx_skew_ps=0.0, shifts_mv=NOMINAL)["data_overdrive_min_mv"])
    # the data cell 10 mV high is the plain cell with its trim line 10 mV higher
    raised = model_lane(fitted, data, clock, window, CODES, tx_skew_ps=0.0,
                        shifts_mv={"data": np.array([10.0, 0, 0, 0]), "clock": zeros})
    line = dataclasses.replace(typical, trim_mid_code=typical.trim_mid_code + 10.0 / typical.trim_step_mv)
    plain = model_lane(line, data, clock, window, CODES, tx_skew_ps=0.0, shifts_mv=NOMINAL)
    for figure in ("data_overdrive_min_mv", "data_edge_ps", "data_edge_spread_ps"):
        assert raised[figure] == pytest.approx(plain[figure]), figure
    assert raised["data_edge_spread_ps"] != pytest.approx(base["data_edge_spread_ps"], abs=0.5)
    assert raised["clock_overdrive_mv"] == pytest.approx(base["clock_overdrive_mv"])
    # the clock cell 10 mV high delays its rising edges and hastens its falling ones, which moves the sampling
    # instants of the odd SAFF against the even one's, and leaves the data cell alone
    shifted = model_lane(fitted, data, clock, window, CODES, tx_skew_ps=0.0,
                         shifts_mv={"data": zeros, "clock": np.array([0.0, 20.0, 0, 0])})
    assert shifted["data_overdrive_min_mv"] == pytest.approx(base["data_overdrive_min_mv"])
    assert shifted["data_edge_ps"] == pytest.approx(base["data_edge_ps"])
    moved = (shifted["before_ps"] - base["before_ps"], shifted["after_ps"] - base["after_ps"])
    assert max(abs(value) for value in moved) > 0.2, moved


def test_the_model_side_fails_without_both_pre_amplifiers_shifts(typical):
    data, clock = lone_pulses()
    window = (24, len(data) - 24)
    for shifts in ({"data": np.zeros(4)}, {"clock": np.zeros(4)}, None, [np.zeros(4), np.zeros(4)]):
        with pytest.raises(AgreementError):
            model_lane(typical, data, clock, window, CODES, tx_skew_ps=0.0, shifts_mv=shifts)
