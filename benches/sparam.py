#!/usr/bin/env python3
"""S-parameter bench: gain, input match and stability."""
import os

from moiety import pa, raw, twoport

# read the sweep
directory = pa.run_dir()
print(f"sparam: reading {directory / 'sparam.raw'}")
network = twoport.network(raw.read_raw(directory / "sparam.raw"))

# write the Touchstone, named by corner because a bench's own name is not passed to its post script
corner = os.environ.get("SIGNOFF_CORNER")
if not corner:
    raise SystemExit("sparam: SIGNOFF_CORNER is not set, so the Touchstone file cannot be named")
touchstone = directory / pa.touchstone_name(corner, os.environ.get("SIGNOFF_SEED", ""))
network.write_touchstone(touchstone.stem, dir=directory, form="ri")
print(f"sparam: wrote {touchstone}")

# gain, match and stability
try:
    figures = twoport.figures(network)
except ValueError as error:
    raise SystemExit(f"sparam: {error}")
print(f"sparam: K lowest at {figures.pop('k_min_ghz'):.3f} GHz")
for name in ("s21_db", "s11_max_db", "s22_db"):
    print(f"{name} = {figures[name]:.3f}")
for name in ("k_min", "mu_min"):
    print(f"{name} = {figures[name]:.4f}")
