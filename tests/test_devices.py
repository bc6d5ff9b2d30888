"""Peak device voltages and the worst device, independent of dict order."""
import numpy as np
import pytest

from moiety.devices import peaks, worst

PH = np.linspace(0, 2 * np.pi, 201)


def device(vd_peak, vg=0.6):
    return {"d": 1.0 + vd_peak * np.sin(PH), "g": np.full_like(PH, vg), "s": np.zeros_like(PH)}


def test_peaks_known_answer():
    p = peaks({"m1": device(0.5)})["m1"]
    assert p["vdg"] == pytest.approx(0.9)    # max |1.5 - 0.6|
    assert p["vds"] == pytest.approx(1.5)
    assert p["vgs"] == pytest.approx(0.6)


def test_worst_does_not_depend_on_order():
    waves = {"xpa.m_cas": device(0.9), "xpa.m_cs": device(0.4), "xbias.m1": device(0.1)}
    forward = peaks(waves)
    backward = peaks(dict(reversed(list(waves.items()))))
    assert worst(forward) == worst(backward) == ("xpa.m_cas", pytest.approx(1.3))
    assert worst(forward, "vds")[0] == worst(backward, "vds")[0] == "xpa.m_cas"


def test_ties_go_to_the_first_name():
    p = {"b": {"vdg": 1.0, "vds": 1.0, "vgs": 0.5}, "a": {"vdg": 1.0, "vds": 0.9, "vgs": 0.5}}
    assert worst(p) == ("a", 1.0)
    assert worst(dict(reversed(list(p.items())))) == ("a", 1.0)


def test_worst_rejects_empty_and_unknown():
    with pytest.raises(ValueError):
        worst({})
    with pytest.raises(ValueError):
        worst({"a": {"vdg": 1.0, "vds": 1.0, "vgs": 1.0}}, "vbs")
