import json
import shutil
import sys
from types import SimpleNamespace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
from corner import (DRAW_SEEDS, SEED, CornerRunError, collect, failure_message, format_map, parse_results,  # noqa: E402
                    scan_map, train_at_corner, train_draws)

CASES = Path(__file__).resolve().parent / "cases" / "corner"


def known():
    return json.loads((CASES / "complete.json").read_text())


def text_of(stored):
    return json.dumps(stored)


def run_folder(tmp_path, xml="passed.xml", stored=None):
    shutil.copy(CASES / xml, tmp_path / "results.xml")
    if stored is not None:
        (tmp_path / "corner.json").write_text(text_of(stored))
    return tmp_path


# KNOWN CASE
def test_times_follow_the_750_mhz_word_clock():
    results = parse_results(text_of(known()), scan=True, trace=True)
    assert results["training_cycles"] == 2625 and results["bringup_cycles"] == 6102
    assert results["training_us"] == pytest.approx(3.5, abs=1e-12)
    assert results["bringup_us"] == pytest.approx(8.136, abs=1e-12)
    assert results["scan_us"] == pytest.approx(82.049333, abs=1e-6)


def test_codes_of_every_lane_and_the_clock_lane():
    codes = parse_results(text_of(known()))["codes"]
    assert codes["trim"][3] == 12 and codes["delay"][15] == 45 and codes["half"][1] == 1 and codes["half"][2] == 0
    assert codes["hyst"][2] == 1 and codes["hyst"][15] == 3 and codes["slew"][15] == 2
    assert codes["clock"] == {"trim": 18, "hyst": 0, "slew": 1}


def test_scan_map_marks_exactly_the_kept_runs():
    results = parse_results(text_of(known()), scan=True)
    grid = results["scan_map"]
    assert len(grid) == 32 and all(len(row) == 64 for row in grid)
    assert [sum(row) for row in grid[:9]] == [0] * 9
    assert sum(grid[16]) == 20 and grid[16][22] and grid[16][41] and not grid[16][21] and not grid[16][42]
    assert sum(grid[9]) == 5 and sum(grid[23]) == 5


def test_printed_map_marks_the_trained_point_once():
    results = parse_results(text_of(known()), scan=True)
    lines = format_map(results["scan_rows"], results["scan_trained"]).splitlines()
    assert len(lines) == 33
    assert sum(line.count("@") for line in lines) == 1
    row = lines[1 + 16].split()[1]
    assert row[33] == "@" and row.count("#") == 19 and row[21] == "." and row[42] == "."


def test_trace_keeps_codes_in_order():
    trace = parse_results(text_of(known()), trace=True)["trace"]
    assert trace["lane"] == 3 and trace["error_bin"] == 16
    assert trace["codes"][6] == [2625, 12, 33, 0, 1]
    assert trace["errors"] == [16, 16, 0, 3, 0, 0]


def test_scan_and_trace_are_read_only_when_asked():
    results = parse_results(text_of(known()))
    assert "scan_cycles" not in results and "trace" not in results


# MISSING OR GARBLED RESULTS
def test_missing_results_file_fails():
    with pytest.raises(ValueError, match="garbled"):
        parse_results(None)


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", "training_us = 3.5"])
def test_garbled_results_file_fails(text):
    with pytest.raises(ValueError):
        parse_results(text)


def test_run_that_stopped_early_fails():
    stored = known()
    stored["complete"] = False
    with pytest.raises(ValueError, match="did not complete"):
        parse_results(text_of(stored))


@pytest.mark.parametrize("key", ["training_cycles", "bringup_cycles", "calibration_cycles", "codes", "errors",
                                 "error_words", "states", "corner"])
def test_each_missing_figure_fails(key):
    stored = known()
    del stored[key]
    with pytest.raises(ValueError):
        parse_results(text_of(stored))


@pytest.mark.parametrize("key", ["scan_cycles", "scan_rows", "scan_trained", "scan_lane"])
def test_missing_scan_figure_fails_when_a_scan_was_asked_for(key):
    stored = known()
    del stored[key]
    parse_results(text_of(stored))
    with pytest.raises(ValueError):
        parse_results(text_of(stored), scan=True)


def test_missing_trace_fails_when_a_trace_was_asked_for():
    stored = known()
    del stored["trace"]
    with pytest.raises(ValueError, match="trace"):
        parse_results(text_of(stored), trace=True)


@pytest.mark.parametrize("change", [
    lambda stored: stored["codes"]["trim"].__setitem__(3, 32),
    lambda stored: stored["codes"]["delay"].pop(),
    lambda stored: stored["codes"]["clock"].pop("hyst"),
    lambda stored: stored["codes"]["half"].__setitem__(0, True),
    lambda stored: stored["errors"].__setitem__(4, -1),
    lambda stored: stored.__setitem__("training_cycles", 2625.5),
    lambda stored: stored.__setitem__("training_cycles", 7000),
    lambda stored: stored.__setitem__("calibration_cycles", 3000),
])
def test_out_of_range_or_disordered_figure_fails(change):
    stored = known()
    change(stored)
    with pytest.raises(ValueError):
        parse_results(text_of(stored))


@pytest.mark.parametrize("row", [[41, 22], [22, 64], [22], "22-41"])
def test_bad_scan_row_fails(row):
    stored = known()
    stored["scan_rows"][16] = row
    with pytest.raises(ValueError):
        parse_results(text_of(stored), scan=True)


def test_trace_cycles_out_of_order_fail():
    stored = known()
    stored["trace"]["codes"][2][0], stored["trace"]["codes"][3][0] = 291, 3
    with pytest.raises(ValueError, match="order"):
        parse_results(text_of(stored), trace=True)


def test_scan_map_of_an_empty_scan_is_all_errors():
    assert not any(any(row) for row in scan_map([None] * 32))


# A FINISHED RUN
def test_passed_case_with_its_figures_is_read(tmp_path):
    results = collect(run_folder(tmp_path, stored=known()), "slow", 0, scan=True, trace=True)
    assert results["training_cycles"] == 2625 and results["scan_lane"] == 3


def test_failed_case_fails_whatever_its_results_file_holds(tmp_path):
    with pytest.raises(CornerRunError, match="not ready") as raised:
        collect(run_folder(tmp_path, "failed.xml", known()), "slow", 1)
    assert raised.value.results["training_cycles"] == 2625


def test_passed_case_with_a_simulator_crash_fails(tmp_path):
    with pytest.raises(CornerRunError, match="crashed"):
        collect(run_folder(tmp_path, stored=known()), "slow", 139)


def test_passed_case_without_its_results_file_fails(tmp_path):
    with pytest.raises(CornerRunError, match="garbled"):
        collect(run_folder(tmp_path), "slow", 0)


def test_case_without_an_xunit_file_fails(tmp_path):
    (tmp_path / "corner.json").write_text(text_of(known()))
    with pytest.raises(CornerRunError, match="crashed"):
        collect(tmp_path, "slow", 0)


def test_results_of_another_corner_fail(tmp_path):
    with pytest.raises(CornerRunError, match="typical"):
        collect(run_folder(tmp_path, stored=known()), "typical", 0)


@pytest.mark.parametrize("seed, fails", [(1, False), (2, True)])
def test_results_of_another_seed_fail(tmp_path, seed, fails):
    stored = dict(known(), seed=1)
    if fails:
        with pytest.raises(CornerRunError, match="seed 1, not 2"):
            collect(run_folder(tmp_path, stored=stored), "slow", 0, seed=seed)
    else:
        assert collect(run_folder(tmp_path, stored=stored), "slow", 0, seed=seed)["seed"] == 1


def test_failure_message_is_taken_from_the_xunit_file():
    assert failure_message((CASES / "failed.xml").read_text()) == "AssertionError: not ready: trained [0, 1, 2], failed [3]"
    assert failure_message((CASES / "passed.xml").read_text()) is None
    assert failure_message("<testsuites") is None


def test_bad_parameters_fail_before_the_simulator_starts(tmp_path):
    with pytest.raises(CornerRunError, match="no corner 'nokit'"):
        train_at_corner(ROOT / "model" / "parameters.toml", "nokit", tmp_path)
    with pytest.raises(CornerRunError, match="No such file"):
        train_at_corner(tmp_path / "absent.toml", "typical", tmp_path)
    with pytest.raises(ValueError, match="not a data lane"):
        train_at_corner(ROOT / "model" / "parameters.toml", "typical", tmp_path, scan_lane=16)


@pytest.mark.parametrize("arguments, message", [
    ({"seeds": []}, "at least one"), ({"seeds": [5, 6, 5]}, "each seed once"), ({"jobs": 0}, "jobs 0"),
    ({"scan_lane": 16}, "not a data lane")])
def test_bad_draws_fail_before_the_build(tmp_path, arguments, message):
    with pytest.raises(ValueError, match=message):
        train_draws(ROOT / "model" / "parameters.toml", "typical", tmp_path, **arguments)
    assert not (tmp_path / "sim_build").exists()


def test_draws_on_a_missing_file_fail_before_the_build(tmp_path):
    with pytest.raises(CornerRunError, match="No such file"):
        train_draws(tmp_path / "absent.toml", "typical", tmp_path)
    assert not (tmp_path / "sim_build").exists()


def test_first_draw_is_the_lane_bench_seed():
    assert DRAW_SEEDS[0] == SEED == 20261220 and len(set(DRAW_SEEDS)) == 5


# ONE REAL RUN
def test_logic_trains_on_the_typical_model(tmp_path):
    results = train_at_corner(ROOT / "model" / "parameters.toml", "typical", tmp_path)
    assert 32 * 24 <= results["calibration_cycles"] < results["training_cycles"] < results["bringup_cycles"]
    assert results["errors"] == [0] * 16 and results["error_words"] == 1000
    assert results["cpu_s"] > 1.0
    assert len(set(results["codes"]["trim"])) > 1


# FAILED DRAWS
def test_only_a_bring_up_that_ran_and_failed_counts_as_a_failed_training():
    states = {"states": [[0, "calibrate"], [5000, "deskew"]], "complete": False}
    assert CornerRunError("not ready", states, "failed").training_failed
    assert not CornerRunError("crashed", states, "error").training_failed
    assert not CornerRunError("no results", None, "failed").training_failed
    assert not CornerRunError("stopped before bring-up", {"complete": False}, "failed").training_failed


@pytest.mark.parametrize("keep_failed", [False, True])
def test_train_draws_keeps_a_failed_draw_only_when_asked(monkeypatch, tmp_path, keep_failed):
    import corner as corner_module

    def fake_train(parameters_path, corner, work_dir, scan_lane=None, seed=None, built=None):
        if seed == 2:
            raise CornerRunError("not ready", {"states": [[0, "calibrate"]]}, "failed")
        if seed == 3:
            raise CornerRunError("crashed", {"states": [[0, "calibrate"]]}, "error")
        return {"seed": seed}

    monkeypatch.setattr(corner_module, "build_logic", lambda work_dir: SimpleNamespace(cpu_s=0.0))
    monkeypatch.setattr(corner_module, "train_at_corner", fake_train)
    parameters = ROOT / "model" / "parameters.toml"
    if keep_failed:
        draws, _ = corner_module.train_draws(parameters, "typical", tmp_path, seeds=[1, 2], keep_failed=True)
        assert draws[0] == {"seed": 1} and draws[1]["failed"] and draws[1]["seed"] == 2
    else:
        with pytest.raises(CornerRunError, match="not ready"):
            corner_module.train_draws(parameters, "typical", tmp_path, seeds=[1, 2])
    with pytest.raises(CornerRunError, match="crashed"):
        corner_module.train_draws(parameters, "typical", tmp_path, seeds=[1, 3], keep_failed=keep_failed)
