import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT))
import fit  # noqa: E402
from fit import FitError  # noqa: E402
from model import ParameterError, load_parameters  # noqa: E402

UI = fit.UI
PERIOD = fit.CLOCK_PERIOD


# CLOCK PATH FIT
KNOWN = [130.0, 0.7, 18.0, 1.8, 3.9, 7.3, 15.0, 33.0, 74.0]  # start, gain, knee, six bit weights (ps)


def measured(parameters, check_error=0.0):
    table = fit.load_law(parameters, np.arange(64))
    delays = {code: float(table[code]) for code in fit.FIT_CODES}
    delays[fit.CHECK_CODE] = float(table[fit.CHECK_CODE]) + check_error
    return table, delays


def test_clock_path_fit_recovers_every_code_of_a_known_table():
    table, delays = measured(KNOWN)
    fitted, residual, check = fit.fit_clock_path(delays)
    assert np.abs(fitted - table).max() < 0.05
    assert residual < 0.05 and abs(check) < 0.05
    assert fitted[63] - fitted[0] > sum(KNOWN[3:])  # the law adds more than the bit weights alone


def test_clock_path_fit_recovers_plain_superposition():
    table, delays = measured([130.0, 0.0, 18.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0])
    fitted, _, _ = fit.fit_clock_path(delays)
    assert fitted[63] - fitted[0] == pytest.approx(126.0, abs=0.05)
    assert np.abs(fitted - table).max() < 0.05


@pytest.mark.parametrize("error", [fit.CHECK_BOUND_PS + 0.3, -(fit.CHECK_BOUND_PS + 0.3)])
def test_clock_path_fit_fails_on_its_check_code(error):
    _, delays = measured(KNOWN, check_error=error)
    with pytest.raises(FitError, match=f"check code {fit.CHECK_CODE}"):
        fit.fit_clock_path(delays)
    _, delays = measured(KNOWN, check_error=np.sign(error) * (fit.CHECK_BOUND_PS - 0.3))
    fit.fit_clock_path(delays)


def test_clock_path_fit_rejects_missing_and_garbled_codes():
    _, delays = measured(KNOWN)
    del delays[16]
    with pytest.raises(FitError, match=r"no delay at codes \[16\]"):
        fit.fit_clock_path(delays)
    _, delays = measured(KNOWN)
    delays[8] = float("nan")
    with pytest.raises(FitError, match="not all numbers"):
        fit.fit_clock_path(delays)
    _, delays = measured(KNOWN)
    delays[4] = delays[0] - 1.0
    with pytest.raises(FitError, match="does not add delay"):
        fit.fit_clock_path(delays)


def test_half_table_adds_half_between_its_codes():
    low = np.arange(64) * 2.0 + 100.0
    high = fit.half_table(low, {0: 150.0, 63: 226.0 + 52.0})
    assert high[0] - low[0] == pytest.approx(50.0) and high[63] - low[63] == pytest.approx(52.0)
    assert high[21] - low[21] == pytest.approx(50.0 + 2.0 * 21 / 63)
    with pytest.raises(FitError, match="half high"):
        fit.half_table(low, {0: 150.0})


# CLOCK WAVEFORMS
def square(time, start, high, period, delay=0.0, vdd=0.7, edge=10e-12):
    """A square wave of a given high time, first rising at start + delay, with linear edges."""
    phase = np.mod(time - start - delay, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - high) / edge, 0, 1)
    level = np.where(time - start - delay < 0, 0.0, rising - falling)
    return vdd * level


@pytest.mark.parametrize("high, expected", [(90e-12, 90e-12 - PERIOD / 2), (PERIOD - 90e-12, PERIOD / 2 - 90e-12)])
def test_duty_error_of_unequal_halves_in_both_orders(high, expected):
    time = np.arange(0, 2e-9, 0.25e-12)
    ck = square(time, 0.1e-9, high, PERIOD)
    ckb = 0.7 - ck
    assert fit.duty_error_ps(time, ck, ckb, 0.7) == pytest.approx(expected, abs=0.05e-12)
    assert abs(expected) == pytest.approx(90e-12 - PERIOD / 2)


def test_duty_error_rejects_a_missing_edge():
    time = np.arange(0, 2e-9, 0.25e-12)
    ck = square(time, 0.1e-9, PERIOD / 2, PERIOD)
    with pytest.raises(FitError, match="ckb rises 0 times"):
        fit.duty_error_ps(time, ck, np.zeros_like(ck), 0.7)
    with pytest.raises(FitError, match="fewer than the 2"):
        fit.duty_error_ps(time, np.zeros_like(ck), ck, 0.7)


def stepped_table(delays, settings, duty=0.0):
    """Input, taps and ck of a clock path whose delay for each input edge is that of the setting in force when the
    edge comes, ck's falls duty later still."""
    schedule, stop = fit.clock_schedule(settings)
    time = np.arange(0, stop + 1e-12, 0.5e-12)
    table = {"time": time, "v(in)": square(time, fit.FIRST_EDGE, PERIOD / 2, PERIOD)}
    switches = np.array([switch for _, _, switch, _ in schedule])
    points = [(0.0, 0.0)]
    for edge in fit.FIRST_EDGE + np.arange(0, stop - fit.FIRST_EDGE, PERIOD / 2):
        rising = round((edge - fit.FIRST_EDGE) / (PERIOD / 2)) % 2 == 0
        setting = schedule[int(np.flatnonzero(switches <= edge)[-1])]
        at = edge + delays[setting[:2]] * 1e-12 + (0.0 if rising else duty)
        points += [(at, points[-1][1]), (at + 10e-12, 0.7 if rising else 0.0)]
    points.sort()
    table["v(ck)"] = np.interp(time, *zip(*points))
    table["v(ckb)"] = 0.7 - table["v(ck)"]
    for tap in range(16):
        table[f"v(tap{tap})"] = square(time, fit.FIRST_EDGE, PERIOD / 2, PERIOD, (20 + tap) * 1e-12)
    return table, schedule, stop


def test_clock_deck_drives_the_spine_through_the_pre_amplifier_output_size(tmp_path, monkeypatch):
    corner = {"name": "typical", "vdd": 0.7, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice",
              "folder": tmp_path}
    text, schedule, stop = fit.clock_deck(corner, [(0, 0, 4), (32, 0, 4)], "clock.txt")
    lines = text.splitlines()
    source = [line for line in lines if line.startswith("Vin ")]
    # inverted: low from just after each input rise to just before its fall
    edge = fit.FIRST_EDGE + np.arange(6) * PERIOD
    assert len(source) == 1
    assert pwl_levels(source[0], edge - 20e-12) == pytest.approx(0.7)
    assert pwl_levels(source[0], edge + 40e-12) == pytest.approx(0.0)
    assert pwl_levels(source[0], edge + 120e-12) == pytest.approx(0.7)
    assert not any(line.startswith("Rin ") for line in lines)
    assert "Nin_n in in_src 0 0 nmos_slvt l=20n nfin=3" in lines
    assert "Nin_p in in_src vdd vdd pmos_slvt l=20n nfin=3" in lines
    assert "Xspine in " in text
    # a bench deck without its ramp source can't be driven
    monkeypatch.setattr(fit, "delay_table_deck", lambda *args: text.replace("Vin in_src", "Vother in_src"))
    with pytest.raises(FitError, match="Vin"):
        fit.clock_deck(corner, [(0, 0, 4)], "clock.txt")


def test_a_supply_setting_moves_the_supply_and_every_source_with_it(tmp_path):
    corner = {"name": "typical", "vdd": 0.7, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice",
              "folder": tmp_path}
    settings = [(0, 0, 3), (32, 0, 3), (32, 0, 3, 1.02), (32, 0, 3, 0.98)]
    text, schedule, stop = fit.clock_deck(corner, settings, "clock.txt")
    lines = {line.split(" ", 1)[0]: line for line in text.splitlines() if line[:1] == "V"}
    switches = [switch for _, _, switch, _ in schedule]
    inside = np.array([switches[1] + 40e-12, switches[2] + 40e-12, switches[3] + 40e-12])
    assert pwl_levels(lines["Vdd"], np.r_[50e-12, inside]) == pytest.approx([0.35, 0.7, 0.714, 0.686])
    assert pwl_levels(lines["Vcode5"], inside) == pytest.approx([0.7, 0.714, 0.686])
    assert pwl_levels(lines["Vcode0"], inside) == pytest.approx([0.0, 0.0, 0.0])
    # the inverted input's high level follows the supply, between its edges
    highs = np.array([first - 20e-12 for *_, first in schedule[1:]])
    assert pwl_levels(lines["Vin"], highs) == pytest.approx([0.7, 0.714, 0.686])
    assert fit.supply_factors(settings) == [1.0, 1.0, 1.02, 0.98]


def test_holds_scale_with_the_middle_code_but_never_pass_the_common_bound():
    # 0.75 of a period and a 230 ps bound take 2.13 periods, so 3; 63 with half high, 3.9 and so 4
    assert fit.hold_periods(0, 0) == 3 and fit.hold_periods(63, 1) == 4 and fit.hold_periods(63, 1, 2) == 6
    short = fit.path_bound(63, 1, 160e-12)
    assert short == pytest.approx(160e-12 * (0.66 + 63 * 0.0122 + 0.26) + fit.TAIL + fit.SHARE_MARGIN)
    assert short < fit.path_bound(63, 1) and fit.path_bound(63, 1, 400e-12) == fit.path_bound(63, 1)
    assert fit.hold_periods(32, 0, 0, 160e-12) < fit.hold_periods(32, 0)
    assert len(fit.clock_settings(160e-12)) == len(fit.clock_settings())


def test_a_code_held_too_short_on_the_scaled_holds_runs_again_on_the_common_bound(monkeypatch):
    runs = []

    def run(corner, settings):
        runs.append(settings)
        if len(runs) == 1:
            raise FitError("code 63 with half high is held too short: ck's edge at 6.1 ns comes after 6.0 ns")
        return {"low": {}}

    monkeypatch.setattr(fit, "clock_path_run", run)
    assert fit.run_clock_path({"name": "typical"}, 160.0) == {"low": {}}
    assert runs == [fit.clock_settings(160e-12), fit.clock_settings()]
    # no second run where the scaled holds were the common ones, nor after another failure
    runs.clear()
    with pytest.raises(FitError, match="held too short"):
        fit.run_clock_path({"name": "slow"}, 400.0)
    assert len(runs) == 1

    def broken(corner, settings):
        runs.append(settings)
        raise FitError("the input has no rising edge")

    runs.clear()
    monkeypatch.setattr(fit, "clock_path_run", broken)
    with pytest.raises(FitError, match="no rising edge"):
        fit.run_clock_path({"name": "typical"}, 160.0)
    assert len(runs) == 1


def test_clock_pair_delays_follow_paths_longer_than_a_period():
    settings = [(0, 1, 3), (0, 0, 2), (16, 0, 3), (63, 0, 4), (63, 1, 4)]
    delays = {(0, 1): 200.0, (0, 0): 150.0, (16, 0): 230.0, (63, 0): 390.0, (63, 1): 440.0}
    table, schedule, stop = stepped_table(delays, settings)
    found = fit.clock_pair_delays(table, schedule, stop, 0.7)
    assert found == pytest.approx(delays, abs=0.05)
    taps = fit.tap_delays(table, 0.7, (fit.FIRST_EDGE, stop - PERIOD))
    assert taps == pytest.approx([20.0 + tap for tap in range(16)], abs=0.05)


def test_clock_pair_delays_reject_a_code_held_too_short():
    settings = [(0, 0, 2), (32, 0, 2), (63, 0, 4)]
    table, schedule, stop = stepped_table({(0, 0): 150.0, (32, 0): 230.0, (63, 0): 300.0}, settings)
    with pytest.raises(FitError, match="code 32 with half low is held too short"):
        fit.clock_pair_delays(table, schedule, stop, 0.7)


def test_clock_pair_delays_reject_a_fall_that_is_not_the_inputs():
    settings = [(0, 0, 3)]
    table, schedule, stop = stepped_table({(0, 0): 150.0}, settings, duty=40e-12)
    with pytest.raises(FitError, match="is not the input's"):
        fit.clock_pair_delays(table, schedule, stop, 0.7)


# PULSE RUN
def synthetic_pad(group="pulse", slew=0, peak_mv=160.0, fall_mv=None, crosstalk_mv=-3.0, latency=150e-12,
                  width=25e-12, end_slot=None, edge_mv=None, edge_shift=0.0):
    """Gaussian pulses where the pulse deck puts its events, with known heights and latency, and on the
    neighbours' pads crosstalk_mv for each of the victim's edges; the second edge of the lone bit of each spacing
    edge_mv[spacing] high and edge_shift late."""
    events = fit.pulse_events(group, slew)
    fall_mv = peak_mv if fall_mv is None else fall_mv
    edge_mv = edge_mv or {}
    end = fit.slot_time(end_slot or events["slots"])
    time = np.arange(0.0, end + 1e-12, 0.5e-12)
    pad, neighbour = np.zeros_like(time), np.zeros_like(time)
    heights = [(events["rise"], peak_mv, 0.0), (events["fall"], -fall_mv, 0.0)]
    if "release" in events:
        heights += [(events["release"], -0.5 * peak_mv, 0.0), (events["enter"], 0.15 * peak_mv, 0.0)]
    for spacing, start in events["bits"].items():
        heights += [(start, peak_mv, 0.0), (start + spacing, -edge_mv.get(spacing, fall_mv), edge_shift)]
    for slot, height, shift in heights:
        pulse = np.exp(-0.5 * ((time - fit.slot_time(slot) - latency - shift) / width) ** 2)
        pad += height * 1e-3 * pulse
        neighbour += np.sign(height) * crosstalk_mv * 1e-3 * pulse
    return time, pad, neighbour


def test_pulse_figures_known_pulses():
    figures = fit.pulse_figures(*synthetic_pad())
    assert figures["latency_ps"] == pytest.approx(150.0, abs=0.1)
    assert figures["cursors_mv"][1] == pytest.approx(160.0, rel=1e-3)
    assert figures["cursors_mv"][2] == pytest.approx(160.0 * np.exp(-0.5 * (UI / 25e-12) ** 2), abs=0.05)
    assert figures["crosstalk_mv"][1] == pytest.approx(-3.0, abs=0.01)
    assert figures["idle_leave_ratio"] == pytest.approx(0.5, rel=1e-3)
    assert figures["idle_enter_ratio"] == pytest.approx(0.15, rel=1e-3)
    shape = np.array(figures["shape_mv"])
    assert fit.SHAPE_PS[np.argmax(shape)] == 0.0 and shape.max() == pytest.approx(160.0, rel=1e-3)


def test_pulse_figures_lone_bit_second_edge():
    linear = fit.pulse_figures(*synthetic_pad())
    assert linear["bit_cursors_mv"] == pytest.approx(linear["cursors_mv"], abs=0.05)
    figures = fit.pulse_figures(*synthetic_pad(edge_mv={1: 130.0}, edge_shift=-8e-12))
    shape = np.array(figures["bit_shape_mv"])
    assert fit.SHAPE_PS[np.argmax(shape)] == -8.0 and shape.max() == pytest.approx(130.0, rel=1e-3)
    assert figures["bit_cursors_mv"][1] == pytest.approx(130.0 * np.exp(-0.5 * (8 / 25) ** 2), rel=1e-3)
    assert figures["cursors_mv"][1] == pytest.approx(160.0, rel=1e-3)
    assert "bit_cursors_mv" not in fit.pulse_figures(*synthetic_pad("pulse_9db"), "pulse_9db")


@pytest.mark.parametrize("group", ["pulse", "pulse_9db"])
@pytest.mark.parametrize("one, two", [(130.0, 150.0), (150.0, 130.0)])
def test_pulse_figures_edge_of_each_spacing_in_both_orders(group, one, two):
    slew = fit.TWO_UI_SLEW_CODES[0]
    figures = fit.pulse_figures(*synthetic_pad(group, slew, edge_mv={1: one, 2: two}, edge_shift=-8e-12), group,
                                slew)
    edges = np.array(figures["edge_cursors_mv"])
    assert edges.shape == (len(fit.EDGE_SPACINGS), len(fit.CURSORS))
    shrink = np.exp(-0.5 * (8 / 25) ** 2)
    assert edges[:, 1] == pytest.approx([one * shrink, two * shrink], rel=1e-3)
    assert np.abs(edges[:, 3:]).max() < 0.05
    linear = fit.pulse_figures(*synthetic_pad(group, slew), group, slew)
    assert np.array(linear["edge_cursors_mv"]) == pytest.approx(np.tile(linear["cursors_mv"], (2, 1)), abs=0.05)


@pytest.mark.parametrize("group", ["pulse", "pulse_9db"])
def test_without_the_2_ui_bit_the_lone_pulse_stands_for_2_ui(group):
    slew = next(code for code in range(4) if code not in fit.TWO_UI_SLEW_CODES)
    assert tuple(fit.pulse_events(group, slew)["bits"]) == fit.EDGE_SPACINGS[:1]
    figures = fit.pulse_figures(*synthetic_pad(group, slew, edge_mv={1: 130.0}, edge_shift=-8e-12), group, slew)
    edges = np.array(figures["edge_cursors_mv"])
    assert edges[0, 1] == pytest.approx(130.0 * np.exp(-0.5 * (8 / 25) ** 2), rel=1e-3)
    assert edges[1] == pytest.approx(figures["cursors_mv"])


def test_pulse_events_leave_every_measured_pulse_clear_of_the_next():
    for (group, spacings), events in fit.EVENTS.items():
        spans = [(events[name], events[name]) for name in ("release", "rise", "fall", "enter") if name in events]
        spans += [(start, start + spacing) for spacing, start in events["bits"].items()]
        spans.sort()
        assert all(later[0] - earlier[1] >= 10 for earlier, later in zip(spans, spans[1:])), group
        # the idle half pulse is read within 4 UI of its edge
        assert "enter" not in events or events["slots"] - events["enter"] >= 5, group
        assert tuple(events["bits"]) == spacings and spacings[0] == fit.EDGE_SPACINGS[0]
        # the last cursor lies at most 10.4 UI after its edge
        assert events["slots"] - max(start + spacing for spacing, start in events["bits"].items()) >= 11, group
        # the lone rise is read up to 8 UI past the peak of the widest bit's second edge, at most 2.4 UI after it,
        # which must stay 1.5 UI ahead of the lone fall's own peak
        assert events["fall"] - events["rise"] >= max(spacings) + 10, group
    assert set(fit.EVENTS) == {(group, spacings) for group in fit.CHANNELS
                               for spacings in (fit.EDGE_SPACINGS, fit.EDGE_SPACINGS[:1])}


def pwl_levels(line, times):
    values = line.split("PWL(")[1].rstrip(")").split()
    return np.interp(times, [float(time.rstrip("p")) * 1e-12 for time in values[0::2]],
                     [float(level) for level in values[1::2]])


@pytest.mark.parametrize("group", list(fit.CHANNELS))
@pytest.mark.parametrize("slew", [0, 3])
def test_pulse_deck_sends_each_lone_bit_on_the_victim_only(tmp_path, group, slew):
    corner = {"name": "slow", "vdd": 0.7, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    events = fit.pulse_events(group, slew)
    lines = fit.pulse_deck(corner, group, slew, "pulse.txt").splitlines()
    middles = fit.slot_time(np.arange(events["slots"])) + UI / 2
    victim = [pwl_levels(line, middles) for line in lines if line.startswith("Vd_v ")]
    neighbours = [pwl_levels(line, middles) for line in lines if line.startswith(("Vd_a1 ", "Vd_a3 "))]
    expected = np.zeros(events["slots"])
    expected[events["rise"]:events["fall"]] = 0.7
    for spacing, start in events["bits"].items():
        expected[start:start + spacing] = 0.7
    assert len(victim) == 1 and victim[0] == pytest.approx(expected)
    assert len(neighbours) == 2 and all(levels == pytest.approx(0.0) for levels in neighbours)
    assert any(line.startswith("Xdriver_a1 ") for line in lines) and any(line.startswith("Xdriver_a3 ")
                                                                        for line in lines)
    saved = [line for line in lines if line.startswith("wrdata ")]
    assert len(saved) == 1 and all(vector in saved[0] for vector in fit.PULSE_SAVES)


def test_pulse_figures_average_unequal_edges_in_both_orders():
    larger_rise = fit.pulse_figures(*synthetic_pad(peak_mv=170.0, fall_mv=150.0))
    larger_fall = fit.pulse_figures(*synthetic_pad(peak_mv=150.0, fall_mv=170.0))
    assert larger_rise["cursors_mv"][1] == pytest.approx(160.0, rel=1e-3)
    assert larger_fall["cursors_mv"][1] == pytest.approx(160.0, rel=1e-3)


def test_pulse_figures_of_the_9db_run_and_opposite_crosstalk():
    figures = fit.pulse_figures(*synthetic_pad("pulse_9db", peak_mv=110.0, crosstalk_mv=2.5, latency=180e-12),
                                "pulse_9db")
    assert figures["crosstalk_mv"][1] == pytest.approx(2.5, abs=0.01)
    # the neighbours' pads, not the victim's, give the crosstalk
    time, pad, neighbour = synthetic_pad("pulse_9db", peak_mv=110.0, crosstalk_mv=2.5, latency=180e-12)
    assert fit.pulse_figures(time, pad, 2 * neighbour, "pulse_9db")["crosstalk_mv"][1] == pytest.approx(5.0, abs=0.02)
    assert fit.pulse_figures(time, pad, -neighbour, "pulse_9db")["crosstalk_mv"][1] == pytest.approx(-2.5, abs=0.01)
    assert figures["cursors_mv"][1] == pytest.approx(110.0, rel=1e-3)
    assert figures["latency_ps"] == pytest.approx(180.0, abs=0.1)
    assert figures["crosstalk_mv"][1] == pytest.approx(2.5, abs=0.01)
    assert "idle_leave_ratio" not in figures


def test_pulse_figures_reject_inverted_and_short_runs():
    time, pad, neighbour = synthetic_pad()
    with pytest.raises(FitError, match="no positive peak"):
        fit.pulse_figures(time, -pad, neighbour)
    with pytest.raises(FitError, match="stopped"):
        fit.pulse_figures(*synthetic_pad(end_slot=30))


def test_read_waveforms_rejects_garbled_missing_and_short_files(tmp_path):
    bad = tmp_path / "pulse.txt"
    bad.write_text("time v(rxp_v) v(rxn_v)\n1e-12 0.35 x\n2e-12 0.35 0.35\n")
    with pytest.raises(FitError, match="bad number"):
        fit.read_waveforms(bad, ["v(rxp_v)", "v(rxn_v)"], 2e-12)
    with pytest.raises(FitError, match="no such file"):
        fit.read_waveforms(tmp_path / "absent.txt", ["v(rxp_v)"], 1e-9)
    short = tmp_path / "short.txt"
    short.write_text("time v(rxp_v)\n1e-12 0.35\n2e-12 0.35\n")
    with pytest.raises(FitError, match="stops at"):
        fit.read_waveforms(short, ["v(rxp_v)"], 1e-9)


# PRE-AMPLIFIER
def train(peaks_mv, switches, delay=20e-12, vdd=0.7, start_high=False):
    """A pad carrying the tests in a 30 ps wide shape and an output that toggles delay after each peak that
    switches."""
    time = np.arange(0, fit.train_stop(len(peaks_mv)) + 1e-12, 0.5e-12)
    pad = np.zeros_like(time)
    out = np.full_like(time, vdd if start_high else 0.0)
    for centre, peak, switch in zip(fit.train_times(len(peaks_mv)), peaks_mv, switches):
        pad += peak / 1000 * np.exp(-0.5 * ((time - centre) / 30e-12) ** 2)
        if switch:
            out[time > centre + delay] = vdd if peak > 0 else 0.0
    return time, pad, out


def test_the_bracket_tests_come_first_and_positive_at_the_delay_table_codes_only():
    for code in fit.CHARGE_CODES:
        peaks = fit.code_peaks(code, 30.0, -28.0)
        pairs = fit.train_peaks(fit.OVERDRIVES_MV[code], 30.0, -28.0)
        bracket = [30.0 + overdrive for overdrive in fit.BRACKET_MV] if code in fit.DELAY_CODES else []
        assert peaks == bracket + pairs
        assert min(fit.OVERDRIVES_MV[code]) > max(fit.BRACKET_MV)
    assert fit.code_peaks(0, 30.0, -28.0)[:4] == [32.0, 35.0, 38.0, -36.0]
    assert len(fit.code_peaks(1, 30.0, -28.0)) == 2 * len(fit.OVERDRIVES_MV[1])


def test_train_points_both_signs_and_void_tests():
    peaks = fit.train_peaks([10.0, 40.0], 30.0, -28.0)
    assert peaks == [40.0, -38.0, 70.0, -68.0]
    time, pad, out = train(peaks, [False, False, True, True])
    points = fit.train_points(time, pad, out, 0.7, peaks, 30.0, -28.0)
    # the first negative test finds the output low already, so it tells nothing
    assert [overdrive for overdrive, _ in points] == pytest.approx([10.0, 40.0, 40.0], abs=0.05)
    assert points[0][1] is None
    assert points[1][1] == pytest.approx(20.0, abs=0.5) and points[2][1] == pytest.approx(20.0, abs=0.5)


def test_train_points_reject_a_runt():
    peaks = fit.train_peaks([10.0], 30.0, -28.0)
    time, pad, out = train(peaks, [True, False])
    centre = fit.train_times(2)[0]
    out[time > centre + 100e-12] = 0.0  # back low before the next test
    points = fit.train_points(time, pad, out, 0.7, peaks, 30.0, -28.0)
    assert len(points) == 1 and points[0][1] is None


def charge_train(peaks_mv, switch_ps, trip_mv=30.0, vdd=0.7, width=30e-12):
    """Gaussian tests, and an output that crosses mid-supply switch_ps after the pad passes the trip point of each
    test that changes its state; outn is its complement."""
    time = np.arange(0, fit.train_stop(len(peaks_mv)) + 1e-12, 0.25e-12)
    pad = np.zeros_like(time)
    outp = np.zeros_like(time)
    for centre, peak in zip(fit.train_times(len(peaks_mv)), peaks_mv):
        pad += peak / 1000 * np.exp(-0.5 * ((time - centre) / width) ** 2)
        edge = centre - width * np.sqrt(2 * np.log(abs(peak) / trip_mv)) + switch_ps * 1e-12
        target = vdd if peak > 0 else 0.0
        ramp = np.clip((time - edge) / 4e-12 + 0.5, 0, 1)
        after = time > edge - 10e-12
        outp[after] = outp[after] + (target - outp[after]) * ramp[after]
    return time, pad, outp, vdd - outp


def test_charge_tests_measure_edges_from_the_trip_crossing():
    peaks = [60.0, -60.0, 120.0, -120.0]
    time, pad, outp, outn = charge_train(peaks, 20.0)
    tests = fit.charge_tests(time, pad, outp, outn, 0.7, peaks, 30.0, -30.0)
    assert [test[0] for test in tests] == [1, -1, 1, -1]
    for sign, trace, differential, single in tests:
        assert trace[0] == pytest.approx(0.0, abs=0.2) and trace.max() > 25.0
        assert single == pytest.approx(20.0, abs=0.3)
        assert differential == pytest.approx(20.0, abs=0.3)
    # a test that finds the output already where it must go tells nothing
    peaks = [60.0, 60.0, 120.0, -120.0]
    time, pad, outp, outn = charge_train(peaks, 20.0)
    assert [test[0] for test in fit.charge_tests(time, pad, outp, outn, 0.7, peaks, 30.0, -30.0)] == [1, -1]


def known_charge_tests(charge=900.0, rate=0.02, delays=((9.0, 7.0), (11.0, 6.5))):
    """Traces of gaussian pulses from where they pass a trip point, with edges placed by the charge law itself."""
    tests = []
    for peak in (40.0, 60.0, 90.0, 140.0, 220.0):
        for sign in (1, -1):
            time = np.arange(-60.0, 200.0, 0.25)
            trace = peak * np.exp(-0.5 * (time / 28.0) ** 2) - 20.0
            trace = trace[np.argmax(trace > 0):]
            switched = fit.charge_time_ps(0.25, trace, charge, rate)
            assert np.isfinite(switched)
            column = 0 if sign > 0 else 1
            tests.append((sign, trace, switched + delays[0][column], switched + delays[1][column]))
    return tests


@pytest.mark.parametrize("order", [1, -1])
def test_charge_fit_recovers_a_known_law_in_either_order(order):
    rate, charge, delays, rms = fit.charge_fit(known_charge_tests()[::order])
    assert rate == pytest.approx(0.02, abs=0.002)
    assert charge == pytest.approx(900.0, rel=0.05)
    assert np.ravel(delays) == pytest.approx([9.0, 7.0, 11.0, 6.5], abs=0.3)
    assert rms < 0.3


def test_charge_fit_needs_both_signs():
    tests = known_charge_tests()
    with pytest.raises(FitError, match="of each sign"):
        fit.charge_fit([test for test in tests if test[0] > 0])
    with pytest.raises(FitError, match="of each sign"):
        fit.charge_fit(tests[:4])


def test_switch_threshold_in_both_orders():
    points = [(70.0, 15.0), (55.0, 22.0), (40.0, None), (30.0, None), (80.0, None)]
    assert fit.switch_threshold(points) == (47.5, 15.0)
    assert fit.switch_threshold(points[::-1]) == (47.5, 15.0)
    with pytest.raises(FitError, match="not bracketed"):
        fit.switch_threshold([(70.0, 15.0), (55.0, 22.0)])
    with pytest.raises(FitError, match="no pulse switched"):
        fit.switch_threshold([(70.0, None)])


def test_a_test_that_switched_below_the_trip_point_fails_the_delay_fit():
    points = [(-0.15, -2.5), (26.3, 31.4), (34.1, 23.2), (60.0, 15.0)]
    with pytest.raises(fit.FitError, match="short of the trip point"):
        fit.delay_fit(points)
    with pytest.raises(fit.FitError, match="short of the trip point"):
        fit.delay_fit(points[::-1])
    assert len(fit.delay_fit(points[1:])[0]) == 3


def test_delay_fit_follows_log_law_and_never_rises():
    overdrive = np.geomspace(30, 200, 20)
    centres, delays = fit.delay_fit(list(zip(overdrive, 50 - 10 * np.log(overdrive))))
    assert np.allclose(delays, 50 - 10 * np.log(centres))
    noisy = [(30.0, 40.0), (40.0, 30.0), (41.0, 33.0), (80.0, 10.0), (160.0, 2.0)]
    assert np.all(np.diff(fit.delay_fit(noisy)[1]) <= 0)
    with pytest.raises(FitError):
        fit.delay_fit([(30.0, 40.0), (40.0, 30.0)])


def test_trim_fit_step_and_mid_code():
    run = {f"trim_trip_c{code}": 4.4 * (15.5 - code) for code in fit.TRIM_CODES}
    assert fit.trim_fit(run) == pytest.approx((4.4, 15.5))
    with pytest.raises(FitError, match="does not fall"):
        fit.trim_fit({name: -value for name, value in run.items()})


@pytest.mark.parametrize("setup, hold, centre", [(-1.5e-12, 8.5e-12, 5.0), (8.5e-12, -1.5e-12, -5.0),
                                                  (3e-12, 3e-12, 0.0)])
def test_aperture_centre_lies_after_the_clock_crossing_when_the_hold_is_longer(setup, hold, centre):
    assert fit.aperture_centre_ps({"setup": setup, "hold": hold}) == pytest.approx(centre)


@pytest.mark.parametrize("saff", [{"setup": 1e-12}, {"setup": 1e-12, "hold": None}, {"setup": 1.0, "hold": 1.0},
                                  {"setup": float("nan"), "hold": 1e-12}, {"setup": -3e-12, "hold": 2e-12}])
def test_aperture_centre_refuses_a_missing_or_impossible_aperture(saff):
    with pytest.raises(fit.FitError):
        fit.aperture_centre_ps(saff)


def nominal_runs(trips, thresholds):
    return SimpleNamespace(trip_points=lambda code: trips[code], thresholds=np.asarray(thresholds))


def test_nominal_runs_give_trip_points_hysteresis_and_the_trim_step_in_mv():
    trips = {0: (0.0165, -0.0205), 1: (0.0295, -0.0335), 2: (0.0375, -0.0425), 3: (0.0485, -0.0535)}
    thresholds = 0.0771 - 0.0048 * np.arange(32)
    figures = fit.nominal_figures(nominal_runs(trips, thresholds))
    assert figures["trip_up_h2"] == pytest.approx(37.5) and figures["trip_down_h2"] == pytest.approx(-42.5)
    assert [figures[f"hysteresis_h{code}"] for code in range(4)] == pytest.approx([18.5, 31.5, 40.0, 51.0])
    assert figures["trim_trip_c24"] == pytest.approx(77.1 - 4.8 * 24)
    assert fit.trim_fit(figures) == pytest.approx((4.8, 77.1 / 4.8))


@pytest.mark.parametrize("trips, thresholds, message", [
    ({1: (-0.0335, 0.0295)}, None, "crossed"), ({3: (np.nan, -0.0535)}, None, "missing"),
    ({}, np.arange(31), "thresholds"), ({}, np.r_[np.arange(31), np.nan], "thresholds")])
def test_nominal_runs_with_crossed_missing_or_garbled_figures_fail(trips, thresholds, message):
    good = {code: (0.02 + 0.01 * code, -0.02 - 0.01 * code) for code in range(4)}
    with pytest.raises(FitError, match=message):
        fit.nominal_figures(nominal_runs(good | trips, np.arange(32.0) if thresholds is None else thresholds))


def test_echoed_figures_empty_log_and_missing_figure():
    log = "Circuit: x\naperture = 6.58e-12\nnote = text\nclock_to_q_rise = 1.4e-11\ntrim_trip_c31 = \n"
    figures = fit.echoed(log, "deck")
    assert figures == {"aperture": 6.58e-12, "clock_to_q_rise": 1.4e-11}
    with pytest.raises(FitError, match="printed no trim_trip_c31"):
        fit.require(figures, ["aperture", "trim_trip_c31"], "deck")
    with pytest.raises(FitError, match="no figures"):
        fit.echoed("Circuit: x\nError: no such vector\n", "deck")


# CORNERS
def test_retargeted_header_and_its_check(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow\n.include models.pm\n.temp 125\n.param vdd=0.665\n.param res_scale=0.85\n")
    corner = {"folder": tmp_path, "header": header, "netlist": tmp_path / "cells.spice", "name": "slow",
              "vdd": 0.665}
    moved = fit.retargeted_corner(corner, "drift", temperature=145.0)
    text = moved["header"].read_text()
    assert ".temp 145\n" in text and ".param vdd=0.665\n" in text and "fit_supply" in text
    good = "Doing analysis at TEMP = 145.000000 and TNOM = 27.000000\nfit_supply          =  6.650000e-01\n"
    fit.check_retargeted(good, moved, "deck")
    with pytest.raises(FitError, match="not at 145"):
        fit.check_retargeted(good.replace("145.000000", "125.000000"), moved, "deck")
    with pytest.raises(FitError, match="supply measured"):
        fit.check_retargeted(good.replace("6.650000e-01", "6.783000e-01"), moved, "deck")
    with pytest.raises(FitError, match="not one each"):
        header.write_text("* slow\n.param vdd=0.665\n")
        fit.retargeted_corner(corner, "drift", temperature=145.0)


def test_development_corner_holds_the_specifications_corner(tmp_path):
    corner = fit.development_corner("slow", tmp_path)
    header = corner["header"].read_text()
    assert ".temp 125" in header and ".param vdd=0.665" in header and "7nm_SS.pm" in header
    assert ".subckt rx_delay_line " in corner["netlist"].read_text() and corner["vdd"] == 0.665
    with pytest.raises(FitError, match="no corner 'nokit'"):
        fit.development_corner("nokit", tmp_path)


# PARAMETER FILES
def test_written_file_loads_one_corner_and_three(tmp_path):
    table = tomllib.loads((ROOT / "model" / "parameters.toml").read_text())
    fit.write_parameters(tmp_path / "one.toml", {"typical": table["typical"]})
    assert load_parameters("typical", tmp_path / "one.toml").cursors_9db_mv.shape == (4, 10)
    fit.write_parameters(tmp_path / "three.toml", table, generator="model/characterise.py")
    for corner in ("typical", "slow", "fast"):
        loaded = load_parameters(corner, tmp_path / "three.toml")
        assert np.isfinite(loaded.drift_supply_ps_per_pct) and np.isfinite(loaded.drift_temperature_ps_per_c)


def test_written_edge_responses_load_for_both_channels(tmp_path):
    table = tomllib.loads((ROOT / "model" / "parameters.toml").read_text())["typical"]
    for group in ("pulse", "pulse_9db"):
        pulses = [fit.pulse_figures(*synthetic_pad(group, slew, edge_mv={1: 120.0 + slew, 2: 150.0 + slew}), group,
                                    slew) for slew in range(4)]
        table[group] = fit.pulse_group(pulses, group, "typical")
    fit.write_parameters(tmp_path / "edges.toml", {"typical": table})
    loaded = load_parameters("typical", tmp_path / "edges.toml")
    for edges in (loaded.edge_cursors_mv, loaded.edge_cursors_9db_mv):
        assert edges.shape == (4, 2, 10)
        expected = np.array([[120.0 + slew, 150.0 + slew if slew in fit.TWO_UI_SLEW_CODES else 160.0]
                             for slew in range(4)])
        assert edges[:, :, 1] == pytest.approx(expected, rel=1e-3)
    assert loaded.bit_cursors_mv == pytest.approx(loaded.edge_cursors_mv[:, 0])

    lines = (tmp_path / "edges.toml").read_text().splitlines()
    at = lines.index("[typical.pulse_9db]")
    at += next(number for number, line in enumerate(lines[at:]) if line.startswith("edge_cursors_mv ="))
    lines[at] = "edge_cursors_mv = " + str(np.zeros((4, 1, 10)).tolist())
    (tmp_path / "short.toml").write_text("\n".join(lines))
    with pytest.raises(ParameterError, match=r"pulse_9db\] edge_cursors_mv: shape"):
        load_parameters("typical", tmp_path / "short.toml")
    lines[at] = "edge_cursors_mv = " + str(np.full((4, 2, 10), 1.0).tolist()).replace("1.0", "nan", 1)
    (tmp_path / "nan.toml").write_text("\n".join(lines))
    with pytest.raises(ParameterError, match="not finite"):
        load_parameters("typical", tmp_path / "nan.toml")


def test_the_aperture_centre_loads_with_the_sampler_and_a_garbled_one_fails(tmp_path):
    table = tomllib.loads((ROOT / "model" / "parameters.toml").read_text())
    table["typical"]["sampler"]["aperture_centre_ps"] = 5.0
    fit.write_parameters(tmp_path / "centre.toml", {"typical": table["typical"]})
    assert load_parameters("typical", tmp_path / "centre.toml").aperture_centre_ps == 5.0
    text = (tmp_path / "centre.toml").read_text()
    (tmp_path / "garbled.toml").write_text(text.replace("aperture_centre_ps = 5.0", "aperture_centre_ps = [5.0, 1.0]"))
    with pytest.raises(ParameterError, match="aperture_centre_ps"):
        load_parameters("typical", tmp_path / "garbled.toml")


def without(lines, group, field=None):
    """The lines of a parameter file with a typical group, or one field of it, left out."""
    start = lines.index(f"[typical.{group}]")
    end = lines.index("", start)
    if field is None:
        return lines[:start] + lines[end:]
    return [line for number, line in enumerate(lines) if not (start < number < end and line.startswith(f"{field} ="))]


@pytest.mark.parametrize("group, field, message", [("drift", None, r"no group \[typical.drift\]"),
                                                   ("pulse_9db", None, r"no group \[typical.pulse_9db\]"),
                                                   ("pulse_9db", "shape_mv", r"pulse_9db\] shape_mv: missing"),
                                                   ("drift", "supply_ps_per_pct", "supply_ps_per_pct: missing")])
def test_loader_rejects_a_file_without_the_new_fields(tmp_path, group, field, message):
    lines = (ROOT / "model" / "parameters.toml").read_text().splitlines()
    (tmp_path / "cut.toml").write_text("\n".join(without(lines, group, field)) + "\n")
    with pytest.raises(ParameterError, match=message):
        load_parameters("typical", tmp_path / "cut.toml")
    load_parameters("slow", tmp_path / "cut.toml")


def test_a_deck_tries_another_start_after_an_operating_point_or_first_step_failure():
    assert fit.start_failed(FitError("ngspice failed on d.sp: Error: Transient op failed, timestep too small"))
    assert fit.start_failed(FitError("ngspice failed on d.sp: doAnalyses: TRAN:  Timestep too small; time = 1.456e-11"))
    assert not fit.start_failed(FitError("ngspice failed on d.sp: Error: no such vector v(outp)"))
    assert not fit.start_failed(FitError(""))
