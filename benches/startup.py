#!/usr/bin/env python3
"""Start-up bench: settling of the bias gates after the enable step, and the off state."""
import numpy as np

from moiety import devices, pa, raw

T_ENABLE = 2e-9
SETTLE_BAND = 0.01
OFF_LEVEL_V = 0.05
MIN_BIAS_V = 0.5
IREF_A = 0.5e-3

# read the en-high levels and the run
directory = pa.run_dir()
print(f"startup: reading {directory}")
levels = pa.op_levels(raw.read_raw(directory / "op.raw"))
record = raw.read_raw(directory / "startup.raw")
t = record.time
run_length_ns = 1e9 * (t[-1] - T_ENABLE)
off = t < T_ENABLE - 0.1e-9
if off.sum() < 2:
    raise SystemExit("startup: the record holds no en-low interval")

# check the enable turns both common-source gates off and on
enable_ok = True
off_gate = 0.0
for gate in ("g_drv", "g_ps"):
    wave = record[f"v({pa.BIAS_GATES[gate]})"]
    low = float(np.max(np.abs(wave[off])))
    off_gate = max(off_gate, low)
    print(f"startup: {gate} en-low {1e3 * low:.1f} mV, en-high {levels[gate]:.4f} V")
    if low > OFF_LEVEL_V:
        print(f"startup: {gate} is not pulled below {1e3 * OFF_LEVEL_V:.0f} mV with en low")
        enable_ok = False
    if levels[gate] < MIN_BIAS_V:
        print(f"startup: {gate} en-high level is below the {MIN_BIAS_V} V bias minimum")
        enable_ok = False

# time each gate to within 1% of its en-high level
settle = {}
for gate, net in pa.BIAS_GATES.items():
    error = np.abs(record[f"v({net})"] - levels[gate]) / levels[gate]
    outside = np.nonzero(error > SETTLE_BAND)[0]
    if outside.size and outside[-1] == t.size - 1:
        settle[gate] = run_length_ns
    elif outside.size:
        settle[gate] = max(0.0, 1e9 * (t[outside[-1] + 1] - T_ENABLE))
    else:
        settle[gate] = 0.0
    print(f"startup: {gate} settles in {settle[gate]:.2f} ns")

# peak terminal voltages with en low
waves = {name: {key: pa.node(record, net)[off] for key, net in zip("dgs", nets)}
         for name, nets in pa.DEVICES.items()}
peaks = devices.peaks(t[off], waves)
off_vmax = max(max(p.values()) for p in peaks.values())
for figure in devices.FIGURES:
    name, value = devices.worst(peaks, figure)
    print(f"startup: en low, largest {figure} {value:.3f} V on {name}")

# supply current with en low, less the reference that vdd feeds
off_idd_ua = 1e6 * (-float(np.mean(record["i(vdd)"][off])) - IREF_A)
print(f"startup: en low, vdd draws {off_idd_ua:.2f} uA beside the reference")

# report; a broken enable reads as a gate that never settles
settle_ns = max(settle.values()) if enable_ok else run_length_ns
for gate, value in settle.items():
    print(f"settle_{gate}_ns = {value:.3f}")
print(f"settle_ns = {settle_ns:.3f}")
print(f"off_gate_mv = {1e3 * off_gate:.2f}")
print(f"on_gate_v = {min(levels['g_drv'], levels['g_ps']):.4f}")
print(f"off_vmax_v = {off_vmax:.4f}")
print(f"off_idd_ua = {off_idd_ua:.3f}")
