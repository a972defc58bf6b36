import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import SliceModel, load_parameters  # noqa: E402

PARAMETERS = load_parameters("typical")
CYCLES = 240


def settings(delay=30, trim=16, hyst=1, slew=1):
    return {"trim": np.full(17, trim), "hyst": np.full(17, hyst), "hyst_en": np.ones(17, dtype=int),
            "tx_idle": np.zeros(17, dtype=int), "tx_en": np.ones(17, dtype=int), "slew": np.full(17, slew),
            "delay": np.full(16, delay), "half": np.zeros(16, dtype=int)}


def as_lists(controls):
    return {name: [int(value) for value in array] for name, array in controls.items()}


def traffic(seed=4):
    data = np.random.default_rng(seed).integers(0, 256, (CYCLES, 17))
    data[:, 16] = 0x55
    return data


def run(uncached, changes):
    """Outputs and latch states of a model fed the same traffic, with changes applied before given cycles. Lists of
    integers can't be keyed, so the uncached model prepares its controls afresh every call."""
    model = SliceModel(PARAMETERS, seed=9)
    controls = settings()
    outputs = []
    for cycle, tx in enumerate(traffic()):
        if cycle in changes:
            controls = changes[cycle](model, controls)
        given = as_lists(controls) if uncached else controls
        outputs.append(np.concatenate([model.step(bytes(tx.astype(np.uint8)), given), model.latch_state]))
        if cycle % 7 == 0:
            outputs.append(model.cal_out(given))
    return np.concatenate(outputs)


def in_place_delay(model, controls):
    controls["delay"][5] = 0  # the same array, changed in place
    return controls


def new_trim(model, controls):
    return {**controls, "trim": np.full(17, 31)}


def new_offset(model, controls):
    model.offset_mv[3] += 80.0
    return controls


def new_scale(model, controls):
    model.hysteresis_scale = 3.0
    return controls


def idle_lanes(model, controls):
    return {**controls, "tx_idle": np.array([1, 0] * 8 + [0])}


CHANGES = {40: in_place_delay, 80: new_trim, 120: new_offset, 150: new_scale, 190: idle_lanes}


def test_kept_controls_give_the_same_bits_as_controls_prepared_every_call():
    cached = run(False, CHANGES)
    uncached = run(True, CHANGES)
    assert cached.shape == uncached.shape
    assert np.array_equal(cached, uncached)


def test_every_change_reaches_the_bits():
    # each change alone moves the output from the unchanged run, so a stale cache could not pass the test above
    unchanged = run(False, {})
    for cycle, change in CHANGES.items():
        assert not np.array_equal(run(False, {cycle: change}), unchanged), change.__name__


def test_controls_are_kept_between_calls():
    model = SliceModel(PARAMETERS, seed=9)
    controls = settings()
    model.step(bytes(17), controls)
    kept = model._settings
    model.step(bytes(17), controls)
    assert model._settings is kept
    controls["trim"][0] = 20
    model.step(bytes(17), controls)
    assert model._settings is not kept


def test_bytes_and_integers_are_the_same_traffic():
    one, other = SliceModel(PARAMETERS, seed=2), SliceModel(PARAMETERS, seed=2)
    for tx in traffic(6):
        assert np.array_equal(one.step(bytes(tx.astype(np.uint8)), settings()), other.step(list(tx), settings()))
