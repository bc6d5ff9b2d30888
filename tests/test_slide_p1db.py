"""The slide_mismatch deck's table of nominal own 1 dB inputs against the corners."""
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ENTRY = re.compile(r"^let p1db_(core|temp|input)\[(\d+)\] = (-?\d+(?:\.\d+)?)$", re.MULTILINE)


def table():
    entries = {}
    for field, index, value in ENTRY.findall((ROOT / "benches" / "slide_p1db.ctl").read_text()):
        entries.setdefault(int(index), {})[field] = float(value)
    return entries


def test_every_corner_has_one_entry():
    print("slide_p1db: one entry per corner of the locked limits, told by vdd_core and temperature")
    limits = tomllib.loads((ROOT / "signoff" / "pa.limits.toml").read_text())
    corners = {(corner["params"]["vdd_core"], corner["temp"]) for corner in limits["corner"]}
    entries = table()
    assert all(set(entry) == {"core", "temp", "input"} for entry in entries.values())
    keys = [(entry["core"], entry["temp"]) for entry in entries.values()]
    assert len(keys) == len(set(keys)) == len(corners)
    assert set(keys) == corners


def test_inputs_are_filled_in():
    print("slide_p1db: each input lies where an own 1 dB point can")
    for entry in table().values():
        assert -12 < entry["input"] < 0
