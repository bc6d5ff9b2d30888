"""Port powers, supply power and PAE on a synthetic amplifier."""
import numpy as np
import pytest

from moiety.rf import SwappedPortsError, pae_pct, port_powers, supply_power_w

F0 = 2.44e9
T = np.linspace(0, 30 / F0, 30 * 200 + 1)
WT = 2 * np.pi * F0 * T


def amplifier(r_in=50.0, vs_peak=1.0):
    """Source EMF, input node (source 50 ohm into r_in) and output node (10x, inverted)."""
    vs = vs_peak * np.cos(WT + 0.3)
    vin = vs * r_in / (50.0 + r_in)
    vout = -10 * vin
    return vs, vin, vout


def test_matched_amplifier():
    vs, vin, vout = amplifier()
    p = port_powers(T, vs, vin, vout, F0)
    assert p["available_w"] == pytest.approx(1 / 400, rel=1e-3)   # 1 V peak EMF, 50 ohm
    assert p["delivered_w"] == pytest.approx(1 / 400, rel=1e-3)
    assert p["output_w"] == pytest.approx(25 / 100, rel=1e-3)     # 5 V peak across 50 ohm
    assert abs(p["v_out"] / p["v_in"]) == pytest.approx(10, rel=1e-6)
    assert np.degrees(np.angle(p["v_source"])) == pytest.approx(np.degrees(0.3), abs=0.1)


def test_mismatched_input_takes_less_than_available():
    # 100 ohm input: |gamma| = 1/3, so 8/9 of the available power enters.
    vs, vin, vout = amplifier(r_in=100.0)
    p = port_powers(T, vs, vin, vout, F0)
    assert p["delivered_w"] / p["available_w"] == pytest.approx(8 / 9, rel=1e-3)


def test_swapped_ports_raise():
    vs, vin, vout = amplifier()
    with pytest.raises(SwappedPortsError, match="swapped"):
        port_powers(T, vs, vout, vin, F0)
    assert issubclass(SwappedPortsError, ValueError)


def test_supply_power_and_pae():
    i = 0.010 + 0.005 * np.cos(WT) + 0.002 * np.cos(2 * WT)
    p_dc = supply_power_w(T, np.full_like(T, 1.8), i, F0)
    assert p_dc == pytest.approx(0.018, rel=1e-4)
    assert supply_power_w(T, 1.8, i, F0) == pytest.approx(p_dc)
    assert pae_pct(0.010, 0.001, 0.018) == pytest.approx(50.0)
    with pytest.raises(ValueError):
        pae_pct(0.010, 0.001, 0.0)
