"""Supply current under drive, and average PAE."""
import numbers

import numpy as np
from scipy.interpolate import PchipInterpolator

from moiety.compression import _levels
from moiety.rapp import R0, Rapp, amplitude


class SupplyError(ValueError):
    pass


class SupplyCurve:
    """Supply current (mA) against input amplitude A, the incident wave's peak voltage in 50 ohm.

    A monotone piecewise cubic (PCHIP) passes through every swept level, and keeps each interval between
    the currents of its two ends, so a sweep whose current only rises gives a curve that only rises.
    Outside the sweep the curve holds the current of the nearer end.
    """

    def __init__(self, pin_dbm, idd_ma):
        try:
            pin, idd = _levels(pin_dbm, idd_ma)
        except ValueError as error:
            raise SupplyError(str(error)) from None
        if not np.all(idd > 0):
            raise SupplyError("supply currents must be positive")
        self.pin_dbm = pin
        self.idd_ma = idd
        self.low, self.high = float(amplitude(pin[0])), float(amplitude(pin[-1]))
        self._curve = PchipInterpolator(amplitude(pin), idd, extrapolate=False)

    @classmethod
    def from_sweep(cls, sweep):
        """The curve of a bench record's sweep, which must hold pin_dbm and idd_ma."""
        if not isinstance(sweep, dict):
            raise SupplyError(f"expected a sweep object, got {type(sweep).__name__}")
        missing = [key for key in ("pin_dbm", "idd_ma") if key not in sweep]
        if missing:
            raise SupplyError(f"the sweep has no {', '.join(missing)}")
        try:
            return cls(sweep["pin_dbm"], sweep["idd_ma"])
        except (TypeError, ValueError) as error:
            raise SupplyError(f"the sweep's currents cannot be read: {error}") from None

    def __call__(self, a_in):
        a = np.clip(np.asarray(a_in, dtype=float), self.low, self.high)
        return self._curve(a)

    def beyond(self, a_in):
        """Share of the amplitudes above the highest swept level."""
        return float(np.mean(np.asarray(a_in, dtype=float) > self.high))


def average_pae(model, curve, vdd, envelope):
    """Average output, supply current and PAE of a complex input envelope (peak volts) through a Rapp model.

    The supply current follows the envelope along the curve, and the input power is the available power.
    PAE = (mean output power - mean input power) / (vdd times mean supply current).
    """
    if not isinstance(model, Rapp):
        raise TypeError(f"model must be a Rapp model, got {type(model).__name__}")
    if not isinstance(curve, SupplyCurve):
        raise TypeError(f"curve must be a SupplyCurve, got {type(curve).__name__}")
    if isinstance(vdd, bool) or not isinstance(vdd, numbers.Real) or not np.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"vdd must be a positive number of volts, got {vdd!r}")
    x = np.asarray(envelope, dtype=complex)
    if x.ndim != 1 or x.size == 0 or not np.all(np.isfinite(x)):
        raise ValueError("the envelope must be a non-empty list of finite samples")

    # mean powers and current over the samples
    a = np.abs(x)
    input_w = np.mean(a ** 2) / (2 * R0)
    output_w = np.mean(np.abs(model(x)) ** 2) / (2 * R0)
    idd_ma = float(np.mean(curve(a)))
    return {
        "pout_w": float(output_w),
        "pin_w": float(input_w),
        "idd_ma": idd_ma,
        "pae_pct": float(100 * (output_w - input_w) / (vdd * idd_ma * 1e-3)),
        "beyond_pct": 100 * curve.beyond(a),
    }
