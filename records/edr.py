#!/usr/bin/env python3
# EDR modulated record
import argparse
import concurrent.futures
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from moiety import edr, rapp, supply

CONFIG = Path("signoff/pa.toml")
OUT = Path("build/edr")
RECORD = Path("runs/edr.md")
SPECTRUM = OUT / "spectrum.json"
GENERATED_BY = "make edr (python3 records/edr.py)"

# ss_hot has the lowest output power at 3 dB compression in the extracted whole run, and ff_hot the lowest
# sliding PAE at 5 dBm output
CORNERS = ["tt", "ss_hot", "ff_hot"]
MODES = {"constant": "constant bias", "slide": "sliding bias"}
# benches run at once, one ngspice thread each
WORKERS = 3
LOWEST_LEVEL_DBM = -20
ABOVE_P1DB_DB = 6
TARGET_DBM = 5.0
SEARCH_FLOOR_DBM = -40
PLOT_SPAN_MHZ = 5.0
LOG_TAIL = 20
SYMBOL_NS = 1e9 / edr.SYMBOL_RATE
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def fail(message):
    print(f"edr: FAILED: {message}", flush=True)
    sys.exit(1)


def supplies():
    """Each corner's vdd, from the limits file that the configuration includes."""
    with open(CONFIG, "rb") as handle:
        limits = Path(tomllib.load(handle)["include"])
    with open(limits, "rb") as handle:
        return {corner["name"]: float(corner["vdd"]) for corner in tomllib.load(handle)["corner"]}


def figures(path):
    """The name = number lines that a post script printed."""
    values = {}
    for name, text in FIGURE.findall(path.read_text()):
        try:
            values[name] = float(text)
        except ValueError:
            continue
    return values


def core_kind(folder):
    """Whether a run simulated pa_core extracted or as its schematic."""
    path = folder / "cells.spice"
    if not path.exists():
        return "unknown core (no cells.spice)"
    heads = [line for line in path.read_text().splitlines() if line.startswith("* pa_core")]
    if not heads:
        return "unknown core (no pa_core netlist)"
    return "extracted core" if "extracted" in heads[0] else "schematic core"


def simulate(bench, corner, schematic):
    """Run one bench at one corner into its own folder; a missed row is recorded, any other failure returned."""
    out = OUT / bench / corner
    log = OUT / bench / f"{corner}.log"
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "--out", str(out), "-j", "1"]
    if schematic:
        command.append("--schematic")
    print(f"edr: {' '.join(command)}", flush=True)

    # clear the last run's folder so that a stale file cannot stand in for this one
    if out.exists():
        shutil.rmtree(out)
    log.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)

    rows = [line.strip() for line in text.splitlines() if line.startswith("row ")]
    missed = [row for row in rows if row.partition(", ")[2].startswith("missed")]
    for row in rows:
        print(f"edr: {corner}: {row}", flush=True)
    folder = out / "spec" / bench / corner
    run = {"bench": bench, "corner": corner, "command": " ".join(command), "folder": folder, "log": log,
           "rows": rows, "missed": missed, "kind": core_kind(folder), "failure": None}
    if result.returncode != 0 and not missed:
        tail = "\n".join(text.splitlines()[-LOG_TAIL:])
        print(f"edr: {bench} at {corner} failed, the log ends:\n{tail}", flush=True)
        run["failure"] = f"signoff sim exited with {result.returncode} (log {log})"
    return run


def present(run, name):
    """A file that the run must have left; its absence is the run's failure."""
    path = run["folder"] / name
    if not path.exists() and run["failure"] is None:
        run["failure"] = f"{path} is missing"
    return path if path.exists() else None


def constant_mode(corner, schematic):
    """The model bench's fit and its sweep's supply current."""
    run = simulate("model", corner, schematic)
    mode = {"mode": "constant", "corner": corner, "run": run}
    path = present(run, "model.json")
    if path is None:
        return mode
    try:
        model, record = edr.load_model(path, corner)
        curve = supply.SupplyCurve.from_sweep(record["sweep"])
    except (ValueError, TypeError) as error:
        run["failure"] = run["failure"] or str(error)
        return mode
    mode.update(model=model, curve=curve, path=path, sweep=record["sweep"],
                reference=("transistors' P1dB (model bench)", record["transistor_p1db_dbm"]))
    return mode


def slide_mode(corner, schematic):
    """The same fit and supply curve on the slide bench's sweep, with the bench's 5 dBm figures."""
    run = simulate("slide", corner, schematic)
    mode = {"mode": "slide", "corner": corner, "run": run}
    path = present(run, "slide.json")
    log = present(run, "post.log")
    if path is None or log is None:
        return mode
    printed = figures(log)
    mode["printed"] = printed
    try:
        fitted = fit_slide(path, corner)
    except (ValueError, TypeError) as error:
        run["failure"] = run["failure"] or str(error)
        return mode
    mode.update(fitted, path=path)
    if mode.get("refused"):
        print(f"edr: {corner} slide: the fit is refused: {mode['refused']}", flush=True)
    if "p1db_slide_dbm" in printed:
        mode["reference"] = ("own P1dB interpolated (slide bench)", printed["p1db_slide_dbm"])
    return mode


def fit_slide(path, corner):
    """The sliding model, with the turn-back term in its AM-PM, and the supply curve of a slide.json.

    The fit runs with no tolerance and the tolerances are checked after, so that a refused fit is still
    recorded.
    """
    sweep = edr.load_sweep(path, corner)
    measured = [sweep[key] for key in edr.SWEEP_KEYS]
    model = rapp.fit(*measured, tolerance_db=math.inf, tolerance_deg=math.inf, turn_back=True)
    fitted = {"model": model, "curve": supply.SupplyCurve(sweep["pin_dbm"], sweep["idd_ma"]), "sweep": sweep}
    try:
        rapp.check(model, *measured)
    except rapp.FitError as error:
        fitted["refused"] = str(error)
    return fitted


def settling(corner, schematic):
    """The bias gates' settling after a 10 dB input step, from the slide_step bench."""
    run = simulate("slide_step", corner, schematic)
    step = {"corner": corner, "run": run, "settle_ns": None}
    log = present(run, "post.log")
    if log is None:
        return step
    value = figures(log).get("settle_ns")
    if value is None or not np.isfinite(value):
        run["failure"] = run["failure"] or f"{log} gives no settle_ns"
    else:
        step["settle_ns"] = value
    return step


def levels(model):
    top = math.ceil(model.p1db_input_dbm()) + ABOVE_P1DB_DB
    return [float(level) for level in range(LOWEST_LEVEL_DBM, top + 1)]


def sweep(mode, vdd):
    """Every level through one model; a level that cannot be measured is a failure."""
    label = f"{mode['corner']} {mode['mode']}"
    rows = []
    for level in levels(mode["model"]):
        try:
            result = edr.run(mode["model"], level)
            result.update(edr.average_pae(mode["model"], mode["curve"], vdd, level))
            failure = None
        except (ValueError, FloatingPointError) as error:
            result, failure = {"pin_dbm": level}, str(error)
        missed = edr.misses(result) if failure is None else []
        state = failure or ("missed " + ", ".join(missed) if missed else "met")
        if failure is None:
            print(f"edr: {label} {level:+.0f} dBm: out {result['pout_dbm']:.2f} dBm, ACP "
                  f"{result['acp_2mhz_dbm']:.2f} and {result['acp_3mhz_dbm']:.2f} dBm, "
                  f"DEVM {result['devm_pct']:.2f}%, PAE {result['pae_pct']:.2f}%, {state}", flush=True)
        else:
            print(f"edr: {label} {level:+.0f} dBm: FAILED: {failure}", flush=True)
        rows.append({"result": result, "missed": missed, "failure": failure})
    return rows


def at_target(mode, vdd):
    """The average input that gives TARGET_DBM of average output, and the average PAE there."""
    model, top = mode["model"], float(np.max(mode["curve"].pin_dbm))
    try:
        level = edr.input_for_output(model, TARGET_DBM, SEARCH_FLOOR_DBM, top)
        result = edr.average_pae(model, mode["curve"], vdd, level)
    except ValueError as error:
        return {"failure": str(error)}
    result.update(pin_dbm=level, pout_dbm=edr.output_dbm(model, level))
    print(f"edr: {mode['corner']} {mode['mode']}: {TARGET_DBM:g} dBm average out at {level:.2f} dBm in, "
          f"{result['idd_ma']:.2f} mA, PAE {result['pae_pct']:.2f}%", flush=True)
    return result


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


def write_spectrum(mode, rows):
    best = highest_met(rows)
    chosen = best or rows[0]
    result = chosen["result"]
    if chosen["failure"]:
        return f"no spectrum at {mode['corner']}: the lowest level failed ({chosen['failure']})"
    inside = np.abs(result["offset_mhz"]) <= PLOT_SPAN_MHZ
    spectrum = {
        "generated_by": GENERATED_BY,
        "corner": mode["corner"],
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
        "run": mode["run"]["command"],
    }
    if best is None:
        spectrum["note"] = "no level meets all three limits, so this is the lowest level"

    # refuse NaN and infinity, which JSON cannot hold
    SPECTRUM.write_text(json.dumps(spectrum, allow_nan=False) + "\n")
    print(f"edr: wrote {SPECTRUM} ({mode['corner']} constant bias at {result['pin_dbm']:+.0f} dBm)", flush=True)
    return None


def number(value, digits):
    return f"{value:.{digits}f}" if value is not None and np.isfinite(value) else "not a number"


def run_line(run):
    return f"The run was `{run['command']}` on the {run['kind']} (log {run['log']})."


def model_lines(mode):
    model = mode["model"]
    sweep = mode["sweep"]
    power_error, phase_error = rapp.errors(model, *(sweep[key] for key in edr.SWEEP_KEYS))
    lines = ["| parameter | value |", "| --- | --- |",
             f"| gain g | {model.gain:.5g} ({model.gain_db:.3f} dB) |",
             f"| v_sat | {model.v_sat:.5g} V ({model.sat_dbm:.3f} dBm) |",
             f"| p | {model.p:.4g} |",
             f"| alpha | {model.alpha:.5g} rad/V^2 |",
             f"| beta | {model.beta:.5g} 1/V^2 |"]
    if mode["mode"] == "slide":
        lines.append(f"| gamma | {model.gamma:.5g} 1/V^4 |")
    lines.append(f"| model P1dB | {model.p1db_dbm():.3f} dBm at {model.p1db_input_dbm():.3f} dBm in |")
    if "reference" in mode:
        name, value = mode["reference"]
        lines += [f"| {name} | {value:.3f} dBm |", f"| P1dB error | {model.p1db_dbm() - value:+.3f} dB |"]
    pin = np.asarray(sweep["pin_dbm"], dtype=float)
    idd = np.asarray(sweep["idd_ma"], dtype=float)
    lines += [f"| largest fit error over the sweep | {power_error:.3f} dB, {phase_error:.2f} deg |",
              f"| swept levels | {pin.size}, {pin[0]:.2f} to {pin[-1]:.2f} dBm in |",
              f"| supply current over the sweep | {idd.min():.2f} to {idd.max():.2f} mA, {idd[0]:.2f} mA at the "
              f"lowest level and {idd[-1]:.2f} mA at the highest |"]
    lines += ["", run_line(mode["run"]) + f" It left {mode['path']}."]
    return lines


def level_lines(rows):
    lines = ["| input (dBm) | output (dBm) | ACP 2 MHz (dBm) | ACP 3 MHz (dBm) | RMS DEVM (%) | supply (mA) "
             "| average PAE (%) | limits |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        result = row["result"]
        if row["failure"]:
            lines.append(f"| {result['pin_dbm']:.0f} | | | | | | | failed: {row['failure']} |")
            continue
        state = "missed " + ", ".join(row["missed"]) if row["missed"] else "met"
        lines.append(f"| {result['pin_dbm']:.0f} | {number(result['pout_dbm'], 2)} | "
                     f"{number(result['acp_2mhz_dbm'], 2)} | {number(result['acp_3mhz_dbm'], 2)} | "
                     f"{number(result['devm_pct'], 2)} | {number(result['idd_ma'], 2)} | "
                     f"{number(result['pae_pct'], 2)} | {state} |")
    return lines


def summary_line(mode, rows):
    name = f"| {mode_name(mode)} | {mode['corner']} |"
    best = highest_met(rows) if rows else None
    if best is None:
        return f"{name} none | | | | | | |"
    result = best["result"]
    top = "yes" if best is rows[-1] else "no"
    return (f"{name} {result['pin_dbm']:.0f} | {result['pout_dbm']:.2f} | {result['acp_2mhz_dbm']:.2f} | "
            f"{result['acp_3mhz_dbm']:.2f} | {result['devm_pct']:.2f} | {result['pae_pct']:.2f} | {top} |")


def pae_lines(mode, rows, target, printed):
    name = f"| {mode_name(mode)} | {mode['corner']} |"
    lines = []
    best = highest_met(rows) if rows else None
    if best is not None:
        result = best["result"]
        lines.append(f"{name} highest level meeting every limit | {result['pin_dbm']:.2f} | "
                     f"{result['pout_dbm']:.2f} | {result['idd_ma']:.2f} | {result['pae_pct']:.2f} | "
                     f"{result['beyond_pct']:.1f} | |")
    if target is None:
        return lines
    if "failure" in target:
        return lines + [f"{name} {TARGET_DBM:g} dBm average output | failed: {target['failure']} | | | | | |"]
    cw = printed.get(f"pae_5dbm_{mode['mode']}_pct")
    lines.append(f"{name} {TARGET_DBM:g} dBm average output | {target['pin_dbm']:.2f} | {target['pout_dbm']:.2f} | "
                 f"{target['idd_ma']:.2f} | {target['pae_pct']:.2f} | {target['beyond_pct']:.1f} | "
                 f"{number(cw, 2) if cw is not None else 'not printed'} |")
    return lines


def failure_list(modes, steps, extra):
    failures = []
    for item in list(modes.values()) + list(steps.values()):
        run = item["run"]
        if run["failure"]:
            failures.append(f"{run['bench']} at {run['corner']}: {run['failure']}")
        if item.get("refused"):
            failures.append(f"{MODES[item['mode']]} at {item['corner']}: moiety/rapp.py refuses the fit, because "
                            f"{item['refused']}. The figures of that mode and corner come from the refused model.")
    return failures + extra


def mode_name(mode):
    return MODES[mode["mode"]] + (" (fit refused)" if mode.get("refused") else "")


def write_record(modes, steps, results, extra, schematic):
    failures = failure_list(modes, steps, extra)
    unmeasured = sum(row["failure"] is not None for rows, _ in results.values() for row in rows)
    kinds = sorted({item["run"]["kind"] for item in list(modes.values()) + list(steps.values())
                    if not item["run"]["kind"].startswith("unknown")})
    core = " and ".join(kinds) or "no known core"
    command = "python3 records/edr.py" + (" --schematic" if schematic else "")
    lines = [
        "Generated by `make edr` (python3 records/edr.py). Do not edit by hand.",
        "",
        "# EDR modulated drive",
        "",
        "This record is outside CI. It covers both bias modes. For the constant bias the model bench of "
        "signoff/pa.toml fits a Rapp AM-AM and the two-parameter AM-PM curve alpha A^2 / (1 + beta A^2) to the "
        "whole PA at each corner below. For the sliding bias (slide high) moiety/rapp.py fits, with the same "
        "code, the same AM-AM and the curve alpha A^2 / (1 + beta A^2 + gamma A^4) to the slide bench's sweep at "
        "the same corner, because that phase turns back within the sweep, from near its own 1 dB point, and the two-parameter curve "
        "cannot follow it. Both fits are refused beyond "
        f"{rapp.TOLERANCE_DB} dB or {rapp.TOLERANCE_DEG:g} deg at any swept level. The runs used the {core}. The other cells are simulated from their netlists, "
        "which is why signoff's row lines read 'on the schematic'. Every figure below, except the settling "
        "time, comes from the model.",
        "",
        "The model is static. It is memoryless and fitted to CW sweeps, so it holds for the modulated drive "
        "only while the bias follows the envelope well within a symbol. In the sliding mode the detector moves "
        "the bias with the drive, and the settling time after a 10 dB input step is given beside the symbol "
        "period below.",
        "",
        "moiety/edr.py drives each model with pi/4-DQPSK at 1 Msymbol/s from one period of a 15-bit PRBS. "
        f"Root-raised-cosine filters with roll-off {edr.ROLL_OFF} shape and receive it, each over {edr.SPAN} "
        f"symbols, at {edr.OVERSAMPLING} samples a symbol. The first and last {edr.SPAN} symbols are left out "
        "of every figure. The input level is the average available power in 50 ohm, swept in 1 dB steps from "
        f"{LOWEST_LEVEL_DBM} dBm to {ABOVE_P1DB_DB} dB above the model's 1 dB input rounded up to a whole dBm.",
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
        f"The record was made with `{command}`.",
        "",
        "## Highest level meeting every limit",
        "",
        "The level given is the highest up to which every level of the sweep meets all three limits. "
        "Where the top level of the sweep is that level, the limit lies above the sweep.",
        "",
        "| mode | corner | input (dBm) | output (dBm) | ACP 2 MHz (dBm) | ACP 3 MHz (dBm) | RMS DEVM (%) "
        "| average PAE (%) | top of sweep |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for key, mode in modes.items():
        lines.append(summary_line(mode, results[key][0] if key in results else []))
    lines += ["", f"Of the levels, {unmeasured} could not be measured." if unmeasured
              else "Every level was measured."]

    lines += [
        "",
        "## Average PAE",
        "",
        "The supply current is a monotone piecewise-cubic (PCHIP) curve of the vdd current against the input "
        "amplitude, through every level of the same sweep that the model is fitted to. It follows the "
        "envelope sample by sample, and outside the sweep it holds the current of the nearer end. The average "
        "PAE is the mean output power less the mean available input power, over vdd times the mean current. "
        "The model holds no delivered input power, so the available power stands in for it, and the vdd_core "
        "rail, which feeds only the inverters, is left out. The CW PAE beside it is the slide bench's own "
        "figure at 5 dBm output, which uses the delivered input power and both rails. The last column but one "
        "gives the share of samples whose amplitude lies above the sweep.",
        "",
        "| mode | corner | level | input (dBm) | output (dBm) | supply (mA) | average PAE (%) "
        "| above the sweep (%) | CW PAE at 5 dBm (%) |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for key, mode in modes.items():
        if key in results:
            rows, target = results[key]
            printed = modes.get(("slide", mode["corner"]), {}).get("printed", {})
            lines += pae_lines(mode, rows, target, printed)

    lines += [
        "",
        "## Bias settling",
        "",
        "The slide_step bench steps the input by 10 dB, up and down, with slide high, and gives the time that "
        "every bias gate takes to settle within 1% of its final level. The symbol period is "
        f"{SYMBOL_NS:.0f} ns.",
        "",
        "| corner | settling after a 10 dB step (ns) | symbol period (ns) | core | run |",
        "| --- | --- | --- | --- | --- |",
    ]
    for corner, step in steps.items():
        value = number(step["settle_ns"], 2) if step["settle_ns"] is not None else "failed"
        lines.append(f"| {corner} | {value} | {SYMBOL_NS:.0f} | {step['run']['kind']} | "
                     f"`{step['run']['command']}` |")
    step_rows = [row for step in steps.values() for row in step["run"]["rows"]]
    if step_rows:
        lines += ["", "```"] + step_rows + ["```"]

    lines += ["", "## Failures", ""]
    if failures:
        lines += ["These failed, and make edr exits with an error:", ""] + [f"- {item}" for item in failures]
    else:
        lines.append("Every run and every fit succeeded.")
    missed = [(item["run"]["bench"], item["run"]["corner"], row)
              for item in list(modes.values()) + list(steps.values()) for row in item["run"]["missed"]]
    if missed:
        lines += ["", "These rows of the specification were missed in the runs, and the figures from those runs "
                  "come from a circuit that does not meet them:", ""]
        lines += [f"- {bench} at {corner}: {row}" for bench, corner, row in missed]

    for corner in CORNERS:
        lines += ["", f"## {corner}"]
        for name in MODES:
            mode = modes[(name, corner)]
            title = MODES[name].capitalize()
            lines += ["", f"### {title} model", ""]
            if "model" not in mode:
                lines += [f"No model: {mode['run']['failure']}.", "", run_line(mode["run"])]
                continue
            if mode.get("refused"):
                lines += [f"moiety/rapp.py refuses this model, because {mode['refused']}. Its figures are given "
                          "all the same, and make edr fails.", ""]
            lines += model_lines(mode)
            if mode["run"]["rows"]:
                lines += ["", "```"] + mode["run"]["rows"] + ["```"]
            lines += ["", f"### {title} levels", ""] + level_lines(results[(name, corner)][0])

    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(lines) + "\n")
    print(f"edr: wrote {RECORD}", flush=True)
    return failures, unmeasured


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record both bias modes under the EDR drive.")
    parser.add_argument("--schematic", action="store_true", help="simulate pa_core as its schematic, to be quick")
    args = parser.parse_args(argv)
    vdd = supplies()
    unknown = [corner for corner in CORNERS if corner not in vdd]
    if unknown:
        fail(f"{', '.join(unknown)} is not a corner of {CONFIG}")

    # remove the last spectrum so that a stale one cannot stand in for this run's
    if SPECTRUM.exists():
        SPECTRUM.unlink()

    # run the benches on a few threads, each bench and corner in its own folder with one ngspice thread
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        pending = {}
        for corner in CORNERS:
            pending[("constant", corner)] = pool.submit(constant_mode, corner, args.schematic)
            pending[("slide", corner)] = pool.submit(slide_mode, corner, args.schematic)
            pending[corner] = pool.submit(settling, corner, args.schematic)
    modes = {key: pending[key].result() for key in pending if isinstance(key, tuple)}
    steps = {corner: pending[corner].result() for corner in CORNERS}

    # drive every model that was fitted
    results = {}
    for key, mode in modes.items():
        if "model" in mode:
            model = mode["model"]
            print(f"edr: {mode['corner']} {mode['mode']}: gain {model.gain_db:.3f} dB, saturation "
                  f"{model.sat_dbm:.3f} dBm, p {model.p:.3f}, 1 dB input {model.p1db_input_dbm():.2f} dBm",
                  flush=True)
            results[key] = (sweep(mode, vdd[mode["corner"]]), at_target(mode, vdd[mode["corner"]]))

    extra = []
    typical = ("constant", "tt")
    if typical in results:
        problem = write_spectrum(modes[typical], results[typical][0])
        if problem:
            extra.append(problem)
    else:
        extra.append("no spectrum, because the constant-bias model at tt is missing")
    for key, (rows, target) in results.items():
        if "failure" in target:
            extra.append(f"{key[0]} at {key[1]}: no {TARGET_DBM:g} dBm average output: {target['failure']}")

    failures, unmeasured = write_record(modes, steps, results, extra, args.schematic)
    for key, (rows, _) in results.items():
        best = highest_met(rows)
        level = f"{best['result']['pin_dbm']:+.0f} dBm" if best else "no level"
        print(f"edr: {key[1]} {key[0]}: {level} meets every limit", flush=True)
    for corner, step in steps.items():
        print(f"edr: {corner}: bias settles in {number(step['settle_ns'], 2)} ns", flush=True)
    if unmeasured:
        failures.append(f"{unmeasured} levels could not be measured")
    if failures:
        fail("; ".join(failures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
