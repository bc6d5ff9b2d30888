"""Rapp model: equations, fit and refusal on curves with known parameters."""
import numpy as np
import pytest
from scipy.optimize import brentq

from moiety.rapp import FitError, Rapp, amplitude, check, errors, fit, power_dbm

TRUE = Rapp(gain=10 ** (21.0 / 20), v_sat=float(amplitude(12.5)), p=2.2, alpha=8.0, beta=20.0)

# one small-signal level and seven 1.5 dB apart, as the model bench sweeps
PIN = np.concatenate([[-30.0], -19.0 + 1.5 * np.arange(7)])


def sweep(model):
    a = amplitude(PIN)
    return PIN, power_dbm(model.am_am(a)), np.degrees(model.am_pm(a)) + 37.0


def test_amplitude_and_power_are_inverse():
    print("amplitude of 0 dBm in 50 ohm")
    assert amplitude(0.0) == pytest.approx(0.31623, rel=1e-4)
    assert power_dbm(amplitude(-7.3)) == pytest.approx(-7.3)


def test_small_signal_and_saturation():
    a = np.array([1e-5, 1e3])
    out = TRUE.am_am(a)
    assert out[0] / a[0] == pytest.approx(TRUE.gain, rel=1e-6)
    assert out[1] == pytest.approx(TRUE.v_sat, rel=1e-4)
    assert TRUE.am_pm(1e3) == pytest.approx(TRUE.alpha / TRUE.beta, rel=1e-5)


def test_p1db_matches_closed_form():
    print("1 dB point by root search against the closed form")
    drop = lambda a: 20 * np.log10(TRUE.gain * a / TRUE.am_am(a)) - 1.0
    a1 = brentq(drop, 1e-4, 10.0, xtol=1e-12)
    assert TRUE.compression_input() == pytest.approx(a1, rel=1e-6)
    assert TRUE.p1db_dbm() == pytest.approx(float(power_dbm(TRUE.am_am(a1))), abs=1e-6)

    # p = 2: x^4 = 10^0.2 - 1, and P1dB = Psat + 10 log10(x^2) - 1
    model = Rapp(gain=10.0, v_sat=1.0, p=2.0)
    x = (10 ** 0.2 - 1) ** 0.25
    assert model.p1db_dbm() == pytest.approx(float(power_dbm(1.0)) + 20 * np.log10(x) - 1, abs=1e-9)


def test_fit_recovers_known_parameters():
    print("fit to eight levels of a known curve")
    model = fit(*sweep(TRUE))
    assert model.gain_db == pytest.approx(TRUE.gain_db, abs=0.01)
    assert model.sat_dbm == pytest.approx(TRUE.sat_dbm, abs=0.05)
    assert model.p == pytest.approx(TRUE.p, rel=0.02)
    assert model.alpha == pytest.approx(TRUE.alpha, rel=0.02)
    assert model.beta == pytest.approx(TRUE.beta, rel=0.05)
    assert model.p1db_dbm() == pytest.approx(TRUE.p1db_dbm(), abs=0.02)
    power_error, phase_error = errors(model, *sweep(TRUE))
    assert power_error < 1e-3 and phase_error < 1e-2


@pytest.mark.parametrize("wrong", [
    Rapp(TRUE.gain, TRUE.v_sat, 2 * TRUE.p, TRUE.alpha, TRUE.beta),
    Rapp(TRUE.gain, TRUE.v_sat, TRUE.p / 2, TRUE.alpha, TRUE.beta),
    Rapp(TRUE.gain * 10 ** (2 / 20), TRUE.v_sat, TRUE.p, TRUE.alpha, TRUE.beta),
    Rapp(TRUE.gain / 10 ** (2 / 20), TRUE.v_sat, TRUE.p, TRUE.alpha, TRUE.beta),
    Rapp(TRUE.gain, TRUE.v_sat, TRUE.p, -TRUE.alpha, TRUE.beta),
])
def test_wrong_model_is_refused(wrong):
    with pytest.raises(FitError):
        check(wrong, *sweep(TRUE))


def test_true_model_passes_check():
    power_error, phase_error = check(TRUE, *sweep(TRUE))
    assert power_error < 1e-9 and phase_error < 1e-9


def test_curve_that_is_no_rapp_is_refused():
    pin, pout, _ = sweep(TRUE)
    pout = pout.copy()
    pout[4] += 1.0
    with pytest.raises(FitError):
        fit(pin, pout)


@pytest.mark.parametrize("pin, pout", [
    (PIN, sweep(TRUE)[1][:-1]),
    (PIN[::-1], sweep(TRUE)[1][::-1]),
    (PIN, np.where(PIN > -12, np.nan, sweep(TRUE)[1])),
    (PIN[:4], sweep(TRUE)[1][:4]),
])
def test_garbled_sweep_fails(pin, pout):
    with pytest.raises(FitError):
        fit(pin, pout)


def test_envelope_keeps_phase_and_adds_am_pm():
    x = np.array([0.01 * np.exp(0.5j), 0.2 * np.exp(-1j)])
    y = TRUE(x)
    assert np.abs(y) == pytest.approx(TRUE.am_am(np.abs(x)))
    assert np.angle(y) == pytest.approx(np.angle(x) + TRUE.am_pm(np.abs(x)))
