import shutil
from pathlib import Path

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
