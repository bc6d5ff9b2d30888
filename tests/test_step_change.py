"""Settling to a fixed level and current fall times, on synthetic signals."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from moiety.settle import fall_time, settle_near

F0 = 2.44e9
PERIOD = 1 / F0
ROOT = Path(__file__).resolve().parents[1]


def grid(start, stop, step=4e-12, seed=5):
    """An uneven time grid like a simulator's, no step above `step`."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.4, 1.0, int(1.5 * (stop - start) / step)) * step
    t = start + np.concatenate([[0], np.cumsum(steps)])
    return np.append(t[t < stop], stop)


def decay(t, t_step, before, after, tau, ripple=0.0):
    fall = np.where(t < t_step, 0.0, 1 - np.exp(-np.clip(t - t_step, 0, None) / tau))
    return before + (after - before) * fall + ripple * np.sin(2 * np.pi * F0 * t)


def ramp(t, t_start, duration, before, after, ripple=0.0):
    share = np.clip((t - t_start) / duration, 0, 1)
    return before + (after - before) * share + ripple * np.sin(2 * np.pi * F0 * t)


def test_off_gate_reaches_vss_in_closed_form():
    # A centred one-period average of the exponential is the exponential times sinh(x) / x.
    tau, before, tolerance = 8e-9, 0.6, 0.008
    t = grid(0, 120e-9)
    settled, final = settle_near(t, decay(t, 10e-9, before, 0.0, tau, ripple=0.1), PERIOD, 10e-9, 120e-9,
                                 0.0, tolerance)
    x = PERIOD / (2 * tau)
    print(f"settled in {1e9 * settled:.2f} ns, ending at {1e3 * final:.3f} mV")
    assert settled == pytest.approx(tau * np.log(before * np.sinh(x) / x / tolerance), rel=0.01)
    assert 34e-9 < settled < 35.5e-9
    assert abs(final) < 1e-4


def test_slower_decay_reaches_vss_later():
    t = grid(0, 200e-9)
    fast, _ = settle_near(t, decay(t, 10e-9, 0.6, 0.0, 5e-9), PERIOD, 10e-9, 200e-9, 0.0, 0.008)
    slow, _ = settle_near(t, decay(t, 10e-9, 0.6, 0.0, 10e-9), PERIOD, 10e-9, 200e-9, 0.0, 0.008)
    assert slow / fast == pytest.approx(2.0, rel=0.02)


def test_gate_left_above_tolerance_reports_the_interval():
    t = grid(0, 120e-9)
    settled, final = settle_near(t, decay(t, 10e-9, 0.6, 0.012, 5e-9), PERIOD, 10e-9, 120e-9, 0.0, 0.008)
    assert settled == pytest.approx(110e-9)
    assert final == pytest.approx(0.012, abs=1e-4)


def test_gate_below_vss_counts_as_outside():
    t = grid(0, 120e-9)
    settled, _ = settle_near(t, decay(t, 10e-9, 0.0, -0.02, 5e-9), PERIOD, 10e-9, 120e-9, 0.0, 0.008)
    assert settled == pytest.approx(110e-9)


def test_gate_held_at_vss_settles_at_once():
    t = grid(0, 120e-9)
    settled, _ = settle_near(t, 0.003 + 0.05 * np.sin(2 * np.pi * F0 * t), PERIOD, 10e-9, 120e-9, 0.0, 0.008)
    assert settled == 0.0


@pytest.mark.parametrize("duration", [3e-9, 6e-9])
def test_ramped_fall_times_at_four_fifths_of_its_ramp(duration):
    t = grid(0, 60e-9)
    current = ramp(t, 25e-9, duration, 0.024, 0.014, ripple=0.005)
    delay, fall, before, after = fall_time(t, current, PERIOD, 20e-9, 60e-9)
    print(f"ramp of {1e9 * duration:.0f} ns: delay {1e9 * delay:.3f} ns, fall {1e9 * fall:.3f} ns")
    assert fall == pytest.approx(0.8 * duration, abs=10e-12)
    assert delay == pytest.approx(5e-9 + 0.1 * duration, abs=10e-12)
    assert before == pytest.approx(0.024, abs=1e-6)
    assert after == pytest.approx(0.014, abs=1e-6)


def test_instant_fall_takes_under_a_period():
    t = grid(0, 60e-9)
    _, fall, _, _ = fall_time(t, ramp(t, 25e-9, 1e-12, 0.024, 0.014, ripple=0.005), PERIOD, 20e-9, 60e-9)
    assert fall == pytest.approx(0.8 * PERIOD, rel=0.03)


def test_ringing_fall_times_its_first_crossings():
    t = grid(0, 60e-9)
    current = ramp(t, 25e-9, 2e-9, 0.024, 0.014)
    current += np.where(t > 27e-9, 0.004 * np.exp(-(t - 27e-9) / 3e-9) * np.sin(2 * np.pi * t / 2e-9), 0.0)
    _, fall, _, _ = fall_time(t, current, PERIOD, 20e-9, 60e-9)
    assert fall == pytest.approx(1.6e-9, abs=0.1e-9)


def test_rising_level_has_no_fall():
    t = grid(0, 60e-9)
    with pytest.raises(ValueError, match="rises"):
        fall_time(t, ramp(t, 25e-9, 3e-9, 0.014, 0.024), PERIOD, 20e-9, 60e-9)


def test_missing_or_garbled_input_fails():
    t = grid(0, 60e-9)
    with pytest.raises(ValueError):
        fall_time(t, ramp(t, 25e-9, 3e-9, 0.024, 0.014)[:-1], PERIOD, 20e-9, 60e-9)
    with pytest.raises(ValueError):
        fall_time(np.array([]), np.array([]), PERIOD, 20e-9, 60e-9)
    garbled = ramp(t, 25e-9, 3e-9, 0.024, 0.014)
    garbled[t.size // 2] = np.nan
    with pytest.raises(ValueError):
        fall_time(t, garbled, PERIOD, 20e-9, 60e-9)
    with pytest.raises(ValueError):
        settle_near(t, np.zeros_like(t), PERIOD, 20e-9, 60e-9, 0.0, 0.0)
    with pytest.raises(ValueError):
        settle_near(t, np.zeros_like(t), PERIOD, 20e-9, 22e-9, 0.0, 0.008)


def test_bench_fails_without_its_raw_files(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.89", SIGNOFF_VDD_CORE="1.32",
               PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "step_change.py")], env=env,
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert "op.raw" in result.stderr
