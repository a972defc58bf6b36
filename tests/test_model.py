import dataclasses
import sys
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import (ParameterError, Parameters, SliceModel, load_parameters, pulse_response,  # noqa: E402
                   sampling_phase_ps, trip_points_mv)
from model.lane import UI_PS, deck_shifts_mv, preamp_delay_ps, trim_curves  # noqa: E402

import prbs  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
CORNERS = ["typical", "slow", "fast"]
STAND_IN = {"typical": (3, 1), "slow": (2, 3), "fast": (3, 0)}  # hysteresis and slew codes of the lane bench
PRBS_CYCLES = 500  # 4,000 bits on each of 16 lanes
PARAMETERS = {corner: load_parameters(corner) for corner in CORNERS}


# SYNTHETIC PARAMETERS
def ideal(**changes):
    """A lane with a 100 mV single-cursor pulse, no crosstalk, noise or jitter, and a 20 ps pre-amplifier."""
    cursors = np.zeros((4, 10))
    cursors[:, 1] = 100.0
    values = dict(corner="ideal", pulse_cursors_mv=cursors, crosstalk_cursors_mv=np.zeros((4, 10)),
                  pulse_latency_ps=np.zeros(4), idle_leave_ratio=np.full(4, 0.5), idle_enter_ratio=np.full(4, 0.5),
                  pulse_shape_ps=np.array([-50.0, 0.0, 50.0]), pulse_shape_mv=np.tile([0.0, 100.0, 0.0], (4, 1)),
                  cursors_9db_mv=cursors * 0.8, crosstalk_9db_mv=np.zeros((4, 10)), latency_9db_ps=np.zeros(4),
                  shape_9db_mv=np.tile([0.0, 80.0, 0.0], (4, 1)),
                  hysteresis_mv=np.array([20.0, 40.0, 60.0, 80.0]), trim_step_mv=4.0, trim_mid_code=15.5,
                  switch_overdrive_mv=0.0,
                  delay_overdrive_mv=np.array([10.0, 100.0]), delay_ps=np.array([20.0, 20.0]),
                  aperture_ps=10.0, clock_to_q_ps=20.0, data_path_ps=0.0,
                  clock_path_ps=np.array([100.0 + np.arange(64) * 2.0, 100.0 + UI_PS / 2 + np.arange(64) * 2.0]),
                  spine_tap_ps=np.zeros(16), duty_error_ps=0.0, routing_skew_ps=0.0,
                  drift_supply_ps_per_pct=0.0, drift_temperature_ps_per_c=0.0, tx_path_ps=np.zeros(17),
                  noise_mv_rms=0.0, jitter_ps_rms=0.0, cal_noise_mv_rms=0.0)
    values.update(changes)
    return Parameters(**values)


def controls(trim=None, hyst=2, hyst_en=1, tx_idle=0, tx_en=1, slew=1, delay=0, half=0):
    def full(value, size):
        return np.full(size, value, dtype=int) if np.isscalar(value) else np.asarray(value)

    return {"trim": full(16 if trim is None else trim, 17), "hyst": full(hyst, 17), "hyst_en": full(hyst_en, 17),
            "tx_idle": full(tx_idle, 17), "tx_en": full(tx_en, 17), "slew": full(slew, 17),
            "delay": full(delay, 16), "half": full(half, 16)}


def quiet_model(parameters, **knobs):
    model = SliceModel(parameters, seed=3)
    model.offset_mv[:] = 0.0
    model.lane_skew_ps[:] = 0.0
    for name, value in knobs.items():
        setattr(model, name, value)
    return model


def bytes_of(stream_bits):
    """Serial bits (lanes x bits, bit 0 first) to one byte a lane a cycle."""
    return np.packbits(np.asarray(stream_bits, dtype=np.uint8).reshape(17, -1, 8), axis=2, bitorder="little")[:, :, 0]


def clock_bytes(cycles):
    return np.full(cycles, 0x55)


def run(model, data_bits, settings):
    """Send lanes x bits through the model; returns the received bits of the 16 data lanes."""
    sent = bytes_of(data_bits)
    received = [model.step(sent[:, cycle], settings) for cycle in range(sent.shape[1])]
    received = np.array(received).T.astype(np.uint8)
    return np.unpackbits(received[:, :, None], axis=2, bitorder="little").reshape(16, -1)


def streams(cycles, seed=0x7F):
    data = np.tile(np.array(list(prbs.prbs7(8 * cycles, seed=seed)), dtype=int), (17, 1))
    data[16] = np.tile([1, 0], 4 * cycles)
    return data


def best_lag(sent, received, lags=range(0, 48)):
    """Lag of least errors of received against sent, with the error count; the first 64 bits are settling."""
    scores = [(np.count_nonzero(received[64 + lag:] != sent[64:len(sent) - lag]), lag) for lag in lags]
    errors, lag = min(scores)
    return lag, errors


def centred_code(parameters, hyst, slew, half=0):
    """The delay code clear of the range ends whose edge sits nearest half a UI after lane 0's data edges."""
    phase = sampling_phase_ps(parameters, np.arange(64), half)
    miss = np.abs(np.mod(phase, UI_PS) - UI_PS / 2)
    inner = slice(4, 60)
    return 4 + int(np.argmin(miss[inner]))


# PRE-AMPLIFIER: PULSES AGAINST TRIP POINTS
@pytest.mark.parametrize("offset, rising_flips, falling_flips", [(30.0, False, True), (-30.0, True, False)])
def test_pulse_against_trip_points_both_ways(offset, rising_flips, falling_flips):
    # 70 mV pulses against trips at +80/-20 (offset +30) and +20/-80 (offset -30), hysteresis 50 mV
    parameters = ideal(pulse_cursors_mv=np.tile([0, 70.0, 0, 0, 0, 0, 0, 0, 0, 0], (4, 1)),
                       hysteresis_mv=np.array([20.0, 50.0, 60.0, 80.0]))
    up, down = trip_points_mv(parameters, 1, 15.5, offset)
    assert (up, down) == pytest.approx((50 + offset, -50 + offset))
    assert trip_points_mv(parameters, 1, 15, offset - 2.0) == pytest.approx((up, down))
    for start, before, after, flips in ((0, 0x00, 0xFF, rising_flips), (1, 0xFF, 0x00, falling_flips)):
        model = quiet_model(parameters)
        model.offset_mv[:] = offset - parameters.trim_step_mv * 0.5
        settings = controls(hyst=1, trim=15)
        model.step(np.full(17, before), settings)
        model.latch_state[:] = start
        model.step(np.full(17, after), settings)
        assert np.all(model.latch_state[:16] == (1 - start if flips else start)), (offset, start)


def test_pulse_above_and_below_trip_point():
    for peak, flips in ((61.0, True), (59.0, False)):
        parameters = ideal(pulse_cursors_mv=np.tile([0, peak, 0, 0, 0, 0, 0, 0, 0, 0], (4, 1)))
        for start, before, after in ((0, 0x00, 0xFF), (1, 0xFF, 0x00)):
            model = quiet_model(parameters)
            model.offset_mv[:] = -parameters.trim_step_mv * 0.5
            settings = controls(hyst=2, trim=15)  # trips at +/-60 mV
            model.step(np.full(17, before), settings)
            model.latch_state[:] = start
            model.step(np.full(17, after), settings)
            assert np.all(model.latch_state == (1 - start if flips else start)), (peak, start)


def test_pulse_needs_switching_overdrive():
    # 100 mV pulses against trips at +/-60 mV: 40 mV of overdrive
    for threshold, flips in ((45.0, False), (35.0, True)):
        parameters = ideal(switch_overdrive_mv=threshold)
        for start, before, after in ((0, 0x00, 0xFF), (1, 0xFF, 0x00)):
            model = quiet_model(parameters)
            model.offset_mv[:] = -parameters.trim_step_mv * 0.5
            settings = controls(hyst=2, trim=15)
            model.step(np.full(17, before), settings)
            model.latch_state[:] = start
            model.step(np.full(17, after), settings)
            assert np.all(model.latch_state[:16] == (1 - start if flips else start)), (threshold, start)


def test_residue_crossing_near_trip_point_flips_back():
    # a negative tail of -70 mV one UI after the peak crosses the -60 mV trip point and clears the latch, since
    # the switching overdrive applies to pulses only
    parameters = ideal(pulse_cursors_mv=np.tile([0, 100.0, -70.0, 0, 0, 0, 0, 0, 0, 0], (4, 1)),
                       switch_overdrive_mv=30.0)
    model = quiet_model(parameters)
    model.offset_mv[:] = -parameters.trim_step_mv * 0.5
    settings = controls(hyst=2, trim=15)
    model.step(np.zeros(17, dtype=int), settings)
    model.latch_state[:] = 0
    model.step(np.full(17, 0x80), settings)  # one rising transition at bit 7
    model.step(np.full(17, 0xFF), settings)
    assert np.all(model.latch_state == 0)


def test_idle_half_pulse_does_not_flip_opposite_latch():
    for leave, flips in ((0.5, False), (0.65, True)):
        model = quiet_model(ideal(idle_leave_ratio=np.full(4, leave)))
        model.offset_mv[:] = -2.0
        model.step(np.zeros(17, dtype=int), controls(hyst=2, trim=15, tx_idle=1))
        model.latch_state[:] = 1
        model.step(np.zeros(17, dtype=int), controls(hyst=2, trim=15))  # leaves idle with 0s: -50 or -65 mV
        assert np.all(model.latch_state == (0 if flips else 1))


def test_slow_first_transition_from_idle_keeps_opposite_latch():
    # the first pulse from VTT is about half a full one, 58 mV at slow against 50 mV of hysteresis and 34 of
    # switching overdrive; the full transition after it does switch
    parameters = dataclasses.replace(PARAMETERS["slow"], cal_sensitivity=None)  # the nominal cell's linear trim
    hyst, slew = STAND_IN["slow"]
    model = SliceModel(parameters, seed=4)
    model.offset_mv[:] = 0.0
    settings = controls(trim=16, hyst=hyst, slew=slew)
    model.step(np.zeros(17, dtype=int), {**settings, "tx_idle": np.ones(17, dtype=int)})
    model.latch_state[:] = 1
    model.step(np.zeros(17, dtype=int), settings)
    assert np.all(model.latch_state == 1)
    model.step(np.full(17, 0x0F), settings)
    assert np.all(model.latch_state == 0)


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_idle_first_transition_is_smaller_than_full(corner):
    parameters = PARAMETERS[corner]
    assert np.all(parameters.idle_leave_ratio > 0.3) and np.all(parameters.idle_leave_ratio < 0.7)
    assert np.all(parameters.idle_enter_ratio < 0.7)


def test_no_pulses_while_idle_or_disabled():
    model = quiet_model(ideal())
    model.latch_state[:] = 0
    for settings in (controls(tx_idle=1), controls(tx_en=0)):
        for byte in (0x0F, 0xF0, 0x55):
            model.step(np.full(17, byte), settings)
            assert np.all(model.latch_state == 0)


# HYSTERESIS SCALE AND TRIM
def test_hysteresis_scale_moves_trip_points():
    parameters = dataclasses.replace(PARAMETERS["typical"], cal_sensitivity=None)  # the nominal cell's linear trim
    for scale in (0.6, 1.6):
        for code in range(4):
            up, down = trip_points_mv(parameters, code, 16, 5.0, hysteresis_scale=scale)
            centre = 5.0 + parameters.trim_step_mv * (parameters.trim_mid_code - 16)
            assert up - centre == pytest.approx(scale * parameters.hysteresis_mv[code])
            assert centre - down == pytest.approx(scale * parameters.hysteresis_mv[code])
    single = trip_points_mv(parameters, 2, 16, 0.0, hysteresis=False)
    with_hysteresis = trip_points_mv(parameters, 2, 16, 0.0)
    assert single[0] == single[1] == pytest.approx(with_hysteresis[0] - parameters.hysteresis_mv[2])


def flip_code(model, lane):
    """First trim code from 0 upward whose cal_out is high, as the calibration rule sweeps."""
    for code in range(32):
        if model.cal_out(controls(trim=code, hyst_en=0, tx_idle=1))[lane]:
            return code
    return None


@pytest.mark.parametrize("corner", CORNERS)
def test_trim_sign(corner):
    model = SliceModel(PARAMETERS[corner], seed=5)
    model.offset_mv[:] = np.linspace(-30, 30, 17)
    assert np.all(model.cal_out(controls(trim=0, hyst_en=0, tx_idle=1)) == 0)
    assert np.all(model.cal_out(controls(trim=31, hyst_en=0, tx_idle=1)) == 1)
    codes = [flip_code(model, lane) for lane in range(17)]
    assert codes == sorted(codes) and codes[-1] - codes[0] >= 10
    assert flip_code(model, 0) < flip_code(model, 16)


def test_cal_out_with_hysteresis_is_latch_state():
    model = quiet_model(ideal())
    model.latch_state[:] = np.arange(17) % 2
    assert np.all(model.cal_out(controls(trim=0, hyst_en=1, tx_idle=1)) == np.arange(17) % 2)
    assert np.all(model.cal_out(controls(trim=31, hyst_en=1, tx_idle=1)) == np.arange(17) % 2)


def test_lane_zero_has_no_drawn_offset_without_the_fitted_trim():
    parameters = dataclasses.replace(PARAMETERS["typical"], cal_sensitivity=None)
    model = SliceModel(parameters, seed=9)
    assert model.offset_mv[0] == 0.0
    assert 4 < np.std(model.offset_mv[1:]) < 25
    assert np.all(SliceModel(parameters, seed=9).offset_mv == model.offset_mv)


def test_lanes_zero_and_sixteen_carry_the_deck_cells_in_every_draw():
    parameters = PARAMETERS["typical"]
    first, second = SliceModel(parameters, seed=9), SliceModel(parameters, seed=10)
    deck = trim_curves(parameters, np.array(deck_shifts_mv(len(parameters.cal_sensitivity))))[0]
    for model in (first, second):
        assert model.offset_mv[[0, 16]] == pytest.approx(deck)
    assert deck[0] != pytest.approx(deck[1], abs=1.0)
    assert not np.allclose(first.offset_mv[1:16], second.offset_mv[1:16])
    assert 4 < np.std(first.offset_mv[1:16]) < 25


# SAMPLING PHASE
def phase_errors(extra_ps):
    """Errors of an ideal lane whose clock edge sits extra_ps after its data edge (20 ps pre-amplifier on both)."""
    parameters = ideal()
    model = quiet_model(parameters)
    model.clock_shift_ps[:] = extra_ps - 100.0
    data = streams(60)
    received = run(model, data, controls(delay=0, hyst=2, trim=15))
    return best_lag(data[0], received[0])


@pytest.mark.parametrize("inside", [UI_PS / 2, 20.0, UI_PS - 20.0])
def test_sampling_inside_eye_is_clean(inside):
    lag, errors = phase_errors(inside)
    assert errors == 0


@pytest.mark.parametrize("edge", [2.0, UI_PS - 2.0])
def test_sampling_at_eye_edge_fails(edge):
    lag, errors = phase_errors(edge)
    assert errors > 20


def test_phase_past_a_ui_moves_stream_by_whole_bits():
    lags = [phase_errors(extra) for extra in (UI_PS / 2, 1.5 * UI_PS, 2.5 * UI_PS)]
    assert [errors for _, errors in lags] == [0, 0, 0]
    assert lags[1][0] - lags[0][0] == -1 and lags[2][0] - lags[0][0] == -2


def test_sampling_phase_follows_code_and_half():
    parameters = PARAMETERS["slow"]
    assert sampling_phase_ps(parameters, 63, 0) > sampling_phase_ps(parameters, 0, 0)
    assert sampling_phase_ps(parameters, 10, 1) - sampling_phase_ps(parameters, 10, 0) == pytest.approx(
        parameters.clock_path_ps[1, 10] - parameters.clock_path_ps[0, 10])
    assert np.all(np.diff(parameters.clock_path_ps, axis=1) >= 0)


# ROTATION, STUCK LANES, INJECTED ERRORS
def test_rotation_delays_stream_by_exactly_r_bits():
    model = quiet_model(ideal())
    model.rotation = np.arange(16) % 16
    data = streams(40)
    received = run(model, data, controls(delay=0, hyst=2, trim=15))
    base, errors = best_lag(data[0], received[0])
    assert errors == 0
    for lane in range(1, 16):
        assert best_lag(data[lane], received[lane]) == (base + lane, 0)


def test_stuck_lane_gives_constant_bytes():
    model = quiet_model(ideal())
    model.stuck[4], model.stuck[9] = 0, 1
    data = streams(30)
    sent = bytes_of(data)
    bytes_out = np.array([model.step(sent[:, cycle], controls(delay=0, trim=15)) for cycle in range(30)])[10:]
    assert np.all(bytes_out[:, 4] == 0) and np.all(bytes_out[:, 9] == 0xFF)
    assert len(set(bytes_out[:, 5])) > 3
    assert model.cal_out(controls())[4] == 0 and model.cal_out(controls())[9] == 1


def test_injected_errors_are_counted():
    data = streams(40)
    clean = run(quiet_model(ideal()), data, controls(delay=0, trim=15))
    model = quiet_model(ideal())
    sent = bytes_of(data)
    received = []
    for cycle in range(40):
        if cycle == 20:
            model.inject_errors(2, 11)
        received.append(model.step(sent[:, cycle], controls(delay=0, trim=15)))
    received = np.array(received).T.astype(np.uint8)[:, :, None]
    received = np.unpackbits(received, axis=2, bitorder="little").reshape(16, -1)
    assert np.count_nonzero(received != clean) == 11
    assert np.count_nonzero(received[2] != clean[2]) == 11
    assert list(model.errors_injected) == [0, 0, 11] + [0] * 13


# FORWARDED CLOCK
def test_clock_runs_only_when_clock_lane_switches():
    model = quiet_model(ideal())
    idle = controls(tx_idle=1, trim=15)
    for _ in range(5):
        assert not np.any(model.step(np.full(17, 0x55), idle))
        assert not model.clock_running
    for _ in range(5):
        model.step(np.full(17, 0x55), controls(trim=15))
    assert model.clock_running

    # a clock lane whose offset puts its up trip above its pulse stops the clock
    model.offset_mv[16] = 50.0
    for _ in range(5):
        model.step(np.full(17, 0x55), controls(trim=15))
    assert not model.clock_running


def test_clock_lane_offset_shifts_odd_samples():
    parameters = ideal(delay_overdrive_mv=np.array([10.0, 100.0]), delay_ps=np.array([40.0, 10.0]))
    shifts = []
    for offset in (0.0, 20.0):
        model = quiet_model(parameters)
        model.offset_mv[16] = offset
        # the edge 7 ps after the data edge: the even samples move away from it and the odd ones into it
        model.clock_shift_ps[:] = 7.0 - 100.0
        received = run(model, streams(40), controls(trim=15, hyst=1))
        shifts.append(best_lag(streams(40)[0], received[0])[1])
    assert shifts[0] == 0 and shifts[1] > 0


# PARAMETER FILES
def test_parameter_sets_load_and_name_their_runs():
    for corner, parameters in PARAMETERS.items():
        assert parameters.corner == corner
        assert set(parameters.runs) == {"pulse", "pulse_9db", "preamp", "sampler", "clock", "drift", "tx", "assumed",
                                         "trim"}
        assert all(corner in run or "assum" in run for run in parameters.runs.values())
    first = (ROOT / "model" / "parameters.toml").read_text().splitlines()[0]
    assert first.startswith("# Generated by model/characterise.py")


def test_slow_pulse_is_smaller_than_fast():
    slow, fast = PARAMETERS["slow"], PARAMETERS["fast"]
    assert slow.pulse_cursors_mv[3, 1] < fast.pulse_cursors_mv[0, 1]
    times, volts = pulse_response(slow, 3)
    assert volts.max() == pytest.approx(slow.pulse_cursors_mv[3, 1] / 1000, rel=0.05)
    assert times[np.argmax(volts)] == pytest.approx(0.0, abs=8.0)


# worst PRBS7 pulse at the RX pad in the lane bench (schematic, 2026-12-19) at its slew codes
LANE_PEAK_MV = {"typical": 126.8, "slow": 101.3, "fast": 163.6}


@pytest.mark.parametrize("corner", CORNERS)
def test_worst_prbs7_pulse_agrees_with_lane(corner):
    parameters = PARAMETERS[corner]
    slew = STAND_IN[corner][1]
    bits = np.array(list(prbs.prbs7(127 * 3, seed=0x7F)), dtype=int)
    steps = np.diff(np.r_[bits[0], bits])
    cursors = parameters.pulse_cursors_mv[slew]
    pad = sum(cursors[k + 1] * np.roll(steps, k) for k in range(-1, 9))
    worst = np.min(np.abs(pad[steps != 0][20:]))
    assert worst == pytest.approx(LANE_PEAK_MV[corner], rel=0.2)


def test_preamp_delay_falls_with_overdrive():
    for parameters in PARAMETERS.values():
        delays = preamp_delay_ps(parameters, np.array([5.0, 20.0, 60.0, 150.0]))
        assert np.all(np.diff(delays) <= 0) and delays[0] > delays[-1]


@pytest.mark.parametrize("name, message", [("garbled.toml", "garbled.toml"), ("missing_field.toml", "missing"),
                                           ("wrong_length.toml", "shape"), ("non_numeric.toml", "not numeric"),
                                           ("no_run.toml", "no run")])
def test_bad_parameter_file_raises(name, message):
    with pytest.raises(ParameterError, match=message):
        load_parameters("typical", CASES / name)


def test_short_array_in_a_later_group_raises(tmp_path):
    lines = (ROOT / "model" / "parameters.toml").read_text().splitlines()
    at = lines.index("[slow.clock]") + 2
    assert lines[at].startswith("path_ps = [[")
    lines[at] = lines[at].split(", ", 1)[0] + "]]"  # one code of one half
    (tmp_path / "short.toml").write_text("\n".join(lines))
    load_parameters("typical", tmp_path / "short.toml")
    with pytest.raises(ParameterError, match="path_ps: shape"):
        load_parameters("slow", tmp_path / "short.toml")


def test_agreement_fields_load_when_given_and_are_checked(tmp_path):
    lines = (ROOT / "model" / "parameters.toml").read_text().splitlines()
    kept = [line for line in lines if not line.startswith(("regeneration_per_ps", "charge_mv_ps", "charge_delay_ps",
                                                           "bit_cursors_mv", "bit_shape_mv"))]
    (tmp_path / "without.toml").write_text("\n".join(kept))
    bare = load_parameters("typical", tmp_path / "without.toml")
    assert bare.charge_mv_ps is None and bare.bit_shape_mv is None
    at = kept.index("[typical.preamp]") + 1
    added = kept[:at] + ["regeneration_per_ps = [0.01, 0.02, 0.03, 0.04]", "charge_mv_ps = [900, 800, 700, 600]",
                         "charge_delay_ps = " + str([[[9.0, 7.0], [11.0, 6.0]]] * 4)] + kept[at:]
    (tmp_path / "with.toml").write_text("\n".join(added))
    loaded = load_parameters("typical", tmp_path / "with.toml")
    assert loaded.charge_mv_ps.tolist() == [900, 800, 700, 600]
    assert loaded.charge_delay_ps.shape == (4, 2, 2) and loaded.charge_delay_ps[2, 1, 0] == 11.0
    added[at + 2] = "charge_delay_ps = " + str([[9.0, 7.0], [11.0, 6.0]])
    (tmp_path / "flat.toml").write_text("\n".join(added))
    with pytest.raises(ParameterError, match="charge_delay_ps"):
        load_parameters("typical", tmp_path / "flat.toml")


def test_missing_corner_and_file_raise():
    with pytest.raises(ParameterError, match="no corner 'nokit'"):
        load_parameters("nokit")
    with pytest.raises(ParameterError, match="No such file"):
        load_parameters("typical", CASES / "absent.toml")


def test_bad_inputs_raise():
    model = SliceModel(PARAMETERS["typical"])
    with pytest.raises(ValueError, match="hyst"):
        settings = controls()
        del settings["hyst"]
        model.step(np.zeros(17, dtype=int), settings)
    with pytest.raises(ValueError, match="trim"):
        model.step(np.zeros(17, dtype=int), controls(trim=32))
    with pytest.raises(ValueError, match="delay"):
        model.step(np.zeros(17, dtype=int), {**controls(), "delay": np.zeros(17, dtype=int)})
    with pytest.raises(ValueError, match="tx_bytes"):
        model.step(np.zeros(16, dtype=int), controls())
    with pytest.raises(ValueError, match="tx_bytes"):
        model.step(np.full(17, 256), controls())


# PRBS7 AT EACH CORNER
def prbs_errors(corner, code_of):
    parameters = PARAMETERS[corner]
    hyst, slew = STAND_IN[corner]
    model = SliceModel(parameters, seed=11)
    model.offset_mv[:] = 0.0
    trim = int(np.ceil(parameters.trim_mid_code))
    code = code_of(parameters, hyst, slew)
    data = streams(PRBS_CYCLES)
    data[1:16] = [np.array(list(prbs.prbs7(8 * PRBS_CYCLES, seed=seed))) for seed in range(3, 48, 3)]
    preamble = np.tile(np.r_[np.zeros(8), np.ones(8)].astype(int), (17, 1))
    settings = controls(trim=trim, hyst=hyst, slew=slew, delay=code)
    sent = np.concatenate([preamble, data], axis=1)
    received = run(model, sent, settings)
    return sum(best_lag(sent[lane], received[lane])[1] for lane in range(16)), code


@pytest.mark.parametrize("corner", CORNERS)
def test_prbs7_centred_code_is_error_free(corner):
    errors, code = prbs_errors(corner, centred_code)
    assert errors == 0, f"{errors} errors in 16 x {8 * PRBS_CYCLES} bits at code {code}"


@pytest.mark.parametrize("corner", CORNERS)
def test_prbs7_code_at_eye_edge_gives_errors(corner):
    def edge_code(parameters, hyst, slew):
        centre = centred_code(parameters, hyst, slew)
        step = np.diff(parameters.clock_path_ps[0]).mean()
        # half a UI from the centre, on whichever side the code range reaches
        shift = round(UI_PS / 2 / step)
        return centre + shift if centre + shift <= 63 else centre - shift
    errors, code = prbs_errors(corner, edge_code)
    assert errors > 50, f"{errors} errors at code {code}"


# SPEED
def test_step_is_fast():
    model = SliceModel(PARAMETERS["typical"], seed=1)
    settings = controls(delay=1)
    for _ in range(20):
        model.step(np.full(17, 0x55), settings)
    # CPU time of this process, since wall time also counts the other processes of a run (pytest runs beside
    # signoff in make check, and a step took 4.7 ms of wall time under that load)
    start = time.process_time()
    for _ in range(500):
        model.step(np.full(17, 0x5A), settings)
    assert (time.process_time() - start) / 500 < 2e-3


# FITTED TRIM
def fitted_stand_in(weight_mv=(4.0, 8.0, 16.0, 32.0, 64.0), devices=3):
    """A parameter set carrying a fitted trim: an ideal 4 mV DAC whose calibration threshold crosses zero
    between codes 15 and 16, a midpoint 2 mV above the calibration threshold, three transistors, and one switch
    a weight (the second transistor for the 16-unit weight, the first for the others)."""
    from types import SimpleNamespace
    return SimpleNamespace(
        trim_devices=np.array([[0], [0], [0], [0], [1]]), trim_weight_mv=np.array(weight_mv),
        trim_weight_sensitivity=np.zeros((5, 1)), cal_sensitivity=np.array([1.0, -1.0, 0.2]), cal_code0_mv=62.0,
        mid_sensitivity=np.array([[1.0, -1.0, 0.2], [1.0, -1.0, 0.3], [1.0, -1.0, 0.2], [1.0, -1.0, 0.2]]),
        mid_minus_cal_mv=np.full((4, 32), 2.0), hysteresis_mv=np.array([20.0, 40.0, 60.0, 80.0]))


def test_fitted_trim_rounds_to_the_nearest_code():
    from model.lane import calibrated_code, trim_curves
    parameters = fitted_stand_in()
    # 5.0 mV of offset: thresholds at codes 16 and 17 are 62 - 64 + 5 = 3 and -1, so calibration keeps 17 and
    # the midpoint sits at -1 + 2 = 1 mV
    offset, curve, mode = trim_curves(parameters, np.array([[5.0, 0.0, 0.0]]))
    assert offset == pytest.approx([5.0])
    code = int(calibrated_code(offset, curve)[0])
    assert code == 17
    assert offset[0] + curve[0, code] + mode[0, 1, code] == pytest.approx(1.0)
    # the sign of the shift matters: -5 mV keeps code 15, where the threshold is 62 - 60 - 5 = -3 mV
    offset, curve, _ = trim_curves(parameters, np.array([[-5.0, 0.0, 0.0]]))
    assert int(calibrated_code(offset, curve)[0]) == 15


def test_fitted_trim_mode_follows_each_transistor():
    from model.lane import trim_curves
    parameters = fitted_stand_in()
    # the third transistor moves the code-1 midpoint 0.1 mV a mV more than the calibration threshold
    _, _, mode = trim_curves(parameters, np.array([[0.0, 0.0, 10.0], [0.0, 0.0, -10.0]]))
    assert mode[:, 1, 16] == pytest.approx([3.0, 1.0])
    assert mode[:, 0, 16] == pytest.approx([2.0, 2.0])


def test_fitted_trim_weight_error_moves_its_codes_only():
    from model.lane import trim_curves
    parameters = fitted_stand_in()
    parameters.trim_weight_sensitivity[4, 0] = 0.5  # the 16-unit weight grows 0.5 mV a mV of its switch's shift
    offset, curve, _ = trim_curves(parameters, np.array([[0.0, 2.0, 0.0]]))
    _, nominal, _ = trim_curves(parameters)
    # the switch moves code 16's threshold by its calibration sensitivity, -2 mV, of which the weight's 1 mV is
    # the trim's own share: codes below 16 keep the rest, codes from 16 take it all
    assert offset[0] + curve[0, :16] == pytest.approx(nominal[0, :16] - 1.0)
    assert offset[0] + curve[0, 16:] == pytest.approx(nominal[0, 16:] - 2.0)


# The curve's step is 4 mV and the calibration threshold sits half a step below the midpoint, as the rounding
# unit puts it: the midpoint at code c is offset + 62 - 4 c, the threshold 2 mV lower.
ROUNDED_CURVE = 60.0 - 4.0 * np.arange(32)


@pytest.mark.parametrize("offset_mv, code", [
    (-57.0, 1),    # midpoints +5 and +1 mV at codes 0 and 1: low at code 0, so code 1 is kept
    (0.0, 16),
    (63.0, 31),    # midpoint +1 mV at code 31, threshold -1 mV: the flip comes at the last code
])
def test_calibrated_code_keeps_a_flip_up_to_code_31(offset_mv, code):
    from model.lane import calibrated_code
    assert int(calibrated_code(offset_mv, ROUNDED_CURVE)) == code
    assert calibrated_code(np.array([0.0, offset_mv]), np.array([ROUNDED_CURVE] * 2)).tolist() == [16, code]


@pytest.mark.parametrize("offset_mv", [
    -61.0,   # midpoint +1 mV at code 0, within half a step, but high at code 0 as one far beyond is
    -63.0,   # midpoint -1 mV at code 0
    -90.0,
    65.0,    # midpoint +3 mV at code 31, threshold +1 mV: never high
    100.0,
])
def test_calibrated_code_fails_a_lane_high_at_code_0_or_never_high(offset_mv):
    from model.lane import calibrated_code
    with pytest.raises(ValueError, match=r"lanes \[1\]"):
        calibrated_code(np.array([0.0, offset_mv]), np.array([ROUNDED_CURVE] * 2))
    with pytest.raises(ValueError):
        calibrated_code(offset_mv, ROUNDED_CURVE)


def test_calibrated_code_takes_the_first_high_after_a_low():
    from model.lane import calibrated_code
    # high at code 0, low at code 1, high from code 2: the logic's sweep flags the flip at code 2
    curve = np.array([-1.0, 1.0] + [-1.0] * 30)
    assert int(calibrated_code(0.0, curve)) == 2
    # and low at code 0, high at 1, low at 2: the first flip
    curve = np.array([1.0, -1.0, 1.0] + [-1.0] * 29)
    assert int(calibrated_code(0.0, curve)) == 1


def test_fitted_trim_garbled_shifts_fail():
    from model.lane import trim_curves
    parameters = fitted_stand_in()
    with pytest.raises(ValueError):
        trim_curves(parameters, np.array([[1.0, np.nan, 0.0]]))
    with pytest.raises(ValueError):
        trim_curves(parameters, np.array([[1.0, 0.0]]))


# EDGE RESPONSES
@pytest.mark.parametrize("second_edge_mv, returns", [(100.0, True), (50.0, False)])
def test_second_edge_of_a_lone_bit_takes_its_own_pulse(second_edge_mv, returns):
    # a lone high bit: the rise is a lone transition (100 mV against trips at +/-60 mV), the fall comes 1 UI after
    # it and takes the 1 UI pulse, which clears the latch only when it passes the trip point
    lone = np.tile([0, 100.0, 0, 0, 0, 0, 0, 0, 0, 0], (4, 1))
    edges = np.stack([lone * second_edge_mv / 100.0, lone], axis=1)
    parameters = ideal(edge_cursors_mv=edges)
    model = quiet_model(parameters)
    model.offset_mv[:] = -parameters.trim_step_mv * 0.5
    settings = controls(hyst=2, trim=15)
    model.step(np.zeros(17, dtype=int), settings)
    model.latch_state[:] = 0
    model.step(np.full(17, 0x08), settings)  # bit 3 high alone
    model.step(np.zeros(17, dtype=int), settings)
    assert np.all(model.latch_state == (0 if returns else 1))


def test_edge_two_ui_after_takes_the_two_ui_pulse():
    # two high bits: the fall comes 2 UI after the rise, so a small 2 UI pulse keeps the latch high while the
    # 1 UI pulse, large here, is not used
    lone = np.tile([0, 100.0, 0, 0, 0, 0, 0, 0, 0, 0], (4, 1))
    parameters = ideal(edge_cursors_mv=np.stack([lone, lone * 0.5], axis=1))
    model = quiet_model(parameters)
    model.offset_mv[:] = -parameters.trim_step_mv * 0.5
    settings = controls(hyst=2, trim=15)
    model.step(np.zeros(17, dtype=int), settings)
    model.latch_state[:] = 0
    model.step(np.full(17, 0x18), settings)  # bits 3 and 4 high
    model.step(np.zeros(17, dtype=int), settings)
    assert np.all(model.latch_state == 1)


def test_fitted_trim_agrees_with_the_offset_bench_model():
    # the bit-level model and the budget draw lanes through the same equations as model/trim.py
    from model.lane import calibrated_code, trim_curves
    from model.trim import trimmed
    parameters = fitted_stand_in()
    parameters.trim_weight_sensitivity[4, 0] = 0.3
    parameters.trim_weight_sensitivity[1, 0] = -0.2
    shifts = np.random.default_rng(7).normal(0.0, 8.5, (6, 3))
    offset, curve, mode = trim_curves(parameters, shifts)
    codes = calibrated_code(offset, curve)
    for lane, shift in enumerate(shifts):
        reference = trimmed(parameters, shift)
        assert offset[lane] + curve[lane] == pytest.approx(reference.cal_mv)
        assert codes[lane] == reference.code
        assert offset[lane] + curve[lane, codes[lane]] + mode[lane, :, codes[lane]] == pytest.approx(reference.mid_mv)
