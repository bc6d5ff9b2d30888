"""Bias settling, edge timing and per-interval stress on synthetic signals."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from moiety.settle import edges, interval_worst, moving_average, settle_time

F0 = 2.44e9
PERIOD = 1 / F0
ROOT = Path(__file__).resolve().parents[1]


def grid(start, stop, step=4e-12, seed=3):
    """An uneven time grid like a simulator's, no step above `step`."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.4, 1.0, int(1.5 * (stop - start) / step)) * step
    t = start + np.concatenate([[0], np.cumsum(steps)])
    return np.append(t[t < stop], stop)


def first_order(t, t_step, before, after, tau, ripple=0.0):
    rise = np.where(t < t_step, 0.0, 1 - np.exp(-np.clip(t - t_step, 0, None) / tau))
    return before + (after - before) * rise + ripple * np.sin(2 * np.pi * F0 * t)


def expected_settle(before, after, tau, band=0.01):
    # A centred one-period average of the exponential is the exponential times sinh(x) / x.
    x = PERIOD / (2 * tau)
    return tau * np.log(abs(after - before) * np.sinh(x) / x / (band * abs(after)))


def test_moving_average_removes_the_carrier():
    t = grid(0, 20e-9)
    centres, averages = moving_average(t, 0.7 + 0.2 * np.sin(2 * np.pi * F0 * t), PERIOD, 0, 20e-9)
    assert centres[0] == pytest.approx(PERIOD / 2)
    assert np.max(np.abs(averages - 0.7)) < 1e-4


@pytest.mark.parametrize("before, after", [(0.65, 0.70), (0.70, 0.65)])
def test_first_order_step_settles_in_closed_form(before, after):
    tau, t_step, t_next = 10e-9, 120e-9, 240e-9
    t = grid(100e-9, t_next)
    v = first_order(t, t_step, before, after, tau, ripple=0.05)
    settled, final = settle_time(t, v, PERIOD, t_step, t_next)
    assert final == pytest.approx(after, abs=1e-5)
    assert settled == pytest.approx(expected_settle(before, after, tau), rel=0.01)
    assert 19.5e-9 < settled < 20.5e-9


def test_a_slower_step_settles_later_in_proportion():
    t = grid(0, 300e-9)
    fast, _ = settle_time(t, first_order(t, 10e-9, 0.6, 0.7, 5e-9), PERIOD, 10e-9, 300e-9)
    slow, _ = settle_time(t, first_order(t, 10e-9, 0.6, 0.7, 10e-9), PERIOD, 10e-9, 300e-9)
    assert slow / fast == pytest.approx(2.0, rel=0.02)


def test_a_gate_that_never_settles_reports_the_interval():
    t = grid(0, 120e-9)
    ringing = 0.7 + 0.05 * np.sin(2 * np.pi * t / 30e-9)
    settled, _ = settle_time(t, ringing, PERIOD, 0, 120e-9)
    assert settled == pytest.approx(120e-9)


def test_a_step_inside_the_band_settles_at_once():
    t = grid(0, 120e-9)
    settled, _ = settle_time(t, first_order(t, 10e-9, 0.700, 0.703, 5e-9), PERIOD, 10e-9, 120e-9)
    assert settled == 0.0


def device(t, drain_peak, gate=0.6, when=None):
    swing = drain_peak * np.sin(2 * np.pi * F0 * t)
    if when is not None:
        swing = np.where((t >= when[0]) & (t < when[1]), swing, 0.0)
    return {"d": 1.0 + swing, "g": np.full_like(t, gate), "s": np.zeros_like(t)}


def test_worst_device_does_not_depend_on_order():
    t = grid(0, 30e-9)
    waves = {"m3": device(t, 0.75), "m4": device(t, 0.60), "mdet_ref": device(t, 0.20)}
    forward = interval_worst(t, waves, 10e-9, 20e-9, PERIOD)
    backward = interval_worst(t, dict(reversed(list(waves.items()))), 10e-9, 20e-9, PERIOD)
    assert forward[:2] == backward[:2] == ("m3", pytest.approx(1.15, abs=1e-3))


def test_worst_device_reads_only_its_interval():
    t = grid(0, 30e-9)
    waves = {"m1": device(t, 0.9, when=(0, 10e-9)), "m2": device(t, 0.5)}
    assert interval_worst(t, waves, 12e-9, 30e-9, PERIOD)[0] == "m2"
    assert interval_worst(t, waves, 0, 12e-9, PERIOD)[0] == "m1"


def test_edges_start_where_the_ramp_starts():
    t = np.unique(np.concatenate([grid(0, 100e-9, step=40e-12), [20e-9, 21e-9, 60e-9, 60.1e-9]]))
    v = np.interp(t, [0, 20e-9, 21e-9, 60e-9, 60.1e-9, 100e-9], [0, 0, 1.2, 1.2, 0, 0])
    found = edges(t, v, 0.6)
    assert [direction for _, direction in found] == [1, -1]
    assert [time for time, _ in found] == pytest.approx([20e-9, 60e-9], abs=1e-15)


def test_empty_or_short_input_fails():
    t = grid(0, 30e-9)
    with pytest.raises(ValueError):
        interval_worst(t, {}, 10e-9, 20e-9, PERIOD)
    with pytest.raises(ValueError):
        interval_worst(np.array([]), {"m1": {"d": [], "g": [], "s": []}}, 0, 1e-9, PERIOD)
    with pytest.raises(ValueError):
        settle_time(t, np.full_like(t, 0.7), PERIOD, 10e-9, 40e-9)
    with pytest.raises(ValueError):
        settle_time(t, np.full_like(t, 0.7)[:-1], PERIOD, 0, 30e-9)
    with pytest.raises(ValueError):
        edges(np.array([]), np.array([]), 0.6)


def test_a_sparse_window_fails():
    sparse = np.linspace(0, 100e-9, 2000)
    with pytest.raises(ValueError, match="samples"):
        settle_time(sparse, np.full_like(sparse, 0.7), PERIOD, 0, 100e-9)


def test_bench_fails_without_its_raw_files(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", SIGNOFF_VDD_CORE="1.2",
               PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "slide_step.py")], env=env,
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert "op.raw" in result.stderr
