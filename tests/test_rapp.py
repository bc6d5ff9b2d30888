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


# a phase that falls 11 deg and turns back 3 deg, as the sliding bias does past its own 3 dB point
TURN = Rapp(gain=10 ** (18.0 / 20), v_sat=float(amplitude(12.8)), p=2.4, alpha=-16.0, beta=5.0, gamma=1500.0)
SLIDE_PIN = np.concatenate([[-30.0], -21.0 + 2.0 * np.arange(7), -6.0 + np.arange(5)])


def slide_sweep(model):
    a = amplitude(SLIDE_PIN)
    return SLIDE_PIN, power_dbm(model.am_am(a)), np.degrees(model.am_pm(a)) + 29.0


def test_turn_back_extreme_matches_closed_form():
    print("phase extreme at A^2 = 1 / sqrt(gamma)")
    a2 = np.linspace(1e-4, 0.2, 20001)
    shift = TURN.am_pm(np.sqrt(a2))
    assert a2[np.argmin(shift)] == pytest.approx(1 / np.sqrt(TURN.gamma), rel=1e-3)
    assert shift.min() == pytest.approx(TURN.alpha / (TURN.beta + 2 * np.sqrt(TURN.gamma)), rel=1e-6)
    assert abs(TURN.am_pm(1e3)) < 1e-3


def test_turn_back_is_recovered():
    print("two-parameter fit of a phase that turns back")
    with pytest.raises(FitError, match="misses the phase"):
        fit(*slide_sweep(TURN))
    print("turn-back fit of the same sweep")
    model = fit(*slide_sweep(TURN), turn_back=True)
    assert model.alpha == pytest.approx(TURN.alpha, rel=0.01)
    assert model.beta == pytest.approx(TURN.beta, rel=0.02)
    assert model.gamma == pytest.approx(TURN.gamma, rel=0.01)
    assert model.p1db_dbm() == pytest.approx(TURN.p1db_dbm(), abs=0.02)
    _, phase_error = errors(model, *slide_sweep(TURN))
    assert phase_error < 1e-2


def test_turn_back_is_recovered_from_a_noisy_sweep():
    print("turn-back fit with 0.02 dB and 0.2 deg of seeded noise")
    rng = np.random.default_rng(3)
    pin, pout, phase = slide_sweep(TURN)
    model = fit(pin, pout + rng.normal(0, 0.02, pin.size), phase + rng.normal(0, 0.2, pin.size), turn_back=True)
    assert model.gamma == pytest.approx(TURN.gamma, rel=0.1)
    assert model.alpha == pytest.approx(TURN.alpha, rel=0.1)


def test_two_parameter_curve_is_unchanged():
    print("turn-back fit of a monotonic two-parameter curve")
    plain = fit(*sweep(TRUE))
    assert plain.gamma == 0.0
    model = fit(*sweep(TRUE), turn_back=True)
    top = amplitude(PIN[-1]) ** 2
    assert model.gamma * top ** 2 < 1e-3
    assert model.alpha == pytest.approx(plain.alpha, rel=0.01)
    assert model.beta == pytest.approx(plain.beta, rel=0.02)
    _, phase_error = errors(model, *sweep(TRUE))
    assert phase_error < 1e-2


@pytest.mark.parametrize("garble", ["spike", "nan", "short", "descending"])
def test_garbled_turn_back_sweep_is_refused(garble):
    print(f"turn-back fit of a sweep with a {garble}")
    pin, pout, phase = (np.array(values) for values in slide_sweep(TURN))
    if garble == "spike":
        phase[6] += 5.0
    elif garble == "nan":
        phase[9] = np.nan
    elif garble == "short":
        phase = phase[:-1]
    else:
        pin, pout, phase = pin[::-1], pout[::-1], phase[::-1]
    with pytest.raises(FitError):
        fit(pin, pout, phase, turn_back=True)
