"""Figures of the sliding bias sweep: expansion, peaks up to a point, compression, the clamp and the 5 dBm interpolation."""
import numpy as np

from moiety.compression import NotBracketedError, _levels


def upto(pin_dbm, values, up_to_dbm):
    """Largest value over the levels up to up_to_dbm, with the value interpolated at up_to_dbm itself."""
    pin, y = _levels(pin_dbm, values)
    if not pin[0] <= up_to_dbm <= pin[-1]:
        raise ValueError(f"{up_to_dbm} dBm lies outside the sweep, {pin[0]} to {pin[-1]} dBm")
    return float(max(np.max(y[pin <= up_to_dbm]), np.interp(up_to_dbm, pin, y)))


def expansion_db(pin_dbm, gain_db, up_to_dbm):
    """Largest rise of the gain above the first (small-signal) level's, over the levels up to up_to_dbm."""
    gain = np.asarray(gain_db, dtype=float)
    return upto(pin_dbm, gain, up_to_dbm) - float(gain[0])


def compression_db(gain_small_db, pin_dbm, pout_dbm):
    """How far one run's gain lies below the small-signal gain, in dB (negative where the gain expands)."""
    values = np.array([gain_small_db, pin_dbm, pout_dbm], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"gain, input and output must be finite numbers, got {values.tolist()}")
    return float(gain_small_db - (pout_dbm - pin_dbm))


def at_output(pout_dbm, values, target_dbm):
    """A value interpolated linearly in output power between two runs that bracket target_dbm."""
    pout = np.asarray(pout_dbm, dtype=float)
    y = np.asarray(values, dtype=float)
    if pout.shape != (2,) or y.shape != (2,):
        raise ValueError("need exactly two runs")
    if not (np.all(np.isfinite(pout)) and np.all(np.isfinite(y))):
        raise ValueError("runs must be finite numbers")
    low, high = np.argsort(pout)
    if not pout[low] <= target_dbm <= pout[high] or pout[low] == pout[high]:
        raise NotBracketedError(f"the runs give {pout[low]:.3f} and {pout[high]:.3f} dBm, "
                                f"which do not bracket {target_dbm} dBm")
    share = (target_dbm - pout[low]) / (pout[high] - pout[low])
    return float(y[low] + share * (y[high] - y[low]))


def clamp_pct(means, reference):
    """Largest rise of a gate's mean above its reference level, in percent of that level; gates keyed alike."""
    if not means or set(means) != set(reference):
        raise ValueError(f"gates differ: {sorted(means)} against {sorted(reference)}")
    rises = {gate: 100 * (float(np.max(means[gate])) - reference[gate]) / reference[gate] for gate in means}
    if not all(np.isfinite(value) for value in rises.values()):
        raise ValueError("a gate's level is not a finite number")
    gate = min(rises, key=lambda name: (-rises[name], name))
    return gate, rises[gate]
