"""Supply current curve and average PAE: known answers, and garbled inputs that must fail."""
import json
from pathlib import Path

import numpy as np
import pytest

from moiety import edr, supply
from moiety.rapp import Rapp, amplitude

MODEL_CASE = Path(__file__).parent / "cases" / "model.json"

LINEAR = Rapp(gain=10.0, v_sat=1e6, p=2.0)
COMPRESSED = Rapp(gain=10.0, v_sat=float(amplitude(10.0)), p=1.0, alpha=-30.0, beta=200.0)
FLAT = supply.SupplyCurve([-30.0, 10.0], [55.0, 55.0])

# a sliding sweep's shape: a floor, a steep rise where the detector throttles the sink, then the constant bias
SLIDING_PIN = [-30.0, -21.0, -19.0, -17.0, -15.0, -13.0, -12.0, -11.0, -10.0, -9.0, -8.0, -7.0, -6.0]
SLIDING_IDD = [18.0, 18.1, 18.4, 19.2, 21.5, 25.0, 27.0, 28.6, 29.8, 30.6, 31.2, 31.6, 31.8]
SLIDING = supply.SupplyCurve(SLIDING_PIN, SLIDING_IDD)


def test_curve_passes_through_every_level():
    print("sliding-like sweep at its own levels")
    assert np.allclose(SLIDING(amplitude(SLIDING_PIN)), SLIDING_IDD, rtol=0, atol=1e-12)


def test_curve_is_monotonic_between_levels():
    print("sliding-like sweep on a fine grid")
    grid = amplitude(np.linspace(-30, -6, 2001))
    current = SLIDING(grid)
    assert np.all(np.diff(current) >= 0)
    assert current.min() == pytest.approx(18.0) and current.max() == pytest.approx(31.8)


def test_curve_holds_its_ends():
    print("below the lowest and above the highest level")
    assert SLIDING(0.0) == pytest.approx(18.0)
    assert SLIDING(amplitude(10.0)) == pytest.approx(31.8)
    assert SLIDING.beyond(amplitude([-40.0, -10.0, 0.0, 3.0])) == pytest.approx(0.5)


def test_constant_envelope_gives_the_cw_pae():
    # 0 dBm into 20 dB is 100 mW out for 1 mW in, and 1.8 V at 55 mA is 99 mW, so PAE is exactly 100%
    print("constant envelope at 0 dBm through a linear 20 dB model")
    curve = supply.SupplyCurve([-30.0, -10.0, 0.0, 5.0], [20.0, 30.0, 55.0, 60.0])
    envelope = np.full(1000, amplitude(0.0)) * np.exp(1j * np.linspace(0, 20, 1000))
    result = supply.average_pae(LINEAR, curve, 1.8, envelope)
    print(f"  {result['idd_ma']:.4f} mA, PAE {result['pae_pct']:.4f}%")
    assert result["idd_ma"] == pytest.approx(55.0, rel=1e-12)
    assert result["pout_w"] == pytest.approx(0.1, rel=1e-9)
    assert result["pin_w"] == pytest.approx(1e-3, rel=1e-9)
    assert result["pae_pct"] == pytest.approx(100.0, rel=1e-9)
    assert result["beyond_pct"] == 0.0


def test_constant_envelope_matches_cw_on_a_compressed_model():
    print("constant envelope at -3 dBm through a compressed model")
    a = float(amplitude(-3.0))
    cw_out = float(COMPRESSED.am_am(a)) ** 2 / 100
    cw_pae = 100 * (cw_out - a ** 2 / 100) / (1.71 * float(SLIDING(a)) * 1e-3)
    result = supply.average_pae(COMPRESSED, SLIDING, 1.71, np.full(64, a + 0j))
    print(f"  CW {cw_pae:.4f}%, average {result['pae_pct']:.4f}%")
    assert result["pae_pct"] == pytest.approx(cw_pae, rel=1e-9)


def test_edr_drive_with_a_flat_current():
    # the drive's average input is exactly 0 dBm, so a linear 20 dB model gives 99 mW over 99 mW again
    print("EDR drive at 0 dBm average through a linear 20 dB model, 55 mA throughout")
    result = edr.average_pae(LINEAR, FLAT, 1.8, 0.0)
    print(f"  PAE {result['pae_pct']:.4f}%")
    assert result["pae_pct"] == pytest.approx(100.0, rel=1e-9)


def test_peaks_cost_pae_under_compression():
    print("EDR drive against a constant envelope of the same average, compressed model")
    drive = edr.average_pae(COMPRESSED, SLIDING, 1.8, -3.0)
    steady = supply.average_pae(COMPRESSED, SLIDING, 1.8, np.full(64, amplitude(-3.0) + 0j))
    print(f"  EDR {drive['pae_pct']:.3f}%, constant envelope {steady['pae_pct']:.3f}%")
    assert drive["pout_w"] < steady["pout_w"]
    assert 0 < drive["beyond_pct"] < 100


def test_input_for_output_known_answer():
    print("5 dBm average out of a linear 20 dB model")
    level = edr.input_for_output(LINEAR, 5.0, -40.0, 0.0)
    assert level == pytest.approx(-15.0, abs=2e-3)
    assert edr.output_dbm(LINEAR, level) == pytest.approx(5.0, abs=2e-3)


def test_input_for_output_outside_its_bounds_fails():
    print("30 dBm average out of a model saturating at 10 dBm")
    with pytest.raises(ValueError, match="outside"):
        edr.input_for_output(COMPRESSED, 30.0, -40.0, 10.0)


GARBLED_CURVES = {
    "NaN current": ([-30.0, -10.0, 0.0], [20.0, np.nan, 30.0]),
    "descending levels": ([-10.0, -30.0, 0.0], [20.0, 25.0, 30.0]),
    "repeated level": ([-30.0, -10.0, -10.0], [20.0, 25.0, 30.0]),
    "one level": ([-30.0], [20.0]),
    "unequal lengths": ([-30.0, -10.0, 0.0], [20.0, 25.0]),
    "negative current": ([-30.0, -10.0, 0.0], [20.0, -25.0, 30.0]),
    "currents of the wrong sign": ([-30.0, -10.0], [-0.02, -0.03]),
}


@pytest.mark.parametrize("label", GARBLED_CURVES)
def test_garbled_curve_fails(label):
    print(f"curve with {label}")
    with pytest.raises(supply.SupplyError):
        supply.SupplyCurve(*GARBLED_CURVES[label])


def test_model_record_without_current_fails():
    print(f"{MODEL_CASE.name} has no idd_ma in its sweep")
    record = json.loads(MODEL_CASE.read_text())
    with pytest.raises(supply.SupplyError, match="idd_ma"):
        supply.SupplyCurve.from_sweep(record["sweep"])


@pytest.mark.parametrize("sweep", [None, [], {"pin_dbm": [-30.0, -10.0], "idd_ma": "20, 30"},
                                   {"pin_dbm": [-30.0, -10.0], "idd_ma": [20.0, "thirty"]}])
def test_unreadable_sweep_fails(sweep):
    print(f"sweep {sweep!r}")
    with pytest.raises(supply.SupplyError):
        supply.SupplyCurve.from_sweep(sweep)


@pytest.mark.parametrize("vdd", [0.0, -1.8, np.nan, "1.8", None, True])
def test_garbled_vdd_fails(vdd):
    print(f"vdd {vdd!r}")
    with pytest.raises(ValueError):
        supply.average_pae(LINEAR, FLAT, vdd, np.ones(8, dtype=complex))


@pytest.mark.parametrize("envelope", [[], [np.nan, 0.1], np.ones((2, 4))])
def test_garbled_envelope_fails(envelope):
    print(f"envelope {envelope!r}")
    with pytest.raises(ValueError):
        supply.average_pae(LINEAR, FLAT, 1.8, envelope)


def test_wrong_types_fail():
    print("a function for a model, and a list for a curve")
    with pytest.raises(TypeError):
        supply.average_pae(lambda x: 10 * x, FLAT, 1.8, np.ones(8))
    with pytest.raises(TypeError):
        supply.average_pae(LINEAR, [55.0, 55.0], 1.8, np.ones(8))


# Sliding sweep in the layout of the slide bench's slide.json
def slide_record():
    pin = SLIDING_PIN
    return {"corner": "tt",
            "sweep": {"pin_dbm": pin, "pout_dbm": [level + 18 for level in pin], "phase_deg": [20.0] * len(pin),
                      "idd_ma": SLIDING_IDD, "pae_pct": [1.0] * len(pin)},
            "constant": {"pin_dbm": [-30.0, -17.0, -16.4], "pout_dbm": [-8.6, 4.8, 5.4],
                         "idd_ma": [31.0, 31.2, 31.3], "pae_pct": [0.1, 5.3, 6.0]}}


def test_slide_record_is_read(tmp_path):
    print("slide.json of a sliding-like sweep")
    path = tmp_path / "slide.json"
    path.write_text(json.dumps(slide_record()))
    sweep = edr.load_sweep(path, "tt")
    assert np.array_equal(sweep["idd_ma"], SLIDING_IDD)
    assert supply.SupplyCurve(sweep["pin_dbm"], sweep["idd_ma"])(0.0) == pytest.approx(18.0)


GARBLED_SLIDE = {
    "no idd_ma": lambda record: record["sweep"].pop("idd_ma"),
    "no corner": lambda record: record.pop("corner"),
    "another corner": lambda record: record.update(corner="ff_hot"),
    "NaN output": lambda record: record["sweep"]["pout_dbm"].__setitem__(3, float("nan")),
    "one level short": lambda record: record["sweep"]["phase_deg"].pop(),
    "current as text": lambda record: record["sweep"].update(idd_ma="18 mA"),
    "no sweep": lambda record: record.pop("sweep"),
}


@pytest.mark.parametrize("label", GARBLED_SLIDE)
def test_garbled_slide_record_fails(tmp_path, label):
    print(f"slide.json with {label}")
    record = slide_record()
    GARBLED_SLIDE[label](record)
    path = tmp_path / "slide.json"
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError):
        edr.load_sweep(path, "tt")


def test_missing_or_truncated_slide_record_fails(tmp_path):
    print("no slide.json, then half of one")
    with pytest.raises(OSError):
        edr.load_sweep(tmp_path / "slide.json", "tt")
    path = tmp_path / "slide.json"
    path.write_text(json.dumps(slide_record())[:200])
    with pytest.raises(ValueError):
        edr.load_sweep(path, "tt")
