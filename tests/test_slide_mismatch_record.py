"""Sliding mismatch record: seeds, the check against the post script, and three sigma, on fake sample folders."""
import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
ROWS = [{"name": "slide_vdg", "figure": "slide.vdg_p1db_slide_v", "max": 1.5, "unit": "V"},
        {"name": "slide_p1db", "figure": "slide.p1db_slide_dbm", "min": 10, "unit": "dBm"},
        {"name": "slide_pae", "figure": "slide.pae_5dbm_slide_pct", "min": 8, "unit": "%"}]
CORNER = {"name": "ff_hot", "vdd": 1.89, "params": {"vdd_core": 1.32}}


@pytest.fixture()
def record(monkeypatch):
    sys.path.insert(0, str(ROOT / "records"))
    try:
        spec = importlib.util.spec_from_file_location("slide_mismatch_record",
                                                      ROOT / "records" / "slide_mismatch_record.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        sys.path.remove(str(ROOT / "records"))

    # stand the raw files in with the figures that each fake folder holds
    def from_raws(folder, corner):
        text = (folder / "raw_figures").read_text()
        if text == "broken":
            raise module.raw.RawError("no such raw file")
        return {name: float(value) for name, value in (line.split("=") for line in text.split())}

    monkeypatch.setattr(module, "figures_from_raws", from_raws)
    return module


def figures(vdg, p1db, pae):
    return {"vdg_p1db_slide_v": vdg, "p1db_slide_dbm": p1db, "pae_5dbm_slide_pct": pae,
            "pin_p1db_slide_dbm": -3.8, "gain_slide_db": 15.0, "floor_g_ps_v": 0.56, "sink_g_high_v": 0.57}


def sample_folder(runs, number, values, printed=None, post_tail="slide: reading\n"):
    folder = runs / "spec" / "slide" / f"ff_hot_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run\n.option seed={number + 100} method=gear reltol=1e-4\n.temp 105\n")
    (folder / "raw_figures").write_text(values if isinstance(values, str) else
                                        " ".join(f"{name}={value}" for name, value in values.items()))
    printed = values if printed is None else printed
    lines = "".join(f"{name} = {value}\n" for name, value in printed.items()) if isinstance(printed, dict) else ""
    (folder / "post.log").write_text(post_tail + lines)


def test_sample_gives_its_seed_and_figures(tmp_path, record):
    print("record: one sample whose post script printed the figures of its raw files")
    sample_folder(tmp_path, 3, figures(1.49, 10.2, 8.4))
    sample = record.read_sample(tmp_path, CORNER, 3)
    assert sample["seed"] == 103 and not sample["failures"] and not sample["note"]
    assert sample["figures"]["vdg_p1db_slide_v"] == pytest.approx(1.49)


def test_sample_whose_post_script_disagrees_fails(tmp_path, record):
    print("record: the post script printed 1.4 V where the raw files give 1.49 V")
    sample_folder(tmp_path, 1, figures(1.49, 10.2, 8.4), printed=figures(1.4, 10.2, 8.4))
    sample = record.read_sample(tmp_path, CORNER, 1)
    assert any("vdg_p1db_slide_v" in failure for failure in sample["failures"])


def test_sample_whose_post_script_stopped_keeps_its_raw_figures(tmp_path, record):
    print("record: the post script stopped at the 3 dB point before printing")
    sample_folder(tmp_path, 2, figures(1.46, 9.9, 8.26), printed={},
                  post_tail="slide: reading\nNotBracketedError: the 3.0 dB point lies between -3.43 and -0.44 dBm\n")
    sample = record.read_sample(tmp_path, CORNER, 2)
    assert not sample["failures"]
    assert "3.0 dB point" in sample["note"]
    assert sample["figures"]["p1db_slide_dbm"] == pytest.approx(9.9)


def test_sample_without_raw_figures_or_deck_fails(tmp_path, record):
    sample_folder(tmp_path, 4, "broken")
    assert record.read_sample(tmp_path, CORNER, 4)["failures"]
    missing = record.read_sample(tmp_path, CORNER, 5)
    assert missing["seed"] is None and missing["failures"]


def test_summary_takes_three_sigma_towards_each_limit(tmp_path, record):
    print("record: three samples at ff_hot, vdg 1.46 to 1.50 V, PAE 8.2 to 8.6%")
    for number, (vdg, pae) in enumerate([(1.50, 8.2), (1.46, 8.6), (1.48, 8.4)], start=1):
        sample_folder(tmp_path, number, figures(vdg, 10.2, pae))
    sampled = [record.read_sample(tmp_path, CORNER, number) for number in (1, 2, 3)]
    table = {entry["row"]: entry for entry in record.summarise(sampled, ROWS, ["ff_hot"])}
    assert table["slide_vdg"]["three_sigma"] == pytest.approx(1.48 + 3 * 0.02)
    assert not table["slide_vdg"]["met"]
    assert table["slide_pae"]["three_sigma"] == pytest.approx(8.4 - 3 * 0.2)
    assert not table["slide_pae"]["met"]
    assert math.isclose(table["slide_p1db"]["three_sigma"], 10.2) and table["slide_p1db"]["met"]


def test_failed_samples_are_left_out_of_the_statistic(tmp_path, record):
    sample_folder(tmp_path, 1, figures(1.30, 10.4, 9.7))
    sample_folder(tmp_path, 2, figures(1.32, 10.6, 9.9))
    sample_folder(tmp_path, 3, "broken")
    sampled = [record.read_sample(tmp_path, CORNER, number) for number in (1, 2, 3)]
    table = {entry["row"]: entry for entry in record.summarise(sampled, ROWS, ["ff_hot"])}
    assert table["slide_vdg"]["spread"]["count"] == 2
    assert table["slide_vdg"]["spread"]["largest"] == pytest.approx(1.32)
