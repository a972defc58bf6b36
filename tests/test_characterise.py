import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import characterise  # noqa: E402
from characterise import CharacteriseError  # noqa: E402

UI = characterise.UI


# PULSE RUN
def synthetic_pad(rise_mv=160.0, fall_mv=150.0, latency=150e-12, width=25e-12, end_slot=None):
    """Gaussian pulses where the pulse deck puts its transitions, with known heights and latency."""
    end = characterise.START + (end_slot or characterise.SLOTS) * UI
    time = np.arange(0.0, end + 1e-12, 0.5e-12)
    pad = np.zeros_like(time)
    cursor = (rise_mv + fall_mv) / 2
    for slot, height in ((characterise.VICTIM_RELEASE, -0.5 * rise_mv), (characterise.VICTIM_RISE, rise_mv),
                         (characterise.VICTIM_FALL, -fall_mv), (characterise.AGGRESSOR_RISE[1], -3.0),
                         (characterise.AGGRESSOR_RISE[3], -2.0), (characterise.VICTIM_ENTER_IDLE, 0.15 * cursor)):
        centre = characterise.START + slot * UI + latency
        pad += height * 1e-3 * np.exp(-0.5 * ((time - centre) / width) ** 2)
    return time, pad


def test_pulse_figures_known_pulses():
    figures = characterise.pulse_figures(*synthetic_pad())
    assert figures["latency_ps"] == pytest.approx(150.0, abs=0.6)
    assert figures["cursors_rise_mv"][1] == pytest.approx(160.0, rel=1e-3)
    assert figures["cursors_fall_mv"][1] == pytest.approx(150.0, rel=1e-3)
    assert figures["cursors_mv"][1] == pytest.approx(155.0, rel=1e-3)
    assert figures["cursors_mv"][2] == pytest.approx(155.0 * np.exp(-0.5 * (UI / 25e-12) ** 2), abs=0.05)
    assert figures["crosstalk_1_mv"][1] == pytest.approx(-3.0, abs=0.01)
    assert figures["crosstalk_3_mv"][1] == pytest.approx(-2.0, abs=0.01)
    assert figures["idle_leave_ratio"] == pytest.approx(80.0 / 155.0, rel=1e-3)
    assert figures["idle_enter_ratio"] == pytest.approx(0.15, rel=1e-3)
    shape = np.array(figures["shape_mv"])
    assert characterise.SHAPE_PS[np.argmax(shape)] == 0.0 and shape.max() == pytest.approx(155.0, rel=1e-3)


def test_pulse_figures_both_orders_of_unequal_edges():
    larger_rise = characterise.pulse_figures(*synthetic_pad(rise_mv=170.0, fall_mv=140.0))
    larger_fall = characterise.pulse_figures(*synthetic_pad(rise_mv=140.0, fall_mv=170.0))
    assert larger_rise["cursors_rise_mv"][1] == pytest.approx(larger_fall["cursors_fall_mv"][1], rel=1e-3)
    assert larger_rise["cursors_mv"][1] == pytest.approx(larger_fall["cursors_mv"][1], rel=1e-3)


def test_pulse_figures_reject_inverted_and_short_runs():
    time, pad = synthetic_pad()
    with pytest.raises(CharacteriseError, match="no positive peak"):
        characterise.pulse_figures(time, -pad)
    with pytest.raises(CharacteriseError, match="stopped"):
        characterise.pulse_figures(*synthetic_pad(end_slot=60))


def test_read_waveform_rejects_garbled_file(tmp_path):
    bad = tmp_path / "pulse.txt"
    bad.write_text("time v(rxp_v) v(rxn_v)\n1e-12 0.35 x\n")
    with pytest.raises(CharacteriseError, match="unreadable"):
        characterise.read_waveform(bad)
    with pytest.raises(CharacteriseError, match="unreadable"):
        characterise.read_waveform(tmp_path / "absent.txt")


# PRE-AMPLIFIER RUNS
TRIPS = {f"trip_up_h{code}": trip for code, trip in enumerate((30.0, 45.0, 60.0, 70.0))}


def preamp_run(peak, delays, shift=10.0):
    figures = {f"pad_peak_mv_h{code}": peak for code in range(4)}
    figures.update({f"delay_outp_ps_h{code}": delay for code, delay in enumerate(delays) if delay is not None})
    figures["peak_shift_ps"] = shift
    return figures


def test_delay_points_drop_missing_and_stale_measures():
    points = characterise.delay_points(preamp_run(100.0, [5.0, 12.0, 12.0, None]), TRIPS)
    assert points == [(70.0, 15.0), (55.0, 22.0), (40.0, None), (30.0, None)]
    early = characterise.delay_points(preamp_run(200.0, [-4.0, -2.0, 1.0, 3.0]), TRIPS)
    assert [delay for _, delay in early] == [6.0, 8.0, 11.0, 13.0]
    with pytest.raises(CharacteriseError, match="no pulse peak"):
        characterise.delay_points({"delay_outp_ps_h0": 3.0, "peak_shift_ps": 0.0}, TRIPS)


def test_switch_threshold_in_both_orders():
    points = [(70.0, 15.0), (55.0, 22.0), (40.0, None), (30.0, None), (80.0, None)]
    assert characterise.switch_threshold(points) == (47.5, 15.0)
    assert characterise.switch_threshold(points[::-1]) == (47.5, 15.0)
    with pytest.raises(CharacteriseError, match="not bracketed"):
        characterise.switch_threshold([(70.0, 15.0), (55.0, 22.0)])


def test_delay_fit_follows_log_law_and_never_rises():
    overdrive = np.geomspace(30, 200, 20)
    centres, delays = characterise.delay_fit(list(zip(overdrive, 50 - 10 * np.log(overdrive))))
    assert np.allclose(delays, 50 - 10 * np.log(centres))
    noisy = [(30.0, 40.0), (40.0, 30.0), (41.0, 33.0), (80.0, 10.0), (160.0, 2.0)]
    assert np.all(np.diff(characterise.delay_fit(noisy)[1]) <= 0)
    with pytest.raises(CharacteriseError):
        characterise.delay_fit([(30.0, 40.0), (40.0, 30.0)])


def test_trim_fit_step_and_mid_code():
    run = {f"trim_trip_c{code}": 4.4 * (15.5 - code) for code in (0, 8, 16, 24, 31)}
    assert characterise.trim_fit(run) == pytest.approx((4.4, 15.5))
    with pytest.raises(CharacteriseError, match="does not fall"):
        characterise.trim_fit({name: -value for name, value in run.items()})


# CLOCK PATH TABLE AND DECK OUTPUT
def clock_path_file(tmp_path, comment=True, rows=128, bad_row=None):
    lines = ["# clock path of a test"] if comment else []
    lines.append("code,half,delay_ps")
    table = [f"{code},{half},{100 + 2 * code + 40 * half}" for half in (0, 1) for code in range(64)][:rows]
    if bad_row is not None:
        table[bad_row] = "7,0,fast"
    path = tmp_path / "clock_path.csv"
    path.write_text("\n".join(lines + table) + "\n")
    return path


def test_clock_path_table_reads_both_halves(tmp_path):
    table, run = characterise.clock_path_table(clock_path_file(tmp_path))
    assert table.shape == (2, 64) and run == "clock path of a test"
    assert table[0, 0] == 100 and table[0, 63] == 226 and table[1, 10] == 160


@pytest.mark.parametrize("change, message", [({"comment": False}, "'#' line"), ({"rows": 127}, "128 rows"),
                                             ({"bad_row": 7}, "bad row")])
def test_clock_path_table_rejects_bad_files(tmp_path, change, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.clock_path_table(clock_path_file(tmp_path, **change))
    with pytest.raises(CharacteriseError, match="missing"):
        characterise.clock_path_table(tmp_path / "absent.csv")


def test_echoed_figures_and_empty_log():
    log = "Circuit: x\naperture = 6.58e-12\nnote = text\nclock_to_q_rise = 1.4e-11\n"
    assert characterise.echoed(log, "deck") == {"aperture": 6.58e-12, "clock_to_q_rise": 1.4e-11}
    with pytest.raises(CharacteriseError, match="no figures"):
        characterise.echoed("Circuit: x\nError: no such vector\n", "deck")
