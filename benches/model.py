#!/usr/bin/env python3
"""Model bench: Rapp fit to the whole PA, and its 1 dB point against the transistors'."""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from moiety import compression, pa, rapp, raw

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)
NGSPICE_ERROR = re.compile(r"^(error.*|.*timestep too small.*|.*singular matrix.*|.*simulation\(s\) aborted.*)$",
                           re.I | re.M)
SWEEP_LEVELS = 8

# bracket runs 0.3 dB apart, the first pair centred on the model's 1 dB input
BRACKET_STEP_DB = 0.3
EXTRA_RUNS = 4


def fail(message):
    print(f"model: {message}")
    sys.exit(1)


def inline(path):
    """The text of a bench file with its own includes expanded, as signoff expands a deck's."""
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not match.group(1).startswith("/"):
            lines += inline(path.parent / match.group(1)).splitlines()
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def pa_top():
    """pa_top alone, since its children come from the netlist that signoff wrote."""
    text = (ROOT / "cells" / "pa_top.spice").read_text()
    start, end = text.index(".subckt pa_top"), text.index(".ends pa_top")
    return text[start:end] + ".ends pa_top\n"


def simulate(name, control):
    """Run one deck of the whole PA with this control text; fail the bench on any ngspice error."""
    fixture = [line for line in (BENCHES / "pa_fixture.inc").read_text().splitlines() if not INCLUDE.match(line)]
    deck = "\n".join([
        f"Model bench {name} of the whole PA at 2.44 GHz",
        f".include {header}",
        f".include {netlist}",
        pa_top(),
        *fixture,
        inline(BENCHES / "rf_drive.inc"),
        inline(BENCHES / "probes.inc"),
        ".control",
        control,
        ".endc",
        ".end",
        "",
    ])
    (directory / f"{name}.sp").write_text(deck)
    print(f"model: running ngspice on {directory / name}.sp", flush=True)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=directory, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (directory / f"{name}.log").write_text(log)
    error = NGSPICE_ERROR.search(log)
    if run.returncode != 0 or error:
        fail(f"ngspice failed on {name}.sp (exit {run.returncode}): {error.group(0) if error else 'see its log'}")


def measure(record, label):
    pa.check_bias(record, levels, label)
    result = pa.level(record, vdd, vdd_core)
    print(f"model: {label}: in {result['pin_dbm']:.3f} dBm, out {result['pout_dbm']:.3f} dBm, "
          f"gain {result['pout_dbm'] - result['pin_dbm']:.3f} dB, phase {result['phase_deg']:.2f} deg")
    return result


def bracket_run(pin_dbm):
    """One transistor run at this available input; returns (pin, pout) as measured."""
    number = len(bracket)
    simulate(f"bracket{number}", f"setplot const\nlet level_dbm = {pin_dbm:.6f}\n" + inline(BENCHES / "model_bracket.ctl"))
    path = directory / f"bracket{number}.raw"
    (directory / "bracket.raw").rename(path)
    result = measure(raw.read_raw(path), f"bracket run {number}")
    bracket.append((result["pin_dbm"], result["pout_dbm"]))
    return bracket[-1]


# read the corner
directory = pa.run_dir()
try:
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, vdd_core = pa.corner_supplies()
except (KeyError, RuntimeError) as missing:
    fail(f"{missing} is not set; run the bench through signoff")

# sweep the transistors
simulate("sweep", inline(BENCHES / "model_sweep.ctl"))
try:
    levels = pa.op_levels(raw.read_raw(directory / "op.raw"))
    sweep = raw.read_raws(directory / "levels.raw")
    if len(sweep) != SWEEP_LEVELS:
        fail(f"expected {SWEEP_LEVELS} levels in levels.raw, found {len(sweep)}")
    swept = [measure(record, f"level {number}") for number, record in enumerate(sweep)]
except (raw.RawError, pa.BiasError) as error:
    fail(str(error))
pin = np.array([r["pin_dbm"] for r in swept])
pout = np.array([r["pout_dbm"] for r in swept])
phase = np.array([r["phase_deg"] for r in swept])
idd = np.array([r["idd_ma"] for r in swept])
gain_ss = pout[0] - pin[0]

# fit the model
try:
    model = rapp.fit(pin, pout, phase)
except rapp.FitError as error:
    fail(f"the fit is refused: {error}")
power_error, phase_error = rapp.errors(model, pin, pout, phase)
print(f"model: the fit misses the sweep by {power_error:.3f} dB and {phase_error:.2f} deg at most")
print(f"model: model 1 dB point {model.p1db_dbm():.3f} dBm out at {model.p1db_input_dbm():.3f} dBm in")

# bracket the transistors' own 1 dB point, stepping outwards a bounded number of times
bracket = []
try:
    centre = model.p1db_input_dbm()
    low = bracket_run(centre - BRACKET_STEP_DB / 2)
    high = bracket_run(centre + BRACKET_STEP_DB / 2)
    for _ in range(EXTRA_RUNS + 1):
        drop_low = gain_ss - (low[1] - low[0])
        drop_high = gain_ss - (high[1] - high[0])
        print(f"model: runs at {low[0]:.3f} and {high[0]:.3f} dBm compress {drop_low:.3f} and {drop_high:.3f} dB")
        if drop_low < 1.0 <= drop_high:
            break
        if len(bracket) >= 2 + EXTRA_RUNS:
            fail(f"{len(bracket)} runs do not bracket the transistors' 1 dB point")
        if drop_low >= 1.0:
            low, high = bracket_run(low[0] - BRACKET_STEP_DB), low
        else:
            low, high = high, bracket_run(high[0] + BRACKET_STEP_DB)
    transistor_pin, transistor_p1db = compression.compression_point(
        [low[0], high[0]], [low[1], high[1]], 1.0, gain_ss_db=gain_ss)
except (raw.RawError, pa.BiasError, compression.NotBracketedError, ValueError) as error:
    fail(str(error))
model_p1db = model.p1db_dbm()

# report
record = {
    "corner": os.environ.get("SIGNOFF_CORNER", ""),
    "gain": model.gain, "v_sat": model.v_sat, "p": model.p, "alpha": model.alpha, "beta": model.beta,
    "gain_db": model.gain_db, "sat_dbm": model.sat_dbm,
    "p1db_dbm": model_p1db, "p1db_input_dbm": model.p1db_input_dbm(),
    "transistor_p1db_dbm": transistor_p1db, "transistor_p1db_input_dbm": transistor_pin,
    "transistor_gain_db": gain_ss,
    "p1db_error_db": model_p1db - transistor_p1db,
    "fit_error_db": power_error, "fit_error_deg": phase_error,
    "sweep": {"pin_dbm": pin.tolist(), "pout_dbm": pout.tolist(), "phase_deg": phase.tolist(),
              "idd_ma": idd.tolist()},
    "bracket": {"pin_dbm": [b[0] for b in bracket], "pout_dbm": [b[1] for b in bracket]},
}
(directory / "model.json").write_text(json.dumps(record, indent=1) + "\n")
print(f"model: wrote {directory / 'model.json'}")
print(f"small_gain_db = {model.gain_db:.3f}")
print(f"sat_dbm = {model.sat_dbm:.3f}")
print(f"smoothness = {model.p:.4f}")
print(f"ampm_alpha = {model.alpha:.5g}")
print(f"ampm_beta = {model.beta:.5g}")
print(f"fit_error_db = {power_error:.4f}")
print(f"fit_error_deg = {phase_error:.3f}")
print(f"model_p1db_dbm = {model_p1db:.3f}")
print(f"transistor_p1db_dbm = {transistor_p1db:.3f}")
print(f"p1db_error_db = {model_p1db - transistor_p1db:.3f}")
