import os

import numpy as np
import pytest

import offset
import preamp_dc
from measure import MeasureError
from spice import BenchError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "offset")
VDD = 0.7


def case(name):
    return os.path.join(CASES, name)


def thresholds_below_from(first_below, step=0.0048):
    """Calibration thresholds that cross zero half a step before first_below."""
    return step * (first_below - 0.5 - np.arange(32))


def ramp_record(up, down, rate=0.2e9, step=5e-12, limit=0.2):
    """An ideal comparator with hysteresis on a triangle from -limit to +limit and back."""
    rise = 2 * limit / rate
    time = np.arange(0, 2 * rise + step / 2, step)
    diff = np.where(time <= rise, -limit + rate * time, limit - rate * (time - rise))
    out = np.zeros_like(time)
    state = 0.0
    for k, value in enumerate(diff):
        if state == 0 and value >= up:
            state = VDD
        elif state == VDD and value <= down:
            state = 0.0
        out[k] = state
    return time, diff, out, rise


# CALIBRATION RULE
def test_first_code_below_zero_is_taken():
    assert offset.calibration_code(thresholds_below_from(19)) == (19, None)
    assert offset.calibration_code(thresholds_below_from(1)) == (1, None)
    assert offset.calibration_code(thresholds_below_from(31)) == (31, None)


def test_a_later_code_above_zero_does_not_move_the_choice():
    thresholds = thresholds_below_from(5)
    thresholds[6] = 0.001
    assert offset.calibration_code(thresholds) == (5, None)


def test_below_zero_at_code_zero_and_never_below_are_failures():
    assert offset.calibration_code(thresholds_below_from(0)) == (0, "high at code 0")
    assert offset.calibration_code(thresholds_below_from(32)) == (31, "never high")


def test_zero_itself_is_not_below():
    thresholds = thresholds_below_from(10)
    thresholds[9] = 0.0
    assert offset.calibration_code(thresholds) == (10, None)
    thresholds[9] = -1e-7
    assert offset.calibration_code(thresholds) == (9, None)


def thresholds_file(path, values, lost_at=None, codes=preamp_dc.GRAY_CODES):
    """A calibration sweep through codes in Gray order, each code's threshold held on all its points."""
    rows = [" v-sweep diff v(cal_out)"]
    for position, code in enumerate(codes):
        for point in range(preamp_dc.CODE_POINTS):
            level = VDD if code == lost_at else VDD / 2
            rows.append(f" {position * preamp_dc.CODE_POINTS + point:.8e} {values[code]:.8e} {level:.8e}")
    path.write_text("\n".join(rows) + "\n")
    return path


def test_thresholds_file_gives_every_code_in_code_order(tmp_path):
    path = thresholds_file(tmp_path / "sweep.txt", 0.0744 - 0.0048 * np.arange(32))
    thresholds = offset.read_thresholds(path, VDD)
    assert thresholds[0] == pytest.approx(0.0744)
    assert thresholds[31] == pytest.approx(0.0744 - 31 * 0.0048)
    assert np.diff(thresholds) == pytest.approx(np.full(31, -0.0048))
    assert offset.calibration_code(thresholds) == (16, None)


def test_bad_thresholds_file_fails(tmp_path):
    values = 0.0744 - 0.0048 * np.arange(32)
    for path in (thresholds_file(tmp_path / "lost.txt", values, lost_at=30), case("ramp_garbled.txt"),
                 tmp_path / "missing.txt", thresholds_file(tmp_path / "short.txt", values, codes=range(31))):
        with pytest.raises(MeasureError):
            offset.read_thresholds(path, VDD)


def test_a_sweep_in_the_wrong_order_fails(tmp_path):
    path = thresholds_file(tmp_path / "sweep.txt", 0.0744 - 0.0048 * np.arange(32))
    with pytest.raises(MeasureError):
        offset.read_thresholds(path, VDD, codes=tuple(range(31)) + (30,))


def test_bad_thresholds_fail():
    with pytest.raises(MeasureError):
        offset.calibration_code(thresholds_below_from(5)[:31])
    broken = thresholds_below_from(5)
    broken[9] = np.nan
    with pytest.raises(MeasureError):
        offset.calibration_code(broken)


# TRIP POINTS AND MIDPOINT
def test_trip_points_of_a_known_comparator():
    time, diff, out, rise = ramp_record(0.05, -0.03)
    up = offset.trip_point(time, diff, out, VDD, 0, rise, True)
    down = offset.trip_point(time, diff, out, VDD, rise, time[-1], False)
    assert up == pytest.approx(0.05, abs=1.5e-3)
    assert down == pytest.approx(-0.03, abs=1.5e-3)
    assert offset.midpoint(up, down) == pytest.approx(0.01, abs=1e-3)


def test_trip_in_the_wrong_direction_or_window_is_none():
    time, diff, out, rise = ramp_record(0.05, -0.03)
    assert offset.trip_point(time, diff, out, VDD, 0, rise, False) is None
    assert offset.trip_point(time, diff, out, VDD, rise, time[-1], True) is None


def test_a_comparator_that_never_switches_has_no_trip():
    time, diff, out, rise = ramp_record(0.5, -0.5)
    assert offset.trip_point(time, diff, out, VDD, 0, rise, True) is None
    assert offset.midpoint(None, -0.03) is None
    assert offset.midpoint(0.05, None) is None


def test_midpoint_keeps_its_sign():
    assert offset.midpoint(0.05, -0.03) == pytest.approx(0.01)
    assert offset.midpoint(0.03, -0.05) == pytest.approx(-0.01)
    assert offset.midpoint(0.09, 0.01) == pytest.approx(0.05)


def test_trips_out_of_order_fail():
    with pytest.raises(MeasureError):
        offset.midpoint(-0.03, 0.05)


def test_garbled_records_fail():
    time, diff, out, rise = ramp_record(0.05, -0.03)
    with pytest.raises(MeasureError):
        offset.trip_point(time, diff, out[:-3], VDD, 0, rise, True)
    with pytest.raises(MeasureError):
        offset.trip_point(time, diff, out, VDD, 0, time[-1] * 2, True)
    for name in ["ramp_garbled.txt", "ramp_no_output.txt", "no_such_file.txt"]:
        with pytest.raises(MeasureError):
            offset.read_ramp(case(name))


def test_both_states_must_be_reached():
    assert offset.states_exist((0.0, VDD, 0.0), VDD)
    assert not offset.states_exist((0.0, 0.0, 0.0), VDD)
    assert not offset.states_exist((VDD, VDD, 0.0), VDD)
    assert not offset.states_exist((0.0, VDD, VDD), VDD)


# WORST
def test_worst_picks_the_largest_magnitude_in_either_order():
    assert offset.worst({"a": 0.004, "b": -0.009}) == ("b", -0.009)
    assert offset.worst({"b": -0.009, "a": 0.004}) == ("b", -0.009)
    assert offset.worst({"a": 0.009, "b": -0.004}) == ("a", 0.009)
    assert offset.worst({"b": -0.004, "a": 0.009}) == ("a", 0.009)


def test_worst_breaks_ties_by_key():
    assert offset.worst({"b": 0.005, "a": -0.005})[0] == "a"


def test_worst_of_nothing_or_a_missing_value_fails():
    with pytest.raises(MeasureError):
        offset.worst({})
    with pytest.raises(MeasureError):
        offset.worst({"a": 0.001, "b": None})
    with pytest.raises(MeasureError):
        offset.worst({"a": np.nan})


# MISMATCH COPIES
NETLIST = """* cells
.subckt other a b
Rx a b 1k
.ends other
.subckt rx_preamp inp inn outp vdd vss
N1 a inp s1 vss nmos_slvt l=20n nfin=8
N2 b inn s1 vss nmos_slvt
+ l=20n nfin=8
Rdeg s1 vss 3k
Nda a a vdd vdd pmos_lvt l=20n nfin=3
Cw_a a vss 0.15f
.ends rx_preamp
"""


def test_shift_goes_ahead_of_an_inline_comment():
    body = offset.preamp_subcircuit(".subckt rx_preamp a b vss\nN1 a b vss vss nmos_slvt l=20n nfin=8 $ gm/ID 11\n"
                                    ".ends rx_preamp\n")
    lines = offset.mismatched_copy(body, "copy", [0.004]).splitlines()
    assert lines[1] == "N1 a b vss vss nmos_slvt l=20n nfin=8 delvtrand=0.0040000"


def test_copy_shifts_every_transistor_and_nothing_else():
    body = offset.preamp_subcircuit(NETLIST)
    assert offset.device_names(body) == ["N1", "N2", "Nda"]
    text = offset.mismatched_copy(body, "rx_preamp_seed01_data", [0.001, -0.002, 0.0125])
    lines = text.splitlines()
    assert lines[0].startswith(".subckt rx_preamp_seed01_data inp inn outp")
    assert lines[1].endswith("delvtrand=0.0010000")
    assert "nfin=8 delvtrand=-0.0020000" in lines[2]
    assert lines[4].endswith("delvtrand=0.0125000")
    assert "delvtrand" not in lines[3] and "delvtrand" not in lines[5]


def test_copy_needs_one_shift_a_transistor():
    body = offset.preamp_subcircuit(NETLIST)
    with pytest.raises(BenchError):
        offset.mismatched_copy(body, "copy", [0.001, 0.002])


def test_netlist_without_the_preamp_fails():
    with pytest.raises(BenchError):
        offset.preamp_subcircuit(".subckt other a b\nRx a b 1k\n.ends other\n")
    with pytest.raises(BenchError):
        offset.preamp_subcircuit(".subckt rx_preamp a b\nRx a b 1k\n.ends rx_preamp\n")


def test_shifts_are_fixed_and_have_the_stated_sigma():
    first, again = offset.draw_shifts(7, 73), offset.draw_shifts(7, 73)
    assert np.array_equal(first["data"], again["data"]) and np.array_equal(first["clock"], again["clock"])
    assert not np.allclose(first["data"], first["clock"])
    large = offset.draw_shifts(1, 40000)["data"]
    assert np.std(large) == pytest.approx(8.5e-3, rel=0.02)
    assert np.std(large) * np.sqrt(2) == pytest.approx(12e-3, rel=0.02)


# STEP SCHEDULE
def test_steps_reach_both_ends_at_the_sweep_rate_and_hold():
    diff, controls, marks, stop = offset.ramp_schedule([offset.sweep(16)], VDD)
    points = np.array(diff)
    assert max(points[:, 1]) == pytest.approx(offset.SWEEP_LIMIT)
    assert min(points[:, 1]) == pytest.approx(-offset.SWEEP_LIMIT)
    for (t0, v0), (t1, v1) in zip(points[:-1], points[1:]):
        if v1 != v0:
            assert abs(v1 - v0) / (t1 - t0) == pytest.approx(offset.SWEEP_RATE)
    mark = marks[0]
    assert mark["low_before"] < mark["top"] < mark["low_after"] <= stop
    assert np.interp(mark["top"], *points.T) == pytest.approx(offset.SWEEP_LIMIT)
    assert np.interp(mark["top"] - offset.SWEEP_HOLD / 2, *points.T) == pytest.approx(offset.SWEEP_LIMIT)
    assert np.interp(mark["low_after"], *points.T) == pytest.approx(-offset.SWEEP_LIMIT)


def test_codes_change_while_the_input_is_low():
    diff, controls, marks, stop = offset.ramp_schedule([offset.sweep(5), offset.sweep(26)], VDD)
    for name, bit in (("trim0", 1), ("trim2", 1), ("trim4", 0), ("hyst0", 1), ("hyst1", 1)):
        assert np.interp(marks[0]["low_before"], *np.array(controls[name]).T) == pytest.approx(bit * VDD)
    for name, bit in (("trim0", 0), ("trim1", 1), ("trim3", 1), ("trim4", 1), ("hyst0", 1), ("hyst1", 1)):
        assert np.interp(marks[1]["low_before"], *np.array(controls[name]).T) == pytest.approx(bit * VDD)
    times, levels = np.array(diff).T
    for name, points in controls.items():
        for time, _ in points[1:]:
            assert np.interp(time, times, levels) == pytest.approx(-offset.SWEEP_LIMIT)


# STATIC TRIP POINTS
def test_static_trips_keep_the_order_of_the_settings_and_mark_a_walk_that_failed(tmp_path, monkeypatch):
    corner = {"folder": tmp_path, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice",
              "name": "typical", "vdd": VDD}
    instance = {"label": "seed01_data", "unit": "rx_preamp_seed01_data", "includes": [], "centre": -0.012}
    settings = [(16, 3), (11, 0), (11, 1)]
    texts = []

    def walked(run, deck_of, asked, name, folder, span):
        assert asked == settings and name == "seed01_data_trips" and folder == tmp_path and span == offset.WALK_SPANS[0]
        texts.extend([deck_of(asked, "first.txt", preamp_dc.FOLD_WALKS[0]),
                      deck_of(asked[1:], "second.txt", preamp_dc.FOLD_WALKS[0])])
        return np.array([[0.031, -0.025], [np.nan, np.nan], [0.012, -0.016]])

    monkeypatch.setattr(offset.preamp_dc, "walked_trips", walked)
    trips = offset.static_trips(corner, instance, settings, "trips", nodes_file="fold_op.txt")
    assert [(trip["trim"], trip["hyst"]) for trip in trips] == settings
    assert (trips[0]["up"], trips[0]["down"]) == (pytest.approx(0.031), pytest.approx(-0.025))
    assert trips[1]["up"] is None and trips[1]["down"] is None
    assert offset.midpoint(trips[2]["up"], trips[2]["down"]) == pytest.approx(-0.002)
    # only the deck that starts from the first setting writes the operating point
    assert "print all > fold_op.txt" in texts[0] and "fold_op.txt" not in texts[1]
    # every walk crosses the span about the pre-amplifier's own centre
    table = next(line for line in texts[0].splitlines() if line.startswith("Btarget "))
    targets = [float(value) for value in table.split("pwl(v(step),")[1].rstrip(")").split(",")[1::2]]
    assert min(targets) == pytest.approx(-0.012 - offset.WALK_SPANS[0])
    assert max(targets) == pytest.approx(-0.012 + offset.WALK_SPANS[0])


def test_a_trip_at_the_end_of_a_walk_is_walked_again_wider_and_then_fails(tmp_path, monkeypatch):
    corner = {"folder": tmp_path, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice",
              "name": "fast", "vdd": VDD}
    instance = {"label": "seed02_clock", "unit": "rx_preamp_seed02_clock", "includes": [], "centre": 0.004}
    spans, names = [], []

    def walked(run, deck_of, asked, name, folder, span):
        spans.append(span)
        names.append(name)
        text = deck_of(asked, "walk.txt", preamp_dc.FOLD_WALKS[0])
        table = next(line for line in text.splitlines() if line.startswith("Btarget "))
        targets = [float(value) for value in table.split("pwl(v(step),")[1].rstrip(")").split(",")[1::2]]
        assert max(targets) == pytest.approx(0.004 + span)
        if span < max(offset.WALK_SPANS):
            raise preamp_dc.FoldAtEnd("fold walk: a trip point lies within two points of the end of the a - b span")
        return np.array([[0.03, -0.02]])

    monkeypatch.setattr(offset.preamp_dc, "walked_trips", walked)
    trips = offset.static_trips(corner, instance, [(16, 3)], "trips")
    assert spans == list(offset.WALK_SPANS) and names == ["seed02_clock_trips", "seed02_clock_trips_wide"]
    assert trips[0]["up"] == pytest.approx(0.03) and instance["wide_walks"] == 1

    def always_at_end(run, deck_of, asked, name, folder, span):
        raise preamp_dc.FoldAtEnd("fold walk: a trip point lies within two points of the end of the a - b span")

    monkeypatch.setattr(offset.preamp_dc, "walked_trips", always_at_end)
    with pytest.raises(MeasureError):
        offset.static_trips(corner, instance, [(16, 3)], "trips")


# FIGURES
def trip(up, down, trim=16, hyst=3, exists=True):
    return {"trim": trim, "hyst": hyst, "up": up, "down": down, "exists": exists}


def instances_with(trimmed_values, untrimmed_values, calibrated=0.002):
    """Seeds whose calibration threshold at the kept code lies half a step below calibrated (V)."""
    instances = []
    for (kind, seed), values in trimmed_values.items():
        instances.append({"label": f"seed{seed:02d}_{kind}", "seed": seed, "kind": kind, "code": 10 + seed,
                          "failure": None,
                          "trimmed": {hyst: trip(0.05 + value, -0.05 + value, hyst=hyst) for hyst, value in enumerate(values)},
                          "untrimmed": trip(0.09 + untrimmed_values[(kind, seed)], -0.09 + untrimmed_values[(kind, seed)]),
                          "all_codes": [trip(0.1, -0.1, code) for code in range(32)],
                          "thresholds": uniform_thresholds(calibrated + 0.0048 * (10 + seed) - 0.0024)})
    return instances


def uniform_thresholds(code_zero, step=0.0048):
    return code_zero - step * np.arange(32)


def nominal_record():
    return {"code": 16, "slope": -4.8e-3, "untrimmed": {hyst: trip(0.05 + 0.01 * hyst, -0.05 - 0.01 * hyst, hyst=hyst)
                                                      for hyst in range(4)},
            "thresholds": uniform_thresholds(0.0768),
            "all_codes": [trip(0.1, -0.1, code) for code in range(32)]}


def test_figures_of_a_known_run():
    instances = instances_with({("data", 1): [0.001, -0.002, 0.003, 0.0], ("clock", 1): [0.0, -0.006, 0.002, 0.001],
                                ("data", 2): [0.004, 0.0, 0.0, 0.0], ("clock", 2): [0.0, 0.0, 0.0, 0.0025]},
                               {("data", 1): 0.02, ("clock", 1): -0.031, ("data", 2): 0.0, ("clock", 2): 0.01})
    results = offset.figures(nominal_record(), instances, instances[:1], 12.0)
    assert results["trimmed_mv"] == pytest.approx(6.0)
    assert results["trimmed_clock_mv"] == pytest.approx(6.0)
    assert results["trimmed_data_mv"] == pytest.approx(4.0)
    assert results["worst_trim_code"] == 11
    assert results["untrimmed_mv"] == pytest.approx(31.0)
    assert results["untrimmed_data_mv"] == pytest.approx(20.0)
    assert results["trim_step_mv"] == pytest.approx(4.8)
    # 76.8 mV at code 0 and 76.8 - 31 * 4.8 = -72.0 mV at code 31
    assert results["trim_range_high_mv"] == pytest.approx(76.8)
    assert results["trim_range_low_mv"] == pytest.approx(-72.0)
    assert results["trim_range_mv"] == pytest.approx(72.0)
    assert results["trip_points_missing"] == 0
    assert results["trim_codes_checked"] == 64
    assert results["calibration_failures"] == 0
    assert results["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    # 2 mV less each midpoint, the largest at seed 1 clock, hysteresis code 1
    assert results["mode_difference_mv"] == pytest.approx(8.0)


def test_a_missing_trip_point_is_counted_and_withholds_the_figure():
    instances = instances_with({("data", 1): [0.001, 0.0, 0.0, 0.0], ("clock", 1): [0.0, 0.0, 0.0, 0.0]},
                               {("data", 1): 0.0, ("clock", 1): 0.0})
    instances[1]["trimmed"][2]["down"] = None
    instances[0]["all_codes"][31]["exists"] = False
    instances[0]["failure"] = "never high"
    results = offset.figures(nominal_record(), instances, instances[:1], 1.0)
    assert results["trip_points_missing"] == 2
    assert results["calibration_failures"] == 1
    assert "trimmed_mv" not in results
    assert "untrimmed_mv" in results


def test_extremes_are_the_most_positive_and_most_negative():
    instances = instances_with({("data", 1): [0.0] * 4, ("clock", 1): [0.0] * 4, ("data", 2): [0.0] * 4},
                               {("data", 1): 0.02, ("clock", 1): -0.031, ("data", 2): 0.025})
    assert sorted(item["label"] for item in offset.extremes(instances)) == ["seed01_clock", "seed02_data"]
    instances.reverse()
    assert sorted(item["label"] for item in offset.extremes(instances)) == ["seed01_clock", "seed02_data"]


# TRIM LINEARITY
def test_dnl_of_a_known_staircase():
    thresholds = uniform_thresholds(0.08, 0.005)
    thresholds[11:] -= 0.0025  # the step from code 10 to 11 is 1.5 steps, every other a little short
    values = offset.dnl(thresholds)
    mean = (thresholds[0] - thresholds[31]) / 31
    assert values[10] == pytest.approx(0.0075 / mean - 1)
    assert values[10] == pytest.approx(0.4762, abs=1e-3)
    assert values[0] == pytest.approx(0.005 / mean - 1)
    assert np.sum(values) == pytest.approx(0.0, abs=1e-12)


def test_dnl_of_a_rising_or_garbled_curve_fails():
    with pytest.raises(MeasureError):
        offset.dnl(-uniform_thresholds(0.08))
    with pytest.raises(MeasureError):
        offset.dnl(uniform_thresholds(0.08)[:31])
    broken = uniform_thresholds(0.08)
    broken[4] = np.nan
    with pytest.raises(MeasureError):
        offset.dnl(broken)


def test_largest_dnl_is_picked_in_either_order(capsys):
    instances = instances_with({("data", 1): [0.0] * 4, ("clock", 1): [0.0] * 4}, {("data", 1): 0.0, ("clock", 1): 0.0})
    wide, narrow = uniform_thresholds(0.08), uniform_thresholds(0.08)
    wide[6:] -= 0.0024  # +0.5 LSB at the step from code 5
    narrow[20:] += 0.0034  # about -0.7 LSB at the step from code 19
    for first, second in ((wide, narrow), (narrow, wide)):
        instances[0]["thresholds"], instances[1]["thresholds"] = first, second
        results = offset.figures(nominal_record(), instances, instances[:1], 1.0)
        assert results["dnl_lsb"] == pytest.approx(np.max(np.abs(offset.dnl(narrow))))
        assert results["dnl_lsb"] == pytest.approx(0.70, abs=0.01)
        assert "code 19 to 20" in capsys.readouterr().out


# TRIM RANGE
def test_trim_range_is_the_threshold_at_either_end_with_its_sign():
    assert offset.trim_range(uniform_thresholds(0.07, 0.0045)) == (pytest.approx(0.07), pytest.approx(0.07 - 31 * 0.0045))
    for first in (0.1, 0.05):  # the narrower side sets the range, whichever side it is
        high, low = offset.trim_range(uniform_thresholds(first, 0.0048))
        assert min(high, -low) == pytest.approx(min(first, 31 * 0.0048 - first))


def test_a_trim_range_that_misses_zero_or_is_garbled_fails():
    with pytest.raises(MeasureError):
        offset.trim_range(uniform_thresholds(0.2, 0.004))  # never below zero
    with pytest.raises(MeasureError):
        offset.trim_range(-uniform_thresholds(0.07))  # rising
    with pytest.raises(MeasureError):
        offset.trim_range(uniform_thresholds(0.07)[:31])


# CALIBRATION MODE
def test_local_step_is_centred_and_one_sided_at_the_ends():
    thresholds = uniform_thresholds(0.08, 0.005)
    thresholds[16:] -= 0.001
    assert offset.local_step(thresholds, 15) == pytest.approx(0.0055)
    assert offset.local_step(thresholds, 0) == pytest.approx(0.005)
    assert offset.local_step(thresholds, 31) == pytest.approx(0.005)
    with pytest.raises(MeasureError):
        offset.local_step(thresholds, 32)


def test_mode_difference_takes_the_half_step_out_with_its_sign():
    thresholds = uniform_thresholds(0.08, 0.005)
    assert offset.mode_difference(thresholds, 16, 0.0025) == pytest.approx(0.0)
    assert offset.mode_difference(thresholds, 16, 0.0045) == pytest.approx(-0.002)
    assert offset.mode_difference(thresholds, 16, 0.0015) == pytest.approx(0.001)
    with pytest.raises(MeasureError):
        offset.mode_difference(thresholds, 16, None)


def test_largest_mode_difference_is_picked_in_either_order(capsys):
    for modes in ([0.001, -0.0035], [-0.0035, 0.001]):
        instances = instances_with({("data", 1): [0.002 - modes[0], 0.002, 0.002, 0.002],
                                    ("clock", 1): [0.002 - modes[1], 0.002, 0.002, 0.002]},
                                   {("data", 1): 0.0, ("clock", 1): 0.0})
        results = offset.figures(nominal_record(), instances, instances[:1], 1.0)
        assert results["mode_difference_mv"] == pytest.approx(3.5)
        worst = "seed 1 data" if modes[0] < 0 else "seed 1 clock"
        assert f"largest calibration mode difference: {worst}, hysteresis code 0" in capsys.readouterr().out


# MODEL AGREEMENT
def test_model_error_is_relative_to_the_transistors():
    assert offset.model_error_pct(6.0, 5.0) == pytest.approx(20.0)
    assert offset.model_error_pct(4.0, 5.0) == pytest.approx(20.0)
    assert offset.model_error_pct(5.0, 4.0) == pytest.approx(25.0)
    for model, transistors in ((5.0, 0.0), (np.nan, 5.0), (5.0, -1.0)):
        with pytest.raises(MeasureError):
            offset.model_error_pct(model, transistors)
