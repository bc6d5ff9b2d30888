"""EDR drive: power, spectrum and DEVM on linear and compressed models with known answers."""
import json
from pathlib import Path

import numpy as np
import pytest

from moiety import edr
from moiety.rapp import Rapp, amplitude

CASE = Path(__file__).parent / "cases" / "model.json"

LINEAR = Rapp(gain=10.0, v_sat=1e6, p=2.0)
COMPRESSED = Rapp(gain=10.0, v_sat=float(amplitude(10.0)), p=1.0, alpha=-30.0, beta=200.0)

# the truncated filters leave 0.27% of DEVM on a linear model
LINEAR_DEVM_PCT = 1.0


@pytest.fixture(scope="module")
def linear():
    print("linear 20 dB model at 0 dBm")
    return edr.run(LINEAR, 0.0)


@pytest.fixture(scope="module")
def compressed():
    print("model saturating at 10 dBm, driven at 0 dBm")
    return edr.run(COMPRESSED, 0.0)


def test_symbols_are_pi4_dqpsk():
    print("phase steps of one PRBS15 period")
    steps = edr.phase_steps()
    assert steps.size == (2 ** 15 - 1) // 2
    assert np.allclose(np.abs(steps) % (np.pi / 2), np.pi / 4)
    counts = [np.sum(np.isclose(steps, step)) for step in edr.PHASE_STEPS.values()]
    assert np.allclose(counts, steps.size / 4, rtol=0.05)
    assert np.array_equal(steps, edr.phase_steps())
    assert np.allclose(np.abs(edr.symbols()), 1)


def test_filter_pair_is_nyquist():
    print("root-raised-cosine pair sampled at whole symbols")
    h = edr.rrc()
    assert np.sum(h ** 2) == pytest.approx(1.0)
    assert np.allclose(h, h[::-1])
    pair = np.convolve(h, h)[h.size - 1::edr.OVERSAMPLING]
    centre = np.argmax(np.abs(pair))
    assert pair[centre] == pytest.approx(1.0, abs=1e-3)
    assert np.max(np.abs(np.delete(pair, centre))) < 5e-3


def test_input_power_is_the_requested_level():
    print("envelope at -7.3 dBm average")
    x = edr.envelope(-7.3)
    kept = x[edr.steady(edr.symbols().size)]
    assert 10 * np.log10(np.mean(np.abs(kept) ** 2) / 100 / 1e-3) == pytest.approx(-7.3, abs=1e-9)


def test_output_power_known_answer(linear):
    print(f"0 dBm into 20 dB gives {linear['pout_dbm']:.4f} dBm")
    assert linear["pout_dbm"] == pytest.approx(20.0, abs=0.05)


def test_spectrum_holds_the_output_power(linear):
    print("integral of the output density against the output power")
    density_w = 10 ** (linear["psd_dbm_per_mhz"] / 10) * 1e-3
    total = 10 * np.log10(np.sum(density_w) * linear["resolution_mhz"] / 1e-3)
    assert total == pytest.approx(linear["pout_dbm"], abs=0.05)
    assert linear["resolution_mhz"] == pytest.approx(edr.RESOLUTION / 1e6)


def test_linear_model_keeps_the_input_spectrum(linear):
    print(f"linear model: DEVM {linear['devm_pct']:.3f}%, ACP {linear['acp_2mhz_dbm']:.2f} and "
          f"{linear['acp_3mhz_dbm']:.2f} dBm")
    assert linear["devm_pct"] < LINEAR_DEVM_PCT

    # the input's own adjacent-channel power, the filter floor, moved up by the gain
    offset, density = edr.spectrum(edr.envelope(0.0)[edr.steady(edr.symbols().size)])
    for mhz in (2, 3):
        floor = max(edr.band_dbm(offset, density, sign * mhz * 1e6) for sign in (-1, 1))
        assert linear[f"acp_{mhz}mhz_dbm"] == pytest.approx(floor + LINEAR.gain_db, abs=0.01)
    assert edr.misses(linear) == []


def test_compression_raises_acp_and_devm(linear, compressed):
    print(f"compressed model: out {compressed['pout_dbm']:.2f} dBm, DEVM {compressed['devm_pct']:.2f}%, "
          f"ACP {compressed['acp_2mhz_dbm']:.2f} and {compressed['acp_3mhz_dbm']:.2f} dBm")
    assert compressed["pout_dbm"] < 10.0
    assert compressed["devm_pct"] > 10 * linear["devm_pct"]
    assert compressed["acp_2mhz_dbm"] > linear["acp_2mhz_dbm"] + 20
    assert compressed["acp_3mhz_dbm"] > linear["acp_3mhz_dbm"] + 20
    assert "acp_3mhz" in edr.misses(compressed)


def test_regrowth_does_not_alias(compressed):
    print("compressed model at twice the oversampling")
    finer = edr.run(COMPRESSED, 0.0, oversampling=2 * edr.OVERSAMPLING)
    for key in ("pout_dbm", "acp_2mhz_dbm", "acp_3mhz_dbm"):
        assert finer[key] == pytest.approx(compressed[key], abs=0.05)
    assert finer["devm_pct"] == pytest.approx(compressed["devm_pct"], rel=0.02)


@pytest.mark.parametrize("level", [np.nan, np.inf, "high", "0", None, True, [0.0, 1.0]])
def test_garbled_level_fails(level):
    print(f"input level {level!r}")
    with pytest.raises(ValueError):
        edr.run(LINEAR, level)


@pytest.mark.parametrize("model", [lambda x: 10 * x, {"gain": 10.0}, None])
def test_wrong_model_type_fails(model):
    print(f"model {model!r}")
    with pytest.raises(TypeError):
        edr.run(model, 0.0)


def test_non_finite_figure_misses_its_limit(linear):
    print("NaN DEVM against its limit")
    assert edr.misses({**linear, "devm_pct": float("nan")}) == ["devm"]


def test_model_file_is_read():
    print(f"reading {CASE.name}")
    model, record = edr.load_model(CASE, "tt")
    assert model == Rapp(11.75, 1.49, 1.2, -34.6, 221.6)
    assert record["sweep"]["pin_dbm"][0] == -30.0


GARBLED = {
    "no beta": lambda record: record.pop("beta"),
    "no sweep phase": lambda record: record["sweep"].pop("phase_deg"),
    "NaN gain": lambda record: record.update(gain=float("nan")),
    "v_sat as text": lambda record: record.update(v_sat="1.49"),
    "gain_db 6 dB off": lambda record: record.update(gain_db=record["gain_db"] + 6.0),
    "p1db error of the wrong sign": lambda record: record.update(p1db_error_db=-record["p1db_error_db"]),
    "another corner": lambda record: record.update(corner="ss_hot"),
    "empty sweep": lambda record: record["sweep"].update(pout_dbm=[]),
}


@pytest.mark.parametrize("label", GARBLED)
def test_garbled_model_file_fails(tmp_path, label):
    record = json.loads(CASE.read_text())
    GARBLED[label](record)
    path = tmp_path / "model.json"
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError) as refused:
        edr.load_model(path, "tt")
    print(f"{label}: {refused.value}")


def test_missing_model_file_fails(tmp_path):
    print("model file that is not there")
    with pytest.raises(FileNotFoundError):
        edr.load_model(tmp_path / "model.json")
