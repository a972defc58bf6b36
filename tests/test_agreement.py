import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from agreement import margin_error_pct, peak_error_pct, sampling_margin_ps  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import load_parameters, preamp_delay_ps, trip_points_mv  # noqa: E402
from model.agreement import AgreementError, eye_edge_distances, model_lane  # noqa: E402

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


# MODEL SIDE
CODES = {"slew_data": 1, "slew_clock": 1, "hyst_data": 3, "hyst_clock": 3, "trim_data": 16, "trim_clock": 16,
         "delay": 20, "half": 0}


@pytest.fixture(scope="module")
def typical():
    return load_parameters("typical")


def lone_pulses(count=8, run=24):
    """Runs of 24 equal bits, so every pulse stands alone and the clock lane toggles every bit."""
    data = np.resize(np.repeat([0, 1], run), count * run)
    return data, np.arange(len(data)) % 2


def test_lone_pulses_peak_at_the_fitted_peak_and_switch_after_the_fitted_delay(typical):
    data, clock = lone_pulses()
    figures = model_lane(typical, data, clock, (24, len(data) - 24), CODES, tx_skew_ps=0.0)
    peak = typical.pulse_cursors_mv[1][1]
    assert figures["peak_mv"] == pytest.approx(peak, abs=0.3)
    up, down = trip_points_mv(typical, 3, 16, 0.0)
    delays = preamp_delay_ps(typical, np.array([peak - up, peak + down]))
    assert figures["data_edge_ps"] == pytest.approx(typical.pulse_latency_ps[1] + delays.mean(), abs=0.3)


# A listed miss: on the fitted pulse at 650 fF the clock lane's 0101 pad has a flat top, so the peak that the model
# takes for each clock edge wanders by 5 ps with the grid's phase and the sampling edges spread by that much more
# than the duty-cycle error.
@pytest.mark.xfail(reason="the clock lane's flat-topped pulse moves the model's peak time by 5 ps", strict=True)
def test_lone_pulses_open_the_whole_ui_less_the_duty_cycle_error(typical):
    # no trim step, so both trip points sit symmetric and rising and falling edges switch alike
    symmetric = dataclasses.replace(typical, trim_step_mv=0.0)
    data, clock = lone_pulses()
    figures = model_lane(symmetric, data, clock, (24, len(data) - 24), CODES, tx_skew_ps=0.0)
    assert figures["eye_width_ui"] == pytest.approx(1.0, abs=0.002)
    assert figures["before_ps"] + figures["after_ps"] == pytest.approx(
        UI / PS - figures["duty_error_ps"], abs=0.3)


def test_tx_skew_moves_the_sampling_edge_one_for_one(typical):
    data, clock = lone_pulses()
    window = (24, len(data) - 24)
    base = model_lane(typical, data, clock, window, CODES, tx_skew_ps=0.0)
    later = model_lane(typical, data, clock, window, CODES, tx_skew_ps=3.0)
    assert later["after_ps"] - base["after_ps"] == pytest.approx(-3.0, abs=0.3)
    assert later["before_ps"] - base["before_ps"] == pytest.approx(3.0, abs=0.3)


def test_a_later_delay_code_moves_the_edge_by_its_clock_path_step(typical):
    data, clock = lone_pulses()
    window = (24, len(data) - 24)
    base = model_lane(typical, data, clock, window, CODES, tx_skew_ps=0.0)
    later = model_lane(typical, data, clock, window, CODES | {"delay": 21}, tx_skew_ps=0.0)
    step = typical.clock_path_ps[0, 21] - typical.clock_path_ps[0, 20]
    assert later["before_ps"] - base["before_ps"] == pytest.approx(step, abs=0.3)
    assert later["after_ps"] - base["after_ps"] == pytest.approx(-step, abs=0.3)


def test_model_side_fails_on_missing_codes_skew_or_window(typical):
    data, clock = lone_pulses()
    window = (24, len(data) - 24)
    with pytest.raises(AgreementError):
        model_lane(typical, data, clock, window, {key: CODES[key] for key in CODES if key != "half"}, tx_skew_ps=0.0)
    with pytest.raises(AgreementError):
        model_lane(typical, data, clock, window, CODES, tx_skew_ps=None)
    with pytest.raises(AgreementError):
        model_lane(typical, data, clock, (0, len(data) + 8), CODES, tx_skew_ps=0.0)
    with pytest.raises(TypeError):
        model_lane(typical, data, clock, window, CODES)


def test_model_side_fails_when_a_pulse_cannot_switch_the_latch(typical):
    # a switching overdrive 150 mV larger than fitted leaves every lone pulse short of it
    data, clock = lone_pulses()
    model_lane(typical, data, clock, (24, len(data) - 24), CODES, tx_skew_ps=0.0)
    slow_latch = dataclasses.replace(typical, switch_overdrive_mv=typical.switch_overdrive_mv + 150.0)
    with pytest.raises(AgreementError):
        model_lane(slow_latch, data, clock, (24, len(data) - 24), CODES, tx_skew_ps=0.0)
