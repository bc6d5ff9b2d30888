"""Compression points and AM-PM on a Rapp-like curve with known answers."""
import numpy as np
import pytest

from moiety.compression import NotBracketedError, am_pm_deg, compression_point, input_reaching

G_DB, PSAT_DBM, P = 20.0, 12.0, 2.0


def rapp(pin_dbm):
    """Output power of a Rapp amplifier: G Pin / (1 + (G Pin / Psat)^p)^(1/p)."""
    x = 10 ** ((pin_dbm + G_DB - PSAT_DBM) / 10)
    return pin_dbm + G_DB - 10 / P * np.log10(1 + x ** P)


def exact(drop_db):
    """Input and output power where the Rapp gain is drop_db down."""
    pin = PSAT_DBM - G_DB + 10 / P * np.log10(10 ** (P * drop_db / 10) - 1)
    return pin, pin + G_DB - drop_db


PIN = np.arange(-30.0, 5.01, 0.5)


@pytest.mark.parametrize("drop", [1.0, 3.0])
def test_known_compression_points(drop):
    pin_at, pout_at = compression_point(PIN, rapp(PIN), drop)
    pin_ref, pout_ref = exact(drop)
    assert pin_at == pytest.approx(pin_ref, abs=0.05)
    assert pout_at == pytest.approx(pout_ref, abs=0.05)


def test_given_small_signal_gain():
    pin_at, _ = compression_point(PIN, rapp(PIN), 1.0, gain_ss_db=G_DB)
    assert pin_at == pytest.approx(exact(1.0)[0], abs=0.05)


def test_unbracketed_and_bad_sweeps_raise():
    short = PIN[PIN <= -12]
    with pytest.raises(NotBracketedError):
        compression_point(short, rapp(short), 3.0)
    with pytest.raises(ValueError):
        compression_point(PIN[::-1], rapp(PIN[::-1]), 1.0)
    with pytest.raises(ValueError):
        compression_point(PIN, rapp(PIN)[:-1], 1.0)


def test_am_pm_unwraps_and_interpolates():
    pin = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    phase = np.array([175.0, 176.0, 178.0, 183.0, 190.0])
    wrapped = (phase + 180) % 360 - 180          # 183 reads -177
    assert am_pm_deg(wrapped, pin, 2.5) == pytest.approx(5.5)
    assert am_pm_deg(wrapped, pin, 4.0) == pytest.approx(15.0)
    with pytest.raises(ValueError):
        am_pm_deg(wrapped, pin, 5.0)


def test_bracket_wider_than_the_step_is_rejected():
    pin = np.array([-30.0, -6.0, -4.5])
    pout = pin + np.array([20.0, 16.5, 15.0])
    with pytest.raises(NotBracketedError):
        compression_point(pin, pout, 3.0, max_step_db=1.5)
    pin_in, _ = compression_point(pin, pout, 3.0)
    assert -30.0 < pin_in < -6.0


LEVELS = np.array([-8.0, -6.0, -4.0, -2.0, 0.0])


def test_input_reaching_known_answer():
    # 1.5 V lies half way from 1.4 V at -2 dBm to 1.6 V at 0 dBm
    assert input_reaching(LEVELS, [1.0, 1.2, 1.3, 1.4, 1.6], 1.5) == (pytest.approx(-1.0), 4)
    assert input_reaching(LEVELS, [1.0, 1.2, 1.5, 1.7, 1.9], 1.5) == (pytest.approx(-4.0), 2)


def test_input_reaching_unequal_steps_either_way():
    # a limit near the lower value lands near the lower level, and near the upper value near the upper level
    assert input_reaching([0.0, 2.0], [1.4, 1.8], 1.5)[0] == pytest.approx(0.5)
    assert input_reaching([0.0, 2.0], [1.2, 1.6], 1.5)[0] == pytest.approx(1.5)


def test_input_reaching_takes_the_first_crossing():
    assert input_reaching(LEVELS, [1.0, 1.6, 1.4, 1.7, 1.8], 1.5) == (pytest.approx(-8 + 2 * 0.5 / 0.6), 1)


def test_input_reaching_outside_the_levels_gives_the_side():
    with pytest.raises(NotBracketedError) as below:
        input_reaching(LEVELS, [1.5, 1.6, 1.7, 1.8, 1.9], 1.5)
    assert below.value.side == "below"
    with pytest.raises(NotBracketedError) as above:
        input_reaching(LEVELS, [1.0, 1.1, 1.2, 1.3, 1.4], 1.5)
    assert above.value.side == "above"


def test_input_reaching_rejects_garbled_levels():
    with pytest.raises(ValueError):
        input_reaching(LEVELS, [1.0, 1.2, float("nan"), 1.6, 1.8], 1.5)
    with pytest.raises(ValueError):
        input_reaching(LEVELS, ["1.0", "1.2", "1.4", "x", "1.8"], 1.5)
    with pytest.raises(ValueError):
        input_reaching(LEVELS[::-1], [1.0, 1.2, 1.4, 1.6, 1.8], 1.5)
    with pytest.raises(ValueError):
        input_reaching(LEVELS, [1.0, 1.2, 1.4, 1.6], 1.5)
