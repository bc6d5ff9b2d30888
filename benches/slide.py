#!/usr/bin/env python3
"""Slide bench: the sliding bias mode's sweep, its 1 dB point and stress, the clamp, and both modes at 5 dBm."""
import json
import os

import numpy as np

from moiety import compression, devices, pa, raw, slide

TARGET_DBM = 5.0
CLAMP_GATES = ("g_drv", "g_ps")


def op_record(path):
    record = raw.read_raw(path)
    figures = pa.sink_drive(record)
    figures["vdd_core_ua"] = -1e6 * float(record["i(vcore)"][0])
    return pa.op_levels(record), figures


def measure(record, reference, label, offset_check):
    means = pa.check_bias(record, reference, label, offset_check=offset_check)
    result = pa.level(record, vdd, vdd_core)
    result["means"] = means
    result["gain_db"] = result["pout_dbm"] - result["pin_dbm"]
    _, result["vdg_v"] = devices.worst(result["peaks"], "vdg")
    print(f"{label}: in {result['pin_dbm']:.2f} dBm, out {result['pout_dbm']:.3f} dBm, "
          f"gain {result['gain_db']:.3f} dB, idd {result['idd_ma']:.2f} mA, PAE {result['pae_pct']:.2f}%, "
          f"g_ps {means['g_ps']:.4f} V, worst drain-gate {result['vdg_v']:.4f} V, "
          f"iref RF {result['ripple_mv']['iref']:.2f} mV")
    return result


# read both operating points
directory = pa.run_dir()
print(f"slide: reading {directory}")
vdd, vdd_core = pa.corner_supplies()
low, low_op = op_record(directory / "op_low.raw")
high, high_op = op_record(directory / "op_high.raw")
for gate in pa.BIAS_GATES:
    print(f"slide: {gate} slide low {low[gate]:.4f} V, slide high {high[gate]:.4f} V")

# measure the constant runs against the slide-low levels
constant = [measure(record, low, f"constant run {number}", True)
            for number, record in enumerate(raw.read_raws(directory / "constant.raw"))]
if len(constant) != 3:
    raise SystemExit(f"slide: expected 3 constant runs, found {len(constant)}")

# measure the sweep; only its small-signal level must sit at the slide-high levels
sweep = [measure(record, high, f"slide level {number}", number == 0)
         for number, record in enumerate(raw.read_raws(directory / "levels.raw"))]
if len(sweep) < 8:
    raise SystemExit(f"slide: the sweep holds {len(sweep)} levels, fewer than 8")
bracket = [measure(record, high, f"slide 5 dBm run {number}", False)
           for number, record in enumerate(raw.read_raws(directory / "bracket.raw"))]
if len(bracket) != 2:
    raise SystemExit(f"slide: expected 2 runs around 5 dBm, found {len(bracket)}")
pin = np.array([r["pin_dbm"] for r in sweep])
pout = np.array([r["pout_dbm"] for r in sweep])
gain = pout - pin
print("slide: levels " + ", ".join(f"{p:.2f}" for p in pin) + " dBm")

# find its own compression points; the 1 dB point must be bracketed
pin1, pout1 = compression.compression_point(pin, pout, 1.0, max_step_db=pa.LEVEL_STEP_DB)
pin3, pout3 = compression.compression_point(pin, pout, 3.0, max_step_db=pa.LEVEL_STEP_DB)
print(f"slide: own 1 dB point at {pin1:.3f} dBm in, own 3 dB point at {pin3:.3f} dBm in")

# judge expansion and stress up to its own 1 dB input
expansion = slide.expansion_db(pin, gain, pin1)
vdg_worst = np.array([r["vdg_v"] for r in sweep])
vdg_p1db = slide.upto(pin, vdg_worst, pin1)
vdg_p3db = float(np.interp(pin3, pin, vdg_worst))
iref_rf = slide.upto(pin, [r["ripple_mv"]["iref"] for r in sweep], pin1)

# the clamp over every sliding run, against the slide-low levels
runs = sweep + bracket
gate, clamp = slide.clamp_pct({g: [r["means"][g] for r in runs] for g in CLAMP_GATES},
                              {g: low[g] for g in CLAMP_GATES})
print(f"slide: highest bias against slide low on {gate}")

# both modes at 5 dBm out
modes = {}
for mode, pair in (("constant", constant[1:]), ("slide", bracket)):
    outputs = [r["pout_dbm"] for r in pair]
    modes[mode] = {key: slide.at_output(outputs, [r[key] for r in pair], TARGET_DBM)
                   for key in ("pae_pct", "idd_ma", "pin_dbm")}
    print(f"slide: {mode} 5 dBm runs give {outputs[0]:.3f} and {outputs[1]:.3f} dBm")
gain_constant = constant[0]["gain_db"]

# keep the sweep for the model and the EDR record
record = {
    "corner": os.environ.get("SIGNOFF_CORNER", ""),
    "sweep": {"pin_dbm": pin.tolist(), "pout_dbm": pout.tolist(),
              "phase_deg": [r["phase_deg"] for r in sweep], "idd_ma": [r["idd_ma"] for r in sweep],
              "pae_pct": [r["pae_pct"] for r in sweep]},
    "constant": {key: [r[key] for r in constant] for key in ("pin_dbm", "pout_dbm", "idd_ma", "pae_pct")},
}
(directory / "slide.json").write_text(json.dumps(record, indent=1) + "\n")
print(f"slide: wrote {directory / 'slide.json'}")

# report
print(f"gain_constant_db = {gain_constant:.3f}")
print(f"gain_slide_db = {gain[0]:.3f}")
print(f"gain_step_db = {gain_constant - gain[0]:.3f}")
print(f"expansion_db = {expansion:.3f}")
print(f"p1db_slide_dbm = {pout1:.3f}")
print(f"pin_p1db_slide_dbm = {pin1:.3f}")
print(f"vdg_p1db_slide_v = {vdg_p1db:.4f}")
print(f"p3db_slide_dbm = {pout3:.3f}")
print(f"pin_p3db_slide_dbm = {pin3:.3f}")
print(f"vdg_p3db_slide_v = {vdg_p3db:.4f}")
print(f"iref_rf_mv = {iref_rf:.3f}")
for name, value in sweep[-1]["ripple_mv"].items():
    print(f"top_{name}_rf_mv = {value:.3f}")
for gate, mean in sweep[-1]["means"].items():
    print(f"top_{gate}_shift_pct = {100 * (mean - high[gate]) / high[gate]:.3f}")
print(f"clamp_pct = {clamp:.3f}")
print(f"bias_ratio = {1 + clamp / 100:.5f}")
for mode, figures in modes.items():
    print(f"pae_5dbm_{mode}_pct = {figures['pae_pct']:.3f}")
    print(f"idd_5dbm_{mode}_ma = {figures['idd_ma']:.3f}")
for mode, figures in (("low", low_op), ("high", high_op)):
    print(f"sink_g_{mode}_v = {figures['sink_g_v']:.4f}")
    print(f"rth_drop_{mode}_mv = {figures['rth_drop_mv']:.3f}")
    print(f"vdd_core_{mode}_ua = {figures['vdd_core_ua']:.4f}")
for gate in pa.BIAS_GATES:
    print(f"constant_{gate}_v = {low[gate]:.4f}")
    print(f"floor_{gate}_v = {high[gate]:.4f}")
