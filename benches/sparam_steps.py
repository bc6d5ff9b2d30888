#!/usr/bin/env python3
"""S-parameters at each power step: gain, input match and stability."""
from moiety import pa, raw, twoport

STEPS = (3, 2, 1, 0)

# read the sweeps, the full step first
directory = pa.run_dir()
print(f"sparam_steps: reading {directory / 'sparam_steps.raw'}")
records = raw.read_raws(directory / "sparam_steps.raw")
if len(records) != len(STEPS):
    raise SystemExit(f"sparam_steps: expected {len(STEPS)} sweeps, found {len(records)}")

# gain, match and stability of each step
steps = {}
for number, record in zip(STEPS, records):
    try:
        steps[number] = twoport.figures(twoport.network(record))
    except ValueError as error:
        raise SystemExit(f"sparam_steps: step {number}: {error}")
    print(f"sparam_steps: step {number}: S21 {steps[number]['s21_db']:.2f} dB, "
          f"S11 up to {steps[number]['s11_max_db']:.2f} dB in band, "
          f"K down to {steps[number]['k_min']:.3f} at {steps[number]['k_min_ghz']:.3f} GHz")

# report
for number, figures in sorted(steps.items()):
    print(f"s21_step{number}_db = {figures['s21_db']:.3f}")
    print(f"s11_max_step{number}_db = {figures['s11_max_db']:.3f}")
    print(f"k_min_step{number} = {figures['k_min']:.4f}")
print(f"s11_max_db = {max(f['s11_max_db'] for f in steps.values()):.3f}")
print(f"k_min = {min(f['k_min'] for f in steps.values()):.4f}")
