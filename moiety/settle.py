"""Bias settling and stress over the intervals of a stepped run."""
import numpy as np

from moiety import devices, spectrum

POINTS_PER_PERIOD = 128
# the cubic resampler and the peak search hold to 1e-4 of a sine from 20 points a period
MIN_POINTS_PER_PERIOD = 20


def span(t, start, stop, period, min_per_period=MIN_POINTS_PER_PERIOD):
    """Mask of the samples with start <= t <= stop; ValueError when they are too few for the span."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError(f"need a 1-D time vector of at least two samples, got shape {t.shape}")
    if not np.all(np.diff(t) > 0):
        raise ValueError("time is not strictly increasing")
    if not stop > start:
        raise ValueError(f"empty interval from {start:.4g} s to {stop:.4g} s")
    if start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise ValueError(f"interval {start:.4g} s to {stop:.4g} s lies outside the record "
                         f"({t[0]:.4g} s to {t[-1]:.4g} s)")
    keep = (t >= start) & (t <= stop)
    need = int(np.ceil(min_per_period * (stop - start) / period))
    if keep.sum() < max(need, 2):
        raise ValueError(f"interval {start:.4g} s to {stop:.4g} s holds {keep.sum()} samples, "
                         f"fewer than the {need} it needs")
    return keep


def edges(t, v, level, flat=1e-6):
    """Start times and directions (+1 rising, -1 falling) of the edges of v through level.

    An edge starts at the last sample before its crossing at which v still held the value
    before it (within flat of the largest magnitude of v), so a ramped source is timed from
    the start of its ramp.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError(f"t and v must be 1-D of equal length, got {t.shape} and {v.shape}")
    if not np.all(np.isfinite(v)):
        raise ValueError("the waveform holds a value that is not finite")
    tolerance = flat * max(float(np.max(np.abs(v))), 1e-30)
    above = v > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        start = index
        while start > 0 and abs(v[start] - v[start - 1]) > tolerance:
            start -= 1
        found.append((float(t[start]), 1 if above[index + 1] else -1))
    return found


def moving_average(t, v, period, start, stop):
    """One-period moving average of v, centred, on a uniform grid from start to stop.

    Returns the centre times and the averages. The first and last half period have no
    centred window inside the interval, so the grid runs from start + period / 2.
    """
    v = np.asarray(v, dtype=float)
    keep = span(t, start, stop, period)
    if v.shape != np.shape(t):
        raise ValueError(f"t and v differ in shape: {np.shape(t)} and {v.shape}")
    if not np.all(np.isfinite(v[keep])):
        raise ValueError("the waveform holds a value that is not finite")
    step = period / POINTS_PER_PERIOD
    grid = start + step * np.arange(int(np.floor((stop - start) / step)) + 1)
    if grid.size <= POINTS_PER_PERIOD:
        raise ValueError(f"interval of {stop - start:.4g} s is not longer than one period")
    samples = spectrum.resample(t, v, grid)

    # Average each run of POINTS_PER_PERIOD + 1 grid points with half weight on the ends,
    # the trapezoidal mean over exactly one period.
    total = np.concatenate([[0.0], np.cumsum(samples)])
    width = POINTS_PER_PERIOD
    sums = total[width + 1:] - total[:-width - 1]
    averages = (sums - 0.5 * (samples[:-width] + samples[width:])) / width
    centres = grid[:-width] + 0.5 * period
    return centres, averages


def final_level(t, v, period, stop, cycles=10):
    """Mean of v over the last whole cycles before stop."""
    start = stop - cycles * period
    span(t, start, stop, period)
    grid = start + (np.arange(POINTS_PER_PERIOD * cycles) + 0.5) * period / POINTS_PER_PERIOD
    return float(np.mean(spectrum.resample(t, v, grid)))


def _last_outside(t, v, period, start, stop, target, tolerance, cycles):
    """Time from start to the last one-period average more than tolerance from target.

    An average still outside within the last `cycles` periods before stop reports the whole interval.
    """
    if stop - start < (cycles + 1) * period:
        raise ValueError(f"interval of {stop - start:.4g} s is shorter than {cycles + 1} periods")
    centres, averages = moving_average(t, v, period, start, stop)
    outside = np.nonzero(np.abs(averages - target) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    if centres[outside[-1]] >= stop - cycles * period:
        return float(stop - start)
    return float(centres[outside[-1]] - start)


def settle_time(t, v, period, start, stop, band=0.01, cycles=10):
    """(settle time, final level) of v after an event at start, with the next event at stop.

    The final level is the mean over the last `cycles` periods before stop. The settle time is
    the last time, from start, at which the one-period moving average lies more than `band`
    of the final level away from it. A waveform still outside the band within the cycles that
    set the final level has not settled and reports the whole interval.
    """
    if not 0 < band < 1:
        raise ValueError(f"band must lie between 0 and 1, got {band}")
    if stop - start < (cycles + 1) * period:
        raise ValueError(f"interval of {stop - start:.4g} s is shorter than {cycles + 1} periods")
    final = final_level(t, v, period, stop, cycles)
    if final == 0:
        raise ValueError("final level is zero, so a relative band has no meaning")
    return _last_outside(t, v, period, start, stop, final, band * abs(final), cycles), final


def settle_near(t, v, period, start, stop, target, tolerance, cycles=10):
    """(settle time, final level) of v after an event at start, to within tolerance of a fixed target.

    For a net whose final level is known, such as a gate held at vss, where a band relative to the
    level has no width. The settle time is as settle_time's, and the final level is only reported.
    """
    if not tolerance > 0:
        raise ValueError(f"tolerance must be positive, got {tolerance}")
    final = final_level(t, v, period, stop, cycles)
    return _last_outside(t, v, period, start, stop, target, tolerance, cycles), final


def fall_time(t, v, period, start, stop, cycles=10, high=0.9, low=0.1):
    """(delay, fall time, before, after) of the one-period average of v falling after an event at start.

    before is the mean over the last `cycles` periods before start, after the mean over the last
    `cycles` periods before stop. The fall is timed between the first crossings of `high` and `low`
    of the way from after to before, and the delay from start to the first of them. A fall shorter
    than a period is not resolved and reads as a fraction of one.
    """
    if not 0 < low < high < 1:
        raise ValueError(f"need 0 < low < high < 1, got low {low} and high {high}")
    before = final_level(t, v, period, start, cycles)
    after = final_level(t, v, period, stop, cycles)
    if not after < before:
        raise ValueError(f"the level rises from {before:.4g} to {after:.4g}, so it has no fall")
    centres, averages = moving_average(t, v, period, start, stop)
    share = (averages - after) / (before - after)
    crossings = []
    for level in (high, low):
        below = np.nonzero(share < level)[0]
        if below.size == 0:
            raise ValueError(f"the average never falls below {100 * level:.0f}% of its step")
        crossings.append(float(centres[below[0]]))
    return crossings[0] - start, crossings[1] - crossings[0], before, after


def interval_worst(t, waves, start, stop, period, figure="vdg"):
    """(device, value, peaks) of the most stressed device from start to stop.

    waves maps each device to its drain, gate and source waveforms ("d", "g", "s") over the
    whole record.
    """
    if not waves:
        raise ValueError("no devices to compare")
    keep = span(t, start, stop, period)
    sliced = {}
    for name, wave in waves.items():
        sliced[name] = {}
        for key in "dgs":
            values = np.asarray(wave[key], dtype=float)
            if values.shape != keep.shape:
                raise ValueError(f"{name}: {key} has shape {values.shape}, the record {keep.shape}")
            sliced[name][key] = values[keep]
    peaks = devices.peaks(np.asarray(t, dtype=float)[keep], sliced)
    name, value = devices.worst(peaks, figure)
    return name, value, peaks
