#!/usr/bin/env python3
"""Step change bench: stress, bias settling and the stage's current through step changes while driven."""
import numpy as np

from moiety import pa, raw, settle, spectrum

PERIOD = 1 / pa.F0
SETTLE_BAND = 0.01
OFF_GATE_LIMIT_V = 0.008
CHANGE_INTERVAL = 100e-9 + pa.CYCLES * PERIOD
P_DRIVE_DBM = -7.0
DRIVE_TOLERANCE_DB = 0.05
SOURCE_OHMS = 50.0
SLICES = (1, 2, 3)
ON_GATES = ("g_drv", "g_ps", "g_cas")
# stage current from vdd, the opposite sign of Lfeed's
STAGE_CURRENT = "i(l.xdut.xoutmatch.xlfeed.lcoil)"
# the step pins' edges, in order: down from the full step to step 0, then back up
SEQUENCE = ((3, -1), (2, -1), (1, -1), (1, 1), (2, 1), (3, 1))


class Before:
    """A record cut off at an event, so that the bias checks read the cycles just before it."""

    def __init__(self, record, stop):
        self.record = record
        self.keep = record.time <= stop

    @property
    def time(self):
        return self.record.time[self.keep]

    def __getitem__(self, name):
        return self.record[name][self.keep]


def fail(message):
    raise SystemExit(f"step_change: {message}")


def read(directory, name):
    record = raw.read_raw(directory / name)
    print(f"step_change: {name} holds {record.time.size} points from {1e9 * record.time[0]:.1f} "
          f"to {1e9 * record.time[-1]:.1f} ns")
    return record


def changes(record, logic):
    """Start times of the step pins' edges, which must follow SEQUENCE exactly and be spaced."""
    found = []
    for number in SLICES:
        for time, direction in settle.edges(record.time, record[f"v(step{number}_drive)"], logic):
            found.append((time, number, direction))
    found.sort()
    order = tuple((number, direction) for _, number, direction in found)
    if order != SEQUENCE:
        words = {1: "rises", -1: "falls"}
        fail("expected " + ", ".join(f"step{n} {words[d]}" for n, d in SEQUENCE) + "; found "
             + (", ".join(f"step{n} {words[d]}" for n, d in order) or "no edge"))
    times = [time for time, _, _ in found] + [float(record.time[-1])]
    for start, stop in zip(times, times[1:]):
        if stop - start < CHANGE_INTERVAL * (1 - 1e-9):
            fail(f"the change at {1e9 * start:.1f} ns lasts {1e9 * (stop - start):.1f} ns, "
                 f"less than {1e9 * CHANGE_INTERVAL:.1f} ns")
    return times


def held_high(record, node, level):
    if np.any(record[f"v({node})"] < level):
        fail(f"{node} is not held high over the record")


def available_dbm(record, stop):
    """Available power of the 50 ohm source over the last cycles before stop."""
    cut = Before(record, stop)
    emf = abs(spectrum.tone(cut.time, cut["v(src)"], pa.F0, pa.CYCLES))
    return spectrum.dbm(emf ** 2 / (8 * SOURCE_OHMS))


def device_waves(record):
    return {name: {key: pa.node(record, net) for key, net in zip("dgs", nets)}
            for name, nets in pa.DEVICES.items()}


def measure(record, waves, number, start, stop, step_before, step_after):
    """Drain-gate peak, settling and, on a removal, the stage's current fall of one change."""
    label = f"step {step_before} to {step_after}"
    t = record.time
    device, vdg, _ = settle.interval_worst(t, waves, start, stop, PERIOD)
    print(f"step_change: {label}: from {1e9 * start:.1f} to {1e9 * stop:.1f} ns the largest drain-gate "
          f"is {vdg:.4f} V on {device}")

    # time every on gate to its final level and every off gate to vss
    times = {}
    on = [f"g_ps{s}" for s in SLICES if s <= step_after]
    for gate in ON_GATES + tuple(on):
        wave = record[f"v({pa.BIAS_GATES[gate]})"]
        time, final = settle.settle_time(t, wave, PERIOD, start, stop, SETTLE_BAND, pa.CYCLES)
        times[gate] = time
        print(f"step_change: {label}: {gate} settles to {final:.4f} V in {1e9 * time:.2f} ns")
    for s in SLICES:
        if s > step_after:
            gate = f"g_ps{s}"
            wave = record[f"v({pa.BIAS_GATES[gate]})"]
            time, final = settle.settle_near(t, wave, PERIOD, start, stop, 0.0, OFF_GATE_LIMIT_V, pa.CYCLES)
            times[gate] = time
            print(f"step_change: {label}: {gate} is off, within {1e3 * OFF_GATE_LIMIT_V:.0f} mV of vss "
                  f"in {1e9 * time:.2f} ns, ending at {1e3 * final:.2f} mV")
    slowest = max(times, key=times.get)
    if times[slowest] >= stop - start:
        print(f"step_change: {label}: {slowest} never settles, so the change reports its interval")
    figures = {"vdg_v": vdg, "settle_ns": 1e9 * times[slowest]}

    # time the stage's current fall on a removal
    if step_after < step_before:
        current = -record[STAGE_CURRENT]
        delay, fall, before, after = settle.fall_time(t, current, PERIOD, start, stop, pa.CYCLES)
        print(f"step_change: {label}: the stage's current falls from {1e3 * before:.2f} to {1e3 * after:.2f} mA, "
              f"reaching 90% of the step {1e9 * delay:.2f} ns after the change and 10% {1e9 * fall:.2f} ns later")
        figures["fall_ns"] = 1e9 * fall
    return figures


def main():
    directory = pa.run_dir()
    print(f"step_change: reading {directory}")
    _, vdd_core = pa.corner_supplies()
    logic = 0.5 * vdd_core
    levels = pa.op_levels(raw.read_raw(directory / "op.raw"))
    record = read(directory, "change.raw")

    # find the changes and check the drive and enable
    times = changes(record, logic)
    held_high(record, "en", logic)
    if np.ptp(record["v(level)"]) > 0:
        fail("the drive's envelope moves over the record")
    p_drive = available_dbm(record, times[0])
    if abs(p_drive - P_DRIVE_DBM) > DRIVE_TOLERANCE_DB:
        fail(f"the drive is {p_drive:.3f} dBm available, not {P_DRIVE_DBM:.0f} dBm")
    print("step_change: changes at " + ", ".join(f"{1e9 * time:.1f}" for time in times[:-1])
          + f" ns, end at {1e9 * times[-1]:.1f} ns, drive {p_drive:.3f} dBm")

    # check the full step's bias before the first removal
    pa.check_bias(Before(record, times[0]), levels, "step_change before the first removal")

    # measure each change, from it to the next
    waves = device_waves(record)
    step = len(SLICES)
    results = []
    for (number, direction), start, stop in zip(SEQUENCE, times, times[1:]):
        after = step + direction
        results.append((step, after, measure(record, waves, number, start, stop, step, after)))
        step = after

    # report
    print(f"p_drive_dbm = {p_drive:.3f}")
    for before, after, figures in results:
        for name, value in figures.items():
            print(f"change_{before}_{after}_{name} = {value:.4f}")
    print(f"change_vdg_v = {max(figures['vdg_v'] for _, _, figures in results):.4f}")
    print(f"change_settle_ns = {max(figures['settle_ns'] for _, _, figures in results):.2f}")
    print(f"removal_fall_min_ns = {min(figures['fall_ns'] for _, _, figures in results if 'fall_ns' in figures):.3f}")


try:
    main()
except (ValueError, RuntimeError, raw.RawError) as error:
    fail(str(error))
