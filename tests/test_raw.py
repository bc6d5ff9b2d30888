"""The raw reader against files that ngspice writes from tests/cases/sine.sp."""
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from moiety.raw import RawError, read_raw, read_raws
from moiety.spectrum import tone

DECK = Path(__file__).parent / "cases" / "sine.sp"
R, C, F = 1e3, 159.155e-12, 1e6


@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    """Run the deck once with ngspice, one thread; a missing ngspice fails the tests."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH; the raw reader cannot be checked")
    out = tmp_path_factory.mktemp("ngspice")
    run = subprocess.run(["ngspice", "-b", str(DECK)], cwd=out, capture_output=True, text=True,
                         timeout=120, env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert run.returncode == 0, run.stdout + run.stderr
    for name in ("tran_binary", "tran_ascii", "ac_binary", "ac_ascii", "two_plots"):
        assert (out / f"{name}.raw").is_file(), f"ngspice wrote no {name}.raw:\n{run.stdout}"
    return out


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_transient_source_is_the_sine(raws, form):
    raw = read_raw(raws / f"tran_{form}.raw")
    assert raw.plotname == "Transient Analysis"
    assert raw.names == ["time", "v(in)", "v(out)", "i(v1)"]
    assert raw["v(in)"].dtype == np.float64
    assert raw.time[-1] == pytest.approx(10e-6)
    np.testing.assert_allclose(raw["in"], np.sin(2 * np.pi * F * raw.time), atol=1e-9)


def test_ascii_equals_binary(raws):
    a, b = read_raw(raws / "tran_ascii.raw"), read_raw(raws / "tran_binary.raw")
    for name in b.names:
        np.testing.assert_allclose(a[name], b[name], rtol=1e-13, atol=1e-300)


def test_rc_output_at_the_corner(raws):
    # At the corner frequency the output is 1/sqrt(2) of the input, 45 deg behind.
    raw = read_raw(raws / "tran_binary.raw")
    v = tone(raw.time, raw["V(OUT)"], F, cycles=5)
    assert abs(v) == pytest.approx(2 ** -0.5, rel=5e-3)
    assert np.degrees(np.angle(v)) == pytest.approx(-90 - 45, abs=0.5)


def test_branch_current_names(raws):
    raw = read_raw(raws / "tran_binary.raw")
    i = raw["i(v1)"]
    np.testing.assert_array_equal(i, raw["V1#branch"])
    np.testing.assert_array_equal(i, raw["I(V1)"])
    # The source current flows from its + node through the source: -(vin - vout)/R.
    np.testing.assert_allclose(i, (raw["out"] - raw["in"]) / R, atol=1e-12)


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_complex_ac_is_the_rc_response(raws, form):
    raw = read_raw(raws / f"ac_{form}.raw")
    assert raw.plotname == "AC Analysis"
    f = raw.frequency
    assert f[0] == pytest.approx(1e3) and f[-1] == pytest.approx(100e6)
    assert raw["v(out)"].dtype == np.complex128
    np.testing.assert_allclose(raw["out"], 1 / (1 + 2j * np.pi * f * R * C), rtol=1e-9)


def test_every_plot_of_a_file(raws):
    plots = read_raws(raws / "two_plots.raw")
    assert [p.plotname for p in plots] == ["Transient Analysis", "AC Analysis"]
    assert read_raw(raws / "two_plots.raw").plotname == "Transient Analysis"
    assert len(plots[1].frequency) == 51
    tran = read_raw(raws / "tran_binary.raw")
    np.testing.assert_array_equal(plots[0][plots[0].names[1]], tran["v(out)"])


def test_unknown_vector_names_itself_and_the_others(raws):
    with pytest.raises(RawError, match=r"'v\(nowhere\)'.*available: time, v\(in\)"):
        read_raw(raws / "tran_binary.raw")["v(nowhere)"]


def _cut_inside_last_number(data):
    return data.rstrip()[:-3]


@pytest.mark.parametrize("name, cut", [
    ("tran_binary", lambda d: d[:-300]),
    ("tran_binary", lambda d: d[:-1]),
    ("ac_binary", lambda d: d[:-300]),
    ("tran_ascii", lambda d: d[:-300]),
    ("tran_ascii", _cut_inside_last_number),
    ("two_plots", lambda d: d[:-300]),
])
def test_truncated_file_raises(raws, tmp_path, name, cut):
    bad = tmp_path / "cut.raw"
    bad.write_bytes(cut((raws / f"{name}.raw").read_bytes()))
    with pytest.raises(RawError, match="truncated"):
        read_raws(bad)
    with pytest.raises(RawError, match="truncated"):
        read_raw(bad)


@pytest.mark.parametrize("old, new", [
    (b"No. Points:", b"Points:"),
    (b"No. Variables:", b"Variable count:"),
    (b"Variables:\n", b""),
    (b"Binary:\n", b""),
    (b"No. Points: ", b"No. Points: many"),
    (b"No. Variables: 4", b"No. Variables: four"),
    (b"Flags: real", b"Flags: odd"),
    (b"\t2\tv(out)", b"\t7\tv(out)"),
])
def test_garbled_header_raises(raws, tmp_path, old, new):
    data = (raws / "tran_binary.raw").read_bytes()
    assert old in data
    bad = tmp_path / "garbled.raw"
    bad.write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawError, match="garbled header"):
        read_raw(bad)


def test_missing_and_empty_files_raise(tmp_path):
    with pytest.raises(RawError, match="no such"):
        read_raw(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read_raw(tmp_path / "empty.raw")
