import numpy as np
import pytest

from measure import MeasureError
from prbs import prbs7, prbs15


def states(bits, order):
    cyclic = np.concatenate((bits, bits[:order - 1])).astype(int)
    weights = 2 ** np.arange(order - 1, -1, -1)
    return np.array([int(np.dot(cyclic[k:k + order], weights)) for k in range(len(bits))])


# FIRST BITS

def test_prbs7_first_bits_from_all_ones():
    # b[n] = b[n-7] ^ b[n-6] with b[-7..-1] = 1: b0..b5 = 0, b6 = b0 ^ b[-1] = 1, b7..b11 = 0,
    # b12 = b6 ^ b5 = 1, b13 = b7 ^ b6 = 1, and so on
    expected = "0000001000001100001010001111"
    assert "".join(str(bit) for bit in prbs7(len(expected))) == expected


def test_prbs15_first_bits_from_all_ones():
    # b[n] = b[n-15] ^ b[n-14]: fourteen zeros, b14 = 1, thirteen zeros, b28 = b13 ^ b14 = 1, b29 = b14 ^ b15 = 1
    expected = "0" * 14 + "1" + "0" * 13 + "11"
    assert "".join(str(bit) for bit in prbs15(len(expected))) == expected


def test_seed_holds_the_last_seven_bits_oldest_first():
    reference = prbs7(40)
    seed = int("".join(str(bit) for bit in reference[:7]), 2)
    assert np.array_equal(prbs7(33, seed=seed), reference[7:])


def test_output_type():
    bits = prbs7(10)
    assert bits.dtype == np.uint8
    assert set(np.unique(prbs15(100))) == {0, 1}
    assert len(prbs7(0)) == 0


# PERIOD AND STATES

def test_prbs7_period_and_states():
    bits = prbs7(3 * 127 + 5)
    assert np.array_equal(bits[127:254], bits[:127])
    assert np.array_equal(bits[254:], bits[:len(bits) - 254])
    window_states = states(bits[:127], 7)
    assert sorted(window_states) == list(range(1, 128))
    assert np.count_nonzero(bits[:127]) == 64


def test_prbs7_every_seed_gives_a_shift_of_one_sequence():
    reference = "".join(str(bit) for bit in prbs7(254))
    for seed in range(1, 128):
        assert "".join(str(bit) for bit in prbs7(127, seed=seed)) in reference


def test_prbs15_period_and_states():
    bits = prbs15(32767 + 100)
    assert np.array_equal(bits[32767:], bits[:100])
    window_states = states(bits[:32767], 15)
    assert len(np.unique(window_states)) == 32767
    assert window_states.min() == 1
    assert np.count_nonzero(bits[:32767]) == 16384


# BAD INPUT

@pytest.mark.parametrize("seed", [0, 128, -1, 1.5])
def test_prbs7_bad_seed(seed):
    with pytest.raises(MeasureError, match="seed"):
        prbs7(10, seed=seed)


@pytest.mark.parametrize("seed", [0, 0x8000])
def test_prbs15_bad_seed(seed):
    with pytest.raises(MeasureError, match="seed"):
        prbs15(10, seed=seed)


def test_negative_count():
    with pytest.raises(MeasureError, match="count"):
        prbs7(-1)
