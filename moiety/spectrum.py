"""Phasors and powers from transient waveforms."""
import numpy as np
from scipy.interpolate import CubicSpline

POINTS_PER_PERIOD = 128

# raw points kept beyond each end of a resampled span, so the spline's end conditions stay outside it
MARGIN_POINTS = 8


def resample(t, v, grid):
    """v at the times of grid, from a cubic spline through the raw points around them.

    t must be strictly increasing. Straight lines between the raw points would lose about 0.07 dB of a
    sine sampled at 20 points a period, and the spline loses under 0.001 dB.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    grid = np.asarray(grid, dtype=float)
    first = max(int(np.searchsorted(t, grid[0], side="right")) - 1 - MARGIN_POINTS, 0)
    last = min(int(np.searchsorted(t, grid[-1], side="left")) + 1 + MARGIN_POINTS, t.size)
    if last - first < 2:
        raise ValueError("need at least two raw points around the resampled span")
    if last - first < 4:
        return np.interp(grid, t[first:last], v[first:last])
    return CubicSpline(t[first:last], v[first:last])(grid)


def window(t, v, f0, cycles=10):
    """The last `cycles` whole periods of (t, v), resampled at 128 points a period."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError(f"t and v must be 1-D of equal length, got {t.shape} and {v.shape}")
    if not f0 > 0 or int(cycles) != cycles or cycles < 1:
        raise ValueError(f"need f0 > 0 and a whole number of cycles >= 1, got {f0}, {cycles}")
    if not np.all(np.diff(t) > 0):
        raise ValueError("time is not strictly increasing")
    span = cycles / f0
    if t[-1] - t[0] < span * (1 - 1e-9):
        raise ValueError(f"record of {t[-1] - t[0]:.4g} s is shorter than {cycles} periods "
                         f"({span:.4g} s) at {f0:.4g} Hz")
    n = POINTS_PER_PERIOD * int(cycles)
    t_w = t[-1] - span + np.arange(n) / (POINTS_PER_PERIOD * f0)
    return t_w, resample(t, v, t_w)


def tone(t, v, f0, cycles=10, harmonic=1):
    """Peak phasor of a harmonic of f0, cosine reference at t = 0; harmonic 0 is the mean."""
    t_w, v_w = window(t, v, f0, cycles)
    if harmonic == 0:
        return float(np.mean(v_w))
    if int(harmonic) != harmonic or not 0 < harmonic < POINTS_PER_PERIOD // 2:
        raise ValueError(f"harmonic must be a whole number from 0 to "
                         f"{POINTS_PER_PERIOD // 2 - 1}, got {harmonic}")
    k = int(harmonic)
    x = 2 * np.fft.rfft(v_w)[k * int(cycles)] / v_w.size
    # The FFT refers the phase to the window start; move it to t = 0.
    return complex(x * np.exp(-2j * np.pi * k * f0 * t_w[0]))


def dbm(watts):
    """Power in dBm; ValueError for a power that is not positive."""
    w = np.asarray(watts, dtype=float)
    if not np.all(w > 0):
        raise ValueError(f"power must be positive for dBm, got {watts}")
    p = 10 * np.log10(w / 1e-3)
    return float(p) if p.ndim == 0 else p


def watts_from_dbm(dbm):
    p = 1e-3 * 10 ** (np.asarray(dbm, dtype=float) / 10)
    return float(p) if p.ndim == 0 else p
