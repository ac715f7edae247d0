import numpy as np
import pytest

from model.prbs import prbs7, prbs15


def windows(bits, order):
    """Each run of order bits as an integer."""
    return {int("".join(map(str, bits[index:index + order])), 2) for index in range(bits.size - order + 1)}


@pytest.mark.parametrize("generator, order, tap, period", [(prbs7, 7, 6, 127), (prbs15, 15, 14, 32_767)])
def test_polynomial_and_period(generator, order, tap, period):
    bits = generator(2 * period + order)
    assert np.all(bits[order:] == bits[order - tap:-tap] ^ bits[:-order])
    assert np.array_equal(bits[:period], bits[period:2 * period])
    assert windows(bits[:period + order - 1], order) == set(range(1, 2 ** order))


def test_prbs15_has_no_shorter_period():
    # 32,767 is 7 x 31 x 151, so a shorter period would divide it by one of these.
    bits = prbs15(2 * 32_767)
    for factor in (7, 31, 151):
        shift = 32_767 // factor
        assert not np.array_equal(bits[:32_767], bits[shift:shift + 32_767])


def test_prbs15_from_all_ones():
    # The first 14 bits are 0 while the ones of the seed fill both taps, and the 15th is 1.
    assert prbs15(16).tolist() == [0] * 14 + [1, 0]


@pytest.mark.parametrize("generator", [prbs7, prbs15])
def test_zero_seed_fails(generator):
    with pytest.raises(ValueError):
        generator(10, seed=0)


def test_seeds_start_the_sequence_at_different_places():
    assert not np.array_equal(prbs15(64, seed=1), prbs15(64, seed=2))
