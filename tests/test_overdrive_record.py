"""Overdrive record: both bias modes at every corner, from fake post-script tables."""
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CORNERS = [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27, "params": {"vdd_core": 1.2}},
           {"name": "ff_hot", "process": "ff", "vdd": 1.89, "temp": 105, "res": "bcs", "cap": "bcs",
            "hbt": "bcs", "params": {"vdd_core": 1.32}}]


@pytest.fixture(scope="module")
def overdrive():
    sys.path.insert(0, str(ROOT / "records"))
    try:
        spec = importlib.util.spec_from_file_location("overdrive_record", ROOT / "records" / "overdrive_record.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        sys.path.remove(str(ROOT / "records"))
    return module


def summary(mode, safe, first="m3"):
    levels = [{"pin_dbm": -8.0 + 2 * index, "pout_dbm": 10.0 + index / 2, "gain_db": 18.0 - 1.5 * index,
               "vdg_v": 1.2 + 0.05 * index, "vdg_device": first, "vds_v": 1.8, "vds_device": "m4",
               "bias_error": None} for index in range(8)]
    return {"mode": mode, "limit_v": 1.5, "levels": levels, "safe_input_dbm": safe, "pout_at_safe_dbm": 12.5,
            "bound": None, "first_device": first, "bias_failures": [], "unused_levels": [7]}


def record(corner, mode, safe, failures=()):
    return {"corner": corner, "mode": mode, "command": "signoff sim", "log": "log", "seconds": 1.0,
            "summary": summary(mode, safe), "failures": list(failures), "last_lines": ["last line"]}


def test_record_gives_both_modes_per_corner(tmp_path, monkeypatch, overdrive):
    print("record of two corners in both modes")
    monkeypatch.setattr(overdrive, "RECORD", tmp_path / "overdrive.md")
    records = [record(CORNERS[0], "constant", 0.27), record(CORNERS[0], "slide", 1.5),
               record(CORNERS[1], "constant", -2.6), record(CORNERS[1], "slide", -1.2)]
    overdrive.write_record(CORNERS, records, 1.5)
    text = (tmp_path / "overdrive.md").read_text()
    assert "| tt | slide low | ok | 0.27 | 12.50 | m3 |" in text
    assert "| tt | slide high | ok | 1.50 | 12.50 | m3 |" in text
    assert "| ff_hot | slide high | ok | -1.20 | 12.50 | m3 |" in text
    assert "With slide low the lowest safe input over the corners is -2.60 dBm, at ff_hot" in text
    assert "With slide high the lowest safe input over the corners is -1.20 dBm, at ff_hot" in text
    assert "### ff_hot, slide high" in text
    assert "overdrive_slide --corner CORNER" in text


def test_failed_mode_gives_no_lowest(tmp_path, monkeypatch, overdrive):
    print("record with the slide-high run at ff_hot failed")
    monkeypatch.setattr(overdrive, "RECORD", tmp_path / "overdrive.md")
    records = [record(CORNERS[0], "constant", 0.27), record(CORNERS[0], "slide", 1.5),
               record(CORNERS[1], "constant", -2.6), record(CORNERS[1], "slide", -1.2, ["signoff sim exited with 1"])]
    overdrive.write_record(CORNERS, records, 1.5)
    text = (tmp_path / "overdrive.md").read_text()
    assert "With slide high the lowest safe input over the corners cannot be given" in text
    assert "With slide low the lowest safe input over the corners is -2.60 dBm" in text
    assert "- ff_hot, slide high (log log):" in text
