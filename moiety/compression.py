"""Compression points, AM-PM and limit crossings from a power sweep."""
import numpy as np


class NotBracketedError(ValueError):
    """side, where given, says whether the answer lies "below" the lowest level or "above" the highest."""

    def __init__(self, message, side=None):
        super().__init__(message)
        self.side = side


def _levels(pin_dbm, other):
    pin = np.asarray(pin_dbm, dtype=float)
    y = np.asarray(other, dtype=float)
    if pin.ndim != 1 or pin.shape != y.shape:
        raise ValueError(f"input and output levels differ in length: {pin.shape} and {y.shape}")
    if pin.size < 2:
        raise ValueError("need at least two levels")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(y))):
        raise ValueError("levels must be finite numbers")
    if not np.all(np.diff(pin) > 0):
        raise ValueError("input levels must be strictly ascending")
    return pin, y


def compression_point(pin_dbm, pout_dbm, drop_db, gain_ss_db=None, max_step_db=None):
    """(pin, pout) in dBm where the gain first falls drop_db below the small-signal gain.

    Interpolates linearly in dB between the two levels that bracket the crossing;
    never extrapolates. With max_step_db, those two levels must lie no further apart.
    """
    pin, pout = _levels(pin_dbm, pout_dbm)
    if not drop_db > 0:
        raise ValueError(f"drop_db must be positive, got {drop_db}")
    gain = pout - pin
    gain_ss = gain[0] if gain_ss_db is None else float(gain_ss_db)
    d = gain - (gain_ss - drop_db)
    for i in range(d.size - 1):
        if d[i] >= 0 >= d[i + 1]:
            step = pin[i + 1] - pin[i]
            if max_step_db is not None and step > max_step_db:
                raise NotBracketedError(
                    f"the {drop_db} dB point lies between {pin[i]:.2f} and {pin[i + 1]:.2f} dBm, "
                    f"{step:.2f} dB apart, more than {max_step_db} dB")
            f = 0.0 if d[i] == 0 else d[i] / (d[i] - d[i + 1])
            return (float(pin[i] + f * (pin[i + 1] - pin[i])),
                    float(pout[i] + f * (pout[i + 1] - pout[i])))
    raise NotBracketedError(
        f"the gain never falls {drop_db} dB below {gain_ss:.3f} dB between two swept levels "
        f"(gain {gain.min():.3f} to {gain.max():.3f} dB over {pin[0]} to {pin[-1]} dBm)")


def am_pm_deg(phase_deg, pin_dbm, up_to_dbm):
    """Largest |phase change| from the lowest level, over levels up to up_to_dbm.

    phase_deg is the output phase relative to the input phase at each level.
    """
    pin, phase = _levels(pin_dbm, phase_deg)
    if not pin[0] <= up_to_dbm <= pin[-1]:
        raise ValueError(f"{up_to_dbm} dBm lies outside the sweep, {pin[0]} to {pin[-1]} dBm")
    rel = np.unwrap(phase, period=360.0)
    rel = rel - rel[0]
    last = np.interp(up_to_dbm, pin, rel)
    return float(max(np.max(np.abs(rel[pin <= up_to_dbm])), abs(last)))


def input_reaching(pin_dbm, values, limit):
    """(pin, index) where values first rise to limit; index is the first level at or above it.

    Interpolates linearly in dB between that level and the one before; never extrapolates.
    """
    pin, y = _levels(pin_dbm, values)
    limit = float(limit)
    if not np.isfinite(limit):
        raise ValueError(f"limit must be a finite number, got {limit}")
    if y[0] >= limit:
        raise NotBracketedError(
            f"{y[0]:.4g} at the lowest level, {pin[0]} dBm, already reaches {limit:.4g}", side="below")
    for i in range(1, y.size):
        if y[i] >= limit:
            f = (limit - y[i - 1]) / (y[i] - y[i - 1])
            return float(pin[i - 1] + f * (pin[i] - pin[i - 1])), i
    raise NotBracketedError(
        f"no level reaches {limit:.4g} (largest {y.max():.4g} over {pin[0]} to {pin[-1]} dBm)", side="above")
