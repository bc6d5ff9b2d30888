#!/usr/bin/env python3
# Overdrive record
import concurrent.futures
import json
import math
import shutil
import subprocess
import sys
import time
from pathlib import Path

from crossings import PRINT_LOCK, case_settings, load, report
from moiety import pa

CONFIG = Path("signoff/pa.toml")
BENCHES = {"constant": "overdrive", "slide": "overdrive_slide"}
MODES = {"constant": "slide low", "slide": "slide high"}
OUT = Path("build/overdrive")
RECORD = Path("runs/overdrive.md")
LEVELS = 8
WORKERS = 3
LAST_LINES = 8


def number(value, digits):
    """value rounded for a table, with no minus sign on a zero."""
    return f"{round(value, digits) + 0.0:.{digits}f}"


def check_summary(summary):
    """Problems with a post script's table: a missing level or a value that is not a finite number."""
    problems = []
    levels = summary.get("levels", [])
    if len(levels) != LEVELS:
        problems.append(f"{len(levels)} levels in the table, not {LEVELS}")
    for index, level in enumerate(levels):
        for key in ("pin_dbm", "pout_dbm", "gain_db", "vdg_v", "vds_v"):
            value = level.get(key)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                problems.append(f"level {index}: {key} is {value!r}")
        for key in ("vdg_device", "vds_device"):
            if not level.get(key):
                problems.append(f"level {index}: no {key}")
    if summary.get("bound") is None:
        if not isinstance(summary.get("safe_input_dbm"), (int, float)):
            problems.append("neither a safe input nor a bound")
    elif summary["bound"] not in ("below", "above"):
        problems.append(f"unknown bound {summary['bound']!r}")
    return problems


def run(corner, mode, total, done):
    name, bench = corner["name"], BENCHES[mode]
    out = OUT / mode / name
    log = OUT / mode / f"{name}.log"
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", name, "--out", str(out), "-j", "1"]

    # start from an empty folder, so that no table of an earlier run is read
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    report(f"overdrive: start {name}, {MODES[mode]}")
    start = time.monotonic()
    try:
        result = subprocess.run(command, capture_output=True, text=True)
        returncode, text = result.returncode, result.stdout + result.stderr
    except OSError as error:
        returncode, text = None, f"overdrive: signoff sim could not start: {error}\n"
    seconds = time.monotonic() - start
    log.write_text(text)

    # read the post script's table, and decide whether the run gave it
    record = {"corner": corner, "mode": mode, "command": " ".join(command), "log": str(log),
              "seconds": seconds, "summary": None, "failures": [],
              "last_lines": [line for line in text.splitlines() if line.strip()][-LAST_LINES:]}
    table = out / "spec" / bench / name / "overdrive.json"
    if table.exists():
        try:
            record["summary"] = json.loads(table.read_text())
        except json.JSONDecodeError as error:
            record["failures"].append(f"{table} cannot be read: {error}")
    if returncode != 0:
        record["failures"].append(f"signoff sim exited with {returncode}")
    if record["summary"] is None:
        record["failures"].append(f"the post script wrote no {table}")
    else:
        record["failures"] += check_summary(record["summary"])
        record["failures"] += [f"bias: {failure}" for failure in record["summary"].get("bias_failures", [])]
        if record["summary"].get("mode") != mode:
            record["failures"].append(f"the table is of mode {record['summary'].get('mode')!r}, not {mode!r}")
    if not any(line.startswith(f"{bench} {name}: ") for line in text.splitlines()):
        record["failures"].append("signoff printed no figure line")

    state = "FAILED" if record["failures"] else "ok"
    with PRINT_LOCK:
        done.append(record)
        print(f"overdrive: [{len(done)}/{total}] {name}, {MODES[mode]}: {state}, {safe_text(record)}, "
              f"{seconds:.0f} s", flush=True)
    return record


def bias_text(level, unused):
    """A level's bias check, and whether the safe input was taken from it."""
    error = level.get("bias_error")
    if not error:
        return "ok, not used" if unused else "ok"
    message = error.split(": ", 1)[-1]
    return f"{message}, past the safe input, not used" if unused else message


def safe_text(record):
    summary = record["summary"]
    if summary is None or check_summary(summary):
        return "no readable table"
    if summary["bound"] == "below":
        return f"safe input below {summary['levels'][0]['pin_dbm']:.0f} dBm"
    if summary["bound"] == "above":
        return f"safe input above {summary['levels'][-1]['pin_dbm']:.0f} dBm"
    return f"safe input {summary['safe_input_dbm']:.2f} dBm ({summary['first_device']})"


def safe_cells(summary):
    """Safe input, output there and first device as table cells."""
    if summary["bound"] == "below":
        return f"below {number(summary['levels'][0]['pin_dbm'], 0)}", "", f"{summary['first_device']}, at the lowest level"
    if summary["bound"] == "above":
        return f"above {number(summary['levels'][-1]['pin_dbm'], 0)}", "", "none"
    return number(summary["safe_input_dbm"], 2), number(summary["pout_at_safe_dbm"], 2), summary["first_device"]


def lowest_text(records, mode):
    records = [record for record in records if record["mode"] == mode]
    label = f"With {MODES[mode]} the"
    failed = [record["corner"]["name"] for record in records if record["failures"]]
    if failed:
        names = failed[0] if len(failed) == 1 else ", ".join(failed[:-1]) + " and " + failed[-1]
        return f"{label} lowest safe input over the corners cannot be given, because the runs at {names} failed."
    keyed = []
    for record in records:
        summary = record["summary"]
        if summary["bound"] == "below":
            keyed.append((-math.inf, record))
        elif summary["bound"] == "above":
            keyed.append((math.inf, record))
        else:
            keyed.append((summary["safe_input_dbm"], record))
    value, record = min(keyed, key=lambda item: (item[0], item[1]["corner"]["name"]))
    summary, name = record["summary"], record["corner"]["name"]
    if value == -math.inf:
        return (f"{label} lowest safe input over the corners lies below the lowest level, "
                f"{number(summary['levels'][0]['pin_dbm'], 0)} dBm, at {name}.")
    if value == math.inf:
        return (f"With {MODES[mode]} no level reaches the drain-gate limit at any corner, so every safe input "
                "lies above the top level.")
    return (f"{label} lowest safe input over the corners is {number(value, 2)} dBm, at {name}, where "
            f"{summary['first_device']} reaches the limit first and the output is "
            f"{number(summary['pout_at_safe_dbm'], 2)} dBm.")


def write_record(corners, records, limit):
    lines = [
        "Generated by `make overdrive` (python3 records/overdrive_record.py). Do not edit by hand.",
        "",
        "# Overdrive",
        "",
        f"Two benches of {CONFIG} drive the whole PA at 2.44 GHz from 50 ohm into 50 ohm, at "
        f"{LEVELS} available input levels from -8 to 6 dBm in 2 dB steps, once in each bias mode. The "
        "largest safe input is the available input power at which the worst drain-gate peak of any sg13_lv "
        f"device first reaches {limit} V, the bound of the specification's vdg_peak row, interpolated "
        "linearly in dB between the two levels that bracket it.",
        "",
        "| mode | bench | drive | each level | bias check |",
        "| --- | --- | --- | --- | --- |",
        "| slide low (constant bias) | overdrive | the compression bench's, from the en-high operating point "
        "with the drive after 2 ns | 42 ns transient | each bias gate within 1% of its en-high level and settled "
        "to 0.1% |",
        "| slide high (sliding bias) | overdrive_slide | the slide bench's, from the slide-high operating "
        "point with the drive after 2 ns | 42 ns transient | each bias gate settled to 0.1% |",
        "",
        "Every level is measured over its last 10 cycles. With slide high the gates follow the drive by "
        "design, so only their drift is checked. With slide low, far past the safe input, the mirror diode "
        "rectifies the RF that reaches iref and the gates sit over 1% low. A level above the two that bracket "
        "the safe input may therefore fail its check, and such a level is listed with its error and is not "
        "used. A failure at or below them fails the run.",
        "",
        "pa_core is simulated from its extracted layout (capacitance only), as signoff/pa.toml lists it, and "
        "pa_bias, pa_slide, pa_input, pa_outmatch and the coils from their netlists, which is why signoff's "
        "lines read 'Schematic of ...'. These runs are outside CI. M4's drain-source peak passes the kit's "
        "1.5 V rating already at 3 dB compression at every corner, a stated limitation of the two-device "
        "stack, so the drain-source peaks are listed here and bound nothing.",
        "",
        "Each corner and mode was run with one of these commands, at most three at once.",
        "",
    ]
    lines += [f"    signoff sim {CONFIG} {bench} --corner CORNER --out {OUT}/{mode}/CORNER -j 1"
              for mode, bench in BENCHES.items()]
    lines += [
        "",
        "## Largest safe input",
        "",
        "| corner | mode | run | safe input (dBm) | output there (dBm) | first past the limit |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    for record in records:
        state = "failed" if record["failures"] else "ok"
        if record["summary"] is None or check_summary(record["summary"]):
            cells = ("", "", "")
        else:
            cells = safe_cells(record["summary"])
        lines.append(f"| {record['corner']['name']} | {MODES[record['mode']]} | {state} | {' | '.join(cells)} |")
    lines += [""] + [lowest_text(records, mode) for mode in BENCHES]
    if any(record["failures"] and record["summary"] for record in records):
        lines += ["", "A failed run's figures are shown as its post script printed them. They are no "
                  "result, and none of them counts toward the lowest over the corners."]

    lines += ["", "## Corners", "",
              "| corner | process | vdd (V) | vdd_core (V) | temp (C) | res/cap/hbt |",
              "| --- | --- | --- | --- | --- | --- |"]
    lines += [case_settings(corner) for corner in corners]

    # every level of every corner and mode
    lines += ["", "## Levels", "",
              "The worst device is taken over every sg13_lv device of the PA, M1 to M4, the bias devices and "
              "pa_slide's devices."]
    for record in records:
        name, summary = record["corner"]["name"], record["summary"]
        title = f"### {name}, {MODES[record['mode']]}"
        lines += ["", title + (" (run failed)" if record["failures"] else ""), ""]
        if summary is None or check_summary(summary):
            lines.append("No readable table.")
            continue
        lines += ["| input (dBm) | output (dBm) | gain (dB) | worst drain-gate (V) | device "
                  "| worst drain-source (V) | device | bias |",
                  "| --- | --- | --- | --- | --- | --- | --- | --- |"]
        unused = set(summary.get("unused_levels", []))
        for index, level in enumerate(summary["levels"]):
            lines.append(f"| {number(level['pin_dbm'], 2)} | {number(level['pout_dbm'], 2)} "
                         f"| {number(level['gain_db'], 2)} | {number(level['vdg_v'], 3)} | {level['vdg_device']} "
                         f"| {number(level['vds_v'], 3)} | {level['vds_device']} | {bias_text(level, index in unused)} |")

    lines += ["", "## Failed runs", ""]
    failed = [record for record in records if record["failures"]]
    if failed:
        for record in failed:
            lines.append(f"- {record['corner']['name']}, {MODES[record['mode']]} (log {record['log']}):")
            lines += [f"  {failure}" for failure in record["failures"]]
            lines += ["", "  signoff's last lines:", "", "  ```"]
            lines += [f"  {line}" for line in record["last_lines"]]
            lines += ["  ```", ""]
    else:
        lines.append("Every run gave its table.")

    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(lines).rstrip("\n") + "\n")
    report(f"overdrive: wrote {RECORD}")


def main():
    start = time.monotonic()
    corners = load(Path(load(CONFIG)["include"]))["corner"]
    try:
        limit = pa.spec_limit("vdg_peak", "max", CONFIG)
    except RuntimeError as error:
        raise SystemExit(f"overdrive: {error}") from None

    # run both modes at every corner, at most three at once
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = [(corner, mode) for corner in corners for mode in BENCHES]
    report(f"overdrive: {len(corners)} corners in {len(BENCHES)} modes, {WORKERS} at once")
    done = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run, corner, mode, len(jobs), done) for corner, mode in jobs]
        records = [future.result() for future in futures]

    write_record(corners, records, limit)
    failed = [f"{record['corner']['name']} {MODES[record['mode']]}" for record in records if record["failures"]]
    report(f"overdrive: {len(records) - len(failed)} of {len(records)} runs ok"
           + (f", failed: {', '.join(failed)}" if failed else "") + f", {time.monotonic() - start:.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
