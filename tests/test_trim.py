import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import preamp_dc
from measure import MeasureError
from spice import BenchError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import load_parameters, trim  # noqa: E402
from model.parameters import ParameterError  # noqa: E402

VDD = 0.7
DEVICES = 12  # an input device, a comparison device, then the two switches of each weight


def ideal_fit(**changes):
    """A 5 mV step with no mismatch of its own: the threshold is 77.5 - 5 c mV, so the nominal keeps code 16, and
    every midpoint lies half a step above the threshold."""
    cal = np.zeros(DEVICES)
    cal[0], cal[1] = 1.0, 0.2
    mid = np.tile(cal, (4, 1))
    mid[:, 1] = [0.25, 0.26, 0.27, 0.28]
    values = dict(trim_devices=np.arange(2, DEVICES).reshape(5, 2), trim_weight_mv=5.0 * 2.0 ** np.arange(5),
                  trim_weight_sensitivity=np.zeros((5, 2)), cal_sensitivity=cal, mid_sensitivity=mid,
                  cal_code0_mv=77.5, mid_minus_cal_mv=np.full((4, 32), 2.5))
    values.update(changes)
    return SimpleNamespace(**values)


def shifts(**devices):
    x = np.zeros(DEVICES)
    for name, value in devices.items():
        x[int(name[1:])] = value
    return x


# TRIMMED PRE-AMPLIFIER
def test_nominal_keeps_the_code_below_zero():
    result = trim.trimmed(ideal_fit(), shifts())
    assert result.code == 16 and result.failure is None
    assert result.cal_mv[15] == pytest.approx(2.5) and result.cal_mv[16] == pytest.approx(-2.5)
    assert result.mid_mv == pytest.approx([0.0] * 4)


def test_an_offset_keeps_the_code_that_leaves_it_just_below_zero():
    up = trim.trimmed(ideal_fit(), shifts(x0=12.4))
    assert up.code == 18
    assert up.cal_mv[18] == pytest.approx(-0.1)
    assert up.mid_mv == pytest.approx([2.4] * 4)
    down = trim.trimmed(ideal_fit(), shifts(x0=-12.4))
    assert down.code == 14
    assert down.cal_mv[14] == pytest.approx(-4.9)
    assert down.mid_mv == pytest.approx([-2.4] * 4)


def test_mode_difference_follows_each_hysteresis_code():
    result = trim.trimmed(ideal_fit(), shifts(x0=12.4, x1=10.0))
    assert result.code == 19
    assert result.cal_mv[19] == pytest.approx(-3.1)
    assert result.mid_mv == pytest.approx([-0.1, 0.0, 0.1, 0.2])


def test_the_midpoint_offset_is_taken_at_the_kept_code():
    table = np.full((4, 32), 2.5)
    table[:, 18] = [1.0, 2.0, 3.0, 4.0]
    result = trim.trimmed(ideal_fit(mid_minus_cal_mv=table), shifts(x0=12.4))
    assert result.mid_mv == pytest.approx([0.9, 1.9, 2.9, 3.9])


def test_weight_sensitivity_moves_only_the_codes_with_that_weight():
    sensitivity = np.zeros((5, 2))
    sensitivity[3, 0] = 0.05  # the 8-unit weight grows 0.05 mV a mV of its first switch's shift
    result = trim.trimmed(ideal_fit(trim_weight_sensitivity=sensitivity), shifts(x8=10.0))
    expected = 77.5 - 5.0 * np.arange(32) - 0.5 * ((np.arange(32) >> 3) & 1)
    assert result.cal_mv == pytest.approx(expected)


def test_a_switch_seen_at_code_16_is_not_counted_twice():
    # the 16-unit weight's second switch is on from code 16 up and moves the threshold by 0.01 mV a mV there
    cal = ideal_fit().cal_sensitivity.copy()
    cal[11] = 0.01
    sensitivity = np.zeros((5, 2))
    sensitivity[4, 1] = -0.01
    result = trim.trimmed(ideal_fit(cal_sensitivity=cal, trim_weight_sensitivity=sensitivity), shifts(x11=10.0))
    assert result.cal_mv[15] == pytest.approx(2.5)
    assert result.cal_mv[16] == pytest.approx(-2.4)
    assert result.cal_mv[0] == pytest.approx(77.5)


def test_calibration_failures_at_either_end():
    high = trim.trimmed(ideal_fit(), shifts(x0=-80.0))
    assert (high.code, high.failure) == (0, "high at code 0")
    never = trim.trimmed(ideal_fit(), shifts(x0=80.0))
    assert (never.code, never.failure) == (31, "never high")


@pytest.mark.parametrize("bad", [np.zeros(DEVICES - 1), np.full(DEVICES, np.nan), np.zeros((2, DEVICES)), "x"])
def test_garbled_shifts_fail(bad):
    with pytest.raises(trim.TrimError):
        trim.trimmed(ideal_fit(), bad)


@pytest.mark.parametrize("change", [
    {"mid_sensitivity": np.zeros((4, DEVICES - 1))},
    {"trim_devices": np.arange(3, DEVICES + 1).reshape(5, 2)},
    {"trim_devices": np.arange(2, DEVICES).reshape(5, 2) + 0.5},
    {"trim_weight_mv": np.array([5.0, 10.0, np.nan, 40.0, 80.0])},
    {"trim_weight_sensitivity": np.zeros((5, 3))},
    {"mid_minus_cal_mv": np.full(4, 2.5)},
    {"cal_code0_mv": None},
])
def test_garbled_fit_fails(change):
    with pytest.raises(trim.TrimError):
        trim.trimmed(ideal_fit(**change), shifts())


def test_a_file_without_the_trim_group_cannot_trim():
    with pytest.raises(trim.TrimError):
        trim.trimmed(load_parameters("typical"), np.zeros(80))


def test_worst_midpoint_in_either_order():
    # the first leaves 2.4 mV at every hysteresis code, the second -0.1 to 0.2 mV, the third -2.4 mV
    vectors = {"a": shifts(x0=12.4), "b": shifts(x0=12.4, x1=10.0), "c": shifts(x0=-12.3)}
    assert trim.trimmed(ideal_fit(), vectors["c"]).mid_mv == pytest.approx([-2.3] * 4)
    for order in (["a", "b", "c"], ["c", "b", "a"]):
        key, hyst, value = trim.worst_midpoint(ideal_fit(), {key: vectors[key] for key in order})
        assert (key, hyst) == ("a", 0) and value == pytest.approx(2.4)
    for order in (["b", "c"], ["c", "b"]):
        assert trim.worst_midpoint(ideal_fit(), {key: vectors[key] for key in order})[0] == "c"
    with pytest.raises(trim.TrimError):
        trim.worst_midpoint(ideal_fit(), {})


# NETLIST
NETLIST = """.subckt rx_preamp a b trim0 trim1 trim2 trim3 trim4 vdd vss
Nt0n trimb0 trim0 vss vss nmos_slvt l=20n nfin=1
N1 a inp s1 vss nmos_slvt l=20n nfin=8
""" + "".join(f"""Nu{bit}a ua{bit} trim{bit} vdd vdd pmos_slvt l=20n nfin={1 << bit}
Ru{bit}a ua{bit} a {{{500 >> bit}k*res_scale}}
Nu{bit}b ub{bit} trimb{bit} vdd vdd pmos_slvt l=20n nfin={1 << bit}
Ru{bit}b ub{bit} b {{{500 >> bit}k*res_scale}}
""" for bit in range(5)) + """Noutpn outp op vss vss nmos_slvt l=20n nfin=3
Nfpn outp fb fp vss nmos_slvt l=20n nfin=1
Nfp0n fp hyst0 fp0 vss nmos_slvt l=20n nfin=1
.ends rx_preamp
"""


def test_switches_of_each_weight_are_found_in_netlist_order():
    body = preamp_dc.preamp_subcircuit(NETLIST)
    names = preamp_dc.device_names(body)
    switches = trim.switch_devices(body, names)
    assert [[names[index] for index in row] for row in switches] == [[f"Nu{bit}a", f"Nu{bit}b"] for bit in range(5)]
    assert [names[index] for index in trim.on_hysteresis_path(body, names)] == ["Noutpn", "Nfpn"]


def test_the_nominal_trip_points_are_those_of_the_fit_code():
    trips = np.zeros((4, 5, 2))
    trips[2, 0] = (0.0373, -0.0420)
    trips[2, 1] = (0.0300, -0.0500)
    nominal = trim.Nominal(thresholds=np.zeros(32), walked=(16, 8, 12, 20, 24), trips=trips, decks=(), cpu_s=0.0)
    assert nominal.walked[0] == trim.FIT_CODE
    assert nominal.trip_points(2) == pytest.approx([0.0373, -0.0420])


def test_midpoints_between_the_walked_hysteresis_codes_lie_on_their_line():
    assert trim.WALKED_HYST == (0, 3)
    assert trim.midpoint_sensitivities([0.20, 0.14], 0.5) == pytest.approx([0.20, 0.18, 0.16, 0.14])
    assert trim.midpoint_sensitivities([0.14, 0.20], 0.5) == pytest.approx([0.14, 0.16, 0.18, 0.20])
    # a walk that did not get through takes the calibration sensitivity at its end
    assert trim.midpoint_sensitivities([np.nan, 0.20], 0.5) == pytest.approx([0.5, 0.4, 0.3, 0.2])
    with pytest.raises(trim.TrimError):
        trim.midpoint_sensitivities([0.2, 0.18, 0.16], 0.5)


def test_a_weight_without_its_switches_fails():
    body = preamp_dc.preamp_subcircuit(NETLIST.replace("Nu3b ub3 trimb3", "Nu3b ub3 other"))
    with pytest.raises(trim.TrimError):
        trim.switch_devices(body, preamp_dc.device_names(body))


def test_weights_come_from_pairs_centred_on_zero():
    thresholds = 0.0771 - 0.0048 * np.arange(32)
    assert trim.centred_pair(thresholds, 0) == (16, 17)
    assert trim.centred_pair(thresholds, 3) == (16, 24)
    assert trim.centred_pair(thresholds, 4) == (8, 24)
    assert trim.centred_pair(-thresholds[::-1], 4) == (7, 23)


# DC SWEEPS
def stepped_table(values, extra=None):
    """A threshold deck's sweep holding each code's value on its settled points and moving on its ramp."""
    points = []
    for index, value in enumerate(values):
        before = values[index - 1] if index else value
        for point in range(preamp_dc.CODE_POINTS):
            share = min(point / preamp_dc.CODE_RAMP, 1.0) if index else 1.0
            points.append(before + (value - before) * share)
    return np.array(points)


def test_thresholds_are_read_where_each_code_has_settled():
    values = 0.07 - 0.005 * np.arange(32)
    found = preamp_dc.thresholds(stepped_table(values), np.full(32 * preamp_dc.CODE_POINTS, VDD / 2), 32, VDD)
    assert found == pytest.approx(values)


def test_a_servo_that_lets_cal_out_go_fails():
    cal_out = np.full(32 * preamp_dc.CODE_POINTS, VDD / 2)
    cal_out[5 * preamp_dc.CODE_POINTS + preamp_dc.CODE_POINTS - 1] = VDD
    with pytest.raises(MeasureError):
        preamp_dc.thresholds(np.zeros_like(cal_out), cal_out, 32, VDD)
    with pytest.raises(MeasureError):
        preamp_dc.thresholds(np.zeros(100), np.full(100, VDD / 2), 32, VDD)


def s_curve(middle, height, span=0.06, step=0.002, slope=0.5, width=0.01):
    """Input against a - b, middle - slope t + height tanh(t / width): falling on both stable branches and rising
    between the trips. Returns the walk and the trips' half separation."""
    target = np.arange(-span, span + step / 2, step)
    turn = width * np.arccosh(np.sqrt(height / (slope * width)))
    half = height * np.tanh(turn / width) - slope * turn
    return target, middle - slope * target + height * np.tanh(target / width), half


@pytest.mark.parametrize("middle, height", [(-0.0024, 0.05), (0.0031, 0.03)])
def test_trips_are_the_extremes_of_the_walk(middle, height):
    target, diff, half = s_curve(middle, height)
    assert half == pytest.approx(0.038343 if height == 0.05 else 0.020, abs=0.003)
    for order in (slice(None), slice(None, None, -1)):
        up, down = preamp_dc.fold_trips(target[order], diff[order])
        assert up == pytest.approx(middle + half, abs=2e-6)
        assert down == pytest.approx(middle - half, abs=2e-6)


def test_a_third_branch_between_the_trips_is_passed_over():
    target, diff, half = s_curve(0.002, 0.05)
    bump = 0.03 * np.exp(-(target / 0.004) ** 2)  # a local maximum and minimum inside the middle
    up, down = preamp_dc.fold_trips(target, diff + bump)
    assert np.count_nonzero(np.diff(np.sign(np.diff(diff + bump)))) > 2
    assert up == pytest.approx(0.002 + half, abs=2e-6)
    assert down == pytest.approx(0.002 - half, abs=2e-6)


def test_the_ends_of_a_wide_walk_are_no_trip_points():
    # a walk so wide that its far ends stand beyond both trips, as on the transistors at 100 mV of a - b
    target, diff, half = s_curve(0.001, 0.03, span=0.1, slope=0.6)
    assert diff[0] > 0.001 + half and diff[-1] < 0.001 - half
    for order in (slice(None), slice(None, None, -1)):
        up, down = preamp_dc.fold_trips(target[order], diff[order])
        assert up == pytest.approx(0.001 + half, abs=2e-6)
        assert down == pytest.approx(0.001 - half, abs=2e-6)


def test_a_walk_without_hysteresis_fails():
    target = np.linspace(-0.06, 0.06, 61)
    with pytest.raises(MeasureError):
        preamp_dc.fold_trips(target, -0.5 * target)
    with pytest.raises(MeasureError):
        preamp_dc.fold_trips(target, -0.5 * target + 0.003 * np.sin(target * 400))
    target, diff, _ = s_curve(0.0, 0.05)
    with pytest.raises(MeasureError):
        preamp_dc.fold_trips(target, -diff)


def test_a_trip_at_the_end_of_the_span_fails():
    target, diff, _ = s_curve(0.0, 0.05)
    keep = target < 0.017
    with pytest.raises(MeasureError):
        preamp_dc.fold_trips(target[keep], diff[keep])


def test_garbled_walks_fail():
    target, diff, _ = s_curve(0.0, 0.05)
    with pytest.raises(MeasureError):
        preamp_dc.fold_trips(target[:-1], diff)
    broken = diff.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        preamp_dc.fold_trips(target, broken)
    with pytest.raises(MeasureError):
        preamp_dc.fold_trips(np.zeros_like(target), diff)


def control_corners(lines, name):
    line = next(line for line in lines if line.startswith(f"B{name} "))
    corners = [float(value) for value in line.split("pwl(v(step),")[1].rstrip(")").split(",")]
    return corners[0::2], corners[1::2]


def write_walk(path, settings, step, trips, stop_in=None):
    """A fold deck's result: each setting's control hold, then the s-curve walk of its (middle, height). With
    stop_in the file ends a third of the way into that setting's walk, as a deck that stopped there leaves it."""
    rows = [" v-sweep diff v(target) v(outp)"]
    point = 0
    for index, setting in enumerate(settings):
        # the front end's gain of about 5 on the branches, as on the transistors
        target, diff, _ = s_curve(*trips[setting], span=preamp_dc.FOLD_SPAN, step=step, slope=0.2)
        if index % 2:
            target, diff = target[::-1], diff[::-1]
        walk = [(diff[0], target[0])] * preamp_dc.CODE_RAMP + list(zip(diff, target))
        if index == stop_in:
            walk = walk[:len(walk) // 3]
        for value, level in walk:
            rows.append(f" {point} {value:.9e} {level:.9e} 0.1")
            point += 1
        if index == stop_in:
            break
    path.write_text("\n".join(rows) + "\n")


TRIPS = {(16, 0): (0.001, 0.03), (16, 1): (-0.002, 0.04), (16, 2): (0.0005, 0.05), (16, 3): (0.0012, 0.06)}


def fake_decks(tmp_path, stops):
    """deck_of and run for walked_midpoints: run stops in the setting that stops names for its deck, or before
    writing anything for None."""
    ran, decks = [], {}

    def deck_of(settings, result, walk):
        decks[result] = (settings, walk)
        return result

    def run(deck_name, text, result):
        settings, walk = decks[text]
        ran.append(deck_name)
        if deck_name in stops:
            if stops[deck_name] is not None:
                write_walk(tmp_path / result, settings, walk[0], TRIPS, stop_in=stops[deck_name])
            raise BenchError(f"ngspice failed on {deck_name}")
        write_walk(tmp_path / result, settings, walk[0], TRIPS)

    return deck_of, run, ran


def test_a_stopped_walk_keeps_what_it_finished_and_retries_the_rest(tmp_path):
    # the first deck stops in the second setting, whose first retry stops too
    deck_of, run, ran = fake_decks(tmp_path, {"walk_part0.sp": 1, "walk_setting1_walk1.sp": None})
    found = preamp_dc.walked_midpoints(run, deck_of, list(TRIPS), "walk", tmp_path)
    assert found == pytest.approx([0.001, -0.002, 0.0005, 0.0012], abs=3e-6)
    assert ran == ["walk_part0.sp", "walk_setting1_walk1.sp", "walk_setting1_walk2.sp", "walk_part1.sp"]


def test_walked_trips_give_the_up_trip_first_and_the_down_trip_second(tmp_path):
    deck_of, run, ran = fake_decks(tmp_path, {"walk_part0.sp": 2})
    found = preamp_dc.walked_trips(run, deck_of, list(TRIPS), "walk", tmp_path)
    for (middle, height), (up, down) in zip(TRIPS.values(), found):
        half = s_curve(middle, height, slope=0.2)[2]
        assert half > 0.02
        assert up == pytest.approx(middle + half, abs=3e-6)
        assert down == pytest.approx(middle - half, abs=3e-6)


def test_a_walk_that_never_gets_through_is_nan(tmp_path):
    settings = list(TRIPS)[:2]
    stops = {"walk_part0.sp": None, "walk_part1.sp": None}
    stops.update({f"walk_setting{index}_walk{attempt}.sp": None for index in range(2) for attempt in (1, 2)})
    deck_of, run, ran = fake_decks(tmp_path, stops)
    found = preamp_dc.walked_midpoints(run, deck_of, settings, "walk", tmp_path)
    assert np.all(np.isnan(found))
    assert len(ran) == 6


def test_a_whole_deck_gives_every_setting(tmp_path):
    deck_of, run, ran = fake_decks(tmp_path, {})
    found = preamp_dc.walked_midpoints(run, deck_of, list(TRIPS), "walk", tmp_path)
    assert found == pytest.approx([0.001, -0.002, 0.0005, 0.0012], abs=3e-6)
    assert ran == ["walk_part0.sp"]


def test_the_offset_curve_is_a_parabola_through_the_walked_codes():
    codes = np.array(trim.OFFSET_CODES)
    offsets = 2.4 - 0.12 * (codes - 16) + 0.002 * (codes - 16) ** 2
    curve = trim.offset_curve(codes, offsets)
    assert curve[0] == pytest.approx(2.4 + 1.92 + 0.512)
    assert curve[31] == pytest.approx(2.4 - 1.8 + 0.45)
    offsets[1] = np.nan
    assert trim.offset_curve(codes, offsets) == pytest.approx(curve)
    assert trim.offset_curve([16], [2.5]) == pytest.approx(np.full(32, 2.5))
    with pytest.raises(trim.TrimError):
        trim.offset_curve(codes, np.full(len(codes), np.nan))


def test_controls_hold_each_setting_and_ramp_at_its_start():
    points, ramp = preamp_dc.CODE_POINTS, preamp_dc.CODE_RAMP
    lines = preamp_dc.stepped_controls([(16, 3), (7, 3), (23, 0)], points, VDD)
    assert not any(line.startswith("Vhyst0 ") for line in lines)
    assert "Vtrim3 trim3 0 0" in lines
    steps, levels = control_corners(lines, "trim4")
    settled = [0, points - 1, points + ramp, 2 * points - 1, 2 * points + ramp, 3 * points - 1]
    assert np.interp(settled, steps, levels) == pytest.approx([VDD, VDD, 0, 0, VDD, VDD])
    moving = [step for step, level in zip(steps, levels) if 0 < level < VDD]
    assert all(points < step < points + ramp or 2 * points < step < 2 * points + ramp for step in moving)
    steps, levels = control_corners(lines, "hyst1")
    assert np.interp([2 * points, 2 * points + ramp, 3 * points - 1], steps, levels) == pytest.approx([VDD, 0, 0])


def test_ramps_spend_most_points_where_the_switches_turn():
    points = preamp_dc.CODE_POINTS
    steps, levels = control_corners(preamp_dc.stepped_controls([(0, 3), (1, 3)], points, VDD), "trim0")
    share = np.interp(np.arange(points, points + preamp_dc.CODE_RAMP + 1), steps, levels) / VDD
    inside = np.count_nonzero((share >= 0.3) & (share <= 0.8))
    assert inside >= 0.75 * preamp_dc.CODE_RAMP
    assert np.all(np.diff(share) > 0)


def test_nodesets_come_from_node_voltages_only(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("bservo#branch = 4.85e-05\ncal_out = 3.500097e-01\nxpreamp.a = 3.07e-01\nvdd = 7.0e-01\n")
    assert preamp_dc.nodesets(path) == [".nodeset v(cal_out)=0.3500097", ".nodeset v(xpreamp.a)=0.307",
                                        ".nodeset v(vdd)=0.7"]
    path.write_text("bservo#branch = 4.85e-05\n")
    with pytest.raises(MeasureError):
        preamp_dc.nodesets(path)
    with pytest.raises(MeasureError):
        preamp_dc.nodesets(tmp_path / "missing.txt")


@pytest.mark.parametrize("text", ["", " v-sweep diff\n 0 1\n 1 2 3\n", " v-sweep diff\n 0 1\n 2 2\n",
                                  " v-sweep other\n 0 1\n 1 2\n", " v-sweep diff\n 0 nan\n 1 2\n"])
def test_garbled_sweeps_fail(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        preamp_dc.read_sweep(path, ["v-sweep", "diff"])


# PARAMETER FILE
def test_the_trim_group_loads_and_checks_its_sizes(tmp_path):
    fit = ideal_fit()
    # the committed file with its own typical trim group taken out, so the test's group stands alone
    source = re.sub(r"^\[typical\.trim\]\n(?:[^\[].*\n|\n)*", "", (ROOT / "model" / "parameters.toml").read_text(),
                    flags=re.MULTILINE)
    group = trim.group_fields(fit)
    lines = ["[typical.trim]", 'run = "hand-made, typical"'] + [f"{name} = {value}" for name, value in group.items()]
    path = tmp_path / "parameters.toml"
    path.write_text(source + "\n" + "\n".join(lines) + "\n")
    parameters = load_parameters("typical", path)
    assert parameters.trim_devices.dtype.kind == "i"
    assert trim.trimmed(parameters, shifts(x0=12.4)).code == 18
    path.write_text(source + "\n" + "\n".join(lines).replace("cal_sensitivity = [", "cal_sensitivity = [0.0, ") + "\n")
    with pytest.raises(ParameterError):
        load_parameters("typical", path)
    path.write_text(source + "\n" + "\n".join(line for line in lines if not line.startswith("cal_code0_mv")) + "\n")
    with pytest.raises(ParameterError):
        load_parameters("typical", path)


def test_balance_points_are_the_settled_a_minus_b_of_each_code(tmp_path):
    count = 3
    settled = [0.004, -0.011, 0.0]
    rows = [" v-sweep diff v(cal_out) abdiff"]
    for code in range(count):
        for point in range(preamp_dc.CODE_POINTS):
            # the control ramp passes other values before the servo settles on the code's last point
            value = settled[code] if point == preamp_dc.CODE_POINTS - 1 else 0.05
            rows.append(f" {code * preamp_dc.CODE_POINTS + point} 0.001 0.35 {value:.6e}")
    path = tmp_path / "thresholds.txt"
    path.write_text("\n".join(rows) + "\n")
    assert preamp_dc.balance_points(path, count) == pytest.approx(settled)
    with pytest.raises(MeasureError):
        preamp_dc.balance_points(path, count + 1)
    path.write_text("\n".join(row.rsplit(" ", 1)[0] for row in rows) + "\n")
    with pytest.raises(MeasureError):
        preamp_dc.balance_points(path, count)


# THE TRANSISTOR LANE'S PRE-AMPLIFIERS
def deck_fit(devices):
    """A fitted trim of devices transistors whose calibration threshold moves by 1 + k/10 mV a mV on transistor k,
    so that every transistor's shift shows in the offset with its own weight."""
    from model.lane import HYSTERESIS_CODES
    cal = 1.0 + np.arange(devices) / 10
    return SimpleNamespace(trim_devices=np.arange(5).reshape(5, 1), trim_weight_mv=5.0 * 2.0 ** np.arange(5),
                           trim_weight_sensitivity=np.zeros((5, 1)), cal_sensitivity=cal,
                           mid_sensitivity=np.tile(cal, (HYSTERESIS_CODES, 1)), cal_code0_mv=77.5,
                           mid_minus_cal_mv=np.full((HYSTERESIS_CODES, 32), 2.5), hysteresis_mv=np.full(4, 30.0),
                           routing_skew_ps=5.0)


def test_the_deck_shifts_are_the_offset_bench_s_draw_of_its_seed_in_mv():
    import offset
    from model.lane import DECK_SEED, deck_shifts_mv
    data, clock = deck_shifts_mv(60)
    drawn = offset.draw_shifts(DECK_SEED, 60)
    assert DECK_SEED in offset.SEEDS
    assert data == pytest.approx(drawn["data"] * 1e3, rel=1e-12)
    assert clock == pytest.approx(drawn["clock"] * 1e3, rel=1e-12)
    assert np.std(data) == pytest.approx(8.5, rel=0.25) and not np.allclose(data, clock)


@pytest.mark.parametrize("seed", [1, 2, 7])
def test_model_lanes_0_and_16_carry_the_deck_s_shifts_in_every_draw(seed):
    from model.budget import lane_draws
    from model.lane import CLOCK, DEVICE_SIGMA_MV, LANES, deck_shifts_mv, lane_trims, trim_curves
    devices = 60
    parameters = deck_fit(devices)
    data, clock = deck_shifts_mv(devices)
    offset, curve, mode = lane_trims(parameters, np.random.default_rng([seed, 0]))
    own = trim_curves(parameters, np.stack([data, clock]))
    assert [offset[0], offset[CLOCK]] == pytest.approx(own[0])
    assert curve[[0, CLOCK]] == pytest.approx(own[1]) and mode[[0, CLOCK]] == pytest.approx(own[2])

    # the other lanes keep the seed's own draws
    drawn = np.random.default_rng([seed, 0]).normal(0.0, DEVICE_SIGMA_MV, (LANES, devices))
    others = [lane for lane in range(LANES) if lane not in (0, CLOCK)]
    assert offset[others] == pytest.approx(trim_curves(parameters, drawn[others])[0])

    # the budget draws the same lanes
    budget_offset, routing, budget_curve, budget_mode = lane_draws(parameters, seed, trims=True)
    assert budget_offset == pytest.approx(offset) and budget_curve == pytest.approx(curve)
    assert routing[0] == 0.0


def test_the_bit_level_model_trims_lanes_0_and_16_on_the_deck_s_cells():
    import dataclasses
    from model import SliceModel
    from model.lane import CLOCK, deck_shifts_mv
    devices = 60
    fit = deck_fit(devices)
    fields = ("trim_devices", "trim_weight_mv", "trim_weight_sensitivity", "cal_sensitivity", "mid_sensitivity",
              "cal_code0_mv", "mid_minus_cal_mv")
    parameters = dataclasses.replace(load_parameters("typical"), **{name: getattr(fit, name) for name in fields})
    data, clock = deck_shifts_mv(devices)
    # each cell's offset is the sum of its shifts weighed by each transistor's sensitivity, whatever the seed
    for seed in (1, 5):
        model = SliceModel(parameters, seed=seed)
        assert model.offset_mv[0] == pytest.approx(data @ fit.cal_sensitivity)
        assert model.offset_mv[CLOCK] == pytest.approx(clock @ fit.cal_sensitivity)
        assert model.trim_curve_mv[0] == pytest.approx(77.5 - 5.0 * np.arange(32))
