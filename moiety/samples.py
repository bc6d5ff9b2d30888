"""Statistics of mismatch samples, as signoff's sampled rows judge them."""
import math

import numpy as np


def spread(values):
    """Count, mean, sample standard deviation, least and largest of one figure over the samples."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"samples must be numbers: {error}") from None
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"need two or more samples in a flat list, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError("a sample is not a finite number")
    return {"count": int(array.size), "mean": float(array.mean()), "sigma": float(array.std(ddof=1)),
            "least": float(array.min()), "largest": float(array.max())}


def three_sigma(values, bound):
    """The mean less three sigma for a "min" bound, or plus three sigma for a "max" bound."""
    figures = spread(values)
    if bound == "min":
        return figures["mean"] - 3 * figures["sigma"]
    if bound == "max":
        return figures["mean"] + 3 * figures["sigma"]
    raise ValueError(f"bound must be 'min' or 'max', got {bound!r}")


def meets(value, bound, limit):
    """Whether a figure meets a "min" or "max" limit."""
    if not (math.isfinite(value) and math.isfinite(limit)):
        raise ValueError("figure and limit must be finite numbers")
    if bound == "min":
        return value >= limit
    if bound == "max":
        return value <= limit
    raise ValueError(f"bound must be 'min' or 'max', got {bound!r}")
