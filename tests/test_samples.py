"""Mismatch sample statistics on sets with known answers."""
import math

import pytest

from moiety import samples


def test_spread_of_five_samples():
    print("samples: 1 to 5, sample sigma sqrt(2.5)")
    figures = samples.spread([3.0, 1.0, 5.0, 2.0, 4.0])
    assert figures["count"] == 5
    assert figures["mean"] == pytest.approx(3.0)
    assert figures["sigma"] == pytest.approx(math.sqrt(2.5))
    assert (figures["least"], figures["largest"]) == (1.0, 5.0)


def test_three_sigma_goes_towards_the_bound_either_order():
    print("samples: mean 3, sigma sqrt(2.5), in both orders")
    for values in ([1.0, 2.0, 3.0, 4.0, 5.0], [5.0, 4.0, 3.0, 2.0, 1.0]):
        assert samples.three_sigma(values, "min") == pytest.approx(3 - 3 * math.sqrt(2.5))
        assert samples.three_sigma(values, "max") == pytest.approx(3 + 3 * math.sqrt(2.5))


def test_three_sigma_matches_a_signoff_row():
    print("samples: the ten PAE figures whose row signoff gave as 8.026215")
    pae = [8.432, 8.582, 8.324, 8.499, 8.426, 8.416, 8.316, 8.438, 8.398, 8.122]
    assert samples.three_sigma(pae, "min") == pytest.approx(8.026215, abs=1e-6)


def test_meets_each_bound():
    assert samples.meets(1.49, "max", 1.5)
    assert not samples.meets(1.51, "max", 1.5)
    assert samples.meets(10.1, "min", 10)
    assert not samples.meets(9.9, "min", 10)


@pytest.mark.parametrize("values", [[], [8.1], [8.1, float("nan")], [8.1, None], ["8.1", "x"], [[8.1, 8.2]]])
def test_spread_rejects_missing_or_garbled_samples(values):
    with pytest.raises(ValueError):
        samples.spread(values)


def test_unknown_bound_fails():
    with pytest.raises(ValueError):
        samples.three_sigma([1.0, 2.0], "mean")
    with pytest.raises(ValueError):
        samples.meets(1.0, "least", 2.0)
