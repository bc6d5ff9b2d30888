"""Rapp AM-AM and AM-PM model."""
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

R0 = 50.0

# The fit must follow every swept level to these, or it is refused. The two-parameter AM-PM curve is
# monotonic, while the whole PA's phase turns back by about 1.5 deg past its 1 dB point, so phase gets 2 deg.
# The sliding bias turns back by up to 4 deg, which only the turn-back term follows.
TOLERANCE_DB = 0.25
TOLERANCE_DEG = 2.0


class FitError(ValueError):
    pass


def amplitude(dbm, r0=R0):
    """Peak voltage of a sine carrying this power in r0 (the incident wave for an input)."""
    return np.sqrt(2 * r0 * 1e-3 * 10 ** (np.asarray(dbm, dtype=float) / 10))


def power_dbm(volts, r0=R0):
    return 10 * np.log10(np.asarray(volts, dtype=float) ** 2 / (2 * r0) / 1e-3)


@dataclass(frozen=True)
class Rapp:
    """Output amplitude and phase shift of a memoryless amplifier against input amplitude A.

    A_out = g A / (1 + (g A / v_sat)^(2p))^(1/(2p))
    phi   = alpha A^2 / (1 + beta A^2 + gamma A^4)

    A is the incident wave's peak voltage in 50 ohm, so 20 log10(g) is the transducer gain. With
    gamma = 0 the phase is the specification's two-parameter curve. A positive gamma lets the phase
    turn back at A^2 = 1 / sqrt(gamma) and return to zero far above it, so it stays bounded by its
    extreme alpha / (beta + 2 sqrt(gamma)).
    """

    gain: float       # g, small-signal voltage gain
    v_sat: float      # saturated output amplitude, V
    p: float          # smoothness
    alpha: float = 0.0  # rad/V^2
    beta: float = 0.0   # 1/V^2
    gamma: float = 0.0  # 1/V^4, turn-back term

    def am_am(self, a_in):
        a = np.asarray(a_in, dtype=float)
        x = self.gain * a / self.v_sat
        return self.gain * a / (1 + x ** (2 * self.p)) ** (1 / (2 * self.p))

    def am_pm(self, a_in):
        a2 = np.asarray(a_in, dtype=float) ** 2
        return self.alpha * a2 / (1 + self.beta * a2 + self.gamma * a2 ** 2)

    def __call__(self, envelope):
        """Complex output envelope for a complex input envelope, both as peak volts."""
        x = np.asarray(envelope, dtype=complex)
        a = np.abs(x)
        return self.am_am(a) * np.exp(1j * (np.angle(x) + self.am_pm(a)))

    @property
    def gain_db(self):
        return float(20 * np.log10(self.gain))

    @property
    def sat_dbm(self):
        return float(power_dbm(self.v_sat))

    def compression_input(self, drop_db=1.0):
        """Input amplitude where the gain is drop_db below g.

        (1 + x^(2p))^(1/(2p)) = 10^(drop/20)  gives  x = (10^(p drop/10) - 1)^(1/(2p))
        """
        x = (10 ** (self.p * drop_db / 10) - 1) ** (1 / (2 * self.p))
        return float(x * self.v_sat / self.gain)

    def p1db_dbm(self):
        """Output power at 1 dB compression."""
        a = self.compression_input(1.0)
        return float(power_dbm(self.gain * a * 10 ** (-1 / 20)))

    def p1db_input_dbm(self):
        return float(power_dbm(self.compression_input(1.0)))


def _sweep(pin_dbm, pout_dbm, phase_deg=None):
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if pin.ndim != 1 or pin.shape != pout.shape:
        raise FitError(f"input and output levels differ in shape: {pin.shape} and {pout.shape}")
    if pin.size < 5:
        raise FitError(f"need at least five levels for five parameters, got {pin.size}")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(pout))):
        raise FitError("levels must be finite numbers")
    if not np.all(np.diff(pin) > 0):
        raise FitError("input levels must be strictly ascending")
    if phase_deg is None:
        return pin, pout, None
    phase = np.asarray(phase_deg, dtype=float)
    if phase.shape != pin.shape or not np.all(np.isfinite(phase)):
        raise FitError(f"phase must be finite and one a level, got shape {phase.shape}")
    return pin, pout, np.unwrap(phase, period=360.0)


def errors(model, pin_dbm, pout_dbm, phase_deg=None):
    """Largest output power error (dB) and phase error (deg) of the model over the sweep.

    The phase error is taken after removing the sweep's mean offset from the model, because the
    model carries no small-signal phase.
    """
    pin, pout, phase = _sweep(pin_dbm, pout_dbm, phase_deg)
    a = amplitude(pin)
    power_error = np.max(np.abs(power_dbm(model.am_am(a)) - pout))
    if phase is None:
        return float(power_error), None
    shift = np.degrees(model.am_pm(a))
    offset = np.mean(phase - shift)
    return float(power_error), float(np.max(np.abs(shift + offset - phase)))


def check(model, pin_dbm, pout_dbm, phase_deg=None, tolerance_db=TOLERANCE_DB, tolerance_deg=TOLERANCE_DEG):
    """Refuse a model that misses any swept level by more than the tolerances."""
    power_error, phase_error = errors(model, pin_dbm, pout_dbm, phase_deg)
    if power_error > tolerance_db:
        raise FitError(f"the model misses the sweep by {power_error:.3f} dB, more than {tolerance_db} dB")
    if phase_error is not None and phase_error > tolerance_deg:
        raise FitError(f"the model misses the phase by {phase_error:.2f} deg, more than {tolerance_deg} deg")
    return power_error, phase_error


def fit(pin_dbm, pout_dbm, phase_deg=None, tolerance_db=TOLERANCE_DB, tolerance_deg=TOLERANCE_DEG,
        turn_back=False):
    """Fit g, v_sat and p to output power, then alpha and beta to phase, and check the result.

    pin_dbm is the available input power, pout_dbm the output power in 50 ohm and phase_deg the
    output phase against the input at each level. With turn_back, gamma is fitted too, starting from
    the two-parameter fit, and the better of the two is kept.
    """
    pin, pout, phase = _sweep(pin_dbm, pout_dbm, phase_deg)
    a = amplitude(pin)

    # fit AM-AM in dB, over log parameters so that they stay positive
    def power_residual(q):
        model = Rapp(*np.exp(q))
        return power_dbm(model.am_am(a)) - pout

    gain0 = 10 ** ((pout[0] - pin[0]) / 20)
    v_sat0 = 1.2 * amplitude(pout[-1])
    start = np.log([gain0, v_sat0, 2.0])
    bounds = (np.log([gain0 / 4, v_sat0 / 10, 0.2]), np.log([gain0 * 4, v_sat0 * 10, 50.0]))
    am = least_squares(power_residual, start, bounds=bounds, x_scale=1.0, max_nfev=2000)
    if not am.success:
        raise FitError(f"AM-AM fit did not converge: {am.message}")
    gain, v_sat, p = np.exp(am.x)

    # fit AM-PM in degrees with a free small-signal phase
    alpha = beta = gamma = 0.0
    if phase is not None:
        alpha, beta, gamma = _fit_am_pm(a, phase, turn_back)

    model = Rapp(float(gain), float(v_sat), float(p), alpha, beta, gamma)
    check(model, pin, pout, phase, tolerance_db, tolerance_deg)
    return model


# Starts of gamma A^4 at the top level, for the turn-back fit
TURN_BACK_STARTS = (0.0, 1.0, 10.0, 100.0, 1000.0)


def _fit_am_pm(a, phase, turn_back):
    """alpha, beta and gamma of the phase curve; gamma stays 0 without turn_back."""
    a2 = a ** 2
    a2_top = a2[-1]

    def residual(q):
        offset, alpha, beta = q[:3]
        gamma = q[3] if q.size > 3 else 0.0
        return offset + np.degrees(alpha * a2 / (1 + beta * a2 + gamma * a2 ** 2)) - phase

    # fit the two-parameter curve
    slope = np.radians(phase[-1] - phase[0]) / a2_top
    lower, upper = [-np.inf, -np.inf, 0.0], [np.inf, np.inf, 1e3 / a2_top]
    pm = least_squares(residual, [phase[0], slope, 0.0], bounds=(lower, upper), max_nfev=2000)
    if not pm.success:
        raise FitError(f"AM-PM fit did not converge: {pm.message}")
    if not turn_back:
        return float(pm.x[1]), float(pm.x[2]), 0.0

    # Refit from the two-parameter curve with several starts of gamma and keep the best, because the cost
    # has more than one minimum (a large start can end with the wrong sign of alpha).
    best, cost = np.append(pm.x, 0.0), np.sum(pm.fun ** 2)
    for start in TURN_BACK_STARTS:
        turned = least_squares(residual, np.append(pm.x, start / a2_top ** 2),
                               bounds=(lower + [0.0], upper + [1e6 / a2_top ** 2]), max_nfev=4000)
        if turned.success and np.sum(turned.fun ** 2) < cost:
            best, cost = turned.x, np.sum(turned.fun ** 2)
    return float(best[1]), float(best[2]), float(best[3])
