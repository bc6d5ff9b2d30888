#!/usr/bin/env python3
"""Compression bench: 3 dB and 1 dB points, and the ninth run's stress, current and PAE."""
import numpy as np

from moiety import compression, devices, pa, raw

NINTH_TOLERANCE_DB = 0.25

# read the en-high levels, the sweep and the ninth run
directory = pa.run_dir()
print(f"compress: reading {directory}")
levels = pa.op_levels(raw.read_raw(directory / "op.raw"))
sweep = raw.read_raws(directory / "levels.raw")
if len(sweep) != 8:
    raise SystemExit(f"compress: expected 8 levels in levels.raw, found {len(sweep)}")
vdd, vdd_core = pa.corner_supplies()

# measure every level
results = []
for number, record in enumerate(sweep):
    means = pa.check_bias(record, levels, f"compress level {number}")
    result = pa.level(record, vdd, vdd_core)
    result["means"] = means
    print(f"compress: level {number}: in {result['pin_dbm']:.2f} dBm, out {result['pout_dbm']:.3f} dBm, "
          f"gain {result['pout_dbm'] - result['pin_dbm']:.3f} dB, idd {result['idd_ma']:.2f} mA, "
          f"iref RF {result['ripple_mv']['iref']:.2f} mV")
    results.append(result)
pin = np.array([r["pin_dbm"] for r in results])
pout = np.array([r["pout_dbm"] for r in results])
phase = np.array([r["phase_deg"] for r in results])

# find the compression points; an unbracketed point fails the run
pin3, pout3 = compression.compression_point(pin, pout, 3.0, max_step_db=pa.LEVEL_STEP_DB)
pin1, pout1 = compression.compression_point(pin, pout, 1.0, max_step_db=pa.LEVEL_STEP_DB)
ampm = compression.am_pm_deg(phase, pin, pin1)
print(f"compress: 3 dB point at {pin3:.3f} dBm in, 1 dB point at {pin1:.3f} dBm in")
print("compress: levels " + ", ".join(f"{p:.2f}" for p in pin) + " dBm")
inside_1db, inside_3db = pin1 - pin[1], pin[-1] - pin3

# take stress, current and PAE from the ninth run
ninth_record = raw.read_raw(directory / "ninth.raw")
pa.check_bias(ninth_record, levels, "compress ninth run")
ninth = pa.level(ninth_record, vdd, vdd_core)
if abs(ninth["pin_dbm"] - pin3) > NINTH_TOLERANCE_DB:
    raise SystemExit(f"compress: the ninth run is at {ninth['pin_dbm']:.3f} dBm, "
                     f"not at the 3 dB input {pin3:.3f} dBm")
worst_device, vdg_peak = devices.worst(ninth["peaks"], "vdg")
top = results[-1]
iref_rf = max(r["ripple_mv"]["iref"] for r in results + [ninth])
_, vdg_top = devices.worst(top["peaks"], "vdg")
print(f"compress: ninth run at {ninth['pin_dbm']:.3f} dBm, worst drain-gate on {worst_device}")

# report
print(f"pout_p3db_dbm = {pout3:.3f}")
print(f"pin_p3db_dbm = {pin3:.3f}")
print(f"pout_ninth_dbm = {ninth['pout_dbm']:.3f}")
print(f"p1db_dbm = {pout1:.3f}")
print(f"gain_ss_db = {pout[0] - pin[0]:.3f}")
print(f"pae_p3db_pct = {ninth['pae_pct']:.3f}")
print(f"idd_p3db_ma = {ninth['idd_ma']:.3f}")
print(f"vdg_peak_v = {vdg_peak:.4f}")
for name, peak in ninth["peaks"].items():
    print(f"vdg_{name}_v = {peak['vdg']:.4f}")
    print(f"vds_{name}_v = {peak['vds']:.4f}")
print(f"k = {ninth['v1_g_cas'] / ninth['v1_d_ps']:.4f}")
print(f"v1_d_ps_v = {ninth['v1_d_ps']:.4f}")
print(f"v1_rf_out_v = {abs(ninth['v_out']):.4f}")
print(f"h2_dbc = {ninth['h2_dbc']:.2f}")
print(f"ampm_p1db_deg = {ampm:.3f}")
print(f"vdg_top_level_v = {vdg_top:.4f}")
print(f"inside_1db_db = {inside_1db:.3f}")
print(f"inside_3db_db = {inside_3db:.3f}")
print(f"inside_db = {min(inside_1db, inside_3db):.3f}")
print(f"iref_rf_mv = {iref_rf:.3f}")
for name, value in top["ripple_mv"].items():
    print(f"top_{name}_rf_mv = {value:.3f}")
for gate, mean in top["means"].items():
    print(f"top_{gate}_shift_pct = {100 * (mean - levels[gate]) / levels[gate]:.3f}")
