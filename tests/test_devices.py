"""Peak device voltages and the worst device, independent of dict order."""
import numpy as np
import pytest

from moiety.devices import peak, peaks, worst

PH = np.linspace(0, 2 * np.pi, 201)
F0 = 2.44e9


def device(vd_peak, vg=0.6):
    return {"d": 1.0 + vd_peak * np.sin(PH), "g": np.full_like(PH, vg), "s": np.zeros_like(PH)}


def sampled(points_per_period, spread, seed, periods=10):
    """Times at about points_per_period a period, each step off by up to spread of the mean step."""
    rng = np.random.default_rng(seed)
    steps = 1 + spread * rng.uniform(-1, 1, periods * points_per_period)
    return np.concatenate([[0], np.cumsum(steps)]) / (points_per_period * F0) + rng.uniform(0, 1 / F0)


def test_peaks_known_answer():
    p = peaks(PH, {"m1": device(0.5)})["m1"]
    assert p["vdg"] == pytest.approx(0.9)    # max |1.5 - 0.6|
    assert p["vds"] == pytest.approx(1.5)
    assert p["vgs"] == pytest.approx(0.6)


@pytest.mark.parametrize("spread", [0.0, 0.5])
def test_peak_of_a_sine_at_20_points_a_period(spread):
    print(f"sine peaks at 20 points a period, steps spread by {spread}")
    for seed in range(50):
        t = sampled(20, spread, seed)
        phase = np.random.default_rng(100 + seed).uniform(0, 2 * np.pi)
        for amplitude in (0.3, 1.3):
            x = 0.2 + amplitude * np.cos(2 * np.pi * F0 * t + phase)
            assert peak(t, x) == pytest.approx(0.2 + amplitude, abs=1e-4 * amplitude)


def test_peak_beats_the_largest_sample():
    t = (np.arange(200) + 0.5) / (20 * F0)
    x = np.cos(2 * np.pi * F0 * t)
    assert np.max(x) == pytest.approx(np.cos(np.pi / 20))
    assert peak(t, x) == pytest.approx(1.0, abs=1e-4)
    assert peak(t, -x) == pytest.approx(1.0, abs=1e-4)


def test_an_edge_into_a_flat_top_keeps_the_top():
    t = np.linspace(0, 1e-9, 60)
    for start in (0.45e-9, 0.451e-9, 0.4555e-9):
        assert peak(t, np.clip((t - start) / 50e-12, 0, 1)) == pytest.approx(1.0, abs=1e-12)


def test_peaks_reject_garbled_input():
    t = sampled(20, 0.5, 3, periods=2)
    wave = {"d": np.sin(2 * np.pi * F0 * t), "g": np.zeros_like(t), "s": np.zeros_like(t)}
    with pytest.raises(ValueError, match="equal length"):
        peaks(t[:-1], {"m1": wave})
    with pytest.raises(ValueError, match="equal length"):
        peaks(t, {"m1": {**wave, "g": wave["g"][:-3]}})
    with pytest.raises(ValueError, match="increasing"):
        peaks(t[::-1], {"m1": wave})
    repeated = t.copy()
    repeated[5] = repeated[4]
    with pytest.raises(ValueError, match="increasing"):
        peaks(repeated, {"m1": wave})
    with pytest.raises(ValueError):
        peaks(np.array([]), {"m1": {"d": [], "g": [], "s": []}})


def test_worst_does_not_depend_on_order():
    waves = {"xpa.m_cas": device(0.9), "xpa.m_cs": device(0.4), "xbias.m1": device(0.1)}
    forward = peaks(PH, waves)
    backward = peaks(PH, dict(reversed(list(waves.items()))))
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
