"""Sliding sweep figures on curves with known answers."""
import pytest

from moiety import slide
from moiety.compression import NotBracketedError

PIN = [-30, -20, -18, -16, -14, -12]


def test_expansion_reads_the_peak_before_the_point():
    print("slide: a 0.4 dB bump at -16 dBm, then a fall")
    gain = [18.0, 18.1, 18.2, 18.4, 18.0, 16.0]
    assert slide.expansion_db(PIN, gain, -15) == pytest.approx(0.4)


def test_expansion_interpolates_at_the_point():
    print("slide: a rising gain, cut halfway between two levels")
    gain = [18.0, 18.0, 18.0, 18.2, 18.6, 18.0]
    assert slide.expansion_db(PIN, gain, -15) == pytest.approx(0.4)
    assert slide.expansion_db(PIN, gain, -16) == pytest.approx(0.2)


def test_expansion_of_a_falling_gain_is_zero():
    gain = [18.0, 17.9, 17.8, 17.5, 17.0, 16.0]
    assert slide.expansion_db(PIN, gain, -13) == pytest.approx(0.0)


def test_upto_rejects_a_point_outside_the_sweep():
    with pytest.raises(ValueError):
        slide.upto(PIN, [1, 2, 3, 4, 5, 6], -8)


def test_compression_against_the_small_signal_gain():
    print("slide: 15 dB small-signal gain, a run of -4 dBm in and 10 dBm out")
    assert slide.compression_db(15.0, -4.0, 10.0) == pytest.approx(1.0)
    assert slide.compression_db(15.0, -4.0, 11.5) == pytest.approx(-0.5)
    assert slide.compression_db(14.0, -4.0, 10.0) == pytest.approx(0.0)


def test_compression_rejects_a_missing_figure():
    with pytest.raises(ValueError):
        slide.compression_db(15.0, float("nan"), 10.0)
    with pytest.raises((ValueError, TypeError)):
        slide.compression_db(15.0, None, 10.0)


def test_value_at_output_is_interpolated_either_order():
    print("slide: PAE of 8% and 12% at 4 and 6 dBm, read at 5 dBm")
    assert slide.at_output([4, 6], [8, 12], 5) == pytest.approx(10)
    assert slide.at_output([6, 4], [12, 8], 5) == pytest.approx(10)
    assert slide.at_output([4, 6], [8, 12], 5.5) == pytest.approx(11)


def test_value_at_output_must_be_bracketed():
    with pytest.raises(NotBracketedError):
        slide.at_output([5.2, 6], [8, 12], 5)
    with pytest.raises(ValueError):
        slide.at_output([4], [8], 5)


def test_clamp_names_the_gate_that_rises_most_either_order():
    print("slide: g_ps 2% over, g_drv 1% over, keyed in both orders")
    reference = {"g_drv": 0.8, "g_ps": 0.7}
    first = slide.clamp_pct({"g_drv": [0.7, 0.808], "g_ps": [0.6, 0.714]}, reference)
    second = slide.clamp_pct({"g_ps": [0.6, 0.714], "g_drv": [0.7, 0.808]}, reference)
    assert first == second
    assert first[0] == "g_ps" and first[1] == pytest.approx(2.0)


def test_clamp_below_the_reference_is_negative():
    gate, rise = slide.clamp_pct({"g_ps": [0.6, 0.65]}, {"g_ps": 0.7})
    assert rise == pytest.approx(-100 * 0.05 / 0.7)


def test_clamp_needs_the_same_gates():
    with pytest.raises(ValueError):
        slide.clamp_pct({"g_ps": [0.6]}, {"g_drv": 0.7})
    with pytest.raises(ValueError):
        slide.clamp_pct({}, {})
