"""Sliding mismatch record: seeds, figures and three sigma from fake sample folders."""
import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
ROWS = [{"name": "slide_vdg", "figure": "slide.vdg_p1db_slide_v", "max": 1.5, "unit": "V"},
        {"name": "slide_p1db", "figure": "slide.p1db_slide_dbm", "min": 10, "unit": "dBm"},
        {"name": "slide_pae", "figure": "slide.pae_5dbm_slide_pct", "min": 8, "unit": "%"}]


@pytest.fixture(scope="module")
def record():
    sys.path.insert(0, str(ROOT / "records"))
    try:
        spec = importlib.util.spec_from_file_location("slide_mismatch_record",
                                                      ROOT / "records" / "slide_mismatch_record.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        sys.path.remove(str(ROOT / "records"))
    return module


def sample_folder(runs, corner, number, seed, figures):
    folder = runs / "spec" / "slide" / f"{corner}_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run\n.option seed={seed} method=gear reltol=1e-4\n.temp 105\n")
    (folder / "post.log").write_text("slide: reading\n" + "".join(f"{name} = {value}\n"
                                                                  for name, value in figures.items()))


def figures(vdg, p1db, pae):
    return {"vdg_p1db_slide_v": vdg, "p1db_slide_dbm": p1db, "pae_5dbm_slide_pct": pae,
            "pin_p1db_slide_dbm": -3.8, "gain_slide_db": 15.0, "floor_g_ps_v": 0.56, "sink_g_high_v": 0.57}


def test_sample_gives_its_seed_and_figures(tmp_path, record):
    print("record: one sample folder with seed 7")
    sample_folder(tmp_path, "ff_hot", 3, 7, figures(1.49, 10.2, 8.4))
    sample = record.read_sample(tmp_path, "ff_hot", 3)
    assert sample["seed"] == 7 and not sample["failures"]
    assert sample["figures"]["vdg_p1db_slide_v"] == pytest.approx(1.49)


def test_sample_without_a_figure_or_seed_fails(tmp_path, record):
    print("record: a sample whose post script stopped before the PAE, and one with no deck")
    partial = figures(1.49, 10.2, 8.4)
    del partial["pae_5dbm_slide_pct"]
    sample_folder(tmp_path, "ff_hot", 1, 1, partial)
    sample = record.read_sample(tmp_path, "ff_hot", 1)
    assert any("pae_5dbm_slide_pct" in failure for failure in sample["failures"])
    missing = record.read_sample(tmp_path, "ss_hot", 2)
    assert missing["seed"] is None and missing["failures"]


def test_summary_takes_three_sigma_towards_each_limit(tmp_path, record):
    print("record: three samples at ff_hot, vdg 1.46 to 1.50 V, PAE 8.2 to 8.6%")
    for number, (vdg, pae) in enumerate([(1.50, 8.2), (1.46, 8.6), (1.48, 8.4)], start=1):
        sample_folder(tmp_path, "ff_hot", number, number, figures(vdg, 10.2, pae))
    sampled = [record.read_sample(tmp_path, "ff_hot", number) for number in (1, 2, 3)]
    table = {entry["row"]: entry for entry in record.summarise(sampled, ROWS, ["ff_hot"])}
    assert table["slide_vdg"]["three_sigma"] == pytest.approx(1.48 + 3 * 0.02)
    assert not table["slide_vdg"]["met"]
    assert table["slide_pae"]["three_sigma"] == pytest.approx(8.4 - 3 * 0.2)
    assert not table["slide_pae"]["met"]
    assert math.isclose(table["slide_p1db"]["three_sigma"], 10.2) and table["slide_p1db"]["met"]


def test_failed_samples_are_left_out_of_the_statistic(tmp_path, record):
    sample_folder(tmp_path, "ss_hot", 1, 1, figures(1.30, 10.4, 9.7))
    sample_folder(tmp_path, "ss_hot", 2, 2, figures(1.32, 10.6, 9.9))
    broken = figures(1.90, 5.0, 1.0)
    del broken["p1db_slide_dbm"]
    sample_folder(tmp_path, "ss_hot", 3, 3, broken)
    sampled = [record.read_sample(tmp_path, "ss_hot", number) for number in (1, 2, 3)]
    table = {entry["row"]: entry for entry in record.summarise(sampled, ROWS, ["ss_hot"])}
    assert table["slide_vdg"]["spread"]["count"] == 2
    assert table["slide_vdg"]["spread"]["largest"] == pytest.approx(1.32)
