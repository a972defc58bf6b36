import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lane  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

UI = lane.UI
PS = 1e-12
WORD = lane.WORD_PERIOD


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


# STREAMS AND TIMING
def test_data_words_hold_preamble_then_prbs():
    stream = list(lane.serial_stream(lane.data_words()))
    assert stream[:16] == [0] * 8 + [1] * 8
    assert stream[16:] == list(lane.prbs.prbs7(len(stream) - 16, seed=0x7F))
    assert lane.FIRST_COMPARED == 16 + lane.SETTLING_BITS


def test_the_run_sends_every_bit_that_can_share_an_rx_word_with_the_last_compared_one():
    words, captures, stop = lane.deck_timing()
    last = lane.FIRST_COMPARED + lane.COMPARED_BITS - 1
    assert lane.COMPARED_BITS >= 127 and lane.SETTLING_BITS >= 40
    assert 8 * len(words) - 8 < last + 1 + lane.ALIGNMENT_BITS <= 8 * len(words)
    assert np.diff(captures) == pytest.approx(WORD)
    assert stop == pytest.approx(captures[0] + (last + lane.ALIGNMENT_BITS) * UI + lane.RECEIVE_LATENCY)
    assert int(stop / UI) == 213


def test_the_pieces_compare_the_whole_deck_s_bits_once_each():
    whole = lane.serial_stream(lane.data_words())
    first = lane.FIRST_COMPARED
    pooled = []
    for piece in lane.PIECES:
        stream = lane.serial_stream(lane.data_words(piece))
        assert list(stream[:16]) == [0] * 8 + [1] * 8
        pooled += list(stream[first:first + piece.compared_bits])
    assert pooled == list(whole[first:first + lane.COMPARED_BITS])
    lane.check_pieces(lane.PIECES)
    assert [int(lane.deck_timing(piece)[2] / UI) for piece in lane.PIECES] == [150, 149]


@pytest.mark.parametrize("pieces", [(lane.Piece("a", 0, 64), lane.Piece("b", 56, 63)),
                                    (lane.Piece("a", 0, 64),), (lane.Piece("a", 0, 64), lane.Piece("b", 64, 64))])
def test_pieces_that_miss_or_repeat_a_bit_fail(pieces):
    with pytest.raises(lane.BenchError):
        lane.check_pieces(pieces)


def test_the_first_word_clock_follows_the_tx_reset_by_less_than_a_clock_period():
    first = lane.first_capture()
    assert 0 < first - lane.TX_RESET_END < lane.CLOCK_PERIOD
    assert first == pytest.approx(lane.CLOCK_START + lane.EDGE / 2 + 2 * lane.CLOCK_PERIOD)


# ALIGNMENT
def test_align_finds_the_compared_bits_and_counts_their_errors():
    compared = np.array(lane.prbs.prbs7(127, seed=0x11))
    received = np.concatenate([np.zeros(30, np.uint8), compared, [1, 0, 1]])
    assert lane.align(received, compared) == (30, 0)
    received[30 + 100] ^= 1
    assert lane.align(received, compared) == (30, 1)


def test_align_fails_when_the_run_stops_before_the_last_compared_bit():
    compared = np.array(lane.prbs.prbs7(127, seed=0x11))
    received = np.concatenate([np.zeros(30, np.uint8), compared[:-3]])
    with pytest.raises(lane.BenchError, match="3 bits short"):
        lane.align(received, compared)
    with pytest.raises(lane.BenchError):
        lane.align(compared[:40], compared)


# SAMPLING INSTANTS
def square(time, rises, high, vdd=0.7, ramp=10 * PS):
    """A clock that rises through vdd/2 at each time in rises and falls high later."""
    points = sorted([(rise - ramp / 2, 0.0) for rise in rises] + [(rise + ramp / 2, vdd) for rise in rises]
                    + [(rise + high - ramp / 2, vdd) for rise in rises] + [(rise + high + ramp / 2, 0.0) for rise in rises])
    return np.interp(time, [point[0] for point in points], [point[1] for point in points])


def saff_clocks(time, first, count, duty=0.0):
    """ck rising every 2 UI from first, ckb rising duty late against the middle of two ck rises."""
    rises = first + 2 * UI * np.arange(count)
    return square(time, rises, UI), square(time, rises + UI + duty, UI), rises


def test_sampling_instants_are_both_clock_pins_rising_crossings_moved_by_the_aperture_centre():
    time = np.arange(0, 3e-9, 0.5 * PS)
    ck, ckb, rises = saff_clocks(time, 0.5e-9, 10, duty=2 * PS)
    expected = np.sort(np.concatenate([rises, rises + UI + 2 * PS]))
    assert lane.sampling_instants(time, ck, ckb, 0.7, 0.0) == pytest.approx(expected, abs=0.01 * PS)
    assert lane.sampling_instants(time, ck, ckb, 0.7, 5 * PS) == pytest.approx(expected + 5 * PS, abs=0.01 * PS)
    assert lane.sampling_instants(time, ck, ckb, 0.7, -5 * PS) == pytest.approx(expected - 5 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("centre", [None, float("nan"), True, "5p", 5.0, UI / 2])
def test_sampling_instants_refuse_a_missing_or_misscaled_aperture_centre(centre):
    time = np.arange(0, 3e-9, 0.5 * PS)
    ck, ckb, _ = saff_clocks(time, 0.5e-9, 10)
    with pytest.raises(lane.BenchError):
        lane.sampling_instants(time, ck, ckb, 0.7, centre)


@pytest.mark.parametrize("offset", [3 * PS, -3 * PS])
def test_sampling_figures_of_a_known_offset_in_either_direction(offset):
    crossings = 1e-9 + UI * np.arange(40)
    instants = crossings + UI / 2 + offset
    found, margin, before, after = lane.sampling_figures(crossings, instants, (0.9e-9, 1e-9 + 41 * UI))
    assert found == pytest.approx(offset, abs=0.01 * PS)
    assert (before, after) == pytest.approx((UI / 2 + offset, UI / 2 - offset), abs=0.01 * PS)
    assert margin == pytest.approx(UI / 2 - abs(offset), abs=0.01 * PS)


def test_sampling_figures_need_instants_and_crossings_in_the_window():
    crossings = 1e-9 + UI * np.arange(40)
    with pytest.raises(lane.BenchError):
        lane.sampling_figures(crossings, crossings[:3] + UI / 2, (0.9e-9, 5e-9))
    with pytest.raises(measure.MeasureError):
        lane.sampling_figures(crossings[:1], crossings + UI / 2, (0.9e-9, 5e-9))


# THE LANE'S FIGURES FROM ONE RECORD
def lane_record(offset, centre, duty=0.0, lag=30, vdd=0.7, latency=0.8e-9):
    """The waveforms the lane bench reads, drawn for the deck's own bits: the TX word clock and parallel data; the
    RX word clock and outputs carrying the sent stream with the first compared bit at received position lag;
    triangular pulses of 100 mV at the receiver pad latency after each transition; a pre-amplifier output that
    crosses 20 ps after each pulse; SAFF clocks whose rising crossings plus centre fall offset after the middle of
    the eye (odd ones duty later); 1 mA from the TX supply and 15 uA from the other lanes' clock loads."""
    words, captures, stop = lane.deck_timing()
    sent = lane.serial_stream(words)
    time = np.arange(0, stop, 1 * PS)
    table = {"time": time}
    first = captures[0]

    # TX word clock and parallel data
    table["v(tx_ck15)"] = np.where(((time - first) % WORD) < WORD / 2, vdd, 0.0)
    word_index = np.clip(np.floor((time - first + WORD / 2) / WORD).astype(int), 0, len(words) - 1)
    for bit in range(8):
        table[f"v(tx_d{bit})"] = np.array([word[bit] for word in words])[word_index] * vdd

    # RX word clock and outputs
    received = np.concatenate([sent[lane.FIRST_COMPARED - lag:], np.zeros(64, np.uint8)])
    rx_start = lane.RX_RESET_END + 2 * WORD + 100 * PS
    table["v(rx_ck15)"] = np.where(((time - rx_start) % WORD) < WORD / 2, vdd, 0.0)
    rx_index = np.clip(np.floor((time - rx_start - 100 * PS) / WORD).astype(int), 0, None)
    for bit in range(8):
        table[f"v(rx_q{bit})"] = received[8 * rx_index + bit] * vdd

    # pad pulses and pre-amplifier output
    edges, signs = measure.transitions(sent, first, UI)
    pad = np.zeros_like(time)
    for edge, sign in zip(edges, signs):
        pad += sign * 0.1 * np.clip(1 - np.abs(time - edge - latency) / (UI / 4), 0, None)
    table["v(rx_padp)"], table["v(rx_padn)"] = vdd / 2 + pad / 2, vdd / 2 - pad / 2
    levels = np.where(sent == 1, 0.3, -0.3)
    bounds = first + np.arange(len(sent)) * UI + latency + 20 * PS
    preamp = np.interp(time, np.ravel(np.column_stack([bounds - 4 * PS, bounds + 4 * PS])),
                       np.ravel(np.column_stack([np.concatenate([[-0.3], levels[:-1]]), levels])))
    table["v(xrx.outp)"], table["v(xrx.outn)"] = vdd / 2 + preamp / 2, vdd / 2 - preamp / 2

    # SAFF clocks
    ck, ckb, _ = saff_clocks(time, bounds[0] + UI / 2 + offset - centre, len(sent) // 2, duty)
    table["v(xrx.ck)"], table["v(xrx.ckb)"] = ck, ckb

    # supplies
    table["i(vdd_tx)"] = np.full_like(time, -1e-3)
    table["i(vdd_rx)"] = np.zeros_like(time)
    table["i(vdd_txclk)"] = np.zeros_like(time)
    table["i(vdd_txload)"] = np.full_like(time, -15e-6)
    return table, words, captures


@pytest.fixture(scope="module")
def record():
    return lane_record(3 * PS, 5 * PS, duty=2 * PS)


def test_analyse_gives_the_record_s_bits_energy_pulse_and_eye(record):
    figures = lane.analyse(*record, 0.7, 5 * PS)
    assert (figures["errors"], figures["bits"], figures["alignment_lag_bits"]) == (0, 127, 30)
    assert figures["lane_deck_pj"] == pytest.approx(0.7e-3 / 12e9 * 1e12, rel=1e-6)
    assert figures["tx_clock_fj"] == pytest.approx(0.7 * 1e-6 / 12e9 * 1e15, rel=1e-6)
    assert figures["peak_mv"] == pytest.approx(100.0, abs=2.0)  # the triangle sampled on a 1 ps grid
    assert figures["eye_width_ui"] == pytest.approx(1.0, abs=1e-6)


def test_analyse_measures_from_the_aperture_centre(record):
    # even instants 3 ps and odd ones 5 ps after the middle of the eye
    figures = lane.analyse(*record, 0.7, 5 * PS)
    assert figures["sample_offset_ps"] == pytest.approx(4.0, abs=0.05)
    assert figures["sampling_before_ps"] == pytest.approx(UI / PS / 2 + 3.0, abs=0.05)
    assert figures["sampling_after_ps"] == pytest.approx(UI / PS / 2 - 5.0, abs=0.05)
    assert figures["sampling_margin_ps"] == pytest.approx(UI / PS / 2 - 5.0, abs=0.05)
    # from the clock crossings alone, 5 ps earlier; with the centre's sign swapped, 10 ps earlier
    assert lane.analyse(*record, 0.7, 0.0)["sample_offset_ps"] == pytest.approx(-1.0, abs=0.05)
    assert lane.analyse(*record, 0.7, -5 * PS)["sample_offset_ps"] == pytest.approx(-6.0, abs=0.05)


def test_analyse_counts_an_error_in_the_last_compared_bit():
    table, words, captures = lane_record(0.0, 0.0)
    received = lane.received_bits(table, 0.7)
    last = 30 + lane.COMPARED_BITS - 1
    word, bit = divmod(last, 8)
    rx_start = lane.RX_RESET_END + 2 * WORD + 100 * PS
    inside = (table["time"] >= rx_start + word * WORD + 100 * PS) & (table["time"] < rx_start + (word + 1) * WORD)
    table[f"v(rx_q{bit})"] = np.where(inside, 0.7 * (1 - received[last]), table[f"v(rx_q{bit})"])
    assert lane.analyse(table, words, captures, 0.7, 0.0)["errors"] == 1


def run_measures(errors, bits, lag, energy, peak, crossings, instants):
    return {"errors": errors, "bits": bits, "lag": lag, "energy": {"lane_deck_pj": energy, "tx_spine_pj": 0.1,
            "tx_clock_loads_pj": 0.15}, "peak_mv": peak, "crossings": np.asarray(crossings),
            "instants": np.asarray(instants)}


def test_pooled_sums_bits_weighs_energy_and_keeps_the_worst_pulse():
    crossings = np.arange(40) * UI
    first = run_measures(1, 64, 30, 0.8, 110.0, crossings, crossings + UI / 2)
    second = run_measures(2, 63, 30, 1.0, 105.0, crossings + 0.3e-12, crossings + UI / 2 + 2e-12)
    for runs in ((first, second), (second, first)):
        figures = lane.pooled(list(runs))
        assert (figures["errors"], figures["bits"], figures["alignment_lag_bits"]) == (3, 127, 30)
        assert figures["lane_deck_pj"] == pytest.approx((0.8 * 64 + 1.0 * 63) / 127)
        assert figures["peak_mv"] == 105.0
        assert figures["sampling_after_ps"] == pytest.approx(UI / PS / 2 - 2.0, abs=0.05)


def test_pooled_runs_that_disagree_on_alignment_fail():
    crossings = np.arange(40) * UI
    runs = [run_measures(0, 64, 30, 0.8, 110.0, crossings, crossings + UI / 2),
            run_measures(0, 63, 31, 0.8, 110.0, crossings, crossings + UI / 2)]
    with pytest.raises(lane.BenchError):
        lane.pooled(runs)


def test_analyse_fails_without_the_aperture_centre(record):
    with pytest.raises(lane.BenchError):
        lane.analyse(*record, 0.7, None)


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


# RUNS
CELLS = {"preamps": Path("deck_preamps.sp"), "levels": Path("deck_levels.sp"), "shifts": {}}


def test_the_lane_runs_once_with_gear_integration(tmp_path, monkeypatch):
    runs = []

    def fake_run(deck, minutes=30):
        runs.append(deck.name)
        text = deck.read_text()
        assert [line for line in text.splitlines() if line.startswith(".options")] == \
            [".options rshunt=1e12 klu method=gear"]
        spice.CPU_SECONDS[deck.name] = 1.0
        return ""

    stop = lane.deck_timing()[2]
    monkeypatch.setattr(lane, "run_ngspice", fake_run)
    monkeypatch.setattr(lane.measure, "read_table", lambda path, columns: {"time": np.array([0.0, 1e-9, stop])})
    corner = {"folder": tmp_path, "header": tmp_path / "h", "netlist": tmp_path / "n", "name": "fast", "vdd": 0.735}
    codes = {"hyst_data": 3, "hyst_clock": 0, "slew_data": 0, "slew_clock": 0, "trim_data": 16, "trim_clock": 16,
             "delay": 37, "half": 1}
    table, words, captures, tstop, cpu = lane.simulate_lane(corner, codes, CELLS)
    assert table["gear"] and cpu == 1.0 and tstop == stop
    assert runs == ["lane.sp"]


def test_a_run_that_stops_early_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(lane, "run_ngspice", lambda deck, minutes=30: spice.CPU_SECONDS.update({deck.name: 1.0}))
    monkeypatch.setattr(lane.measure, "read_table", lambda path, columns: {"time": np.array([0.0, 1e-9, 5e-9])})
    corner = {"folder": tmp_path, "header": tmp_path / "h", "netlist": tmp_path / "n", "name": "slow", "vdd": 0.665}
    codes = {"hyst_data": 1, "hyst_clock": 0, "slew_data": 2, "slew_clock": 2, "trim_data": 15, "trim_clock": 13,
             "delay": 34, "half": 0}
    with pytest.raises(lane.BenchError, match="stopped at 5.000 ns"):
        lane.simulate_lane(corner, codes, CELLS)


def test_ngspice_runs_side_by_side_each_get_their_own_cpu_time(tmp_path):
    decks = []
    for name, stop in (("short", "1n"), ("long", "40n")):
        deck = tmp_path / f"{name}.sp"
        deck.write_text(f"* {name}\nV1 a 0 SIN(0 1 1G)\nR1 a b 1k\nC1 b 0 1p\n.tran 1p {stop}\n.control\nrun\n.endc\n.end\n")
        decks.append(deck)
    threads = [threading.Thread(target=spice.run_ngspice, args=(deck,)) for deck in decks]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert spice.CPU_SECONDS["long.sp"] > spice.CPU_SECONDS["short.sp"] >= 0
    assert (tmp_path / "long.log").exists()


def test_ngspice_failure_is_a_bench_error(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nV1 a 0 1\nR1 a 0 -\n.tran 1p 1n\n.control\nrun\n.endc\n.end\n")
    with pytest.raises(spice.BenchError):
        spice.run_ngspice(deck)


# PRIORITY
def test_every_bench_but_the_lane_yields(monkeypatch):
    import link
    calls = []
    monkeypatch.setattr(spice, "yield_to_lane", lambda: calls.append("yield"))
    monkeypatch.setattr(spice, "corner_from_environment", lambda: {"name": "typical"})
    assert spice.run_bench("offset", lambda corner: {"x": 1.0}) == 0
    assert calls == ["yield"]
    calls.clear()
    assert spice.run_bench("lane", lambda corner: {"x": 1.0}, yielding=False) == 0
    assert calls == []
    source = (spice.ROOT / "benches" / "link.py").read_text()
    assert 'yielding=bench != "lane"' in source
    assert link.run_bench is spice.run_bench


def test_yield_lowers_the_priority_of_the_process_and_its_simulations():
    script = ("import os, subprocess, sys; sys.path.insert(0, sys.argv[1]); import spice; before = os.nice(0); "
              "spice.yield_to_lane(); child = subprocess.run(['sh', '-c', 'nice'], capture_output=True, text=True); "
              "print(os.nice(0) - before, int(child.stdout) - before)")
    done = subprocess.run([sys.executable, "-c", script, str(ROOT / "benches")], capture_output=True, text=True,
                          check=True)
    assert done.stdout.split() == ["3", "3"]


# DECK PRE-AMPLIFIERS
def trip(trim, hyst, up_mv, down_mv):
    return {"trim": trim, "hyst": hyst, "up": None if up_mv is None else up_mv * 1e-3,
            "down": None if down_mv is None else down_mv * 1e-3}


def test_offset_figures_of_known_trips():
    figures = lane.offset_figures("clock", [trip(12, 0, 17.0, -23.0), trip(16, 3, 20.0, -80.0)], 11, None)
    assert figures["clock_midpoint_after_trim_mv"] == pytest.approx(-3.0)
    assert figures["clock_offset_after_trim_mv"] == pytest.approx(3.0)
    assert figures["clock_midpoint_untrimmed_mv"] == pytest.approx(-30.0)
    assert figures["clock_offset_untrimmed_mv"] == pytest.approx(30.0)
    assert figures["clock_calibration_code"] == 11 and figures["clock_calibration_failure"] == 0


def test_offset_figures_take_the_trained_setting_first_in_either_order():
    trained, untrimmed = trip(19, 2, 45.0, -35.0), trip(16, 3, 70.0, -40.0)
    forward = lane.offset_figures("data", [trained, untrimmed], 19, None)
    backward = lane.offset_figures("data", [untrimmed, trained], 19, "high at code 0")
    assert forward["data_midpoint_after_trim_mv"] == pytest.approx(5.0)
    assert forward["data_midpoint_untrimmed_mv"] == pytest.approx(15.0)
    assert backward["data_midpoint_after_trim_mv"] == pytest.approx(15.0)
    assert backward["data_midpoint_untrimmed_mv"] == pytest.approx(5.0)
    assert backward["data_calibration_failure"] == 1


@pytest.mark.parametrize("trips", [
    [trip(19, 2, None, -35.0), trip(16, 3, 70.0, -40.0)],     # no up trip at the trained code
    [trip(19, 2, 45.0, -35.0), trip(16, 3, 70.0, None)],      # no down trip untrimmed
    [trip(19, 2, -35.0, 45.0), trip(16, 3, 70.0, -40.0)],     # trips out of order
    [trip(19, 2, float("nan"), -35.0), trip(16, 3, 70.0, -40.0)],
    [trip(19, 2, 45.0, -35.0)],                               # one setting
])
def test_offset_figures_of_missing_or_garbled_trips_fail(trips):
    with pytest.raises(measure.MeasureError):
        lane.offset_figures("data", trips, 19, None)


LEVEL = """* a lane level
.subckt rx_lane padp padn vdd vss
Xtermination padp padn vtt vss rx_termination
Xpreamp padp padn outp outn vdd vss rx_preamp
Xeven outp outn ck even evenb vdd vss rx_saff
.ends rx_lane
"""


def test_a_level_copy_renames_the_level_and_its_pre_amplifier_only():
    copy = lane.level_copy(LEVEL, "rx_lane", "rx_lane_deck", "rx_preamp_deck_data")
    assert ".subckt rx_lane_deck padp padn vdd vss" in copy and ".ends rx_lane_deck" in copy
    assert "Xpreamp padp padn outp outn vdd vss rx_preamp_deck_data" in copy
    assert "rx_termination" in copy and "vss rx_saff" in copy and " rx_preamp\n" not in copy


@pytest.mark.parametrize("text", [LEVEL.replace("Xpreamp", "* Xpreamp"),
                                  LEVEL.replace("Xeven", "Xpreamp2 padp padn outp outn vdd vss rx_preamp\nXeven"),
                                  LEVEL.replace("rx_lane", "rx_other")])
def test_a_level_without_exactly_one_pre_amplifier_fails(text):
    with pytest.raises(lane.BenchError):
        lane.level_copy(text, "rx_lane", "rx_lane_deck", "rx_preamp_deck_data")


PREAMP = """.subckt rx_preamp inp inn outp vdd vss
N1 a inp s vss nmos_slvt l=20n nfin=8 $ input
N2 b inn s vss nmos_slvt l=20n nfin=8
Rload a vdd 10k
N3 outp a vss vss nmos_slvt l=20n nfin=1
.ends rx_preamp
"""


def test_the_deck_s_pre_amplifiers_carry_the_offset_bench_s_draw_in_volts(tmp_path):
    corner = {"folder": tmp_path, "netlist": tmp_path / "cells.spice"}
    corner["netlist"].write_text(PREAMP)
    cells = lane.write_deck_cells(corner)
    drawn = lane.offset.draw_shifts(lane.DECK_SEED, 3)
    text = cells["preamps"].read_text()
    for kind in lane.KINDS:
        body = text.split(f".subckt {lane.DECK_PREAMPS[kind]} ")[1].split(".ends")[0]
        found = [float(value) for value in re.findall(r"delvtrand=(\S+)", body)]
        assert found == pytest.approx(drawn[kind], abs=1e-7)
        assert cells["shifts"][kind] == pytest.approx(drawn[kind])
    assert "rx_preamp_deck_data" in cells["levels"].read_text() and "rx_clock_lane_deck" in cells["levels"].read_text()


def test_a_model_that_does_not_carry_the_deck_s_shifts_fails(monkeypatch):
    monkeypatch.setattr(lane, "deck_shifts_mv", lambda count: (np.zeros(count), np.zeros(count)))
    with pytest.raises(lane.BenchError, match="does not carry"):
        lane.deck_shifts(PREAMP)
