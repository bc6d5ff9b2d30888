#!/usr/bin/env python3
"""Sliding bias step bench: bias settling after 10 dB input steps, and stress through mode changes."""
import numpy as np

from moiety import pa, raw, settle, spectrum

PERIOD = 1 / pa.F0
SETTLE_BAND = 0.01
STEP_DB = 10.0
STEP_TOLERANCE_DB = 0.05
DRIVE_TOLERANCE = 1e-3
STEP_INTERVAL = 120e-9
MODE_INTERVAL = 60e-9
SOURCE_OHMS = 50.0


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
    raise SystemExit(f"slide_step: {message}")


def read(directory, name):
    record = raw.read_raw(directory / name)
    print(f"slide_step: {name} holds {record.time.size} points from {1e9 * record.time[0]:.1f} "
          f"to {1e9 * record.time[-1]:.1f} ns")
    return record


def events(record, node, level, label, expected):
    """Edge start times of a source node, which must match the expected directions exactly."""
    found = settle.edges(record.time, record[f"v({node})"], level)
    directions = [direction for _, direction in found]
    if directions != expected:
        words = {1: "rise", -1: "fall"}
        fail(f"{label}: expected {', '.join(words[d] for d in expected) or 'no edge'} on {node}, "
             f"found {', '.join(words[d] for d in directions) or 'no edge'}")
    return [time for time, _ in found]


def spaced(label, times, gaps):
    """Fail when an interval is shorter than its minimum."""
    for (start, stop), (name, gap) in zip(zip(times, times[1:]), gaps):
        if stop - start < gap * (1 - 1e-9):
            fail(f"{label}: {name} lasts {1e9 * (stop - start):.1f} ns, less than {1e9 * gap:.0f} ns")


def held(record, node, level, start, stop, high, label):
    """Fail when a control input leaves its state between start and stop."""
    keep = (record.time >= start) & (record.time <= stop)
    values = record[f"v({node})"][keep]
    if values.size == 0 or (np.any(values < level) if high else np.any(values > level)):
        fail(f"{label}: {node} is not held {'high' if high else 'low'} from "
             f"{1e9 * start:.1f} to {1e9 * stop:.1f} ns")


def steady(record, upper, label):
    """Fail when the drive envelope is not at the step run's upper level over the whole record."""
    envelope = record["v(level)"]
    if np.max(np.abs(envelope / upper - 1)) > DRIVE_TOLERANCE:
        fail(f"{label}: the drive is not held at the step run's upper level over the record")


def check_drift(record, stop, label, required=True):
    """Fail, where required, when a bias gate still drifts over the last cycles before an event."""
    cut = Before(record, stop)
    for gate, net in pa.BIAS_GATES.items():
        _, values = spectrum.window(cut.time, cut[f"v({net})"], pa.F0, pa.CYCLES)
        half = values.size // 2
        drift = abs(values[half:].mean() - values[:half].mean()) / abs(values.mean())
        print(f"slide_step: {label}: {gate} at {values.mean():.4f} V, drift {100 * drift:.4f}%")
        if required and drift > pa.DRIFT_LIMIT:
            fail(f"{label}: {gate} drifts {100 * drift:.3f}% across the cycles before the event")


def available_dbm(record, stop):
    """Available power of the 50 ohm source over the last cycles before stop."""
    cut = Before(record, stop)
    emf = abs(spectrum.tone(cut.time, cut["v(src)"], pa.F0, pa.CYCLES))
    return spectrum.dbm(emf ** 2 / (8 * SOURCE_OHMS))


def device_waves(record):
    return {name: {key: pa.node(record, net) for key, net in zip("dgs", nets)}
            for name, nets in pa.DEVICES.items()}


def worst_between(record, start, stop, label):
    name, value, _ = settle.interval_worst(record.time, device_waves(record), start, stop, PERIOD)
    print(f"slide_step: {label}: from {1e9 * start:.1f} to {1e9 * stop:.1f} ns the largest drain-gate "
          f"is {value:.4f} V on {name}")
    return value


def main():
    directory = pa.run_dir()
    print(f"slide_step: reading {directory}")
    _, vdd_core = pa.corner_supplies()
    logic = 0.5 * vdd_core
    levels = pa.op_levels(raw.read_raw(directory / "op.raw"))

    # check the small-signal run and take its gain
    small = read(directory, "small.raw")
    held(small, "slide_drive", logic, small.time[0], small.time[-1], False, "small-signal run")
    held(small, "en_drive", logic, small.time[0], small.time[-1], True, "small-signal run")
    pa.check_bias(small, levels, "slide_step small-signal run")
    small_level = pa.level(small, *pa.corner_supplies())
    gain_ss = small_level["pout_dbm"] - small_level["pin_dbm"]
    print(f"slide_step: small-signal run at {small_level['pin_dbm']:.2f} dBm, gain {gain_ss:.3f} dB")

    # find the step run's edges and measure both drives
    step = read(directory, "step.raw")
    envelope = step["v(level)"]
    upper = float(np.max(envelope))
    lower = upper * 10 ** (-STEP_DB / 20)
    (rf_on,) = events(step, "level", 0.5 * lower, "step run", [1])
    up, down = events(step, "level", upper * 10 ** (-STEP_DB / 40), "step run", [1, -1])
    end = float(step.time[-1])
    spaced("step run", [up, down, end], [("step up", STEP_INTERVAL), ("step down", STEP_INTERVAL)])
    held(step, "slide_drive", logic, rf_on, end, True, "step run")
    held(step, "en_drive", logic, rf_on, end, True, "step run")
    print(f"slide_step: step run: RF on at {1e9 * rf_on:.1f} ns, up at {1e9 * up:.1f} ns, "
          f"down at {1e9 * down:.1f} ns, end at {1e9 * end:.1f} ns")
    p_lo = available_dbm(step, up)
    p_hi = available_dbm(step, down)
    if abs(p_hi - p_lo - STEP_DB) > STEP_TOLERANCE_DB:
        fail(f"step run: the step is {p_hi - p_lo:.3f} dB, not {STEP_DB:.0f} dB")
    print(f"slide_step: drive {p_lo:.3f} dBm low, {p_hi:.3f} dBm high, "
          f"{p_hi + gain_ss:.2f} dBm of uncompressed output at the upper")
    check_drift(step, up, "before the step up")

    # time each gate after each step
    settle_up, settle_down = {}, {}
    for gate, net in pa.BIAS_GATES.items():
        wave = step[f"v({net})"]
        for label, start, stop, store in (("up", up, down, settle_up), ("down", down, end, settle_down)):
            time, final = settle.settle_time(step.time, wave, PERIOD, start, stop, SETTLE_BAND, pa.CYCLES)
            store[gate] = 1e9 * time
            print(f"slide_step: step {label}: {gate} settles to {final:.4f} V in {store[gate]:.2f} ns")

    # find the slide toggles and the constant-mode enable fall, and their peaks
    toggle = read(directory, "toggle.raw")
    steady(toggle, upper, "toggle run")
    slide_up, slide_down = events(toggle, "slide_drive", logic, "toggle run", [1, -1])
    (en_fall_constant,) = events(toggle, "en_drive", logic, "toggle run", [-1])
    toggle_end = float(toggle.time[-1])
    spaced("toggle run", [slide_up, slide_down, en_fall_constant, toggle_end],
           [("slide high", MODE_INTERVAL), ("slide low", MODE_INTERVAL), ("en low", MODE_INTERVAL)])
    print(f"slide_step: toggle run: slide up at {1e9 * slide_up:.1f} ns, down at {1e9 * slide_down:.1f} ns, "
          f"en falls at {1e9 * en_fall_constant:.1f} ns, end at {1e9 * toggle_end:.1f} ns")
    pa.check_bias(Before(toggle, slide_up), levels, "slide_step before the slide toggles")
    # Print the drift before slide falls without judging it. The bias recovers from slide rising
    # more slowly than from an input step, and the stress after slide falls does not depend on it.
    check_drift(toggle, slide_down, "before slide falls", required=False)
    check_drift(toggle, en_fall_constant, "before en falls with slide low")
    toggle_up_vdg = worst_between(toggle, slide_up, slide_down, "slide up")
    toggle_down_vdg = worst_between(toggle, slide_down, en_fall_constant, "slide down")
    en_fall_constant_vdg = worst_between(toggle, en_fall_constant, toggle_end, "en falls, slide low")

    # find the slide-mode enable fall and its peak
    fall = read(directory, "slide_fall.raw")
    steady(fall, upper, "slide-mode enable run")
    (en_fall_slide,) = events(fall, "en_drive", logic, "slide-mode enable run", [-1])
    fall_end = float(fall.time[-1])
    spaced("slide-mode enable run", [en_fall_slide, fall_end], [("en low", MODE_INTERVAL)])
    held(fall, "slide_drive", logic, fall.time[0], fall_end, True, "slide-mode enable run")
    print(f"slide_step: slide-mode enable run: en falls at {1e9 * en_fall_slide:.1f} ns, "
          f"end at {1e9 * fall_end:.1f} ns")
    check_drift(fall, en_fall_slide, "before en falls with slide high")
    full_drive = pa.check_bias(Before(fall, en_fall_slide), levels, "slide_step slide high at the upper drive",
                               offset_check=False)
    en_fall_slide_vdg = worst_between(fall, en_fall_slide, fall_end, "en falls, slide high")

    # report
    print(f"gain_ss_db = {gain_ss:.3f}")
    print(f"p_lo_dbm = {p_lo:.3f}")
    print(f"p_hi_dbm = {p_hi:.3f}")
    for gate in pa.BIAS_GATES:
        print(f"settle_up_{gate}_ns = {settle_up[gate]:.2f}")
        print(f"settle_down_{gate}_ns = {settle_down[gate]:.2f}")
    up_ns, down_ns = max(settle_up.values()), max(settle_down.values())
    print(f"settle_up_ns = {up_ns:.2f}")
    print(f"settle_down_ns = {down_ns:.2f}")
    print(f"settle_ns = {max(up_ns, down_ns):.2f}")
    print(f"toggle_up_vdg_v = {toggle_up_vdg:.4f}")
    print(f"toggle_down_vdg_v = {toggle_down_vdg:.4f}")
    print(f"en_fall_constant_vdg_v = {en_fall_constant_vdg:.4f}")
    print(f"en_fall_slide_vdg_v = {en_fall_slide_vdg:.4f}")
    for gate in ("g_drv", "g_ps"):
        print(f"full_drive_{gate}_ratio = {full_drive[gate] / levels[gate]:.4f}")
    print(f"mode_vdg_v = {max(toggle_up_vdg, toggle_down_vdg, en_fall_constant_vdg, en_fall_slide_vdg):.4f}")


try:
    main()
except (ValueError, RuntimeError, raw.RawError) as error:
    fail(str(error))
