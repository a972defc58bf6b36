import re
import shutil
from pathlib import Path

import numpy as np
import pytest

import crossed

CASES = Path(__file__).resolve().parent / "cases" / "crossed"
CROSSING = "slow_cold"


def deck_run(tmp_path, monkeypatch, bench, case, returncode=0):
    """A stored deck run whose log is one of the cases."""
    monkeypatch.setattr(crossed, "ROOT", tmp_path)
    shutil.copy(CASES / case, tmp_path / case)
    return crossed.read_deck_log(bench, CROSSING, {"log": case, "returncode": returncode})


def verdict(block, bench, run):
    return crossed.judge_block(block, CROSSING, {(CROSSING, bench): run})


# KNOWN ANSWERS
def test_sampler_within_its_budget_passes(tmp_path, monkeypatch):
    run = deck_run(tmp_path, monkeypatch, "rx_saff", "rx_saff_pass.log")
    result, lines = verdict("rx_saff", "rx_saff", run)
    assert result == "pass"
    assert any("rx_saff.aperture" in line and "7.7" in line and "<= 10 ps" in line for line in lines)


def test_aperture_past_its_bound_fails(tmp_path, monkeypatch):
    run = deck_run(tmp_path, monkeypatch, "rx_saff", "rx_saff_wide_aperture.log")
    result, lines = verdict("rx_saff", "rx_saff", run)
    assert result == "fail"
    assert [line.split()[-1] for line in lines if "aperture" in line] == ["fail"]


def test_minimum_bound_fails_below_and_passes_above():
    bound = crossed.row("x", "x", "range_ps", 90, unit="ps")
    assert crossed.judge(bound, {"range_ps": 89.9}, CROSSING) == (89.9, "fail")
    assert crossed.judge(bound, {"range_ps": 90.1}, CROSSING) == (90.1, "pass")


def test_two_sided_bound_fails_on_either_side():
    bound = crossed.row("x", "x", "skew_ps", -3, 3, unit="ps")
    assert crossed.judge(bound, {"skew_ps": -3.5}, CROSSING)[1] == "fail"
    assert crossed.judge(bound, {"skew_ps": 3.5}, CROSSING)[1] == "fail"
    assert crossed.judge(bound, {"skew_ps": 2.0}, CROSSING)[1] == "pass"


def test_bound_on_the_other_side_is_reported_not_judged():
    bound = crossed.row("x", "x", "half_ps", 33.3, 50, binds=crossed.FAST_SIDE)
    assert crossed.judge(bound, {"half_ps": 72.0}, "slow_cold") == (72.0, "report")
    assert crossed.judge(bound, {"half_ps": 72.0}, "fast_slow_passives") == (72.0, "fail")


def test_trim_range_and_lane_code_delay_are_derived():
    figures = crossed.derived("rx_preamp", {"trim_trip_c0": 70.0, "trim_trip_c31": -66.0, "delay_outp_ps_h2": 28.0,
                                            "delay_outp_ps_h3": 45.0}, "slow")
    assert figures["trim_half_range_mv"] == pytest.approx(68.0)
    assert figures["delay_outp_ps_lane_code"] == 28.0


# MISSING OR GARBLED INPUT
def test_missing_figure_fails(tmp_path, monkeypatch):
    run = deck_run(tmp_path, monkeypatch, "rx_saff", "rx_saff_no_aperture.log")
    result, lines = verdict("rx_saff", "rx_saff", run)
    assert result == "fail"
    assert any("aperture" in line and "not printed" in line for line in lines)


def test_garbled_figure_fails(tmp_path, monkeypatch):
    run = deck_run(tmp_path, monkeypatch, "rx_saff", "rx_saff_garbled.log")
    assert "aperture" not in run["figures"]
    assert verdict("rx_saff", "rx_saff", run)[0] == "fail"


def test_not_a_number_is_not_a_figure():
    assert crossed.echoed("aperture = nan\nrange_ps = inf\nsetup = 4e-12\n") == {"setup": 4e-12}


def test_missing_log_and_bench_not_run_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "ROOT", tmp_path)
    run = crossed.read_deck_log("rx_saff", CROSSING, {"log": "absent.log", "returncode": 0})
    assert "missing" in run["error"]
    assert verdict("rx_saff", "rx_saff", run)[0] == "fail"
    assert crossed.judge_block("rx_saff", CROSSING, {})[0] == "fail"


def test_failed_simulation_fails_although_figures_pass(tmp_path, monkeypatch):
    run = deck_run(tmp_path, monkeypatch, "rx_saff", "rx_saff_pass.log", returncode=1)
    assert verdict("rx_saff", "rx_saff", run)[0] == "fail"


def test_only_the_edge_loop_end_may_fail(tmp_path, monkeypatch):
    assert "error" not in deck_run(tmp_path, monkeypatch, "tx_divider", "tx_divider_loop_end.log")
    other = deck_run(tmp_path, monkeypatch, "tx_divider", "tx_divider_other_error.log")
    assert "r3b" in other["error"]
    assert verdict("tx_divider", "tx_divider", other)[0] == "fail"


# DECKS AND HEADERS
def test_deck_is_moved_to_the_crossing():
    text = ("title\n.param vdd=0.70 res_scale=1 cap_scale=1 coupling_scale=1 wire_scale=1\n.temp 25\n"
            ".include /opt/pdk/asap7/models/ngspice/7nm_TT.pm\n.include ../cells/rx_saff.sp\n.param slew0=1 slew1=0\n.end\n")
    deck = crossed.retarget(text, "fast_hot_low_supply", crossed.deck_replacements("tx_driver", "fast_hot_low_supply"))
    assert "7nm_FF.pm" in deck and "7nm_TT.pm" not in deck
    assert ".temp 125" in deck and ".temp 25" not in deck
    assert ".param vdd=0.665 res_scale=1.15 cap_scale=0.85 coupling_scale=1.15 wire_scale=1.0" in deck
    assert f".include {crossed.ROOT / 'cells' / 'rx_saff.sp'}" in deck
    assert ".param slew0=0 slew1=0" in deck


def test_deck_without_a_supply_line_is_refused():
    with pytest.raises(crossed.CrossedError):
        crossed.retarget("title\n.temp 25\n.end\n", "slow_cold")


def test_signoff_header_must_match_the_crossing(tmp_path):
    good = ("* slow\n.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm\n.temp -40.0\n.param vdd=0.665\n"
            ".param res_scale=0.85\n.param cap_scale=1.15\n.param coupling_scale=0.85\n.param wire_scale=1.0\n")
    path = tmp_path / "header.spice"
    path.write_text(good)
    crossed.check_signoff_header(path, "slow_cold")
    path.write_text(good.replace(".temp -40.0", ".temp 125.0"))
    with pytest.raises(crossed.CrossedError):
        crossed.check_signoff_header(path, "slow_cold")
    path.write_text(good.replace(".param cap_scale=1.15\n", ""))
    with pytest.raises(crossed.CrossedError):
        crossed.check_signoff_header(path, "slow_cold")


def test_every_crossing_lies_inside_the_specification():
    for setting in crossed.CROSSINGS.values():
        assert 0.665 <= setting["vdd"] <= 0.735 and -40 <= setting["temp"] <= 125
        assert {setting[name] for name in ("res_scale", "cap_scale", "coupling_scale")} <= {0.85, 1.15}


# CLOCK PATH CODES
def test_clock_path_steps_and_range_from_a_few_codes():
    delays = {0: 100e-12, 1: 102e-12, 27: 150e-12, 28: 154.5e-12, 62: 300e-12, 63: 303e-12}
    figures = crossed.clock_path_figures(delays)
    assert figures["min_step_ps"] == pytest.approx(2.0)
    assert figures["max_step_ps"] == pytest.approx(4.5)
    assert figures["range_ps"] == pytest.approx(203.0)


def test_clock_path_step_backwards_fails_monotonic_bound():
    figures = crossed.clock_path_figures({0: 100e-12, 1: 99e-12, 27: 150e-12, 28: 154e-12, 62: 300e-12, 63: 303e-12})
    bound = next(item for item in crossed.BUDGET if item["bench"] == "clock_path" and item["figure"] == "min_step_ps")
    assert crossed.judge(bound, figures, CROSSING)[1] == "fail"


def test_clock_path_missing_code_is_refused():
    with pytest.raises(KeyError):
        crossed.clock_path_figures({0: 100e-12, 1: 102e-12})


def test_clock_path_is_needed_only_where_the_deck_failed():
    good = {(CROSSING, "rx_delay_line"): {"figures": {"range_ps": 150.0}}}
    assert crossed.judge_block(crossed.CLOCK_PATH_BLOCK, CROSSING, good)[0] == "n/a"
    failed = {(CROSSING, "rx_delay_line"): {"figures": {}, "error": "ngspice: Error: Transient op failed"}}
    assert crossed.judge_block(crossed.CLOCK_PATH_BLOCK, CROSSING, failed)[0] == "fail"
    assert crossed.judge_block(crossed.CLOCK_PATH_BLOCK, CROSSING, {})[0] == "fail"


# PRE-AMPLIFIER FROM POWER-UP
VDD = 0.665


def test_schedule_holds_codes_and_ramps_at_their_rates():
    steps = [crossed.code_step(0), crossed.code_step(5), crossed.ramp_step(5, 3, 0, {"span": 0.1, "rate": 10e6})]
    diff, controls, marks, stop = crossed.power_up_schedule(steps, VDD)
    start = 100e-12 + crossed.POWER_UP_SETTLE
    assert marks[0]["end"] == pytest.approx(start + crossed.CODE_HOLD)
    assert marks[1]["end"] == pytest.approx(start + 2 * crossed.CODE_HOLD)
    # trim code 5 sets bits 0 and 2 at the second hold's start
    level = dict((name, points[-1][1]) for name, points in controls.items())
    assert [level[f"trim{bit}"] for bit in range(5)] == [VDD, 0, VDD, 0, 0]
    assert level["hyst0"] == level["hyst1"] == VDD and level["hyst_en"] == 0
    assert ("trim0", marks[0]["end"]) in [(name, time) for name, points in controls.items() for time, _ in points]
    ramp = marks[2]
    assert ramp["top"] - ramp["start"] == pytest.approx(0.2 / 10e6 + crossed.RAMP_HOLD)
    assert ramp["end"] - ramp["top"] == pytest.approx(0.2 / 10e6 + crossed.RAMP_HOLD)
    assert float(np.interp(ramp["start"], *zip(*diff))) == pytest.approx(-0.1)
    assert float(np.interp(ramp["top"], *zip(*diff))) == pytest.approx(0.1)
    assert stop == pytest.approx(ramp["end"])


def test_hysteresis_on_only_for_the_trip_ramps():
    steps = [crossed.code_step(0), crossed.ramp_step(16, 1, 1, crossed.TRIP_RAMP)]
    _, controls, marks, _ = crossed.power_up_schedule(steps, VDD)
    at = lambda name, time: float(np.interp(time, *zip(*controls[name])))  # noqa: E731
    assert at("hyst_en", marks[0]["end"]) == 0 and at("hyst_en", marks[1]["start"]) == VDD
    assert at("hyst1", marks[1]["start"]) == 0 and at("hyst0", marks[1]["start"]) == VDD
    assert at("trim4", marks[1]["start"]) == VDD and at("trim0", marks[1]["start"]) == 0


def test_kept_code_is_the_first_high_code_from_zero():
    levels = [False] * 17 + [True] * 15
    assert crossed.kept_code(levels) == (17, None)
    levels[25] = False  # a later low code does not move it
    assert crossed.kept_code(levels) == (17, None)


def test_kept_code_fails_at_either_end():
    assert crossed.kept_code([True] * 32) == (0, "high at code 0")
    assert crossed.kept_code([False] * 32) == (31, "never high")
    with pytest.raises(crossed.CrossedError):
        crossed.kept_code([False] * 31)


def triangle(threshold_up, threshold_down, low=-0.1, top=0.1, rate=10e6, signal_high=True):
    """A pad ramp from low to top and back, with a signal that rises at threshold_up and falls at threshold_down."""
    mark = {"step": crossed.ramp_step(16, 3, 1, {"span": top, "rate": rate})}
    ramp_time = (top - low) / rate
    time = np.linspace(0, 2 * ramp_time + 400e-12, 20001)
    diff = np.where(time < ramp_time, low + rate * time, np.where(time < ramp_time + 200e-12, top,
                    top - rate * (time - ramp_time - 200e-12)))
    diff = np.maximum(diff, low)
    rising = time < ramp_time + 100e-12
    high = np.where(rising, diff > threshold_up, diff > threshold_down)
    high = high if signal_high else ~high
    level = np.where(high, VDD, 0.0)
    mark.update(start=0.0, top=ramp_time + 200e-12, end=time[-1])
    return {"time": time, "diff": diff, "v(outp)": level}, mark


def test_ramp_crossings_give_both_trip_points():
    table, mark = triangle(0.042, -0.031)
    up, down = crossed.ramp_crossings(table, mark, "v(outp)", VDD)
    assert up == pytest.approx(0.042, abs=2e-5)
    assert down == pytest.approx(-0.031, abs=2e-5)


def test_ramp_crossings_of_an_inverted_output_fail():
    table, mark = triangle(0.042, -0.031, signal_high=False)
    with pytest.raises(crossed.measure.MeasureError):
        crossed.ramp_crossings(table, mark, "v(outp)", VDD)


def test_trip_outside_the_ramp_fails():
    table, mark = triangle(0.15, 0.12)
    with pytest.raises(crossed.measure.MeasureError, match="no crossing"):
        crossed.ramp_crossings(table, mark, "v(outp)", VDD)


def test_mean_of_the_ramps_takes_a_lag_out():
    # a threshold of 12 mV read 0.5 mV late on either ramp
    table, mark = triangle(0.0125, 0.0115)
    assert np.mean(crossed.ramp_crossings(table, mark, "v(outp)", VDD)) == pytest.approx(0.012, abs=2e-5)


def test_code_levels_need_a_settled_output():
    marks = [{"step": crossed.code_step(code), "check": 1e-9 * code + 0.6e-9, "end": 1e-9 * code + 1e-9}
             for code in range(2)]
    time = np.linspace(0, 2e-9, 2001)
    settled = {"time": time, "v(cal_out)": np.where(time > 1.1e-9, VDD, 0.0)}
    assert crossed.code_levels(settled, marks, VDD) == [False, True]
    moving = {"time": time, "v(cal_out)": np.where(time > 1.8e-9, VDD, 0.0)}
    with pytest.raises(crossed.measure.MeasureError, match="moving"):
        crossed.code_levels(moving, marks, VDD)


def test_mode_difference_takes_the_half_step_out():
    thresholds = {15: 0.0030, 16: -0.0026, 17: -0.0080}
    modes = crossed.mode_differences(thresholds, 16, {0: -0.0050, 3: -0.0070})
    step = (0.0030 + 0.0080) / 2
    assert modes[0] == pytest.approx(-0.0026 + step / 2 + 0.0050)
    assert modes[3] == pytest.approx(-0.0026 + step / 2 + 0.0070)


def test_mode_difference_step_is_one_sided_at_the_ends():
    assert crossed.local_step({0: 0.080, 1: 0.074}, 0) == pytest.approx(0.006)
    assert crossed.local_step({30: -0.080, 31: -0.087}, 31) == pytest.approx(0.007)
    with pytest.raises(crossed.CrossedError):
        crossed.local_step({15: 0.003, 16: -0.002}, 16)


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert crossed.worst_of({"a": 1.0, "b": -2.0}) == ("b", -2.0)
    assert crossed.worst_of({"b": -2.0, "a": 1.0}) == ("b", -2.0)
    assert crossed.worst_of({"a": 2.0, "b": -1.0}) == ("a", 2.0)


def measured(code=16, high=0.080, low=-0.085, modes=(0.001, -0.002), failure=None):
    thresholds = {code - 1: 0.003, code: -0.002, code + 1: -0.007, 0: high, 31: low}
    return {"code": code, "failure": failure, "thresholds": thresholds,
            "trips": {hyst: (0.05, -0.05) for hyst in range(len(modes))},
            "modes": dict(enumerate(modes))}


def test_trim_range_is_the_narrower_side_in_either_order():
    narrow_high = crossed.calibration_figures({"nominal": measured(high=0.070, low=-0.085)})
    narrow_low = crossed.calibration_figures({"nominal": measured(high=0.085, low=-0.061)})
    assert narrow_high["trim_range_mv"] == pytest.approx(70.0)
    assert narrow_low["trim_range_mv"] == pytest.approx(61.0)
    bound = next(item for item in crossed.BUDGET
                 if item["bench"] == "calibration" and item["figure"] == "trim_range_mv")
    assert crossed.judge(bound, narrow_low, CROSSING)[1] == "fail"
    assert crossed.judge(bound, narrow_high, CROSSING)[1] == "pass"


def test_worst_calibration_mode_over_preamps_and_codes():
    first = crossed.calibration_figures({"nominal": measured(modes=(0.001, -0.0035)),
                                         "seed01_data": measured(modes=(0.0031, 0.0))})
    second = crossed.calibration_figures({"seed01_data": measured(modes=(0.0031, 0.0)),
                                          "nominal": measured(modes=(0.001, -0.0035))})
    assert first["mode_difference_mv"] == pytest.approx(3.5) == second["mode_difference_mv"]
    assert first["nominal_mode_h1_mv"] == pytest.approx(-3.5)


def test_failed_preamp_and_calibration_failure_fail_the_bench():
    figures = crossed.calibration_figures({"nominal": measured(), "seed02_data": "BenchError: ngspice failed",
                                           "seed02_clock": measured(code=31, failure="never high")})
    assert figures["preamps_failed"] == 1 and figures["calibration_failures"] == 1
    run = {"figures": figures}
    result, lines = crossed.judge_block("rx_preamp", CROSSING, {(CROSSING, "calibration"): run}, ("calibration",))
    assert result == "fail"
    assert [line.split()[-1] for line in lines if "preamps_failed" in line or "calibration_failures" in line] == \
        ["fail", "fail"]


def test_no_nominal_cell_leaves_the_trim_range_unjudged_and_failed():
    figures = crossed.calibration_figures({"nominal": "MeasureError: cal_out still moving"})
    assert "trim_range_mv" not in figures and "mode_difference_mv" not in figures
    result, lines = crossed.judge_block("rx_preamp", CROSSING, {(CROSSING, "calibration"): {"figures": figures}},
                                        ("calibration",))
    assert result == "fail"
    assert any("trim_range_mv" in line and "not printed" in line for line in lines)


def test_power_up_record_cut_short_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text((CASES / "power_up_short.txt").read_text())
    with pytest.raises(crossed.measure.MeasureError, match="stops at"):
        crossed.read_power_up(path, 5e-9)
    assert crossed.read_power_up(path, 2e-9)["v(cal_out)"][-1] == pytest.approx(0.665)


def test_power_up_record_garbled_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text((CASES / "power_up_short.txt").read_text().replace("0.665", "0.6x5", 1))
    with pytest.raises(crossed.measure.MeasureError, match="bad number"):
        crossed.read_power_up(path, 2e-9)


def test_power_up_deck_starts_from_the_supply_ramp(tmp_path):
    corner = {"name": "slow_cold", "vdd": VDD, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    instance = {"label": "nominal", "kind": "data", "unit": "rx_preamp", "includes": []}
    text, marks, stop = crossed.power_up_deck(corner, instance, [crossed.code_step(0), crossed.code_step(1)], "r.txt")
    assert "Vdd vdd 0 PWL(0 0 100p {vdd})" in text
    assert re.search(r"^tran .* uic$", text, re.M)
    assert ".ic v(vtt)={vdd/2}" in text
    assert not re.search(r"^\s*op\b", text, re.M)
    assert "hyst_en en vbn outp outn cal_out vdd 0 rx_preamp" in text


def test_report_of_a_selection_names_only_it():
    runs = {("slow_cold", "calibration"): {"figures": crossed.calibration_figures({"nominal": measured()}),
                                            "finished": "2026-12-21 00:00 UTC", "failures": []}}
    text = crossed.report(runs, "benches/crossed.py --crossing slow_cold --bench calibration", "now", ["slow_cold"],
                          ["calibration"])
    assert "fast_hot_low_supply" not in text and "rx_saff" not in text
    assert "calibration.trim_range_mv" in text and "nominal_threshold_c0_mv" in text
    assert "SUMMARY 1 of 1" in text


def test_record_of_a_selection_not_run_says_so_and_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "BUILD", tmp_path / "build")
    monkeypatch.setattr(crossed, "REPORT", tmp_path / "whole.txt")
    record = tmp_path / "selection.txt"
    code = crossed.main(["--report-only", "--crossing", "slow_cold", "--bench", "calibration", "--report", str(record)])
    assert code == 1
    text = record.read_text()
    assert text.startswith("# Written by benches/crossed.py --report-only --crossing slow_cold --bench calibration")
    assert "slow_cold            calibration                           not run" in text
    assert "calibration.trim_range_mv" in text and "not run" in text.split("BLOCKS", 1)[1]
    assert not (tmp_path / "whole.txt").exists()


def test_gohm_shunt_only_at_the_slow_cold_crossing():
    text = "title\n.param vdd=0.70 res_scale=1\n.param peak=0.158\n.options rshunt=1e12 itl1=500 itl2=500\n.end\n"
    cold = crossed.retarget(text, "slow_cold", crossed.deck_replacements("rx_preamp", "slow_cold"))
    hot = crossed.retarget(text, "slow_fast_passives", crossed.deck_replacements("rx_preamp", "slow_fast_passives"))
    assert ".options rshunt=1e9 itl1=500 itl2=500" in cold and "rshunt=1e12" not in cold
    assert ".options rshunt=1e12 itl1=500 itl2=500" in hot
    assert ".param peak=0.13" in cold
