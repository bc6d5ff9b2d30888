"""The drift check of a bias net over the last cycles of a run."""
import numpy as np
import pytest

from moiety import pa


class Record:
    """A run with one node, sampled at 40 points a cycle over 30 cycles."""

    def __init__(self, wave):
        self.time = np.arange(0, 30 / pa.F0, 1 / (40 * pa.F0))
        self.waves = {"v(g)": wave(self.time)}

    def __getitem__(self, name):
        return self.waves[name]


def settled(t):
    return 0.7 + 0.05 * np.sin(2 * np.pi * pa.F0 * t)


def test_settled_net_passes_with_its_mean():
    means = pa.check_drift(Record(settled), {"g": "g"}, "test")
    assert means["g"] == pytest.approx(0.7, abs=1e-4)


def test_net_still_moving_fails():
    # 1 mV a nanosecond: about 2 mV across the 4.1 ns window, 0.29% of 0.7 V
    record = Record(lambda t: settled(t) + 1e6 * t)
    with pytest.raises(pa.BiasError, match="drifts"):
        pa.check_drift(record, {"g": "g"}, "test")


def test_slow_drift_under_the_limit_passes():
    # 0.1 mV a nanosecond: about 0.2 mV across the window, under 0.1% of 0.7 V
    pa.check_drift(Record(lambda t: settled(t) + 1e5 * t), {"g": "g"}, "test")


def test_grounded_net_cannot_be_judged():
    with pytest.raises(pa.BiasError, match="no drift"):
        pa.check_drift(Record(lambda t: 0 * t), {"g": "g"}, "test")
