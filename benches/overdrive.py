#!/usr/bin/env python3
"""Overdrive bench: device peaks past the 3 dB point, and the largest safe input."""
import argparse
import json

import numpy as np

from moiety import compression, devices, pa, raw

LEVELS_DBM = -8.0 + 2.0 * np.arange(8)
LEVEL_TOLERANCE_DB = 0.05


# choose the mode
parser = argparse.ArgumentParser(description="Read the overdrive levels of one bias mode.")
parser.add_argument("--slide", action="store_true", help="the levels were run with slide high")
args = parser.parse_args()
name = "overdrive slide" if args.slide else "overdrive"
operating_point = "op_high.raw" if args.slide else "op.raw"

# read the drain-gate limit
try:
    limit = pa.spec_limit("vdg_peak", "max")
except RuntimeError as error:
    raise SystemExit(f"{name}: {error}") from None

# read the en-high levels and the eight runs
directory = pa.run_dir()
print(f"{name}: reading {directory}, drain-gate limit {limit} V")
levels = pa.op_levels(raw.read_raw(directory / operating_point))
sweep = raw.read_raws(directory / "levels.raw")
if len(sweep) != LEVELS_DBM.size:
    raise SystemExit(f"{name}: expected {LEVELS_DBM.size} levels in levels.raw, found {len(sweep)}")
vdd, vdd_core = pa.corner_supplies()

# measure every level
rows, bias_errors = [], {}
for number, (record, nominal) in enumerate(zip(sweep, LEVELS_DBM)):
    # The mirror diode rectifies the RF that reaches iref, so well past the safe input the bias gates sit
    # over 1% low. A bias error fails the run only on a level that the safe input is taken from. With slide
    # high the gates follow the drive by design, so only their drift is checked.
    try:
        pa.check_bias(record, levels, f"{name} level {number}", offset_check=not args.slide)
    except pa.BiasError as error:
        bias_errors[number] = str(error)
        print(error)
    result = pa.level(record, vdd, vdd_core)
    if not abs(result["pin_dbm"] - nominal) <= LEVEL_TOLERANCE_DB:
        raise SystemExit(f"{name}: level {number} is at {result['pin_dbm']:.3f} dBm, not {nominal:.0f} dBm")
    vdg_device, vdg = devices.worst(result["peaks"], "vdg")
    vds_device, vds = devices.worst(result["peaks"], "vds")
    row = {"pin_dbm": result["pin_dbm"], "pout_dbm": result["pout_dbm"],
           "gain_db": result["pout_dbm"] - result["pin_dbm"],
           "vdg_v": vdg, "vdg_device": vdg_device, "vds_v": vds, "vds_device": vds_device,
           "bias_error": bias_errors.get(number)}
    print(f"{name}: level {number}: in {row['pin_dbm']:.2f} dBm, out {row['pout_dbm']:.3f} dBm, "
          f"gain {row['gain_db']:.3f} dB, drain-gate {vdg:.4f} V on {vdg_device}, "
          f"drain-source {vds:.4f} V on {vds_device}")
    rows.append(row)
pin = np.array([row["pin_dbm"] for row in rows])
pout = np.array([row["pout_dbm"] for row in rows])
vdg = np.array([row["vdg_v"] for row in rows])
summary = {"mode": "slide" if args.slide else "constant", "limit_v": limit, "levels": rows,
           "safe_input_dbm": None, "pout_at_safe_dbm": None, "bound": None, "first_device": None,
           "bias_failures": [], "unused_levels": []}
used = len(rows)

# find where the worst drain-gate peak first reaches the limit
try:
    safe, first = compression.input_reaching(pin, vdg, limit)
except compression.NotBracketedError as error:
    if error.side == "below":
        summary.update(bound="below", first_device=rows[0]["vdg_device"])
        used = 1
        print(f"{name}: the lowest level already takes {rows[0]['vdg_device']} to {vdg[0]:.4f} V, "
              f"past {limit} V, so the safe input lies below {LEVELS_DBM[0]:.0f} dBm")
        print(f"safe_input_below_dbm = {LEVELS_DBM[0]:.0f}")
    elif error.side == "above":
        summary.update(bound="above")
        top = int(np.argmax(vdg))
        print(f"{name}: no level reaches {limit} V (at most {vdg[top]:.4f} V on {rows[top]['vdg_device']}), "
              f"so the safe input lies above {LEVELS_DBM[-1]:.0f} dBm")
        print(f"safe_input_above_dbm = {LEVELS_DBM[-1]:.0f}")
    else:
        raise
else:
    pout_safe = float(np.interp(safe, pin, pout))
    summary.update(safe_input_dbm=safe, pout_at_safe_dbm=pout_safe, first_device=rows[first]["vdg_device"])
    used = first + 1
    print(f"{name}: {rows[first]['vdg_device']} reaches {limit} V first, between "
          f"{LEVELS_DBM[first - 1]:.0f} and {LEVELS_DBM[first]:.0f} dBm in")
    print(f"safe_input_dbm = {safe:.3f}")
    print(f"pout_at_safe_dbm = {pout_safe:.3f}")

# fail on a bias error up to the bracketing level, and list the levels past it
bias_failures = [bias_errors[number] for number in sorted(bias_errors) if number < used]
summary["bias_failures"] = bias_failures
summary["unused_levels"] = list(range(used, len(rows)))
for number in sorted(bias_errors):
    if number >= used:
        print(f"{name}: level {number} lies past the safe input and is not used: {bias_errors[number]}")

# keep the table for the record
(directory / "overdrive.json").write_text(json.dumps(summary, indent=1) + "\n")
if bias_failures:
    raise SystemExit(f"{name}: {len(bias_failures)} of {len(rows)} levels fail the bias check "
                     f"({'; '.join(bias_failures)})")
