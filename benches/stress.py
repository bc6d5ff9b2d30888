#!/usr/bin/env python3
"""Stress bench: the self-biased and the conventional stage's device voltages side by side."""
import numpy as np

from moiety import compression, devices, pa, raw, rf, spectrum

STAGES = {
    "sb": {"m3": ("d3_sb", "g_sb", "0"), "m4": ("d_sb", "g_cas_sb", "d3_sb")},
    "conv": {"m3": ("d3_conv", "g_conv", "0"), "m4": ("d_conv", "vdd", "d3_conv")},
}

# bias nets that must have settled over every run's window; the runs start from the en-high operating point
BIAS_NETS = {"g_sb": "g_sb", "g_cas_sb": "g_cas_sb", "g_conv": "g_conv"}


def powers(record, stage):
    ports = rf.port_powers(record.time, record[f"v(src_{stage})"], record[f"v(in_{stage})"],
                           record[f"v(out_{stage})"], pa.F0, pa.CYCLES)
    return spectrum.dbm(ports["available_w"]), spectrum.dbm(ports["output_w"])


def stage_peaks(record, stage):
    keep = record.time >= record.time[-1] - pa.CYCLES / pa.F0
    waves = {name: {key: pa.node(record, net)[keep] for key, net in zip("dgs", nets)}
             for name, nets in STAGES[stage].items()}
    return devices.peaks(record.time[keep], waves)


# read the sweep and find each stage's 3 dB point
directory = pa.run_dir()
print(f"stress: reading {directory}")
sweep = raw.read_raws(directory / "levels.raw")
for number, record in enumerate(sweep):
    pa.check_drift(record, BIAS_NETS, f"stress level {number}")
levels = [powers(record, "sb")[0] for record in sweep]
print("stress: levels " + ", ".join(f"{level:.2f}" for level in levels) + " dBm")
points = {}
for stage in STAGES:
    pin, pout = np.array([powers(record, stage) for record in sweep]).T
    points[stage] = compression.compression_point(pin, pout, 3.0, max_step_db=pa.LEVEL_STEP_DB)
    print(f"stress: {stage} gain {pout[0] - pin[0]:.2f} dB, 3 dB point {points[stage][1]:.3f} dBm out")

# each stage at its own 3 dB input
own = raw.read_raw(directory / "own.raw")
pa.check_drift(own, BIAS_NETS, "stress own 3 dB run")
own_peaks = {stage: stage_peaks(own, stage) for stage in STAGES}
for stage in STAGES:
    pin, pout = powers(own, stage)
    print(f"stress: {stage} at its 3 dB input: {pin:.3f} dBm in, {pout:.3f} dBm out")
    print(f"{stage}_pout_p3db_dbm = {points[stage][1]:.3f}")
    for name, peak in own_peaks[stage].items():
        print(f"{stage}_vdg_{name}_v = {peak['vdg']:.4f}")
        print(f"{stage}_vds_{name}_v = {peak['vds']:.4f}")

# the conventional stage at the self-biased stage's 3 dB output power
same = raw.read_raw(directory / "same.raw")
pa.check_drift(same, BIAS_NETS, "stress equal-output run")
pin, pout = powers(same, "conv")
if abs(pout - points["sb"][1]) > 0.25:
    raise SystemExit(f"stress: the conventional stage gave {pout:.3f} dBm, "
                     f"not the self-biased stage's {points['sb'][1]:.3f} dBm")
print(f"conv_same_pout_dbm = {pout:.3f}")
same_peaks = stage_peaks(same, "conv")
for name, peak in same_peaks.items():
    print(f"conv_same_vdg_{name}_v = {peak['vdg']:.4f}")
    print(f"conv_same_vds_{name}_v = {peak['vds']:.4f}")

# relief: the conventional stage's worst drain-gate at equal output, less the self-biased stage's
conv_device, conv_vdg = devices.worst(same_peaks, "vdg")
sb_device, sb_vdg = devices.worst(own_peaks["sb"], "vdg")
print(f"stress: worst drain-gate {conv_vdg:.4f} V on conv {conv_device}, {sb_vdg:.4f} V on sb {sb_device}")
print(f"relief_v = {conv_vdg - sb_vdg:.4f}")
