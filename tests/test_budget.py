import dataclasses
import importlib.util
import itertools
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import ParameterError, SliceModel, load_parameters  # noqa: E402
from model.budget import (DRIFT_FIT_CODE, BudgetError, alternating_peak, bathtub_ber, budget, drift_ps,  # noqa: E402
                          edge_responses, lane_draws, lane_drift_ps, peak_distortion, q_at, retrain_default_cycles, retrain_interval_cycles,
                          run_target_codes, sampling_margin_ps, slew_choice, slew_figures, worst_crosstalk)
from model.lane import UI_PS, preamp_delay_ps  # noqa: E402
from model import report  # noqa: E402

CASES = ROOT / "tests" / "cases"
Q = 7.034484
STAND_IN_FIELDS = {"tx_path_ps", "drift_supply_ps_per_pct", "drift_temperature_ps_per_c", "cursors_9db_mv",
                   "crosstalk_9db_mv", "latency_9db_ps", "shape_9db_mv", "edge_cursors_mv", "edge_cursors_9db_mv"}


@pytest.fixture(scope="module")
def stand_in_file(tmp_path_factory):
    """The model's current parameter file with the stand-in fields laid over it, written afresh."""
    spec = importlib.util.spec_from_file_location("stand_in", CASES / "budget" / "stand_in.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.write(output=tmp_path_factory.mktemp("budget") / "parameters_stand_in.toml")


# SYNTHETIC PARAMETERS
def settled(cursors):
    """Edge responses of a driver that settles within 1 UI: the lone pulse 1 and 2 UI after the edge before."""
    cursors = np.asarray(cursors, dtype=float)
    return np.repeat(cursors[..., None, :], 2, axis=-2)


def flat(**changes):
    """A 100 mV single-cursor pulse, no crosstalk, noise, jitter, skew or drift, and a 20 ps pre-amplifier; a
    driver that settles within 1 UI unless edge responses are given."""
    cursors = np.zeros((4, 10))
    cursors[:, 1] = 100.0
    values = dict(corner="flat", pulse_cursors_mv=cursors, crosstalk_cursors_mv=np.zeros((4, 10)),
                  pulse_latency_ps=np.zeros(4), cursors_9db_mv=cursors * 0.7, crosstalk_9db_mv=np.zeros((4, 10)),
                  latency_9db_ps=np.zeros(4), hysteresis_mv=np.array([20.0, 40.0, 60.0, 80.0]), trim_step_mv=4.0,
                  trim_mid_code=15.5, switch_overdrive_mv=0.0, delay_overdrive_mv=np.array([10.0, 100.0]),
                  delay_ps=np.array([20.0, 20.0]), aperture_ps=0.0, clock_to_q_ps=20.0, data_path_ps=0.0,
                  clock_path_ps=np.array([100.0 + np.arange(64) * 2.0, 100.0 + UI_PS / 2 + np.arange(64) * 2.0]),
                  spine_tap_ps=np.zeros(16), duty_error_ps=0.0, routing_skew_ps=0.0, noise_mv_rms=0.0,
                  jitter_ps_rms=0.0, cal_noise_mv_rms=0.0, drift_supply_ps_per_pct=0.0,
                  drift_temperature_ps_per_c=0.0, tx_path_ps=np.zeros(17))
    values.update(changes)
    values.setdefault("edge_cursors_mv", settled(values["pulse_cursors_mv"]))
    values.setdefault("edge_cursors_9db_mv", settled(values["cursors_9db_mv"]))
    return SimpleNamespace(**values)


def codes(lanes=2, trim=15, delay=5, half=0, hyst=1, slew=0, clock=None):
    def per_lane(value):
        return np.full(lanes, value, dtype=int) if np.isscalar(value) else np.asarray(value, dtype=int)

    return {"trim": per_lane(trim), "delay": per_lane(delay), "half": per_lane(half), "hyst": per_lane(hyst),
            "slew": per_lane(slew), "clock": clock or {"trim": 15, "hyst": 0, "slew": 0}}


def trimmed(parameters, seed=1):
    """Trim codes that leave lanes 0 and 1 with no offset: the trim step is set to an eighth of lane 1's drawn
    offset, and lane 0 has none drawn."""
    offset, _ = lane_draws(parameters, seed)
    parameters.trim_step_mv = abs(offset[1]) / 8
    parameters.trim_mid_code = 15.0
    return [15, 15 + 8 * int(np.sign(offset[1]))]


def pad_at_peak(cursors, bits):
    """Pad voltage at the peak of the second-to-last bit, summed transition by transition."""
    levels = np.asarray(bits)
    transitions = np.diff(levels)  # transition at bit k is bits[k] - bits[k-1]
    n = len(levels) - 2
    return sum(cursors[i] * transitions[n + 1 - i - 1] for i in range(len(cursors)) if 0 <= n + 1 - i - 1)


# Q
def test_q_at_closed_form_and_table():
    assert q_at(1e-12) == pytest.approx(Q, abs=1e-5)
    assert q_at(1e-9) == pytest.approx(5.9978, abs=1e-3)
    assert q_at(0.5 * math.erfc(3 / math.sqrt(2))) == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("ber", [0.0, -1e-12, 0.5, 1.0, float("nan")])
def test_q_at_rejects_a_rate_out_of_range(ber):
    with pytest.raises(ValueError):
        q_at(ber)


# PEAK DISTORTION
HAND_MADE = [2.0, 100.0, 30.0, -10.0, 0, 0, 0, 0, 0, 0]


def lone(cursors):
    """The same pulse at every spacing."""
    return np.tile(np.asarray(cursors, dtype=float), (3, 1))


def pad_of_history(edges, bits):
    """Pad voltage at the peak of the second-to-last bit, transition by transition, each with the pulse of its
    spacing from the transition before it (the last row for 3 UI and more)."""
    edges = np.asarray(edges)
    n = len(bits) - 2
    pad = 0.0
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1] or not 0 <= n + 1 - k < edges.shape[1]:
            continue
        earlier = [j for j in range(max(k - 2, 1), k) if bits[j] != bits[j - 1]]
        spacing = k - earlier[-1] if earlier else 3
        pad += (bits[k] - bits[k - 1]) * edges[spacing - 1, n + 1 - k]
    return pad


def test_peak_distortion_of_a_hand_made_pulse():
    # steps 2, 98, -70, -40, 10: the worst rising transition follows a rise two bits back and precedes a fall
    eye = peak_distortion(lone(HAND_MADE))
    assert eye.worst_peak_mv == pytest.approx(58.0)
    assert eye.worst_pattern == (0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0, 1, 0)
    assert eye.best_peak_mv == pytest.approx(110.0)
    assert eye.best_pattern == (0, 0, 0, 0, 0, 0, 0, 0, 1, 0, 0, 1, 1)
    assert eye.residue_mv == pytest.approx(12.0)
    assert eye.residue_pattern == (0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 0)


def test_peak_distortion_patterns_give_their_values():
    eye = peak_distortion(lone(HAND_MADE))
    assert pad_at_peak(HAND_MADE, eye.worst_pattern) == pytest.approx(eye.worst_peak_mv)
    assert pad_at_peak(HAND_MADE, eye.best_pattern) == pytest.approx(eye.best_peak_mv)
    assert pad_at_peak(HAND_MADE, eye.residue_pattern) == pytest.approx(-eye.residue_mv)


def test_peak_distortion_against_every_pattern():
    cursors = np.random.default_rng(5).normal(0, 10, 10)
    cursors[1] = 100.0
    rising, held = [], []
    for bits in itertools.product((0, 1), repeat=11):
        if bits[-3:-1] == (0, 1):
            rising.append(pad_at_peak(cursors, bits))
        if bits[-3:-1] == (1, 1):
            held.append(pad_at_peak(cursors, bits))
    eye = peak_distortion(lone(cursors))
    assert eye.worst_peak_mv == pytest.approx(min(rising))
    assert eye.best_peak_mv == pytest.approx(max(rising))
    assert eye.residue_mv == pytest.approx(-min(held))


# The edges of a driver that has not settled: 1 UI after the edge before, 2 UI after, and 3 UI or more.
UNSETTLED = [[4.0, 80.0, 10.0, 0, 0, 0, 0, 0, 0, 0],
             [0.0, 90.0, 20.0, 0, 0, 0, 0, 0, 0, 0],
             [-2.0, 100.0, 30.0, -8.0, 0, 0, 0, 0, 0, 0]]


def test_peak_distortion_of_hand_made_edge_responses():
    # worst: 0111 before the rise, so the rise is 1 UI after a fall that is 3 UI after its own rise, then a fall:
    # 80 - 30 - 4; the lone pulse alone would give 100 - 30 - 8 + 0 = 62
    eye = peak_distortion(UNSETTLED)
    assert eye.worst_peak_mv == pytest.approx(46.0)
    assert eye.worst_pattern == (0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 0, 1, 0)
    # best: three bits low before the rise
    assert eye.best_peak_mv == pytest.approx(100.0)
    assert eye.best_pattern == (0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1)
    # residue: a rise 3 UI after the edge before, two bits ahead of the held bit
    assert eye.residue_mv == pytest.approx(8.0)
    assert eye.residue_pattern == (0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1)
    for pattern, value in ((eye.worst_pattern, 46.0), (eye.best_pattern, 100.0), (eye.residue_pattern, -8.0)):
        assert pad_of_history(UNSETTLED, pattern) == pytest.approx(value)


def test_peak_distortion_of_edge_responses_against_every_pattern():
    edges = np.random.default_rng(7).normal(0, 8, (3, 10))
    edges[:, 1] = [70.0, 90.0, 100.0]
    rising, held = [], []
    for bits in itertools.product((0, 1), repeat=13):
        if bits[-3:-1] == (0, 1):
            rising.append(pad_of_history(edges, bits))
        if bits[-3:-1] == (1, 1):
            held.append(pad_of_history(edges, bits))
    eye = peak_distortion(edges)
    assert eye.worst_peak_mv == pytest.approx(min(rising))
    assert eye.best_peak_mv == pytest.approx(max(rising))
    assert eye.residue_mv == pytest.approx(max(-min(held), 0.0))
    assert pad_of_history(edges, eye.worst_pattern) == pytest.approx(eye.worst_peak_mv)


@pytest.mark.parametrize("one, two, pattern", [(60.0, 80.0, (1, 0, 1, 0)), (80.0, 60.0, (1, 0, 0, 1, 0))])
def test_worst_peak_follows_the_weaker_spacing_in_both_orders(one, two, pattern):
    edges = np.zeros((3, 10))
    edges[:, 1] = [one, two, 100.0]
    eye = peak_distortion(edges)
    assert eye.worst_peak_mv == pytest.approx(60.0)
    assert eye.worst_pattern[-len(pattern):] == pattern and sum(eye.worst_pattern) == 2
    assert eye.best_peak_mv == pytest.approx(100.0)
    assert eye.residue_mv == pytest.approx(0.0)


def test_peak_distortion_of_an_inverted_pulse_is_caught():
    # a pulse of the wrong sign has no positive peak: the worst peak must come out negative
    assert peak_distortion(lone([-value for value in HAND_MADE])).worst_peak_mv == pytest.approx(-110.0)
    assert peak_distortion(-np.array(UNSETTLED)).worst_peak_mv == pytest.approx(-100.0)


def test_crosstalk_either_sign_and_both_orders():
    assert worst_crosstalk([0, -3.0, 1.0, 0, 0])[0] == pytest.approx(4.0)
    assert worst_crosstalk([0, 3.0, -1.0, 0, 0])[0] == pytest.approx(4.0)
    value, pattern = worst_crosstalk([0, -3.0, 1.0, 0, 0])
    assert abs(pad_at_peak([0, -3.0, 1.0, 0, 0], pattern)) == pytest.approx(value)


def test_clock_pattern_peak():
    assert alternating_peak(lone(HAND_MADE)) == pytest.approx(100 - 2 - 30 - 10)
    # every edge of 0101 comes 1 UI after the one before: 80 - 4 - 10, not the lone 100 + 2 - 30 - 8
    assert alternating_peak(UNSETTLED) == pytest.approx(66.0)


@pytest.mark.parametrize("edges", [[], [1.0, 2.0], HAND_MADE, [HAND_MADE, HAND_MADE], lone([0, 100.0]),
                                   lone([0, 100.0, float("nan")]), np.r_[UNSETTLED[:2], [[0, 100.0, np.inf] + [0] * 7]],
                                   [UNSETTLED]])
def test_peak_distortion_rejects_garbled_edges(edges):
    with pytest.raises(ValueError):
        peak_distortion(edges)
    with pytest.raises(ValueError):
        alternating_peak(edges)


# VOLTAGE BUDGET
def test_voltage_sides_of_a_known_lane():
    parameters = flat(switch_overdrive_mv=10.0, noise_mv_rms=1.0)
    result = budget(parameters, codes(trim=trimmed(parameters), hyst=1), lanes=2)
    assert result["voltage"]["offset_mv"] == pytest.approx([0.0, 0.0], abs=1e-9)
    assert result["voltage"]["pulse_side_mv"] == pytest.approx([100 - 40 - 10 - Q] * 2)
    assert result["voltage"]["hold_side_mv"] == pytest.approx([40 - Q] * 2)
    assert result["margin_mv"] == pytest.approx(40 - Q)


def test_residue_closes_the_hold_side():
    parameters = flat(pulse_cursors_mv=np.tile(HAND_MADE, (4, 1)))
    result = budget(parameters, codes(trim=trimmed(parameters), hyst=1), lanes=2)
    assert result["voltage"]["residue_mv"] == pytest.approx([12.0, 12.0])
    assert result["voltage"]["pulse_side_mv"] == pytest.approx([58 - 40] * 2)
    assert result["voltage"]["hold_side_mv"] == pytest.approx([40 - 12] * 2)


def unsettled_at_1ui(one_mv, two_mv=100.0):
    """Single-cursor edges, one_mv 1 UI and two_mv 2 UI after the edge before, 100 mV after 3 UI or more."""
    edges = np.zeros((4, 2, 10))
    edges[:, :, 1] = [one_mv, two_mv]
    return edges


def test_edge_responses_stack_in_order_of_spacing():
    parameters = flat(edge_cursors_mv=unsettled_at_1ui(60.0, 80.0))
    edges = edge_responses(parameters)
    assert edges.shape == (4, 3, 10)
    assert edges[:, :, 1] == pytest.approx(np.tile([60.0, 80.0, 100.0], (4, 1)))
    assert edge_responses(parameters, 9)[:, :, 1] == pytest.approx(np.full((4, 3), 70.0))


@pytest.mark.parametrize("one, two", [(60.0, 80.0), (80.0, 60.0)])
def test_voltage_budget_takes_the_weaker_edge_in_both_orders(one, two):
    parameters = flat(switch_overdrive_mv=10.0, edge_cursors_mv=unsettled_at_1ui(one, two))
    result = budget(parameters, codes(trim=trimmed(parameters), hyst=1), lanes=2)
    assert result["voltage"]["peak_mv"] == pytest.approx([60.0, 60.0])
    assert result["voltage"]["pulse_side_mv"] == pytest.approx([60 - 40 - 10] * 2)
    assert result["voltage"]["residue_mv"] == pytest.approx([0.0, 0.0])
    assert result["eye"]["distortion"].best_peak_mv == pytest.approx(100.0)


def test_timing_isi_comes_from_the_same_search():
    # delay 40 ps at 10 mV of overdrive to 20 ps at 100 mV: edges 1 UI after the one before cross later
    parameters = flat(delay_ps=np.array([40.0, 20.0]), edge_cursors_mv=unsettled_at_1ui(60.0))
    result = budget(parameters, codes(trim=trimmed(parameters), hyst=1), lanes=2)
    expected = preamp_delay_ps(parameters, 60.0 - 40.0) - preamp_delay_ps(parameters, 100.0 - 40.0)
    assert expected > 5.0
    assert result["timing"]["isi_ps"] == pytest.approx([expected, expected])
    quiet = flat(delay_ps=np.array([40.0, 20.0]))
    settled_lane = budget(quiet, codes(trim=trimmed(quiet), hyst=1), lanes=2)
    assert settled_lane["timing"]["isi_ps"] == pytest.approx([0.0, 0.0])
    assert result["timing"]["eye_ps"] == pytest.approx(settled_lane["timing"]["eye_ps"] - expected)


def test_clock_lane_peak_takes_the_edge_1ui_after_the_one_before():
    parameters = flat(edge_cursors_mv=unsettled_at_1ui(50.0))
    clock = {"trim": 15, "hyst": 1, "slew": 0}
    result = budget(parameters, codes(trim=trimmed(parameters), hyst=1, clock=clock), lanes=2)
    assert result["voltage"]["clock_peak_mv"] == pytest.approx(50.0)
    assert result["worst_lane_voltage"] == "clock"


def test_offset_after_trim_closes_both_sides():
    parameters = flat(switch_overdrive_mv=10.0)
    trim = trimmed(parameters)
    result = budget(parameters, codes(trim=[trim[0] + 1, trim[1]], hyst=1), lanes=2)
    step = parameters.trim_step_mv
    assert result["voltage"]["offset_mv"] == pytest.approx([step, 0.0], abs=1e-9)
    assert result["voltage"]["pulse_side_mv"] == pytest.approx([50 - step, 50])
    assert result["voltage"]["hold_side_mv"] == pytest.approx([40 - step, 40])


@pytest.mark.parametrize("hyst, worst", [((0, 2), "0"), ((2, 0), "1")])
def test_worst_lane_in_both_orders(hyst, worst):
    parameters = flat()
    result = budget(parameters, codes(trim=trimmed(parameters), hyst=hyst), lanes=2)
    assert result["worst_lane_voltage"] == worst
    assert result["margin_mv"] == pytest.approx(20.0)


def test_clock_lane_can_be_the_worst():
    cursors = np.zeros((4, 10))
    cursors[:, 1] = 100.0
    cursors[1, 1:3] = [60.0, 30.0]  # 0101 peak 30 mV, below the clock lane's 40 mV trip point
    parameters = flat(pulse_cursors_mv=cursors)
    clock = {"trim": 15, "hyst": 1, "slew": 1}
    result = budget(parameters, codes(trim=trimmed(parameters), clock=clock), lanes=2)
    assert result["worst_lane_voltage"] == "clock"
    assert result["margin_mv"] == pytest.approx(30 - 40 - abs(result["codes"]["clock"]["offset_mv"]))
    assert result["unswitched"] == ["clock"]


@pytest.mark.parametrize("switch, expected", [(50.0, 100 - 40 - 50), (0.0, 40)])
def test_margin_is_the_smaller_side_either_way(switch, expected):
    parameters = flat(switch_overdrive_mv=switch)
    result = budget(parameters, codes(trim=trimmed(parameters), hyst=1), lanes=2)
    assert result["margin_mv"] == pytest.approx(expected)


def test_crosstalk_from_both_neighbours():
    crosstalk = np.zeros((4, 10))
    crosstalk[:, 1] = -3.0
    parameters = flat(crosstalk_cursors_mv=crosstalk)
    result = budget(parameters, codes(trim=trimmed(parameters)), lanes=2)
    assert result["voltage"]["crosstalk_mv"] == pytest.approx([6.0, 6.0])


def test_own_codes_pick_hysteresis_and_slew_as_the_logic():
    # offset ranges at each hysteresis code: 2 min(100 - h, h - 0) with 2 x 0 crosstalk
    for hysteresis, chosen in (([45.0, 30.0, 20.0, 10.0], 0), ([10.0, 20.0, 30.0, 45.0], 3)):
        result = budget(flat(hysteresis_mv=np.array(hysteresis)), lanes=2)
        assert list(result["codes"]["hyst"]) == [chosen, chosen]
        assert result["codes_from"] == "budget"
    # at hysteresis code 1 (40 mV) the ranges are 20, 50, 80 and 80 mV, 5, 12, 20 and 20 codes of 4 mV against
    # 10; every delay run is the whole UI over 2 ps steps, 41 codes, so codes 2 and 3 tie and the faster wins
    cursors = np.zeros((4, 10))
    cursors[:, 1] = [50.0, 65.0, 80.0, 100.0]
    parameters = flat(pulse_cursors_mv=cursors)
    result = budget(parameters, lanes=2)
    assert list(result["codes"]["slew"]) == [3, 3]
    assert result["codes"]["clock"]["slew"] == 3


def test_slew_figures_of_a_known_eye():
    cursors = np.zeros((4, 10))
    cursors[:, 1] = [50.0, 65.0, 80.0, 100.0]
    parameters = flat(pulse_cursors_mv=cursors, aperture_ps=4.0, jitter_ps_rms=1.0)
    channel = {"crosstalk": parameters.crosstalk_cursors_mv, "latency": parameters.pulse_latency_ps}
    channel["distortion"] = [peak_distortion(edge_responses(parameters)[code]) for code in range(4)]
    channel["clock_peak"] = [alternating_peak(edge_responses(parameters)[code]) for code in range(4)]
    offsets, runs = slew_figures(parameters, channel)
    assert offsets == [5, 12, 20, 20]
    # 83.3 ps less the 4 ps aperture and 2 x 2.7 x 1 ps of jitter, over 2 ps: 36 codes
    assert runs == [36] * 4


@pytest.mark.parametrize("offsets, runs, chosen", [
    # the widest offset range (code 0) and the widest delay run (code 2) on different codes: code 1 leaves the
    # most of both, in either order of the codes
    ([24, 14, 11, 8], [14, 19, 23, 21], 1),
    ([8, 11, 14, 24], [21, 23, 19, 14], 2),
    # equal delay runs go to the faster code whose offset range meets its target, even on a lower score
    ([9, 9, 14, 11], [12, 12, 19, 19], 3),
    ([9, 9, 14, 9], [12, 12, 19, 19], 2),
    # equal scores go to the faster code
    ([12, 12, 12, 12], [20, 21, 22, 23], 3),
    # no code meets either target: the least short
    ([4, 9, 6, 2], [10, 12, 16, 16], 2),
])
def test_slew_choice_weighs_both_margins(offsets, runs, chosen):
    assert slew_choice(offsets, runs, offset_target=10, run_target=17) == chosen


def test_run_target_read_from_the_rtl(tmp_path):
    assert run_target_codes() == 17
    logic = tmp_path / "slice_logic.sv"
    logic.write_text("    localparam logic [5:0]  RUN_TARGET   = 6'd21;\n")
    assert run_target_codes(logic) == 21
    logic.write_text("    localparam logic [5:0]  RUN_TARGET   = 21;\n")
    with pytest.raises(BudgetError):
        run_target_codes(logic)
    with pytest.raises(BudgetError):
        run_target_codes(tmp_path / "missing.sv")


def test_own_trim_follows_calibration():
    parameters = flat(cal_noise_mv_rms=1.0)
    offset, _ = lane_draws(parameters, 1)
    result = budget(parameters, lanes=2)
    first_below = [next(code for code in range(32) if offset[lane] + 4.0 * (15.5 - code) < 0) for lane in (0, 1)]
    assert list(result["codes"]["trim"]) == first_below
    residual = offset[:2] + 4.0 * (15.5 - np.array(first_below))
    assert result["voltage"]["offset_mv"] == pytest.approx(np.abs(residual) + 3.0)


# TIMING BUDGET
def test_sampling_margin_of_a_known_edge():
    assert sampling_margin_ps(10.0, 0.0, [50.0], 0.0) == pytest.approx((40.0, UI_PS - 50.0))
    assert sampling_margin_ps(10.0, 0.0, [50.0 + 3 * UI_PS], 0.0) == pytest.approx((40.0, UI_PS - 50.0))
    assert sampling_margin_ps(10.0, 0.0, [48.0, 52.0], 5.0) == pytest.approx((33.0, UI_PS - 57.0))


def test_timing_margin_of_a_known_lane():
    # data edges at 20 ps, sampling at 100 + 2 x 5 + 20 ps: 26.7 ps after the eye opens, 56.7 before it closes
    parameters = flat(aperture_ps=10.0, jitter_ps_rms=1.0)
    result = budget(parameters, codes(trim=trimmed(parameters), delay=5), lanes=2)
    left, right = 130.0 - 20.0 - UI_PS, 20.0 + 2 * UI_PS - 130.0
    assert result["timing"]["eye_ps"] == pytest.approx([UI_PS, UI_PS])
    assert result["timing"]["left_ps"] == pytest.approx([left - 5 - Q] * 2, abs=1e-4)
    assert result["timing"]["right_ps"] == pytest.approx([right - 5 - Q] * 2, abs=1e-4)
    assert result["margin_ui"] == pytest.approx((left - 5 - Q) / UI_PS, abs=1e-6)


@pytest.mark.parametrize("change, left_shift, right_shift", [
    ({"duty_error_ps": 4.0}, 0.0, -4.0),                            # falling clock edges late
    ({"tx_path_ps": np.r_[3.0, 3.0, np.zeros(15)]}, -3.0, 3.0),      # data lanes later
    ({"tx_path_ps": np.r_[np.zeros(16), 3.0]}, 3.0, -3.0),           # clock lane later
    ({"data_path_ps": 3.0}, -3.0, 3.0),
    ({"spine_tap_ps": np.r_[np.zeros(15), 3.0]}, 3.0, -3.0),        # lane 0 sits on tap 15
])
def test_timing_terms_move_the_edge_the_right_way(change, left_shift, right_shift):
    base, moved = flat(), flat(**change)
    before = budget(base, codes(trim=trimmed(base), delay=5), lanes=2)["timing"]
    after = budget(moved, codes(trim=trimmed(moved), delay=5), lanes=2)["timing"]
    assert after["left_ps"][0] - before["left_ps"][0] == pytest.approx(left_shift)
    assert after["right_ps"][0] - before["right_ps"][0] == pytest.approx(right_shift)


def test_weaker_pulse_makes_a_later_edge():
    # delay falls with overdrive: the lane with the smaller peak has the later, not the earlier, edge
    parameters = flat(delay_ps=np.array([40.0, 20.0]))
    cursors = np.zeros((4, 10))
    cursors[:, 1] = [100.0, 60.0, 100.0, 100.0]
    weak = flat(delay_ps=np.array([40.0, 20.0]), pulse_cursors_mv=cursors)
    strong_left = budget(parameters, codes(trim=trimmed(parameters), delay=5), lanes=2)["timing"]["left_ps"]
    weak_left = budget(weak, codes(trim=trimmed(weak), delay=5, slew=[1, 0]), lanes=2)["timing"]["left_ps"]
    assert weak_left[0] < strong_left[0]
    assert weak_left[1] == pytest.approx(strong_left[1])


def test_clock_offset_delays_the_rising_edge():
    # a positive clock-lane offset raises both trip points: rising flips see less overdrive and come later
    parameters = flat(delay_ps=np.array([40.0, 20.0]), duty_error_ps=4.0)
    result = budget(parameters, codes(trim=trimmed(parameters)), lanes=2)
    offset = result["codes"]["clock"]["offset_mv"]
    over = 100.0 - 20.0
    rising = preamp_delay_ps(parameters, over - offset)
    falling = preamp_delay_ps(parameters, over + offset) + 4.0
    swapped = preamp_delay_ps(parameters, over + offset) - preamp_delay_ps(parameters, over - offset) - 4.0
    assert abs(offset) > 0.1
    assert result["timing"]["clock_spread_ps"][0] == pytest.approx(abs(falling - rising))
    assert abs(falling - rising) != pytest.approx(abs(swapped), abs=0.05)


@pytest.mark.parametrize("delay, worst", [((5, 10), 0), ((10, 5), 1)])
def test_worst_timing_lane_in_both_orders(delay, worst):
    parameters = flat()
    result = budget(parameters, codes(trim=trimmed(parameters), delay=delay), lanes=2)
    assert result["worst_lane_timing"] == worst
    assert result["margin_ps"] == pytest.approx(130.0 - 20.0 - UI_PS)


def test_own_codes_centre_the_edge():
    result = budget(flat(), lanes=2)
    assert np.all(np.abs(result["timing"]["position_ps"]) <= 1.0)
    assert np.all(result["codes"]["half"] == 0)


def test_bathtub_crosses_the_target_at_the_margin():
    parameters = flat(jitter_ps_rms=1.0)
    result = budget(parameters, codes(trim=trimmed(parameters), delay=5), lanes=2)
    placed = result["timing"]["eye_ps"][0] / 2 + result["timing"]["position_ps"][0]
    edge = placed - result["margin_ps"]
    assert bathtub_ber(result, 0, [placed])[0] < 1e-12
    assert bathtub_ber(result, 0, [edge])[0] == pytest.approx(1e-12, rel=1e-3)


# DRIFT AND RETRAINING
def test_retrain_interval_known_answer():
    # 2 ps from 2 % of supply, 1 ps a ms from 0.5 ps/degC at 2 degC/ms: 4 ms of a 6 ps share
    parameters = flat(drift_supply_ps_per_pct=1.0, drift_temperature_ps_per_c=-0.5)
    assert retrain_interval_cycles(parameters) == 3_000_000
    assert drift_ps(parameters, 3_000_000) == pytest.approx(6.0)
    assert retrain_interval_cycles(flat(drift_supply_ps_per_pct=3.5, drift_temperature_ps_per_c=0.5)) == 0


def test_drift_closes_both_sides():
    parameters = flat(drift_supply_ps_per_pct=1.0, drift_temperature_ps_per_c=0.5)
    quiet = flat()
    drifting = budget(parameters, codes(trim=trimmed(parameters), delay=32), lanes=2, retrain_cycles=3_000_000)
    still = budget(quiet, codes(trim=trimmed(quiet), delay=32), lanes=2, retrain_cycles=3_000_000)
    drifting, still = drifting["timing"], still["timing"]
    assert drifting["drift_ps"] == pytest.approx([6.0, 6.0])
    assert drifting["left_ps"] - still["left_ps"] == pytest.approx([-6.0, -6.0])
    assert drifting["right_ps"] - still["right_ps"] == pytest.approx([-6.0, -6.0])


# The flat clock path is 100 ps + 2 ps a code, 164 ps at the fitted code 32, and half adds UI/2.
@pytest.mark.parametrize("delays", [(48, 16), (16, 48)])
def test_drift_follows_each_lane_own_code_in_either_order(delays):
    parameters = flat(drift_supply_ps_per_pct=1.0, drift_temperature_ps_per_c=0.5)
    quiet = flat()
    given = dict(trim=trimmed(parameters), delay=list(delays))
    drifting = budget(parameters, codes(**given), lanes=2, retrain_cycles=3_000_000)
    still = budget(quiet, codes(trim=trimmed(quiet), delay=list(delays)), lanes=2, retrain_cycles=3_000_000)
    expected = [6.0 * (100 + 2 * delay) / 164 for delay in delays]
    assert drifting["timing"]["drift_ps"] == pytest.approx(expected)
    assert drifting["timing"]["left_ps"] - still["timing"]["left_ps"] == pytest.approx([-value for value in expected])
    long_lane = delays.index(48)
    assert drifting["timing"]["drift_ps"][long_lane] > 6.0 > drifting["timing"]["drift_ps"][1 - long_lane]
    assert drifting["retrain"]["drift_ps"] == pytest.approx(6.0 * 196 / 164)
    assert drifting["retrain"]["fitted_drift_ps"] == pytest.approx(6.0)


def test_drift_at_the_fitted_code_is_the_fitted_figure_and_half_adds_its_delay():
    parameters = flat()
    assert lane_drift_ps(parameters, 6.0, [0, 0, 1], [32, 0, 32]) == pytest.approx(
        [6.0, 6.0 * 100 / 164, 6.0 * (164 + UI_PS / 2) / 164])


@pytest.mark.parametrize("half, delay", [(2, 32), (0, 64), (0, -1)])
def test_drift_at_a_code_off_the_line_fails(half, delay):
    with pytest.raises(BudgetError):
        lane_drift_ps(flat(), 6.0, [half], [delay])


def test_drift_fit_code_is_the_fit_middle_code():
    from model.fit import MIDDLE_CODE
    assert DRIFT_FIT_CODE == MIDDLE_CODE


# DRAWS
def test_draws_match_the_bit_level_model():
    parameters = load_parameters("slow")
    model = SliceModel(parameters, seed=4)
    offset, routing = lane_draws(parameters, 4)
    assert offset == pytest.approx(model.offset_mv)
    tx_skew = parameters.tx_path_ps[16] - parameters.tx_path_ps[:16]
    assert routing == pytest.approx(model.lane_skew_ps - parameters.spine_tap_ps[15 - np.arange(16)] - tx_skew)


# MISSING OR GARBLED INPUTS
@pytest.mark.parametrize("name", ["tx_path_ps", "drift_supply_ps_per_pct", "pulse_cursors_mv", "hysteresis_mv",
                                  "edge_cursors_mv"])
def test_missing_field_fails(name):
    parameters = flat()
    delattr(parameters, name)
    with pytest.raises(BudgetError, match=name):
        budget(parameters, lanes=2)


def test_edge_responses_left_out_of_a_file_fail():
    # a file fitted before the edge responses loads them as None
    with pytest.raises(BudgetError, match="no field 'edge_cursors_mv'"):
        budget(flat(edge_cursors_mv=None), lanes=2)
    with pytest.raises(BudgetError, match="edge_cursors_mv"):
        edge_responses(flat(edge_cursors_mv=None))


@pytest.mark.parametrize("name", ["cursors_9db_mv", "edge_cursors_9db_mv"])
def test_missing_9db_field_fails_only_at_9db(name):
    parameters = flat()
    delattr(parameters, name)
    budget(parameters, lanes=2)
    with pytest.raises(BudgetError, match=name):
        budget(parameters, loss_db=9, lanes=2)


@pytest.mark.parametrize("name, value", [("noise_mv_rms", float("nan")), ("tx_path_ps", np.zeros(16)),
                                         ("jitter_ps_rms", "fast"), ("delay_ps", np.array([20.0, np.inf])),
                                         ("edge_cursors_mv", np.zeros((4, 3, 10))),
                                         ("edge_cursors_mv", np.zeros((4, 10))),
                                         ("edge_cursors_mv", np.full((4, 2, 10), np.nan))])
def test_garbled_field_fails(name, value):
    with pytest.raises(BudgetError, match=name):
        budget(flat(**{name: value}), lanes=2)


@pytest.mark.parametrize("change", [{"trim": [15]}, {"hyst": [1, 4]}, {"delay": [5.0, 5.0]}, {"clock": {"trim": 15}},
                                    {"slew": [-1, 0]}])
def test_garbled_codes_fail(change):
    given = codes()
    given.update({name: np.asarray(value) if name != "clock" else value for name, value in change.items()})
    with pytest.raises(BudgetError):
        budget(flat(), given, lanes=2)


def test_unfitted_channel_fails():
    with pytest.raises(BudgetError):
        budget(flat(), loss_db=7, lanes=2)


def test_report_fails_without_the_budget_fields(stand_in_file, tmp_path, capsys):
    stripped = tmp_path / "no_tx_path.toml"
    kept, in_tx = [], False
    for line in stand_in_file.read_text().splitlines(keepends=True):
        if line.startswith("["):
            in_tx = line.strip().endswith(".tx]")
        if not in_tx and not line.startswith("tx_path_ps"):
            kept.append(line)
    stripped.write_text("".join(kept))
    assert report.main(["--parameters", str(stripped), "--corner", "typical"]) == 1
    assert capsys.readouterr().err.startswith("budget:")


def test_report_fails_on_a_garbled_file(capsys):
    assert report.main(["--parameters", str(CASES / "model" / "garbled.toml")]) == 1


def test_report_on_the_stand_in_file(stand_in_file, tmp_path, capsys):
    plot = tmp_path / "bathtub.png"
    assert report.main(["--parameters", str(stand_in_file), "--corner", "slow", "fast", "--plot", str(plot)]) == 0
    printed = capsys.readouterr().out
    assert "not results" in printed and "budget's own, not the logic's" in printed
    assert printed.count("margin_mv") >= 2 and plot.stat().st_size > 10_000


def test_stand_in_file_keeps_the_fitted_fields(stand_in_file):
    for corner in ("typical", "slow", "fast"):
        fitted = load_parameters(corner)
        laid, note = report.load_budget_parameters(corner, stand_in_file)
        assert "stand-in" in note
        for field in dataclasses.fields(fitted):
            if field.name != "runs" and field.name not in STAND_IN_FIELDS:
                assert np.array_equal(getattr(laid, field.name), getattr(fitted, field.name)), field.name


@pytest.mark.parametrize("corners", [["slow", "fast"], ["fast", "slow"]])
def test_drift_is_charged_over_the_register_interval_in_either_order(corners, stand_in_file, capsys):
    assert report.main(["--parameters", str(stand_in_file), "--corner", *corners]) == 0
    printed = capsys.readouterr().out
    for corner in corners:
        longest = retrain_interval_cycles(report.load_budget_parameters(corner, stand_in_file)[0])
        assert f"  {corner:8s} {longest:>12,d} word cycles" in printed
    assert f"in use   {750000:>12,d} word cycles (1.000 ms)" in printed


def test_register_interval_read_from_the_rtl(tmp_path):
    assert retrain_default_cycles() == 750000
    registers = tmp_path / "registers.sv"
    registers.write_text("    parameter logic [31:0] RETRAIN_INTERVAL = 32'd1234,  // word cycles\n")
    assert retrain_default_cycles(registers) == 1234
    registers.write_text("    parameter logic [31:0] RETRAIN_INTERVAL = 1234,\n")
    with pytest.raises(BudgetError):
        retrain_default_cycles(registers)
    with pytest.raises(BudgetError):
        retrain_default_cycles(tmp_path / "missing.sv")


def test_report_takes_the_logic_codes(stand_in_file, capsys):
    codes = report.load_codes(CASES / "budget" / "codes_slow.json", ["slow"])
    assert report.main(["--parameters", str(stand_in_file), "--corner", "slow", "--codes",
                        str(CASES / "budget" / "codes_slow.json")]) == 0
    assert "codes are the logic's" in capsys.readouterr().out
    result = budget(report.load_budget_parameters("slow", stand_in_file)[0], codes["slow"])
    assert result["codes_from"] == "logic"
    assert list(result["codes"]["slew"]) == [3] * 16 and list(result["codes"]["delay"]) == [8] * 16


@pytest.mark.parametrize("name, corners", [("codes_garbled.json", ["slow"]), ("codes_slow.json", ["slow", "fast"]),
                                           ("no_such_file.json", ["slow"])])
def test_report_fails_on_garbled_or_missing_codes(name, corners, stand_in_file, capsys):
    arguments = ["--parameters", str(stand_in_file), "--codes", str(CASES / "budget" / name), "--corner", *corners]
    assert report.main(arguments) == 1
    assert capsys.readouterr().err.startswith("budget:")


# CODES AGAINST THE EYE CENTRE
@pytest.mark.parametrize("moves", [(2, -1), (-1, 2)])
def test_lanes_off_the_centred_code_are_named_with_their_signed_difference(moves):
    parameters = flat()
    trims = trimmed(parameters)
    centred = budget(parameters, codes(trim=trims, delay=20), lanes=2)["timing"]["centred_delay"]
    moved = budget(parameters, codes(trim=trims, delay=list(centred + np.array(moves))), lanes=2)["timing"]
    assert list(moved["centred_delay"]) == list(centred)
    assert list(moved["code_offset"]) == list(moves)
    # a late code puts the sampling edge after the eye centre by about its steps of 2 ps
    assert moved["position_ps"] == pytest.approx([2.0 * move for move in moves], abs=1.0)


def test_centred_code_is_taken_in_the_eye_copy_the_lane_samples_in():
    # the flat line spans 126 ps, so codes 12 and 54 both sit near an eye centre, one UI apart
    parameters = flat()
    trims = trimmed(parameters)
    assert list(budget(parameters, codes(trim=trims, delay=20), lanes=2)["timing"]["centred_delay"]) == [12, 12]
    timing = budget(parameters, codes(trim=trims, delay=[55, 11]), lanes=2)["timing"]
    assert list(timing["centred_delay"]) == [54, 12] and list(timing["code_offset"]) == [1, -1]
    # the budget's own deskew takes the earlier copy, whose shorter path drifts less
    assert list(budget(parameters, lanes=2)["codes"]["delay"]) == [12, 12]


def test_centred_codes_give_no_offset_on_the_budget_own_codes():
    result = budget(flat(), lanes=2)
    assert list(result["timing"]["code_offset"]) == [0, 0]
    assert np.all(np.abs(result["timing"]["position_ps"]) <= 1.0)


# WORST OF THE DRAWS
def link_bench():
    sys.path.insert(0, str(ROOT / "benches"))
    import link
    return link


def draw(margin_mv, margin_ui, training_us, **changes):
    return dict(dict(margin_mv=margin_mv, margin_ui=margin_ui, margin_9db_mv=margin_mv - 10,
                     margin_9db_ui=margin_ui - 0.05, pulse_side_mv=margin_mv + 5, hold_side_mv=margin_mv,
                     training_us=training_us, bringup_us=training_us + 0.2, training_cycles=int(training_us * 750),
                     bringup_cycles=int(training_us * 750) + 150, drift_ps=4.0, errors_once_ready=0), **changes)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_draws_takes_the_smallest_margins_and_longest_times_in_either_order(reverse):
    draws = [draw(24.0, 0.197, 6.9), draw(21.5, 0.224, 7.4, drift_ps=4.6)]
    if reverse:
        draws.reverse()
    worst = link_bench().worst_of_draws(draws)
    assert (worst["margin_mv"], worst["margin_ui"], worst["training_us"]) == (21.5, 0.197, 7.4)
    assert worst["margin_9db_ui"] == pytest.approx(0.147) and worst["bringup_us"] == pytest.approx(7.6)
    assert worst["drift_ps"] == 4.6
    first, second = (2, 1) if reverse else (1, 2)
    assert (worst["margin_ui_draw"], worst["margin_mv_draw"], worst["training_us_draw"]) == (first, second, second)


def logic_run(codes, seed=1, training_us=7.0):
    return {"codes": codes, "seed": seed, "training_us": training_us, "bringup_us": training_us + 0.2,
            "training_cycles": int(training_us * 750), "bringup_cycles": int(training_us * 750) + 150,
            "errors": [0] * 16, "error_words": 1000, "cpu_s": 60.0}


def test_each_draw_names_its_lanes_off_the_centred_code():
    link = link_bench()
    parameters = flat()
    own = budget(parameters, seed=1)["codes"]
    assert list(own["delay"]) == list(budget(parameters, own, seed=1)["timing"]["centred_delay"])
    moved = dict(own, delay=own["delay"] + np.isin(np.arange(16), [3, 11]) - 2 * (np.arange(16) == 5))
    figures, six = link.draw_figures(parameters, logic_run(moved), 750_000)
    assert figures["lanes_off_centre"] == 3
    assert {name: value for name, value in figures.items() if name.endswith("_code_offset")} == {
        "lane3_code_offset": 1, "lane5_code_offset": -2, "lane11_code_offset": 1}
    assert figures["worst_lane"] == 5 and figures["worst_lane_position_ps"] == pytest.approx(-4.0, abs=1.0)
    assert figures["eye_centre_margin_ui"] >= figures["nearest_code_margin_ui"] > figures["margin_ui"]
    built = SimpleNamespace(cpu_s=50.0)
    table = link.draws_figures(parameters, [logic_run(own, seed=1), logic_run(moved, seed=2, training_us=8.0)],
                               built, 750_000)
    assert table["draws"] == 2 and table["draw2_lane5_code_offset"] == -2 and "draw1_lane5_code_offset" not in table
    assert table["margin_ui"] == table["draw2_margin_ui"] < table["draw1_margin_ui"]
    assert table["training_us"] == 8.0 and table["logic_cpu_s"] == 170.0
    printed = link.draws_table(table).splitlines()
    assert len(printed) == 3 and printed[2].rstrip().endswith("3:+1 5:-2 11:+1") and printed[1].rstrip().endswith("-")


def test_draws_on_a_file_the_budget_cannot_read_fail_before_the_logic_runs(tmp_path):
    link = link_bench()
    stripped = tmp_path / "parameters.toml"
    stripped.write_text("".join(line for line in (ROOT / "model" / "parameters.toml").read_text()
                                .splitlines(keepends=True) if not line.startswith("edge_cursors_mv")))
    with pytest.raises(BudgetError, match="edge_cursors_mv"):
        link.run_draws(stripped, "slow", tmp_path / "work")
    with pytest.raises(ParameterError):
        link.run_draws(CASES / "model" / "garbled.toml", "slow", tmp_path / "work")
    assert not (tmp_path / "work").exists()


def failed_run(seed):
    return {"seed": seed, "failed": True, "message": "typical: the corner case failed: not ready"}


@pytest.mark.parametrize("reverse", [False, True])
def test_a_draw_that_failed_to_train_is_counted_and_not_budgeted(reverse, capsys):
    link = link_bench()
    parameters = flat()
    own = budget(parameters, seed=1)["codes"]
    moved = dict(own, delay=own["delay"] + 1)
    draws = [logic_run(own, seed=1), failed_run(2), logic_run(moved, seed=3, training_us=8.0)]
    if reverse:
        draws.reverse()
    table = link.draws_figures(parameters, draws, SimpleNamespace(cpu_s=50.0), 750_000)
    assert table["draws"] == 3 and table["failed_draws"] == 1
    assert table["draw2_failed"] == 1 and table["draw2_seed"] == 2 and "draw2_margin_mv" not in table
    trained = [number for number in (1, 3) if f"draw{number}_margin_ui" in table]
    assert trained == [1, 3]
    assert table["margin_ui"] == min(table["draw1_margin_ui"], table["draw3_margin_ui"])
    assert table["training_us"] == 8.0 and table["logic_cpu_s"] == 170.0
    assert "draw 2 (seed 2) failed to train" in capsys.readouterr().err
    assert "failed to train" in link.draws_table(table).splitlines()[2]


def test_no_trained_draw_leaves_no_figure():
    link = link_bench()
    with pytest.raises(link.BenchError, match="no draw of 2 trained"):
        link.draws_figures(flat(), [failed_run(1), failed_run(2)], SimpleNamespace(cpu_s=50.0), 750_000)
    no_failure = link.draws_figures(flat(), [logic_run(budget(flat(), seed=1)["codes"])], SimpleNamespace(cpu_s=1.0),
                                    750_000)
    assert no_failure["failed_draws"] == 0
