import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
from results import case_outcome, count_unknown_bits, read_figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "logic"


def xunit(name):
    return (CASES / name).read_text()


# CASE OUTCOMES
def test_a_passing_case_passes():
    assert case_outcome(xunit("passed.xml"), "calibration_idle", 0) == "passed"


def test_a_failing_case_fails_whatever_the_exit_code():
    assert case_outcome(xunit("failed.xml"), "calibration_idle", 1) == "failed"
    assert case_outcome(xunit("failed.xml"), "calibration_idle", 0) == "failed"


def test_an_error_in_the_case_fails_it():
    assert case_outcome(xunit("error.xml"), "calibration_idle", 1) == "failed"


def test_a_crash_with_no_results_file_is_a_crash():
    assert case_outcome(None, "calibration_idle", 134) == "crashed"
    assert case_outcome(None, "calibration_idle", 0) == "crashed"


def test_a_cut_results_file_is_a_crash():
    assert case_outcome(xunit("truncated.xml"), "calibration_idle", 0) == "crashed"
    assert case_outcome("", "calibration_idle", 0) == "crashed"


def test_a_passing_file_with_a_simulator_crash_is_a_crash():
    assert case_outcome(xunit("passed.xml"), "calibration_idle", 139) == "crashed"


def test_a_case_absent_from_its_file_did_not_run():
    assert case_outcome(xunit("passed.xml"), "trim_out_of_range", 0) == "missing"
    assert case_outcome(xunit("empty_suite.xml"), "calibration_idle", 0) == "missing"
    assert case_outcome(xunit("empty_suite.xml"), "calibration_idle", 1) == "crashed"


def test_a_skipped_case_did_not_run():
    assert case_outcome(xunit("skipped.xml"), "calibration_idle", 0) == "missing"


def test_only_the_named_case_counts():
    # the file holds a passing calibration_idle and a failing trim_out_of_range, in that order
    assert case_outcome(xunit("two_cases.xml"), "calibration_idle", 0) == "passed"
    assert case_outcome(xunit("two_cases.xml"), "trim_out_of_range", 0) == "failed"
    # and in the other order
    assert case_outcome(xunit("two_cases_swapped.xml"), "calibration_idle", 0) == "passed"
    assert case_outcome(xunit("two_cases_swapped.xml"), "trim_out_of_range", 0) == "failed"


# UNKNOWN BITS
def test_unknown_bits_counts_x_and_z_of_either_case():
    assert count_unknown_bits("01xz10ZX") == 4
    assert count_unknown_bits("0000") == 0
    assert count_unknown_bits("1111") == 0
    assert count_unknown_bits("z") == 1
    assert count_unknown_bits("x" * 136) == 136


def test_unknown_bits_counts_every_weak_and_undefined_state():
    assert count_unknown_bits("UWLH-01") == 5


@pytest.mark.parametrize("garbled", ["", "01a1", "0 1", "12", None, 5])
def test_unknown_bits_refuses_what_is_no_logic_value(garbled):
    with pytest.raises(ValueError):
        count_unknown_bits(garbled)


# FIGURES
def test_figures_read_back(tmp_path):
    path = tmp_path / "figures.json"
    path.write_text(json.dumps({"training_cycles": 3301, "stuck_lane_flagged": 1}))
    assert read_figures(path) == {"training_cycles": 3301, "stuck_lane_flagged": 1}


def test_missing_figures_are_empty_and_garbled_ones_raise(tmp_path):
    assert read_figures(tmp_path / "absent.json") == {}
    path = tmp_path / "figures.json"
    path.write_text("{training_cycles: ")
    with pytest.raises(ValueError):
        read_figures(path)
    path.write_text("[1, 2]")
    with pytest.raises(ValueError):
        read_figures(path)


# ERROR-FREE RUNS
def test_runs_are_found_with_their_ends():
    from eye import error_free_runs
    clean = [False, True, True, False, False, True, True, True, False, True]
    assert error_free_runs(clean) == [(1, 2), (5, 7), (9, 9)]
    assert error_free_runs([True, True, False]) == [(0, 1)]
    assert error_free_runs([False] * 4) == []
    assert error_free_runs([True] * 4) == [(0, 3)]


def test_the_run_holding_a_code_is_that_one_only():
    from eye import run_containing, touches_an_end
    clean = [True, True, False, True, True, True, False, True]
    assert run_containing(clean, 4) == (3, 5)
    assert run_containing(clean, 1) == (0, 1)
    assert run_containing(clean, 2) is None
    assert touches_an_end((0, 1), codes=8) and touches_an_end((7, 7), codes=8)
    assert not touches_an_end((3, 5), codes=8)


def test_prbs7_has_its_period_and_run_lengths():
    from eye import prbs7_bits
    bits = prbs7_bits(254)
    assert (bits[:127] == bits[127:]).all()
    assert int(bits[:127].sum()) == 64
    text = "".join(map(str, bits[:127])) * 2
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


def test_best_latency_finds_a_delayed_copy_and_counts_errors():
    import numpy as np
    from eye import best_match_errors, prbs7_bits
    sent = prbs7_bits(200)
    received = sent[200 - 64 - 13:200 - 13].copy()
    assert best_match_errors(sent, received, range(40)) == 0
    assert best_match_errors(sent, received, range(10)) > 0
    received[5] ^= 1
    received[40] ^= 1
    assert best_match_errors(sent, received, range(40)) == 2
    with pytest.raises(ValueError):
        best_match_errors(sent[:10], np.zeros(64, dtype=np.uint8), range(4))


# LANES IN STEP
def prbs7_bytes(count):
    import numpy as np
    from eye import prbs7_bits
    return np.packbits(prbs7_bits(8 * count).reshape(count, 8), axis=1, bitorder="little")[:, 0].astype(int)


def test_a_lane_one_word_late_repeats_its_neighbour_two_bytes_later():
    from eye import byte_lags
    stream = prbs7_bytes(42)
    assert byte_lags(stream[2:], stream[2:]) == [0]
    assert byte_lags(stream[2:], stream[:-2]) == [2]
    # the other way round the lane is early, which no lag of 0 to 4 bytes explains
    assert byte_lags(stream[:-2], stream[2:]) == []
    assert byte_lags(stream[1:], stream[:-1]) == [1]


def test_a_constant_stream_fits_every_lag_and_a_broken_byte_none():
    import numpy as np
    from eye import byte_lags
    zeros = np.zeros(40, dtype=int)
    assert byte_lags(zeros, zeros) == [0, 1, 2, 3, 4]
    stream = prbs7_bytes(42)
    late = stream[:-2].copy()
    late[30] ^= 0x10
    assert byte_lags(stream[2:], late) == []


@pytest.mark.parametrize("reference, other", [
    ([1, 2, 3] * 10, [1, 2, 3] * 9),      # unequal lengths
    ([1, 2, 3], [1, 2, 3]),               # too short for lags up to 4
    ([1, 2, 256] * 10, [1, 2, 3] * 10),   # no byte
    ([[1, 2]] * 20, [[1, 2]] * 20),       # not one sequence
])
def test_byte_lags_refuses_what_it_cannot_compare(reference, other):
    from eye import byte_lags
    with pytest.raises(ValueError):
        byte_lags(reference, other)


# PULSE AND RESIDUE
def test_a_lone_pulse_is_its_peak_and_leaves_no_residue():
    from eye import pulse_and_residue
    assert pulse_and_residue([0, 100, 0, 0, 0]) == pytest.approx((100, 0))


def test_a_positive_tail_weakens_the_pulse_by_its_largest_cursor_and_never_works_against_the_state():
    from eye import pulse_and_residue
    pulse, residue = pulse_and_residue([0, 100, 20, 5, 1])
    assert pulse == pytest.approx(100 - 20 + 0)   # one transition one UI earlier, of the other sign
    assert residue == pytest.approx(0)


def test_an_undershoot_works_against_the_state_and_strengthens_no_pulse():
    from eye import pulse_and_residue
    pulse, residue = pulse_and_residue([0, 100, -10, 0, 0])
    assert residue == pytest.approx(10)
    assert pulse == pytest.approx(100)


def test_alternating_tails_add_up_against_the_pulse():
    from eye import pulse_and_residue
    # transitions one and three UIs earlier, of the other sign and of the pulse's own: 20 + 8 against it
    pulse, residue = pulse_and_residue([0, 100, 20, 0, -8])
    assert pulse == pytest.approx(100 - 28)
    assert residue == pytest.approx(8)


def test_the_precursor_is_charged_against_both_sides_whatever_its_sign():
    from eye import pulse_and_residue
    assert pulse_and_residue([-2, 100, 0, 0]) == pytest.approx((98, 2))
    assert pulse_and_residue([2, 100, 0, 0]) == pytest.approx((98, 2))


def test_cursors_are_taken_one_ui_apart_from_the_peak():
    import numpy as np
    from eye import UI_PS, cursors_mv
    times = np.arange(-200.0, 1000.0, 1.0)
    pulse = np.where(times >= 0, 100 * np.exp(-times / UI_PS), 0.0)
    found = cursors_mv(times, pulse, tail_slots=3)
    assert found == pytest.approx([0, 100, 100 / np.e, 100 / np.e ** 2, 100 / np.e ** 3], rel=1e-3)


@pytest.mark.parametrize("times, volts", [([0, 1], [0, 1]), ([0, 2, 1], [0, 1, 0]), ([0, 1, 2], [0, 1])])
def test_a_garbled_pulse_is_refused(times, volts):
    from eye import cursors_mv
    with pytest.raises(ValueError):
        cursors_mv(times, volts)
