import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import delay  # noqa: E402
import record_clock_path  # noqa: E402
from spice import BenchError  # noqa: E402


def line(start_ps, step_ps):
    return {code: (start_ps + step_ps * code) * 1e-12 for code in range(64)}


# DELAY LINE FIGURES
def test_figures_of_a_linear_line_with_a_constant_half():
    figures = delay.delay_figures(line(100, 2), line(140, 2))
    assert figures["min_step_ps"] == pytest.approx(2.0)
    assert figures["max_step_ps"] == pytest.approx(2.0)
    assert figures["range_ps"] == pytest.approx(126.0)
    assert figures["delay_code0_ps"] == pytest.approx(100.0)
    assert figures["min_step_half_ps"] == pytest.approx(2.0)
    assert figures["max_step_half_ps"] == pytest.approx(2.0)
    assert figures["half_ps"] == pytest.approx(40.0)
    assert figures["half_max_ps"] == pytest.approx(40.0)


def test_figures_catch_a_step_back_and_a_big_step():
    delays = line(0, 2)
    delays[31] = delays[32] + 1e-12
    figures = delay.delay_figures(delays, line(40, 2))
    assert figures["min_step_ps"] == pytest.approx(-1.0)
    assert figures["max_step_ps"] == pytest.approx(5.0)
    assert figures["worst_step_code"] == 31
    assert figures["min_step_half_ps"] == pytest.approx(2.0)
    reversed_line = delay.delay_figures(line(126, -2), line(166, -2))
    assert reversed_line["range_ps"] == pytest.approx(-126.0)
    assert reversed_line["min_step_ps"] == pytest.approx(-2.0)


def test_half_steps_are_taken_from_the_half_table_alone():
    on = line(40, 2)
    on[10] = on[11] + 0.5e-12
    for code in range(50, 64):
        on[code] += 4e-12
    figures = delay.delay_figures(line(0, 2), on)
    assert figures["min_step_half_ps"] == pytest.approx(-0.5)
    assert figures["max_step_half_ps"] == pytest.approx(6.0)
    assert figures["min_step_ps"] == pytest.approx(2.0)
    assert figures["max_step_ps"] == pytest.approx(2.0)


def test_half_is_the_smallest_and_largest_difference_in_either_order():
    off = line(100, 2)
    low_first = {code: off[code] + (35e-12 if code < 32 else 45e-12) for code in range(64)}
    high_first = {code: off[code] + (45e-12 if code < 32 else 35e-12) for code in range(64)}
    for on in (low_first, high_first):
        figures = delay.delay_figures(off, on)
        assert figures["half_ps"] == pytest.approx(35.0)
        assert figures["half_max_ps"] == pytest.approx(45.0)


def test_half_below_the_line_is_negative():
    figures = delay.delay_figures(line(140, 2), line(100, 2))
    assert figures["half_ps"] == pytest.approx(-40.0)


@pytest.mark.parametrize("table", ["off", "on"])
def test_figures_need_every_code_in_both_tables(table):
    tables = {"off": line(0, 2), "on": line(40, 2)}
    del tables[table][17]
    with pytest.raises(BenchError):
        delay.delay_figures(tables["off"], tables["on"])


# CLOCK PATH TABLE
def test_table_round_trip_keeps_every_row():
    text = delay.table_text("fast", line(100, 2), line(140, 2), "2026-01-01")
    notes, corner, delays = record_clock_path.read_table(text)
    assert corner == "fast"
    assert len(delays) == 128
    assert delays[0, 0] == pytest.approx(100.0)
    assert delays[63, 1] == pytest.approx(266.0)
    assert any("schematic" in note for note in notes)
    assert text.split("\n")[len(notes)] == "code,half,delay_ps"


def test_recorded_table_names_its_generator_and_keeps_the_rows():
    text = delay.table_text("slow", line(100, 2), line(140, 2), "2026-01-01")
    recorded = record_clock_path.recorded_text(text)
    assert "benches/record_clock_path.py" in recorded
    assert record_clock_path.read_table(recorded)[2] == record_clock_path.read_table(text)[2]


def test_table_text_needs_every_code():
    on = line(140, 2)
    del on[63]
    with pytest.raises(BenchError):
        delay.table_text("fast", line(100, 2), on, "2026-01-01")


def spoilt(change):
    return change(delay.table_text("typical", line(100, 2), line(140, 2), "2026-01-01"))


@pytest.mark.parametrize("change", [
    lambda text: text.replace("\n17,1,", "\n17,x,"),
    lambda text: text.replace("\n17,1,", "\n17,2,"),
    lambda text: text.replace("\n5,0,110.000", "\n5,0,nan"),
    lambda text: text.replace("\n5,0,110.000", "\n5,0,-110.000"),
    lambda text: "\n".join(line for line in text.split("\n") if not line.startswith("40,1,")),
    lambda text: text.replace("\n40,1,", "\n41,1,"),
    lambda text: text.replace("code,half,delay_ps", "code,delay_ps,half"),
    lambda text: text.replace("# Corner: typical", "# Corner: nokit"),
    lambda text: text.replace("# Date:", "# When:"),
    lambda text: text.replace("schematic", "model"),
    lambda text: text.replace("\n0,0,", "\n# late note\n0,0,"),
    lambda text: "",
], ids=["garbled half", "half not 0 or 1", "not a number", "negative", "row missing", "row repeated",
        "header", "corner", "date", "source", "note inside", "empty"])
def test_a_spoilt_table_fails(change):
    with pytest.raises(record_clock_path.TableError):
        record_clock_path.read_table(spoilt(change))


def test_record_script_fails_on_a_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["record_clock_path.py", str(tmp_path / "absent.csv"), "--out", str(tmp_path)])
    assert record_clock_path.main() == 1
    assert not list(tmp_path.glob("clock_path_*.csv"))


def test_record_script_writes_the_corner_file(tmp_path, monkeypatch):
    source = tmp_path / "clock_path.csv"
    source.write_text(delay.table_text("fast", line(100, 2), line(140, 2), "2026-01-01"))
    monkeypatch.setattr(sys, "argv", ["record_clock_path.py", str(source), "--out", str(tmp_path / "runs")])
    assert record_clock_path.main() == 0
    assert record_clock_path.read_table((tmp_path / "runs/clock_path_fast.csv").read_text())[1] == "fast"


# RECORDED TABLES
RUNS = Path(__file__).resolve().parent.parent / "runs"


@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
def test_recorded_clock_path_is_complete(corner):
    notes, named, delays = record_clock_path.read_table((RUNS / f"clock_path_{corner}.csv").read_text())
    assert named == corner
    assert all(delays[code + 1, half] >= delays[code, half] for half in (0, 1) for code in range(63))


# FIRST EDGE DELAYS
import clock_path  # noqa: E402


def test_first_edge_delays_average_rise_and_fall():
    rows = np.array([[0, 100e-12, 104e-12], [1, 103e-12, 105e-12]])
    assert clock_path.first_edge_delays(rows, [0, 1], "log") == pytest.approx({0: 102e-12, 1: 104e-12})


@pytest.mark.parametrize("rise, fall", [(260e-12, 170e-12), (170e-12, 260e-12)])
def test_first_edge_delays_reject_an_edge_from_the_settling(rise, fall):
    rows = np.array([[0, 100e-12, 104e-12], [1, rise, fall]])
    with pytest.raises(BenchError):
        clock_path.first_edge_delays(rows, [0, 1], "log")


@pytest.mark.parametrize("rows", [
    np.array([[0, 100e-12, 104e-12]]),
    np.array([[0, 100e-12, 104e-12], [1, -1.0, 104e-12]]),
    np.array([[0, 100e-12, 104e-12], [1, np.nan, 104e-12]]),
    np.array([[0, 100e-12, 104e-12], [2, 100e-12, 104e-12]]),
    np.array([[0, 100e-12, 104e-12, 0.0], [1, 100e-12, 104e-12, 0.0]]),
], ids=["row missing", "negative", "not a number", "other code", "extra column"])
def test_first_edge_delays_reject_a_bad_table(rows):
    with pytest.raises(BenchError):
        clock_path.first_edge_delays(rows, [0, 1], "log")


# STEPPED RUN
CODE_RANGE = [(0, 0)] + [(code, 0) for code in range(64)]


def timing_law(code, half):
    """enter, leave and delay from the rising input edge of a made-up line, in s."""
    delay_ps = 150 + 40 * half + 2 * code
    return 60e-12 + 40e-12 * half, (83.3 + delay_ps - 25) * 1e-12, delay_ps * 1e-12


def waveform(time, edges, vdd):
    """A square wave starting low that toggles at every edge time with a 10 ps ramp."""
    points_time, points_level, level = [0.0], [0.0], 0.0
    for edge in sorted(edges):
        points_time += [edge - 5e-12, edge + 5e-12]
        points_level += [level, vdd - level]
        level = vdd - level
    return np.interp(time, points_time, points_level)


def made_up_run(settings, vdd=0.7, change=None):
    """The waveforms a line following timing_law would give on the stepped schedule, with change(edges) applied
    to the edges of each node."""
    enter, leave = (lambda code, half: timing_law(code, half)[0]), (lambda code, half: timing_law(code, half)[1])
    schedule, stop = delay.stepped_schedule(settings, enter, leave)
    edges = {"v(in)": [], "v(ck)": [], delay.FIRST_LOADED: [], delay.LAST_LOADED: []}
    for code, half, _, rise in schedule:
        first, last, path = timing_law(code, half)
        for start in (rise, rise + delay.CLOCK_PERIOD / 2):
            edges["v(in)"].append(start)
            edges["v(ck)"].append(start + path)
            edges[delay.FIRST_LOADED].append(start + first)
            edges[delay.LAST_LOADED].append(start + last - delay.CLOCK_PERIOD / 2)
    if change:
        change(edges, schedule)
    time = np.arange(0.0, stop, 0.5e-12)
    table = {"time": time} | {name: waveform(time, times, vdd) for name, times in edges.items()}
    return table, schedule, stop


def test_settling_grows_with_the_widest_group_that_switches():
    assert delay.settle(0, 0) == pytest.approx(60e-12)
    assert delay.settle(0, 1) == pytest.approx(66e-12)
    assert delay.settle(3, 4) == pytest.approx(84e-12)
    assert delay.settle(31, 32) == pytest.approx(252e-12)
    assert delay.settle(32, 31) == pytest.approx(252e-12)


def test_schedule_changes_code_after_the_falling_edge_leaves_and_settles_before_the_next():
    enter, leave = (lambda code, half: 50e-12), (lambda code, half: 200e-12 + code * 1e-12)
    schedule, stop = delay.stepped_schedule([(0, 0), (0, 0), (1, 0), (2, 0), (31, 0), (32, 0)], enter, leave)
    assert [code for code, *_ in schedule] == [0, 0, 1, 2, 31, 32]
    assert schedule[0][2:] == (0.0, pytest.approx(350e-12))
    for (previous, _, _, rise), (code, _, switch, next_rise) in zip(schedule[:-1], schedule[1:]):
        assert switch == pytest.approx(rise + leave(previous, 0) + delay.GUARD)
        assert next_rise + 50e-12 - switch == pytest.approx(delay.settle(previous, code))
    assert schedule[5][3] - schedule[5][2] == pytest.approx(252e-12 - 50e-12)
    assert stop == pytest.approx(schedule[-1][3] + leave(32, 0) + delay.GUARD + delay.TAIL)


def test_schedule_keeps_a_period_between_rising_edges():
    schedule, _ = delay.stepped_schedule([(0, 1), (1, 1)], lambda code, half: 300e-12, lambda code, half: 10e-12)
    assert schedule[1][3] - schedule[0][3] == pytest.approx(delay.CLOCK_PERIOD)


def test_stepped_timing_reads_the_made_up_line():
    table, schedule, stop = made_up_run(CODE_RANGE)
    timing = delay.stepped_timing(table, schedule, stop, 0.7)
    assert sorted(timing) == [(code, 0) for code in range(64)]
    for code in (0, 1, 31, 32, 63):
        path, enter, leave = timing[code, 0]
        assert path == pytest.approx(timing_law(code, 0)[2], abs=0.01e-12)
        assert enter == pytest.approx(60e-12, abs=0.01e-12)
        assert leave == pytest.approx(timing_law(code, 0)[1], abs=0.01e-12)
    delays = {code: values[0] for (code, _), values in timing.items()}
    figures = delay.delay_figures(delays, {code: value + 40e-12 for code, value in delays.items()})
    assert figures["min_step_ps"] == pytest.approx(2.0, abs=0.01)
    assert figures["range_ps"] == pytest.approx(126.0, abs=0.01)


def test_stepped_timing_reads_half_high():
    timing = delay.stepped_timing(*made_up_run([(0, 1)] + [(code, 1) for code in range(8)]), 0.7)
    assert timing[7, 1][0] == pytest.approx(204e-12, abs=0.01e-12)
    assert timing[0, 1][1] == pytest.approx(100e-12, abs=0.01e-12)


def drop_ck_edge(edges, schedule):
    del edges["v(ck)"][21]


def add_ck_glitch(edges, schedule):
    edges["v(ck)"] += [schedule[10][3] + 30e-12, schedule[10][3] + 50e-12]


def late_fall(edges, schedule):
    edges[delay.LAST_LOADED][2 * 12 + 1] = schedule[13][2] + 2e-12


def early_rise(edges, schedule):
    edges[delay.FIRST_LOADED][2 * 12] = schedule[12][2] + 20e-12


def swapped_ck(edges, schedule):
    edges["v(ck)"][2 * 12], edges["v(ck)"][2 * 12 + 1] = edges["v(ck)"][2 * 12] - 60e-12, edges["v(ck)"][2 * 12]


@pytest.mark.parametrize("change", [drop_ck_edge, add_ck_glitch, late_fall, early_rise, swapped_ck],
                         ids=["ck edge missing", "ck glitch", "held too short", "too little settling",
                              "fall far from rise"])
def test_stepped_timing_rejects_a_bad_run(change):
    table, schedule, stop = made_up_run(CODE_RANGE[:20], change=change)
    with pytest.raises(BenchError):
        delay.stepped_timing(table, schedule, stop, 0.7)


def test_stepped_timing_rejects_a_short_run():
    table, schedule, stop = made_up_run(CODE_RANGE[:20])
    short = {name: values[:len(values) // 2] for name, values in table.items()}
    with pytest.raises(BenchError):
        delay.stepped_timing(short, schedule, stop, 0.7)


def test_corner_timing_takes_the_chord_through_codes_0_and_63():
    probe = {(0, 0): (135e-12, 50e-12, 190e-12), (0, 1): (185e-12, 100e-12, 240e-12),
             (63, 1): (345e-12, 100e-12, 400e-12)}
    enter, leave = delay.corner_timing(probe)
    assert enter(5, 0) == pytest.approx(50e-12)
    assert enter(5, 1) == pytest.approx(100e-12)
    assert leave(0, 0) == pytest.approx(190e-12 + delay.MARGIN)
    assert leave(63, 1) == pytest.approx(400e-12 + delay.MARGIN)
    assert leave(63, 0) == pytest.approx(350e-12 + delay.MARGIN)


def test_stepped_deck_steps_every_source(tmp_path):
    corner = {"name": "typical", "vdd": 0.7, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    schedule, stop = delay.stepped_schedule([(0, 0), (0, 0), (1, 0), (2, 0)], lambda code, half: 50e-12,
                                            lambda code, half: 250e-12)
    text = delay.stepped_deck(corner, schedule, stop, "data.txt")
    lines = text.splitlines()
    source = {line.split()[0]: line for line in lines if line.startswith("V")}
    assert "PULSE" not in text
    assert source["Vin"].count("0.7000") == 2 * 4
    assert "340.000p 0.0000 360.000p 0.7000 423.333p 0.7000 443.333p 0.0000" in source["Vin"]
    assert source["Vcode0"].count("0.7000") == 2 and source["Vcode1"].count("0.7000") == 1
    assert "0.7000" not in source["Vhalf"] and "0.7000" not in source["Vcode5"]
    assert f"tran 1p {stop * 1e12:.0f}p 0 1.0p uic" in lines
    assert any(line.startswith("wrdata data.txt v(in) v(ck)") for line in lines)


# STEPPED RUN AGAINST RUNS FROM POWER-UP
# The same corner's table from the stepped run and from one run a code from power-up. The rows judge the steps,
# and their smallest and largest must agree to within 0.1 ps. A single step differs by up to 0.11 ps, as each
# run has its own time points. The delays read up to 0.3 ps short in the stepped run, because its edges follow
# earlier ones.
DATA = Path(__file__).resolve().parent / "cases" / "delay"
STEP_FIGURES = ("min_step_ps", "max_step_ps", "min_step_half_ps", "max_step_half_ps")
STEP_FIGURE_AGREEMENT_PS = 0.1
STEP_AGREEMENT_PS = 0.15
DELAY_AGREEMENT_PS = 0.4


def recorded(folder, corner):
    _, named, delays = record_clock_path.read_table((DATA / folder / f"clock_path_{corner}.csv").read_text())
    assert named == corner
    return [{code: delays[code, half] * 1e-12 for code in range(64)} for half in (0, 1)]


@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
def test_stepped_run_agrees_with_the_runs_from_power_up(corner):
    stepped, per_code = recorded("stepped", corner), recorded("per_code", corner)
    stepped_figures, per_code_figures = delay.delay_figures(*stepped), delay.delay_figures(*per_code)
    for figure in STEP_FIGURES:
        assert stepped_figures[figure] == pytest.approx(per_code_figures[figure], abs=STEP_FIGURE_AGREEMENT_PS)
    assert stepped_figures["worst_step_code"] == per_code_figures["worst_step_code"]
    for new, old in zip(stepped, per_code):
        new, old = np.array(list(new.values())) * 1e12, np.array(list(old.values())) * 1e12
        assert np.abs(np.diff(new) - np.diff(old)).max() <= STEP_AGREEMENT_PS
        assert np.abs(new - old).max() <= DELAY_AGREEMENT_PS
