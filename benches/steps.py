#!/usr/bin/env python3
"""Steps bench: each power step's output, current, PAE and stress at one drive."""
import json
import os

import numpy as np

from moiety import devices, pa, raw, spectrum
from moiety.steps import SLICES, slices_on, spacing_db

OFF_GATE_LIMIT_MV = 8
# each stage's feed coil, with the sign of its current from vdd
COILS = {"drv": ("l.xdut.xlload.lcoil", 1), "ps": ("l.xdut.xoutmatch.xlfeed.lcoil", -1)}


def dc_stress(op):
    """Each device's drain-gate, drain-source and gate-source at the operating point."""
    out = {}
    for name, nets in pa.DEVICES.items():
        d, g, s = (float(pa.node(op, net, 1)[0]) for net in nets)
        out[name] = {"vdg": abs(d - g), "vds": abs(d - s), "vgs": abs(g - s)}
    return out


def measure(number, op, run, vdd, vdd_core):
    """Every figure of one step; off gates are held near vss instead of to their levels.

    With slide high the on gates follow the drive by design, so only their drift is judged.
    """
    label = f"steps: step {number}"
    on = slices_on(number)
    off = [s for s in SLICES if s not in on]
    levels = pa.op_levels(op)
    gates = ["g_drv", "g_ps", "g_cas"] + [f"g_ps{s}" for s in on]
    slide_high = float(op["v(slide)"][0]) > 0.5 * vdd_core
    pa.check_bias(run, levels, label, offset_check=not slide_high, gates=gates)
    result = pa.level(run, vdd, vdd_core)
    t = run.time

    # share the supply between the stages by their coils' DC
    shares = {name: sign * 1e3 * float(np.real(spectrum.tone(t, run[f"i({coil})"], pa.F0, pa.CYCLES, harmonic=0)))
              for name, (coil, sign) in COILS.items()}

    # take each off gate's level, at rest and driven, and its RF swing
    off_level, off_swing = {}, {}
    for s in off:
        wave = run[f"v({pa.BIAS_GATES[f'g_ps{s}']})"]
        _, window = spectrum.window(t, wave, pa.F0, pa.CYCLES)
        off_level[s] = 1e3 * max(abs(levels[f"g_ps{s}"]), abs(float(window.mean())))
        off_swing[s] = 1e3 * float(window.max() - window.min())
        if off_level[s] > OFF_GATE_LIMIT_MV:
            print(f"{label}: g_ps{s} sits {off_level[s]:.1f} mV from vss, not within {OFF_GATE_LIMIT_MV:.0f} mV")

    # d3 at rest and driven, and the stress with no drive and at P_drive
    _, d3 = spectrum.window(t, pa.node(run, "xdut.xcore.d3"), pa.F0, pa.CYCLES)
    rest = dc_stress(op)
    _, vdg_rest = devices.worst(rest, "vdg")
    worst_device, vdg_driven = devices.worst(result["peaks"], "vdg")
    figures = {
        "pin_dbm": result["pin_dbm"],
        "pout_dbm": result["pout_dbm"],
        "gain_db": result["pout_dbm"] - result["pin_dbm"],
        "idd_ma": result["idd_ma"],
        "idd_drv_ma": shares["drv"],
        "idd_ps_ma": shares["ps"],
        "pae_pct": result["pae_pct"],
        "h2_dbc": result["h2_dbc"],
        "d3_dc_v": float(pa.node(op, "xdut.xcore.d3", 1)[0]),
        "d3_peak_v": float(d3.max()),
        "g_cas_dc_v": levels["g_cas"],
        "vdg_rest_v": vdg_rest,
        "vdg_v": vdg_driven,
    }
    for s in off:
        figures[f"vdg_rest_m3_{s}_v"] = rest[f"m3_{s}"]["vdg"]
        figures[f"vdg_m3_{s}_v"] = result["peaks"][f"m3_{s}"]["vdg"]
        figures[f"swing_g_ps{s}_mv"] = off_swing[s]
        figures[f"off_g_ps{s}_mv"] = off_level[s]
    print(f"{label}: in {figures['pin_dbm']:.2f} dBm, out {figures['pout_dbm']:.3f} dBm, "
          f"idd {figures['idd_ma']:.2f} mA (driver {shares['drv']:.2f}, stage {shares['ps']:.2f}), "
          f"PAE {figures['pae_pct']:.2f}%, d3 {figures['d3_dc_v']:.3f} V at rest and {figures['d3_peak_v']:.3f} V "
          f"at its peak, worst drain-gate {vdg_driven:.4f} V on {worst_device}")
    return figures


# read the operating points and runs, the full step first
directory = pa.run_dir()
print(f"steps: reading {directory}")
vdd, vdd_core = pa.corner_supplies()
ops = raw.read_raws(directory / "ops.raw")
runs = raw.read_raws(directory / "runs.raw")
if len(ops) != 4 or len(runs) != 4:
    raise SystemExit(f"steps: expected 4 operating points and 4 runs, found {len(ops)} and {len(runs)}")
steps = {number: measure(number, op, run, vdd, vdd_core)
         for number, op, run in zip((3, 2, 1, 0), ops, runs)}

# space the steps, each below the next
spacing = spacing_db({number: figures["pout_dbm"] for number, figures in steps.items()})
print("steps: spacing " + ", ".join(f"{value:.2f}" for value in spacing) + " dB, lowest step first")

# keep the TX power table for the datasheet's plot
record = {"corner": os.environ.get("SIGNOFF_CORNER", ""),
          "steps": {str(number): {key: steps[number][key] for key in ("pin_dbm", "pout_dbm", "idd_ma", "pae_pct")}
                    for number in sorted(steps)}}
(directory / "steps.json").write_text(json.dumps(record, indent=1) + "\n")
print(f"steps: wrote {directory / 'steps.json'}")

# report
for number, figures in sorted(steps.items()):
    for name, value in figures.items():
        stem, unit = name.rsplit("_", 1)
        print(f"{stem}_step{number}_{unit} = {value:.4f}")
for number, value in enumerate(spacing):
    print(f"spacing_{number}_{number + 1}_db = {value:.3f}")
print(f"spacing_min_db = {min(spacing):.3f}")
print(f"spacing_max_db = {max(spacing):.3f}")
print(f"pout_lowest_dbm = {steps[0]['pout_dbm']:.3f}")
print(f"pae_second_pct = {steps[2]['pae_pct']:.3f}")
print(f"idd_lowest_ma = {steps[0]['idd_ma']:.3f}")
print(f"vdg_steps_v = {max(max(f['vdg_v'], f['vdg_rest_v']) for f in steps.values()):.4f}")
print(f"off_gate_mv = {max(value for f in steps.values() for name, value in f.items() if name.startswith('off_')):.3f}")
