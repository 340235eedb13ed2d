import numpy as np
import pytest

from lugvane.prbs import prbs7

# first 64 bits of PRBS7 from the all-ones state
KNOWN_PREFIX = "1111111000000100000110000101000111100100010110011101010011111010"


def longest_run(bits, value):
    longest = current = 0
    for bit in bits:
        current = current + 1 if bit == value else 0
        longest = max(longest, current)
    return longest


def test_known_prefix():
    bits = prbs7(64)
    assert "".join(str(bit) for bit in bits) == KNOWN_PREFIX


def test_period_is_127():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    for shift in range(1, 127):
        assert not np.array_equal(bits[:127], bits[shift:shift + 127])


def test_balance_and_runs():
    period = prbs7(127)
    assert period.sum() == 64
    # runs wrap round the period
    doubled = np.concatenate((period, period))
    assert longest_run(doubled, 1) == 7
    assert longest_run(doubled, 0) == 6


def test_seed_is_shifted_out_first():
    bits = prbs7(7, seed=0b1010011)
    assert list(bits) == [1, 0, 1, 0, 0, 1, 1]
    # any seed lands on the same sequence, only shifted
    full = "".join(str(bit) for bit in prbs7(254))
    other = "".join(str(bit) for bit in prbs7(127, seed=0b1010011))
    assert other in full


def test_zero_count():
    assert prbs7(0).size == 0


@pytest.mark.parametrize("seed", [0, 0x80, -1, 1.5, "7f", None])
def test_bad_seed_fails(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed=seed)


@pytest.mark.parametrize("count", [-1, 2.5, "10", None])
def test_bad_count_fails(count):
    with pytest.raises(ValueError):
        prbs7(count)
