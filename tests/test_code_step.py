import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import code_step  # noqa: E402
from spice import BenchError  # noqa: E402

P = code_step.CLOCK_PERIOD
VDD = 0.7


def clock(time, period, before, after):
    """A square clock from CLOCK_START, delayed by before until STEP_TIME and by after from then on."""
    delay = np.where(time < code_step.STEP_TIME, before, after)
    phase = (time - code_step.CLOCK_START - delay) % period
    running = time >= code_step.CLOCK_START + delay
    return np.where(running & (phase < period / 2), VDD, 0.0)


def waveforms(before, after, divided_extra=0.0):
    time = np.arange(0, code_step.STOP_TIME, 0.5e-12)
    ck = clock(time, P, before, after)
    return {"time": time, "v(in)": clock(time, P, 0, 0), "v(ck)": ck, "v(ckb)": VDD - ck,
            "v(ck15)": clock(time, 4 * P, before, after + divided_extra)}


@pytest.mark.parametrize("before, after", [(30e-12, 26e-12), (26e-12, 30e-12)], ids=["down", "up"])
def test_a_clean_step_shifts_ck_and_ck15_alike(before, after):
    figures = code_step.step_figures(waveforms(before, after), VDD, after - before)
    assert figures["ck_shift_ps"] == pytest.approx((after - before) * 1e12, abs=0.6)
    assert figures["ck15_shift_ps"] == pytest.approx((after - before) * 1e12, abs=0.6)
    assert figures["ck15_slip_periods"] == pytest.approx(0, abs=0.01)
    assert figures["ck_phase_before_ps"] == pytest.approx(P / 2 * 1e12, abs=0.6)


def test_a_step_down_shortens_the_phase_it_lands_in():
    figures = code_step.step_figures(waveforms(30e-12, 26e-12), VDD, -4e-12)
    assert figures["ck_phase_after_step_ps"] == pytest.approx(P / 2 * 1e12 - 4, abs=0.6)
    figures = code_step.step_figures(waveforms(26e-12, 30e-12), VDD, 4e-12)
    assert figures["ck_phase_after_step_ps"] == pytest.approx(P / 2 * 1e12, abs=0.6)


@pytest.mark.parametrize("extra, slip", [(P, 1), (-P, -1), (2 * P, 2)])
def test_a_slip_of_ck15_shows_in_whole_periods(extra, slip):
    figures = code_step.step_figures(waveforms(30e-12, 26e-12, extra), VDD, -4e-12)
    assert figures["ck15_slip_periods"] == pytest.approx(slip, abs=0.01)


def test_phase_about_a_wrap_is_not_torn():
    edges = np.array([P - 1e-12, 2 * P + 1e-12, 3 * P - 1e-12, 4 * P + 1e-12])
    assert code_step.circular(code_step.mean_phase(edges, 0.0, P, (0, 5 * P)), P) == pytest.approx(0, abs=1e-15)


def test_circular_folds_into_half_a_period_either_side():
    assert code_step.circular(0.75 * P, P) == pytest.approx(-0.25 * P)
    assert code_step.circular(-0.75 * P, P) == pytest.approx(0.25 * P)
    assert code_step.circular(0.25 * P, P) == pytest.approx(0.25 * P)


def test_a_stopped_clock_fails():
    wave = waveforms(30e-12, 26e-12)
    wave["v(ck)"] = np.where(wave["time"] < code_step.STEP_TIME, wave["v(ck)"], 0.0)
    with pytest.raises(BenchError):
        code_step.step_figures(wave, VDD, -4e-12)


def test_expected_shift_needs_the_recorded_table(monkeypatch, tmp_path):
    monkeypatch.setattr(code_step, "ROOT", tmp_path)
    with pytest.raises(BenchError):
        code_step.expected_shift("fast", (27, 0), (28, 0))


def test_unknown_corner_fails():
    with pytest.raises(BenchError):
        code_step.corner_settings("nokit")


def test_deck_steps_every_bit_that_changes_and_only_those():
    corner = code_step.corner_settings("slow")
    deck = code_step.step_deck(corner, (27, 0), (28, 1), "step.txt")
    sources = {line.split()[0]: line for line in deck.split("\n") if line.startswith("V")}
    levels = {name: sources[name].split("PWL(")[1].rstrip(")").split()[1::2] for name in sources if "PWL(0 " in sources[name]
              and name not in ("Vdd", "Vrst")}
    stepped = {name for name, values in levels.items() if values[0] != values[-1]}
    assert stepped == {"Vcode0", "Vcode1", "Vcode2", "Vhalf"}
    assert "7nm_SS.pm" in deck and ".temp 125" in deck
