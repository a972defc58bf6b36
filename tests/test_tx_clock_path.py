from pathlib import Path

import numpy as np
import pytest

import measure
import tx_clock_path
from spice import CLOCK_PERIOD, UI, BenchError

CASES = Path(__file__).resolve().parent / "cases" / "tx_clock_path"
VDD = 0.7
EDGE = 10e-12
FIRST_RISE = 0.1e-9


# SYNTHETIC PATH RUN
def square(time, rises, falls):
    """A clock between 0 and VDD with linear EDGE-wide ramps centred on the given crossings."""
    points = [(0.0, 0.0 if rises[0] < falls[0] else VDD)]
    for at, level in sorted([(t, VDD) for t in rises] + [(t, 0.0) for t in falls]):
        points += [(at - EDGE / 2, VDD - level), (at + EDGE / 2, level)]
    times, levels = zip(*points)
    return np.interp(time, times, levels)


def input_edges(stop):
    rises = np.arange(FIRST_RISE, stop, CLOCK_PERIOD)
    return rises, rises + CLOCK_PERIOD / 2


def path_table(buffer_ps, tap_ps, rise_ps, fall_ps):
    """Waveforms of the path deck with known delays: buffer_ps and tap_ps a position, and the serializer's delay
    from its pins to a rising and a falling q."""
    time = np.arange(0.0, tx_clock_path.PATH_STOP + 5e-12, 0.5e-12)
    rises, falls = input_edges(time[-1] + CLOCK_PERIOD)
    table = {"time": time, "v(ck)": square(time, rises, falls)}
    for position in range(tx_clock_path.POSITIONS):
        delay, tap = buffer_ps[position] * 1e-12, tap_ps[position] * 1e-12
        table[f"v(ck_out{position})"] = square(time, rises + delay, falls + delay)
        table[f"v(ckb_out{position})"] = square(time, falls + delay, rises + delay)
        table[f"v(ck_tap{position})"] = square(time, rises + tap, falls + tap)
    launch = buffer_ps[tx_clock_path.SERIALIZER_POSITION] * 1e-12
    q = square(time, rises + launch + rise_ps * 1e-12, falls + launch + fall_ps * 1e-12)
    table["v(q_lane)"], table["v(qb_lane)"] = q, VDD - q
    return table


def write_table(path, table, names):
    columns = ["time", *names]
    data = np.column_stack([table[name] for name in columns])
    np.savetxt(path, data, fmt="%.9e", header=" ".join(columns), comments="")
    return path


BUFFER_PS = [30.0 + 0.7 * abs(position - 8) for position in range(17)]
TAP_PS = [value - 12.0 for value in BUFFER_PS]


def test_path_known_delays():
    figures = tx_clock_path.path_delays(path_table(BUFFER_PS, TAP_PS, 14.0, 11.0), VDD)
    expected = [BUFFER_PS[tx_clock_path.TX_TAP[lane]] + 12.5 for lane in range(17)]
    assert figures["path_ps"] == pytest.approx(expected, abs=0.05)
    assert figures["serializer_rise_ps"] == pytest.approx(14.0, abs=0.05)
    assert figures["serializer_fall_ps"] == pytest.approx(11.0, abs=0.05)
    assert figures["skew_ps"] == pytest.approx(0.7 * 8, abs=0.05)
    assert figures["tap_ps"][0] == pytest.approx(TAP_PS[0], abs=0.05)
    assert figures["path_ps"][16] == pytest.approx(30.0 + 12.5, abs=0.05)  # the clock lane in the middle


def test_path_unequal_edges_in_both_orders():
    one = tx_clock_path.path_delays(path_table(BUFFER_PS, TAP_PS, 16.0, 10.0), VDD)
    other = tx_clock_path.path_delays(path_table(BUFFER_PS, TAP_PS, 10.0, 16.0), VDD)
    assert one["path_ps"] == pytest.approx(other["path_ps"], abs=0.05)
    assert one["serializer_rise_ps"] == pytest.approx(other["serializer_fall_ps"], abs=0.05)


def test_path_skew_with_the_slow_end_on_either_side():
    rising = [30.0 + position for position in range(17)]
    falling = rising[::-1]
    one = tx_clock_path.path_delays(path_table(rising, TAP_PS, 12.0, 12.0), VDD)
    other = tx_clock_path.path_delays(path_table(falling, TAP_PS, 12.0, 12.0), VDD)
    assert one["skew_ps"] == pytest.approx(16.0, abs=0.05) and other["skew_ps"] == pytest.approx(16.0, abs=0.05)
    assert one["path_ps"][0] == pytest.approx(42.0, abs=0.05) and other["path_ps"][0] == pytest.approx(58.0, abs=0.05)


def test_path_through_a_file(tmp_path):
    table = path_table(BUFFER_PS, TAP_PS, 14.0, 11.0)
    path = write_table(tmp_path / "path.txt", table, tx_clock_path.path_saves())
    figures = tx_clock_path.path_from_file(path, VDD)
    assert figures["path_ps"][0] == pytest.approx(BUFFER_PS[0] + 12.5, abs=0.05)


def test_path_rejects_a_stuck_serializer():
    table = path_table(BUFFER_PS, TAP_PS, 14.0, 11.0)
    table["v(q_lane)"] = np.zeros_like(table["time"])
    with pytest.raises(BenchError, match="q - qb"):
        tx_clock_path.path_delays(table, VDD)


def test_path_rejects_a_missing_tap_edge():
    table = path_table(BUFFER_PS, TAP_PS, 14.0, 11.0)
    table["v(ck_out5)"] = np.full_like(table["time"], VDD)
    with pytest.raises(BenchError):
        tx_clock_path.path_delays(table, VDD)


def test_path_rejects_a_short_run(tmp_path):
    table = path_table(BUFFER_PS, TAP_PS, 14.0, 11.0)
    keep = table["time"] < tx_clock_path.PATH_STOP - 0.2e-9
    path = write_table(tmp_path / "path.txt", {name: values[keep] for name, values in table.items()},
                       tx_clock_path.path_saves())
    with pytest.raises(BenchError, match="stops at"):
        tx_clock_path.path_from_file(path, VDD)


def test_the_path_deck_runs_again_at_the_finer_step_only_after_a_step_failure(tmp_path, monkeypatch):
    corner = {"name": "typical", "vdd": VDD, "folder": tmp_path, "header": tmp_path / "header.spice",
              "netlist": tmp_path / "cells.spice"}
    steps = []

    def run(deck, minutes):
        steps.append(deck.read_text().split(".tran 1p ")[1].split()[2])
        if len(steps) == 1:
            raise BenchError(f"ngspice failed on {deck.name}: doAnalyses: TRAN:  Timestep too small")

    monkeypatch.setattr(tx_clock_path, "run_ngspice", run)
    monkeypatch.setattr(tx_clock_path, "path_from_file", lambda path, vdd: {"path_ps": [1.0]})
    assert tx_clock_path.measure_tx_path(corner, "path") == {"path_ps": [1.0]}
    assert steps == ["2p", "1p"]

    def fail(deck, minutes):
        raise BenchError(f"ngspice failed on {deck.name}: exit code 1")

    monkeypatch.setattr(tx_clock_path, "run_ngspice", fail)
    with pytest.raises(BenchError, match="exit code 1"):
        tx_clock_path.measure_tx_path(corner, "path")


def test_path_rejects_missing_columns():
    with pytest.raises(measure.MeasureError, match="no column"):
        tx_clock_path.path_from_file(CASES / "path_missing_columns.txt", VDD)


def test_path_rejects_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        tx_clock_path.path_from_file(tmp_path / "absent.txt", VDD)


# CLOCK LOAD ENERGY
def test_load_known_energy():
    figures = tx_clock_path.load_from_file(CASES / "load_known.txt", VDD, start=0.0, length=2 * CLOCK_PERIOD)
    assert figures["fj_per_bit"] == pytest.approx(0.7 * 100e-6 * UI * 1e15, rel=1e-6)
    assert figures["buffer_fj"] == pytest.approx(0.7 * 40e-6 * UI * 1e15, rel=1e-6)
    assert figures["clock_pins_fj"] == pytest.approx(0.7 * 60e-6 * UI * 1e15, rel=1e-6)
    assert figures["power_uw"] == pytest.approx(70.0, rel=1e-6)


def test_load_rejects_bare_above_loaded():
    with pytest.raises(BenchError, match="not a positive load"):
        tx_clock_path.load_from_file(CASES / "load_bare_above_loaded.txt", VDD, start=0.0, length=2 * CLOCK_PERIOD)


def test_load_rejects_garbled_and_missing_columns():
    with pytest.raises(measure.MeasureError, match="bad number"):
        tx_clock_path.load_from_file(CASES / "load_garbled.txt", VDD, start=0.0, length=2 * CLOCK_PERIOD)
    with pytest.raises(measure.MeasureError, match="no column"):
        tx_clock_path.load_from_file(CASES / "load_no_bare.txt", VDD, start=0.0, length=2 * CLOCK_PERIOD)


def test_load_rejects_a_window_past_the_run():
    with pytest.raises((BenchError, measure.MeasureError)):
        tx_clock_path.load_from_file(CASES / "load_known.txt", VDD, start=0.0, length=4 * CLOCK_PERIOD)


# DECK TEXT
def test_decks_use_the_corner_and_every_position(tmp_path):
    corner = {"folder": tmp_path, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice",
              "name": "slow", "vdd": 0.665}
    path = tx_clock_path.path_deck(corner, "path.txt")
    assert f".include {corner['header']}" in path and f".include {corner['netlist']}" in path
    assert path.count("tx_clock_spine") == 6 and path.count("tx_clock_buffer") == 17
    assert path.count("tx_serializer") == 1 and "PULSE(0 0.665" in path
    load = tx_clock_path.load_deck(corner, "load.txt")
    assert load.count("tx_clock_buffer") == 2 and "vdd_load" in load and "vdd_bare" in load
