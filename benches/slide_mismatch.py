#!/usr/bin/env python3
"""Slide mismatch bench: PAE at 5 dBm output with slide high, with the floor and the sink gate."""
from moiety import compression, pa, raw, slide

TARGET_DBM = 5.0


def measure(record, label, offset_check):
    pa.check_bias(record, floor, label, offset_check=offset_check)
    result = pa.level(record, vdd, vdd_core)
    print(f"{label}: in {result['pin_dbm']:.3f} dBm, out {result['pout_dbm']:.3f} dBm, "
          f"gain {result['pout_dbm'] - result['pin_dbm']:.3f} dB, idd {result['idd_ma']:.2f} mA, "
          f"PAE {result['pae_pct']:.3f}%")
    return result


# read the floor and the sink gate of the slide-high operating point
directory = pa.run_dir()
print(f"slide_mismatch: reading {directory}")
vdd, vdd_core = pa.corner_supplies()
op = raw.read_raw(directory / "op_high.raw")
floor = pa.op_levels(op)
sink = pa.sink_drive(op)
for gate, value in floor.items():
    print(f"slide_mismatch: {gate} floor {value:.4f} V")

# check the small-signal run against the floor, and the driven runs for drift alone
small = measure(raw.read_raw(directory / "small.raw"), "slide_mismatch small-signal run", True)
driven = [measure(record, f"slide_mismatch driven run {number}", False)
          for number, record in enumerate(raw.read_raws(directory / "bracket.raw"))]
if len(driven) not in (2, 3):
    raise SystemExit(f"slide_mismatch: expected 2 or 3 driven runs, found {len(driven)}")

# interpolate at 5 dBm out between the two runs that bracket it
driven.sort(key=lambda result: result["pout_dbm"])
pairs = [pair for pair in zip(driven, driven[1:])
         if pair[0]["pout_dbm"] <= TARGET_DBM <= pair[1]["pout_dbm"]]
if not pairs:
    outputs = ", ".join(f"{result['pout_dbm']:.3f}" for result in driven)
    raise SystemExit(f"slide_mismatch: the driven runs give {outputs} dBm, which do not bracket {TARGET_DBM} dBm")
outputs = [result["pout_dbm"] for result in pairs[0]]
try:
    at_target = {key: slide.at_output(outputs, [result[key] for result in pairs[0]], TARGET_DBM)
                 for key in ("pae_pct", "idd_ma", "pin_dbm")}
except (compression.NotBracketedError, ValueError) as error:
    raise SystemExit(f"slide_mismatch: {error}") from None
print(f"slide_mismatch: {TARGET_DBM} dBm lies between {outputs[0]:.3f} and {outputs[1]:.3f} dBm out")

# report
print(f"pae_5dbm_pct = {at_target['pae_pct']:.3f}")
print(f"idd_5dbm_ma = {at_target['idd_ma']:.3f}")
print(f"pin_5dbm_dbm = {at_target['pin_dbm']:.3f}")
print(f"gain_slide_db = {small['pout_dbm'] - small['pin_dbm']:.3f}")
print(f"floor_g_ps_v = {floor['g_ps']:.4f}")
print(f"floor_g_drv_v = {floor['g_drv']:.4f}")
print(f"sink_g_v = {sink['sink_g_v']:.4f}")
print(f"rth_drop_mv = {sink['rth_drop_mv']:.3f}")
