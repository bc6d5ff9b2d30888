#!/usr/bin/env python3
"""Slide mismatch bench: PAE at 5 dBm output and the drain-gate at the nominal own 1 dB input, slide high."""
import os

from moiety import compression, devices, pa, raw, slide

TARGET_DBM = 5.0
P1DB_TOLERANCE_DB = 0.1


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

# Take the worst drain-gate at the corner's nominal own 1 dB input. A nominal run must compress by 1 dB
# there, or the deck's table (benches/slide_p1db.ctl) no longer matches the cells.
path = directory / "p1db.raw"
if not path.exists():
    raise SystemExit("slide_mismatch: no run at the nominal own 1 dB input; is the corner in slide_p1db.ctl?")
at_p1db = measure(raw.read_raw(path), "slide_mismatch run at the nominal own 1 dB input", False)
device, vdg_p1db = devices.worst(at_p1db["peaks"], "vdg")
gain_small = small["pout_dbm"] - small["pin_dbm"]
compression_p1db = slide.compression_db(gain_small, at_p1db["pin_dbm"], at_p1db["pout_dbm"])
print(f"slide_mismatch: at {at_p1db['pin_dbm']:.3f} dBm in, {compression_p1db:.3f} dB compressed, "
      f"worst drain-gate {vdg_p1db:.4f} V on {device}")
seed = os.environ.get("SIGNOFF_SEED", "")
print(f"slide_mismatch: seed {seed or 'none (nominal)'}")
if seed in ("", "0") and abs(compression_p1db - 1) > P1DB_TOLERANCE_DB:
    raise SystemExit(f"slide_mismatch: the nominal run compresses by {compression_p1db:.3f} dB at the table's "
                     f"own 1 dB input, more than {P1DB_TOLERANCE_DB} dB from 1 dB")

# report
print(f"pae_5dbm_pct = {at_target['pae_pct']:.3f}")
print(f"idd_5dbm_ma = {at_target['idd_ma']:.3f}")
print(f"pin_5dbm_dbm = {at_target['pin_dbm']:.3f}")
print(f"gain_slide_db = {gain_small:.3f}")
print(f"vdg_p1db_nominal_v = {vdg_p1db:.4f}")
print(f"pin_p1db_nominal_dbm = {at_p1db['pin_dbm']:.3f}")
print(f"compression_p1db_nominal_db = {compression_p1db:.3f}")
print(f"floor_g_ps_v = {floor['g_ps']:.4f}")
print(f"floor_g_drv_v = {floor['g_drv']:.4f}")
print(f"sink_g_v = {sink['sink_g_v']:.4f}")
print(f"rth_drop_mv = {sink['rth_drop_mv']:.3f}")
