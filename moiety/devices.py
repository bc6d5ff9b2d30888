"""Peak terminal voltages of transistors, and the most stressed one."""
import numpy as np

FIGURES = ("vdg", "vds", "vgs")

# points on which each local polynomial is searched for its maximum
SEARCH_POINTS = 129


def peak(t, x):
    """Largest |x| over the record, with each sampled maximum refined between its raw points.

    A quartic through the sample and two raw points on either side is searched between its two
    neighbours. The waveform must fall over both points on either side, because a quartic through the
    corner of an edge and a flat top would overshoot the top.
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    y = np.abs(x)
    best = float(np.max(y))
    if y.size < 5:
        return best

    # find the sampled maxima with two raw points on either side
    middle = y[2:-2]
    falling = (y[1:-3] > y[:-4]) & (y[3:-1] > y[4:])
    found = np.nonzero((middle > y[1:-3]) & (middle >= y[3:-1]) & falling)[0] + 2
    if found.size == 0:
        return best

    # fit a quartic through each, in time scaled to its neighbours
    offsets = np.arange(-2, 3)
    values = np.sign(x[found])[:, None] * x[found[:, None] + offsets]
    times = t[found[:, None] + offsets] - t[found][:, None]
    scale = times[:, 3] - times[:, 1]
    times = times / scale[:, None]
    coefficients = np.linalg.solve(times[:, :, None] ** np.arange(5), values[:, :, None])[:, :, 0]

    # search each quartic between the neighbours of its sample
    share = np.linspace(0, 1, SEARCH_POINTS)
    points = times[:, 1, None] + share * (times[:, 3] - times[:, 1])[:, None]
    refined = np.sum(coefficients[:, None, :] * points[:, :, None] ** np.arange(5), axis=2)
    return max(best, float(np.max(refined)))


def peaks(t, waves):
    """Per device, the largest |vd - vg|, |vd - vs| and |vg - vs| over the record at times t."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size == 0:
        raise ValueError(f"need a non-empty 1-D time vector, got shape {t.shape}")
    if not np.all(np.diff(t) > 0):
        raise ValueError("time is not strictly increasing")
    out = {}
    for name, w in waves.items():
        d, g, s = (np.asarray(w[k], dtype=float) for k in ("d", "g", "s"))
        if not t.shape == d.shape == g.shape == s.shape:
            raise ValueError(f"{name}: t, d, g and s must be non-empty and of equal length, got "
                             f"{t.shape}, {d.shape}, {g.shape} and {s.shape}")
        out[name] = {"vdg": peak(t, d - g), "vds": peak(t, d - s), "vgs": peak(t, g - s)}
    return out


def worst(peaks, figure="vdg"):
    """(device, value) with the largest figure; ties go to the alphabetically first name."""
    if figure not in FIGURES:
        raise ValueError(f"unknown figure {figure!r}; one of {', '.join(FIGURES)}")
    if not peaks:
        raise ValueError("no devices to compare")
    values = {name: p[figure] for name, p in peaks.items()}
    bad = sorted(name for name, v in values.items() if not np.isfinite(v))
    if bad:
        raise ValueError(f"{figure} is not a finite number for {', '.join(bad)}")
    name = min(values, key=lambda n: (-values[n], n))
    return name, values[name]
