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
