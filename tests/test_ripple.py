"""Peak-to-peak RF on a bias net over the measured cycles."""
import numpy as np
import pytest

from moiety import pa


def test_sine_on_a_level_gives_twice_its_amplitude():
    print("3 mV sine on 0.8 V, 64 points a cycle")
    t = np.arange(0, 20 / pa.F0, 1 / (64 * pa.F0))
    v = 0.8 + 3e-3 * np.sin(2 * np.pi * pa.F0 * t + 0.3)
    assert pa.ripple_mv(t, v) == pytest.approx(6.0, abs=0.02)


def test_only_the_last_cycles_count():
    print("a 50 mV burst before the window is left out")
    t = np.arange(0, 30 / pa.F0, 1 / (64 * pa.F0))
    v = 1e-3 * np.sin(2 * np.pi * pa.F0 * t) + np.where(t < 10 / pa.F0, 25e-3, 0.0)
    assert pa.ripple_mv(t, v) == pytest.approx(2.0, abs=0.01)


def test_short_or_garbled_records_fail():
    print("a record shorter than the window and one that runs backwards")
    t = np.arange(0, 5 / pa.F0, 1 / (64 * pa.F0))
    with pytest.raises(ValueError):
        pa.ripple_mv(t, np.sin(2 * np.pi * pa.F0 * t))
    t = np.arange(0, 20 / pa.F0, 1 / (64 * pa.F0))[::-1]
    with pytest.raises(ValueError):
        pa.ripple_mv(t, np.sin(2 * np.pi * pa.F0 * t))
