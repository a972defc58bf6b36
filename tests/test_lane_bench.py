import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lane  # noqa: E402
import spice  # noqa: E402

UI = lane.UI


# SAMPLING PHASE
def test_circular_phase_of_a_known_offset():
    times = np.arange(40) * UI + 5e-12
    assert lane.circular_phase(times) == pytest.approx(5e-12, abs=1e-15)


def test_circular_phase_wraps_across_zero():
    times = np.concatenate([np.arange(20) * UI + 2e-12, np.arange(20) * UI + UI - 2e-12])
    phase = lane.circular_phase(times)
    assert min(phase, UI - phase) == pytest.approx(0, abs=1e-15)


# RECEIVED WORDS
def word_table(words, vdd=0.7, offset=0.0):
    """A record with the RX ck15 and q[7:0] as a demultiplexer gives them: q changes 100 ps after ck15 rises."""
    start = lane.RX_RESET_END + 3 * lane.WORD_PERIOD
    time = np.arange(0, start + (len(words) + 1) * lane.WORD_PERIOD, 1e-12)
    phase = ((time - start - offset) % lane.WORD_PERIOD) < lane.WORD_PERIOD / 2
    table = {"time": time, "v(rx_ck15)": np.where(phase, vdd, 0.0)}
    index = np.clip(((time - start - offset - 100e-12) // lane.WORD_PERIOD).astype(int), 0, len(words) - 1)
    for bit in range(8):
        table[f"v(rx_q{bit})"] = np.array([words[k][bit] for k in index]) * vdd
    return table


def test_received_bits_keep_q0_first():
    words = [[1, 0, 0, 0, 0, 0, 0, 0], [0, 1, 1, 0, 0, 0, 0, 1], [1, 1, 1, 1, 0, 0, 0, 0]]
    bits = lane.received_bits(word_table(words), 0.7)
    stream = "".join(map(str, bits))
    assert "10000000" + "01100001" + "11110000" in stream
    assert "00000001" + "10000110" not in stream


def test_received_bits_need_word_clocks():
    table = word_table([[0] * 8] * 2)
    table["v(rx_ck15)"] = np.zeros_like(table["time"])
    with pytest.raises(lane.BenchError):
        lane.received_bits(table, 0.7)


# CAPTURE TIMING
def capture_table(data_offset):
    time = np.arange(0, 8e-9, 1e-12)
    ck15 = np.where((time % lane.WORD_PERIOD) < lane.WORD_PERIOD / 2, 0.7, 0.0)
    table = {"time": time, "v(tx_ck15)": ck15}
    for bit in range(8):
        table[f"v(tx_d{bit})"] = np.where(((time - data_offset) % (2 * lane.WORD_PERIOD)) < lane.WORD_PERIOD, 0.0, 0.7)
    return table


def test_capture_timing_accepts_data_at_the_falling_edge():
    lane.check_capture_timing(capture_table(lane.WORD_PERIOD / 2 + 0.5e-12), 0.7)


def test_capture_timing_rejects_data_near_the_capture_edge():
    with pytest.raises(lane.BenchError):
        lane.check_capture_timing(capture_table(50e-12), 0.7)


# STREAMS AND INPUTS
def test_data_words_hold_preamble_then_prbs():
    words = lane.data_words(3)
    stream = [bit for word in words for bit in word]
    start = 8 * lane.IDLE_WORDS
    assert stream[:start] == [0] * start
    assert stream[start:start + 16] == [0] * 8 + [1] * 8
    assert stream[start + 16:] == list(lane.prbs.prbs7(24, seed=0x7F))


def test_corner_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(lane.BenchError):
        spice.corner_from_environment()


# BENCH ENTRY
def test_run_bench_prints_figures_and_fails_on_a_bench_error(monkeypatch, capsys):
    monkeypatch.setattr(spice, "corner_from_environment", lambda: {"name": "typical"})
    assert spice.run_bench("lane", lambda corner: {"errors": 0, "energy_pj": 0.5}) == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["errors = 0", "energy_pj = 0.5"]

    def broken(corner):
        raise lane.BenchError("ngspice failed")

    assert spice.run_bench("lane", broken) == 1
    assert "lane bench failed: ngspice failed" in capsys.readouterr().err
