#!/usr/bin/env python3
"""Touchstone views of the whole PA"""
import re
import shutil
import subprocess
import time
import tomllib
from pathlib import Path

import numpy as np
import skrf

from moiety.pa import touchstone_name

CONFIG = Path("signoff/pa.toml")
LIMITS = Path("signoff/pa.limits.toml")
# each bench and the prefix of its views: the constant mode, and the sliding bias mode with slide high
BENCHES = {"sparam": "pa", "sparam_slide": "pa_slide"}
RUNS = Path("build/signoff/views")
VIEWS = Path("build/views")
F0 = 2.44e9

S21_LINE = re.compile(r"^s21_db = ([-+\d.eE]+)$", re.MULTILINE)


def corners(limits=LIMITS):
    with open(limits, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def view_name(bench, corner):
    return f"{BENCHES[bench]}_{corner}.s2p"


def simulate(bench, corner, out):
    """Run the bench at one corner, without mismatch samples, into its own emptied folder."""
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "--samples", "0", "--out", str(out)]
    print(f"views: {' '.join(command)}", flush=True)
    result = subprocess.run(command)
    if result.returncode != 0:
        raise SystemExit(f"views: {bench} at {corner} failed (exit code {result.returncode})")


def printed_s21(folder):
    log = folder / "post.log"
    if not log.is_file():
        raise SystemExit(f"views: no {log}, so the Touchstone cannot be checked against the printed S21")
    found = S21_LINE.findall(log.read_text())
    if len(found) != 1:
        raise SystemExit(f"views: {log} prints s21_db {len(found)} times")
    return float(found[0])


def check(path, expected_db):
    """Read a Touchstone back and compare its S21 at 2.44 GHz with the bench's printed figure."""
    header = next((line for line in path.read_text().splitlines() if line.startswith("#")), "")
    if header.split()[:3] != ["#", "Hz", "S"]:
        raise SystemExit(f"views: {path} has the option line '{header}', not Hz and S")
    network = skrf.Network(str(path))
    if network.nports != 2 or not np.allclose(network.z0, 50):
        raise SystemExit(f"views: {path} is not a 2-port at 50 ohm")
    centre = int(np.argmin(abs(network.f - F0)))
    if abs(network.f[centre] - F0) > 1:
        raise SystemExit(f"views: {path} misses 2.44 GHz")
    s21_db = float(network.s_db[centre, 1, 0])
    if abs(s21_db - expected_db) > 5e-4:
        raise SystemExit(f"views: {path} reads S21 {s21_db:.4f} dB at 2.44 GHz, the bench printed {expected_db:.3f}")
    return s21_db


def gather(run, corner, views, since, bench="sparam"):
    """Check one corner's fresh Touchstone in a signoff output folder, then copy it into views."""
    folder = run / "spec" / bench / corner
    source = folder / touchstone_name(corner)
    if not source.is_file():
        raise SystemExit(f"views: {source} is missing")
    if source.stat().st_mtime < since:
        raise SystemExit(f"views: {source} is older than its run")
    s21_db = check(source, printed_s21(folder))
    target = views / view_name(bench, corner)
    shutil.copyfile(source, target)
    print(f"views: {corner} -> {target}, S21 {s21_db:.3f} dB at 2.44 GHz", flush=True)
    return target


def main():
    names = corners()

    # Remove every old view first, so that a failed run leaves none behind
    VIEWS.mkdir(parents=True, exist_ok=True)
    for bench in BENCHES:
        for corner in names:
            (VIEWS / view_name(bench, corner)).unlink(missing_ok=True)

    # Simulate and gather each bench and corner in turn
    for bench in BENCHES:
        for number, corner in enumerate(names, 1):
            print(f"views: {bench}, corner {number} of {len(names)}, {corner}", flush=True)
            since = time.time()
            simulate(bench, corner, RUNS / bench / corner)
            gather(RUNS / bench / corner, corner, VIEWS, since, bench)
    print(f"views: wrote {len(BENCHES) * len(names)} Touchstone files to {VIEWS}")


if __name__ == "__main__":
    main()
