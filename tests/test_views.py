"""Touchstone views: naming, gathering and the read-back check on a fake run folder."""
import importlib.util
import os
import time
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def views():
    spec = importlib.util.spec_from_file_location("views", ROOT / "records" / "views.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fake_run(tmp_path, views, corner, gain=10.0, printed="20.000", bench="sparam"):
    """A signoff output folder whose sparam run at corner left a Touchstone and its post log."""
    run = tmp_path / "run"
    folder = run / "spec" / bench / corner
    folder.mkdir(parents=True)
    frequency = np.linspace(2.40e9, 2.48e9, 41)
    s = np.zeros((frequency.size, 2, 2), dtype=complex)
    s[:, 1, 0] = gain
    s[:, 0, 0] = s[:, 1, 1] = 0.3
    s[:, 0, 1] = 0.01
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)
    network.write_touchstone(Path(views.touchstone_name(corner)).stem, dir=folder, form="ri")
    (folder / "post.log").write_text(f"sparam: K lowest at 2.480 GHz\ns21_db = {printed}\nk_min = 9.0000\n")
    return run


def test_corners_and_names(views):
    print("corners of the limits file")
    assert views.corners(ROOT / "signoff" / "pa.limits.toml") == ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
    print("names of a corner run and of a mismatch sample")
    assert views.touchstone_name("ss_hot") == "pa_ss_hot.s2p"
    assert views.touchstone_name("tt", "3") == "pa_tt_seed_3.s2p"


def test_gather_copies_and_checks(tmp_path, views):
    print("gathering ff_cold from a fresh run")
    since = time.time() - 5
    run = fake_run(tmp_path, views, "ff_cold")
    target = views.gather(run, "ff_cold", tmp_path, since)
    assert target == tmp_path / "pa_ff_cold.s2p"
    assert target.read_bytes() == (run / "spec" / "sparam" / "ff_cold" / "pa_ff_cold.s2p").read_bytes()
    print("reading it back")
    network = skrf.Network(str(target))
    assert network.nports == 2
    assert network.s_db[20, 1, 0] == pytest.approx(20.0)


def test_slide_view_is_named_by_mode(tmp_path, views):
    print("gathering tt of the slide-high bench under its own prefix")
    since = time.time() - 5
    run = fake_run(tmp_path, views, "tt", bench="sparam_slide")
    target = views.gather(run, "tt", tmp_path, since, "sparam_slide")
    assert target == tmp_path / "pa_slide_tt.s2p"
    assert views.view_name("sparam", "tt") == "pa_tt.s2p"


def test_missing_touchstone_fails(tmp_path, views):
    print("gathering ss_cold from a run that left only tt")
    run = fake_run(tmp_path, views, "tt")
    with pytest.raises(SystemExit, match=r"pa_ss_cold\.s2p is missing"):
        views.gather(run, "ss_cold", tmp_path, 0)
    assert not (tmp_path / "pa_ss_cold.s2p").exists()


def test_stale_touchstone_fails(tmp_path, views):
    print("gathering a Touchstone older than its run")
    run = fake_run(tmp_path, views, "tt")
    source = run / "spec" / "sparam" / "tt" / "pa_tt.s2p"
    os.utime(source, (time.time() - 3600, time.time() - 3600))
    with pytest.raises(SystemExit, match="older than its run"):
        views.gather(run, "tt", tmp_path, time.time() - 60)
    assert not (tmp_path / "pa_tt.s2p").exists()


def test_s21_unlike_the_printed_figure_fails(tmp_path, views):
    print("Touchstone at 20 dB against a printed 21.395 dB")
    run = fake_run(tmp_path, views, "tt", printed="21.395")
    with pytest.raises(SystemExit, match="the bench printed 21.395"):
        views.gather(run, "tt", tmp_path, 0)
    assert not (tmp_path / "pa_tt.s2p").exists()


def test_missing_post_log_fails(tmp_path, views):
    print("run folder without its post log")
    run = fake_run(tmp_path, views, "tt")
    (run / "spec" / "sparam" / "tt" / "post.log").unlink()
    with pytest.raises(SystemExit, match="no .*post.log"):
        views.gather(run, "tt", tmp_path, 0)
