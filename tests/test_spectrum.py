"""Phasors and powers of synthetic sines with known answers."""
import numpy as np
import pytest

from moiety.spectrum import dbm, tone, watts_from_dbm, window

F0 = 2.44e9


def record(wave, periods=23.37, start=1.3e-9, per_period=300):
    """An uneven time grid, like a simulator's, that starts and ends mid-period."""
    rng = np.random.default_rng(1)
    n = int(periods * per_period)
    steps = rng.uniform(0.5, 1.5, n)
    t = start + np.concatenate([[0], np.cumsum(steps)]) * (periods / F0) / steps.sum()
    return t, wave(2 * np.pi * F0 * t)


def power_dbm(amplitude, r=50.0):
    t, v = record(lambda wt: amplitude * np.sin(wt))
    return dbm(abs(tone(t, v, F0)) ** 2 / (2 * r))


def test_sine_power_and_twice_the_amplitude():
    p = power_dbm(0.5)
    assert p == pytest.approx(3.979, abs=0.1)
    assert power_dbm(1.0) - p == pytest.approx(6.02, abs=0.05)


def test_phase_is_referred_to_time_zero():
    t, v_sin = record(lambda wt: np.sin(wt))
    _, v_cos = record(lambda wt: np.cos(wt))
    assert np.degrees(np.angle(tone(t, v_cos, F0))) == pytest.approx(0, abs=0.5)
    assert np.degrees(np.angle(tone(t, v_sin, F0))) == pytest.approx(-90, abs=0.5)


def test_second_harmonic_and_dc():
    t, v = record(lambda wt: 0.2 + 0.5 * np.cos(wt) + 0.1 * np.cos(2 * wt + np.radians(30)))
    h2 = tone(t, v, F0, harmonic=2)
    assert abs(h2) == pytest.approx(0.1, rel=2e-3)
    assert np.degrees(np.angle(h2)) == pytest.approx(30, abs=0.5)
    assert abs(tone(t, v, F0)) == pytest.approx(0.5, rel=2e-3)
    assert tone(t, v, F0, harmonic=0) == pytest.approx(0.2, abs=1e-4)


@pytest.mark.parametrize("spread", [0.0, 0.5])
def test_power_at_20_points_a_period(spread):
    print(f"sine power at 20 points a period, steps spread by {spread}")
    rng = np.random.default_rng(5)
    for _ in range(50):
        steps = 1 + spread * rng.uniform(-1, 1, 400)
        t = rng.uniform(0, 1 / F0) + np.concatenate([[0], np.cumsum(steps)]) / (20 * F0)
        v = 0.1 + 1.3 * np.cos(2 * np.pi * F0 * t + rng.uniform(0, 2 * np.pi))
        assert 20 * np.log10(abs(tone(t, v, F0)) / 1.3) == pytest.approx(0, abs=0.01)
        assert tone(t, v, F0, harmonic=0) == pytest.approx(0.1, abs=1e-4)


def test_window_takes_the_last_whole_periods():
    t, v = record(np.cos)
    t_w, v_w = window(t, v, F0, cycles=4)
    assert t_w.size == 4 * 128
    np.testing.assert_allclose(np.diff(t_w), 1 / (128 * F0), rtol=1e-6)
    assert t_w[-1] + 1 / (128 * F0) == pytest.approx(t[-1], rel=1e-12)


def test_window_rejects_bad_records():
    t, v = record(np.cos, periods=5)
    with pytest.raises(ValueError, match="shorter"):
        window(t, v, F0, cycles=10)
    with pytest.raises(ValueError, match="increasing"):
        window(t[::-1], v, F0, cycles=2)
    t_dup = t.copy()
    t_dup[10] = t_dup[9]
    with pytest.raises(ValueError, match="increasing"):
        window(t_dup, v, F0, cycles=2)
    with pytest.raises(ValueError, match="equal length"):
        window(t[:-1], v, F0, cycles=2)


def test_dbm():
    assert dbm(1e-3) == pytest.approx(0)
    assert dbm(2.5e-3) == pytest.approx(3.979, abs=1e-3)
    assert watts_from_dbm(dbm(0.0123)) == pytest.approx(0.0123)
    for bad in (0, -1e-3):
        with pytest.raises(ValueError):
            dbm(bad)
