#!/usr/bin/env python3
# EDR modulated record
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from moiety import edr, rapp

CONFIG = Path("signoff/pa.toml")
OUT = Path("build/edr")
RECORD = Path("runs/edr.md")
SPECTRUM = OUT / "spectrum.json"
GENERATED_BY = "make edr (python3 benches/edr.py)"

# ss_hot has the lowest output power at 3 dB compression in the extracted whole run
CORNERS = ["tt", "ss_hot"]
LOWEST_LEVEL_DBM = -20
ABOVE_P1DB_DB = 6
PLOT_SPAN_MHZ = 5.0
LOG_TAIL = 20


def fail(message):
    print(f"edr: FAILED: {message}", flush=True)
    sys.exit(1)


def fit(corner):
    """Run the model bench at one corner and read its model.json."""
    out = OUT / corner
    log = OUT / f"{corner}.log"
    command = ["signoff", "sim", str(CONFIG), "model", "--corner", corner, "--out", str(out), "-j", "1"]
    print(f"edr: {' '.join(command)}", flush=True)

    # clear the last run's folder so that a stale model.json cannot stand in for this one
    if out.exists():
        shutil.rmtree(out)
    OUT.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)

    # a missed row is recorded, any other non-zero exit fails
    rows = [line.strip() for line in text.splitlines() if line.startswith("row ")]
    missed = [row for row in rows if row.partition(", ")[2].startswith("missed")]
    for row in rows:
        print(f"edr: {corner}: {row}", flush=True)
    if result.returncode != 0 and not missed:
        tail = "\n".join(text.splitlines()[-LOG_TAIL:])
        fail(f"signoff sim exited with {result.returncode} at {corner} (log {log}):\n{tail}")

    path = out / "spec" / "model" / corner / "model.json"
    if not path.exists():
        found = ", ".join(str(item) for item in sorted(out.rglob("model.json"))) or "none"
        fail(f"{path} is missing (model.json files under {out}: {found})")
    try:
        model, record = edr.load_model(path, corner)
    except (ValueError, TypeError) as error:
        fail(str(error))
    print(f"edr: {corner}: gain {model.gain_db:.3f} dB, saturation {model.sat_dbm:.3f} dBm, "
          f"p {model.p:.3f}, 1 dB input {model.p1db_input_dbm():.2f} dBm", flush=True)
    return {"corner": corner, "command": " ".join(command), "path": str(path), "log": str(log),
            "model": model, "record": record, "rows": rows, "missed": missed}


def levels(model):
    top = math.ceil(model.p1db_input_dbm()) + ABOVE_P1DB_DB
    return [float(level) for level in range(LOWEST_LEVEL_DBM, top + 1)]


def sweep(fitted):
    """Every level through one corner's model; a level that cannot be measured is a failure."""
    corner, model = fitted["corner"], fitted["model"]
    rows = []
    for level in levels(model):
        try:
            result = edr.run(model, level)
            failure = None
        except (ValueError, FloatingPointError) as error:
            result, failure = {"pin_dbm": level}, str(error)
        missed = edr.misses(result) if failure is None else []
        state = failure or ("missed " + ", ".join(missed) if missed else "met")
        if failure is None:
            print(f"edr: {corner} {level:+.0f} dBm: out {result['pout_dbm']:.2f} dBm, ACP "
                  f"{result['acp_2mhz_dbm']:.2f} and {result['acp_3mhz_dbm']:.2f} dBm, "
                  f"DEVM {result['devm_pct']:.2f}%, {state}", flush=True)
        else:
            print(f"edr: {corner} {level:+.0f} dBm: FAILED: {failure}", flush=True)
        rows.append({"result": result, "missed": missed, "failure": failure})
    return rows


def highest_met(rows):
    """The last row of the run of rows from the lowest level that meet every limit."""
    best = None
    for row in rows:
        if row["failure"] or row["missed"]:
            break
        best = row
    return best


def whole(value):
    return int(value) if float(value).is_integer() else value


def write_spectrum(fitted, rows):
    best = highest_met(rows)
    chosen = best or rows[0]
    result = chosen["result"]
    if chosen["failure"]:
        fail(f"no spectrum at {fitted['corner']}: the lowest level failed ({chosen['failure']})")
    inside = np.abs(result["offset_mhz"]) <= PLOT_SPAN_MHZ
    spectrum = {
        "generated_by": GENERATED_BY,
        "corner": fitted["corner"],
        "pin_dbm": result["pin_dbm"],
        "pout_dbm": round(result["pout_dbm"], 3),
        "offset_mhz": [round(float(value), 4) for value in result["offset_mhz"][inside]],
        "psd_dbm_per_mhz": [round(float(value), 3) for value in result["psd_dbm_per_mhz"][inside]],
        "resolution_mhz": float(result["resolution_mhz"]),
        "acp_2mhz_dbm": round(result["acp_2mhz_dbm"], 3),
        "acp_3mhz_dbm": round(result["acp_3mhz_dbm"], 3),
        "devm_pct": round(result["devm_pct"], 3),
        "limits": [{"offset_mhz": mhz, "band_mhz": whole(edr.BAND / 1e6), "max_dbm": whole(limit)}
                   for mhz, limit in edr.ACP_LIMITS_DBM.items()],
        "run": fitted["command"],
    }
    if best is None:
        spectrum["note"] = "no level meets all three limits, so this is the lowest level"

    # refuse NaN and infinity, which JSON cannot hold
    SPECTRUM.write_text(json.dumps(spectrum, allow_nan=False) + "\n")
    print(f"edr: wrote {SPECTRUM} ({fitted['corner']} at {result['pin_dbm']:+.0f} dBm)", flush=True)


def number(value, digits):
    return f"{value:.{digits}f}" if np.isfinite(value) else "not a number"


def model_lines(fitted):
    model, record = fitted["model"], fitted["record"]
    power_error, phase_error = rapp.errors(model, *(record["sweep"][key] for key in edr.SWEEP_KEYS))
    lines = ["| parameter | value |", "| --- | --- |",
             f"| gain g | {model.gain:.5g} ({model.gain_db:.3f} dB) |",
             f"| v_sat | {model.v_sat:.5g} V ({model.sat_dbm:.3f} dBm) |",
             f"| p | {model.p:.4g} |",
             f"| alpha | {model.alpha:.5g} rad/V^2 |",
             f"| beta | {model.beta:.5g} 1/V^2 |",
             f"| model P1dB | {model.p1db_dbm():.3f} dBm at {model.p1db_input_dbm():.3f} dBm in |",
             f"| transistors' P1dB | {record['transistor_p1db_dbm']:.3f} dBm |",
             f"| P1dB error | {record['p1db_error_db']:+.3f} dB |",
             f"| largest fit error over the sweep | {power_error:.3f} dB, {phase_error:.2f} deg |"]
    lines += ["", f"The run was `{fitted['command']}`, which left {fitted['path']} (log {fitted['log']})."]
    if fitted["rows"]:
        lines += ["", "```"] + fitted["rows"] + ["```"]
    return lines


def level_lines(rows):
    lines = ["| input (dBm) | output (dBm) | ACP 2 MHz (dBm) | ACP 3 MHz (dBm) | RMS DEVM (%) | limits |",
             "| --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        result = row["result"]
        if row["failure"]:
            lines.append(f"| {result['pin_dbm']:.0f} | | | | | failed: {row['failure']} |")
            continue
        state = "missed " + ", ".join(row["missed"]) if row["missed"] else "met"
        lines.append(f"| {result['pin_dbm']:.0f} | {number(result['pout_dbm'], 2)} | "
                     f"{number(result['acp_2mhz_dbm'], 2)} | {number(result['acp_3mhz_dbm'], 2)} | "
                     f"{number(result['devm_pct'], 2)} | {state} |")
    return lines


def summary_line(fitted, rows):
    best = highest_met(rows)
    if best is None:
        return f"| {fitted['corner']} | none | | | | |"
    result = best["result"]
    top = "yes" if best is rows[-1] else "no"
    return (f"| {fitted['corner']} | {result['pin_dbm']:.0f} | {result['pout_dbm']:.2f} | "
            f"{result['acp_2mhz_dbm']:.2f} | {result['acp_3mhz_dbm']:.2f} | {result['devm_pct']:.2f} | {top} |")


def write_record(fits, sweeps):
    failures = sum(row["failure"] is not None for rows in sweeps.values() for row in rows)
    lines = [
        "Generated by `make edr` (python3 benches/edr.py). Do not edit by hand.",
        "",
        "# EDR modulated drive",
        "",
        "This record is outside CI. The model bench of signoff/pa.toml fits a Rapp AM-AM and AM-PM model "
        "to the whole PA, with the extracted core, at each corner below, and moiety/edr.py drives that model with "
        "pi/4-DQPSK at 1 Msymbol/s from one period of a 15-bit PRBS. Root-raised-cosine filters with "
        f"roll-off {edr.ROLL_OFF} shape and receive it, each over {edr.SPAN} symbols, at "
        f"{edr.OVERSAMPLING} samples a symbol. The first and last {edr.SPAN} symbols are left out of every "
        "figure. The input level is the average available power in 50 ohm, swept in 1 dB steps from "
        f"{LOWEST_LEVEL_DBM} dBm to {ABOVE_P1DB_DB} dB above the model's 1 dB input rounded up to a whole dBm. "
        "The other cells are simulated from their netlists, which is why signoff's row lines read 'on the "
        "schematic'.",
        "",
        f"Adjacent-channel power is the power in a {edr.BAND / 1e6:.0f} MHz band centred 2 and 3 MHz from "
        "the carrier, the worse side of each, from a Welch estimate (Hann window, "
        f"{edr.RESOLUTION / 1e3:.0f} kHz bins, half overlap). RMS DEVM is taken at the symbol centres after "
        "the matched filter, with the complex gain removed, and a memoryless model gives no frequency or "
        "timing error to remove.",
        "",
        "| figure | limit |",
        "| --- | --- |",
        f"| ACP at 2 MHz | at most {edr.ACP_LIMITS_DBM[2]:.0f} dBm |",
        f"| ACP at 3 MHz | at most {edr.ACP_LIMITS_DBM[3]:.0f} dBm |",
        f"| RMS DEVM | at most {edr.DEVM_LIMIT_PCT:.0f}% |",
        "",
        "The record was made with `python3 benches/edr.py`.",
        "",
        "## Highest level meeting every limit",
        "",
        "The level given is the highest up to which every level of the sweep meets all three limits. "
        "Where the top level of the sweep is that level, the limit lies above the sweep.",
        "",
        "| corner | input (dBm) | output (dBm) | ACP 2 MHz (dBm) | ACP 3 MHz (dBm) | RMS DEVM (%) | top of sweep |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    lines += [summary_line(fitted, sweeps[fitted["corner"]]) for fitted in fits]
    lines += ["", f"Of the levels, {failures} could not be measured." if failures
              else "Every level was measured."]
    missed = [(fitted["corner"], row) for fitted in fits for row in fitted["missed"]]
    if missed:
        lines += ["", "The model runs missed these rows of the specification, and the figures at those "
                  "corners come from a model that does not meet them:", ""]
        lines += [f"- {corner}: {row}" for corner, row in missed]

    for fitted in fits:
        lines += ["", f"## {fitted['corner']}", "", "### Model", ""] + model_lines(fitted)
        lines += ["", "### Levels", ""] + level_lines(sweeps[fitted["corner"]])

    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(lines) + "\n")
    print(f"edr: wrote {RECORD}", flush=True)
    return failures


def main():
    # fit one corner after the other, since each run takes minutes
    fits = [fit(corner) for corner in CORNERS]

    sweeps = {}
    for fitted in fits:
        sweeps[fitted["corner"]] = sweep(fitted)

    failures = write_record(fits, sweeps)
    write_spectrum(fits[0], sweeps["tt"])
    for fitted in fits:
        best = highest_met(sweeps[fitted["corner"]])
        level = f"{best['result']['pin_dbm']:+.0f} dBm" if best else "no level"
        print(f"edr: {fitted['corner']}: {level} meets every limit", flush=True)
    if failures:
        fail(f"{failures} levels could not be measured")
    return 0


if __name__ == "__main__":
    sys.exit(main())
