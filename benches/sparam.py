#!/usr/bin/env python3
"""S-parameter bench: gain, input match and stability."""
import os

import numpy as np
import skrf

from moiety import pa, raw

# read the sweep
directory = pa.run_dir()
print(f"sparam: reading {directory / 'sparam.raw'}")
record = raw.read_raw(directory / "sparam.raw")
frequency = record.frequency.real
s = np.empty((frequency.size, 2, 2), dtype=complex)
for row in (1, 2):
    for column in (1, 2):
        s[:, row - 1, column - 1] = record[f"s_{row}_{column}"]
network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)

# write the Touchstone, named by corner because a bench's own name is not passed to its post script
corner = os.environ.get("SIGNOFF_CORNER")
if not corner:
    raise SystemExit("sparam: SIGNOFF_CORNER is not set, so the Touchstone file cannot be named")
touchstone = directory / pa.touchstone_name(corner, os.environ.get("SIGNOFF_SEED", ""))
network.write_touchstone(touchstone.stem, dir=directory, form="ri")
print(f"sparam: wrote {touchstone}")

# pick the band and the centre
band = (frequency >= 2.402e9 - 1) & (frequency <= 2.48e9 + 1)
centre = int(np.argmin(abs(frequency - 2.44e9)))
if abs(frequency[centre] - 2.44e9) > 1 or band.sum() < 3:
    raise SystemExit("sparam: the sweep misses 2.44 GHz or the band")

# stability over the whole sweep
k = network.stability
mu = (1 - abs(s[:, 0, 0]) ** 2) / (abs(s[:, 1, 1] - np.linalg.det(s) * np.conj(s[:, 0, 0]))
                                   + abs(s[:, 0, 1] * s[:, 1, 0]))
worst = int(np.argmin(k))
print(f"sparam: K lowest at {frequency[worst] / 1e9:.3f} GHz")

s21 = 20 * np.log10(abs(s[:, 1, 0]))
s11 = 20 * np.log10(abs(s[:, 0, 0]))
s22 = 20 * np.log10(abs(s[:, 1, 1]))
print(f"s21_db = {s21[centre]:.3f}")
print(f"s11_max_db = {s11[band].max():.3f}")
print(f"s22_db = {s22[centre]:.3f}")
print(f"k_min = {k.min():.4f}")
print(f"mu_min = {mu.min():.4f}")
