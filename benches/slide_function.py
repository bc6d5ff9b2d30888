#!/usr/bin/env python3
"""Sliding bias function bench: the power stage's bias rises from its floor as the drive rises."""
from moiety import pa, raw

# read the floor and both runs
directory = pa.run_dir()
print(f"slide_function: reading {directory}")
vdd, vdd_core = pa.corner_supplies()
floor = pa.op_levels(raw.read_raw(directory / "op_high.raw"))
runs = raw.read_raws(directory / "function.raw")
if len(runs) != 2:
    raise SystemExit(f"slide_function: expected 2 runs in function.raw, found {len(runs)}")

# check the small-signal run against the floor, and the driven one for drift alone
small = pa.check_bias(runs[0], floor, "slide_function small-signal run")
driven = pa.check_bias(runs[1], floor, "slide_function driven run", offset_check=False)
levels = [pa.level(record, vdd, vdd_core) for record in runs]
for label, result in zip(("small-signal", "driven"), levels):
    print(f"slide_function: {label} run at {result['pin_dbm']:.2f} dBm in, {result['pout_dbm']:.3f} dBm out")

# report the rise of g_ps from its small-signal level
rise = 100 * (driven["g_ps"] - small["g_ps"]) / small["g_ps"]
print(f"gain_slide_db = {levels[0]['pout_dbm'] - levels[0]['pin_dbm']:.3f}")
print(f"pin_dbm = {levels[1]['pin_dbm']:.3f}")
print(f"pout_dbm = {levels[1]['pout_dbm']:.3f}")
print(f"g_ps_rise_pct = {rise:.3f}")
