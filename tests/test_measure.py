import os

import numpy as np
import pytest

from measure import (MeasureError, compare_bits, crossings, energy_pj_per_bit, eye_width_ui, find_latency,
                     pulse_peaks, read_table, sample, transitions, worst_pulse_peak_mv)
from prbs import prbs7

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "measure")
UI = 1 / 12e9
PS = 1e-12


def case(name):
    return os.path.join(CASES, name)


def gaussian_train(time, centres, heights, sigma):
    vdiff = np.zeros_like(time)
    for centre, height in zip(centres, heights):
        vdiff += height * np.exp(-0.5 * ((time - centre) / sigma) ** 2)
    return vdiff


def nrz_waveform(edges, first_level, amplitude, ramp):
    # piecewise linear, crossing zero exactly at each edge
    level = first_level
    points = [(edges[0] - 20 * PS, level * amplitude)]
    for edge in edges:
        points.append((edge - ramp, level * amplitude))
        points.append((edge - 0.4 * ramp, 0.4 * level * amplitude))
        level = -level
        points.append((edge + ramp, level * amplitude))
    points.append((edges[-1] + 20 * PS, level * amplitude))
    time, vdiff = np.array(points).T
    return time, vdiff


# READ_TABLE

def test_read_table_wrdata_file():
    table = read_table(case("wrdata.txt"), ["V(XRX.OUTP)", "v(xrx.outn)", "i(vdd_ip)"])
    assert set(table) == {"time", "V(XRX.OUTP)", "v(xrx.outn)", "i(vdd_ip)"}
    assert np.array_equal(table["time"], [0.0, 1e-12, 2.5e-12])
    assert np.array_equal(table["V(XRX.OUTP)"], [0.35, 0.4, 0.7])
    assert np.array_equal(table["v(xrx.outn)"], [0.35, 0.3, 0.0])
    assert np.array_equal(table["i(vdd_ip)"], [-1e-4, -2e-4, -3e-4])


def test_read_table_time_only():
    table = read_table(case("wrdata.txt"), ["time"])
    assert list(table) == ["time"]
    table = read_table(case("wrdata.txt"), "I(VDD_IP)")
    assert list(table) == ["time", "I(VDD_IP)"]


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "no such file"),
    ("empty.txt", "empty"),
    ("header_only.txt", "0 data rows"),
    ("one_row.txt", "1 data rows"),
    ("no_header.txt", "not a header"),
    ("non_numeric.txt", "line 3, column 'v\\(xrx.outn\\)'"),
    ("not_a_number.txt", "line 3, column 'v\\(xrx.outn\\)'"),
    ("short_row.txt", "line 3 has 3 fields"),
    ("time_backwards.txt", "line 4"),
    ("time_repeated.txt", "line 4"),
])
def test_read_table_bad_file(name, message):
    with pytest.raises(MeasureError, match=message) as error:
        read_table(case(name), ["v(xrx.outp)", "v(xrx.outn)"])
    assert name in str(error.value)


def test_read_table_missing_column():
    with pytest.raises(MeasureError, match="v\\(xrx.outq\\)"):
        read_table(case("wrdata.txt"), ["v(xrx.outp)", "v(xrx.outq)"])


# CROSSINGS AND SAMPLE

def test_crossings_of_a_triangle_wave():
    # period 100 ps from -1 to +1, rising through 0.5 at 37.5 ps, falling through it at 62.5 ps
    corners = np.arange(0, 501, 50) * PS
    levels = np.where(np.arange(len(corners)) % 2 == 0, -1.0, 1.0)
    time = np.unique(np.concatenate((corners, np.linspace(3, 497, 41) * PS)))
    signal = np.interp(time, corners, levels)

    rises = crossings(time, signal, 0.5, "rise")
    falls = crossings(time, signal, 0.5, "fall")
    both = crossings(time, signal, 0.5)
    assert np.allclose(rises, (np.arange(5) * 100 + 37.5) * PS, rtol=0, atol=1e-18)
    assert np.allclose(falls, (np.arange(5) * 100 + 62.5) * PS, rtol=0, atol=1e-18)
    assert np.allclose(both, np.sort(np.concatenate((rises, falls))), rtol=0, atol=1e-18)


def test_crossings_at_samples_on_the_level():
    time = np.arange(6.0)
    assert np.array_equal(crossings(time, [-1, 0, 1, 1, 1, 1], 0), [1.0])
    assert np.array_equal(crossings(time, [-1, 0, -1, -1, -1, -1], 0), [])
    assert np.array_equal(crossings(time, [1, 0, 0, -1, -1, -1], 0, "fall"), [1.5])
    assert np.array_equal(crossings(time, [1, 0, 0, -1, -1, -1], 0, "rise"), [])


def test_crossings_bad_input():
    with pytest.raises(MeasureError, match="direction"):
        crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(MeasureError, match="signal"):
        crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasureError, match="time"):
        crossings([0, 2, 1], [0, 1, 0], 0.5)


def test_sample():
    time = np.array([0.0, 1.0, 3.0])
    signal = np.array([0.0, 2.0, -2.0])
    assert np.allclose(sample(time, signal, [0.0, 0.5, 2.0, 3.0]), [0.0, 1.0, 0.0, -2.0])
    with pytest.raises(MeasureError, match="outside the record"):
        sample(time, signal, [0.5, 3.1])
    with pytest.raises(MeasureError, match="outside the record"):
        sample(time, signal, -0.1)


# COMPARE_BITS

def test_compare_bits_delayed_stream():
    sent = prbs7(400)
    assert compare_bits(sent, sent[5:305], 20) == (5, 0, 300)
    assert compare_bits(sent, sent[0:300], 20) == (0, 0, 300)


def test_compare_bits_counts_flipped_bits():
    sent = prbs7(400)
    received = sent[5:305].copy()
    received[[10, 150, 299]] ^= 1
    assert compare_bits(sent, received, 20) == (5, 3, 300)


def test_compare_bits_inverted_stream_is_errors():
    sent = prbs7(400)
    lag, errors, bits = compare_bits(sent, 1 - sent[5:305], 20)
    assert bits == 300
    assert errors >= 0.4 * bits


def test_compare_bits_beyond_max_lag_does_not_align():
    sent = prbs7(400)
    lag, errors, bits = compare_bits(sent, sent[21:321], 20)
    assert lag != 21
    assert errors >= 0.4 * bits


def test_compare_bits_keeps_the_lag_with_fewer_errors():
    pattern = prbs7(40, seed=0x35)
    one_flip = pattern.copy()
    one_flip[7] ^= 1
    three_flips = pattern.copy()
    three_flips[[3, 20, 31]] ^= 1
    assert compare_bits(np.concatenate((one_flip, three_flips)), pattern, 40) == (0, 1, 40)
    assert compare_bits(np.concatenate((three_flips, one_flip)), pattern, 40) == (40, 1, 40)


def test_compare_bits_tie_takes_the_smallest_lag():
    sent = prbs7(400)
    assert compare_bits(sent, sent[3:103], 200) == (3, 0, 100)


def test_compare_bits_short_overlap_at_the_end():
    sent = prbs7(50)
    assert compare_bits(sent, sent[45:50], 48) == (45, 0, 5)
    assert compare_bits(sent, np.concatenate((sent[45:50], [1, 1])), 48) == (45, 0, 5)


def test_compare_bits_bad_input():
    with pytest.raises(MeasureError, match="0 and 1"):
        compare_bits([0, 1, 2, 1], [0, 1], 1)
    with pytest.raises(MeasureError, match="received"):
        compare_bits([0, 1], [0.5, 1], 1)
    with pytest.raises(MeasureError, match="overlaps"):
        compare_bits([], [0, 1], 3)
    with pytest.raises(MeasureError, match="overlaps"):
        compare_bits([0, 1], [], 3)
    with pytest.raises(MeasureError, match="max_lag"):
        compare_bits([0, 1], [0, 1], -1)


# ENERGY

def square_power():
    # 2 mW floor, 10 mW pulse of 20 ps top and 2 ps ramps in every UI, sampled densely in the
    # pulse and sparsely outside it
    breakpoints, levels, grid = [], [], []
    for period in range(60):
        start = period * UI
        breakpoints += [start + 30 * PS, start + 32 * PS, start + 52 * PS, start + 54 * PS]
        levels += [2e-3, 12e-3, 12e-3, 2e-3]
        grid += list(start + np.array([0.0, 10.0, 20.0, 70.0]) * PS)
        grid += list(start + np.arange(30.0, 54.01, 0.25) * PS)
    time = np.unique(np.array(grid))
    power = np.interp(time, breakpoints, levels)
    return time, power


def test_energy_of_a_square_power_waveform():
    time, power = square_power()
    start = 3 * UI + 11.3 * PS
    stop = start + 40 * UI
    mean_power = 2e-3 + 10e-3 * 22 * PS / UI
    expected = mean_power / 12e9 * 1e12
    assert energy_pj_per_bit(time, power, start, stop, 12e9) == pytest.approx(expected, rel=0.005)
    assert energy_pj_per_bit(time, power, start, stop, 6e9) == pytest.approx(2 * expected, rel=0.005)
    assert abs(np.mean(power) / 12e9 * 1e12 - expected) > 0.1 * expected


def test_energy_interpolates_the_window_ends():
    time = np.array([0.0, 10.0, 25.0, 40.0, 100.0]) * PS
    power = 1e-3 + 1e-3 * time / (100 * PS)
    start, stop = 13.0 * PS, 87.0 * PS
    expected = (1e-3 + 1e-3 * 0.5 * (13 + 87) / 100) / 12e9 * 1e12
    assert energy_pj_per_bit(time, power, start, stop, 12e9) == pytest.approx(expected, rel=1e-9)


def test_energy_bad_window():
    time = np.arange(11) * PS
    power = np.ones(11) * 1e-3
    with pytest.raises(MeasureError, match="not after start"):
        energy_pj_per_bit(time, power, 5 * PS, 5 * PS, 12e9)
    with pytest.raises(MeasureError, match="outside the record"):
        energy_pj_per_bit(time, power, -1 * PS, 5 * PS, 12e9)
    with pytest.raises(MeasureError, match="outside the record"):
        energy_pj_per_bit(time, power, 5 * PS, 11 * PS, 12e9)
    with pytest.raises(MeasureError, match="bit rate"):
        energy_pj_per_bit(time, power, 1 * PS, 5 * PS, 0)
    with pytest.raises(MeasureError, match="supply power"):
        energy_pj_per_bit(time, power[:-1], 1 * PS, 5 * PS, 12e9)


# EYE WIDTH

def jittered_edges(phase):
    bits = prbs7(200)
    boundaries = np.flatnonzero(np.diff(bits.astype(int))) + 1
    jitter = np.random.default_rng(7).uniform(-5 * PS, 5 * PS, len(boundaries))
    jitter[10], jitter[40] = 5 * PS, -5 * PS
    return boundaries * UI + phase + jitter


@pytest.mark.parametrize("phase", [0.0, 2 * PS, 0.5 * UI, 0.3 * UI, UI - 3 * PS])
def test_eye_width_with_uniform_jitter(phase):
    edges = jittered_edges(phase)
    time, vdiff = nrz_waveform(edges, -1.0, 0.3, 3 * PS)
    assert np.allclose(crossings(time, vdiff, 0.0), edges, rtol=0, atol=1e-18)
    width = eye_width_ui(time, vdiff, edges[0] - 1 * PS, edges[-1] + 1 * PS, UI)
    assert width == pytest.approx((UI - 10 * PS) / UI, rel=0.01)


def test_eye_width_window_selects_crossings():
    edges = np.array([1, 2, 3, 4, 5, 6]) * UI
    edges[4] += 30 * PS
    time, vdiff = nrz_waveform(edges, 1.0, 0.3, 3 * PS)
    assert eye_width_ui(time, vdiff, 0.5 * UI, 4.5 * UI, UI) == pytest.approx(1.0, abs=1e-9)
    assert eye_width_ui(time, vdiff, 0.5 * UI, 6.5 * UI, UI) == pytest.approx((UI - 30 * PS) / UI, rel=1e-6)


def test_eye_width_needs_two_crossings():
    edges = np.array([1.0, 2.0]) * UI
    time, vdiff = nrz_waveform(edges, 1.0, 0.3, 3 * PS)
    with pytest.raises(MeasureError, match="1 zero crossings"):
        eye_width_ui(time, vdiff, 0.5 * UI, 1.5 * UI, UI)


# PULSE PEAKS

def pulse_record(heights, signs):
    edges = (np.arange(len(heights)) + 1) * 100 * PS
    time = np.arange(0, len(heights) * 100 + 201, 0.1) * PS
    vdiff = gaussian_train(time, edges + 15 * PS, heights, 6 * PS)
    return time, vdiff, edges, np.array(signs)


def test_pulse_peaks_heights_and_signs():
    time, vdiff, edges, signs = pulse_record([0.08, -0.12, 0.05, -0.06], [1, -1, 1, 1])
    peaks = pulse_peaks(time, vdiff, edges, signs, 30 * PS)
    assert peaks[:3] == pytest.approx([0.08, 0.12, 0.05], rel=1e-3)
    assert peaks[3] < -1e-3


@pytest.mark.parametrize("heights, signs", [
    ([0.04, 0.12, -0.08], [1, 1, -1]),
    ([0.12, -0.08, 0.04], [1, -1, 1]),
])
def test_worst_pulse_peak_either_order(heights, signs):
    time, vdiff, edges, signs = pulse_record(heights, signs)
    assert worst_pulse_peak_mv(time, vdiff, edges, signs, 30 * PS) == pytest.approx(40.0, rel=1e-3)


def test_worst_pulse_peak_with_wrong_polarity():
    time, vdiff, edges, signs = pulse_record([0.08, 0.12, 0.08], [1, -1, 1])
    assert worst_pulse_peak_mv(time, vdiff, edges, signs, 30 * PS) < -1.0


def test_pulse_peaks_window_ends_are_interpolated():
    time = np.array([0.0, 10.0, 20.0]) * PS
    vdiff = np.array([0.0, 0.0, 0.2])
    assert pulse_peaks(time, vdiff, [2 * PS], [1], 13 * PS) == pytest.approx([0.1])


def test_pulse_peaks_bad_input():
    time, vdiff, edges, signs = pulse_record([0.08, 0.12], [1, 1])
    with pytest.raises(MeasureError, match="outside the record"):
        pulse_peaks(time, vdiff, edges, signs, 250 * PS)
    with pytest.raises(MeasureError, match="outside the record"):
        pulse_peaks(time, vdiff, edges - 150 * PS, signs, 30 * PS)
    with pytest.raises(MeasureError, match="signs"):
        pulse_peaks(time, vdiff, edges, [1], 30 * PS)
    with pytest.raises(MeasureError, match="signs"):
        pulse_peaks(time, vdiff, edges, [1, 0], 30 * PS)
    with pytest.raises(MeasureError, match="no edge times"):
        worst_pulse_peak_mv(time, vdiff, [], [], 30 * PS)


# LATENCY AND TRANSITIONS

def latency_record(lag):
    edges, signs = transitions(prbs7(60), 50 * PS, UI)
    time = np.arange(0, edges[-1] + 400 * PS, 0.25 * PS)
    vdiff = gaussian_train(time, edges + lag, 0.1 * signs, 8 * PS)
    return time, vdiff, edges, signs


def test_find_latency_recovers_the_lag():
    time, vdiff, edges, signs = latency_record(37.5 * PS)
    lags = np.arange(0, 200.1, 0.5) * PS
    assert find_latency(time, vdiff, edges, signs, lags) == pytest.approx(37.5 * PS)
    assert find_latency(time, vdiff, edges, signs, lags[::-1]) == pytest.approx(37.5 * PS)


def test_find_latency_one_ui_apart():
    time, vdiff, edges, signs = latency_record(37.5 * PS)
    right, wrong = 37.5 * PS, 37.5 * PS + UI
    assert find_latency(time, vdiff, edges, signs, [right, wrong]) == pytest.approx(right)
    assert find_latency(time, vdiff, edges, signs, [wrong, right]) == pytest.approx(right)
    time, vdiff, edges, signs = latency_record(37.5 * PS + UI)
    assert find_latency(time, vdiff, edges, signs, [right, wrong]) == pytest.approx(wrong)


def test_find_latency_bad_input():
    time, vdiff, edges, signs = latency_record(37.5 * PS)
    with pytest.raises(MeasureError, match="outside the record"):
        find_latency(time, vdiff, edges, signs, [0.0, 500 * PS])
    with pytest.raises(MeasureError, match="signs"):
        find_latency(time, vdiff, edges, signs[:-1], [0.0])


def test_transitions():
    edges, signs = transitions([0, 1, 1, 0, 1, 1, 1, 0], 10 * PS, UI)
    assert np.allclose(edges, 10 * PS + np.array([1, 3, 4, 7]) * UI, rtol=0, atol=1e-18)
    assert np.array_equal(signs, [1, -1, 1, -1])
    edges, signs = transitions([1, 0], 0.0, UI)
    assert np.allclose(edges, [UI]) and np.array_equal(signs, [-1])
    edges, signs = transitions([1, 1, 1], 0.0, UI)
    assert len(edges) == 0 and len(signs) == 0


def test_transitions_bad_input():
    with pytest.raises(MeasureError, match="bits"):
        transitions([0, 2, 1], 0.0, UI)
    with pytest.raises(MeasureError, match="ui"):
        transitions([0, 1], 0.0, 0.0)
