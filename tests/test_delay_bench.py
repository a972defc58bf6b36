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


# UNIT PLACEMENT
UNITS = Path(__file__).resolve().parent / "cases" / "delay" / "rx_delay_line_units.sp"
# the placement of rx_delay_line's units, bit by bit
STAGES = {0: [1], 1: [7, 8], 2: [3, 5, 10, 12], 3: [2, 4, 6, 9, 11, 13, 14, 15], 4: list(range(1, 17)),
          5: [stage for stage in range(1, 17) for _ in range(2)]}


def test_units_are_read_from_the_delay_line_alone():
    assert delay.unit_stages(UNITS.read_text()) == {0: [1], 1: [7, 8], 2: [9], 3: [2], 4: [4, 12], 5: [1, 16]}


@pytest.mark.parametrize("change", [
    lambda text: text.replace("Xload2_1 d9 on2", "Xload2_1 e on2"),
    lambda text: text.replace("Xload2_1 d9 on2", "Xload2_1 d17 on2"),
    lambda text: text.replace("Xload2_1 d9 on2", "Xload2_1 d9 on6"),
    lambda text: text.replace("Xload2_1 d9 on2 on2b vdd vss rx_delay_line_load\n", ""),
    lambda text: text.replace(".subckt rx_delay_line in", ".subckt rx_delay_line_old in"),
], ids=["unit off the line", "unit past the last stage", "no such bit", "bit without units", "no delay line"])
def test_a_spoilt_unit_placement_fails(change):
    with pytest.raises(BenchError):
        delay.unit_stages(change(UNITS.read_text()))


def test_watched_stages_end_every_group_from_d2():
    assert delay.watched_stages(STAGES) == [2, 8, 12, 15, 16]
    assert delay.watched_stages({0: [1], 1: [3], 2: [3], 3: [5], 4: [9], 5: [9]}) == [2, 3, 5, 9, 16]


@pytest.mark.parametrize("previous, code, stage", [
    (0, 1, 2), (1, 2, 8), (3, 4, 12), (7, 8, 15), (15, 16, 16), (31, 32, 16), (32, 31, 16), (62, 63, 2),
    (5, 5, 2), (63, None, 16)])
def test_a_change_waits_for_the_last_stage_it_switches(previous, code, stage):
    assert delay.changed_stage(STAGES, previous, code) == stage


def test_load_share_counts_the_units_up_to_a_stage():
    assert delay.load_share(STAGES, 63, 5) == pytest.approx(1.0)
    assert delay.load_share(STAGES, 0, 16) == pytest.approx(0.0)
    assert delay.load_share(STAGES, 32, 16) == pytest.approx(32 / 63)
    assert delay.load_share(STAGES, 1, 2) == pytest.approx(1 / 8)
    assert delay.load_share(STAGES, 2, 2) == pytest.approx(0.0)
    assert delay.load_share(STAGES, 2, 8) == pytest.approx(2 / 32)


# STEPPED RUN
CODE_RANGE = [(0, 0)] + [(code, 0) for code in range(64)]
COLUMNS = ["v(in)", "v(ck)"] + [delay.stage_node(stage) for stage in [0] + delay.watched_stages(STAGES)]


def timing_law(code, half):
    """Input to d0, one loaded stage, and d16 to ck of a made-up line, in s."""
    return (60 + 40 * half) * 1e-12, (4 + 0.1 * code) * 1e-12, 25e-12


def law_enter(code, half):
    return timing_law(code, half)[0]


def law_leave(code, half, following):
    first, stage, _ = timing_law(code, half)
    return delay.CLOCK_PERIOD / 2 + first + delay.changed_stage(STAGES, code, following) * stage + 1e-12


def waveform(time, edges, vdd, high):
    """A square wave that starts high or low and toggles at every edge time with a 10 ps ramp."""
    points_time, points_level, level = [0.0], [vdd if high else 0.0], vdd if high else 0.0
    for edge in sorted(edges):
        points_time += [edge - 5e-12, edge + 5e-12]
        points_level += [level, vdd - level]
        level = vdd - level
    return np.interp(time, points_time, points_level)


def made_up_run(settings, vdd=0.7, change=None):
    """The waveforms a line following timing_law would give on the stepped schedule, with change(edges,
    schedule) applied to the edges of each node."""
    schedule, stop = delay.stepped_schedule(settings, law_enter, law_leave, delay.REST)
    edges = {column: [] for column in COLUMNS}
    for code, half, _, rise in schedule:
        first, stage, out = timing_law(code, half)
        for start in (rise, rise + delay.CLOCK_PERIOD / 2):
            edges["v(in)"].append(start)
            edges["v(ck)"].append(start + first + delay.LAST_STAGE * stage + out)
            for number in [0] + delay.watched_stages(STAGES):
                edges[delay.stage_node(number)].append(start + first + number * stage)
    if change:
        change(edges, schedule)
    time = np.arange(0.0, stop, 0.5e-12)
    table = {"time": time}
    for column, times in edges.items():
        number = int(column[len("v(xdelay.d"):-1]) if column.startswith("v(xdelay") else None
        table[column] = waveform(time, times, vdd, number is not None and number % 2 == 0)
    return table, schedule, stop


def test_settling_grows_with_the_widest_group_that_switches():
    assert delay.settle(0, 0) == pytest.approx(60e-12)
    assert delay.settle(0, 1) == pytest.approx(66e-12)
    assert delay.settle(3, 4) == pytest.approx(84e-12)
    assert delay.settle(31, 32) == pytest.approx(252e-12)
    assert delay.settle(32, 31) == pytest.approx(252e-12)


def test_schedule_changes_code_once_the_falling_edge_has_passed_the_switched_units():
    settings = [(0, 0), (0, 0), (1, 0), (2, 0), (31, 0), (32, 0)]
    schedule, stop = delay.stepped_schedule(settings, law_enter, law_leave, delay.REST)
    assert [code for code, *_ in schedule] == [0, 0, 1, 2, 31, 32]
    assert schedule[0][2:] == (0.0, pytest.approx(350e-12))
    for (previous, _, _, rise), (code, _, switch, next_rise) in zip(schedule[:-1], schedule[1:]):
        assert switch == pytest.approx(rise + law_leave(previous, 0, code) + delay.GUARD)
        assert next_rise + law_enter(code, 0) - switch >= delay.settle(previous, code) - 1e-15
        assert next_rise - rise >= delay.CLOCK_PERIOD / 2 + delay.REST - 1e-15
    assert schedule[2][3] - schedule[1][3] == pytest.approx(delay.CLOCK_PERIOD / 2 + delay.REST)
    assert schedule[5][3] - schedule[5][2] == pytest.approx(252e-12 - 60e-12)
    assert stop == pytest.approx(schedule[-1][3] + law_leave(32, 0, None) + delay.GUARD + delay.TAIL)


def test_a_change_of_a_late_group_waits_longer():
    schedule, _ = delay.stepped_schedule([(0, 0), (1, 0), (2, 0), (3, 0)], law_enter, law_leave, 0.0)
    one, two, three = [switch - previous[3] for previous, (*_, switch, _) in zip(schedule, schedule[1:])]
    assert two - one == pytest.approx((8 * 4.1 - 2 * 4.0) * 1e-12, abs=0.01e-12)
    assert three - one == pytest.approx((2 * 4.2 - 2 * 4.0) * 1e-12, abs=0.01e-12)


def test_stepped_timing_reads_the_made_up_line():
    table, schedule, stop = made_up_run(CODE_RANGE)
    timing = delay.stepped_timing(table, schedule, stop, 0.7, STAGES)
    assert sorted(timing) == [(code, 0) for code in range(64)]
    for code in (0, 1, 31, 32, 63):
        path, enter, passed = timing[code, 0]
        first, stage, out = timing_law(code, 0)
        assert path == pytest.approx(first + 16 * stage + out, abs=0.01e-12)
        assert enter == pytest.approx(first, abs=0.01e-12)
        assert sorted(passed) == [0, 2, 8, 12, 15, 16]
        assert passed[12] == pytest.approx(delay.CLOCK_PERIOD / 2 + first + 12 * stage, abs=0.01e-12)
    delays = {code: values[0] for (code, _), values in timing.items()}
    figures = delay.delay_figures(delays, {code: value + 40e-12 for code, value in delays.items()})
    assert figures["min_step_ps"] == pytest.approx(1.6, abs=0.01)
    assert figures["range_ps"] == pytest.approx(100.8, abs=0.01)


def test_stepped_timing_reads_half_high():
    timing = delay.stepped_timing(*made_up_run([(0, 1)] + [(code, 1) for code in range(8)]), 0.7, STAGES)
    assert timing[7, 1][0] == pytest.approx((100 + 16 * 4.7 + 25) * 1e-12, abs=0.01e-12)
    assert timing[0, 1][1] == pytest.approx(100e-12, abs=0.01e-12)


def half_change_pulse(edges, schedule):
    edges[delay.stage_node(0)] += [schedule[1][2] + 25e-12, schedule[1][2] + 31e-12]


def test_stepped_timing_takes_d0_after_a_change_of_half():
    table, schedule, stop = made_up_run(list(delay.PROBE), change=half_change_pulse)
    timing = delay.stepped_timing(table, schedule, stop, 0.7, STAGES)
    assert timing[63, 1][1] == pytest.approx(100e-12, abs=0.01e-12)
    assert timing[63, 1][0] == pytest.approx((100 + 16 * 10.3 + 25) * 1e-12, abs=0.01e-12)


def drop_ck_edge(edges, schedule):
    del edges["v(ck)"][21]


def add_ck_glitch(edges, schedule):
    edges["v(ck)"] += [schedule[10][3] + 30e-12, schedule[10][3] + 34e-12]


def late_fall(edges, schedule):
    # code 11 changes to 12 once its falling edge has passed d12
    passed = schedule[13][2] + 2e-12
    edges[delay.stage_node(12)][2 * 12 + 1] = passed
    for stage in (15, 16):
        edges[delay.stage_node(stage)][2 * 12 + 1] = passed + (stage - 12) * 5e-12


def early_rise(edges, schedule):
    # code 16 waits 156 ps for the 16-unit group, so its rising edge is due at d0 96 ps after the input's
    edges[delay.stage_node(0)][2 * 17] = schedule[17][3] + 5e-12


def swapped_ck(edges, schedule):
    edges["v(ck)"][2 * 12], edges["v(ck)"][2 * 12 + 1] = edges["v(ck)"][2 * 12] - 60e-12, edges["v(ck)"][2 * 12]


def pulse_in_the_line(edges, schedule):
    edges[delay.stage_node(8)] += [schedule[6][2] + 5e-12, schedule[6][2] + 9e-12]


@pytest.mark.parametrize("change", [drop_ck_edge, add_ck_glitch, late_fall, early_rise, swapped_ck,
                                    pulse_in_the_line],
                         ids=["ck edge missing", "ck glitch", "held too short", "too little settling",
                              "fall far from rise", "pulse in the line"])
def test_stepped_timing_rejects_a_bad_run(change):
    table, schedule, stop = made_up_run(CODE_RANGE[:20], change=change)
    with pytest.raises(BenchError):
        delay.stepped_timing(table, schedule, stop, 0.7, STAGES)


def test_stepped_timing_rejects_a_short_run():
    table, schedule, stop = made_up_run(CODE_RANGE[:20])
    short = {name: values[:len(values) // 2] for name, values in table.items()}
    with pytest.raises(BenchError):
        delay.stepped_timing(short, schedule, stop, 0.7, STAGES)


def test_corner_timing_takes_the_chords_through_codes_0_and_63():
    def passing(start, per_stage):
        return {stage: (start + stage * per_stage) * 1e-12 for stage in [0] + delay.watched_stages(STAGES)}

    probe = {(0, 0): (135e-12, 50e-12, passing(135, 4)), (63, 1): (345e-12, 101e-12, passing(185, 14))}
    enter, leave = delay.corner_timing(probe, STAGES)
    assert enter(5, 0) == pytest.approx(50e-12)
    assert enter(5, 1) == pytest.approx(101e-12)
    margin = delay.MARGIN
    assert leave(0, 0, 1) == pytest.approx((135 + 2 * 4) * 1e-12 + margin)
    assert leave(0, 1, 1) == pytest.approx((185 + 2 * 4) * 1e-12 + margin)
    assert leave(63, 1, None) == pytest.approx((185 + 16 * 14) * 1e-12 + margin)
    assert leave(63, 0, None) == pytest.approx((135 + 16 * 14) * 1e-12 + margin)
    assert leave(32, 0, 33) == pytest.approx((135 + 2 * 4 + 4 / 8 * 2 * 10) * 1e-12 + margin)
    assert leave(31, 1, 32) == pytest.approx((185 + 16 * 4 + 31 / 63 * 16 * 10) * 1e-12 + margin)


def test_stepped_deck_steps_every_source(tmp_path):
    corner = {"name": "typical", "vdd": 0.7, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    schedule, stop = delay.stepped_schedule([(0, 0), (0, 0), (1, 0), (2, 0)], lambda code, half: 50e-12,
                                            lambda code, half, following: 250e-12, delay.REST)
    text = delay.stepped_deck(corner, schedule, stop, "data.txt", COLUMNS)
    lines = text.splitlines()
    source = {line.split()[0]: line for line in lines if line.startswith("V")}
    assert "PULSE" not in text
    assert source["Vin"].count("0.7000") == 2 * 4
    assert "340.000p 0.0000 360.000p 0.7000 423.333p 0.7000 443.333p 0.0000" in source["Vin"]
    assert source["Vcode0"].count("0.7000") == 2 and source["Vcode1"].count("0.7000") == 1
    assert "0.7000" not in source["Vhalf"] and "0.7000" not in source["Vcode5"]
    assert f"tran 1p {stop * 1e12:.0f}p 0 1.0p uic" in lines
    assert "wrdata data.txt v(in) v(ck) v(xdelay.d0) v(xdelay.d2) v(xdelay.d8) v(xdelay.d12) v(xdelay.d15) " \
           "v(xdelay.d16)" in lines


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


# RESTED RUN AGAINST THE STEPPED RUN
# The same corner's table from the run paced by the rest between codes and from the run that let every falling
# edge leave the line before the code changed. Every figure the bench prints in ps must agree within 0.1 ps.
# Above code 31 an entry reads up to 0.13 ps long or short (slow) by how soon its neighbours' edges come, and the
# largest step can move to a code whose step was within 0.1 ps of it.
PRINTED_FIGURES = STEP_FIGURES + ("range_ps", "delay_code0_ps", "half_ps", "half_max_ps")
REST_FIGURE_AGREEMENT_PS = 0.1
REST_ENTRY_AGREEMENT_PS = 0.15


@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
def test_rested_run_agrees_with_the_stepped_run(corner):
    rested, stepped = recorded("rested", corner), recorded("stepped", corner)
    rested_figures, stepped_figures = delay.delay_figures(*rested), delay.delay_figures(*stepped)
    for figure in PRINTED_FIGURES:
        assert rested_figures[figure] == pytest.approx(stepped_figures[figure], abs=REST_FIGURE_AGREEMENT_PS)
    for new, old in zip(rested, stepped):
        new, old = np.array(list(new.values())) * 1e12, np.array(list(old.values())) * 1e12
        assert np.abs(new - old).max() <= REST_ENTRY_AGREEMENT_PS
        worst = int(np.argmax(np.diff(new)))
        assert np.diff(old).max() - np.diff(old)[worst] <= REST_FIGURE_AGREEMENT_PS
